#!/usr/bin/env bash
# =============================================================================
# run.sh    Stock ORFS flow of the switched sequencer
# =============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
threads=${FLOW_THREADS:-2}
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# Every run starts afresh, with its work folders under $work only
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
cd "$work"

status=0
/usr/bin/time -f '%e %U %S' -o time.txt \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$threads" finish > flow.log 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 30 flow.log
    echo "run.sh: the flow failed with status $status, see $work/flow.log" >&2
    exit "$status"
fi

# Antenna repair is off, so a violation must stop the run here
metrics=logs/ihp-sg13g2/almsar_seq/base/5_2_route.json
antenna=$(python3 -c 'import json, sys; m = json.load(open(sys.argv[1])); print(m["detailedroute__antenna__violating__nets"], m["detailedroute__antenna__violating__pins"])' "$metrics")
if [ "$antenna" != "0 0" ]; then
    echo "run.sh: antenna check failed (nets, pins: $antenna), see $work/flow.log" >&2
    exit 1
fi

read -r wall user system < <(tail -n 1 time.txt)
echo "flow finished in $wall s of wall time, $user s user and $system s system CPU on $threads threads"
