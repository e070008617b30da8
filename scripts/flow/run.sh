#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:-build/logic/flow}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
python=${PYTHON:-python3}

# a fresh run, since the flow skips stages whose results exist
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
        WORK_HOME="$work" > flow.log 2>&1); then
  tail -n 30 "$work/flow.log" >&2
  echo "error: flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$work/results/sky130hd/decision/base
route_metrics=$work/logs/sky130hd/decision/base/5_2_route.json
for file in "$results/6_final.odb" "$results/6_final.spef" "$route_metrics"; do
  if [[ ! -s $file ]]; then
    echo "error: $file is missing" >&2
    exit 1
  fi
done

"$python" - "$route_metrics" <<'PYTHON'
import json
import sys

metrics = json.load(open(sys.argv[1]))
print(f"violations = {int(metrics['detailedroute__route__drc_errors'])}")
PYTHON

LOGIC_RESULTS=$results LOGIC_SDC=$flow_dir/constraint.sdc \
  openroad -no_init -no_splash -exit "$flow_dir/slack.tcl" > "$work/slack.log" 2>&1 || {
  cat "$work/slack.log" >&2
  echo "error: timing run failed" >&2
  exit 1
}
grep -E '^slack_(slow|fast)_ns = ' "$work/slack.log" > "$work/slack.txt" || true
if [[ $(wc -l < "$work/slack.txt") -ne 2 ]]; then
  cat "$work/slack.log" >&2
  echo "error: slack not reported for both corners" >&2
  exit 1
fi
cat "$work/slack.txt"
