#!/usr/bin/env tclsh
# Run-time account tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root bench run_times.tcl]
set script [file join $root bench run_times.tcl]
set work [file join $root build tests run_times]
file delete -force $work

# Write a command file and its log, the log the given seconds later
proc pair {folder name seconds} {
    set start 1700000000
    file mkdir $folder
    foreach {file time} [list $name.log.cmd $start $name.log [expr {$start + $seconds}]] {
        set channel [open [file join $folder $file] w]
        puts $channel "written by the run-time test"
        close $channel
        file mtime [file join $folder $file] $time
    }
}

# A configuration folder with calibrate and offset runs, a fault and a check
proc tree {folder calibrate offset} {
    pair [file join $folder spec calibrate tt_ipd_0] command [lindex $calibrate 0]
    pair [file join $folder spec calibrate tt_ipd_50u] command [lindex $calibrate 1]
    pair [file join $folder spec offset tt_sample_1] run [lindex $offset 0]
    pair [file join $folder spec offset tt_sample_1] post [lindex $offset 1]
    pair [file join $folder faults logic_lsb_kept] patch 2
    pair [file join $folder faults logic_lsb_kept run spec logic_sim none] command 10
    pair [file join $folder cells cccf0] extract 3
}

proc rows {output} {
    set result {}
    foreach line [lrange [split $output \n] 1 end] {
        if {[regexp {^(\S+)\s+(.+?)\s+([0-9]+)\s+([0-9]+)$} $line -> config part runs seconds]} {
            lappend result [list $config [string trim $part] $runs $seconds]
        }
    }
    return $result
}

puts "known sums"
set folder [file join $work first sesquad]
tree $folder {100 50} {30 5}
set rows [rows [run_times::report [run_times::account [list $folder]]]]
check "calibrate: two runs, 150 s" {[lsearch -exact $rows {sesquad calibrate 2 150}] >= 0}
check "offset: run and post in one folder, one run of 35 s" {[lsearch -exact $rows {sesquad offset 1 35}] >= 0}
check "fault: patch and its rerun, one run of 12 s" {[lsearch -exact $rows {sesquad {fault logic_lsb_kept} 1 12}] >= 0}
check "extraction counts as layout and lock" {[lsearch -exact $rows {sesquad {layout and lock} 1 3}] >= 0}
check "total of five runs, 200 s" {[lindex $rows end] eq {total {} 5 200}}
check "largest first: calibrate" {[lindex $rows 0 1] eq "calibrate"}

set folder [file join $work second sesquad]
tree $folder {100 50} {300 5}
set rows [rows [run_times::report [run_times::account [list $folder]]]]
check "largest first: offset when it is larger" {[lindex $rows 0 1] eq "offset" && [lindex $rows 0 3] == 305}

puts "two configurations"
set other [file join $work first cccf0]
pair [file join $other spec rx tt] run 7
set rows [rows [run_times::report [run_times::account [list [file join $work first sesquad] $other]]]]
check "both configurations counted, 207 s" {[lindex $rows end] eq {total {} 6 207}}

puts "bad inputs"
set folder [file join $work missing sesquad]
tree $folder {100 50} {30 5}
file delete [file join $folder spec calibrate tt_ipd_0 command.log]
must_fail "a command file without its log" {run_times::account [list $folder]}

set folder [file join $work backwards sesquad]
pair [file join $folder spec calibrate tt] command -5
must_fail "a log older than its command file" {run_times::account [list $folder]}

file mkdir [file join $work empty sesquad]
must_fail "a folder with no run" {run_times::account [list [file join $work empty sesquad]]}
must_fail "a folder that does not exist" {run_times::account [list [file join $work nothing]]}
check "the script fails without arguments" {[catch {exec tclsh $script 2>@1}]}

puts "failures = $failures"
exit [expr {$failures != 0}]
