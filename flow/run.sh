#!/usr/bin/env bash
# decimator through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
work=${FLOW_WORK:-$root/build/flow}
cores=${FLOW_CORES:-2}

# Start from an empty work folder, so no step is taken from an earlier run.
for folder in logs objects reports results; do
    rm -rf "$work/$folder/sky130hd/decimator"
done
mkdir -p "$work"

# Run every step up to the final report.
export PROJECT_ROOT=$root
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$cores" \
    finish
