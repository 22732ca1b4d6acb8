#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"

# Yosys' abc hangs under a long TMPDIR
export TMPDIR=/tmp
cores=$(nproc)
cores=$(( cores > 2 ? 2 : cores ))

# STOCK FLOW
# Run from the work folder, so that files the tools drop in the current folder stay out of FLOW_HOME
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "rx_ctrl.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# TIMING AT EACH CORNER
library=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$work/results/ihp-sg13g2/rx_ctrl/base
reports=$work/reports/ihp-sg13g2/rx_ctrl/base
for corner in slow fast; do
    case $corner in
        slow) liberty=$library/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$library/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! TIMING_CORNER=$corner TIMING_LIB=$liberty TIMING_RESULTS=$results \
            TIMING_SDC=$root/flow/rx_ctrl.sdc TIMING_REPORT=$reports/timing_$corner.rpt \
            openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "rx_ctrl.sh: timing at $corner failed, see $work/timing_$corner.log" >&2
        exit 1
    fi
done
