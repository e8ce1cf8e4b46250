#!/usr/bin/env bash
# ============================================================================
# run_flow.sh  -  SAR through the stock ORFS flow on sg13g2_stdcell
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow=$root/flow

# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------
# ORFS writes results, logs and reports under its work folder. That folder is
# the bench's own, or build/ by hand, never a tracked folder or the installed
# flow.
run=${SIGNOFF_DIR:-$root/build/sar_flow}/orfs
rm -rf "$run"
mkdir -p "$run"

if [[ -z ${FLOW_HOME:-} || ! -f $FLOW_HOME/Makefile ]]; then
    echo "run_flow: FLOW_HOME does not hold the ORFS flow" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# The stock 'make lvs' fails as installed, so the flow stops at finish and
# no LVS of the routed SAR is run here.
unset MAKEFLAGS MFLAGS MAKELEVEL
cd "$run"
if ! make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$flow/config.mk" \
        SAR_FLOW_DIR="$flow" \
        WORK_HOME="$run" \
        NUM_CORES=2 \
        finish > "$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log" >&2
    echo "run_flow: the flow stopped, see $run/flow.log" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
stage=ihp-sg13g2/larldo_sar/base
python3 "$flow/flow_figures.py" --reports "$run/reports/$stage" --logs "$run/logs/$stage"
