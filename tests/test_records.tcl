#!/usr/bin/env tclsh
# Model record tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root bench model_drift.tcl]
source [file join $root doc records_tables.tcl]

set cases [file join $root tests cases]
set work [file join $root build tests records]
file delete -force $work
file mkdir $work

# Copy a case log into a run folder of the work tree
proc place {case record bench where} {
    global cases work
    set folder [file join $work $record spec $bench $where]
    file mkdir $folder
    file copy -force [file join $cases $case] [file join $folder command.log]
    return $folder
}

puts "temperature labels"
check "-40 C reads m40" {[drift::label -40] eq "m40"}
check "10 C reads 10" {[drift::label 10] eq "10"}
check "-15 C reads m15" {[drift::label -15] eq "m15"}
must_fail "a fraction of a degree" {drift::label 27.5}
must_fail "no temperature" {drift::label ""}

puts "header at another temperature"
set channel [open [file join $cases records_header.spice] r]
set header [read $channel]
close $channel
set cold [drift::header_at $header -40]
check "the .temp line is replaced" {[regexp -line {^\.temp -40$} $cold] && ![regexp {\.temp 27} $cold]}
check "the other lines are kept" {[string match "*.param vdd=1.8*" $cold] && [string match "*.option seed=1*" $cold]}
set path [drift::write_header [file join $cases records_header.spice] $work 85]
check "the copy is named by its temperature" {[file tail $path] eq "header_85.spice"}
set channel [open $path r]
check "the copy holds .temp 85" {[regexp -line {^\.temp 85$} [read $channel]]}
close $channel
must_fail "a header without .temp" {drift::write_header [file join $cases records_header_no_temp.spice] $work 10}
must_fail "a header with two .temp lines" {drift::header_at "$header\n.TEMP 30" 10}
must_fail "a missing header" {drift::write_header [file join $cases records_none.spice] $work 10}

puts "drift figures"
lassign [drift::drifts 1.004e6 {-40 0.975e6 85 1.031e6}] drifts widest span
near "drift at -40 C" [dict get $drifts -40] -2.9 1e-9
near "drift at 85 C" [dict get $drifts 85] 2.7 1e-9
near "the widest keeps its sign" $widest -2.9 1e-9
near "span from the lowest to the highest f0" $span 5.6 1e-9
lassign [drift::drifts 1.004e6 {-40 0.999e6 85 1.031e6}] drifts widest span
near "the widest picks the hot end" $widest 2.7 1e-9
lassign [drift::drifts 1.004e6 {85 1.031e6 -40 0.975e6}] drifts widest span
near "the widest picks the cold end in either order" $widest -2.9 1e-9
must_fail "no temperature" {drift::drifts 1e6 {}}
must_fail "a garbled f0" {drift::drifts 1e6 {-40 abc}}
must_fail "a negative f0" {drift::drifts 1e6 {-40 -1e6}}
must_fail "no reference" {drift::drifts "" {-40 1e6}}

puts "run folders"
set point [records::where tt_temp_-40.0_vdd_1.62]
check "corner of a swept run" {[dict get $point corner] eq "tt"}
near "temperature of a swept run" [dict get $point temp] -40 1e-9
near "supply of a swept run" [dict get $point vdd] 1.62 1e-9
check "a corner alone" {[dict get [records::where ss_cold] corner] eq "ss_cold"}
must_fail "a garbled folder name" {records::where tt_temp_x_vdd_1.8}

puts "worst code"
check "the largest magnitude wins" {[records::worst_code {0 0.5 31 -1.2 63 0.9}] eq {31 -1.2}}
check "the largest magnitude wins in the other order" {[records::worst_code {0 -0.5 31 1.2 63 -0.9}] eq {31 1.2}}
must_fail "no errors" {records::worst_code {}}

puts "log figures"
set figures [records::read_figures [file join $cases records_cal.log]]
near "f0 error of a calibration" [dict get $figures f0_error_pct] -1.25 1e-9
check "code of a calibration" {[dict get $figures code] == 31}
must_fail "a garbled figure" {records::read_figures [file join $cases records_cal_garbled.log]}
must_fail "a missing log" {records::read_figures [file join $cases records_none.log]}
check "the reason of a failed run" \
    {[records::reason [file join $cases records_drift_failed.log] model_drift] eq "the model's calibration did not finish within 40.0 us"}

puts "code table"
set folder [file join $work codes spec model_codes]
foreach corner $records::code_corners sign {1 -1 1 -1 1} {
    file mkdir [file join $folder $corner]
    set channel [open [file join $folder $corner command.log] w]
    for {set code 0} {$code < 64} {incr code} {
        puts $channel [format "f0_error_code%d_pct = %.3f" $code [expr {$sign * ($code == 40 ? 2.5 : 0.01 * $code)}]]
    }
    close $channel
}
file delete [file join $folder ff_cold command.log]
lassign [records::codes_table [file join $work codes]] text notes
check "worst at code 40 with its sign" {[regexp -line {^worst\s+2\.500\s+-2\.500\s+2\.500\s+-2\.500\s+failed$} $text]}
check "a code row keeps its digits" {[regexp -line {^10\s+0\.100\s+-0\.100\s+0\.100\s+-0\.100\s+failed$} $text]}
check "the failed corner is noted" {[llength $notes] == 1 && [string match "ff_cold: *" [lindex $notes 0]]}

puts "sweep table"
foreach process $records::processes {
    foreach vdd $records::vdds {
        foreach temp $records::temps {
            place records_cal.log sweep model_cal [format "%s_temp_%.1f_vdd_%s" $process $temp $vdd]
        }
    }
}
place records_drift_failed.log sweep model_cal ff_temp_85.0_vdd_1.98
lassign [records::sweep_tables [file join $work sweep]] tables ranges notes
check "a point reads error, code and trim" {[string match "*-1.25 (31, -2)*" [dict get $tables tt]]}
check "the failed point reads failed" {[string match "*failed*" [dict get $tables ff]]}
check "the failed point is noted" {[llength $notes] == 1 && [string match "ff at 1.98 V and 85 C: *" [lindex $notes 0]]}
check "the range counts the finished points" {[lindex [dict get $ranges ff] 3] == 24}
file delete [file join $work sweep spec model_cal tt_temp_27.0_vdd_1.8 command.log]
place records_cal_garbled.log sweep model_cal tt_temp_27.0_vdd_1.8
must_fail "a garbled sweep log" {records::sweep_tables [file join $work sweep]}
file delete -force [file join $work sweep spec model_cal tt_temp_27.0_vdd_1.8]
must_fail "a missing sweep point" {records::sweep_tables [file join $work sweep]}

puts "drift table"
place records_drift.log drift model_drift tt
place records_drift.log drift model_drift ss
place records_drift_failed.log drift model_drift ff
lassign [records::drift_table [file join $work drift]] text notes
check "drift at -40 C per process" {[regexp -line {^drift at -40 C \(%\)\s+-2\.912\s+-2\.912\s+failed$} $text]}
check "span per process" {[regexp -line {^span of f0 \(%\)\s+5\.600\s+5\.600\s+failed$} $text]}
check "the failed process is noted" {$notes eq [list "ff: the model's calibration did not finish within 40.0 us"]}

if {$failures} {
    puts "test_records: $failures failed"
    exit 1
}
puts "test_records: all passed"
