#!/usr/bin/env tclsh
# ORFS report reader tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root bench lib flow_reports.tcl]

set cases [file join $root tests cases]
set work [file join $root build tests flow_reports]
file mkdir $work

# Write a scratch input
proc scratch {name text} {
    global work
    return [scratch_file $work $name $text]
}

puts "slacks"
lassign [flow_reports::slacks [file join $cases flow_report.json]] setup hold
near "setup slack of a closed run" $setup 6.42929 1e-6
near "hold slack of a closed run" $hold 0.0949893 1e-9
lassign [flow_reports::slacks [file join $cases flow_report_failing.json]] setup hold
near "negative setup slack keeps its sign" $setup -1.25 1e-9
near "negative hold slack in exponent form" $hold -0.031 1e-9
must_fail "no hold key" {flow_reports::slacks [file join $cases flow_report_no_hold.json]}
must_fail "slack given as text" {flow_reports::slacks [file join $cases flow_report_not_number.json]}
must_fail "truncated JSON" {flow_reports::slacks [file join $cases flow_report_garbled.json]}
must_fail "missing file" {flow_reports::slacks [file join $cases flow_report_absent.json]}
must_fail "text after the object" {flow_reports::slacks [scratch trailing.json "\{\"finish__timing__setup__ws\": 1, \"finish__timing__hold__ws\": 1\} x"]}
must_fail "empty file" {flow_reports::slacks [scratch empty.json ""]}
must_fail "array instead of object" {flow_reports::slacks [scratch array.json "\[1, 2\]"]}
must_fail "NaN slack" {flow_reports::slacks [scratch nan.json "\{\"finish__timing__setup__ws\": \"nan\", \"finish__timing__hold__ws\": 1\}"]}

puts "route violations"
check "clean route" {[flow_reports::route_violations [file join $cases flow_route.json] [file join $cases flow_route.log]] == 0}
check "DRC errors, antenna nets and pins add up" {[flow_reports::route_violations [file join $cases flow_route_dirty.json] [file join $cases flow_route_dirty.log]] == 10}
check "last count of the log, not an earlier iteration" {[flow_reports::log_violations [file join $cases flow_route_dirty.log]] == 3}

# Take the worse DRC count whichever source holds it
set more_in_log [scratch more_in_log.log "\[INFO DRT-0199\]   Number of violations = 7.\n"]
check "log count above the JSON" {[flow_reports::route_violations [file join $cases flow_route_dirty.json] $more_in_log] == 14}
set more_in_json [scratch more_in_json.json "\{\"detailedroute__route__drc_errors\": 7, \"detailedroute__antenna__violating__nets\": 2, \"detailedroute__antenna__violating__pins\": 5\}"]
check "JSON count above the log" {[flow_reports::route_violations $more_in_json [file join $cases flow_route_dirty.log]] == 14}
check "JSON errors with a clean log" {[flow_reports::route_violations $more_in_json [file join $cases flow_route.log]] == 14}

must_fail "no antenna pin key" {flow_reports::route_violations [file join $cases flow_route_no_pins.json] [file join $cases flow_route.log]}
must_fail "no count in the log" {flow_reports::route_violations [file join $cases flow_route.json] [file join $cases flow_route_no_count.log]}
must_fail "garbled count in the log" {flow_reports::route_violations [file join $cases flow_route.json] [file join $cases flow_route_garbled_count.log]}
must_fail "missing log" {flow_reports::route_violations [file join $cases flow_route.json] [file join $cases flow_route_absent.log]}
must_fail "missing JSON" {flow_reports::route_violations [file join $cases flow_route_absent.json] [file join $cases flow_route.log]}
must_fail "truncated JSON" {flow_reports::route_violations [file join $cases flow_report_garbled.json] [file join $cases flow_route.log]}
must_fail "fractional count" {flow_reports::route_violations [scratch fraction.json "\{\"detailedroute__route__drc_errors\": 0.5, \"detailedroute__antenna__violating__nets\": 0, \"detailedroute__antenna__violating__pins\": 0\}"] [file join $cases flow_route.log]}
must_fail "negative count" {flow_reports::route_violations [scratch negative.json "\{\"detailedroute__route__drc_errors\": -1, \"detailedroute__antenna__violating__nets\": 0, \"detailedroute__antenna__violating__pins\": 0\}"] [file join $cases flow_route.log]}

if {$failures} {
    puts "$failures checks failed"
    exit 1
}
puts "all checks passed"
