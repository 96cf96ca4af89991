#!/usr/bin/env tclsh
# Calibrate, noise and headroom figure tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root bench lib figures.tcl]

set cases [file join $root tests cases]
set work [file join $root build tests figures]
file mkdir $work

# Sample a biquad's low-pass and band-pass as an AC table from 10 kHz up
# Each term of extras multiplies both: {delay T}, {pole F} for a real pole
# at F, or {doublet FZ QZ FP QP} for a pole pair at FP whose zeros at FZ
# nearly cancel it.
proc biquad_table {f0 q sign {extras {}}} {
    set pi [expr {acos(-1)}]
    set table [dict create frequency {} h_re {} h_im {} b_re {} b_im {}]
    for {set k 0} {$k <= 600} {incr k} {
        set f [expr {1e4 * pow(10.0, $k / 200.0)}]
        set x [expr {$f / $f0}]
        set d [list [expr {1.0 - $x * $x}] [expr {$x / $q}]]
        set h [figures::complex_divide [list $sign 0.0] $d]
        set b [figures::complex_divide [list 0.0 [expr {$sign * $x / $q}]] $d]
        foreach extra $extras {
            switch -- [lindex $extra 0] {
                delay {
                    set angle [expr {-2 * $pi * $f * [lindex $extra 1]}]
                    set factor [list [expr {cos($angle)}] [expr {sin($angle)}]]
                }
                pole {
                    set factor [figures::complex_divide {1.0 0.0} [list 1.0 [expr {$f / [lindex $extra 1]}]]]
                }
                doublet {
                    lassign $extra - fz qz fp qp
                    set xz [expr {$f / $fz}]
                    set xp [expr {$f / $fp}]
                    set factor [figures::complex_divide [list [expr {1.0 - $xz * $xz}] [expr {$xz / $qz}]] \
                        [list [expr {1.0 - $xp * $xp}] [expr {$xp / $qp}]]]
                }
            }
            set h [figures::complex_multiply $h $factor]
            set b [figures::complex_multiply $b $factor]
        }
        dict lappend table frequency $f
        dict lappend table h_re [lindex $h 0]
        dict lappend table h_im [lindex $h 1]
        dict lappend table b_re [lindex $b 0]
        dict lappend table b_im [lindex $b 1]
    }
    return $table
}

# Frequency where the low-pass lags by 90 degrees, the reading that the pole
# pair replaced
proc lag_90 {table} {
    set phases {}
    foreach re [dict get $table h_re] im [dict get $table h_im] {
        lappend phases [expr {atan2($im, $re) * 180 / acos(-1)}]
    }
    return [measure::cross [dict get $table frequency] [figures::unwrap $phases] -90.0 falling]
}

puts "code"
check "bit 0 is the least significant" {[figures::code {1.7 0.1 0.1 0.1 0.1 0.1} 0.9] == 1}
check "bits 1 and 3 give 10" {[figures::code {0.1 1.7 0.2 1.7 0 0} 0.9] == 10}
check "bit 5 gives 32" {[figures::code {0 0 0 0 0 1.8} 0.9] == 32}
must_fail "no levels" {figures::code {} 0.9}
must_fail "garbled level" {figures::code {0 x 0} 0.9}

puts "f0 and Q"
lassign [figures::table_f0_q [biquad_table 1e6 1.0 1]] f0 q
near "f0 of a 1 MHz biquad" $f0 1e6 1e3
near "Q of a Q=1 biquad" $q 1.0 0.005
set delayed [biquad_table 1e6 1.0 1 {{delay 28e-9}}]
lassign [figures::table_f0_q $delayed] f0 q
near "f0 of the same behind a 28 ns delay" $f0 1e6 5e3
near "and its Q" $q 1.0 0.02
check "where its 90 degree lag has moved below 0.93 MHz" {[lag_90 $delayed] < 0.93e6}
lassign [figures::table_f0_q [biquad_table 2e6 0.7 -1 {{pole 30e6}}]] f0 q
near "f0 of an inverting 2 MHz biquad with a pole at 30 MHz" $f0 2e6 4e3
near "its Q of 0.7" $q 0.7 0.01
lassign [figures::table_f0_q [biquad_table 1e6 1.0 1 {{doublet 0.31e6 2.0 0.3e6 2.0}}]] f0 q
near "a weak pair at 0.3 MHz is passed over" $f0 1e6 2e3
lassign [figures::table_f0_q [biquad_table 1e6 1.0 1 {{doublet 3.1e6 2.0 3e6 2.0}}]] f0 q
near "and one at 3 MHz" $f0 1e6 2e3
lassign [figures::table_f0_q [biquad_table 1e6 0.8 1 {{doublet 1.9e6 3.0 2e6 3.0}}]] f0 q
near "a sharper weak pair at 2 MHz is passed over too" $f0 1e6 2e3
near "with the Q of the dominant one" $q 0.8 0.008
set real_poles [dict create frequency [dict get [biquad_table 1e6 1.0 1] frequency]]
foreach f [dict get $real_poles frequency] {
    set h [figures::complex_divide {1.0 0.0} [figures::complex_multiply [list 1.0 [expr {$f / 2e5}]] [list 1.0 [expr {$f / 5e6}]]]]
    set b [figures::complex_multiply $h [list 0.0 [expr {$f / 1e6}]]]
    dict lappend real_poles h_re [lindex $h 0]
    dict lappend real_poles h_im [lindex $h 1]
    dict lappend real_poles b_re [lindex $b 0]
    dict lappend real_poles b_im [lindex $b 1]
}
must_fail "two real poles have no pair" {figures::table_f0_q $real_poles}
set noisy [biquad_table 1e6 1.0 1]
expr {srand(7)}
foreach name {h_re h_im b_re b_im} {
    set values {}
    foreach value [dict get $noisy $name] {
        lappend values [expr {$value + 0.05 * (rand() - 0.5)}]
    }
    dict set noisy $name $values
}
must_fail "a response that no order fits" {figures::table_f0_q $noisy}
must_fail "no band-pass columns" {figures::table_f0_q [dict remove [biquad_table 1e6 1.0 1] b_re b_im]}
set short [dict create]
dict for {name values} [biquad_table 1e6 1.0 1] {
    dict set short $name [lrange $values 0 400]
}
must_fail "a sweep that stops at 1 MHz" {figures::table_f0_q $short}
set garbled [biquad_table 1e6 1.0 1]
dict set garbled h_re [lreplace [dict get $garbled h_re] 100 100 x]
must_fail "a garbled value" {figures::table_f0_q $garbled}

puts "band-pass peak"
near "peak of a 1 MHz biquad" [figures::table_bp_peak [biquad_table 1e6 1.0 1]] 1e6 2e3
near "a delay leaves it" [figures::table_bp_peak $delayed] 1e6 2e3
near "peak of a 2 MHz biquad" [figures::table_bp_peak [biquad_table 2e6 0.7 -1]] 2e6 4e3
must_fail "a peak at the end of the sweep" {figures::table_bp_peak [biquad_table 20e6 1.0 1]}
must_fail "no band-pass columns" {figures::table_bp_peak [dict remove [biquad_table 1e6 1.0 1] b_re b_im]}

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
