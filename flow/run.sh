#!/usr/bin/env bash
set -euo pipefail

export PROJECT_ROOT=$PWD
work=$PROJECT_ROOT/build/flow
results=$work/results/ihp-sg13g2/haald_ctrl/base
logs=$work/logs/ihp-sg13g2/haald_ctrl/base
reports=$work/reports/ihp-sg13g2/haald_ctrl/base

# fresh build, two threads
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# route violations
python3 - "$logs/5_2_route.json" "$reports/5_route_drc.rpt" > "$work/figures.txt" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
count = metrics["detailedroute__route__drc_errors"]
listed = sum(line.startswith("violation type") for line in open(sys.argv[2]))
if not isinstance(count, int) or count != listed:
    sys.exit(f"route metric {count!r} disagrees with {listed} listed violations")
print(f"route_violations = {count}")
PYTHON

# slack
RESULTS=$results FIGURES=$work/figures.txt \
  openroad -exit -no_init -no_splash -threads 2 "$PROJECT_ROOT/flow/slack.tcl" > "$work/slack.log" 2>&1

# every figure or none
for name in route_violations slack_slow_ns slack_fast_ns; do
  if ! grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?$" "$work/figures.txt"; then
    echo "no value for $name, see $work" >&2
    exit 1
  fi
done
grep -E '^(route_violations|slack_slow_ns|slack_fast_ns) = ' "$work/figures.txt"
