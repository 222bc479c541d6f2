#!/usr/bin/env bash
# ==============================================================================
# encoder_power.sh        Encoder power from input activity in OpenSTA
# ==============================================================================
# Usage: encoder_power.sh ACTIVITY_FILE PERIOD_NS
# ACTIVITY_FILE holds one line per input port other than clk, its name and
# its toggles per clock cycle (fine[3] 0.42). Lines starting with # are skipped.
set -u -o pipefail

fail() {
    echo "encoder_power: $*" >&2
    exit 1
}

[ $# -eq 2 ] || fail "usage: encoder_power.sh ACTIVITY_FILE PERIOD_NS"
activity_file=$(realpath -e "$1" 2>/dev/null) || fail "no activity file $1"
period=$2
[[ $period =~ ^[0-9]*\.?[0-9]+$ ]] || fail "period '$period' is not a number of ns"

root=$(cd "$(dirname "$0")/.." && pwd)
design=nectar_encoder
rtl=$root/rtl/nectar_encoder.sv
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
flow_netlist=$root/build/flow/results/ihp-sg13g2/$design/base/1_2_yosys.v
work=${ENCODER_POWER_WORK:-$root/build/power}
mkdir -p "$work"
[ -f "$liberty" ] || fail "no $liberty"

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
# The flow's synthesis counts only while it is newer than the RTL
if [ -s "$flow_netlist" ] && [ "$flow_netlist" -nt "$rtl" ]; then
    netlist=$flow_netlist
    echo "netlist: the flow's synthesis, $netlist"
else
    netlist=$work/$design.v
    cat > "$work/synth.ys" <<EOF
read_slang $rtl
hierarchy -check -top $design
synth -flatten -top $design
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
write_verilog -noattr -noexpr -nohex -nodec $netlist
EOF
    rm -f "$netlist"
    TMPDIR=/tmp yosys -q -l "$work/yosys.log" -s "$work/synth.ys" > /dev/null 2>&1 \
        || fail "yosys failed, see $work/yosys.log"
    [ -s "$netlist" ] || fail "yosys wrote no $netlist"
    echo "netlist: Yosys run here on the typical library, $netlist"
fi

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
cat > "$work/power.tcl" <<EOF
if {[catch {
    read_liberty $liberty
    read_verilog $netlist
    link_design $design
    create_clock -name clk -period $period [get_ports clk]

    # Activities, every input but clk exactly once
    set listed {}
    set file [open $activity_file]
    while {[gets \$file line] >= 0} {
        if {[regexp {^\s*(#|\$)} \$line]} { continue }
        if {![regexp {^\s*(\S+)\s+([0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?)\s*\$} \$line -> name activity]} {
            error "unread line: \$line"
        }
        set port [get_ports -quiet \$name]
        if {[llength \$port] != 1 || [get_property \$port direction] ne "input"} {
            error "no input port \$name"
        }
        if {\$name eq "clk"} { error "clk takes the clock's activity" }
        if {[lsearch -exact \$listed \$name] >= 0} { error "\$name listed twice" }
        lappend listed \$name
        set_power_activity -input_ports \$port -activity \$activity -duty 0.5
    }
    close \$file

    foreach port [get_ports -quiet *] {
        set name [get_full_name \$port]
        if {[get_property \$port direction] eq "input" && \$name ne "clk"
            && [lsearch -exact \$listed \$name] < 0} {
            error "no activity for port \$name"
        }
    }

    report_power -digits 6
} message]} {
    puts stderr \$message
    exit 1
}
exit 0
EOF
sta -no_init -no_splash -exit "$work/power.tcl" > "$work/power.log" 2>&1 || {
    cat "$work/power.log" >&2
    fail "sta failed, see $work/power.log"
}

total=$(awk '$1 == "Total" && $5 ~ /^[0-9.]+e[-+][0-9]+$/ {print $5}' "$work/power.log")
[ "$(echo "$total" | wc -w)" -eq 1 ] || fail "no total power in $work/power.log"
awk -v watts="$total" 'BEGIN { printf "encoder_mw = %.4f\n", watts * 1000 }'
