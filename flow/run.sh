#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  cal_sar through the stock OpenROAD flow
# ------------------------------------------------------------------------------
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
work="$root/build/flow"
results="$work/results/ihp-sg13g2/cal_sar/base"
logs="$work/logs/ihp-sg13g2/cal_sar/base"

fail() { echo "sar_flow: $*" >&2; exit 1; }

# ---------------------------------------------------------------- tools
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS under $FLOW_HOME"
for tool in yosys openroad klayout make stdbuf; do
    command -v "$tool" >/dev/null || fail "$tool is not on this machine"
done
env time -f "" true 2>/dev/null || fail "GNU time is not on this machine"
"${PYTHON_EXE:-python3}" -c 'import yaml' 2>/dev/null || fail "${PYTHON_EXE:-python3} has no yaml module, which ORFS needs"

# ---------------------------------------------------------------- flow
# Every run starts from an empty work folder, so a stale result can't pass.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    CAL_SAR_SDC="$root/flow/cal_sar.sdc" \
    finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; fail "the flow stopped (build/flow/flow.log)"; }
echo "flow_minutes = $(awk -v s="$(( $(date +%s) - start ))" 'BEGIN { printf "%.1f", s / 60 }')"

for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || fail "no $file"
done

# ---------------------------------------------------------------- routing
# The router's metrics hold its violations after the last iteration.
route_metrics="$logs/5_2_route.json"
[ -s "$route_metrics" ] || fail "no routing metrics"
violations=$(sed -n 's/^[[:space:]]*"detailedroute__route__drc_errors": *\([0-9]*\),\{0,1\}$/\1/p' "$route_metrics")
[[ "$violations" =~ ^[0-9]+$ ]] || fail "no violation count in $route_metrics"
echo "route_violations = $violations"

# ---------------------------------------------------------------- timing
# Each corner is timed alone from the routed database and its parasitics.
platform="$FLOW_HOME/platforms/ihp-sg13g2/lib"
declare -A liberty=(
    [slow]="$platform/sg13g2_stdcell_slow_1p08V_125C.lib"
    [fast]="$platform/sg13g2_stdcell_fast_1p32V_m40C.lib"
)
setup="" hold=""
for corner in slow fast; do
    CAL_SAR_CORNER=$corner CAL_SAR_RESULTS="$results" CAL_SAR_LIBERTY="${liberty[$corner]}" \
    CAL_SAR_SDC="$root/flow/cal_sar.sdc" \
        openroad -no_init -threads 1 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || fail "timing at $corner stopped (build/flow/sta_$corner.log)"
    corner_setup=$(awk -v c="$corner" '$1 == "corner" && $2 == c && $3 == "setup_slack_ns" { print $4 }' "$work/sta_$corner.log")
    corner_hold=$(awk -v c="$corner" '$1 == "corner" && $2 == c && $3 == "hold_slack_ns" { print $4 }' "$work/sta_$corner.log")
    [[ "$corner_setup" =~ ^-?[0-9]+\.[0-9]+$ && "$corner_hold" =~ ^-?[0-9]+\.[0-9]+$ ]] \
        || fail "no slack at $corner in build/flow/sta_$corner.log"
    echo "$corner: setup $corner_setup ns, hold $corner_hold ns"
    setup=$(awk -v a="$setup" -v b="$corner_setup" 'BEGIN { print (a == "" || b < a) ? b : a }')
    hold=$(awk -v a="$hold" -v b="$corner_hold" 'BEGIN { print (a == "" || b < a) ? b : a }')
done
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"

cells=$(awk '/^corner slow cells/ { print $4 }' "$work/sta_slow.log")
[[ "$cells" =~ ^[0-9]+$ ]] || fail "no cell count in build/flow/sta_slow.log"
echo "cells = $cells"
