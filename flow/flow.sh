#!/bin/bash
# startup_cal through the stock OpenROAD flow, then its routing violations and slack
set -o pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
for name in SIGNOFF_DIR FLOW_HOME PDK_ROOT; do
    if [ -z "${!name}" ]; then
        echo "flow: $name is not set" >&2
        exit 1
    fi
done

work=$SIGNOFF_DIR/orfs
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        PROJECT_ROOT="$root" NUM_CORES=1 finish > flow.log 2>&1; then
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    tail -30 flow.log >&2
    exit 1
fi

# slack from the routed design and its extracted parasitics
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        PROJECT_ROOT="$root" NUM_CORES=1 run RUN_SCRIPT="$root/flow/report.tcl" > report.log 2>&1; then
    echo "flow: the slack report failed, see $work/report.log" >&2
    tail -30 report.log >&2
    exit 1
fi

# every figure or none
figures=$(grep -E '^[a-z_]+ = -?[0-9.]+$' report.log)
for name in route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
    if ! grep -q "^$name = " <<< "$figures"; then
        echo "flow: $name is missing from $work/report.log" >&2
        exit 1
    fi
done
echo "$figures"
