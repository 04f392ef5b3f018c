#!/usr/bin/env bash
# Geosyn calibration logic flow
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_dir=$root/flow
work=$root/build/flow
results=$work/results/sky130hd/geosyn_cal/base
logs=$work/logs/sky130hd/geosyn_cal/base
reports=$work/reports/sky130hd/geosyn_cal/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Keep Yosys's abc from hanging on a missing temporary folder or terminal
export TMPDIR=/tmp
export TERM=dumb

fail() {
    echo "error: $1" >&2
    exit "${2:-1}"
}

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# Keep a caller's make options, such as -j, away from ORFS
unset MAKEFLAGS MFLAGS MAKELEVEL

# Start from an empty run folder
rm -rf "$work"
mkdir -p "$work"

# Run ORFS from synthesis to the final report
echo "== ORFS: synthesis to routed layout in $work"
start=$SECONDS
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1
status=$?
if [ "$status" -ne 0 ]; then
    tail -n 30 "$work/flow.log" >&2
    fail "ORFS stopped with exit code $status, see $work/flow.log" "$status"
fi
echo "== ORFS finished in $((SECONDS - start)) s"
awk '/^Log +Elapsed/ { table = "" } { table = table $0 "\n" } /^Total/ { last = table } END { printf "%s", last }' "$work/flow.log"

# Time the routed design one corner at a time
declare -A slack
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    lib=$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib
    echo "== OpenSTA at the $name corner (${corner#*:}, routed parasitics, 5% derates)"
    TIMING_CORNER=$name TIMING_LIB=$lib TIMING_RESULTS=$results \
        TIMING_SDC=$flow_dir/constraint.sdc \
        sta -no_init -no_splash -exit "$flow_dir/timing.tcl" > "$work/timing_$name.log" 2>&1
    status=$?
    if [ "$status" -ne 0 ]; then
        grep -i "error" "$work/timing_$name.log" >&2
        fail "OpenSTA failed at the $name corner, see $work/timing_$name.log" "$status"
    fi
    for check in setup hold; do
        value=$(sed -n "s/^${check}_slack_${name}_ns = \(-\{0,1\}[0-9.]*\)$/\1/p" "$work/timing_$name.log")
        [ -n "$value" ] || fail "no $check slack in $work/timing_$name.log"
        slack[$check,$name]=$value
        echo "${check}_slack_${name}_ns = $value"
    done
done

# Read the router's violations
route_violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
EOF
) || fail "no violation count in $logs/5_2_route.json"

# Read the power and the size
power_uw=$(awk '
    /^Corner: / { corner = $2 }
    corner == "fast" && $1 == "Total" && NF == 6 { printf "%.1f", $5 * 1e6; found = 1; exit }
    END { if (!found) exit 1 }
' "$reports/6_finish.rpt") || fail "no fast-corner power in $reports/6_finish.rpt"
read -r cell_count cell_area die_area < <(python3 - "$logs/6_report.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
count = metrics["finish__design__instance__count__stdcell"] - metrics["finish__design__instance__count__class:tap_cell"]
area = metrics["finish__design__instance__area__stdcell"] - metrics["finish__design__instance__area__class:tap_cell"]
print(count, f"{area:.1f}", f"{metrics['finish__design__die__area']:.1f}")
EOF
) || fail "no cell count or area in $logs/6_report.json"
[ -n "${die_area:-}" ] || fail "no cell count or area in $logs/6_report.json"

# Print the figures
echo "== Figures (power at the fast corner, ff_n40C_1v95, with the flow's default activity)"
awk -v a="${slack[setup,slow]}" -v b="${slack[setup,fast]}" 'BEGIN { printf "setup_slack_ns = %.3f\n", (a < b ? a : b) }'
awk -v a="${slack[hold,slow]}" -v b="${slack[hold,fast]}" 'BEGIN { printf "hold_slack_ns = %.3f\n", (a < b ? a : b) }'
echo "route_violations = $route_violations"
echo "power_uw = $power_uw"
echo "cell_count = $cell_count"
echo "cell_area_um2 = $cell_area"
echo "die_area_um2 = $die_area"
echo "flow_seconds = $((SECONDS - start))"
