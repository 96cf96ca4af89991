#!/usr/bin/env tclsh
# Drift of the model's f0 with the code frozen

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib model.tcl]

namespace eval drift {
    variable calibration_temp 27
    variable temps {-40 -15 10 35 60 85}
    variable target 1e6
}

# Name a temperature as a figure does, m for minus
proc drift::label {temp} {
    if {![string is integer -strict $temp]} {
        error "label: '$temp' is not a whole temperature"
    }
    return [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
}

# Replace the one .temp line of a header
proc drift::header_at {text temp} {
    set lines [split $text \n]
    set found [lsearch -all -regexp -nocase $lines {^\s*\.temp\s}]
    if {[llength $found] != 1} {
        error "the header holds [llength $found] .temp lines, not one"
    }
    return [join [lreplace $lines $found $found ".temp $temp"] \n]
}

# Write a copy of the header at another temperature and return its path
proc drift::write_header {source folder temp} {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set path [file join $folder header_[label $temp].spice]
    set channel [open $path w]
    puts -nonewline $channel [header_at $text $temp]
    close $channel
    return $path
}

# Drift of each f0 from the reference, in percent of the target
# Returns the drifts in the order of the temperatures, the widest with its
# sign, and the span from the lowest to the highest f0.
proc drift::drifts {reference f0s} {
    variable target
    if {![string is double -strict $reference] || $reference <= 0} {
        error "drifts: the reference f0 '$reference' is not a positive number"
    }
    if {[dict size $f0s] == 0} {
        error "drifts: no f0 at any temperature"
    }
    set drifts {}
    set values {}
    dict for {temp f0} $f0s {
        if {![string is double -strict $f0] || $f0 <= 0} {
            error "drifts: f0 at $temp C is '$f0', not a positive frequency"
        }
        set drift [expr {($f0 - $reference) / $target * 100}]
        lappend drifts $temp $drift
        lappend values $f0
    }
    set span [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $target * 100}]
    return [list $drifts [model::worst [dict values $drifts]] $span]
}

# Run the bench unless a test sources its procedures
if {[info script] ne $::argv0} {
    return
}

chip::require model_drift {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
set run_dir $env(SIGNOFF_DIR)
set corner_header $env(SIGNOFF_HEADER)

# Point the header at 27 C for the calibration
# Every deck of model.tcl includes env(SIGNOFF_HEADER), so a copy with its own
# .temp line sets the temperature of the calibration and of each extraction.
if {[catch {drift::write_header $corner_header $run_dir $drift::calibration_temp} header]} {
    puts stderr "model_drift: $header"
    exit 1
}
set env(SIGNOFF_HEADER) $header

# Calibrate the model at 27 C
set inputs [model::draw_inputs model_drift $run_dir]
set parameters [model::parameters model_drift [file join $run_dir cells]]
lassign [model::calibrate model_drift $run_dir $parameters $inputs] code trim cal_time
lassign [model::f0_q model_drift $run_dir $parameters $code] reference

# Read f0 at the frozen code with the card of each temperature
set f0s [dict create]
foreach temp $drift::temps {
    set folder [file join $run_dir temp_[drift::label $temp]]
    file mkdir $folder
    if {[catch {drift::write_header $corner_header $folder $temp} header]} {
        puts stderr "model_drift: $header"
        exit 1
    }
    set env(SIGNOFF_HEADER) $header
    set warm [model::parameters model_drift $folder]
    dict set f0s $temp [lindex [model::f0_q model_drift $folder $warm $code] 0]
}
if {[catch {drift::drifts $reference $f0s} result]} {
    puts stderr "model_drift: $result"
    exit 1
}
lassign $result drifts widest span

# Report
set trim_signed [expr {$trim & 32 ? -($trim & 31) : $trim & 31}]
puts [format "code = %d" $code]
puts [format "trim = %d" $trim_signed]
puts [format "f0_error_pct = %.3f" [expr {($reference / $drift::target - 1) * 100}]]
dict for {temp f0} $f0s {
    puts [format "f0_%s_mhz = %.5f" [drift::label $temp] [expr {$f0 / 1e6}]]
}
dict for {temp drift} $drifts {
    puts [format "f0_drift_%s_pct = %.3f" [drift::label $temp] $drift]
}
puts [format "f0_drift_span_pct = %.3f" $span]
puts [format "f0_drift_pct = %.3f" $widest]
