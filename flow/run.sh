#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
# the flow does not track its configuration: a fresh run each time
rm -rf "$work"
mkdir -p "$work"

orfs() {
  make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" \
    NUM_CORES=2 "$@"
}
orfs finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow failed: $work/flow.log" >&2; exit 1; }

logs=$work/logs/sky130hd/cal_search/base

tclsh "$root/flow/figures.tcl" "$logs/6_report.json" "$logs/5_2_route.json"
