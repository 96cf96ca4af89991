#!/usr/bin/env tclsh
# Model match bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib model.tcl]

chip::require model_match {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
set run_dir $env(SIGNOFF_DIR)
set codes $model::codes

# Take the codes to compare from the command line, all of them for "all"
# The card is still extracted at the model's own codes, so the codes between
# them show how well its Rx interpolation holds.
if {$argc > 0} {
    if {$argv eq "all"} {
        set codes {}
        for {set code 0} {$code < 64} {incr code} {
            lappend codes $code
        }
    } else {
        set codes $argv
        foreach code $codes {
            if {![string is integer -strict $code] || $code < 0 || $code > 63} {
                puts stderr "model_match: '$code' is not a code from 0 to 63"
                exit 2
            }
        }
    }
}

# Take the model card from the cells at this corner
set parameters [model::parameters model_match $run_dir]

# Run the model and the transistor core at each code
set tables [chip::core_ac model_match $run_dir core $codes 0]
foreach code $codes {
    set f0_model($code) [lindex [model::f0_q model_match $run_dir $parameters $code] 0]
    if {[catch {
        lindex [figures::table_f0_q [dict get $tables $code]] 0
    } result]} {
        puts stderr "model_match: core at code $code: $result"
        exit 1
    }
    set f0_core($code) $result
}

# Pick the worst error over the codes
set errors {}
foreach code $codes {
    set error($code) [expr {($f0_model($code) / $f0_core($code) - 1) * 100}]
    lappend errors $error($code)
}
set worst [model::worst $errors]

# Report
foreach code $codes {
    puts [format "f0_model_code%d_mhz = %.5f" $code [expr {$f0_model($code) / 1e6}]]
    puts [format "f0_core_code%d_mhz = %.5f" $code [expr {$f0_core($code) / 1e6}]]
    puts [format "f0_error_code%d_pct = %.3f" $code $error($code)]
}
foreach cell {1 2 3} {
    foreach code $model::codes {
        puts [format "rx%d_code%d_kohm = %.4f" $cell $code [expr {[dict get $parameters rx${cell}_code$code] / 1e3}]]
    }
}
puts [format "rx0_kohm = %.4f" [expr {[dict get $parameters rx0] / 1e3}]]
puts [format "c1_pf = %.4f" [expr {[dict get $parameters c1] * 1e12}]]
puts [format "c2_pf = %.4f" [expr {[dict get $parameters c2] * 1e12}]]
puts [format "f0_error_pct = %.3f" $worst]
