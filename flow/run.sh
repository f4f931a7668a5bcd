#!/usr/bin/env bash
# ==============================================================================
# run.sh                    sequencer through the stock flow, then timing
# ==============================================================================

set -euo pipefail

root=$(pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
work=$out/orfs
results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

start=$(date +%s)
bash "$root/flow/orfs.sh" finish "$work" "$out/orfs.log" || fail "the stock flow failed"
echo "flow: stock flow took $(( $(date +%s) - start )) s"

for file in 6_final.odb 6_final.spef 6_final.v; do
    [[ -s $results/$file ]] || fail "$results/$file is missing"
done

# ------------------------------------------------------------------------------
# Timing, one corner at a time
# ------------------------------------------------------------------------------

for corner in slow fast; do
    case $corner in
        slow) lib=$kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) lib=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    rm -f "$out/timing_$corner.rpt"
    TIMING_LIB=$lib TIMING_RESULTS=$results TIMING_REPORT=$out/timing_$corner.rpt \
    TIMING_SDC=$root/flow/sequencer.sdc \
        openroad -exit -no_init "$root/flow/timing.tcl" > "$out/timing_$corner.log" 2>&1 ||
        fail "timing at the $corner corner failed, see $out/timing_$corner.log"
    if grep -q '^\[ERROR\|^Error' "$out/timing_$corner.log"; then
        fail "timing at the $corner corner reported an error, see $out/timing_$corner.log"
    fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

tclsh "$root/tcl/flow_post.tcl" "$reports/5_route_drc.rpt" \
    "$work/logs/sky130hd/sequencer/base/5_2_route.json" \
    "$out/timing_slow.rpt" "$out/timing_fast.rpt"
