#!/usr/bin/env bash
# glosar_sar through the stock OpenROAD flow
set -euo pipefail

if (($# != 1)); then
  echo "usage: flow/run_flow.sh WORK_DIR" >&2
  exit 2
fi
work=$(mkdir -p "$1" && cd "$1" && pwd)
source_dir=$(cd "$(dirname "$0")" && pwd)

# Refuse to run without the flow and its tools
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"
test -f "$FLOW_HOME/Makefile" || { echo "run_flow: no Makefile in $FLOW_HOME" >&2; exit 1; }
for tool in openroad yosys klayout make; do
  command -v "$tool" >/dev/null || { echo "run_flow: missing tool: $tool" >&2; exit 1; }
done

# Run the flow, then write the routed netlist against the kit's SPICE cells
# CDL_FILE goes on the command line, because the platform's configuration sets it after the design's.
echo "run_flow: glosar_sar on sky130hd in $work (log in $work/flow.log)"
make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$source_dir/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" \
  CDL_FILE="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
  finish "$work/results/sky130hd/glosar_sar/base/6_final.cdl" > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "run_flow: the flow failed, see $work/flow.log" >&2
  exit 1
}
echo "run_flow: done"
