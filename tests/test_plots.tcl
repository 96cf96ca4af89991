#!/usr/bin/env tclsh
# Datasheet plot driver tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root doc plots plots.tcl]

set cases [file join $root tests cases]
set work [file join $root build tests plots]
file delete -force $work
file mkdir $work

# Make point folders, each with an optional command log
proc points {folder names {log ""}} {
    foreach name $names {
        file mkdir [file join $folder $name]
        if {$log ne ""} {
            file copy -force $log [file join $folder $name command.log]
        }
    }
}

# Make the netlists folder of a run
proc netlists {top names} {
    file mkdir [file join $top netlists]
    foreach name $names {
        close [open [file join $top netlists $name] w]
    }
}

puts "point folders"
check "plain corner" {[plots::point_parameters tt tt] eq {}}
check "parameters of a point" {[plots::point_parameters ss_cold_ioffset_0.0_ipd_50u ss_cold] eq {ioffset 0.0 ipd 50u}}
check "sample number" {[plots::point_parameters tt_sample_12 tt] eq {sample 12}}
must_fail "corner that only starts the same" {plots::point_parameters ss_cold_ipd_50u ss}
must_fail "other corner" {plots::point_parameters ff_hot_ipd_50u tt}

puts "finding a point"
set folder [file join $work calibrate]
points $folder {tt_ipd_0 tt_ipd_50u tt_ioffset_4.2u_ipd_50u ss_cold_ipd_50u}
check "ipd 50u without an offset" {[file tail [plots::find_point $folder tt {ipd 50u ioffset 0}]] eq "tt_ipd_50u"}
check "ipd given as 50e-6" {[file tail [plots::find_point $folder tt {ipd 50e-6 ioffset 0}]] eq "tt_ipd_50u"}
check "forced offset" {[file tail [plots::find_point $folder tt {ipd 50u ioffset 4.2u}]] eq "tt_ioffset_4.2u_ipd_50u"}
check "corner with an underscore" {[file tail [plots::find_point $folder ss_cold {ipd 50u ioffset 0}]] eq "ss_cold_ipd_50u"}
must_fail "no such photocurrent" {plots::find_point $folder tt {ipd 25u}}
must_fail "no such corner" {plots::find_point $folder ff_hot {ipd 50u}}
set folder [file join $work calibrate_sim]
points $folder {tt_ioffset_0.0_ipd_50u tt_ipd_50u}
must_fail "two points that both match" {plots::find_point $folder tt {ipd 50u ioffset 0}}
set folder [file join $work calibrate_swept]
points $folder {tt_ioffset_0.0_ipd_50u tt_ioffset_-4.2u_ipd_50u}
check "no offset written as 0.0" {[file tail [plots::find_point $folder tt {ipd 50u ioffset 0}]] eq "tt_ioffset_0.0_ipd_50u"}
check "negative offset" {[file tail [plots::find_point $folder tt {ipd 50u ioffset -4.2u}]] eq "tt_ioffset_-4.2u_ipd_50u"}
set folder [file join $work offset]
points $folder {tt_sample_10 tt_sample_2 tt_sample_1 tt_ipd_0} [file join $cases plots_command.log]
check "samples in numeric order" {[lmap sample [plots::sample_points $folder tt] {lindex $sample 0}] eq {1 2 10}}
must_fail "no samples at a corner" {plots::sample_points $folder ss_cold}

puts "run and sim folders"
set run [file join $work signoff sesquad]
file mkdir [file join $run spec thd]
file mkdir [file join $run.sim.calibrate spec calibrate]
file mkdir [file join $run.sim.gain+noise spec noise]
set found [plots::bench_folder $run thd]
check "run folder's own bench" {[dict get $found command] eq "signoff run signoff/sesquad.toml" && [dict get $found top] eq $run}
set found [plots::bench_folder $run calibrate]
check "sim folder beside the run" {[dict get $found command] eq "signoff sim signoff/sesquad.toml calibrate" && [dict get $found top] eq "$run.sim.calibrate"}
set found [plots::bench_folder $run noise]
check "sim of two benches" {[dict get $found command] eq "signoff sim signoff/sesquad.toml gain noise"}
set found [plots::bench_folder $run.sim.calibrate calibrate]
check "sim folder given itself" {[dict get $found folder] eq [file join $run.sim.calibrate spec calibrate]}
must_fail "bench in neither" {plots::bench_folder $run offset}

puts "view"
netlists $run {cccf0.spice cccf1.spice cccfb2.spice cccfb3.spice mim20p.spice biasdac.schematic.spice}
check "extracted core" {[plots::view $run] eq "extracted core"}
netlists $run.sim.calibrate {cccf0.schematic.spice cccf1.schematic.spice cccfb2.schematic.spice cccfb3.schematic.spice mim20p.schematic.spice}
check "schematic" {[plots::view $run.sim.calibrate] eq "schematic"}
netlists $run.sim.gain+noise {cccf0.spice cccf1.schematic.spice}
must_fail "neither whole" {plots::view $run.sim.gain+noise}
must_fail "no netlists" {plots::view [file join $work calibrate]}

puts "responses"
set rows [plots::response [file join $cases plots_ac.txt]]
check "three rows" {[llength $rows] == 3}
lassign [lindex $rows 0] frequency lp phase bp
near "low-pass at 0 dB" $lp 0.0 1e-9
near "in phase at 10 kHz" $phase 0.0 1e-9
near "band-pass at -20 dB" $bp -20.0 1e-9
lassign [lindex $rows 1] frequency lp phase bp
near "low-pass gain of 2" $lp 6.0206 1e-4
near "lagging by 90 degrees" $phase -90.0 1e-9
near "band-pass at half" $bp -6.0206 1e-4
lassign [lindex $rows 2] frequency lp phase bp
near "low-pass at 0.01" $lp -39.9996 1e-4
near "phase unwrapped past -180" $phase -180.573 1e-3
near "band-pass at 0.001" $bp -60.0 1e-9
must_fail "table without the band-pass column" {plots::response [file join $cases plots_ac_lowpass.txt]}
must_fail "missing table" {plots::response [file join $work absent.txt]}
must_fail "garbled table" {plots::response [file join $cases garbled.txt]}

puts "code and trim"
set rows [plots::code_steps [file join $cases plots_transient.txt] 0.9]
check "rows where either moves, and the last" {$rows eq {{0.0 0 0} {1.0 33 0} {3.0 33 2} {4.0 33 2}}}
set rows [plots::code_steps [file join $cases plots_transient.txt] 2.0]
check "nothing above a higher threshold" {$rows eq {{0.0 0 0} {4.0 0 0}}}
must_fail "table without the bits" {plots::code_steps [file join $cases plots_ac.txt] 0.9}
must_fail "missing transient" {plots::code_steps [file join $work absent.txt] 0.9}

puts "spectrum"
set table [file join $work thd.txt]
set channel [open $table w]
puts $channel " time ilp"
set pi [expr {acos(-1)}]
for {set k 0} {$k <= 3000} {incr k} {
    set t [expr {$k * 20e-9}]
    puts $channel " $t [expr {4e-6 + 2e-7 * sin(2 * $pi * 1e5 * $t) + 2e-9 * sin(4 * $pi * 1e5 * $t + 0.4) + 2e-10 * cos(6 * $pi * 1e5 * $t)}]"
}
close $channel
set rows [plots::spectrum $table ilp 100e3 5 11]
check "bins 20 kHz apart up to 1.1 MHz" {[llength $rows] == 55 && [lindex $rows 0 0] == 20.0 && [lindex $rows end 0] == 1100.0}
near "fundamental at 0 dB" [lindex $rows 4 1] 0.0 1e-6
near "second harmonic at -40 dB" [lindex $rows 9 1] -40.0 0.01
near "third harmonic at -60 dB" [lindex $rows 14 1] -60.0 0.01
check "bins between harmonics far down" {[lindex $rows 6 1] < -100}
must_fail "record shorter than the periods" {plots::spectrum $table ilp 100e3 7 11}
must_fail "table without the column" {plots::spectrum $table ilp_current 100e3 5 11}

puts "noise"
set rows [plots::noise_density [file join $cases plots_noise.txt]]
check "density in nA per root hertz" {[lindex $rows 0] eq {10.0 2.0} && [lindex $rows end] eq {1000000.0 1.0}}
must_fail "table without the spectrum" {plots::noise_density [file join $cases plots_ac.txt]}

puts "sample figures"
set samples [plots::sample_points [file join $work offset] tt]
set rows [plots::sample_figures $samples {raw_offset_ua trimmed_offset_ua zero_5u_error_ua}]
check "one row a sample, figures in the order asked" {[lindex $rows 2] eq {10 12.338 0.1092 -0.3831}}
must_fail "figure the bench did not print" {plots::sample_figures $samples {zero_dark_ua}}
file delete [file join $work offset tt_sample_2 command.log]
must_fail "sample without its log" {plots::sample_figures $samples {raw_offset_ua}}

puts "driver"
set script [file join $root doc plots plots.tcl]
file mkdir [file join $run.sim.calibrate spec calibrate tt_ipd_50u]
set channel [open [file join $run.sim.calibrate spec calibrate tt_ipd_50u command.log] w]
puts $channel "code = 29"
close $channel
check "missing ac table fails" {[catch {exec tclsh $script $run response 2>@1} output] && [string match "*ac_code29.txt is missing*" $output]}
check "missing run folder fails" {[catch {exec tclsh $script [file join $work nothing] 2>@1}]}
check "unknown plot fails" {[catch {exec tclsh $script $run bode 2>@1}]}

if {$failures} {
    puts "$failures plot checks failed"
    exit 1
}
puts "all plot checks passed"
