#!/usr/bin/env tclsh
# Measurement procedure tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root bench lib measure.tcl]

set cases [file join $root tests cases]
set work [file join $root build tests measure]
file mkdir $work

# Build a waveform on an uneven time grid
# The steps vary by a fixed pattern, because simulator steps are never uniform.
proc wave {frequency periods harmonics {offset 0.0}} {
    set pi [expr {acos(-1)}]
    set stop [expr {$periods / double($frequency)}]
    set step [expr {1.0 / $frequency / 400.0}]
    set xs {}
    set ys {}
    set t 0.0
    set k 0
    while {$t < $stop} {
        set y $offset
        foreach {order amplitude phase} $harmonics {
            set y [expr {$y + $amplitude * sin(2 * $pi * $order * $frequency * $t + $phase)}]
        }
        lappend xs $t
        lappend ys $y
        set t [expr {$t + $step * (1.0 + 0.6 * sin(0.37 * $k) * sin(0.011 * $k))}]
        incr k
    }
    set t $stop
    set y $offset
    foreach {order amplitude phase} $harmonics {
        set y [expr {$y + $amplitude * sin(2 * $pi * $order * $frequency * $t + $phase)}]
    }
    lappend xs $t
    lappend ys $y
    return [list $xs $ys]
}

set f 100e3
set period [expr {1.0 / $f}]

puts "tone amplitudes"
lassign [wave $f 8 {1 1.0 0.0}] xs ys
set one [measure::tone $xs $ys $f 5]
near "unit sine" $one 1.0 0.002
lassign [wave $f 8 {1 2.0 0.7}] xs ys
set two [measure::tone $xs $ys $f 5]
near "sine of amplitude 2" $two 2.0 0.004
check "amplitude 2 reads twice amplitude 1" {abs($two / $one - 2.0) < 0.005}
lassign [wave $f 8 {1 1.0 0.0 3 0.25 1.1} 0.4] xs ys
near "third harmonic beside a fundamental and offset" [measure::tone $xs $ys [expr {3 * $f}] 15] 0.25 0.001
near "fundamental beside a third harmonic" [measure::tone $xs $ys $f 5] 1.0 0.002
near "no tone at the second harmonic" [measure::tone $xs $ys [expr {2 * $f}] 10] 0.0 0.001
must_fail "window longer than the record" {measure::tone $xs $ys $f 9}
must_fail "fractional periods" {measure::tone $xs $ys $f 2.5}

puts "THD"
lassign [wave $f 8 {1 1.0 0.0 2 0.01 0.0}] xs ys
near "1% second harmonic" [measure::thd $xs $ys $f 10 5] -40.0 0.1
lassign [wave $f 8 {1 1.0 0.3 2 0.01 1.9}] xs ys
near "1% second harmonic, shifted phases" [measure::thd $xs $ys $f 10 5] -40.0 0.1
lassign [wave $f 8 {1 1.0 0.0 2 0.02 0.0}] xs ys
near "2% second harmonic" [measure::thd $xs $ys $f 10 5] -33.98 0.1
lassign [wave $f 8 {1 1.0 0.0 2 0.01 0.0 3 0.01 0.5 10 0.01 0.0} 2.0] xs ys
near "1% at harmonics 2, 3 and 10 with offset" [measure::thd $xs $ys $f 10 5] -35.23 0.1
near "harmonic 10 left out" [measure::thd $xs $ys $f 9 5] -36.99 0.1
lassign [wave $f 8 {1 0.5 0.0 2 0.005 0.0}] xs ys
near "THD independent of level" [measure::thd $xs $ys $f 10 5] -40.0 0.1
must_fail "no fundamental" {measure::thd $xs [lrepeat [llength $xs] 0.0] $f 10 5}
must_fail "too few points for the harmonics" {measure::thd $xs $ys $f 10 5 16}

# Distort only the early periods, so a window taken from the start reads high
lassign [wave $f 3 {1 1.0 0.0 2 0.2 0.0}] early_xs early_ys
lassign [wave $f 5 {1 1.0 0.0 2 0.01 0.0}] late_xs late_ys
set xs [lrange $early_xs 0 end-1]
set ys [lrange $early_ys 0 end-1]
foreach x $late_xs y $late_ys {
    lappend xs [expr {$x + 3 * $period}]
    lappend ys $y
}
near "window is the last periods" [measure::thd $xs $ys $f 10 5] -40.0 0.1

puts "crossings"
lassign [wave $f 3 {1 1.0 0.0}] xs ys
near "rising zero after a quarter period" [measure::cross $xs $ys 0.0 rising [expr {$period / 4}]] $period 1e-9
near "falling zero after a quarter period" [measure::cross $xs $ys 0.0 falling [expr {$period / 4}]] [expr {$period / 2}] 1e-9
near "either zero after a quarter period" [measure::cross $xs $ys 0.0 either [expr {$period / 4}]] [expr {$period / 2}] 1e-9
near "rising half level" [measure::cross $xs $ys 0.5 rising] [expr {$period / 12}] 1e-9
near "falling half level" [measure::cross $xs $ys 0.5 falling] [expr {5 * $period / 12}] 1e-9
near "rising half level in the third period" [measure::cross $xs $ys 0.5 rising [expr {2 * $period}]] [expr {2 * $period + $period / 12}] 1e-9
must_fail "level never reached" {measure::cross $xs $ys 1.5 either}
must_fail "no crossing after the end" {measure::cross $xs $ys 0.0 rising [expr {2.9 * $period}]}
must_fail "unknown direction" {measure::cross $xs $ys 0.0 up}

puts "interpolation and mean"
set xs {0.0 1.0 2.0 4.0}
set ys {0.0 2.0 -2.0 2.0}
near "value inside a segment" [measure::value_at $xs $ys 0.25] 0.5 1e-12
near "value on a falling segment" [measure::value_at $xs $ys 1.75] -1.0 1e-12
near "value at the last point" [measure::value_at $xs $ys 4.0] 2.0 1e-12
must_fail "value before the record" {measure::value_at $xs $ys -0.1}
must_fail "value after the record" {measure::value_at $xs $ys 4.1}
must_fail "scale and samples of unequal length" {measure::value_at $xs {1.0 2.0} 0.5}
near "mean of the whole record" [measure::mean $xs $ys] 0.25 1e-12
near "mean of a window" [measure::mean $xs $ys 0.0 1.0] 1.0 1e-12
near "mean of a window inside segments" [measure::mean $xs $ys 0.5 1.5] 1.25 1e-12
lassign [wave $f 4 {1 1.0 0.2} 0.3] xs ys
near "mean of a sine over whole periods" [measure::mean $xs $ys] 0.3 1e-4
must_fail "mean of an empty window" {measure::mean $xs $ys 1e-6 1e-6}

puts "tables"
set path [file join $work table.txt]
set channel [open $path w]
puts $channel " time            ilp             v(out)"
puts $channel " 0.00000000e+00  1.00000000e-06  1.2e+00"
puts $channel " 1.00000000e-08  -2.50000000e-06  1.3"
puts $channel ""
close $channel
set table [measure::read_table $path]
check "column names in order" {[dict keys $table] eq {time ilp v(out)}}
near "time column" [lindex [dict get $table time] 1] 1e-8 1e-20
near "negative sample" [lindex [dict get $table ilp] 1] -2.5e-6 1e-18
must_fail "missing file" {measure::read_table [file join $cases does_not_exist.txt]}
foreach name {empty header_only no_header ragged garbled nan complex} {
    must_fail "$name table" {measure::read_table [file join $cases $name.txt]}
}

puts "failures = $failures"
exit [expr {$failures != 0}]
