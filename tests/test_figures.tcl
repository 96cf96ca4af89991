#!/usr/bin/env tclsh
# Calibrate, noise and headroom figure tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root bench lib figures.tcl]

set cases [file join $root tests cases]
set work [file join $root build tests figures]
file mkdir $work

# Sample a biquad low-pass from 10 kHz upwards
proc lowpass {f0 q sign} {
    set frequencies {}
    set reals {}
    set imags {}
    for {set k 0} {$k <= 600} {incr k} {
        set f [expr {1e4 * pow(10.0, $k / 200.0)}]
        set x [expr {$f / $f0}]
        set re [expr {1.0 - $x * $x}]
        set im [expr {$x / $q}]
        set denominator [expr {$re * $re + $im * $im}]
        lappend frequencies $f
        lappend reals [expr {$sign * $re / $denominator}]
        lappend imags [expr {-$sign * $im / $denominator}]
    }
    return [list $frequencies $reals $imags]
}

puts "code"
check "bit 0 is the least significant" {[figures::code {1.7 0.1 0.1 0.1 0.1 0.1} 0.9] == 1}
check "bits 1 and 3 give 10" {[figures::code {0.1 1.7 0.2 1.7 0 0} 0.9] == 10}
check "bit 5 gives 32" {[figures::code {0 0 0 0 0 1.8} 0.9] == 32}
must_fail "no levels" {figures::code {} 0.9}
must_fail "garbled level" {figures::code {0 x 0} 0.9}

puts "f0 and Q"
lassign [lowpass 1e6 1.0 1] frequencies reals imags
lassign [figures::f0_q $frequencies $reals $imags] f0 q
near "f0 of a 1 MHz low-pass" $f0 1e6 2e3
near "Q of a Q=1 low-pass" $q 1.0 0.01
lassign [lowpass 2e6 0.8 1] frequencies reals imags
lassign [figures::f0_q $frequencies $reals $imags] f0 q
near "f0 of a 2 MHz low-pass" $f0 2e6 4e3
near "Q of a Q=0.8 low-pass" $q 0.8 0.01
lassign [lowpass 1e6 1.0 -1] frequencies reals imags
lassign [figures::f0_q $frequencies $reals $imags] f0 q
near "f0 of an inverting low-pass" $f0 1e6 2e3
near "Q of an inverting low-pass" $q 1.0 0.01
must_fail "ragged lists" {figures::f0_q {1 2 3} {1 1} {0 0 0}}
must_fail "no 90 degree lag" {figures::f0_q {1e4 2e4 3e4} {1 1 1} {0 -0.01 -0.02}}

puts "phase unwrap"
lassign [figures::unwrap {170 -170 -150}] a b c
check "unwrap across 180" {$a == 170 && $b == 190 && $c == 210}
lassign [figures::unwrap {-170 170 150}] a b c
check "unwrap across -180" {$a == -170 && $b == -190 && $c == -210}

puts "band rms"
set frequencies {}
set flat {}
set double {}
for {set k 0} {$k <= 120} {incr k} {
    lappend frequencies [expr {1e3 * pow(10.0, $k / 40.0)}]
    lappend flat 1e-9
    lappend double 2e-9
}
near "flat 1 nA/rtHz over 1 kHz to 1 MHz" [figures::band_rms $frequencies $flat 1e3 1e6] [expr {1e-9 * sqrt(999e3)}] 1e-11
near "twice the density" [figures::band_rms $frequencies $double 1e3 1e6] [expr {2e-9 * sqrt(999e3)}] 2e-11
near "part of the band" [figures::band_rms $frequencies $flat 1e3 1e4] [expr {1e-9 * sqrt(9e3)}] 1e-12
must_fail "band beyond the sweep" {figures::band_rms $frequencies $flat 1e3 1e7}

puts "averaged noise"
set log_frequencies {}
set white {}
for {set k 0} {$k <= 240} {incr k} {
    lappend log_frequencies [expr {10.0 * pow(10, $k / 40.0)}]
    lappend white 1e-9
}
near "white noise averaged over 100 us" [figures::averaged_rms $log_frequencies $white 100e-6 10 1e7] [expr {1e-9 * sqrt(4990.0)}] 7e-11
near "white noise averaged over 25 us" [figures::averaged_rms $log_frequencies $white 25e-6 10 1e7] [expr {1e-9 * sqrt(19990.0)}] 1.4e-10
set falling {}
foreach f $log_frequencies {
    lappend falling [expr {1e-9 * sqrt(1e3 / $f)}]
}
check "more noise below the corner than white above it" {[figures::averaged_rms $log_frequencies $falling 100e-6 10 1e7] > [figures::averaged_rms $log_frequencies $white 100e-6 10 1e7]}
near "difference of two white averages is sqrt 2 times one" [figures::averaged_rms $log_frequencies $white 100e-6 10 1e7 110e-6] [expr {1e-9 * sqrt(2 * 5000.0)}] 1.5e-10
check "a difference rejects noise that falls with frequency" {[figures::averaged_rms $log_frequencies $falling 100e-6 10 1e7 110e-6] < [figures::averaged_rms $log_frequencies $falling 100e-6 10 1e7]}
check "and passes more of it the further apart" {[figures::averaged_rms $log_frequencies $falling 100e-6 10 1e7 1e-3] > [figures::averaged_rms $log_frequencies $falling 100e-6 10 1e7 110e-6]}
must_fail "band below the sweep" {figures::averaged_rms $log_frequencies $white 100e-6 1 1e7}
must_fail "band above the sweep" {figures::averaged_rms $log_frequencies $white 100e-6 10 1e8}
must_fail "unequal lists" {figures::averaged_rms $log_frequencies [lrange $white 1 end] 100e-6 10 1e7}
must_fail "no averaging time" {figures::averaged_rms $log_frequencies $white 0 10 1e7}

puts "SPICE values"
near "50u" [figures::spice_value 50u] 50e-6 1e-18
near "1.5meg" [figures::spice_value 1.5meg] 1.5e6 1e-6
near "1m is milli" [figures::spice_value 1m] 1e-3 1e-15
near "0" [figures::spice_value 0] 0.0 0.0
near "0.0" [figures::spice_value 0.0] 0.0 0.0
must_fail "garbled value" {figures::spice_value 5x}
must_fail "empty value" {figures::spice_value ""}

puts "headroom"
set show "     device m.x.xa m.x.xb m.y.xc\n         id 1e-6 2e-6 3e-6\n        vds 0.30 0.20 0.05\n      vdsat 0.10 0.05 0.04\n"
set devices [figures::parse_show $show]
check "three devices read" {[dict size $devices] == 3}
check "least of x devices" {[figures::least_headroom $devices {m.x.*} 1e-9] eq {0.15000000000000002 m.x.xb}}
set swapped "     device m.x.xb m.x.xa\n         id 2e-6 1e-6\n        vds 0.20 0.30\n      vdsat 0.05 0.10\n"
check "least in the other order" {[lindex [figures::least_headroom [figures::parse_show $swapped] {m.x.*} 1e-9] 1] eq "m.x.xb"}
check "off device left out" {[lindex [figures::least_headroom $devices {m.*} 2.5e-6] 1] eq "m.y.xc"}
check "negative vds of a pmos counts by size" {[lindex [figures::least_headroom [figures::parse_show "     device m.p\n id -1e-6\n vds -0.3\n vdsat -0.1\n"] {m.*} 1e-9] 0] > 0.19}
must_fail "no device matches" {figures::least_headroom $devices {m.z.*} 1e-9}
must_fail "missing vdsat" {figures::least_headroom [figures::parse_show "     device m.x.xa\n id 1e-6\n vds 0.3\n"] {m.*} 1e-9}
check "skipped device left out" {[lindex [figures::least_headroom $devices {m.x.*} 1e-9 {m.x.xb}] 1] eq "m.x.xa"}
must_fail "every device skipped" {figures::least_headroom $devices {m.x.*} 1e-9 {m.x.*}}

puts "gated devices"
set netlist [file join $work gated.spice]
set channel [open $netlist w]
puts $channel ".subckt other a cal vss\nXN1 a cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n.subckt cell zo cal zp vdd vss\nXSW zo calb zp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\nXCOPY zo bias\n+ vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2\nXSP zp\n+ cal zo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\nXC1 zo vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends"
close $channel
check "switches of the cell by their gates" {[figures::gated_devices $netlist CELL {cal calb}] eq {xsw xsp}}
check "other cell's device left out" {[figures::gated_devices $netlist other {calb}] eq {}}
must_fail "cell not in the netlist" {figures::gated_devices $netlist nocell {cal}}
must_fail "missing netlist" {figures::gated_devices [file join $work none.spice] cell {cal}}

puts "noise post script"
set table_1k [file join $work noise_1k.txt]
set channel [open $table_1k w]
puts $channel " frequency inoise_spectrum"
foreach f $frequencies {
    puts $channel " $f 1e-9"
}
close $channel
set table [file join $work noise.txt]
set channel [open $table w]
puts $channel " frequency inoise_spectrum"
foreach f $log_frequencies {
    if {$f <= 1e6 * (1 + 1e-9)} {
        puts $channel " $f 1e-9"
    }
}
close $channel
set summary [file join $cases noise_summary.txt]
set printed [exec tclsh [file join $root bench noise_post.tcl] $table $summary]
check "flat noise prints about 0.9995 uA" {[regexp {(^|\n)in_rms_ua = 0\.999[45]\n} $printed]}
check "its 10 us average about 0.2225 uA, the weight above 1 MHz left out" {[regexp {\nzero_10us_rms_ua = 0\.222[45]\n} $printed]}
check "its 100 us average about 0.0706 uA" {[regexp {\nzero_100us_rms_ua = 0\.070[56]\n} $printed]}
check "two such averages apart about 0.0998 uA" {[regexp {\nzeroed_dark_rms_ua = 0\.099[789]\n} $printed]}
check "and three times that" {[regexp {\nzeroed_dark_3sigma_ua = 0\.299[4-9]\n} $printed]}
check "then the shares of the summary" {[regexp {\nnoise_share_cccfb3_pct = 40\.00\n} $printed]}
must_fail "sweep that starts above 10 Hz" {exec tclsh [file join $root bench noise_post.tcl] $table_1k $summary}
must_fail "missing table" {exec tclsh [file join $root bench noise_post.tcl] [file join $work absent.txt] $summary}
must_fail "garbled table" {exec tclsh [file join $root bench noise_post.tcl] [file join $cases garbled.txt] $summary}
must_fail "table without the spectrum" {exec tclsh [file join $root bench noise_post.tcl] [file join $cases header_only.txt] $summary}

if {$failures} {
    puts "$failures figure checks failed"
    exit 1
}
puts "all figure checks passed"
