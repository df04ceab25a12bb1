#!/bin/sh
# Front end through the OpenROAD flow

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/frontend"

# check the kit and the flow
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# start from an empty run, because the flow's make knows nothing of config.mk
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

# run the stock flow to the final database and its KLayout DRC
if [ $# -eq 0 ]; then
    set -- finish drc
fi
echo "frontend: make $* in $work"
start=$(date +%s)
cd "$work"

# The flow's steps must run one after another, so a parallel make above hands it no job slots.
MAKEFLAGS= MFLAGS= make -j 1 -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@" \
    > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log"
    echo "frontend: flow failed, see $work/flow.log"
    exit 1
}
echo "frontend: flow done in $(( $(date +%s) - start )) s"
