#!/usr/bin/env tclsh
# Input-referred noise from the noise bench

source [file join [file dirname [file normalize [info script]]] lib figures.tcl]

# Find the table the deck wrote
if {[catch {measure::bench_table noise_post noise.txt $argv} path]} {
    puts stderr $path
    exit 1
}

# Integrate the input-referred density from 1 kHz to 1 MHz
if {[catch {
    lassign [measure::columns [measure::read_table $path] $path {frequency inoise_spectrum}] \
        frequency density
    set rms [figures::band_rms $frequency $density 1e3 1e6]
} message]} {
    puts stderr "noise_post: $message"
    exit 1
}

puts [format "in_rms_ua = %.4f" [expr {$rms * 1e6}]]
