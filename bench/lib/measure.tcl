# Waveform measurements

namespace eval measure {
    namespace export read_table value_at cross tone thd mean
}

# Read an ngspice wrdata table
# The file must be written with wr_singlescale and wr_vecnames, so that it holds
# one header line of names and one shared scale in the first column.
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "read_table: $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Keep each line with its number
    set lines {}
    set numbers {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend lines $line
            lappend numbers $number
        }
    }
    if {[llength $lines] == 0} {
        error "read_table: $path is empty"
    }
    if {[llength $lines] == 1} {
        error "read_table: $path has a header and no data"
    }

    # Check the header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[number $name] ne ""} {
            error "read_table: $path has no header line (found $name)"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "read_table: $path repeats a column name"
    }

    # Collect the columns
    set width [llength $names]
    for {set index 0} {$index < $width} {incr index} {
        set column($index) {}
    }
    foreach line [lrange $lines 1 end] row [lrange $numbers 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "read_table: $path line $row has [llength $fields] fields, expected $width"
        }
        set index 0
        foreach field $fields {
            set value [number $field]
            if {$value eq ""} {
                error "read_table: $path line $row has a non-numeric field '$field'"
            }
            lappend column($index) $value
            incr index
        }
    }

    set table [dict create]
    set index 0
    foreach name $names {
        dict set table $name $column($index)
        incr index
    }
    return $table
}

# Parse one finite decimal number, or return an empty string
proc measure::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return ""
    }
    set value [expr {double($text)}]
    if {abs($value) > 1.7976931348623157e308} {
        return ""
    }
    return $value
}

# Check a scale and its samples
proc measure::check_wave {caller xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "$caller: [llength $xs] scale points against [llength $ys] samples"
    }
    if {[llength $xs] < 2} {
        error "$caller: fewer than two samples"
    }
}

# Find the last index i with xs(i) <= x
proc measure::segment {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Interpolate a sample at x
proc measure::value_at {xs ys x} {
    check_wave value_at $xs $ys
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        error "value_at: $x lies outside $first to $last"
    }
    set i [segment $xs $x]
    set x0 [lindex $xs $i]
    set y0 [lindex $ys $i]
    if {$i == [llength $xs] - 1} {
        return $y0
    }
    set x1 [lindex $xs [expr {$i + 1}]]
    set y1 [lindex $ys [expr {$i + 1}]]
    if {$x1 == $x0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Find the first crossing of a level after start
proc measure::cross {xs ys level {direction either} {start ""}} {
    check_wave cross $xs $ys
    if {$direction ni {rising falling either}} {
        error "cross: direction must be rising, falling or either, not $direction"
    }
    if {$start eq ""} {
        set start [lindex $xs 0]
    }

    set count [llength $xs]
    set i [segment $xs $start]
    for {} {$i < $count - 1} {incr i} {
        set y0 [expr {[lindex $ys $i] - $level}]
        set y1 [expr {[lindex $ys [expr {$i + 1}]] - $level}]
        set rising [expr {$y0 < 0 && $y1 >= 0}]
        set falling [expr {$y0 > 0 && $y1 <= 0}]
        if {!(($rising && $direction ne "falling") || ($falling && $direction ne "rising"))} {
            continue
        }
        set x0 [lindex $xs $i]
        set x1 [lindex $xs [expr {$i + 1}]]
        set x [expr {$x0 + ($x1 - $x0) * $y0 / ($y0 - $y1)}]
        if {$x >= $start} {
            return $x
        }
    }
    error "cross: no $direction crossing of $level after $start"
}

# Resample the last whole periods onto a uniform grid
proc measure::resample {caller xs ys frequency periods points} {
    check_wave $caller $xs $ys
    if {$frequency <= 0 || $periods < 1 || $periods != int($periods)} {
        error "$caller: needs a positive frequency and a whole number of periods"
    }
    set stop [lindex $xs end]
    set span [expr {$periods / double($frequency)}]
    set begin [expr {$stop - $span}]
    if {$begin < [lindex $xs 0]} {
        error "$caller: $periods periods at $frequency Hz need more than the [expr {$stop - [lindex $xs 0]}] s recorded"
    }

    # Walk the segments once, since the grid is in order
    set samples {}
    set i 0
    set last [expr {[llength $xs] - 1}]
    for {set k 1} {$k <= $points} {incr k} {
        set x [expr {$begin + $span * $k / $points}]
        while {$i < $last - 1 && [lindex $xs [expr {$i + 1}]] <= $x} {
            incr i
        }
        set x0 [lindex $xs $i]
        set x1 [lindex $xs [expr {$i + 1}]]
        set y0 [lindex $ys $i]
        set y1 [lindex $ys [expr {$i + 1}]]
        if {$x1 == $x0} {
            lappend samples $y1
        } else {
            lappend samples [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return $samples
}

# Take the amplitude of one DFT bin
proc measure::bin {samples cycles} {
    set count [llength $samples]
    set real 0.0
    set imaginary 0.0
    set step [expr {2.0 * acos(-1) * $cycles / $count}]
    set k 1
    foreach y $samples {
        set angle [expr {$step * $k}]
        set real [expr {$real + $y * cos($angle)}]
        set imaginary [expr {$imaginary - $y * sin($angle)}]
        incr k
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

# Measure the amplitude of one tone
proc measure::tone {xs ys frequency periods {points_per_period 256}} {
    set points [expr {$periods * $points_per_period}]
    set samples [resample tone $xs $ys $frequency $periods $points]
    return [bin $samples $periods]
}

# Measure THD in dB over the last whole periods
# Harmonics 2 to the given order are summed in power against the fundamental.
proc measure::thd {xs ys frequency harmonics periods {points_per_period 256}} {
    if {$harmonics < 2} {
        error "thd: needs at least the second harmonic"
    }
    if {2 * $harmonics >= $points_per_period} {
        error "thd: $points_per_period points a period cannot resolve harmonic $harmonics"
    }
    set points [expr {$periods * $points_per_period}]
    set samples [resample thd $xs $ys $frequency $periods $points]

    set fundamental [bin $samples $periods]
    if {$fundamental == 0.0} {
        error "thd: the fundamental at $frequency Hz is zero"
    }
    set power 0.0
    for {set order 2} {$order <= $harmonics} {incr order} {
        set amplitude [bin $samples [expr {$order * $periods}]]
        set power [expr {$power + $amplitude * $amplitude}]
    }
    if {$power == 0.0} {
        error "thd: no harmonic content at all, so the figure is not finite"
    }
    return [expr {10.0 * log10($power) - 20.0 * log10($fundamental)}]
}

# Average a waveform over time
# The trapezoid rule weights each sample by its own step, because simulator
# steps are not uniform.
proc measure::mean {xs ys {start ""} {stop ""}} {
    check_wave mean $xs $ys
    if {$start eq ""} {
        set start [lindex $xs 0]
    }
    if {$stop eq ""} {
        set stop [lindex $xs end]
    }
    if {$stop <= $start} {
        error "mean: the window $start to $stop is empty"
    }

    set points [list [list $start [value_at $xs $ys $start]]]
    foreach x $xs y $ys {
        if {$x > $start && $x < $stop} {
            lappend points [list $x $y]
        }
    }
    lappend points [list $stop [value_at $xs $ys $stop]]

    set area 0.0
    lassign [lindex $points 0] x0 y0
    foreach point [lrange $points 1 end] {
        lassign $point x1 y1
        set area [expr {$area + 0.5 * ($y0 + $y1) * ($x1 - $x0)}]
        set x0 $x1
        set y0 $y1
    }
    return [expr {$area / ($stop - $start)}]
}

# Find the table a deck wrote for its post script
# A single argument names the table; otherwise it is the given file in
# SIGNOFF_DIR.
proc measure::bench_table {caller name arguments} {
    global env
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        return [file join $env(SIGNOFF_DIR) $name]
    }
    error "$caller: SIGNOFF_DIR is not set and no table was given"
}

# Take named columns from a table, in the order given
proc measure::columns {table path names} {
    set result {}
    foreach name $names {
        if {![dict exists $table $name]} {
            error "$path has no column $name (found [dict keys $table])"
        }
        lappend result [dict get $table $name]
    }
    return $result
}
