#!/bin/bash
# Stock OpenROAD flow scripts, synthesis to the filled layout: run_flow.sh WORK_DIR [VARIABLE=VALUE ...]
# The flow's own `make lvs` fails as installed, so it is not run.
set -euo pipefail
work=${1:?usage: run_flow.sh WORK_DIR [VARIABLE=VALUE ...]}
shift
: "${FLOW_HOME:?FLOW_HOME is not set (OpenROAD flow scripts)}"
: "${VERILOG_FILES:?VERILOG_FILES is not set}"
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$work"
export NBC_FLOW_DIR=$here
export WORK_HOME=$(cd "$work" && pwd)
make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" "$@" finish
