#!/usr/bin/env tclsh
# Worst low-pass gain of the gain bench's three photocurrents

source [file join [file dirname [file normalize [info script]]] lib figures.tcl]

set names {lp_gain_1u_db lp_gain_25u_db lp_gain_50u_db}

# Find the log the deck wrote
if {[catch {measure::bench_table gain_post gain.log $argv} path]} {
    puts stderr $path
    exit 1
}

# Take the farthest of the three from -40 dB
if {[catch {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set log [read $channel]
    close $channel
    set worst [figures::farthest [figures::named_values $log $names] -40.0]
} message]} {
    puts stderr "gain_post: $message"
    exit 1
}

puts [format "lp_gain_worst_db = %.4f" $worst]
