#!/bin/bash
# Sequencer flow and timing

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build}/flow
cores=${NUM_CORES:-$(nproc)}
if [ "$cores" -gt "$(nproc)" ]; then cores=$(nproc); fi
flow_home=${FLOW_HOME:-}
platform=$flow_home/platforms/ihp-sg13g2
results=$run/results/ihp-sg13g2/sequencer/base
status=0

# Start from an empty run folder
rm -rf "$run"
mkdir -p "$run"

# Run the stock flow to the routed design
echo "flow: running ORFS on $cores cores in $run"
if [ -z "$flow_home" ]; then
    echo "flow: FLOW_HOME is not set"
    status=1
elif ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
        NUM_CORES="$cores" finish > "$run/flow.log" 2>&1; then
    echo "flow: ORFS failed, see $run/flow.log"
    tail -20 "$run/flow.log"
    status=1
fi

# Time each corner in a session of its own
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "flow: timing the $corner corner"
    if ! TIMING_CORNER=$corner TIMING_LIBERTY=$liberty TIMING_RESULTS=$results \
            TIMING_SDC="$root/flow/sequencer.sdc" TIMING_OUT="$run" \
            sta -no_splash -exit "$root/flow/timing.tcl" > "$run/timing_$corner.log" 2>&1; then
        echo "flow: timing at $corner failed, see $run/timing_$corner.log"
        status=1
    fi
done

# Print the figures
logs=$run/logs/ihp-sg13g2/sequencer/base
reports=$run/reports/ihp-sg13g2/sequencer/base
if ! python3 "$root/flow/figures.py" --route-log "$logs/5_2_route.log" \
        --drc-report "$reports/5_route_drc.rpt" --timing "$run/timing_slow.txt" "$run/timing_fast.txt"; then
    status=1
fi
exit $status
