#!/usr/bin/env bash
# devglass_count through the sky130hd flow, then its routed figures
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
stem=sky130hd/devglass_count/base
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

fail() {
  tail -n 30 "$1" >&2
  echo "run.sh: $2, see $1" >&2
  exit 1
}

# A stale build must never give figures, so the flow starts empty
rm -rf "$work"
mkdir -p "$work" "$root/build/home"
export HOME=$root/build/home
cd "$work"

"${orfs[@]}" finish > flow.log 2>&1 || fail "$work/flow.log" "the flow failed"

# Routed slack, one corner a session
for corner in slow fast; do
  SLACK_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$root/flow/slack.tcl" \
    RUN_LOG_NAME_STEM="7_slack_$corner" > "slack_$corner.log" 2>&1 \
    || fail "$work/slack_$corner.log" "timing at $corner failed"
done

python3 "$root/flow/figures.py" "logs/$stem/5_2_route.json" \
  "reports/$stem/7_slack_slow.rpt" "reports/$stem/7_slack_fast.rpt"
