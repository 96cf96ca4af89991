#!/usr/bin/env tclsh
# Logic co-simulation tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
set smoke [file join $root tests logic cosim_smoke.tcl]
set work [file join $root build tests logic_cosim]

# Run the smoke test in its own folder and return its status and last line
proc smoke {folder args} {
    global env smoke
    file mkdir $folder
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh $smoke {*}$args 2>@1} output]
    set lines [split [string trim $output] \n]
    set last [lindex $lines end]
    if {$status && [string match "child process*" $last]} {
        set last [lindex $lines end-1]
    }
    return [list $status $last]
}

puts "sequencer in ngspice"
lassign [smoke [file join $work good]] status last
report [expr {!$status}] "code walks to 63 and cal_done rises" $last

# A clone under a folder with capitals, as a mktemp folder or a home folder
# gives; ngspice lowercases d_cosim's arguments.
lassign [smoke [file join $work WithCapitals Run]] status last
report [expr {!$status}] "the same from a folder with capitals" $last

puts "broken set-ups that must fail"

# Compile the bare sequencer, whose fifteen ports the co-simulator cannot map
set folder [file join $work bare]
file mkdir $folder
set bare [file join $folder sesquad_cal.vvp]
exec iverilog -g2012 -s sesquad_cal -o $bare [file join $root rtl sesquad_cal.sv]
lassign [smoke $folder -image [file tail $bare]] status last
report [expr {$status && ![string match "*did not load*" $last]}] "image without vector ports" $last

set folder [file join $work garbled]
file mkdir $folder
set channel [open [file join $folder garbled.vvp] w]
puts $channel "not an image"
close $channel
lassign [smoke $folder -image garbled.vvp] status last
report [expr {$status && [string match "*mismatched*" $last]}] "image that vvp cannot load" $last

lassign [smoke [file join $work relative] -image no_such_image] status last
report $status "relative name of a missing image" $last

lassign [smoke [file join $work absolute] -image [file join $work no_such_image.vvp]] status last
report $status "absolute name of a missing image" $last

# The image exists, but ngspice hands vvp its lowercased path
set folder [file join $work Capitals absolute]
file mkdir $folder
set image [file join $folder sesquad_cal.vvp]
exec iverilog -g2012 -s sesquad_cal_cosim -o $image [file join $root rtl sesquad_cal.sv] \
    [file join $root rtl sesquad_cal_cosim.sv]
lassign [smoke $folder -image $image] status last
report [expr {$status && [string match "*did not load*" $last]}] "image named through a folder with capitals stops at once" $last

puts "failures = $failures"
exit [expr {$failures != 0}]
