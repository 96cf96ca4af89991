#!/usr/bin/env tclsh
# Tuning table tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
set script [file join $root bench tuning.tcl]
source $script

set cases [file join $root tests cases]
set work [file join $root build tests tuning]
file delete -force $work
file mkdir $work

# Copy a case log into a run folder of the work tree, named as signoff names it
proc place {stage bench corner case} {
    global cases work
    set folder [file join $work $stage spec $bench ${corner}_ipd_0.0]
    file mkdir $folder
    file copy -force [file join $cases $case.log] [file join $folder command.log]
}

# Run the script and return its status and output
proc run_script {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

# The row of a corner in a printed table
proc row_of {output corner} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $corner} {
            return $line
        }
    }
    return ""
}

puts "point names"
set where [tuning::point sf_cold_1v62]
check "process of a point" {[dict get $where process] eq "sf"}
check "cold is -40 C" {[dict get $where temp] == -40}
check "1v62 is 1.62 V" {[dict get $where vdd] == 1.62}
set where [tuning::point fs_hot_1v98]
check "hot is 85 C, 1v98 is 1.98 V" {[dict get $where temp] == 85 && [dict get $where vdd] == 1.98}
must_fail "a process that is not in the range" {tuning::point nokit_cold_1v62}
must_fail "a supply that is not an end" {tuning::point tt_cold_1v80}
must_fail "a garbled name" {tuning::point sf-cold-1v62}
check "20 points by default" {[llength [tuning::points {}]] == 20}
check "named points kept in order" {[tuning::points {fs_hot_1v98 sf_cold_1v62}] eq {fs_hot_1v98 sf_cold_1v62}}
lassign [run_script corners sf_cold_1v62] status output
check "both extremes of a point" {$status == 0 && $output eq "sf_cold_1v62_high,sf_cold_1v62_low"}

puts "choice of the extreme"
set below_high {0 -52.7 25 -30.7 63 -11.1}
set below_low {0 -42.2 25 -17.9 63 4.9}
set above_high {0 -10.2 25 8.4 63 24.1}
set above_low {0 0.5 25 22.0 63 40.3}
check "both below 1 MHz: high, further down" {[tuning::choose $below_high $below_low] eq "high"}
check "both above 1 MHz: low, further up" {[tuning::choose $above_high $above_low] eq "low"}
check "the same below, extremes swapped: both" {[tuning::choose $below_low $below_high] eq {high low}}
check "the same above, extremes swapped: both" {[tuning::choose $above_low $above_high] eq {high low}}
check "either side of 1 MHz: both" {[tuning::choose $below_low $above_high] eq {high low}}
check "high above low at code 63 only: both" {[tuning::choose {0 -50 25 -30 63 6} {0 -40 25 -20 63 5}] eq {high low}}
check "exactly 1 MHz at one extreme: both" {[tuning::choose {0 -40 25 -20 63 0} {0 -30 25 0 63 20}] eq {high low}}
must_fail "a code missing" {tuning::choose {0 -50 25 -30} {0 -40 25 -20 63 5}}

puts "verdict"
check "4.5% with 4 codes in hand passes" {[tuning::verdict 4.5 4] eq "pass"}
check "-5.99% passes" {[tuning::verdict -5.99 30] eq "pass"}
check "6.01% fails" {[tuning::verdict 6.01 30] eq "fails (f0 error)"}
check "-6.01% fails" {[tuning::verdict -6.01 30] eq "fails (f0 error)"}
check "3 codes in hand fail" {[tuning::verdict 1.0 3] eq "fails (margin)"}
check "both missed" {[tuning::verdict -11.0 0] eq "fails (f0 error and margin)"}

puts "first stage"
place untrimmed untrimmed sf_cold_1v62_high tuning_untrimmed_below_high
place untrimmed untrimmed sf_cold_1v62_low tuning_untrimmed_below_low
place untrimmed untrimmed fs_cold_1v98_high tuning_untrimmed_above_high
place untrimmed untrimmed fs_cold_1v98_low tuning_untrimmed_above_low
place untrimmed untrimmed ss_hot_1v62_high tuning_untrimmed_below_low
place untrimmed untrimmed ss_hot_1v62_low tuning_untrimmed_above_high
set errors [tuning::untrimmed [file join $work untrimmed] sf_cold_1v62_high]
check "f0 errors at codes 0, 25 and 63 from the log" {$errors eq {0 -52.735 25 -30.666 63 -11.126}}
lassign [tuning::select [file join $work untrimmed] {sf_cold_1v62 fs_cold_1v98 ss_hot_1v62}] rows corners
check "corners chosen from the logs" \
    {$corners eq {sf_cold_1v62_high fs_cold_1v98_low ss_hot_1v62_high ss_hot_1v62_low}}
check "selection row" {[lindex $rows 0] eq {sf_cold_1v62 {-52.73, -30.67, -11.13} {-42.18, -17.86, 4.88} high}}
set list [file join $work chosen.txt]
lassign [run_script select [file join $work untrimmed] $list sf_cold_1v62 fs_cold_1v98] status output
set channel [open $list r]
set text [string trim [read $channel]]
close $channel
check "the script writes the corners to calibrate" {$status == 0 && $text eq "sf_cold_1v62_high,fs_cold_1v98_low"}
check "the script prints the selection" {[lindex [row_of $output fs_cold_1v98] end] eq "low"}

puts "bad first stage"
foreach {case what} {tuning_untrimmed_garbled "a garbled figure" tuning_untrimmed_missing "a missing figure"} {
    place untrimmed_bad untrimmed sf_cold_1v62_high tuning_untrimmed_below_high
    place untrimmed_bad untrimmed sf_cold_1v62_low $case
    must_fail $what {tuning::select [file join $work untrimmed_bad] sf_cold_1v62}
    lassign [run_script select [file join $work untrimmed_bad] [file join $work bad.txt] sf_cold_1v62] status output
    report $status "the script stops on $what" $output
}
must_fail "a missing extreme" {tuning::select [file join $work untrimmed] tt_hot_1v98}
lassign [run_script select [file join $work untrimmed] [file join $work bad.txt] tt_hot_1v98] status output
report $status "the script stops on a missing run" $output
check "no list of corners after a failed selection" {![file exists [file join $work bad.txt]]}

puts "results"
place calibrate calibrate sf_cold_1v62_high tuning_pass
place calibrate calibrate fs_cold_1v98_low tuning_fail_margin
place calibrate calibrate ss_hot_1v62_high tuning_fail_error
place calibrate calibrate ss_hot_1v62_low tuning_pass
set row [tuning::result [file join $work calibrate] sf_cold_1v62_high]
check "row of a passing calibration" \
    {$row eq {sf_cold_1v62_high sf 1.62 -40 high -30.61 40 23 -1.24 37.0 pass}}
check "fail on margin" {[lindex [tuning::result [file join $work calibrate] fs_cold_1v98_low] end] eq "fails (margin)"}
check "fail on error" {[lindex [tuning::result [file join $work calibrate] ss_hot_1v62_high] end] eq "fails (f0 error)"}
lassign [run_script table [file join $work untrimmed] [file join $work calibrate] sf_cold_1v62] status output
check "one passing point: exit 0" {$status == 0 && [string match "*1 of 1 calibrations pass*" $output]}
check "an RST table" {[regexp -line {^=+(  =+){10}$} $output]}
lassign [run_script table [file join $work untrimmed] [file join $work calibrate] sf_cold_1v62 fs_cold_1v98 ss_hot_1v62] \
    status output
check "failing points: exit 1 after the whole table" {$status == 1 && [string match "*2 of 4 calibrations pass*" $output]}
check "failing row printed" {[string match "* fails (margin)" [row_of $output fs_cold_1v98_low]]}

puts "bad results"
foreach {case what} {tuning_missing "a missing figure" tuning_garbled "a garbled line"
        tuning_margin_mismatch "a margin that does not fit the code"} {
    file delete -force [file join $work calibrate_bad]
    place calibrate_bad calibrate sf_cold_1v62_high $case
    must_fail $what {tuning::result [file join $work calibrate_bad] sf_cold_1v62_high}
    lassign [run_script table [file join $work untrimmed] [file join $work calibrate_bad] sf_cold_1v62] status output
    check "the script fails on $what" {$status == 1 && [string match "* no result" [row_of $output sf_cold_1v62_high]]}
    check "and says why" {[string match "*no result at sf_cold_1v62_high*" $output]}
}
file delete -force [file join $work calibrate_bad]
must_fail "a missing log" {tuning::result [file join $work calibrate_bad] sf_cold_1v62_high}
lassign [run_script table [file join $work untrimmed] [file join $work calibrate_bad] sf_cold_1v62] status output
check "the script fails on a missing log" {$status == 1 && [string match "*no run at sf_cold_1v62_high*" $output]}
lassign [run_script table [file join $work untrimmed_bad] [file join $work calibrate] sf_cold_1v62] status output
report $status "the script fails on a bad first stage" $output

puts "failures = $failures"
exit [expr {$failures != 0}]
