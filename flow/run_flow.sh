#!/bin/sh
# boucla_ctrl through the stock OpenROAD flow, into build/flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts' flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
export TMPDIR=/tmp
export NUM_CORES="${NUM_CORES:-2}"

# Start clean, so that no report of an earlier run can be read
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"

make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    "$@"
