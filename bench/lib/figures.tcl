# Figures of the calibrate and noise benches

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] rational.tcl]

namespace eval figures {
    # Band of the pole-pair fit, in Hz
    variable fit_band {2e4 1e7}
}

# Decode a bus from its levels, least significant bit first
proc figures::code {levels threshold} {
    if {[llength $levels] == 0} {
        error "code: no levels"
    }
    set value 0
    set weight 1
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "code: level '$level' is not a number"
        }
        if {$level > $threshold} {
            incr value $weight
        }
        set weight [expr {2 * $weight}]
    }
    return $value
}

# Unwrap a phase list in degrees
proc figures::unwrap {phases} {
    set result {}
    set offset 0.0
    set previous {}
    foreach phase $phases {
        if {$previous ne {}} {
            while {$phase + $offset - $previous > 180} {
                set offset [expr {$offset - 360}]
            }
            while {$phase + $offset - $previous < -180} {
                set offset [expr {$offset + 360}]
            }
        }
        set previous [expr {$phase + $offset}]
        lappend result $previous
    }
    return $result
}

# Natural frequency and Q of the filter's dominant pole pair
# The low-pass (h) and band-pass (b) responses of an AC table are fitted
# together with one denominator from 20 kHz to 10 MHz, at most 40 points a
# decade. The pair, not the frequency of a 90 degree lag, is f0: every copy
# behind the filter adds phase, so a lag read at an output lies below the
# pole pair.
proc figures::table_f0_q {table} {
    variable fit_band
    foreach name {frequency h_re h_im b_re b_im} {
        if {![dict exists $table $name]} {
            error "table_f0_q: the table has no $name"
        }
    }
    lassign $fit_band from to
    set spacing [expr {pow(10.0, 1.0 / 40)}]
    set frequencies {}
    set lowpass {}
    set bandpass {}
    foreach f [dict get $table frequency] h_re [dict get $table h_re] h_im [dict get $table h_im] \
            b_re [dict get $table b_re] b_im [dict get $table b_im] {
        foreach value [list $f $h_re $h_im $b_re $b_im] {
            if {![string is double -strict $value]} {
                error "table_f0_q: '$value' is not a number"
            }
        }
        if {$f < $from * (1 - 1e-9) || $f > $to * (1 + 1e-9)} {
            continue
        }
        if {[llength $frequencies] && $f < [lindex $frequencies end] * $spacing * (1 - 1e-6)} {
            continue
        }
        lappend frequencies $f
        lappend lowpass [list $h_re $h_im]
        lappend bandpass [list $b_re $b_im]
    }
    if {[llength $frequencies] == 0 || [lindex $frequencies 0] > $from * 1.1
            || [lindex $frequencies end] < $to / 1.1} {
        error "table_f0_q: the sweep does not span $from to $to Hz"
    }
    return [rational::pole_pair $frequencies [list $lowpass $bandpass]]
}

# Frequency of the band-pass peak of an AC table
# The peak is refined by a parabola through the largest point and its
# neighbours on a log frequency axis, and must not lie at an end.
proc figures::table_bp_peak {table} {
    foreach name {frequency b_re b_im} {
        if {![dict exists $table $name]} {
            error "table_bp_peak: the table has no $name"
        }
    }
    set frequencies [dict get $table frequency]
    set magnitudes {}
    foreach re [dict get $table b_re] im [dict get $table b_im] {
        lappend magnitudes [expr {hypot($re, $im)}]
    }
    if {[llength $frequencies] < 3 || [llength $magnitudes] != [llength $frequencies]} {
        error "table_bp_peak: needs three points or more"
    }
    set top 0
    for {set index 1} {$index < [llength $magnitudes]} {incr index} {
        if {[lindex $magnitudes $index] > [lindex $magnitudes $top]} {
            set top $index
        }
    }
    if {$top == 0 || $top == [llength $magnitudes] - 1} {
        error "table_bp_peak: the largest band-pass gain lies at the end of the sweep"
    }
    set x1 [expr {log([lindex $frequencies [expr {$top - 1}]])}]
    set x2 [expr {log([lindex $frequencies $top])}]
    set x3 [expr {log([lindex $frequencies [expr {$top + 1}]])}]
    set y1 [lindex $magnitudes [expr {$top - 1}]]
    set y2 [lindex $magnitudes $top]
    set y3 [lindex $magnitudes [expr {$top + 1}]]
    set denominator [expr {($x1 - $x2) * ($x1 - $x3) * ($x2 - $x3)}]
    set a [expr {($x3 * ($y2 - $y1) + $x2 * ($y1 - $y3) + $x1 * ($y3 - $y2)) / $denominator}]
    set b [expr {($x3 * $x3 * ($y1 - $y2) + $x2 * $x2 * ($y3 - $y1) + $x1 * $x1 * ($y2 - $y3)) / $denominator}]
    if {$a >= 0} {
        return [lindex $frequencies $top]
    }
    return [expr {exp(-$b / (2 * $a))}]
}

# Integrate a noise density over a band and return the rms value
# The density is in units per root hertz; the trapezoid rule is applied to
# its square.
proc figures::band_rms {frequencies densities from to} {
    if {[llength $frequencies] < 2 || [llength $densities] != [llength $frequencies]} {
        error "band_rms: needs equal lists of two points or more"
    }
    if {$from < [lindex $frequencies 0] * (1 - 1e-9) || $to > [lindex $frequencies end] * (1 + 1e-9)} {
        error "band_rms: $from to $to Hz lies outside the sweep"
    }
    set power 0.0
    set previous_f {}
    foreach f $frequencies density $densities {
        set square [expr {$density * $density}]
        if {$previous_f ne {} && $f > $from && $previous_f < $to} {
            set low [expr {max($previous_f, $from)}]
            set high [expr {min($f, $to)}]
            set power [expr {$power + 0.5 * ($square + $previous_square) * ($high - $low)}]
        }
        set previous_f $f
        set previous_square $square
    }
    return [expr {sqrt($power)}]
}

# Noise of a boxcar average of length T, from a density in A or V per root Hz
# An average over T passes the density with the weight sinc^2(pi f T). With a
# separation D, the noise is that of the difference of two such averages
# whose centres lie D apart, whose weight gains 4 sin^2(pi f D). The weight is
# taken at 40 points a lobe up to 40/T and by its mean, 1/(2 x^2) times 2,
# above; the density is interpolated on log axes between sweep points.
proc figures::averaged_rms {frequencies densities average from to {separation 0}} {
    if {[llength $frequencies] < 2 || [llength $densities] != [llength $frequencies]} {
        error "averaged_rms: needs equal lists of two points or more"
    }
    if {$average <= 0} {
        error "averaged_rms: the averaging time must be positive"
    }
    if {$from <= 0 || $from < [lindex $frequencies 0] * (1 - 1e-9) || $to > [lindex $frequencies end] * (1 + 1e-9)} {
        error "averaged_rms: $from to $to Hz lies outside the sweep"
    }
    set pi [expr {acos(-1)}]
    set knee [expr {40.0 / $average}]
    set step [expr {1.0 / (40.0 * $average)}]
    set points [list $from $to]
    foreach f $frequencies {
        if {$f > $from && $f < $to} {
            lappend points $f
        }
    }
    for {set k [expr {int(ceil($from / $step))}]} {$k * $step < min($knee, $to)} {incr k} {
        lappend points [expr {$k * $step}]
    }
    set points [lsort -real -unique $points]
    set power 0.0
    set index 0
    set previous {}
    foreach f $points {
        while {$index < [llength $frequencies] - 2 && [lindex $frequencies [expr {$index + 1}]] < $f} {
            incr index
        }
        set f1 [lindex $frequencies $index]
        set f2 [lindex $frequencies [expr {$index + 1}]]
        set d1 [lindex $densities $index]
        set d2 [lindex $densities [expr {$index + 1}]]
        if {$d1 > 0 && $d2 > 0} {
            set density [expr {exp(log($d1) + (log($d2) - log($d1)) * log($f / $f1) / log($f2 / $f1))}]
        } else {
            set density [expr {$d1 + ($d2 - $d1) * ($f - $f1) / ($f2 - $f1)}]
        }
        set x [expr {$pi * $f * $average}]
        if {$f > $knee} {
            set weight [expr {0.5 / ($x * $x)}]
        } elseif {$x < 1e-6} {
            set weight 1.0
        } else {
            set weight [expr {pow(sin($x) / $x, 2)}]
        }
        if {$separation > 0} {
            if {$f > $knee} {
                set weight [expr {$weight * 2.0}]
            } else {
                set weight [expr {$weight * 4.0 * pow(sin($pi * $f * $separation), 2)}]
            }
        }
        set value [expr {$density * $density * $weight}]
        if {$previous ne {}} {
            lassign $previous f0 v0
            set power [expr {$power + 0.5 * ($value + $v0) * ($f - $f0)}]
        }
        set previous [list $f $value]
    }
    return [expr {sqrt($power)}]
}

# Take the values printed as "name = number" for each of the names, in order
# Each name must stand exactly once with a number, because ngspice prints
# nothing for a failed analysis and a name given twice is ambiguous.
proc figures::named_values {log names} {
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*\$" $log]
        if {[llength $found] == 0} {
            error "named_values: no value of $name"
        }
        if {[llength $found] > 2} {
            error "named_values: $name is given [expr {[llength $found] / 2}] times"
        }
        set value [measure::number [lindex $found 1]]
        if {$value eq ""} {
            error "named_values: $name reads '[lindex $found 1]', not a number"
        }
        lappend values $value
    }
    return $values
}

# The value farthest from a target, the first of equals
proc figures::farthest {values target} {
    if {[llength $values] == 0} {
        error "farthest: no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) > abs($worst - $target)} {
            set worst $value
        }
    }
    return $worst
}

# Read a SPICE value with an optional scale suffix (50u, 1.5meg, 0)
proc figures::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]} {
        error "spice_value: '$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Read the device tables that ngspice's show command prints
# Each block starts with a 'device' line of names, followed by one line per
# parameter with a value for every name.
proc figures::parse_show {text} {
    set devices [dict create]
    set names {}
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set key [lindex $fields 0]
        if {$key eq "device"} {
            set names [lrange $fields 1 end]
            continue
        }
        if {[llength $names] == 0 || [llength $fields] != [llength $names] + 1} {
            continue
        }
        foreach name $names value [lrange $fields 1 end] {
            dict set devices $name $key $value
        }
    }
    return $devices
}

# Find the device with the least Vds - Vdsat
# Devices whose name does not match the pattern, or that carry less than the
# given current (switches that are off), are left out.
proc figures::least_headroom {devices pattern least_current {skip {}}} {
    set worst {}
    dict for {name parameters} $devices {
        if {![string match $pattern $name]} {
            continue
        }
        set skipped 0
        foreach other $skip {
            if {[string match $other $name]} {
                set skipped 1
            }
        }
        if {$skipped} {
            continue
        }
        foreach key {id vds vdsat} {
            if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
                error "least_headroom: $name has no numeric $key"
            }
        }
        if {abs([dict get $parameters id]) < $least_current} {
            continue
        }
        set margin [expr {abs([dict get $parameters vds]) - abs([dict get $parameters vdsat])}]
        if {$worst eq {} || $margin < [lindex $worst 0]} {
            set worst [list $margin $name]
        }
    }
    if {$worst eq {}} {
        error "least_headroom: no device matches $pattern"
    }
    return $worst
}

# Name the transistors of one subcircuit whose gate is one of the given nets
# Names come back in lower case, as ngspice prints them. A missing file or
# subcircuit is an error.
proc figures::gated_devices {path cell gates} {
    if {![file exists $path]} {
        error "gated_devices: $path does not exist"
    }
    set channel [open $path r]
    set text [string map [list "\n+" " "] [read $channel]]
    close $channel
    set inside 0
    set found 0
    set names {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $fields] == 0} {
            continue
        }
        if {[lindex $fields 0] eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq [string tolower $cell]}]
            set found [expr {$found || $inside}]
            continue
        }
        if {[lindex $fields 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp {^[xm]} [lindex $fields 0]] || [llength $fields] < 6} {
            continue
        }
        if {[string match *fet* [lindex $fields 5]] && [lsearch -exact [string tolower $gates] [lindex $fields 2]] >= 0} {
            lappend names [lindex $fields 0]
        }
    }
    if {!$found} {
        error "gated_devices: $path has no subcircuit $cell"
    }
    return $names
}

# Run ngspice on a deck and return its log
# ngspice runs in the deck's folder, so that a co-simulated logic image is
# named there without its folder: ngspice lowercases d_cosim's arguments, and
# a folder with a capital letter would hand vvp a path that does not exist.
# The log is read as ngspice writes it, and a run whose logic did not load
# is stopped at its first complaint, because ngspice either runs it to the
# end with dead logic or waits for the co-simulator forever. A failed run,
# an error line or a dead co-simulation is an error, because ngspice carries
# on after some of them and leaves figures that look valid.
proc figures::run_ngspice {deck log} {
    variable dead_logic
    set deck [file normalize $deck]
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {open |[list ngspice -b [file tail $deck] < /dev/null 2>@1] r} pipe]
    cd $here
    if {$failed} {
        error "ngspice could not start on [file tail $deck] ($pipe)"
    }
    set channel [open $log w]
    set complaint ""
    while {[gets $pipe line] >= 0} {
        puts $channel $line
        if {[regexp $dead_logic $line]} {
            set complaint [string trim $line]
            catch {exec kill {*}[pid $pipe]}
            break
        }
    }
    close $channel
    set status [catch {close $pipe} message]
    if {$complaint ne ""} {
        error "the logic did not load in [file tail $deck] ('$complaint'), see $log"
    }
    if {$status} {
        error "ngspice failed on [file tail $deck] ($message), see $log"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    foreach pattern {{mismatched XSPICE/co-simulator} {Error} {error:} {doAnalyses} {simulation aborted} {Timestep too small}} {
        if {[string first $pattern $output] >= 0} {
            error "'$pattern' in $log"
        }
    }
    return $output
}

namespace eval figures {
    # Lines with which ngspice, d_cosim or vvp say that the logic did not load
    variable dead_logic {mismatched XSPICE/co-simulator|Unable to open|Cannot open shared library|d_cosim failed|no entry function}
}

# Write a deck into a folder, run it and return its log
proc figures::run_deck {folder name text} {
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    return [run_ngspice $deck [file join $folder $name.log]]
}

# Combine a double injection into the loop gain
# Voltage injection gives Tv = -vy/vx; current injection gives Ti = -iy/ix,
# where iy reaches the node through the probe and ix = 1 - (-iy) leaves it
# into the forward side. T = (Tv Ti - 1) / (Tv + Ti + 2) is exact for any
# loading at the break. Each argument is a list of {re im} pairs; the result
# is a list of {re im} pairs of T.
proc figures::loop_gain {vxs vys iys} {
    if {[llength $vxs] == 0 || [llength $vys] != [llength $vxs] || [llength $iys] != [llength $vxs]} {
        error "loop_gain: needs three equal, non-empty lists"
    }
    set result {}
    foreach vx $vxs vy $vys iy $iys {
        set tv [complex_divide [complex_scale $vy -1] $vx]
        set ix [list [expr {1.0 + [lindex $iy 0]}] [lindex $iy 1]]
        set ti [complex_divide [complex_scale $iy -1] $ix]
        set numerator [complex_add [complex_multiply $tv $ti] {-1.0 0.0}]
        set denominator [complex_add [complex_add $tv $ti] {2.0 0.0}]
        lappend result [complex_divide $numerator $denominator]
    }
    return $result
}

# Find the phase margin of a loop gain
# T is positive at low frequency for negative feedback, so the margin is 180
# degrees plus its phase where its magnitude first falls through one.
proc figures::phase_margin {frequencies gains} {
    if {[llength $frequencies] < 2 || [llength $gains] != [llength $frequencies]} {
        error "phase_margin: needs equal lists of two points or more"
    }
    set degrees [expr {180.0 / acos(-1)}]
    set magnitudes {}
    set phases {}
    foreach gain $gains {
        lassign $gain re im
        lappend magnitudes [expr {20 * log10(hypot($re, $im))}]
        lappend phases [expr {atan2($im, $re) * $degrees}]
    }
    if {[lindex $magnitudes 0] <= 0} {
        error "phase_margin: the loop gain starts at [format %.1f [lindex $magnitudes 0]] dB, below one"
    }
    if {abs([lindex $phases 0]) > 45} {
        error "phase_margin: the loop gain starts at [format %.0f [lindex $phases 0]] degrees, not as negative feedback"
    }
    set phases [unwrap $phases]
    set crossover [measure::cross $frequencies $magnitudes 0.0 falling]
    return [list [expr {180.0 + [measure::value_at $frequencies $phases $crossover]}] $crossover]
}

# Complex arithmetic on {re im} pairs
proc figures::complex_add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc figures::complex_scale {a factor} {
    return [list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]]
}

proc figures::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc figures::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "complex_divide: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Read the per-device summary that ngspice prints for a noise analysis
# Every line must read "name = number". A part of a device is named after it
# plus a dot and one word (MOSFETs) or plus _thermal or _1overf (resistors).
# Every output entry must have its input-referred twin, every device must
# equal its parts and the devices the total, in power and within 1%, because
# a lost or garbled line would otherwise shift a share without a trace.
# Returns the output total and a dict of device names and their rms values.
proc figures::noise_summary {path} {
    if {![file exists $path]} {
        error "noise_summary: $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Read the entries
    set entries [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([io]noise_total(?:[._]\S+)?)\s+=\s+(\S+)\s*$} $line -> name field]} {
            error "noise_summary: $path line $number is not a noise entry ('[string trim $line]')"
        }
        set value [measure::number $field]
        if {$value eq "" || $value < 0} {
            error "noise_summary: $path line $number gives $name as '$field', not an rms value"
        }
        if {[dict exists $entries $name]} {
            error "noise_summary: $path gives $name twice"
        }
        dict set entries $name $value
    }
    if {![dict exists $entries onoise_total]} {
        error "noise_summary: $path has no onoise_total"
    }

    # Pair the output entries with the input-referred ones
    dict for {name value} $entries {
        regexp {^[io](.*)$} $name -> stem
        foreach side {i o} {
            if {![dict exists $entries $side$stem]} {
                error "noise_summary: $path has [string index $name 0]$stem without $side$stem"
            }
        }
    }

    # Sort the output entries into devices and parts
    set devices [dict create]
    set parts [dict create]
    dict for {name value} $entries {
        if {![regexp {^onoise_total([._].+)$} $name -> key]} {
            continue
        }
        if {([regexp {^(.+)\.[a-z0-9]+$} $key -> owner] || [regexp {^(.+)_(?:thermal|1overf)$} $key -> owner])
                && [dict exists $entries onoise_total$owner]} {
            dict lappend parts $owner $value
        } else {
            dict set devices $key $value
        }
    }
    if {[dict size $devices] == 0} {
        error "noise_summary: $path names no device"
    }

    # Check the devices against their parts and the total
    set sum 0.0
    dict for {key value} $devices {
        if {[dict exists $parts $key]} {
            set power 0.0
            foreach part [dict get $parts $key] {
                set power [expr {$power + $part * $part}]
            }
            if {abs($power - $value * $value) > 0.01 * $value * $value} {
                error "noise_summary: $path gives [string range $key 1 end] as $value, its parts as [expr {sqrt($power)}]"
            }
        }
        set sum [expr {$sum + $value * $value}]
    }
    set total [dict get $entries onoise_total]
    if {$total == 0} {
        error "noise_summary: $path gives onoise_total as zero"
    }
    if {abs($sum - $total * $total) > 0.01 * $total * $total} {
        error "noise_summary: $path gives onoise_total as $total, its devices as [expr {sqrt($sum)}]"
    }

    set result [dict create]
    dict for {key value} $devices {
        dict set result [string range $key 1 end] $value
    }
    return [list $total $result]
}

# Map each subcircuit of netlists to its instances and their subcircuits
# Names come back in lower case, as ngspice prints them.
proc figures::cell_instances {paths} {
    set cells [dict create]
    foreach path $paths {
        if {![file exists $path]} {
            error "cell_instances: $path does not exist"
        }
        set channel [open $path r]
        set text [string map [list "\n+" " "] [read $channel]]
        close $channel
        set cell ""
        foreach line [split [string tolower $text] \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] == 0} {
                continue
            }
            switch -glob -- [lindex $fields 0] {
                .subckt {
                    set cell [lindex $fields 1]
                    dict set cells $cell [dict create]
                }
                .ends {
                    set cell ""
                }
                x* {
                    if {$cell eq ""} {
                        continue
                    }
                    set model ""
                    foreach field [lrange $fields 1 end] {
                        if {[string first = $field] < 0} {
                            set model $field
                        }
                    }
                    dict set cells $cell [lindex $fields 0] $model
                }
            }
        }
    }
    if {[dict size $cells] == 0} {
        error "cell_instances: no subcircuit in $paths"
    }
    return $cells
}

# Split the output noise power of a summary among blocks, in percent
# The subcircuits of the netlists are the hierarchy above the blocks: a
# device below the instance path prefix is followed down from the top cell
# until it reaches a subcircuit that they do not define, which names its
# block. Every other device belongs to the testbench (block "bench").
proc figures::noise_shares {path netlists top prefix} {
    lassign [noise_summary $path] total devices
    set cells [cell_instances $netlists]
    if {![dict exists $cells $top]} {
        error "noise_shares: $netlists define no $top"
    }
    set depth [llength $prefix]
    set powers [dict create]
    dict for {device value} $devices {
        # ngspice puts the device letter ahead of a path through subcircuits
        set components [split $device .]
        if {[llength $components] > 1} {
            set components [lrange $components 1 end]
        }
        if {[lrange $components 0 [expr {$depth - 1}]] ne $prefix} {
            set block bench
        } else {
            set block $top
            foreach component [lrange $components $depth end] {
                if {![dict exists $cells $block $component]} {
                    error "noise_shares: $device lies in no block ($component is no instance of $block)"
                }
                set block [dict get $cells $block $component]
                if {![dict exists $cells $block]} {
                    break
                }
            }
            if {[dict exists $cells $block]} {
                error "noise_shares: $device lies in no block"
            }
        }
        if {![dict exists $powers $block]} {
            dict set powers $block 0.0
        }
        dict set powers $block [expr {[dict get $powers $block] + $value * $value}]
    }
    set shares [dict create]
    dict for {block power} $powers {
        dict set shares $block [expr {100.0 * $power / ($total * $total)}]
    }
    return $shares
}

# Simple table of reStructuredText
# Every row must have as many cells as the header.
proc figures::rst_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "rst_table: row '$row' has [llength $row] cells, not [llength $header]"
        }
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]
    set lines [list $rule]
    foreach row [concat [list $header] [list {}] $rows] {
        if {$row eq {}} {
            lappend lines $rule
            continue
        }
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}
