#!/usr/bin/env tclsh
# Input-referred noise from the noise bench

source [file join [file dirname [file normalize [info script]]] lib figures.tcl]

# Find the spectrum the deck wrote
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set path [file join $env(SIGNOFF_DIR) noise.txt]
} else {
    puts stderr "noise_post: SIGNOFF_DIR is not set and no table was given"
    exit 1
}

# Integrate the input-referred density from 1 kHz to 1 MHz
if {[catch {
    set table [measure::read_table $path]
    foreach name {frequency inoise_spectrum} {
        if {![dict exists $table $name]} {
            error "$path has no column $name (found [dict keys $table])"
        }
    }
    set rms [figures::band_rms [dict get $table frequency] [dict get $table inoise_spectrum] 1e3 1e6]
} message]} {
    puts stderr "noise_post: $message"
    exit 1
}

puts [format "in_rms_ua = %.4f" [expr {$rms * 1e6}]]
