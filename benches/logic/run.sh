#!/usr/bin/env bash
# Count logic on the devglass model: both modes of the logic testbench, then the reset test
# Usage: [SIGNOFF_DIR=DIR] [LOGIC_PARAMETERS=FILE] [LOGIC_RTL=FILE] benches/logic/run.sh
# LOGIC_RTL replaces rtl/devglass_count.sv, so the tests can run a broken copy.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
parameters=${LOGIC_PARAMETERS:-$root/model/devglass_tt.par}
rtl=${LOGIC_RTL:-$root/rtl/devglass_count.sv}
mkdir -p "$out"
rm -f "$out"/logic_*.vvp "$out"/logic_*.log

if [[ ! -f $parameters ]]; then
  echo "model parameter file $parameters not found" >&2
  exit 1
fi

compile() {
  local name=$1 top=$2
  shift 2
  iverilog -g2012 -Wall -Wno-timescale -I "$root/benches/logic" \
    -DMODEL_PARAMETERS="\"$parameters\"" -s "$top" "$@" -o "$out/logic_$name.vvp" \
    "$root/benches/logic/$top.sv" "$root/model/devglass_model.sv" "$rtl"
}

compile bonded devglass_logic_tb -P devglass_logic_tb.BONDED=1
compile test devglass_logic_tb -P devglass_logic_tb.BONDED=0
compile reset devglass_reset_tb

# A run that ends without its closing line has not been checked
total=0
for name in bonded test reset; do
  set +e
  vvp -n "$out/logic_$name.vvp" > "$out/logic_$name.log" 2>&1
  status=$?
  set -e
  summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/logic_$name.log" | tail -n 1 || true)
  if (( status != 0 )) || [[ -z $summary ]]; then
    tail -n 20 "$out/logic_$name.log" >&2
    echo "logic testbench $name did not finish (vvp status $status)" >&2
    exit 1
  fi
  grep -E '^(PASS|FAIL) ' "$out/logic_$name.log"
  failures=${summary#*, }
  failures=${failures% failed}
  total=$((total + failures))
done

echo "failures = $total"
