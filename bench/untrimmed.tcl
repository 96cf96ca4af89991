#!/usr/bin/env tclsh
# Untrimmed f0 bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib chip.tcl]

chip::require untrimmed {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
set run_dir $env(SIGNOFF_DIR)
set nominal_code 25
set codes [list 0 $nominal_code 63]

# Run AC of the core at the nominal code and at both ends, trim at zero
set tables [chip::core_ac untrimmed $run_dir ac $codes 0]

# Find f0 at each code
foreach code $codes {
    if {[catch {
        lindex [figures::table_f0_q [dict get $tables $code]] 0
    } result]} {
        puts stderr "untrimmed: core at code $code: $result"
        exit 1
    }
    set error($code) [expr {($result / 1e6 - 1) * 100}]
}

# Report
puts [format "f0_code0_error_pct = %.3f" $error(0)]
puts [format "f0_code63_error_pct = %.3f" $error(63)]
puts [format "f0_untrimmed_error_pct = %.3f" $error($nominal_code)]
