#!/usr/bin/env tclsh
# Project test runner

set here [file dirname [file normalize [info script]]]
set tests [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $tests] == 0} {
    puts "run: no tests found in $here"
    exit 1
}

# Run each test in its own interpreter
set failed {}
foreach test $tests {
    set name [file rootname [file tail $test]]
    puts "=== $name"
    set started [clock milliseconds]
    set status [catch {exec tclsh $test >@stdout 2>@stderr}]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$status} {
        lappend failed $name
        puts [format "=== %s FAILED (%.1f s)" $name $seconds]
    } else {
        puts [format "=== %s passed (%.1f s)" $name $seconds]
    }
}

# Summarise
set total [llength $tests]
puts "[expr {$total - [llength $failed]}] passed, [llength $failed] failed"
if {[llength $failed]} {
    puts "failed: [join $failed {, }]"
    exit 1
}
