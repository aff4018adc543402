#!/usr/bin/env bash
# A design through the stock OpenROAD flow on sky130hd, then timed at its corners
# flow/run.sh routes cz_decoder in build/flow, flow/run.sh cz_search in build/flow_cz_search
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
design=${1:-cz_decoder}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

case "$design" in
  cz_decoder) work=$root/build/flow config=$root/flow/config.mk sdc=$root/flow/constraint.sdc ;;
  cz_search) work=$root/build/flow_cz_search config=$root/flow/cz_search.mk sdc=$root/flow/cz_search.sdc ;;
  *) echo "flow: no design $design, only cz_decoder and cz_search"; exit 1 ;;
esac

rm -rf "$work"
mkdir -p "$work"

# OpenROAD leaves scratch files in its working folder, so the flow runs in ours
cd "$work"

# Called from the project's make -j, the flow's own make would join that job
# server and lose the order of its steps, so it starts afresh.
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
     FLOW_HOME="$FLOW_HOME" finish > flow.log 2>&1; then
  tail -40 flow.log
  echo "flow: the OpenROAD flow stopped, see $work/flow.log"
  exit 1
fi

# violations and slack
FLOW_WORK=$work FLOW_DESIGN=$design FLOW_SDC=$sdc \
  openroad -no_init -no_splash -exit "$root/flow/measure.tcl" > measure.log 2>&1 \
  || { cat measure.log; echo "flow: the measurement stopped"; exit 1; }
grep -v '^OpenROAD\|^Features\|^This program\|^license' measure.log || true
for figure in violations setup_slack_ns hold_slack_ns die_area_um2 cell_area_um2 cells; do
  grep -Eq "^$figure = -?[0-9.]+\$" measure.log || { echo "flow: no $figure printed"; exit 1; }
done
