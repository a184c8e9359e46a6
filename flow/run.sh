#!/bin/bash
# Runs tx_logic through the stock OpenROAD-flow-scripts flow on asap7 (synthesis to routing and final
# report) into the work folder given as the first argument, on two cores; further arguments go to make.
set -euo pipefail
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
"${orfs[@]}" finish
"${orfs[@]}" -s print-SLOW_LIB_FILES print-FAST_LIB_FILES > corner_libs.txt   # for flow/sta_corners.tcl
