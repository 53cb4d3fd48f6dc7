#!/usr/bin/env bash
# Build and run the count logic testbench in Icarus
# Usage: tests/rtl/run.sh [OUT_DIR] [RTL_FILE]
# RTL_FILE replaces rtl/devglass_count.sv, so the tests can run a broken copy.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/tests/rtl}
rtl=${2:-$root/rtl/devglass_count.sv}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -s devglass_count_tb -o "$out/devglass_count_tb.vvp" \
  "$root/tests/rtl/devglass_count_tb.sv" "$rtl"

set +e
vvp -n "$out/devglass_count_tb.vvp" | tee "$out/devglass_count_tb.log"
status=${PIPESTATUS[0]}
set -e

# A run that ends without its closing line has not been checked
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/devglass_count_tb.log" | tail -n 1 || true)
if [[ -z $summary ]]; then
  echo "the testbench ended without its closing line" >&2
  exit 1
fi

failures=${summary#*, }
failures=${failures% failed}
echo "failures = $failures"
if (( status != 0 || failures != 0 )); then
  exit 1
fi
