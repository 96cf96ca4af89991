#!/usr/bin/env tclsh
# Gain post-script tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
set script [file join $root bench gain_post.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests gain_post]
file mkdir $work

# Run the post script on a log and return its status and first line
proc post {args} {
    global env script work
    set env(SIGNOFF_DIR) $work
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status [lindex [split [string trim $output] \n] 0]]
}

# Read the worst gain from a passing run
proc worst {name} {
    global cases
    lassign [post [file join $cases $name.log]] status output
    if {$status || ![regexp {^lp_gain_worst_db = (-?[0-9.]+)$} $output -> value]} {
        return "failed: $output"
    }
    return $value
}

puts "worst of three"
set value [worst gain_log_ordered]
report [expr {$value eq "-40.6000"}] "low gain last" $value
set value [worst gain_log_reversed]
report [expr {$value eq "-40.6000"}] "low gain first" $value
set value [worst gain_log_high]
report [expr {$value eq "-39.2000"}] "high gain farthest, sign kept" $value

puts "bad inputs"
foreach {name what} {gain_log_missing "one gain missing" gain_log_garbled "a gain that is not a number"
        gain_log_twice "a gain given twice"} {
    lassign [post [file join $cases $name.log]] status output
    report $status $what $output
}
lassign [post [file join $work no_such.log]] status output
report $status "missing log" $output

puts "failures = $failures"
exit [expr {$failures != 0}]
