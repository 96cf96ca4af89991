#!/usr/bin/env tclsh
# Calibration logic through ORFS

proc fail {message} {
    puts stderr "logic_flow: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib flow_reports.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] orfs]
} else {
    set work [file join $root build logic_flow orfs]
}

# Run the flow
if {[catch {exec tclsh [file join $root flow run.tcl] $work >@stdout 2>@stderr}]} {
    fail "the flow did not finish, see [file join $work flow.log]"
}

# Read its reports
set logs [file join $work logs sky130hd sesquad_cal base]
if {[catch {
    lassign [flow_reports::slacks [file join $logs 6_report.json]] setup hold
    set violations [flow_reports::route_violations \
        [file join $logs 5_2_route.json] [file join $logs 5_2_route.log]]
} message]} {
    fail $message
}

# Print the figures
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = $violations"
