#!/usr/bin/env tclsh
# Input-referred noise from the noise bench

source [file join [file dirname [file normalize [info script]]] lib figures.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# Blocks in the order printed
set blocks {cccf0 cccf1 cccfb2 cccfb3 mim20p vcmgen biasdac pdmirror injector trimdac rload samplehold
    strongarm ifbuf bench}

# Find the table and the summary the deck wrote
if {[llength $argv] != 0 && [llength $argv] != 2} {
    puts stderr "noise_post: usage: noise_post.tcl ?TABLE SUMMARY?"
    exit 2
}
if {[catch {
    set path [measure::bench_table noise_post noise.txt [lrange $argv 0 0]]
    set summary [measure::bench_table noise_post noise_summary.txt [lrange $argv 1 1]]
} message]} {
    puts stderr $message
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

# Split the output noise power among the blocks
# The bench places the IP at xcore.xip, and the two netlists hold the
# hierarchy above its blocks.
set shares [dict create]
if {[catch {
    set netlists [list [file join $root spice sesquad.spice] [file join $root spice biquad.spice]]
    set shares [figures::noise_shares $summary $netlists sesquad {xcore xip}]
    foreach block [dict keys $shares] {
        if {$block ni $blocks} {
            error "$summary holds noise of $block, which is not among the blocks ([join $blocks {, }])"
        }
    }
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

# Print every block's share, zeros included
foreach block $blocks {
    set share 0.0
    if {[dict exists $shares $block]} {
        set share [dict get $shares $block]
    }
    puts [format "noise_share_%s_pct = %.2f" $block $share]
}
