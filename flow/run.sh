#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  -  stock OpenROAD flow of the band-check counter
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
work=$(realpath -m "${1:-build/flow}")
cores=${NUM_CORES:-2}

for tool in make openroad yosys; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: no stock flow at FLOW_HOME" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Stock flow, from synthesis to the routed and filled block
# ----------------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$cores" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: stock flow took $(( $(date +%s) - start )) s on $cores cores"

# ----------------------------------------------------------------------------
# Figures from the routed result, one corner loaded at a time
# ----------------------------------------------------------------------------
export FLOW_RESULTS="$work/results/sky130hd/sullcvco_bandcheck/base"
export FLOW_LOGS="$work/logs/sky130hd/sullcvco_bandcheck/base"
export FLOW_SDC="$PWD/flow/constraint.sdc"
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:sky130_fd_sc_hd__ss_100C_1v60 fast:sky130_fd_sc_hd__ff_n40C_1v95; do
    FLOW_CORNER=${corner%%:*} FLOW_LIB=$lib_dir/${corner#*:}.lib \
        openroad -no_init -exit flow/figures.tcl > "$work/figures_${corner%%:*}.log" 2>&1 \
        || { tail -n 20 "$work/figures_${corner%%:*}.log" >&2; exit 1; }
    grep -E '^[a-z_]+ = ' "$work/figures_${corner%%:*}.log"
done
