#!/usr/bin/env tclsh
# Tuning range tables

source [file join [file dirname [file normalize [info script]]] lib chip.tcl]

namespace eval tuning {
    variable processes {tt ss ff sf fs}
    variable temps {cold -40 hot 85}
    variable vdds {1v62 1.62 1v98 1.98}
    variable extremes {high low}
    variable codes {0 25 63}
    variable limit_pct 6.0
    variable least_margin 4
}

# Split a point's name into its process, temperature and supply
proc tuning::point {name} {
    variable processes
    variable temps
    variable vdds
    if {![regexp {^([a-z]+)_([a-z]+)_([0-9v]+)$} $name -> process temp vdd]
            || [lsearch -exact $processes $process] < 0 || ![dict exists $temps $temp]
            || ![dict exists $vdds $vdd]} {
        error "point: '$name' is not a point such as sf_cold_1v62"
    }
    return [dict create process $process temp [dict get $temps $temp] vdd [dict get $vdds $vdd]]
}

# Every point of the range, or the named ones checked
proc tuning::points {names} {
    variable processes
    variable temps
    variable vdds
    if {[llength $names] == 0} {
        foreach process $processes {
            foreach temp [dict keys $temps] {
                foreach vdd [dict keys $vdds] {
                    lappend names ${process}_${temp}_$vdd
                }
            }
        }
    }
    foreach name $names {
        point $name
    }
    return $names
}

# Find the one run folder of a bench at a corner
# signoff names the folder after the corner and the condition that --at set.
proc tuning::run_folder {folder bench corner} {
    set found [glob -nocomplain -type d -directory [file join $folder spec $bench] $corner ${corner}_ipd_*]
    if {[llength $found] == 0} {
        error "$bench has no run at $corner in $folder"
    }
    if {[llength $found] > 1} {
        error "$bench has [llength $found] runs at $corner in $folder"
    }
    return [lindex $found 0]
}

# Read the named figures from a run's log
# A figure line whose value is not a number voids the log, and every name
# asked for must stand exactly once.
proc tuning::read_figures {path names} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value] && [measure::number $value] eq ""} {
            error "$path gives $name as '$value'"
        }
    }
    if {[catch {figures::named_values $text $names} values]} {
        error "$path: $values"
    }
    set result [dict create]
    foreach name $names value $values {
        dict set result $name $value
    }
    return $result
}

# f0 errors of a corner's first-stage run, from code to percent
proc tuning::untrimmed {folder corner} {
    variable codes
    set names {}
    foreach code $codes {
        lappend names [expr {$code == 25 ? "f0_untrimmed_error_pct" : "f0_code${code}_error_pct"}]
    }
    set figures [read_figures [file join [run_folder $folder untrimmed $corner] command.log] $names]
    set errors [dict create]
    foreach code $codes name $names {
        dict set errors $code [dict get $figures $name]
    }
    return $errors
}

# The extremes to calibrate, from the f0 errors at high and low
# With both untrimmed f0 on one side of 1 MHz and the high extreme below the
# low one at every code, the further extreme needs the code nearer the end of
# the range, so it alone is calibrated. Otherwise both are.
proc tuning::choose {high low} {
    variable codes
    foreach code $codes {
        if {![dict exists $high $code] || ![dict exists $low $code]} {
            error "choose: no f0 error at code $code"
        }
        if {[dict get $high $code] >= [dict get $low $code]} {
            return {high low}
        }
    }
    if {[dict get $low 25] < 0} {
        return high
    }
    if {[dict get $high 25] > 0} {
        return low
    }
    return {high low}
}

# Read the first stage and choose the extremes of each point
# Returns the selection table's rows and the corners to calibrate.
proc tuning::select {folder names} {
    set rows {}
    set corners {}
    foreach name $names {
        set high [untrimmed $folder ${name}_high]
        set low [untrimmed $folder ${name}_low]
        set chosen [choose $high $low]
        set row [list $name]
        foreach errors [list $high $low] {
            set cell {}
            foreach error [dict values $errors] {
                lappend cell [format %.2f $error]
            }
            lappend row [join $cell ", "]
        }
        lappend rows [concat $row [list [join $chosen " and "]]]
        foreach extreme $chosen {
            lappend corners ${name}_$extreme
        }
    }
    return [list $rows $corners]
}

# Judge one calibration
proc tuning::verdict {error_pct margin} {
    variable limit_pct
    variable least_margin
    set missed {}
    if {abs($error_pct) > $limit_pct} {
        lappend missed "f0 error"
    }
    if {$margin < $least_margin} {
        lappend missed margin
    }
    if {[llength $missed] == 0} {
        return pass
    }
    return "fails ([join $missed { and }])"
}

# Process, supply, temperature and extreme of a calibrated corner, as table cells
proc tuning::corner_cells {corner} {
    if {![regexp {^(.+)_(high|low)$} $corner -> name extreme]} {
        error "corner_cells: '$corner' names no extreme"
    }
    set where [point $name]
    return [list $corner [dict get $where process] [format %.2f [dict get $where vdd]] [dict get $where temp] $extreme]
}

# One row of the results for a calibrated corner
proc tuning::result {folder corner} {
    set log [file join [run_folder $folder calibrate $corner] command.log]
    set figures [read_figures $log {f0_untrimmed_error_pct code code_margin f0_error_pct cal_time_us}]
    dict with figures {}
    if {$code != round($code) || $code_margin != round($code_margin) || $code < 0 || $code > 63} {
        error "$log gives code $code and margin $code_margin, not a code from 0 to 63 and its margin"
    }
    set code [expr {round($code)}]
    set code_margin [expr {round($code_margin)}]
    if {$code_margin != min($code, 63 - $code)} {
        error "$log gives margin $code_margin at code $code"
    }
    return [concat [corner_cells $corner] [list [format %.2f $f0_untrimmed_error_pct] $code $code_margin \
        [format %.2f $f0_error_pct] [format %.1f $cal_time_us] [verdict $f0_error_pct $code_margin]]]
}

# Rows of the results, a row with no figures where a run gave none
# Returns the rows and the reasons of the runs without a result.
proc tuning::results {folder corners} {
    set rows {}
    set reasons {}
    foreach corner $corners {
        if {[catch {result $folder $corner} row]} {
            lappend reasons "$corner: $row"
            set row [concat [corner_cells $corner] {none none none none none "no result"}]
        }
        lappend rows $row
    }
    return [list $rows $reasons]
}

# Run a command unless a test sources the procedures
if {[info script] ne $::argv0} {
    return
}

set usage "usage: tuning.tcl corners \[POINT...\]
       tuning.tcl select UNTRIMMED LIST \[POINT...\]
       tuning.tcl table UNTRIMMED CALIBRATE \[POINT...\]"
set command [lindex $argv 0]

# Name both extremes of every point, for the first stage
if {$command eq "corners"} {
    if {[catch {tuning::points [lrange $argv 1 end]} names]} {
        puts stderr "tuning: $names"
        exit 2
    }
    set corners {}
    foreach name $names {
        foreach extreme $tuning::extremes {
            lappend corners ${name}_$extreme
        }
    }
    puts [join $corners ,]
    exit 0
}

# Choose the extremes and write the corners of the second stage
if {$command eq "select" && $argc >= 3} {
    lassign $argv -> untrimmed list
    if {[catch {
        lassign [tuning::select $untrimmed [tuning::points [lrange $argv 3 end]]] rows corners
        set text [figures::rst_table {Point "High, codes 0, 25, 63 (%)" "Low, codes 0, 25, 63 (%)" Calibrated} $rows]
    } message]} {
        puts stderr "tuning: $message"
        exit 1
    }
    set channel [open $list w]
    puts $channel [join $corners ,]
    close $channel
    puts "tuning: f0 error of the core at codes 0, 25 and 63, and the extremes calibrated"
    puts $text
    exit 0
}

# Tabulate the calibrations
if {$command eq "table" && $argc >= 3} {
    lassign $argv -> untrimmed calibrate
    if {[catch {
        set corners [lindex [tuning::select $untrimmed [tuning::points [lrange $argv 3 end]]] 1]
        lassign [tuning::results $calibrate $corners] rows reasons
        set text [figures::rst_table {Corner Process "Supply (V)" "Temp (C)" "Res and cap" "Untrimmed (%)" Code Margin \
            "f0 error (%)" "Cal time (us)" Verdict} $rows]
    } message]} {
        puts stderr "tuning: $message"
        exit 1
    }
    set passed 0
    foreach row $rows {
        if {[lindex $row end] eq "pass"} {
            incr passed
        }
    }
    puts "tuning: calibration at each chosen corner, ipd 0"
    puts $text
    foreach reason $reasons {
        puts stderr "tuning: no result at $reason"
    }
    puts "tuning: $passed of [llength $rows] calibrations pass"
    exit [expr {$passed < [llength $rows]}]
}

puts stderr $usage
exit 2
