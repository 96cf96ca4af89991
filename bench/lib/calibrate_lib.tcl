# Calibrate bench arithmetic

namespace eval calib {}

# Read an ngspice wrdata table
# The file must hold a header of vector names (wr_vecnames) and one scale
# column (wr_singlescale); every row must be complete and numeric.
proc calib::read_table {path} {
    if {![file exists $path]} {
        error "table $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "table $path has fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "table $path row $row has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "table $path row $row holds '$value'"
            }
            dict lappend table $name $value
        }
        incr row
    }
    return $table
}

# Find the first crossing of a level after a start time
proc calib::cross {xs ys level {after -1e99}} {
    set previous_x {}
    foreach x $xs y $ys {
        if {$x >= $after && $previous_x ne {}} {
            if {($previous_y - $level) * ($y - $level) <= 0 && $y != $previous_y} {
                return [expr {$previous_x + ($level - $previous_y) * ($x - $previous_x) / ($y - $previous_y)}]
            }
        }
        set previous_x $x
        set previous_y $y
    }
    error "no crossing of $level after $after"
}

# Interpolate y at x
proc calib::value_at {xs ys at} {
    set previous_x {}
    foreach x $xs y $ys {
        if {$previous_x ne {} && $x >= $at && $previous_x <= $at} {
            if {$x == $previous_x} {
                return $y
            }
            return [expr {$previous_y + ($at - $previous_x) * ($y - $previous_y) / ($x - $previous_x)}]
        }
        set previous_x $x
        set previous_y $y
    }
    error "x $at lies outside the table"
}

# Mean of a waveform over a window, by the trapezoid rule
proc calib::window_mean {xs ys from to} {
    set area 0.0
    set previous_x {}
    set samples [list [list $from [value_at $xs $ys $from]]]
    foreach x $xs y $ys {
        if {$x > $from && $x < $to} {
            lappend samples [list $x $y]
        }
    }
    lappend samples [list $to [value_at $xs $ys $to]]
    foreach sample $samples {
        lassign $sample x y
        if {$previous_x ne {}} {
            set area [expr {$area + 0.5 * ($y + $previous_y) * ($x - $previous_x)}]
        }
        set previous_x $x
        set previous_y $y
    }
    return [expr {$area / ($to - $from)}]
}

# Amplitude of the component at frequency over a window
# The window must hold whole periods; the waveform is resampled uniformly.
proc calib::tone {xs ys frequency from to {points_per_period 200}} {
    set periods [expr {round(($to - $from) * $frequency)}]
    if {$periods < 1 || abs(($to - $from) * $frequency - $periods) > 1e-6} {
        error "window of [expr {$to - $from}] s is not a whole number of periods"
    }
    set count [expr {$periods * $points_per_period}]
    set step [expr {($to - $from) / $count}]
    set pi [expr {acos(-1)}]
    set in_phase 0.0
    set quadrature 0.0
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$from + ($k + 0.5) * $step}]
        set y [value_at $xs $ys $t]
        set angle [expr {2 * $pi * $frequency * $t}]
        set in_phase [expr {$in_phase + $y * cos($angle)}]
        set quadrature [expr {$quadrature + $y * sin($angle)}]
    }
    return [expr {2.0 * hypot($in_phase, $quadrature) / $count}]
}

# Decode a bus from logic levels
proc calib::code {levels threshold} {
    set value 0
    set weight 1
    foreach level $levels {
        if {$level > $threshold} {
            incr value $weight
        }
        set weight [expr {2 * $weight}]
    }
    return $value
}

# Find f0 and Q from an AC response
# Frequencies must rise from 10 kHz; the phase is taken relative to the first
# point, so f0 is where the output lags the input current by a further 90 degrees.
proc calib::f0_q {frequencies reals imags} {
    set pi [expr {acos(-1)}]
    set first_phase {}
    set unwrapped {}
    set magnitudes {}
    set previous {}
    set offset 0.0
    foreach re $reals im $imags {
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne {}} {
            while {$phase + $offset - $previous > 180} {
                set offset [expr {$offset - 360}]
            }
            while {$phase + $offset - $previous < -180} {
                set offset [expr {$offset + 360}]
            }
        }
        set phase [expr {$phase + $offset}]
        if {$first_phase eq {}} {
            set first_phase $phase
        }
        lappend unwrapped [expr {$phase - $first_phase}]
        lappend magnitudes [expr {hypot($re, $im)}]
        set previous $phase
    }
    set f0 [cross $frequencies $unwrapped -90.0]
    set gain_f0 [value_at $frequencies $magnitudes $f0]
    set q [expr {$gain_f0 / [lindex $magnitudes 0]}]
    return [list $f0 $q]
}
