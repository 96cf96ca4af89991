#!/usr/bin/env tclsh
# Low-pass THD from the thd bench

source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

set frequency 100e3
set periods 5
set harmonics 10

# Find the table the deck wrote
if {[catch {measure::bench_table thd_post thd.txt $argv} path]} {
    puts stderr $path
    exit 1
}

# Measure the last periods of the low-pass current
if {[catch {
    lassign [measure::columns [measure::read_table $path] $path {time ilp}] time ilp
    set thd [measure::thd $time $ilp $frequency $harmonics $periods]
} message]} {
    puts stderr "thd_post: $message"
    exit 1
}

puts [format "thd_db = %.2f" $thd]
