#!/usr/bin/env tclsh
# Calibrate bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib figures.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_IPD} {
    if {![info exists env($name)]} {
        puts stderr "calibrate: $name is not set"
        exit 2
    }
}
set run_dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set ipd [figures::spice_value $env(SIGNOFF_IPD)]

# Timeline
set reset_release 5e-6
set window_start 38e-6
set window_stop 48e-6
set tone_frequency 1e6
set nominal_code 25

# Run one ngspice deck and return its log
proc run_deck {name text} {
    global run_dir
    puts "calibrate: running $name"
    if {[catch {figures::run_deck $run_dir $name $text} output]} {
        puts stderr "calibrate: $output"
        exit 1
    }
    return $output
}

# Compile the calibration logic
set vvp [file join $run_dir sesquad_cal.vvp]
if {[catch {exec iverilog -g2012 -s sesquad_cal_cosim -o $vvp [file join $root rtl sesquad_cal.sv] [file join $root rtl sesquad_cal_cosim.sv] 2>@1} message]} {
    puts stderr "calibrate: iverilog failed ($message)"
    exit 1
}
set channel [open [file join $root bench lib logic_cosim.spice] r]
set logic [string map [list @VVP@ $vvp] [read $channel]]
close $channel
set channel [open [file join $run_dir logic.spice] w]
puts $channel $logic
close $channel

set loads "* next-stage loads
VLP ilp lp_load 0
XLP lp_load chip 0 nextstage
VBP ibp bp_load 0
XBP bp_load chip 0 nextstage"

set control ".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9"

set common "
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/biquad.spice
.include $root/bench/lib/nextstage.spice
"

# Transient from the supply ramp through calibration and the tone window
set code_nodes {code0 code1 code2 code3 code4 code5}
run_deck transient "* sesquad calibration transient
$common
.include $root/spice/sesquad.spice
.include $run_dir/logic.spice

* supplies, the bench side on its own source
* The reference current follows the supply up, as the chip's bias generator would.
VDD vdd 0 pwl(0 0 2u {vdd})
VCHIP chip 0 pwl(0 0 2u {vdd})
IREF chip iref pwl(0 0 0.5u 0 2.5u 4u)
RREF chip iref 10meg

* clock and reset through kit buffers
VCLK clk_source 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
XCLK clk_source clk chip 0 ifbuf
VRST rst_source 0 pwl(0 0 [expr {$reset_release - 1e-9}] 0 $reset_release {vdd})
XRST rst_source rst_n chip 0 ifbuf

* photodiode with its dither tone
IPD chip ipd dc {ipd} sin({ipd} {0.1*ipd} $tone_frequency)
CPD ipd 0 10p

* circuit and logic
XIP ipd ilp ibp iref code0 code1 code2 code3 code4 code5 inj_en inj_pol s1 s3 strobe steer cmp vdd 0 sesquad
XLOGIC clk rst_n cmp code0 code1 code2 code3 code4 code5 inj_en inj_pol s1 s3 strobe steer cal_done vdd 0 sesquad_logic

$loads

$control
tran 2n $window_stop 0 5n
wrdata $run_dir/transient.txt v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vdd) i(vlp) i(vbp)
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
set levels {}
foreach node $code_nodes {
    lappend levels [measure::value_at $time [dict get $table v($node)] $window_stop]
}
set code [figures::code $levels [expr {$vdd / 2}]]
set supply [measure::mean $time [dict get $table i(vdd)] $window_start $window_stop]
set periods [expr {round(($window_stop - $window_start) * $tone_frequency)}]
set bandpass [measure::tone $time [dict get $table i(vbp)] $tone_frequency $periods]
set tone [expr {0.1 * $ipd}]

# Run AC of the core at a code
proc core_ac {name code} {
    global common control loads run_dir
    set sources ""
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        append sources "VC$bit c$bit 0 $level\nXBC$bit c$bit code${bit}_buf vdd 0 ifbuf\n"
    }
    run_deck $name "* sesquad core ac at code $code
$common
VDD vdd 0 {vdd}
VCHIP chip 0 {vdd}
IREF chip iref 4u
RREF chip iref 10meg
VOFF off 0 0
$sources
* core wired as in the top, with the filter input current sensed
XDAC iref code0_buf code1_buf code2_buf code3_buf code4_buf code5_buf ib0 ibpd ibcm ib1 ib2 ib3 ibw2 ibw3 ibinj vdd 0 biasdac
XVCM vcm vref ibcm vdd 0 vcmgen
IPD chip ipd dc {ipd} ac 1
CPD ipd 0 10p
XPD ipd mirror_out off ibpd vdd 0 pdmirror
VIN mirror_out in 0
XINJ off off in ibinj vdd 0 injector
XBQ in ilp ibp zr vref off vcm ib0 ib1 ib2 ib3 ibw2 ibw3 vdd 0 biquad
XRL zr vref 0 rload
$loads

$control
ac dec 200 10k 10meg
let h = i(vlp) / i(vin)
let h_re = real(h)
let h_im = imag(h)
wrdata $run_dir/$name.txt h_re h_im
.endc
.end
"
    set table [measure::read_table [file join $run_dir $name.txt]]
    return [figures::f0_q [dict get $table frequency] [dict get $table h_re] [dict get $table h_im]]
}

lassign [core_ac ac_frozen $code] f0 q
lassign [core_ac ac_nominal $nominal_code] f0_nominal

# Report
puts [format "code = %d" $code]
puts [format "cal_time_us = %.3f" [expr {($done_at - $reset_release) * 1e6}]]
puts [format "idd_ua = %.2f" [expr {-$supply * 1e6}]]
puts [format "f0_error_pct = %.3f" [expr {($f0 / 1e6 - 1) * 100}]]
puts [format "f0_untrimmed_error_pct = %.3f" [expr {($f0_nominal / 1e6 - 1) * 100}]]
puts [format "q = %.4f" $q]
if {$tone > 0} {
    puts [format "tone_gain_db = %.3f" [expr {20 * log10($bandpass / $tone)}]]
} else {
    puts "calibrate: no dither tone without photocurrent, tone gain not measured"
}
