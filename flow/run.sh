#!/bin/sh
# gs_cal through the kit's stock OpenROAD-flow-scripts (sky130hd, flow/config.mk):
# synthesis, floorplan, placement, clock tree, routing, the final GDS and the
# platform's KLayout DRC, then the routed netlist timed at each corner alone
# (flow/sta.tcl). Usage: flow/run.sh WORK (the run's folder; made if missing).
# One core: NUM_CORES=1, KLayout's DRC on one thread.
set -e
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${1:?usage: flow/run.sh WORK}
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
: "${FLOW_HOME:?FLOW_HOME (OpenROAD-flow-scripts' flow folder) is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export GS_ROOT="$ROOT" TMPDIR=/tmp
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES=1 finish drc

# each corner's Liberty as flow/config.mk names it
lib_of() {
  make -s -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
    "print-$1" | sed -n "s/^$1: *//p"
}
export GS_RESULTS="$WORK/results/sky130hd/gs_cal/base" GS_SDC="$ROOT/flow/constraint.sdc"
for corner in slow fast; do
  GS_LIB=$(lib_of "$(echo $corner | tr a-z A-Z)_LIB_FILES")
  [ -f "$GS_LIB" ] || { echo "no Liberty for corner $corner: '$GS_LIB'" >&2; exit 1; }
  GS_CORNER=$corner GS_LIB=$GS_LIB openroad -no_init -threads 1 -exit "$ROOT/flow/sta.tcl" \
    > "$WORK/sta_$corner.rpt" 2>&1
done
