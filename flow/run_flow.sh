#!/bin/sh
set -u

root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

stop() {
    echo "run_flow: $1" >&2
    exit 1
}

[ -d "${FLOW_HOME:-}" ] || stop "FLOW_HOME is not a folder"
[ -d "${PDK_ROOT:-}" ] || stop "PDK_ROOT is not a folder"

# a fresh run on two cores, in a home of its own
rm -rf "$work/orfs" "$work/home"
mkdir -p "$work/orfs" "$work/home"
export COQUAD_ROOT="$root" HOME="$work/home" NUM_CORES=2
orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" "$@" </dev/null
}

started=$(date +%s)
orfs >"$work/flow.log" 2>&1 || stop "the flow failed, see $work/flow.log"
echo "flow took $(($(date +%s) - started)) s" >&2

results="$work/orfs/results/sky130hd/coquad_trim/base"
logs="$work/orfs/logs/sky130hd/coquad_trim/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.json"; do
    [ -s "$file" ] || stop "$file is missing"
done

# what the detailed router left: its last count of DRC errors and of nets that break the antenna rule
routing=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"] + metrics["detailedroute__antenna__violating__nets"])
EOF
) || stop "no routing counts in $logs/5_2_route.json"

# the run target pipes through tee and loses the exit status, so each figure must be found
orfs run RUN_SCRIPT="$root/flow/report.tcl" TRIM_SDC="$root/flow/coquad_trim.sdc" ROUTING_VIOLATIONS="$routing" \
    >"$work/report.log" 2>&1 || stop "the report failed, see $work/report.log"

for name in setup_slack_ns hold_slack_ns violations; do
    line=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$work/report.log")
    [ "$(echo "$line" | grep -c .)" = 1 ] || stop "no single $name in $work/report.log"
    echo "$line"
done
