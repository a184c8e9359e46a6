#!/bin/bash
# Runs tx_logic through the stock OpenROAD-flow-scripts flow on asap7 (synthesis to routing and final
# report) into the work folder given as the first argument, on two cores; further arguments go to make.
# With --pins first it stops once the pins are placed and writes that layout as DEF.
set -euo pipefail
stop=finish
if [[ "${1:-}" == --pins ]]; then stop=pins; shift; fi
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
work=$(realpath -m "${1:?give the work folder}")
flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results} "$work"/corner_libs.txt   # every run starts from the RTL
cd "$work"                                       # the flow leaves a few files in its working folder

export TMPDIR=/tmp                               # abc hangs on a long TMPDIR
[[ "${TERM:-dumb}" == dumb ]] && export TERM=xterm   # ... and where TERM is unset or dumb
export NUM_CORES=2
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" "${@:2}")
if [[ $stop == pins ]]; then
  # synthesis, floorplan (pin constraints), global placement without IOs (the cell positions pin placement
  # reads), pin placement; then the flow's own rule writes that odb as DEF
  "${orfs[@]}" 3_2_place_iop
  "${orfs[@]}" 3_2_place_iop.odb.def
  exit 0
fi
"${orfs[@]}" finish
"${orfs[@]}" -s print-SLOW_LIB_FILES print-FAST_LIB_FILES > corner_libs.txt   # for flow/sta_corners.tcl
