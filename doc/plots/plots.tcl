#!/usr/bin/env tclsh
# Datasheet plots from a sign-off run

set plots_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $plots_root bench lib chip.tcl]

namespace eval plots {
    variable root $::plots_root
    variable corners {tt ss_cold ff_hot ss_hot ff_cold}
    variable transient_corners {tt ss_cold ff_hot}
    variable core_cells {cccf0 cccf1 cccfb2 cccfb3 mim20p}
    variable names {response calibration thd noise offset}
}

# Find a bench's points in a run folder or a sim folder beside it
# A signoff run keeps every bench under RUN/spec, and signoff sim writes
# RUN.sim.BENCH (or RUN.sim.A+B for several benches) next to it.
proc plots::bench_folder {run bench} {
    set run [file normalize $run]
    set base [regsub {\.sim\.[^/]*$} $run ""]
    set config [file tail $base]
    if {[file isdirectory [file join $run spec $bench]]} {
        if {$run eq $base} {
            set command "signoff run signoff/$config.toml"
        } else {
            set command "signoff sim signoff/$config.toml [join [split [regsub {^.*\.sim\.} $run ""] +]]"
        }
        return [dict create folder [file join $run spec $bench] top $run command $command]
    }
    set candidates [list $base.sim.$bench]
    foreach folder [lsort [glob -nocomplain -type d $base.sim.*]] {
        if {$bench in [split [regsub {^.*\.sim\.} $folder ""] +] && $folder ni $candidates} {
            lappend candidates $folder
        }
    }
    foreach folder $candidates {
        if {[file isdirectory [file join $folder spec $bench]]} {
            return [bench_folder $folder $bench]
        }
    }
    error "no $bench points in $run or in [file tail $base].sim.$bench beside it"
}

# Read the parameters of a point folder named CORNER or CORNER_KEY_VALUE...
proc plots::point_parameters {name corner} {
    if {$name eq $corner} {
        return [dict create]
    }
    if {[string first ${corner}_ $name] != 0} {
        error "$name is not a point of corner $corner"
    }
    set parts [split [string range $name [string length ${corner}_] end] _]
    if {[llength $parts] % 2} {
        error "$name is not a point of corner $corner"
    }
    set parameters [dict create]
    foreach {key value} $parts {
        if {![regexp {^[a-z][a-z0-9]*$} $key] || $value eq ""} {
            error "$name is not a point of corner $corner"
        }
        dict set parameters $key $value
    }
    return $parameters
}

# Compare two parameter values, as numbers where both are SPICE numbers
proc plots::same_value {first second} {
    if {[catch {list [figures::spice_value $first] [figures::spice_value $second]} values]} {
        return [expr {$first eq $second}]
    }
    lassign $values a b
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}]
}

# Find the one point of a corner with the wanted parameters
# A parameter missing from the folder's name counts as zero, since a bench
# that is not swept in it sees none (no forced offset, for example).
proc plots::find_point {folder corner wanted} {
    set found {}
    foreach path [lsort [glob -nocomplain -type d -directory $folder *]] {
        if {[catch {point_parameters [file tail $path] $corner} parameters]} {
            continue
        }
        set match 1
        dict for {key value} $wanted {
            if {[dict exists $parameters $key]} {
                set match [same_value [dict get $parameters $key] $value]
            } else {
                set match [same_value 0 $value]
            }
            if {!$match} {
                break
            }
        }
        foreach key [dict keys $parameters] {
            if {![dict exists $wanted $key]} {
                set match 0
            }
        }
        if {$match} {
            lappend found $path
        }
    }
    set asked [join [lmap {key value} $wanted {string cat $key = $value}] {, }]
    if {[llength $found] == 0} {
        error "no point at $corner[expr {$asked eq "" ? "" : " with $asked"}] in $folder"
    }
    if {[llength $found] > 1} {
        error "more than one point at $corner with $asked in $folder: [lmap path $found {file tail $path}]"
    }
    return [lindex $found 0]
}

# List the mismatch samples of a corner in order
proc plots::sample_points {folder corner} {
    set samples {}
    foreach path [glob -nocomplain -type d -directory $folder ${corner}_sample_*] {
        if {![catch {point_parameters [file tail $path] $corner} parameters]
                && [dict keys $parameters] eq "sample" && [string is digit -strict [dict get $parameters sample]]} {
            lappend samples [list [dict get $parameters sample] $path]
        }
    }
    if {[llength $samples] == 0} {
        error "no $corner samples in $folder"
    }
    return [lsort -integer -index 0 $samples]
}

# Tell whether a run simulated the drawn core from its layout
proc plots::view {top} {
    variable core_cells
    set extracted 0
    set schematic 0
    foreach cell $core_cells {
        if {[file exists [file join $top netlists $cell.spice]]} {
            incr extracted
        } elseif {[file exists [file join $top netlists $cell.schematic.spice]]} {
            incr schematic
        }
    }
    if {$extracted == [llength $core_cells]} {
        return "extracted core"
    }
    if {$schematic == [llength $core_cells]} {
        return "schematic"
    }
    error "$top/netlists holds neither every extracted core cell nor every schematic one"
}

# Check that a file exists and return it
proc plots::need {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    return $path
}

# Read the figures a point's bench printed
proc plots::point_figures {point names} {
    set path [plots::need [file join $point command.log]]
    set channel [open $path r]
    set figures [chip::figures_in [read $channel]]
    close $channel
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path has no $name"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

# Read the supply of a point from the header signoff wrote
proc plots::point_vdd {point} {
    set path [need [file join $point header.spice]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> vdd]} {
        error "$path sets no vdd"
    }
    return [figures::spice_value $vdd]
}

# Turn an AC table into magnitude and phase columns
# Each row holds the frequency, the low-pass gain in dB, its phase in degrees
# and the band-pass gain in dB. The phase is unwrapped from a first point
# taken between -180 and 180 degrees.
proc plots::response {path} {
    lassign [measure::columns [measure::read_table $path] $path {frequency h_re h_im b_re b_im}] \
        frequencies lp_reals lp_imags bp_reals bp_imags
    set degrees [expr {180.0 / acos(-1)}]
    set phases {}
    foreach re $lp_reals im $lp_imags {
        lappend phases [expr {atan2($im, $re) * $degrees}]
    }
    set phases [figures::unwrap $phases]
    set rows {}
    foreach frequency $frequencies phase $phases re $lp_reals im $lp_imags bp_re $bp_reals bp_im $bp_imags {
        set lp [expr {hypot($re, $im)}]
        set bp [expr {hypot($bp_re, $bp_im)}]
        if {$lp == 0.0 || $bp == 0.0} {
            error "$path has a zero gain at $frequency Hz"
        }
        lappend rows [list $frequency [expr {20 * log10($lp)}] $phase [expr {20 * log10($bp)}]]
    }
    return $rows
}

# Decode the code and trim of a transient table at each change
# Rows hold the time in microseconds, the code and the trim. A row is kept
# where either moves, so that a step plot redraws the whole record.
proc plots::code_steps {path threshold} {
    set table [measure::read_table $path]
    set names {time}
    foreach prefix {code trim} {
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend names v($prefix$bit)
        }
    }
    set columns [measure::columns $table $path $names]
    set rows {}
    set previous {}
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        set levels [lmap column $columns {lindex $column $index}]
        set state [list [figures::code [lrange $levels 1 6] $threshold] [figures::code [lrange $levels 7 12] $threshold]]
        if {$state ne $previous || $index == $count - 1} {
            lappend rows [list [expr {[lindex $levels 0] * 1e6}] {*}$state]
            set previous $state
        }
    }
    return $rows
}

# Take the spectrum of the last whole periods of a tone
# Rows hold the frequency in kHz and each bin's amplitude in dB against the
# fundamental, up to the highest harmonic asked for.
proc plots::spectrum {path column frequency periods harmonics {points_per_period 256}} {
    lassign [measure::columns [measure::read_table $path] $path [list time $column]] times values
    set samples [measure::resample spectrum $times $values $frequency $periods [expr {$periods * $points_per_period}]]
    set fundamental [measure::bin $samples $periods]
    if {$fundamental == 0.0} {
        error "$path has no tone at $frequency Hz"
    }
    set rows {}
    for {set cycles 1} {$cycles <= $harmonics * $periods} {incr cycles} {
        set amplitude [expr {max([measure::bin $samples $cycles] / $fundamental, 1e-9)}]
        lappend rows [list [expr {$cycles * $frequency / $periods / 1e3}] [expr {20 * log10($amplitude)}]]
    }
    return $rows
}

# Take the input-referred density in nA per root hertz
proc plots::noise_density {path} {
    lassign [measure::columns [measure::read_table $path] $path {frequency inoise_spectrum}] frequencies densities
    return [lmap frequency $frequencies density $densities {list $frequency [expr {$density * 1e9}]}]
}

# Collect figures of every sample, one row each
proc plots::sample_figures {samples names} {
    set rows {}
    foreach sample $samples {
        lassign $sample number point
        lappend rows [list $number {*}[point_figures $point $names]]
    }
    return $rows
}

# Write rows as plain columns under a header comment
proc plots::write_columns {path header rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# Run one gnuplot script with its variables
proc plots::draw {name variables} {
    variable root
    set script [need [file join $root doc plots $name.gp]]
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (apt-get install gnuplot-nox)"
    }
    set output [file join $root doc plots $name.png]
    set temporary $output.new
    dict set variables output $temporary
    dict append variables caption ", drawn by make plots"
    set settings [join [lmap {key value} $variables {format "%s='%s'" $key [string map {' ''} $value]}] "; "]
    if {[catch {exec gnuplot -e $settings $script 2>@1} message]} {
        file delete $temporary
        error "gnuplot failed on $name.gp: $message"
    }
    if {![file exists $temporary] || [file size $temporary] == 0} {
        file delete $temporary
        error "gnuplot wrote no image for $name"
    }
    file rename -force $temporary $output
    return $output
}

# Draw the responses at the calibrated code over the corners
proc plots::plot_response {run scratch} {
    variable corners
    set bench [bench_folder $run calibrate]
    set folder [dict get $bench folder]
    set wanted {ipd 50u ioffset 0}
    foreach corner $corners {
        set point [find_point $folder $corner $wanted]
        lassign [point_figures $point {code}] code
        set rows [response [need [file join $point ac_code$code.txt]]]
        write_columns [file join $scratch response_$corner.dat] "$corner code $code: frequency, lp dB, lp degrees, bp dB" $rows
        lappend codes $code
    }
    draw response [dict create folder $scratch corners $corners codes $codes \
        caption "[dict get $bench command], ipd=50u, [view [dict get $bench top]]"]
}

# Draw the code and trim against time through the calibration
proc plots::plot_calibration {run scratch} {
    variable transient_corners
    set bench [bench_folder $run calibrate]
    set folder [dict get $bench folder]
    foreach corner $transient_corners {
        set point [find_point $folder $corner {ipd 50u ioffset 0}]
        set threshold [expr {[point_vdd $point] / 2}]
        write_columns [file join $scratch calibration_$corner.dat] "$corner: time us, code, trim" \
            [code_steps [need [file join $point transient.txt]] $threshold]
    }
    draw calibration [dict create folder $scratch corners $transient_corners \
        caption "[dict get $bench command], ipd=50u, [view [dict get $bench top]]"]
}

# Draw the spectrum of the low-pass output behind the THD figure
proc plots::plot_thd {run scratch} {
    set bench [bench_folder $run thd]
    set point [find_point [dict get $bench folder] tt {}]
    lassign [point_figures $point {code thd_db}] code thd
    write_columns [file join $scratch thd_tt.dat] "tt: kHz, dB against the fundamental" \
        [spectrum [need [file join $point thd.txt]] ilp 100e3 5 11]
    draw thd [dict create folder $scratch thd $thd code $code \
        caption "[dict get $bench command], tt, [view [dict get $bench top]]"]
}

# Draw the input-referred noise density
proc plots::plot_noise {run scratch} {
    set bench [bench_folder $run noise]
    set point [find_point [dict get $bench folder] tt {ipd 25u}]
    lassign [point_figures $point {code in_rms_ua}] code rms
    write_columns [file join $scratch noise_tt.dat] "tt: Hz, nA per root Hz" \
        [noise_density [need [file join $point noise.txt]]]
    draw noise [dict create folder $scratch rms $rms code $code \
        caption "[dict get $bench command], tt, ipd=25u, [view [dict get $bench top]]"]
}

# Draw the dark offset of every mismatch sample
proc plots::plot_offset {run scratch} {
    set bench [bench_folder $run offset]
    set samples [sample_points [dict get $bench folder] tt]
    set names {raw_offset_ua trimmed_offset_ua zero_1u_error_ua zero_5u_error_ua}
    write_columns [file join $scratch offset_tt.dat] "sample, [join $names {, }]" [sample_figures $samples $names]
    draw offset [dict create folder $scratch count [llength $samples] \
        caption "[dict get $bench command], tt, [llength $samples] samples, [view [dict get $bench top]]"]
}

# Draw the plots asked for, or all of them
proc plots::main {arguments} {
    variable root
    variable names
    if {[llength $arguments] < 1} {
        puts stderr "plots: usage: plots.tcl RUN_FOLDER ?PLOT ...? (plots: $names)"
        return 2
    }
    set run [lindex $arguments 0]
    set chosen [lrange $arguments 1 end]
    if {$chosen eq ""} {
        set chosen $names
    }
    foreach name $chosen {
        if {$name ni $names} {
            puts stderr "plots: no plot $name (plots: $names)"
            return 2
        }
    }
    if {![file isdirectory $run] && [llength [glob -nocomplain -type d $run.sim.*]] == 0} {
        puts stderr "plots: no run folder $run"
        return 2
    }
    set scratch [file join $root build plots [file tail [regsub {\.sim\.[^/]*$} [file normalize $run] ""]]]
    file mkdir $scratch

    # Draw each plot, going on past a failed one
    set failed {}
    foreach name $chosen {
        puts "plots: drawing $name"
        if {[catch {plot_$name $run $scratch} result]} {
            puts stderr "plots: $name: $result"
            lappend failed $name
        } else {
            puts "plots: wrote $result"
        }
    }
    if {[llength $failed]} {
        puts stderr "plots: [llength $failed] of [llength $chosen] plots failed ([join $failed {, }])"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [plots::main $argv]
}
