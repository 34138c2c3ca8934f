#!/usr/bin/env bash
# Routed controller
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sar_ctrl/base
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
kit_lef=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef

# Start from an empty work folder
echo "flow: clearing $work"
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow up to the final reports
# Two cores are enough for this block and leave the rest of the machine free.
echo "flow: running ORFS from $FLOW_HOME into $work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
}
elapsed=$(( $(date +%s) - start ))
echo "flow: ORFS took $elapsed s"
echo "flow_seconds = $elapsed" > "$work/flow_time.txt"

# Check the results
for file in 6_final.v 6_final.odb 6_final.def 6_final.spef 6_final.sdc; do
    if [[ ! -s $results/$file ]]; then
        echo "flow: $results/$file is missing" >&2
        exit 1
    fi
done
tclsh "$root/flow/clock_check.tcl" "$results/6_final.v" "$kit_lef"

# Record the sources of this run, so that a bench can refuse stale results
(cd "$root" && md5sum rtl/sar_ctrl.sv flow/flow.sh flow/config.mk flow/sar_ctrl.sdc \
    flow/pre_cts.tcl flow/post_cts.tcl flow/corner_slack.tcl flow/tie_padding.tcl \
    flow/clock_check.tcl) > "$work/sources.md5"
echo "flow: done, results in $results"
