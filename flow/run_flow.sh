#!/bin/bash
# ------------------------------------------------------------------
# run_flow.sh              stock OpenROAD flow of the test logic
# ------------------------------------------------------------------
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work/figures"

# synthesis to routed block
if ! "${flow[@]}" > "$work/flow.log" 2>&1; then
    tail -20 "$work/flow.log"
    exit 1
fi

# slack and sampling spread
FIGURES_DIR=$work/figures "${flow[@]}" run RUN_SCRIPT="$root/flow/figures.tcl" \
    RUN_LOG_NAME_STEM=figures > "$work/figures.log" 2>&1

python3 -m testlogic flow "$work"
