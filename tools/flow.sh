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
# Timing at slow and fast, power at typical
# --------------------------------------------------------------------------
for step in timing power; do
  REPORT_STEP=$step RESULTS_DIR=$results REPORT_DIR=$reports \
  LAYOUT_FAULTS=$layout_faults \
    openroad -no_init -exit -threads 2 "$root/flow/report.tcl" \
    > "$run/report_$step.log" 2>&1 \
    || fail "the $step report stopped, see $run/report_$step.log"
done

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
status=0
for name in setup_slack_ns hold_slack_ns violations period_ns \
            power_20_mw power_5_mw slack_357_ns clk_to_out_slow_ns clk_to_out_typ_ns \
            clk_to_out_fast_ns; do
  lines=$(grep -h -E "^$name = -?[0-9.]+\$" "$run"/report_*.log)
  if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
    echo "flow: no single '$name' line" >&2
    status=1
    continue
  fi
  echo "$lines"
done
echo "density_faults = $density_faults"

echo "flow: $((SECONDS - start)) s, reports in $reports" >&2
exit $status
