#!/usr/bin/env tclsh
# Sign-off run times by bench

namespace eval run_times {}

# Modification times of files, to the millisecond
proc run_times::mtimes {paths} {
    set result [dict create]
    if {[llength $paths] == 0} {
        return $result
    }
    foreach line [split [exec stat -c "%.3Y %n" {*}$paths] \n] {
        if {![regexp {^([0-9]+(?:\.[0-9]+)?) (.+)$} $line -> seconds path]} {
            error "run_times: stat printed '$line'"
        }
        dict set result $path $seconds
    }
    return $result
}

# Every file below a folder whose name ends in .log.cmd
proc run_times::commands {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[commands $path]
        } elseif {[string match *.log.cmd [file tail $path]]} {
            lappend found $path
        }
    }
    return $found
}

# The part of the account and the run that a command file belongs to
proc run_times::place {config relative} {
    set parts [file split $relative]
    if {[lindex $parts 0] eq "spec" && [llength $parts] >= 4} {
        return [list $config [lindex $parts 1] [file join {*}[lrange $parts 0 2]]]
    }
    if {[lindex $parts 0] eq "faults" && [llength $parts] >= 3} {
        return [list $config "fault [lindex $parts 1]" [file join {*}[lrange $parts 0 1]]]
    }
    return [list $config "layout and lock" $relative]
}

# Sum the run times under each configuration's folder
# signoff writes NAME.log.cmd as it starts a tool and NAME.log as the tool
# writes, so each pair bounds one tool run. Runs are counted by folder under
# spec/BENCH/ and by fault under faults/, and every other pair (DRC, LVS,
# extraction, the lock) counts alone. A command file without its log, or a
# log older than it, can't be timed and is an error.
proc run_times::account {folders} {
    set account [dict create]
    foreach folder $folders {
        if {![file isdirectory $folder]} {
            error "run_times: $folder is not a folder"
        }
        set config [file tail [file normalize $folder]]
        set commands [lsort [commands $folder]]
        if {[llength $commands] == 0} {
            error "run_times: $folder holds no run"
        }
        set logs {}
        foreach command $commands {
            set log [string range $command 0 end-4]
            if {![file exists $log]} {
                error "run_times: $command has no log"
            }
            lappend logs $log
        }
        set times [mtimes [concat $commands $logs]]
        set runs [dict create]
        foreach command $commands log $logs {
            set seconds [expr {[dict get $times $log] - [dict get $times $command]}]
            if {$seconds < 0} {
                error "run_times: $log is older than its command file"
            }
            set relative [file join {*}[lrange [file split $command] [llength [file split $folder]] end]]
            lassign [place $config $relative] config_name part run
            dict set runs [list $config_name $part] $run [expr {
                [dict exists $runs [list $config_name $part] $run]
                    ? [dict get $runs [list $config_name $part] $run] + $seconds : $seconds}]
        }
        dict for {key per_run} $runs {
            set total 0.0
            dict for {run seconds} $per_run {
                set total [expr {$total + $seconds}]
            }
            dict set account $key [list [dict size $per_run] $total]
        }
    }
    return $account
}

# Print the account, largest first, with its total
proc run_times::report {account} {
    set rows {}
    dict for {key value} $account {
        lappend rows [concat $key $value]
    }
    set rows [lsort -real -decreasing -index 3 $rows]
    set lines [list [format "%-10s %-28s %6s %10s" config part runs seconds]]
    set runs 0
    set total 0.0
    foreach row $rows {
        lassign $row config part count seconds
        lappend lines [format "%-10s %-28s %6d %10.0f" $config $part $count $seconds]
        incr runs $count
        set total [expr {$total + $seconds}]
    }
    lappend lines [format "%-10s %-28s %6d %10.0f" total "" $runs $total]
    lappend lines [format "total run time %.1f CPU-minutes" [expr {$total / 60.0}]]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "run_times: usage: run_times.tcl build/signoff/CONFIG ..."
        exit 2
    }
    if {[catch {run_times::report [run_times::account $argv]} output]} {
        puts stderr $output
        exit 1
    }
    puts $output
}
