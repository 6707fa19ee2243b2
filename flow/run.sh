#!/usr/bin/env bash
# Stock OpenROAD flow on the calibration FSM, then each Liberty corner timed on its own; prints the figures.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"
cd "$work"

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" TAURX_ROOT="$root" WORK_HOME="$work" NUM_CORES=1)
"${flow[@]}" > flow.log 2>&1 || { tail -30 flow.log; exit 1; }
"${flow[@]}" run RUN_SCRIPT="$root/flow/corner_slack.tcl" RUN_LOG_NAME_STEM=6_corner_slack >> flow.log 2>&1 \
    || { tail -30 flow.log; exit 1; }

cd "$root"
python3 -m taurx.flow_report "$work"
