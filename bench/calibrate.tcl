#!/usr/bin/env tclsh
# Calibrate bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib chip.tcl]

chip::require calibrate {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_IPD}
set run_dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set ipd [figures::spice_value $env(SIGNOFF_IPD)]
set offset 0
if {[info exists env(SIGNOFF_IOFFSET)]} {
    set offset [figures::spice_value $env(SIGNOFF_IOFFSET)]
}

# Timeline
# The supply ramps up over 2 us, and reset is released 20 us later, as the
# user instructions ask (Calibration and the zero read), since vcm's second
# pole settles in about 12 us. The tone window opens 2 us after the longest
# calibration.
set reset_release 22e-6
set window_start [expr {$reset_release + $chip::calibration_length + 2e-6}]
set window_stop [expr {$window_start + 10e-6}]
set tone_frequency 1e6
set nominal_code 25

proc run_deck {name text} {
    global run_dir
    return [chip::run calibrate $run_dir $name $text]
}

chip::compile_logic calibrate $run_dir
set loads [chip::loads]
set control [chip::control]
set common [chip::includes]

# Transient from the supply ramp through calibration and the tone window
set forced ""
if {$offset != 0} {
    set forced "* offset forced into node A before the trim
IOFF 0 xip.a dc $offset"
}
run_deck transient "* sesquad calibration transient
$common
.include $run_dir/logic.spice

* supplies, reference, clock and reset
[chip::supplies $reset_release]

* photodiode with its dither tone
* Its own junction clamps ipd while the supply ramps: the current source
* alone charged the unpowered input to kilovolts at ss_cold, and the first
* steering switch to conduct then stalled the solver.
IPD chip ipd dc {ipd} sin({ipd} {0.1*ipd} $tone_frequency)
CPD ipd 0 10p
DPD ipd chip photodiode
.model photodiode d(is=1e-13)

* circuit and logic, no zero read
VZERO zero 0 0
[chip::instances]
$forced

$loads

$control
tran 2n $window_stop 0 $chip::fine_step_cap
wrdata $run_dir/transient.txt v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vdd) i(vlp) i(vbp) v(xip.vcm)
.endc
.end
"

# Read calibration time, code and supply current
set table [measure::read_table [file join $run_dir transient.txt]]
set time [dict get $table time]
set done_at [measure::cross $time [dict get $table v(cal_done)] [expr {$vdd / 2}] rising $reset_release]
if {$done_at > $window_start - 2e-6} {
    puts stderr "calibrate: calibration ended at [expr {$done_at * 1e6}] us, too late for the tone window"
    exit 1
}
set code [chip::bus $table code 6 $window_stop [expr {$vdd / 2}]]
set trim [chip::bus $table trim 6 $window_stop [expr {$vdd / 2}]]
set supply [measure::mean $time [dict get $table i(vdd)] $window_start $window_stop]
set lowpass [measure::mean $time [dict get $table i(vlp)] $window_start $window_stop]
set periods [expr {round(($window_stop - $window_start) * $tone_frequency)}]
set bandpass [measure::tone $time [dict get $table i(vbp)] $tone_frequency $periods]
set tone [expr {0.1 * $ipd}]

# Compare vcm at reset release with its value in the tone window
set vcm [dict get $table v(xip.vcm)]
set vcm_release [measure::value_at $time $vcm $reset_release]
set vcm_final [measure::mean $time $vcm $window_start $window_stop]

# Run AC of the core at the frozen and the nominal code
set tables [chip::core_ac calibrate $run_dir ac [list $code $nominal_code] $trim $offset]
if {[catch {
    lassign [figures::table_f0_q [dict get $tables $code]] f0 q
    set peak [figures::table_bp_peak [dict get $tables $code]]
    lassign [figures::table_f0_q [dict get $tables $nominal_code]] f0_nominal
} message]} {
    puts stderr "calibrate: $message"
    exit 1
}

# Report
puts [format "code = %d" $code]
puts [format "code_margin = %d" [expr {min($code, 63 - $code)}]]
puts [format "trim = %d" $trim]
puts [format "ilp_dc_ua = %.4f" [expr {$lowpass * 1e6}]]
puts [format "cal_time_us = %.3f" [expr {($done_at - $reset_release) * 1e6}]]
puts [format "idd_ua = %.2f" [expr {-$supply * 1e6}]]
puts [format "f0_error_pct = %.3f" [expr {($f0 / 1e6 - 1) * 100}]]
puts [format "bp_peak_error_pct = %.3f" [expr {($peak / 1e6 - 1) * 100}]]
puts [format "f0_untrimmed_error_pct = %.3f" [expr {($f0_nominal / 1e6 - 1) * 100}]]
puts [format "q = %.4f" $q]
puts [format "vcm_startup_mv = %.4f" [expr {abs($vcm_release - $vcm_final) * 1e3}]]
if {$tone > 0} {
    puts [format "tone_gain_db = %.3f" [expr {20 * log10($bandpass / $tone)}]]
} else {
    puts "calibrate: no dither tone without photocurrent, tone gain not measured"
}
