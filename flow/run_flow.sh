#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh    waktrim_ctrl through ORFS, timed at slow and fast
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${FLOW_CORES:-2}

# fresh run
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Yosys's abc can hang with a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES=$cores
export WORK_HOME=$work

# ------------------------------------------------------------------ flow
status=0
/usr/bin/time -v -o "$work/flow_time.txt" \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" finish \
    >"$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -30 "$work/flow.log" >&2
    echo "run_flow.sh: error: the flow failed (exit $status), see $work/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------------ timing
results=$work/results/ihp-sg13g2/waktrim_ctrl/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    status=0
    /usr/bin/time -v -o "$work/sta_${corner}_time.txt" \
        env CORNER="$corner" LIBERTY="$liberty" ODB="$results/6_final.odb" \
            SDC="$root/flow/waktrim_ctrl.sdc" SPEF="$results/6_final.spef" \
            REPORT="$work/sta_$corner.rpt" \
        openroad -exit -no_init "$root/flow/sta.tcl" \
        >"$work/sta_$corner.log" 2>&1 || status=$?
    if [ "$status" -ne 0 ]; then
        tail -20 "$work/sta_$corner.log" >&2
        echo "run_flow.sh: error: timing at $corner failed (exit $status)" >&2
        exit 1
    fi
done

# ------------------------------------------------------------------ CPU time
awk -F': ' '/User time|System time/ { total += $2 }
            END { printf "flow CPU time: %.0f s\n", total }' \
    "$work/flow_time.txt" "$work"/sta_*_time.txt >&2

# ------------------------------------------------------------------ figures
cd "$root"
exec python3 -m waktrim.flow_report "$work"
