#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh  sar_logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow}"

# Start clean, so that a changed setting reruns every stage
rm -rf "$work"
mkdir -p "$work"

# The flow runs from its work folder, since the extraction step writes a
# capacitance file into the current folder. Its 'make lvs' fails as
# installed and is not run.
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
