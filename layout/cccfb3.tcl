# cccfb3 layout

set top cccfb3
load $top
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
proc unit_cell {type w l kind} {
    global unitcell made top
    set key "$type/$w/$l/$kind"
    if {![info exists unitcell($key)]} {
        if {$kind eq "dummy"} {set tc 0; set bc 1} else {set tc 1; set bc 0}
        set unitcell($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8_lvt \
            w $w l $l nf 1 topc $tc botc $bc glc 0 grc 0 viagb 100]
        lappend made $unitcell($key)
        load $top
    }
    return $unitcell($key)
}

# Draw a row of unit fingers in one guard ring
# Each unit is a pair of nets {left right}, with its own width as a third
# item where it differs from the row's, or "-" for a dummy. Strips on the
# rail net drop straight to the ring, the others rise to m2 tracks. Narrow
# units stand on the common bottom ring and reach the gate bar by a jumper.
proc draw_row {side type w l y0 units gate rail} {
    global edge
    if {$type eq "n"} {
        set dy 0.155; set gl 0.005; set ring 0.715; set rlo 0.745; set rhi 0.515
    } else {
        set dy 0.18; set gl 0.025; set ring 0.74; set rlo 0.77; set rhi 0.54
    }
    set h [expr {$w / 2.0}]
    set pitch [expr {$l + 1.6}]
    set n [llength $units]
    if {$side eq "left"} {
        set x0 [expr {$edge - $n * $pitch}]
    } else {
        set x0 $edge
    }
    set x1 [expr {$x0 + $n * $pitch}]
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

# Fold a poly resistor into two series halves laid on their sides
# The kit draws each half upright with its ring strap on the left, which the
# rotation turns to the top edge. The halves join at their left ends.
proc draw_resistor {y a b body} {
    global made top edge half
    if {![info exists half]} {
        set half [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 28.5 nx 1 viagl 100]
        lappend made $half
        load $top
    }
    set cx [expr {$edge - 17.0}]
    set end 15.25
    set ya [expr {$y + 2.0}]
    set yb [expr {$y + 4.2}]
    foreach net [list $a $b] cy [list $ya $yb] {
        box values 0 0 0 0
        getcell $half 90 child 0 0 parent [on_grid $cx]um [on_grid $cy]um
        drop_via via1 [expr {$cx + $end}] $cy 0.26
        wire_out left $net [expr {$cx + $end}] $cy
        drop_via via1 [expr {$cx - $end}] $cy 0.26
        drop_via via1 [expr {$cx + 10}] [expr {$cy + 0.74}] 0.26
        wire_out left $body [expr {$cx + 10}] [expr {$cy + 0.74}]
    }
    paint_um metal2 [expr {$cx - $end - 0.15}] $ya [expr {$cx - $end + 0.15}] $yb
    return [expr {$yb + 1.1}]
}

# Order the trunks of the channel
# NMOS blocks stand left of a channel of vertical m3 trunks, one for each
# net, and PMOS blocks right of it.
set nets {vss vdd ib nb vcp pb p1 n1 y x dn dp cd c2 c1 e1 t1 t2 zp ad a1 a2 e2 ibw wn1 wpb wp1 node w}
set channel 37.5
set k 0
foreach net $nets {
    set trunk($net) [expr {$channel + 1.0 + 0.8 * $k}]
    incr k
}
set right [expr {$channel + 1.0 + 0.8 * $k + 1.4}]

# Draw the bias resistors
set edge [expr {$channel - 0.5}]
set y 0.0
set y [draw_resistor $y ib nb vss]
set y [draw_resistor [expr {$y + 0.5}] pb vcp vss]

# Draw the NMOS mirrors and cascodes on the substrate
# Diodes and copies interleave in common-centroid order with a dummy at
# each end, and each cascode row stands beside its mirrors.
set y [expr {$y + 1.5}]
lassign [draw_row left n 5 1 $y {- {vss nb} {vss n1} {vss vcp} {vcp vss} {n1 vss} {nb vss} -} nb vss] a b y
lassign [draw_row left n 5 1 [expr {$y + 0.5}] {- {vss cd} {vss c2} {c2 vss} {cd vss} -} dp vss] a b y
lassign [draw_row left n 5 1 [expr {$y + 0.5}] {- {vss c1} {vss e1} {e1 vss} {c1 vss} -} t1 vss] a b y
lassign [draw_row left n 10 2 [expr {$y + 0.5}] \
    {- {cd dp} {c1 t1} {e1 zp} {c2 t2} {t2 c2} {zp e1} {t1 c1} {dp cd} -} ib vss] a b y
lassign [draw_row left n 10 1 [expr {$y + 0.5}] {- {vss ibw} {vss wn1} {vss wpb} {wpb vss} {wn1 vss} {ibw vss} -} ibw vss] a b y

# Draw the body-tied NMOS in one deep n-well
set edge [expr {$channel - 2.5}]
set dbot [expr {$y + 2.5}]
set y [expr {$dbot + 1.51}]
set xmin $edge
set strips {}
foreach spec {
    {n 5 1 {{n1 vdd} {vdd n1} {n1 vdd} {vdd n1}} y n1}
    {n 7.75 1 {- {x dn} {dn x} {x dn} {dn x} -} p1 x}
    {n 5 0.5 {{wn1 vdd} {vdd wn1}} node wn1}
    {n 10 0.5 {{w vdd} {vdd w} {w vdd} {vdd w}} wp1 w}
} {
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

# split the p-well between rows
# Each n-well strip must reach the ring at both ends, or the sources of
# neighbouring rows stay joined through the p-well.
foreach ys $strips {
    paint_um nwell $dleft $ys $dright [expr {$ys + 1.2}]
}

# tie the deep n-well ring to vdd
set ytap [expr {[lindex $strips 0] + 0.6}]
drop_via mcon $dright $ytap 0.17
drop_via via1 $dright $ytap 0.26
wire_out left vdd $dright $ytap

# Draw the PMOS mirrors and cascodes on vdd
# Rows stand 0.3 um apart so that their n-wells merge.
set edge $right
set y 0.0
lassign [draw_row right p 10 1 $y {- {vdd pb} {vdd p1} {p1 vdd} {pb vdd} -} pb vdd] a b y
lassign [draw_row right p 10 1 [expr {$y + 0.3}] {- {vdd ad} {vdd a1} {a1 vdd} {ad vdd} -} dn vdd] a b y
lassign [draw_row right p 10 1 [expr {$y + 0.3}] {- {vdd a2} {vdd e2} {e2 vdd} {a2 vdd} -} t2 vdd] a b y
lassign [draw_row right p 20 2 [expr {$y + 0.3}] \
    {- {ad dn} {a1 t1} {a2 t2} {e2 zp} {zp e2} {t2 a2} {t1 a1} {dn ad} -} vcp vdd] a b y
lassign [draw_row right p 10 1 [expr {$y + 0.3}] \
    {- {vdd wpb} {vdd wp1} {wp1 vdd} {wpb vdd} {vdd wpb} {vdd wp1} {wp1 vdd} {wpb vdd} -} wpb vdd] a b y

# Draw the PMOS with the body on the source, each in its own n-well
foreach spec {
    {p 10 1 {{p1 vss} {vss p1} {p1 vss} {vss p1}} y p1}
    {p 7.75 1 {- {x dp} {dp x} {x dp} {dp x} {x dp} {dp x} {x dp} {dp x} -} n1 x}
    {p 5 0.5 {{wp1 vss} {vss wp1}} node wp1}
    {p 10 0.5 {{w vss} {vss w} {w vss} {vss w} {w vss} {vss w} {w vss} {vss w}} wn1 w}
} {
    lassign $spec type w l units gate rail
    lassign [draw_row right $type $w $l [expr {$y + 2.0}] $units $gate $rail] a b y
}

# Paint the trunks
foreach net $nets {
    lassign $reach($net) lo hi
    paint_um metal3 [expr {$trunk($net) - 0.21}] [expr {$lo - 0.25}] [expr {$trunk($net) + 0.21}] [expr {$hi + 0.25}]
}

# Label the ports on a patch at the foot of each trunk
foreach net {y x zp node w ib ibw vdd vss} {
    lassign $reach($net) lo hi
    set t $trunk($net)
    paint_um metal3 [expr {$t - 0.21}] [expr {$lo - 0.25}] [expr {$t + 0.21}] [expr {$lo + 0.25}]
    label $net c metal3
    port make
}

# Save the cells and write GDS
select clear
eval writeall force $top $made
gds write $top.gds
quit -noprompt
