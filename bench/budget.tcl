#!/usr/bin/env tclsh
# Supply current by block

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib chip.tcl]

chip::require budget {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
set run_dir $env(SIGNOFF_DIR)
cd $run_dir

# Give every leaf instance its own supply sense
# The wiring levels are copied with each instance's vdd renamed, so the
# operating point splits the supply current exactly by block.
set names {}
proc sensed {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set body {}
    set senses {}
    foreach line [split [string map {"\n+" ""} $text] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> subckt ports]} {
            lappend body ".subckt ${subckt}_sensed$ports"
            continue
        }
        if {[regexp -nocase {^(x\S+)\s+(.*)\s(\S+)$} $line -> instance nodes model]} {
            set fields [regexp -all -inline {\S+} $nodes]
            set index [lsearch -exact $fields vdd]
            if {$index >= 0} {
                set fields [lreplace $fields $index $index vdd_[string tolower $instance]]
                lappend senses "V[string tolower $instance] vdd vdd_[string tolower $instance] 0"
                lappend ::names [string tolower $instance]
            }
            if {$model eq "biquad"} {
                set model biquad_sensed
            }
            lappend body "$instance [join $fields] $model"
            continue
        }
        lappend body $line
    }
    set end [lsearch -exact -nocase $body .ends]
    return [join [linsert $body $end {*}$senses] \n]
}

set channel [open [file join $run_dir sensed.spice] w]
set senses {}
puts $channel [sensed [file join $root spice biquad.spice] biquad]
puts $channel [sensed [file join $root spice sesquad.spice] sesquad]
close $channel

# Hold the chip at the code and trim that its calibration reaches
# A transient from the supply ramp settles the latch, which an operating
# point can leave half way between its states.
lassign [chip::calibrated_code budget $run_dir] code trim
puts "budget: calibrated to code $code, trim $trim"
set measures ""
foreach name $names {
    if {$name eq "xbq"} {
        continue
    }
    set path [expr {[string match xc? $name] ? "xip.xbq.v$name" : "xip.v$name"}]
    append measures "meas tran i_$name find i(v.$path) at=19.9u\n"
}
set log [chip::run budget $run_dir budget "* sesquad supply current by block
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/bench/lib/nextstage.spice
.include $run_dir/sensed.spice
VDD vdd 0 pwl(0 0 2u {vdd})
VCHIP chip 0 pwl(0 0 2u {vdd})
IREF chip iref pwl(0 0 0.5u 0 2.5u 4u)
RREF chip iref 10meg
IPD chip ipd 0
CPD ipd 0 10p
VOFF off 0 0
[chip::held_sources $code $trim]
XIP ipd ilp ibp iref code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5
+ off off off off off off off off cmp vdd 0 sesquad_sensed
[chip::loads]
.control
set num_threads=1
tran 10n 20u
${measures}meas tran i_vdd find i(vdd) at=19.9u
.endc
.end
"]

# Report each block, largest first
set figures [chip::figures_in $log]
set blocks {}
set total 0.0
dict for {name value} $figures {
    if {[regexp {^i_(x\w+)$} $name -> block]} {
        lappend blocks [list $block [expr {$value * 1e6}]]
        set total [expr {$total + $value * 1e6}]
    }
}
if {[llength $blocks] == 0 || ![dict exists $figures i_vdd]} {
    puts stderr "budget: no block currents in the log"
    exit 1
}
foreach pair [lsort -real -decreasing -index 1 $blocks] {
    puts [format "idd_%s_ua = %.2f" [lindex $pair 0] [lindex $pair 1]]
}
puts [format "idd_blocks_ua = %.2f" $total]
puts [format "idd_ua = %.2f" [expr {-[dict get $figures i_vdd] * 1e6}]]
