#!/usr/bin/env tclsh
# Tables of the model records

source [file join [file dirname [file normalize [info script]]] .. bench lib model.tcl]

namespace eval records {
    variable code_corners {tt ss_cold ff_hot ss_hot ff_cold}
    variable processes {tt ss ff}
    variable vdds {1.62 1.71 1.8 1.89 1.98}
    variable temps {-40 -10 27 55 85}
    variable drift_temps {-40 -15 10 35 60 85}
}

# Read the figures of one run's log
# A figure line whose value is not a number voids the log, because the bench
# would then have printed something other than its figure.
proc records::read_figures {path} {
    if {![file exists $path]} {
        error "read_figures: $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S*)\s*$} $line -> name value] && [measure::number $value] eq ""} {
            error "read_figures: $path gives $name as '$value'"
        }
    }
    return [chip::figures_in $text]
}

# Last line of a run's log that names the bench, as the reason of a failure
proc records::reason {path bench} {
    if {![file exists $path]} {
        return "no log"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set reason "stopped with no message"
    foreach line $lines {
        if {[string match "$bench: *" $line] && ![string match "$bench: running *" $line]} {
            set reason [string range $line [string length "$bench: "] end]
        }
    }
    return $reason
}

# Split a run folder's name into its corner, temperature and supply
proc records::where {name} {
    if {[regexp {^([a-z][a-z0-9_]*)_temp_(-?[0-9.]+)_vdd_([0-9.]+)$} $name -> corner temp vdd]} {
        return [dict create corner $corner temp [expr {double($temp)}] vdd [expr {double($vdd)}]]
    }
    if {[regexp {^[a-z][a-z0-9_]*$} $name] && ![string match *_temp_* $name]} {
        return [dict create corner $name]
    }
    error "where: '$name' is not a run folder's name"
}

# Find the run folder of a corner, temperature and supply
proc records::folder_of {folder bench corner {temp ""} {vdd ""}} {
    if {$temp eq ""} {
        return [file join $folder spec $bench $corner]
    }
    foreach path [glob -nocomplain -type d -directory [file join $folder spec $bench] ${corner}_temp_*] {
        set point [where [file tail $path]]
        if {[dict get $point corner] eq $corner && abs([dict get $point temp] - $temp) < 1e-6
                && abs([dict get $point vdd] - $vdd) < 1e-6} {
            return $path
        }
    }
    error "folder_of: $bench has no run at $corner, $temp C and $vdd V"
}

# Code and value of the largest error, with its sign
proc records::worst_code {errors} {
    if {[dict size $errors] == 0} {
        error "worst_code: no errors"
    }
    set value [model::worst [dict values $errors]]
    dict for {code error} $errors {
        if {$error == $value} {
            return [list $code $value]
        }
    }
}

# Read a figure of a run, or note why the run has none
# Returns the value and the failure's reason, one of them empty.
proc records::figure_of {path bench name} {
    set log [file join $path command.log]
    if {![file exists $log]} {
        return [list {} "did not start"]
    }
    set figures [read_figures $log]
    if {![dict exists $figures $name]} {
        return [list {} [reason $log $bench]]
    }
    return [list [dict get $figures $name] {}]
}

# One cell of a table, or "failed" where the run gave no such figure
proc records::cell {figures name format} {
    if {![dict exists $figures $name]} {
        return failed
    }
    return [format $format [dict get $figures $name]]
}

# f0 error at every code, one column a corner
proc records::codes_table {folder} {
    variable code_corners
    set notes {}
    set worst_row [list worst]
    set code_row [list "at code"]
    foreach corner $code_corners {
        set path [folder_of $folder model_codes $corner]
        set log [file join $path command.log]
        set errors [dict create]
        if {[file exists $log]} {
            set figures [read_figures $log]
            for {set code 0} {$code < 64} {incr code} {
                if {[dict exists $figures f0_error_code${code}_pct]} {
                    dict set errors $code [dict get $figures f0_error_code${code}_pct]
                }
            }
        }
        set error($corner) $errors
        if {[dict size $errors] < 64} {
            lappend notes "$corner: [reason $log model_match]"
        }
        if {[dict size $errors] > 0} {
            lassign [worst_code $errors] code value
            lappend worst_row [format %.3f $value]
            lappend code_row $code
        } else {
            lappend worst_row "failed"
            lappend code_row "-"
        }
    }
    set rows {}
    for {set code 0} {$code < 64} {incr code} {
        set row [list $code]
        foreach corner $code_corners {
            lappend row [cell $error($corner) $code %.3f]
        }
        lappend rows $row
    }
    lappend rows $worst_row $code_row
    return [list [figures::rst_table [concat code $code_corners] $rows] $notes]
}

# Calibration over supply and temperature, a table a process
# Each cell holds the f0 error in percent, then the code and trim.
proc records::sweep_tables {folder} {
    variable processes
    variable vdds
    variable temps
    set tables {}
    set notes {}
    set ranges {}
    foreach process $processes {
        set rows {}
        set errors {}
        set margins {}
        foreach vdd $vdds {
            set row [list [format %.2f $vdd]]
            foreach temp $temps {
                set path [folder_of $folder model_cal $process $temp $vdd]
                lassign [figure_of $path model_cal f0_error_pct] error reason
                if {$reason ne ""} {
                    lappend row "failed"
                    lappend notes "$process at [format %.2f $vdd] V and $temp C: $reason"
                    continue
                }
                set figures [read_figures [file join $path command.log]]
                foreach name {code trim code_margin} {
                    if {![dict exists $figures $name]} {
                        error "sweep_tables: $path gives f0_error_pct but no $name"
                    }
                }
                lappend row [format "%.2f (%d, %d)" $error [dict get $figures code] [dict get $figures trim]]
                lappend errors $error
                lappend margins [dict get $figures code_margin]
            }
            lappend rows $row
        }
        set header [list "vdd (V)"]
        foreach temp $temps {
            lappend header "$temp C"
        }
        lappend tables $process [figures::rst_table $header $rows]
        if {[llength $errors] > 0} {
            dict set ranges $process [list [tcl::mathfunc::min {*}$errors] [tcl::mathfunc::max {*}$errors] \
                [tcl::mathfunc::min {*}$margins] [llength $errors]]
        } else {
            dict set ranges $process {}
        }
    }
    return [list $tables $ranges $notes]
}

# Drift of f0 at the frozen code, one column a process
proc records::drift_table {folder} {
    variable processes
    variable drift_temps
    set notes {}
    foreach process $processes {
        set path [folder_of $folder model_drift $process]
        lassign [figure_of $path model_drift f0_drift_pct] widest reason
        if {$reason ne ""} {
            set figures($process) {}
            lappend notes "$process: $reason"
        } else {
            set figures($process) [read_figures [file join $path command.log]]
        }
    }
    set rows {}
    foreach {label name format} {
        "code at 27 C" code %d
        "trim at 27 C" trim %d
        "f0 error at 27 C (%)" f0_error_pct %.3f
    } {
        set row [list $label]
        foreach process $processes {
            lappend row [cell $figures($process) $name $format]
        }
        lappend rows $row
    }
    foreach temp $drift_temps {
        set tag [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
        set row [list "drift at $temp C (%)"]
        foreach process $processes {
            lappend row [cell $figures($process) f0_drift_${tag}_pct %.3f]
        }
        lappend rows $row
    }
    foreach {label name} {"widest drift (%)" f0_drift_pct "span of f0 (%)" f0_drift_span_pct} {
        set row [list $label]
        foreach process $processes {
            lappend row [cell $figures($process) $name %.3f]
        }
        lappend rows $row
    }
    return [list [figures::rst_table [concat figure $processes] $rows] $notes]
}

# Print the tables unless a test sources the procedures
if {[info script] ne $::argv0} {
    return
}
if {$argc != 1} {
    puts stderr "usage: tclsh doc/records_tables.tcl build/records"
    exit 2
}
set folder [lindex $argv 0]

# Print the code table
puts "records_tables: codes"
lassign [records::codes_table [file join $folder codes]] text notes
puts $text
foreach note $notes {
    puts "note: $note"
}

# Print the sweep tables
puts "\nrecords_tables: sweep"
lassign [records::sweep_tables [file join $folder sweep]] tables ranges notes
foreach {process text} $tables {
    puts "\n$process\n$text"
}
dict for {process range} $ranges {
    if {$range eq {}} {
        puts "range $process: no point finished"
    } else {
        lassign $range least greatest margin count
        puts [format "range %s: f0 error %.2f to %.2f %%, least code margin %d, %d points" \
            $process $least $greatest $margin $count]
    }
}
foreach note $notes {
    puts "note: $note"
}

# Print the drift table
puts "\nrecords_tables: drift"
lassign [records::drift_table [file join $folder drift]] text notes
puts $text
foreach note $notes {
    puts "note: $note"
}
