#!/usr/bin/env tclsh
# Calibration logic bench in Icarus

proc fail {message} {
    puts stderr "logic_sim: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic_sim]
}
file mkdir $work
set image [file join $work tb_sesquad_cal.vvp]
file delete -force $image

# Build the testbench from source
set sources [list \
    [file join $root rtl sesquad_cal.sv] \
    [file join $root tests logic tb_sesquad_cal.sv]]
puts "building $image"
if {[catch {exec iverilog -g2012 -Wall -s tb_sesquad_cal -o $image {*}$sources 2>@1} log]} {
    puts $log
    fail "iverilog failed"
}

# Run it and keep its log
puts "running the testbench"
set status [catch {exec vvp -n $image 2>@1} log]
set channel [open [file join $work tb_sesquad_cal.log] w]
puts $channel $log
close $channel

set summary ""
foreach line [split $log \n] {
    if {[regexp {^SUMMARY } $line]} {
        set summary $line
    } elseif {[string trim $line] ne ""} {
        puts "  $line"
    }
}
if {$status} {
    fail "vvp exited with an error"
}
if {![regexp {failures=(\d+) unknown_outputs=(\d+)} $summary -> failures unknown]} {
    fail "the testbench printed no summary"
}

# Print the figures
puts "failures = $failures"
puts "unknown_outputs = $unknown"
