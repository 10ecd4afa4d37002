#!/bin/sh
# Run the stock ORFS flow on omega_logic for sky130hd
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK folder}"

# Every run starts from synthesis, so the reports always follow the sources.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-3}" finish
