#!/usr/bin/env tclsh
# Headroom bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib figures.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "headroom: $name is not set"
        exit 2
    }
}
set run_dir $env(SIGNOFF_DIR)

# Run the core at one code and list its devices
proc devices_at {code} {
    global root run_dir env
    set sources ""
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        append sources "VC$bit code$bit 0 $level\n"
    }
    set text "* sesquad core headroom at code $code
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/biquad.spice
.include $root/spice/sesquad.spice
.include $root/bench/lib/nextstage.spice
VDD vdd 0 {vdd}
VCHIP chip 0 {vdd}
IREF chip iref 4u
RREF chip iref 10meg
VOFF off 0 0
$sources
IPD chip ipd 25u
CPD ipd 0 10p
XIP ipd ilp ibp iref code0 code1 code2 code3 code4 code5 off off off off off off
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
# device of the cells carries a microampere or more.
set worst {}
foreach code {0 63} {
    lassign [figures::least_headroom [devices_at $code] {m.xip.xbq.xc*} 200e-9] margin device
    puts [format "headroom_code%d_v = %.4f" $code $margin]
    puts "headroom: least at code $code in $device"
    if {$worst eq {} || $margin < $worst} {
        set worst $margin
    }
}
puts [format "headroom_v = %.4f" $worst]
