#!/usr/bin/env tclsh
# Calibration logic through ORFS

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/run.tcl WORK_HOME"
    exit 2
}
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file normalize [lindex $argv 0]]
set config [file join $root flow config.mk]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}
if {![file exists [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "flow: no ORFS Makefile in $env(FLOW_HOME)"
    exit 1
}

# Start from an empty work folder
# Only a folder that is empty or holds an earlier run's flow.log is cleared, to
# avoid deleting a folder given by mistake.
if {[llength [glob -nocomplain -directory $work *]] > 0
        && ![file exists [file join $work flow.log]]} {
    puts stderr "flow: $work holds files but no flow.log, so it is left alone"
    exit 1
}
file delete -force $work
file mkdir $work
set log [file join $work flow.log]

# Keep TMPDIR short, because Yosys's abc hangs with a long one
set env(TMPDIR) /tmp

# Run the flow up to the final stage
set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 finish]
puts "flow: make finish in $env(FLOW_HOME) on 2 cores"
puts "flow: log in $log"
set started [clock seconds]
set output [open $log w]
set pipe [open "|[list {*}$command 2>@1]" r]
while {[gets $pipe line] >= 0} {
    puts $output $line
    if {[regexp {^Running (\S+)\.tcl, stage (\S+)} $line -> script stage]} {
        puts [format "flow: %4d s  %s" [expr {[clock seconds] - $started}] $stage]
    }
}
close $output
set status [catch {close $pipe}]

puts [format "flow: %s after %d s" [expr {$status ? "failed" : "finished"}] [expr {[clock seconds] - $started}]]
if {$status} {
    puts stderr "flow: make failed, see $log"
    exit 1
}
