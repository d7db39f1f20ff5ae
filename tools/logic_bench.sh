#!/usr/bin/env bash
# ==========================================================================
# logic_bench.sh: controller logic benches in Icarus
# ==========================================================================
# Run from the project root. A bench that cannot build, stops early or
# leaves out a figure makes the exit status non-zero.
set -u

# The clock gate model stands in for the kit cell, which the flow places.
rtl="rtl/sopsar_ctrl.sv rtl/sg13g2_lgcp_1.sv"
for file in $rtl; do
  if [ ! -f "$file" ]; then
    echo "logic_bench: $file not found, run from the project root" >&2
    exit 1
  fi
done

work=$(mktemp -d "${TMPDIR:-/tmp}/logic_bench.XXXXXX") || exit 1
trap 'rm -rf "$work"' EXIT
status=0

# --------------------------------------------------------------------------
# Build and run one bench
# --------------------------------------------------------------------------
run_bench() {
  local name=$1
  if ! iverilog -g2012 -o "$work/$name.vvp" $rtl "tb/logic/$name.sv" \
       > "$work/$name.build.log" 2>&1; then
    echo "logic_bench: $name does not compile" >&2
    cat "$work/$name.build.log" >&2
    status=1
    return
  fi
  if ! (cd "$work" && vvp -n "$name.vvp") > "$work/$name.log" 2>&1; then
    echo "logic_bench: $name stopped with an error" >&2
    status=1
  fi
  grep -v -E '^[a-z_]+ = |\$finish called' "$work/$name.log" >&2
}

# --------------------------------------------------------------------------
# Pick one figure from a log
# --------------------------------------------------------------------------
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+\$" "$work/$log.log" 2>/dev/null)
  if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
    echo "logic_bench: no single '$name' line from $log" >&2
    status=1
    return
  fi
  echo "$lines"
}

run_bench ctrl_tb
run_bench ctrl_reset_tb
run_bench ctrl_lp_sweep_tb

figure mismatches        ctrl_tb
figure codes_checked     ctrl_tb
figure reset_unknowns    ctrl_reset_tb
figure first_sample_edge ctrl_reset_tb
figure first_valid_edge  ctrl_reset_tb
figure lp_guard_valid    ctrl_lp_sweep_tb
figure lp_sweep_codes    ctrl_lp_sweep_tb

exit $status
