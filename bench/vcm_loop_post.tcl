#!/usr/bin/env tclsh
# Phase margin of the vcmgen loops

source [file join [file dirname [file normalize [info script]]] lib figures.tcl]

# Find the tables the deck wrote
if {[llength $argv] == 2} {
    set paths $argv
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set paths [list [file join $env(SIGNOFF_DIR) vcm_loop_p.txt] [file join $env(SIGNOFF_DIR) vcm_loop_n.txt]]
} else {
    puts stderr "vcm_loop_post: SIGNOFF_DIR is not set and no tables were given"
    exit 1
}

# Take the lesser margin of the two loops
set least {}
foreach path $paths name {p n} {
    if {[catch {
        set table [measure::read_table $path]
        set scale [lindex [dict keys $table] 0]
        set columns {}
        foreach suffix {vx_re vx_im vy_re vy_im iy_re iy_im} {
            set found [lsearch -inline -glob [dict keys $table] *$suffix]
            if {$found eq ""} {
                error "$path has no column $suffix"
            }
            lappend columns [dict get $table $found]
        }
        lassign $columns vx_re vx_im vy_re vy_im iy_re iy_im
        set vxs {}
        set vys {}
        set iys {}
        foreach a $vx_re b $vx_im c $vy_re d $vy_im e $iy_re f $iy_im {
            lappend vxs [list $a $b]
            lappend vys [list $c $d]
            lappend iys [list $e $f]
        }
        lassign [figures::phase_margin [dict get $table $scale] [figures::loop_gain $vxs $vys $iys]] \
            margin crossover
    } message]} {
        puts stderr "vcm_loop_post: $message"
        exit 1
    }
    puts [format "phase_margin_%s_deg = %.2f" $name $margin]
    puts [format "crossover_%s_mhz = %.3f" $name [expr {$crossover / 1e6}]]
    if {$least eq {} || $margin < $least} {
        set least $margin
    }
}
puts [format "phase_margin_deg = %.2f" $least]
