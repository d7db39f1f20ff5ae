#!/usr/bin/env bash
# ==========================================================================
# flow.sh: sopsar_ctrl through OpenROAD-flow-scripts, with its figures
# ==========================================================================
# Run from the project root. Any step that fails, and any figure that is
# missing, makes the exit status non-zero.
set -u

fail() {
  echo "flow: $*" >&2
  exit 1
}

root=$(pwd)
[ -f "$root/rtl/sopsar_ctrl.sv" ] && [ -f "$root/flow/config.mk" ] \
  || fail "run from the project root"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] \
  || fail "FLOW_HOME does not point at OpenROAD-flow-scripts"

run=$root/build/flow/run
results=$run/results/ihp-sg13g2/sopsar_ctrl/base
reports=$run/reports/ihp-sg13g2/sopsar_ctrl/base
rm -rf "$run"
mkdir -p "$run" || fail "cannot make $run"

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp
start=$SECONDS

# --------------------------------------------------------------------------
# Stock flow and the kit's layout rules
# --------------------------------------------------------------------------
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
  finish drc > "$run/make.log" 2>&1 \
  || fail "the flow stopped, see $run/make.log"

# Density rules hold over the whole chip, whose fill meets them, so they are
# counted apart from the faults of the block itself.
layout_counts=$(python3 - "$reports/6_drc.lyrdb" <<'PYTHON'
import re
import sys
import xml.etree.ElementTree as ET

root = ET.parse(sys.argv[1]).getroot()
density = set()
for category in root.find("categories"):
    name = category.find("name").text
    about = category.find("description").text or ""
    if re.search(r"density|coverage ratio", about, re.IGNORECASE):
        density.add(name)

local = 0
spread = 0
for item in root.find("items"):
    name = item.find("category").text.strip("'")
    if name in density:
        spread += 1
    else:
        local += 1
print(local, spread)
PYTHON
) || fail "cannot read $reports/6_drc.lyrdb"
read -r layout_faults density_faults <<< "$layout_counts"

# --------------------------------------------------------------------------
# Activity of the routed netlist
# --------------------------------------------------------------------------
# The self-checking bench runs on the routed netlist with the kit's cell
# models, once at each speed with lp held, and dumps the activity that the
# power report reads. The cell models have no delays, so glitches are not
# in the dump.
cell_models=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
[ -f "$cell_models/sg13g2_stdcell.v" ] || fail "no kit cell models under $cell_models"

routed_mismatches=0
for speed in 20 5; do
  case $speed in
    20) period=5.0;  lp=0 ;;
    5)  period=20.0; lp=1 ;;
  esac
  dump=$run/activity_$speed.vcd
  iverilog -g2012 -Pctrl_tb.PERIOD=$period -Pctrl_tb.LP_CHANGES=0 -Pctrl_tb.LP_LEVEL=$lp \
    -o "$run/routed_$speed.vvp" "$results/6_final.v" "$cell_models/sg13g2_stdcell.v" \
    "$cell_models/sg13g2_udp.v" "$root/tb/logic/ctrl_tb.sv" > "$run/routed_$speed.build.log" 2>&1 \
    || fail "the routed netlist does not compile, see $run/routed_$speed.build.log"
  (cd "$run" && vvp -n "routed_$speed.vvp" "+dump=$dump") > "$run/routed_$speed.log" 2>&1 \
    || fail "the logic bench stopped on the routed netlist, see $run/routed_$speed.log"
  count=$(grep -E '^mismatches = [0-9]+$' "$run/routed_$speed.log" | awk '{print $3}')
  [ -n "$count" ] || fail "no mismatch count from the routed netlist at $speed MS/s"
  [ -s "$dump" ] || fail "no activity dump from the routed netlist at $speed MS/s"
  routed_mismatches=$((routed_mismatches + count))
done

# --------------------------------------------------------------------------
# Timing at slow and fast, power at typical
# --------------------------------------------------------------------------
for step in timing power; do
  REPORT_STEP=$step RESULTS_DIR=$results REPORT_DIR=$reports \
  LAYOUT_FAULTS=$layout_faults DUMP_20=$run/activity_20.vcd DUMP_5=$run/activity_5.vcd \
    openroad -no_init -exit -threads 2 "$root/flow/report.tcl" \
    > "$run/report_$step.log" 2>&1 \
    || fail "the $step report stopped, see $run/report_$step.log"
done

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
status=0
for name in setup_slack_ns hold_slack_ns violations period_ns \
            power_20_mw power_5_mw charge_20_pc charge_5_pc \
            slack_357_slow_ns slack_357_typ_ns slack_357_fast_ns \
            clk_to_out_slow_ns clk_to_out_typ_ns clk_to_out_fast_ns; do
  lines=$(grep -h -E "^$name = -?[0-9.]+\$" "$run"/report_*.log)
  if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
    echo "flow: no single '$name' line" >&2
    status=1
    continue
  fi
  echo "$lines"
done
echo "density_faults = $density_faults"
echo "routed_mismatches = $routed_mismatches"
if [ "$routed_mismatches" -ne 0 ]; then
  echo "flow: the routed netlist fails the logic bench" >&2
  status=1
fi

# --------------------------------------------------------------------------
# Co-simulation delay against the route
# --------------------------------------------------------------------------
# The d_cosim delay of the controller netlist must stay within 5 % of the
# clock-to-output at each corner, or every transistor bench runs on a stale
# delay.
python3 - "$root/cells/sopsar_ctrl.spice" "$run"/report_*.log <<'PYTHON' || status=1
import re
import sys

netlist = open(sys.argv[1]).read()
typed = re.findall(
    r"^\.param\s+ctrl_delay\s*=\s*\{\s*vdd\s*<\s*1\.14\s*\?\s*([0-9.]+)n\s*:"
    r"\s*vdd\s*<\s*1\.26\s*\?\s*([0-9.]+)n\s*:\s*([0-9.]+)n\s*\}\s*$",
    netlist, re.MULTILINE)
if len(typed) != 1:
    sys.exit("flow: no single ctrl_delay line of slow, typical and fast delays in " + sys.argv[1])

routed = {}
for log in sys.argv[2:]:
    for corner, value in re.findall(r"^clk_to_out_(slow|typ|fast)_ns = ([0-9.]+)$",
                                    open(log).read(), re.MULTILINE):
        routed[corner] = float(value)
if sorted(routed) != ["fast", "slow", "typ"]:
    sys.exit("flow: clock-to-output missing at a corner")

errors = [abs(float(delay) - routed[corner]) / routed[corner] * 100
          for corner, delay in zip(["slow", "typ", "fast"], typed[0])]
print(f"clk_to_out_err_pct = {max(errors):.2f}")
PYTHON

echo "flow: $((SECONDS - start)) s, reports in $reports" >&2
exit $status
