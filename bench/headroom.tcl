#!/usr/bin/env tclsh
# Headroom bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib chip.tcl]

chip::require headroom {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set run_dir $env(SIGNOFF_DIR)

# Run the core at one code and list its devices
proc devices_at {code} {
    global root run_dir env
    set text "* sesquad core headroom at code $code, trim 0
[chip::includes]
VDD vdd 0 {vdd}
VCHIP chip 0 {vdd}
IREF chip iref 4u
RREF chip iref 10meg
VOFF off 0 0
[chip::held_sources $code 0]
IPD chip ipd 25u
CPD ipd 0 10p
XIP ipd ilp ibp iref code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5
+ off off off off off off off off cmp vdd 0 sesquad
XLP ilp chip 0 nextstage
XBP ibp chip 0 nextstage
.control
set num_threads=1
set width=100000
op
show all : id vds vdsat
.endc
.end"
    puts "headroom: running code $code"
    if {[catch {figures::run_deck $run_dir code$code $text} text]} {
        puts stderr "headroom: $text"
        exit 1
    }
    return [figures::parse_show $text]
}

# Take the filter cells at both ends of the code range
# Devices under 200 nA are the switched-off calibration copies; every working
# device of the cells carries a microampere or more. The transistors gated by
# cal in cccfb2 (xc2 in the biquad) steer its ilp copy and run in triode by
# design, so they are left out, found by their gates in the netlist simulated.
if {[catch {figures::gated_devices $env(SIGNOFF_NETLIST) cccfb2 {cal calb}} switches] || [llength $switches] == 0} {
    puts stderr "headroom: no steering switches of cccfb2 found in $env(SIGNOFF_NETLIST) ($switches)"
    exit 1
}
set skip {}
foreach name $switches {
    lappend skip "m.xip.xbq.xc2.$name.*"
}
puts "headroom: leaving out the [llength $switches] switches of cccfb2 gated by cal"
set worst {}
foreach code {0 63} {
    lassign [figures::least_headroom [devices_at $code] {m.xip.xbq.xc*} 200e-9 $skip] margin device
    puts [format "headroom_code%d_v = %.4f" $code $margin]
    puts "headroom: least at code $code in $device"
    if {$worst eq {} || $margin < $worst} {
        set worst $margin
    }
}
puts [format "headroom_v = %.4f" $worst]
