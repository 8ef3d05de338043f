#!/usr/bin/env bash
# Stock OpenROAD flow for clamp_selftest: flow/run_flow.sh [WORK_HOME]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run_flow: no OpenROAD flow at FLOW_HOME='${FLOW_HOME:-}'" >&2
    exit 1
fi
if [ ! -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]; then
    echo "run_flow: no sky130_fd_sc_hd Liberty under PDK_ROOT='${PDK_ROOT:-}'" >&2
    exit 1
fi

if [ "$work" = "$root" ] || [ "$work" = / ]; then
    echo "run_flow: give the flow a folder of its own, not $work" >&2
    exit 1
fi

# Start clean and run from the work folder, so that nothing lands in the
# flow's own tree or in the checkout.
mkdir -p "$work"
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
cd "$work"

flow=(make --file="$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# slow and fast timing of the routed netlist with its SPEF
if ! "${flow[@]}" run RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM=seq_timing \
        > "$work/timing.log" 2>&1; then
    tail -n 40 "$work/timing.log" >&2
    echo "run_flow: the timing run failed, see $work/timing.log" >&2
    exit 1
fi
