#!/usr/bin/env bash
# ============================================================================
# run_flow.sh  controller from RTL to a routed layout
# ============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
export TMPDIR=${TMPDIR:-/tmp}
started=$(date +%s)

# Every run starts empty, so that no report of an older netlist survives.
rm -rf "$work"/{logs,objects,reports,results} "$work/flow.log"
mkdir -p "$work"

# The flow runs from its work folder to keep its scratch files out of FLOW_HOME.
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "flow failed; see $work/flow.log" >&2
    exit 1
fi

echo "flow took $(( $(date +%s) - started )) s in $work"
