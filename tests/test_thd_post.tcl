#!/usr/bin/env tclsh
# THD post-script tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
set script [file join $root bench thd_post.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests thd_post]

# Run the post script in a folder, with or without a table argument
proc post {folder args} {
    global env script
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

# Write a low-pass current like the bench's own table
# The output rides on a standing current and carries a second harmonic.
proc write_table {folder periods second {name ilp}} {
    file mkdir $folder
    set pi [expr {acos(-1)}]
    set f 100e3
    set channel [open [file join $folder thd.txt] w]
    puts $channel [format " %-16s%-16s" time $name]
    set count [expr {$periods * 500}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {($k + 0.3 * sin($k)) / ($f * 500.0)}]
        if {$k == 0} {
            set t 0.0
        }
        set i [expr {4e-6 + 2.5e-7 * sin(2 * $pi * $f * $t) + $second * 2.5e-7 * sin(4 * $pi * $f * $t + 0.4)}]
        puts $channel [format " %.8e  %.8e " $t $i]
    }
    close $channel
}

puts "known signals"
foreach {second expected} {0.01 -40.0 0.02 -33.98 0.1 -20.0} {
    set folder [file join $work second_$second]
    write_table $folder 10 $second
    lassign [post $folder] status output
    if {!$status && [regexp {^thd_db = (-?[0-9.]+)$} [string trim $output] -> thd]} {
        report [expr {abs($thd - $expected) <= 0.1}] "second harmonic at $second" $output
    } else {
        report 0 "second harmonic at $second" $output
    }
}

puts "bad inputs"
set folder [file join $work missing]
file delete -force $folder
file mkdir $folder
lassign [post $folder] status output
report $status "missing table" $output

set folder [file join $work short]
write_table $folder 4 0.01
lassign [post $folder] status output
report $status "record shorter than five periods" $output

set folder [file join $work renamed]
write_table $folder 10 0.01 i(vlp)
lassign [post $folder] status output
report $status "no ilp column" $output

foreach name {empty garbled ragged nan} {
    lassign [post $work [file join $cases $name.txt]] status output
    report $status "$name table" $output
}

puts "failures = $failures"
exit [expr {$failures != 0}]
