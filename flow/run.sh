#!/bin/sh
# Without arguments the whole flow runs from an empty build/flow. Arguments
# are passed to the ORFS Makefile as targets on the run already there.
set -eu
: "${FLOW_HOME:?must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?must name the folder that holds sky130A}"

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK="$ROOT/build/flow"

if [ $# -eq 0 ]; then
  rm -rf "$WORK"
  set -- finish
fi
mkdir -p "$WORK"
cd "$WORK"

# scratch folder for Yosys's abc
export TMPDIR=/tmp
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES=2 "$@"
