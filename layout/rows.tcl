# Unit rows and channel trunks for the follower cells

set made {}
array set unitcell {}
array set trunk {}
array set reach {}

# Round to the 5 nm grid
# Magic has a snap command of its own that the kit's generators call, so
# this helper must not be named snap.
proc on_grid {v} { return [expr {round($v * 200) / 200.0}] }

# Paint a box given in um
proc paint_um {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

# Draw a kit via centred on a point
proc drop_via {kind x y size} {
    set s [expr {$size / 2.0}]
    box values [on_grid [expr {$x - $s}]]um [on_grid [expr {$y - $s}]]um [on_grid [expr {$x + $s}]]um [on_grid [expr {$y + $s}]]um
    sky130::${kind}_draw
}

# Note every point where a net meets its trunk
proc note_reach {net y} {
    global reach
    if {[info exists reach($net)]} {
        lassign $reach($net) lo hi
        set reach($net) [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    } else {
        set reach($net) [list $y $y]
    }
}

# Bring an m2 wire at height y from x to its trunk
# Left-hand blocks stay on m2 into the channel. Right-hand blocks climb to
# m4 at their own edge, so their wires never meet the left ones on m2.
proc wire_out {side net x y} {
    global trunk edge
    set t $trunk($net)
    if {$side eq "left"} {
        paint_um metal2 [expr {min($x, $t) - 0.15}] [expr {$y - 0.15}] [expr {$t + 0.2}] [expr {$y + 0.15}]
        drop_via via2 $t $y 0.28
    } else {
        set s [expr {$edge - 0.8}]
        paint_um metal2 [expr {$s - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        drop_via via2 $s $y 0.28
        drop_via via3 $s $y 0.32
        # widen the stack's m3 to its minimum area
        paint_um metal3 [expr {$s - 0.4}] [expr {$y - 0.165}] [expr {$s + 0.4}] [expr {$y + 0.165}]
        paint_um metal4 [expr {$t - 0.15}] [expr {$y - 0.15}] [expr {$s + 0.15}] [expr {$y + 0.15}]
        drop_via via3 $t $y 0.32
    }
    note_reach $net $y
}

# Make one unit finger, or its dummy with the gate contact below
# A switch is a standard-threshold finger whose ring carries no metal1.
proc unit_cell {type w l kind} {
    global unitcell made top
    set key "$type/$w/$l/$kind"
    if {![info exists unitcell($key)]} {
        if {$kind eq "switch"} {
            set unitcell($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
                w $w l $l nf 1 topc 1 botc 0 glc 0 grc 0]
        } else {
            if {$kind eq "dummy"} {set tc 0; set bc 1} else {set tc 1; set bc 0}
            set unitcell($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8_lvt \
                w $w l $l nf 1 topc $tc botc $bc glc 0 grc 0 viagb 100]
        }
        lappend made $unitcell($key)
        load $top
    }
    return $unitcell($key)
}

# Span of a row of count units of length l beside the channel's edge
# Left rows end at the edge and right rows start there. Returns the row's
# left and right x and its unit pitch.
proc row_span {side l count} {
    global edge
    set pitch [expr {$l + 1.6}]
    if {$side eq "left"} {
        set x0 [expr {$edge - $count * $pitch}]
    } else {
        set x0 $edge
    }
    return [list $x0 [expr {$x0 + $count * $pitch}] $pitch]
}

# Draw a row of unit fingers in one guard ring
# Each unit is a pair of nets {left right}, with its own width as a third
# item where it differs from the row's, or "-" for a dummy. Strips on the
# rail net drop straight to the ring, the others rise to m2 tracks. Narrow
# units stand on the common bottom ring and reach the gate bar by a jumper.
proc draw_row {side type w l y0 units gate rail} {
    if {$type eq "n"} {
        set dy 0.155; set gl 0.005; set ring 0.715; set rlo 0.745; set rhi 0.515
    } else {
        set dy 0.18; set gl 0.025; set ring 0.74; set rlo 0.77; set rhi 0.54
    }
    set h [expr {$w / 2.0}]
    set n [llength $units]
    lassign [row_span $side $l $n] x0 x1 pitch
    set cy [expr {$y0 + $h + $ring}]
    set strip [expr {$l / 2.0 + 0.145}]

    # assign tracks
    set tracks {}
    foreach u $units {
        foreach net [lrange $u 0 1] {
            if {$net ne "-" && $net ne $rail && [lsearch $tracks $net] < 0} {lappend tracks $net}
        }
    }
    array set ytrack {}
    set k 0
    foreach net $tracks {
        set ytrack($net) [expr {$cy + $h - $dy - 0.45 - 0.8 * $k}]
        incr k
    }

    # place units
    set active {}
    array set ends {}
    set yg [expr {$cy + $h + $gl}]
    for {set i 0} {$i < $n} {incr i} {
        set u [lindex $units $i]
        set cx [expr {$x0 + ($i + 0.5) * $pitch}]
        box values 0 0 0 0
        if {$u eq "-"} {
            getcell [unit_cell $type $w $l dummy] child 0 0 parent [on_grid $cx]um [on_grid $cy]um
            paint_um metal1 [expr {$cx - $strip - 0.115}] [expr {$cy - $h - $rlo}] \
                [expr {$cx + $strip + 0.115}] [expr {$cy - $h + $dy + 0.2}]
            continue
        }
        set uw [expr {[llength $u] > 2 ? [lindex $u 2] : $w}]
        set uh [expr {$uw / 2.0}]
        set ucy [expr {$y0 + $uh + $ring}]
        getcell [unit_cell $type $uw $l active] child 0 0 parent [on_grid $cx]um [on_grid $ucy]um
        lappend active $cx
        if {$uw != $w} {
            paint_um metal1 [expr {$cx - $l / 2.0 + 0.02}] [expr {$ucy + $uh + $gl}] \
                [expr {$cx + $l / 2.0 - 0.02}] [expr {$yg + 0.1}]
        }
        foreach net [lrange $u 0 1] xs [list [expr {$cx - $strip}] [expr {$cx + $strip}]] {
            if {$net eq $rail} {
                paint_um metal1 [expr {$xs - 0.115}] [expr {$ucy - $uh - $rhi - 0.02}] \
                    [expr {$xs + 0.115}] [expr {$ucy - $uh - $dy + 0.1}]
            } else {
                set yt $ytrack($net)
                if {$yt > $ucy + $uh - $dy - 0.3 || $yt < $ucy - $uh - $dy + 0.3} {
                    error "track $net misses a $uw um unit"
                }
                drop_via via1 $xs $yt 0.26
                lappend ends($net) $xs
            }
        }
    }

    # join the gates
    set ga [lindex $active 0]
    set gb [lindex $active end]
    paint_um metal1 [expr {$ga - $l / 2.0 + 0.02}] $yg [expr {$gb + $l / 2.0 - 0.02}] [expr {$yg + 0.295}]
    if {$side eq "left"} {set gx $gb} else {set gx $ga}
    drop_via via1 $gx [expr {$yg + 0.165}] 0.26
    wire_out $side $gate $gx [expr {$yg + 0.165}]

    # strap the ring and take it to the rail
    set yr [expr {$y0 + $ring - ($rlo + $rhi) / 2.0}]
    paint_um metal1 $x0 [expr {$y0 + $ring - $rlo}] $x1 [expr {$y0 + $ring - $rhi}]
    if {$side eq "left"} {set rx [expr {$x1 - 0.4}]} else {set rx [expr {$x0 + 0.4}]}
    drop_via via1 $rx $yr 0.26
    wire_out $side $rail $rx $yr

    # take the tracks out
    foreach net $tracks {
        set xs [lsort -real $ends($net)]
        if {$side eq "left"} {set xe [lindex $xs 0]} else {set xe [lindex $xs end]}
        wire_out $side $net $xe $ytrack($net)
    }
    return [list $x0 $x1 [expr {$cy + $h + $ring}]]
}

# Draw a row of small switches, each with a gate of its own
# Each unit is {left right width gate}, the units standing on a common
# bottom ring. The rings carry no metal1, so every strip runs down across
# its ring to an m2 track below the row, and every gate rises to a track
# above it. A contact at the channel end ties the ring to the rail track.
proc draw_switches {side type l y0 units rail} {
    if {$type eq "n"} {
        set dy 0.155; set gl 0.005; set ring 0.715
    } else {
        set dy 0.18; set gl 0.025; set ring 0.74
    }
    set n [llength $units]
    lassign [row_span $side $l $n] x0 x1 pitch
    set strip [expr {$l / 2.0 + 0.145}]

    # assign tracks
    set tracks [list $rail]
    set gates {}
    set widest 0
    foreach u $units {
        lassign $u left right w gate
        foreach net [list $left $right] {
            if {[lsearch $tracks $net] < 0} {lappend tracks $net}
        }
        if {[lsearch $gates $gate] < 0} {lappend gates $gate}
        set widest [expr {max($widest, $w)}]
    }
    set base [expr {$y0 + 0.45 + 0.8 * ([llength $tracks] - 1) + 0.3}]
    array set ytrack {}
    set k 0
    foreach net $tracks {
        set ytrack(strip,$net) [expr {$base - 0.3 - 0.8 * $k}]
        incr k
    }
    set ygate0 [expr {$base + $widest + $dy + $gl + 0.23 + 0.35}]
    set k 0
    foreach net $gates {
        set ytrack(gate,$net) [expr {$ygate0 + 0.8 * $k}]
        incr k
    }

    # place units
    array set ends {}
    set crown [expr {$base + $widest + $dy + $ring}]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $units $i] left right w gate
        set cx [expr {$x0 + ($i + 0.5) * $pitch}]
        set cy [expr {$base + $dy + $w / 2.0}]
        box values 0 0 0 0
        getcell [unit_cell $type $w $l switch] child 0 0 parent [on_grid $cx]um [on_grid $cy]um
        foreach net [list $left $right] xs [list [expr {$cx - $strip}] [expr {$cx + $strip}]] {
            set yt $ytrack(strip,$net)
            paint_um metal1 [expr {$xs - 0.115}] [expr {$yt - 0.13}] [expr {$xs + 0.115}] $base
            drop_via via1 $xs $yt 0.26
            lappend ends(strip,$net) $xs
        }
        set yc [expr {$cy + $w / 2.0 + $gl}]
        set yt $ytrack(gate,$gate)
        paint_um metal1 [expr {$cx - 0.115}] $yc [expr {$cx + 0.115}] [expr {$yt + 0.13}]
        drop_via via1 $cx $yt 0.26
        lappend ends(gate,$gate) $cx
    }

    # tie the ring to the rail
    if {$side eq "left"} {set rx [expr {$x1 - 0.15}]} else {set rx [expr {$x0 + 0.15}]}
    set yr [expr {$base - $ring + $dy + 0.085}]
    set yt $ytrack(strip,$rail)
    drop_via mcon $rx $yr 0.17
    paint_um metal1 [expr {$rx - 0.115}] [expr {min($yr, $yt)}] [expr {$rx + 0.115}] [expr {max($yr, $yt)}]
    drop_via via1 $rx $yt 0.26
    lappend ends(strip,$rail) $rx

    # merge the n-wells of the ragged top
    if {$type eq "p"} {
        paint_um nwell [expr {$x0 - 0.18}] [expr {$base - $ring + $dy - 0.18}] [expr {$x1 + 0.18}] [expr {$crown + 0.18}]
    }

    # take the tracks out
    foreach key [lsort [array names ends]] {
        lassign [split $key ,] kind net
        set xs [lsort -real $ends($key)]
        if {$side eq "left"} {set xe [lindex $xs 0]} else {set xe [lindex $xs end]}
        wire_out $side $net $xe $ytrack($key)
    }
    set ytop [expr {max($crown, $ygate0 + 0.8 * ([llength $gates] - 1) + 0.45)}]
    return [list $x0 $x1 $ytop]
}

# Fold a poly resistor into pieces laid on their sides, in series
# The kit draws each piece upright with its ring strap on the left, which
# the rotation turns to the top edge. An even count of pieces, none longer
# than 28.5 um, puts both ends on the right. Neighbours join at their left
# ends on m2, or at their right ends on m3, where the body wires cross m2.
proc draw_resistor {y a b body {length 57}} {
    global made top edge piece
    set count [expr {2 * int(ceil($length / 57.0))}]
    set l [on_grid [expr {double($length) / $count}]]
    if {![info exists piece($l)]} {
        set piece($l) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $l nx 1 viagl 100]
        lappend made $piece($l)
        load $top
    }
    set end [expr {$l / 2.0 + 1.0}]
    set cx [expr {$edge - 1.75 - $end}]
    set tie [expr {$cx + max($end - 5.25, 0.0)}]
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set cy [expr {$y + 2.0 + 2.2 * $i}]
        lappend ys $cy
        box values 0 0 0 0
        getcell $piece($l) 90 child 0 0 parent [on_grid $cx]um [on_grid $cy]um
        drop_via via1 [expr {$cx + $end}] $cy 0.26
        drop_via via1 [expr {$cx - $end}] $cy 0.26
        drop_via via1 $tie [expr {$cy + 0.74}] 0.26
        wire_out left $body $tie [expr {$cy + 0.74}]
    }
    wire_out left $a [expr {$cx + $end}] [lindex $ys 0]
    wire_out left $b [expr {$cx + $end}] [lindex $ys end]

    # join the pieces
    for {set i 0} {$i < $count - 1} {incr i} {
        set y0 [lindex $ys $i]
        set y1 [lindex $ys [expr {$i + 1}]]
        if {$i % 2 == 0} {
            paint_um metal2 [expr {$cx - $end - 0.15}] $y0 [expr {$cx - $end + 0.15}] $y1
        } else {
            set x [expr {$cx + $end}]
            drop_via via2 $x $y0 0.28
            drop_via via2 $x $y1 0.28
            paint_um metal3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
        }
    }
    return [expr {[lindex $ys end] + 1.1}]
}

# Draw rows of body-tied NMOS in one deep n-well above height y
# Each row is {type w l units gate rail}. N-well strips split the p-well
# between rows and must reach the ring at both ends, or the sources of
# neighbouring rows stay joined through the p-well. Returns the well's top.
proc draw_isolated_rows {y rows} {
    global edge
    set dbot [expr {$y + 2.5}]
    set y [expr {$dbot + 1.51}]
    set xmin $edge
    set strips {}
    foreach spec $rows {
        lassign $spec type w l units gate rail
        lassign [draw_row left $type $w $l $y $units $gate $rail] a b y
        set xmin [expr {min($xmin, $a)}]
        lappend strips [expr {$y + 0.48}]
        set y [expr {$y + 2.16}]
    }
    set strips [lrange $strips 0 end-1]
    set dtop [expr {$y - 2.16 + 1.51}]
    set dleft [expr {$xmin - 1.51}]
    set dright [expr {$edge + 1.51}]
    box values [on_grid $dleft]um [on_grid $dbot]um [on_grid $dright]um [on_grid $dtop]um
    sky130::deep_nwell_draw
    foreach ys $strips {
        paint_um nwell $dleft $ys $dright [expr {$ys + 1.2}]
    }

    # tie the deep n-well ring to vdd
    set ytap [expr {[lindex $strips 0] + 0.6}]
    drop_via mcon $dright $ytap 0.17
    drop_via via1 $dright $ytap 0.26
    wire_out left vdd $dright $ytap
    return $dtop
}

# Place one vertical m3 trunk for each net right of the channel's edge
# NMOS blocks stand left of the channel and PMOS blocks right of it. Returns
# the x where the PMOS blocks start.
proc place_trunks {nets channel} {
    global trunk
    set k 0
    foreach net $nets {
        set trunk($net) [expr {$channel + 1.0 + 0.8 * $k}]
        incr k
    }
    return [expr {$channel + 1.0 + 0.8 * $k + 1.4}]
}

# Paint the trunks, label the ports and write the cell
# Each port is labelled on a patch at the foot of its trunk.
proc finish_cell {nets ports} {
    global trunk reach made top
    foreach net $nets {
        lassign $reach($net) lo hi
        paint_um metal3 [expr {$trunk($net) - 0.21}] [expr {$lo - 0.25}] [expr {$trunk($net) + 0.21}] [expr {$hi + 0.25}]
    }
    foreach net $ports {
        lassign $reach($net) lo hi
        set t $trunk($net)
        paint_um metal3 [expr {$t - 0.21}] [expr {$lo - 0.25}] [expr {$t + 0.21}] [expr {$lo + 0.25}]
        label $net c metal3
        port make
    }
    select clear
    eval writeall force $top $made
    gds write $top.gds
}
