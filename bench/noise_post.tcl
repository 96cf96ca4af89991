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
    set zero_short [figures::averaged_rms $frequency $density 10e-6 10 1e6]
    set zero_long [figures::averaged_rms $frequency $density 100e-6 10 1e6]
    set zeroed [figures::averaged_rms $frequency $density 100e-6 10 1e6 110e-6]
} message]} {
    puts stderr "noise_post: $message"
    exit 1
}

# The zero read averages the output for 100 us, as the user instructions ask
# (Calibration and the zero read), and not for its 10 us of settling alone.
# The zeroed dark reading is the difference of that average and a second one
# taken after zero falls and 10 us more of settling, so their centres lie
# 110 us apart. The density is the one at this photocurrent, which holds more
# mirror noise than the steered zero read; drift below 10 Hz is left out.
puts [format "in_rms_ua = %.4f" [expr {$rms * 1e6}]]
puts [format "zero_10us_rms_ua = %.4f" [expr {$zero_short * 1e6}]]
puts [format "zero_100us_rms_ua = %.4f" [expr {$zero_long * 1e6}]]
puts [format "zeroed_dark_rms_ua = %.4f" [expr {$zeroed * 1e6}]]
puts [format "zeroed_dark_3sigma_ua = %.4f" [expr {3 * $zeroed * 1e6}]]
