#!/usr/bin/env tclsh
# Dark offset, trim and zero read bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib chip.tcl]

chip::require offset {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
set run_dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set threshold [expr {$vdd / 2}]

# Timeline
# Reset is released late, because vcm slews for several microseconds after
# the supply ramp and its slew, across the grounded capacitors, reaches the
# output. After calibration the output is read dark, during a zero read, dark
# again, and at 1 and 5 uA.
set reset_release 14e-6
set windows {
    dark    54e-6   56e-6
    zero    64e-6   66e-6
    again   72e-6   74e-6
    one     78e-6   80e-6
    five    84e-6   86e-6
}
set stop 86e-6
set gain -0.01

chip::compile_logic offset $run_dir

# Calibrate, then read the outputs
chip::run offset $run_dir transient "* sesquad dark offset and zero read
[chip::includes]
.include $run_dir/logic.spice

[chip::supplies $reset_release]

* photodiode dark, then 1 and 5 uA
IPD chip ipd pwl(0 0 74u 0 74.01u 1u 80u 1u 80.01u 5u)
CPD ipd 0 10p

* zero read from 56 to 66 us
VZERO zero 0 pwl(0 0 56u 0 56.001u {vdd} 66u {vdd} 66.001u 0)

[chip::instances]

[chip::loads]

[chip::control]
tran 2n $stop 0 20n
wrdata $run_dir/transient.txt v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vlp) i(vbp)
.endc
.end
"

# Average each window
set table [measure::read_table [file join $run_dir transient.txt]]
set time [dict get $table time]
if {[catch {measure::cross $time [dict get $table v(cal_done)] $threshold rising $reset_release} done_at]
        || $done_at > 53e-6} {
    puts stderr "offset: calibration did not end before the dark window"
    exit 1
}
foreach {name start end} $windows {
    set lowpass($name) [measure::mean $time [dict get $table i(vlp)] $start $end]
    set bandpass($name) [measure::mean $time [dict get $table i(vbp)] $start $end]
}
set code [chip::bus $table code 6 $stop $threshold]
set trim [chip::bus $table trim 6 $stop $threshold]

# Read the dark output at frozen codes over temperature
# The same draws must reach this deck, so it keeps the transient deck's
# elements in their order, with the logic replaced by sources. The trimmed
# dark output is read again here as a check of that. The raw offset is read
# here too, at code 32 with the trim at zero and the photodiode steered, as
# the trim starts.
set sources ""
foreach {prefix width} {code 6 trim 6} {
    for {set bit 0} {$bit < $width} {incr bit} {
        append sources "V$prefix$bit $prefix$bit 0 0\n"
    }
}
set frozen ""
foreach {prefix width value} [list code 6 $code trim 6 $trim] {
    for {set bit 0} {$bit < $width} {incr bit} {
        append frozen "alter v$prefix$bit dc = [expr {($value >> $bit) & 1 ? $vdd : 0}]\n"
    }
}
set log [chip::run offset $run_dir drift "* sesquad dark output over temperature
[chip::includes]

VDD vdd 0 {vdd}
VCHIP chip 0 {vdd}
IREF chip iref 4u
RREF chip iref 10meg
VCLK clk_source 0 0
XCLK clk_source clk chip 0 ifbuf
VRST rst_source 0 0
XRST rst_source rst_n chip 0 ifbuf
IPD chip ipd 0
CPD ipd 0 10p
VZERO zero 0 0
XIP ipd ilp ibp iref code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5
+ off off off off off off steer cal cmp vdd 0 sesquad
VOFF off 0 0
VSTEER steer 0 {vdd}
VCAL cal 0 0
$sources
[chip::loads]

[chip::control]
alter vcode5 dc = $vdd
op
print i(vlp) > $run_dir/drift_raw.txt
$frozen
alter vsteer dc = 0
op
print i(vlp) > $run_dir/drift_27.txt
option temp = -40
op
print i(vlp) > $run_dir/drift_cold.txt
option temp = 85
op
print i(vlp) > $run_dir/drift_hot.txt
.endc
.end
"]

if {[catch {
    foreach name {raw 27 cold hot} {
        set static($name) [chip::printed [file join $run_dir drift_$name.txt] i(vlp)]
    }
} message]} {
    puts stderr "offset: $message"
    exit 1
}
if {abs($lowpass(dark) - $static(27)) > 20e-9} {
    puts stderr [format "offset: the dark output reads %.4f uA in the transient and %.4f uA at its operating point, so the draws differ" \
        [expr {$lowpass(dark) * 1e6}] [expr {$static(27) * 1e6}]]
    exit 1
}

# Refer the readings to the photodiode
proc referred {current} {
    global gain
    return [expr {$current / $gain * 1e6}]
}
puts [format "code = %d" $code]
puts [format "code_margin = %d" [expr {min($code, 63 - $code)}]]
puts [format "trim = %d" $trim]
puts [format "raw_offset_ua = %.3f" [referred $static(raw)]]
puts [format "trimmed_offset_ua = %.4f" [expr {$lowpass(dark) * 1e6}]]
puts [format "zero_dark_ua = %.4f" [referred [expr {$lowpass(again) - $lowpass(zero)}]]]
puts [format "zero_1u_error_ua = %.4f" [expr {[referred [expr {$lowpass(one) - $lowpass(zero)}]] - 1}]]
puts [format "zero_5u_error_ua = %.4f" [expr {[referred [expr {$lowpass(five) - $lowpass(zero)}]] - 5}]]
puts [format "zero_drift_cold_ua = %.4f" [referred [expr {$static(cold) - $static(27)}]]]
puts [format "zero_drift_hot_ua = %.4f" [referred [expr {$static(hot) - $static(27)}]]]
puts [format "bp_offset_ua = %.4f" [expr {$bandpass(dark) * 1e6}]]
