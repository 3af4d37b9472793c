#!/usr/bin/env bash
# Stock ORFS flow on pa_seq, with slack and violations after route
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
base="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$base"
work="$(cd "$base" && pwd)/orfs"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/pa_seq/base"
logs="$work/logs/ihp-sg13g2/pa_seq/base"

rm -rf "$work"
mkdir -p "$work"

# fill before detailed routing
cat > "$work/place_fill.tcl" <<'TCL'
filler_placement $::env(FILL_CELLS)
check_placement
TCL

# flow
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: ORFS stopped, see $work/flow.log" >&2
    exit 1
fi

# timing and antennas on the routed design
# The routed design is timed again with its extracted parasitics, one corner in
# each session, so that no clock latency mixes the two corners.
for corner in slow fast; do
    case $corner in
        slow) liberty="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) liberty="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    cat > "$work/sta_$corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $liberty
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "antenna_nets [check_antennas]"
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
exit
TCL
    if ! openroad -no_init -no_splash -exit "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/sta_$corner.log" >&2
        echo "flow: timing at the $corner corner stopped, see $work/sta_$corner.log" >&2
        exit 1
    fi
done

# An unreadable figure stops the script, so that it never reads as zero.
read_figure() {
    local pattern=$1 file=$2 value
    value=$(awk -v pattern="$pattern" 'index($0, pattern) == 1 { print $NF }' "$file" | tail -n 1)
    if ! [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]]; then
        echo "flow: no '$pattern' figure in $file" >&2
        exit 1
    fi
    echo "$value"
}

setup_slow=$(read_figure "worst slack max" "$work/sta_slow.log")
setup_fast=$(read_figure "worst slack max" "$work/sta_fast.log")
hold_slow=$(read_figure "worst slack min" "$work/sta_slow.log")
hold_fast=$(read_figure "worst slack min" "$work/sta_fast.log")
antenna=$(read_figure "antenna_nets" "$work/sta_slow.log")

# routing DRC, the router's final count
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json")

lesser() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }

echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "setup_slack_ns = $(lesser "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(lesser "$hold_slow" "$hold_fast")"
echo "route_drc = $drc"
echo "antenna_nets = $antenna"
echo "violations = $((drc + antenna))"
