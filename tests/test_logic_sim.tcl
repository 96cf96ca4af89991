#!/usr/bin/env tclsh
# Logic testbench through its bench script

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests logic_sim]
file mkdir $work
set env(SIGNOFF_DIR) $work
set failures 0

puts "running bench/logic_sim.tcl"
set status [catch {exec tclsh [file join $root bench logic_sim.tcl] 2>@1} output]
foreach line [split $output \n] {
    if {[regexp {^  case } $line]} {
        puts $line
    }
}

foreach {name pattern} {
    "bench exits cleanly" {}
    "failures = 0" {^failures = 0$}
    "unknown_outputs = 0" {^unknown_outputs = 0$}
} {
    if {$pattern eq ""} {
        set ok [expr {!$status}]
    } else {
        set ok [regexp -line $pattern $output]
    }
    if {$ok} {
        puts "  ok    $name"
    } else {
        puts "  FAIL  $name"
        incr failures
    }
}
if {$failures} {
    puts $output
}

puts "failures = $failures"
exit [expr {$failures != 0}]
