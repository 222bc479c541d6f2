#!/usr/bin/env bash
# ==============================================================================
# encoder_flow.sh        Place and route the encoder, time both corners
# ==============================================================================
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
design=nectar_encoder
config=$root/flow/encoder/config.mk
sdc=$root/flow/encoder/constraint.sdc
work=$root/build/flow
results=$work/results/ihp-sg13g2/$design/base
reports=$work/reports/ihp-sg13g2/$design/base
logs=$work/logs/ihp-sg13g2/$design/base
stdcell_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
    echo "encoder_flow: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# Start clean, as make does not see a changed config.mk or SDC
rm -rf "$work/logs/ihp-sg13g2/$design" "$work/objects/ihp-sg13g2/$design" \
       "$work/reports/ihp-sg13g2/$design" "$work/results/ihp-sg13g2/$design"
mkdir -p "$work"

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
        WORK_HOME="$work" finish) > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "flow failed, see $work/flow.log"
fi

for file in 6_final.v 6_final.spef; do
    [ -s "$results/$file" ] || fail "no $results/$file"
done

# ------------------------------------------------------------------------------
# Timing at each corner
# ------------------------------------------------------------------------------
# One corner per session, parasitics as extracted by the flow
time_corner() {
    local corner=$1 lib=$2
    local out=$work/sta_$corner
    cat > "$out.tcl" <<EOF
if {[catch {
    read_liberty $stdcell_lib/$lib
    read_verilog $results/6_final.v
    link_design $design
    read_sdc $sdc
    set_propagated_clock [all_clocks]
    read_spef $results/6_final.spef
    set_timing_derate -early 0.95
    set_timing_derate -late  1.05

    report_parasitic_annotation -report_unannotated
    check_setup -verbose
    report_checks -path_delay max -format full_clock_expanded -digits 3
    report_checks -path_delay min -format full_clock_expanded -digits 3
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
} message]} {
    puts stderr \$message
    exit 1
}
exit 0
EOF
    sta -no_init -no_splash -exit "$out.tcl" > "$out.log" 2>&1 \
        || fail "sta failed at the $corner corner, see $out.log"
}

time_corner slow sg13g2_stdcell_slow_1p08V_125C.lib
time_corner fast sg13g2_stdcell_fast_1p32V_m40C.lib

# worst_slack max|min LOG, one figure or nothing
worst_slack() {
    grep -E "^worst slack $1 -?[0-9]+\.[0-9]+\$" "$2" | awk '{print $4}'
}

setup=()
hold=()
for corner in slow fast; do
    log=$work/sta_$corner.log
    setup_slack=$(worst_slack max "$log")
    hold_slack=$(worst_slack min "$log")
    [ "$(echo "$setup_slack" | wc -w)" -eq 1 ] || fail "no worst setup slack in $log"
    [ "$(echo "$hold_slack" | wc -w)" -eq 1 ]  || fail "no worst hold slack in $log"
    setup+=("$setup_slack")
    hold+=("$hold_slack")
done

# ------------------------------------------------------------------------------
# Router and antenna violations
# ------------------------------------------------------------------------------
drc_report=$reports/5_route_drc.rpt
antenna_report=$reports/drt_antennas.log
[ -f "$drc_report" ] || fail "no $drc_report"
[ -f "$antenna_report" ] || fail "no $antenna_report"

route_log=$logs/5_2_route.log
[ -f "$route_log" ] || fail "no $route_log"

# The report lists each violation left, and must agree with the router's count
drc=$(grep -E 'DRT-0199\] +Number of violations = [0-9]+' "$route_log" | tail -n 1 \
      | sed -E 's/.*= ([0-9]+)\..*/\1/')
[ -n "$drc" ] || fail "no violation count in $route_log"
listed=$(grep -c '^violation type' "$drc_report")
[ "$listed" -eq "$drc" ] \
    || fail "$drc_report lists $listed violations, the router counted $drc"

antennas=$(grep -E 'ANT-0002\] Found [0-9]+ net violations' "$route_log" | tail -n 1 \
           | sed -E 's/.*Found ([0-9]+) net violations.*/\1/')
[ -n "$antennas" ] || fail "no antenna count in $route_log"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
printf '%s\n' "${setup[@]}" | sort -g | head -n 1 | sed 's/^/setup_slack_ns = /'
printf '%s\n' "${hold[@]}"  | sort -g | head -n 1 | sed 's/^/hold_slack_ns = /'
echo "violations = $((drc + antennas))"
