#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/pixel_logic/base
flow_home=${FLOW_HOME:-/opt/orfs/flow}
openroad=${OPENROAD_EXE:-openroad}
cores=${NUM_CORES:-3}
kit_lib=${PDK_ROOT:=/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export PDK_ROOT

# A run from the project's make would pass its flags and variables on to the flow's own make.
unset MAKEFLAGS MFLAGS MAKELEVEL

rm -rf "$work"
mkdir -p "$work"

# place and route
for stage in synth floorplan place cts route finish; do
    if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" "$stage" > "$work/$stage.log" 2>&1; then
        tail -n 20 "$work/$stage.log" >&2
        echo "flow stage $stage failed, see $work/$stage.log" >&2
        exit 1
    fi
done

# timing and leakage
report() {
    RESULTS=$results LOGIC_SDC=$root/flow/constraint.sdc CORNER=$1 LIBERTY=$kit_lib/$2 \
        "$openroad" -no_init -no_splash -exit -threads "$cores" "$root/flow/report.tcl" \
        > "$work/report_$1.log" 2>&1 || { echo "report at $1 failed, see $work/report_$1.log" >&2; exit 1; }
}

report slow sg13g2_stdcell_slow_1p08V_125C.lib
report fast sg13g2_stdcell_fast_1p32V_m40C.lib
report typical sg13g2_stdcell_typ_1p20V_25C.lib

figure() {
    local value
    value=$(sed -n "s/^$2 = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$1" | tail -n 1)
    if [[ -z $value ]]; then
        echo "no $2 in $1" >&2
        return 1
    fi
    echo "$value"
}

setup_slow=$(figure "$work/report_slow.log" setup_slack_ns)
hold_slow=$(figure "$work/report_slow.log" hold_slack_ns)
setup_fast=$(figure "$work/report_fast.log" setup_slack_ns)
hold_fast=$(figure "$work/report_fast.log" hold_slack_ns)
leakage=$(figure "$work/report_typical.log" leakage_nw)
sequential=$(figure "$work/report_typical.log" sequential_cells)

route_log=$work/logs/ihp-sg13g2/pixel_logic/base/5_2_route.log
grep -q 'Complete detail routing' "$route_log" || { echo "detailed routing did not complete" >&2; exit 1; }
violations=$(sed -n 's/.*Number of violations = \([0-9]*\)\.$/\1/p' "$route_log" | tail -n 1)
[[ -n $violations ]] || { echo "no violation count in $route_log" >&2; exit 1; }

lesser() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f\n", (a < b) ? a : b }'; }

echo "setup_slack_ns = $(lesser "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(lesser "$hold_slow" "$hold_fast")"
echo "route_violations = $violations"
echo "leakage_nw = $leakage"
echo "sequential_cells = $sequential"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
