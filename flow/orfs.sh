#!/usr/bin/env bash
# ==============================================================================
# orfs.sh                   one target of the stock flow on the sequencer
# ==============================================================================
#
# flow/orfs.sh TARGET WORK LOG runs TARGET (synth, finish) of the stock
# OpenROAD flow with the settings of flow/config.mk in the emptied folder WORK,
# an absolute path, and writes the flow's output to LOG. Run from the
# project's root; used by the Makefile's gate netlist and by flow/run.sh.

set -euo pipefail

[[ $# -eq 3 ]] || { echo "orfs: usage: flow/orfs.sh TARGET WORK LOG" >&2; exit 1; }
target=$1
work=$2
log=$3
root=$(pwd)

[[ -f ${FLOW_HOME:-}/Makefile ]] ||
    { echo "orfs: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"

# ORFS runs from its own Makefile but writes only under WORK_HOME.
if ! make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
        FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" NUM_CORES=2 \
        DESIGN_CONFIG="$root/flow/config.mk" "$target" > "$log" 2>&1; then
    tail -40 "$log" >&2
    echo "orfs: the stock flow's $target failed, see $log" >&2
    exit 1
fi
