#!/bin/bash
# Stock OpenROAD flow scripts, synthesis to the filled layout, then flow/sta.tcl: run_flow.sh WORK_DIR
# The flow's own `make lvs` fails as installed, so it is not run.
set -euo pipefail
work=${1:?usage: run_flow.sh WORK_DIR}
: "${FLOW_HOME:?FLOW_HOME is not set (OpenROAD flow scripts)}"
: "${VERILOG_FILES:?VERILOG_FILES is not set}"
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$work"
export NBC_FLOW_DIR=$here
export WORK_HOME=$(cd "$work" && pwd)
flow=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk")

"${flow[@]}" finish

# routed timing, power and cells at both Liberty corners, into WORK_DIR/figures.txt
NBC_SDC=$here/ninebandclock_logic.sdc NBC_FIGURES=$WORK_HOME/figures.txt \
    "${flow[@]}" run RUN_SCRIPT="$here/sta.tcl" RUN_LOG_NAME_STEM=7_nbc_sta
