#!/usr/bin/env tclsh
# Dark offset, trim and zero read bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib chip.tcl]

chip::require offset {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
set run_dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set threshold [expr {$vdd / 2}]

# Timeline
# The transient starts from the settled supply, as after the wait that the
# user instructions ask for (Calibration and the zero read), and runs the
# calibration. Then zero goes high, and the zero read is taken as they tell:
# 10 us of settling, then its average, here over 2 us, since the transient has
# no noise. Every other reading after calibration is a static state, with the
# logic idle, so it is read at an operating point at the frozen codes.
set reset_release 1e-6
set zero_start [expr {$reset_release + $chip::calibration_length}]
set window_start [expr {$zero_start + 10e-6}]
set window_stop [expr {$window_start + 2e-6}]
set gain -0.01

chip::compile_logic offset $run_dir

# Calibrate, then take the zero read
chip::run offset $run_dir transient "* sesquad calibration and zero read
[chip::includes]
.include $run_dir/logic.spice

[chip::settled_supplies $reset_release]

* photodiode dark, zero read after calibration
IPD chip ipd dc 0
CPD ipd 0 10p
VZERO zero 0 pwl(0 0 $zero_start 0 [expr {$zero_start + 1e-9}] {vdd})

[chip::instances]

[chip::loads]

[chip::control]
tran 2n $window_stop 0 $chip::step_cap
wrdata $run_dir/transient.txt v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vlp)
.endc
.end
"

set table [measure::read_table [file join $run_dir transient.txt]]
set time [dict get $table time]
if {[catch {measure::cross $time [dict get $table v(cal_done)] $threshold rising $reset_release} done_at]
        || $done_at > $zero_start} {
    puts stderr "offset: calibration did not end before the zero read"
    exit 1
}
set zero_read [measure::mean $time [dict get $table i(vlp)] $window_start $window_stop]
set code [chip::bus $table code 6 $window_stop $threshold]
set trim [chip::bus $table trim 6 $window_stop $threshold]

# Read the outputs at frozen codes
# The same draws must reach this deck, so it keeps the transient deck's
# elements in their order, with the logic replaced by sources; the clock and
# reset sit low at the operating point. The raw offset is read at code 32
# with the trim at zero and the photodiode steered, as the trim starts. Then,
# at the calibrated codes: the photodiode steered with cal low, the state of
# the zero read, which the transient's zero read must match; dark; 1 and 5 uA
# of photocurrent; and dark at -40 and 85 C, against the zero read taken at
# 27 C.
chip::run offset $run_dir static "* sesquad outputs at frozen codes
[chip::includes]

[chip::settled_supplies $reset_release]
IPD chip ipd dc 0
CPD ipd 0 10p
VZERO zero 0 0
XIP ipd ilp ibp iref code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5
+ off off off off off off steer cal cmp vdd 0 sesquad
VOFF off 0 0
VSTEER steer 0 {vdd}
VCAL cal 0 0
[chip::held_sources 32 0]
[chip::loads]

[chip::control]
op
print i(vlp) > $run_dir/static_raw.txt
[chip::held_alters $code $trim $vdd]op
print i(vlp) > $run_dir/static_zero.txt
alter vsteer dc = 0
op
print i(vlp) > $run_dir/static_dark.txt
print i(vbp) > $run_dir/static_bp.txt
alter ipd dc = 1u
op
print i(vlp) > $run_dir/static_one.txt
alter ipd dc = 5u
op
print i(vlp) > $run_dir/static_five.txt
alter ipd dc = 0
option temp = -40
op
print i(vlp) > $run_dir/static_cold.txt
option temp = 85
op
print i(vlp) > $run_dir/static_hot.txt
.endc
.end
"

if {[catch {
    foreach name {raw zero dark one five cold hot} {
        set static($name) [chip::printed [file join $run_dir static_$name.txt] i(vlp)]
    }
    set static(bp) [chip::printed [file join $run_dir static_bp.txt] i(vbp)]
} message]} {
    puts stderr "offset: $message"
    exit 1
}
if {abs($zero_read - $static(zero)) > 20e-9} {
    puts stderr [format "offset: the zero read gives %.4f uA in the transient and %.4f uA at the operating point, so the draws differ or the read has not settled" \
        [expr {$zero_read * 1e6}] [expr {$static(zero) * 1e6}]]
    exit 1
}

# Refer the readings to the photodiode
# The dark reading after the zero read is not printed: at dark the zero read
# steers no current, so the two agree at every draw to about a picoampere at
# the photodiode, and what remains is their noise, which the noise bench gives.
proc referred {current} {
    global gain
    return [expr {$current / $gain * 1e6}]
}
puts [format "code = %d" $code]
puts [format "code_margin = %d" [expr {min($code, 63 - $code)}]]
puts [format "trim = %d" $trim]
puts [format "raw_offset_ua = %.3f" [referred $static(raw)]]
puts [format "trimmed_offset_ua = %.4f" [expr {$static(dark) * 1e6}]]
puts [format "zero_1u_error_ua = %.4f" [expr {[referred [expr {$static(one) - $zero_read}]] - 1}]]
puts [format "zero_5u_error_ua = %.4f" [expr {[referred [expr {$static(five) - $zero_read}]] - 5}]]
puts [format "zero_drift_cold_ua = %.4f" [referred [expr {$static(cold) - $static(dark)}]]]
puts [format "zero_drift_hot_ua = %.4f" [referred [expr {$static(hot) - $static(dark)}]]]
puts [format "bp_offset_ua = %.4f" [expr {$static(bp) * 1e6}]]
