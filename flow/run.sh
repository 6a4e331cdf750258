#!/usr/bin/env bash
# Self-test logic through the stock OpenROAD flow; usage: flow/run.sh RUN_DIR
set -euo pipefail

run_dir=${1:?usage: flow/run.sh RUN_DIR}
flow_dir=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# Extraction writes a scratch file into the working folder, so make runs from the run folder.
mkdir -p "$run_dir"
cd "$run_dir"
make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$(pwd)" NUM_CORES=1 finish
