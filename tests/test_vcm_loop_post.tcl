#!/usr/bin/env tclsh
# Loop-margin post-script tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root bench lib figures.tcl]
set script [file join $root bench vcm_loop_post.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests vcm_loop_post]
file mkdir $work

# Probe the known loop at a forward gain and return the tables
proc probe {gain} {
    global cases work
    set probed [file join $work probed_$gain.txt]
    set true [file join $work true_$gain.txt]
    set deck [file join $work loop_$gain.sp]
    set channel [open [file join $cases loop_two_pole.sp] r]
    set text [read $channel]
    close $channel
    set text [string map [list {{gain}} $gain {$outfile} $probed {$truefile} $true] $text]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    exec ngspice -b $deck > [file join $work loop_$gain.log] 2>@1
    return [list $probed $true]
}

# Take the margin of the opened copy directly
proc true_margin {path} {
    set table [measure::read_table $path]
    lassign [dict keys $table] scale re im
    set gains {}
    foreach a [dict get $table $re] b [dict get $table $im] {
        lappend gains [list $a $b]
    }
    return [lindex [figures::phase_margin [dict get $table $scale] $gains] 0]
}

# Run the post script on two tables
proc post {first second} {
    global script
    set status [catch {exec tclsh $script $first $second 2>@1} output]
    set margins {}
    foreach line [split $output \n] {
        if {[regexp {^(phase_margin\S*) = (-?[0-9.]+)$} $line -> name value]} {
            dict set margins $name $value
        }
    }
    return [list $status $margins $output]
}

puts "probing a loaded two-pole loop at two gains"
lassign [probe 1] probed_low true_low
lassign [probe 4] probed_high true_high
set expected_low [true_margin $true_low]
set expected_high [true_margin $true_high]
puts "  opened copies give [format %.2f $expected_low] and [format %.2f $expected_high] degrees"
check "the higher gain has the lesser margin" {$expected_high < $expected_low - 10}

puts "double injection against the opened loop"
lassign [post $probed_low $probed_high] status margins output
check "post script runs" {$status == 0}
near "first loop" [dict get $margins phase_margin_p_deg] $expected_low 0.5
near "second loop" [dict get $margins phase_margin_n_deg] $expected_high 0.5
near "lesser of low, high" [dict get $margins phase_margin_deg] $expected_high 0.5
lassign [post $probed_high $probed_low] status margins output
near "lesser of high, low" [dict get $margins phase_margin_deg] $expected_high 0.5

puts "bad inputs"
foreach {name path} [list missing [file join $work none.txt] empty [file join $cases empty.txt] \
        garbled [file join $cases garbled.txt] header_only [file join $cases header_only.txt]] {
    lassign [post $probed_low $path] status margins output
    check "$name table fails" {$status != 0 && ![dict exists $margins phase_margin_deg]}
}

puts "loop gain below one"
set flat [file join $work flat.txt]
set channel [open $flat w]
puts $channel " frequency vx_re vx_im vy_re vy_im iy_re iy_im"
foreach f {1e3 1e4 1e5} {
    puts $channel " $f -0.9 0 0.1 0 -1 1e-9"
}
close $channel
lassign [post $probed_low $flat] status margins output
check "a loop that never crosses one fails" {$status != 0}

puts "failures = $failures"
exit [expr {$failures != 0}]
