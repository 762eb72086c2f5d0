#!/usr/bin/env bash
# kuslo_ctrl through the stock OpenROAD flow on sky130hd: flow/run.sh [WORK_DIR]
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDKs}"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Every run starts clean, because the stock Makefile does not track config.mk.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# synthesis to the final report, which stops short of drc and lvs
"${flow[@]}" finish

# The flow reports power at its slow and fast corners only.
"${flow[@]}" run RUN_SCRIPT="$root/flow/power.tcl" RUN_LOG_NAME_STEM=6_power_typical
