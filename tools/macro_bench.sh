#!/usr/bin/env bash
# ==========================================================================
# macro_bench.sh: macro model bench in Icarus
# ==========================================================================
# Run from the project root. A bench that cannot build, stops early or
# leaves out a figure prints no figure and exits non-zero.
set -u

sources="rtl/sopsar_ctrl.sv rtl/sg13g2_lgcp_1.sv rtl/sopsar_macro.sv tb/logic/macro_tb.sv"
codes="tb/logic/macro_codes.txt"
for file in $sources rtl/sopsar_macro_nominal.svh "$codes"; do
  if [ ! -f "$file" ]; then
    echo "macro_bench: $file not found, run from the project root" >&2
    exit 1
  fi
done

root=$(pwd)
work=$(mktemp -d "${TMPDIR:-/tmp}/macro_bench.XXXXXX") || exit 1
trap 'rm -rf "$work"' EXIT

# --------------------------------------------------------------------------
# Build and run
# --------------------------------------------------------------------------
if ! iverilog -g2012 -I rtl -o "$work/macro_tb.vvp" $sources > "$work/build.log" 2>&1; then
  echo "macro_bench: macro_tb does not compile" >&2
  cat "$work/build.log" >&2
  exit 1
fi

if ! (cd "$work" && vvp -n macro_tb.vvp "+codes=$root/$codes") > "$work/run.log" 2>&1; then
  echo "macro_bench: macro_tb stopped with an error" >&2
  head -n 40 "$work/run.log" >&2
  exit 1
fi
grep -v -E '^[a-z_]+ = |\$finish called' "$work/run.log" >&2

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
names="mismatches codes_checked first_valid_edge"
for name in $names; do
  count=$(grep -c -E "^$name = [0-9]+\$" "$work/run.log")
  if [ "$count" -ne 1 ]; then
    echo "macro_bench: no single '$name' line from macro_tb" >&2
    exit 1
  fi
done
for name in $names; do
  grep -E "^$name = [0-9]+\$" "$work/run.log"
done
