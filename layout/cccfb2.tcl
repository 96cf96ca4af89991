# cccfb2 layout

set top cccfb2
load $top
set made {}
array set cache {}

# Paint in um
proc box_um {x1 y1 x2 y2} { box values ${x1}um ${y1}um ${x2}um ${y2}um }
proc paint_um {layer x1 y1 x2 y2} { box_um $x1 $y1 $x2 $y2; paint $layer }
proc vertical_m1 {x y1 y2} {
    paint_um m1 [expr {$x-0.115}] [expr {min($y1,$y2)}] [expr {$x+0.115}] [expr {max($y1,$y2)}]
}
proc vertical_m3 {x y1 y2} {
    paint_um m3 [expr {$x-0.2}] [expr {min($y1,$y2)-0.2}] [expr {$x+0.2}] [expr {max($y1,$y2)+0.2}]
}
proc horizontal_m4 {y x1 x2} {
    paint_um m4 [expr {min($x1,$x2)-0.2}] [expr {$y-0.2}] [expr {max($x1,$x2)+0.2}] [expr {$y+0.2}]
}

# Draw vias with their metal enclosures
# The metal1 pad of via1 runs along a strip ("vertical") or along a gate bar.
proc via1 {x y {pad vertical}} {
    paint_um via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    if {$pad eq "vertical"} {
        paint_um m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    } else {
        paint_um m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    }
    paint_um m2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
}
proc via2 {x y} {
    paint_um via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    paint_um m2 [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
    paint_um m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc via3 {x y} {
    paint_um via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    paint_um m3 [expr {$x-0.21}] [expr {$y-0.16}] [expr {$x+0.21}] [expr {$y+0.16}]
    paint_um m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# Place a generated device with its origin at x y
proc place {type x y args} {
    global top made cache
    set key "$type $args"
    if {![info exists cache($key)]} {
        set cache($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
        lappend made $cache($key)
    }
    load $top
    box values 0 0 0 0
    getcell $cache($key) child 0 0 parent ${x}um ${y}um
    select clear
    return $cache($key)
}

# Read one layer's extent in a generated cell
proc layer_bbox {cell layer} {
    global top
    load $cell
    select top cell
    box values -1000um -1000um 1000um 1000um
    select area $layer
    set extent [lmap value [select bbox] {expr {$value*0.005}}]
    select clear
    load $top
    return $extent
}

# Draw a tap strip with metal1 on top
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "n"} { set diff nsd; set contact nsc } else { set diff psd; set contact psc }
    paint_um $diff [expr {$x1-0.12}] [expr {$y-0.205}] [expr {$x2+0.12}] [expr {$y+0.205}]
    paint_um $contact [expr {$x1+0.1}] [expr {$y-0.085}] [expr {$x2-0.1}] [expr {$y+0.085}]
    paint_um li $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]
    paint_um mcon [expr {$x1+0.1}] [expr {$y-0.085}] [expr {$x2-0.1}] [expr {$y+0.085}]
    paint_um m1 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
}

# Keep the tracks
# Each row carries horizontal metal2 tracks over its diffusion, one level a
# net. level(row,net) is the track's y and span(row,net) the x of every via
# on it. Metal3 columns join the rows, metal4 joins the two channels.
array set level {}
array set span {}
proc levels {row y0 pitch nets} {
    global level
    set y $y0
    foreach net $nets {
        set level($row,$net) $y
        set y [expr {$y + $pitch}]
    }
}
proc hook {row net x} {
    global level span
    via1 $x $level($row,$net)
    lappend span($row,$net) $x
}
proc land {row net x} {
    global level span
    via2 $x $level($row,$net)
    lappend span($row,$net) $x
    return $level($row,$net)
}
proc column {net x rows {extra {}}} {
    set ys $extra
    foreach row $rows { lappend ys [land $row $net $x] }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    # keep a one-point column above the metal3 minimum area
    if {$y2 - $y1 < 0.4} { set y1 [expr {$y1-0.3}]; set y2 [expr {$y2+0.3}] }
    vertical_m3 $x $y1 $y2
}
proc stub {row net x y} {
    via1 $x $y horizontal
    via2 $x $y
    vertical_m3 $x $y [land $row $net $x]
}
proc tracks {} {
    global level span
    foreach key [array names span] {
        set x1 [expr {[tcl::mathfunc::min {*}$span($key)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$span($key)] + 0.2}]
        set y $level($key)
        paint_um m2 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
    }
}

# Find the gate contact from the diffusion centre
proc gate_y {kind w side} {
    if {$kind eq "n"} { set near 0.16; set far 0.39 } else { set near 0.205; set far 0.435 }
    if {$side eq "top"} {
        return [list [expr {$w/2.0+$near}] [expr {$w/2.0+$far}]]
    }
    return [list [expr {-$w/2.0-$far}] [expr {-$w/2.0-$near}]]
}
proc origin_offset {kind side} {
    set offset [expr {$kind eq "n" ? 0.155 : 0.18}]
    return [expr {$side eq "top" ? $offset : -$offset}]
}

# Place one unit finger, centred on its diffusion
proc unit {type kind w l xc yd side} {
    set topc [expr {$side eq "top"}]
    place $type $xc [expr {$yd + [origin_offset $kind $side]}] \
        w $w l $l nf 1 guard 0 topc $topc botc [expr {!$topc}]
    set dx [expr {$l/2.0 + 0.145}]
    return [list [expr {$xc-$dx}] [expr {$xc+$dx}]]
}

# Join gate contacts from x1 to x2 with a metal1 bar
proc gate_bar {kind w l yd side x1 x2} {
    lassign [gate_y $kind $w $side] ylow yhigh
    set half [expr {$l/2.0 - 0.02}]
    paint_um m1 [expr {$x1-$half}] [expr {$yd+$ylow}] [expr {$x2+$half}] [expr {$yd+$yhigh}]
    return [expr {$yd + ($ylow+$yhigh)/2.0}]
}

# Place a matched row of units
# Each entry is source, drain, gate and contact side. A dummy has every
# terminal on the rail, its gate strapped to the rail in metal1.
proc matched_row {row type kind w l x0 pitch yd pattern rail yrail} {
    set xs {}
    foreach entry $pattern {
        lassign $entry source drain gate side
        set xc [expr {$x0 + [llength $xs]*$pitch}]
        lassign [unit $type $kind $w $l $xc $yd $side] xsource xdrain
        hook $row $source $xsource
        hook $row $drain $xdrain
        if {$gate eq $rail} {
            lassign [gate_y $kind $w $side] ylow yhigh
            set ygate [expr {$side eq "top" ? $yd+$ylow : $yd+$yhigh}]
            paint_um m1 [expr {$xc-0.3}] [expr {min($ygate,$yrail)}] [expr {$xc+0.3}] [expr {max($ygate,$yrail)}]
        }
        lappend xs $xc
    }
    return $xs
}

# Tie a row's source track to its rail
proc rail_ties {row net yrail xs} {
    foreach x $xs {
        via1 $x $yrail horizontal
        via2 $x $yrail
        vertical_m3 $x $yrail [land $row $net $x]
    }
}

# Place a small switch
# Its strips run away from the gate contact in metal1 up to their tracks.
proc small_switch {row type kind w x yd source drain gate} {
    global level
    set side [expr {$kind eq "p" ? "bot" : "top"}]
    lassign [unit $type $kind $w 0.15 $x $yd $side] xsource xdrain
    lassign [gate_y $kind $w $side] ylow yhigh
    set edge [expr {$kind eq "p" ? $yd + $w/2.0 : $yd - $w/2.0}]
    foreach strip [list $xsource $xdrain] net [list $source $drain] {
        vertical_m1 $strip $edge $level($row,$net)
        hook $row $net $strip
    }
    stub $row $gate $x [expr {$yd + ($ylow+$yhigh)/2.0}]
}

# Place a body-tied device in its guard ring
# strips lists the net of each source or drain strip. The ring is the body,
# and its left metal1 side joins the first strip's track. An end finger
# between two equal strips is a dummy, its gate strapped to its outer strip.
proc body_tied {row type kind w l xc yo strips gate} {
    set nf [expr {[llength $strips] - 1}]
    set cell [place $type $xc $yo w $w l $l nf $nf guard 1 topc 1 botc 0 viagl 100]
    set step [expr {$l + 0.29}]
    set xs {}
    foreach net $strips {
        set x [expr {$xc + ([llength $xs] - $nf/2.0)*$step}]
        hook $row $net $x
        lappend xs $x
    }
    set half [expr {$nf*$step/2.0 + 0.145}]
    hook $row [lindex $strips 0] [expr {$xc - $half - 0.425}]

    set yd [expr {$yo - [origin_offset $kind top]}]
    lassign [gate_y $kind $w top] ylow yhigh
    set contact [expr {$l/2.0 - 0.02}]
    set first 0
    set last [expr {$nf - 1}]
    if {[lindex $strips 0] eq [lindex $strips 1]} {
        incr first
        set x [lindex $xs 0]
        vertical_m1 $x [expr {$yd + $w/2.0 - 0.2}] [expr {$yd + $yhigh}]
        paint_um m1 [expr {$x-0.115}] [expr {$yd+$ylow}] [expr {$x+$step/2.0+$contact}] [expr {$yd+$yhigh}]
    }
    if {[lindex $strips end] eq [lindex $strips end-1]} {
        incr last -1
        set x [lindex $xs end]
        vertical_m1 $x [expr {$yd + $w/2.0 - 0.2}] [expr {$yd + $yhigh}]
        paint_um m1 [expr {$x-$step/2.0-$contact}] [expr {$yd+$ylow}] [expr {$x+0.115}] [expr {$yd+$yhigh}]
    }
    set x1 [expr {[lindex $xs $first] + $step/2.0}]
    set x2 [expr {[lindex $xs $last] + $step/2.0}]
    stub $row $gate $x1 [gate_bar $kind $w $l $yd top $x1 $x2]
    return $cell
}

# Set the floorplan
# The mirror block stands on the left (PMOS rows at the top, NMOS rows at the
# bottom) with its channel of metal3 columns on its right. The bias rows and
# the body-tied devices stand right of it with a second channel, over the
# bias resistors.

set yvss 1.0
set ynmirror 5.4
set yptap 9.05
set yncascode 19.8
set yptap2 30.85
set yntap 31.9
set ypcascode 43.0
set yntap2 53.75
set ypmirror 60.0
set yvdd 66.8

set pitch 2.2
set xmirror 2.0
set xturn [expr {$xmirror + 11*$pitch}]
set xchannel 50.8
set xright 66.0
set xchannel2 107.6

set pdummy {vdd vdd vdd top}
set ndummy {vss vss vss bot}

# Draw the PMOS mirror of MN2 and its copies, gate dn
# Units: A XMPA1, N XMPN1, C XMPC1, D XMPD. The ilp copy (C) stands beside
# the diode.

levels pmirror [expr {$ypmirror-4.0}] 1.0 {t2 dn vdd local1 local2 local3 local4}
foreach {local net} {local1 a5 local2 a6 local3 ad local4 a1 local1 a2 local2 e2} {
    set level(pmirror,$net) $level(pmirror,$local)
}

set pattern [list $pdummy \
    {vdd a5 dn bot} {vdd a6 dn bot} {vdd a1 dn bot} {vdd ad dn bot} \
    {vdd ad dn bot} {vdd a1 dn bot} {vdd a6 dn bot} {vdd a5 dn bot} $pdummy]
set xs [matched_row pmirror pfet_01v8_lvt p 10 1 $xmirror $pitch $ypmirror $pattern vdd $yvdd]
set ybar [gate_bar p 10 1 $ypmirror bot [lindex $xs 1] [lindex $xs 8]]
stub pmirror dn [lindex $xs 2] $ybar
stub pmirror dn [lindex $xs 7] $ybar

# Draw the PMOS turnaround XMPT2 (T) and its copy XMPZ (Z), gate t2
set pattern [list $pdummy {vdd a2 t2 bot} {vdd e2 t2 bot} {vdd e2 t2 bot} {vdd a2 t2 bot} $pdummy]
set xs [matched_row pmirror pfet_01v8_lvt p 10 1 $xturn $pitch $ypmirror $pattern vdd $yvdd]
set ybar [gate_bar p 10 1 $ypmirror bot [lindex $xs 1] [lindex $xs 4]]
stub pmirror t2 [lindex $xs 1] $ybar

rail_ties pmirror vdd $yvdd {9.0 14.0 29.0 33.8}

# Draw the PMOS cascodes, gate vcp, each below its units
# The cascodes stand where their source columns clear the mirror's gate stubs
# and rail ties.

levels pcascode [expr {$ypcascode-7.0}] 1.1 {vcp cal calb vdd zn r6 zr zp zo t2 t1 zm dn local}
set xs {}
foreach {source drain xc} {a5 zm 3.8 a6 r6 9.2 ad dn 14.6 a1 t1 20.0 a2 t2 29.0 e2 zo 34.4} {
    lappend xs $xc
    place pfet_01v8_lvt $xc [expr {$ypcascode - 0.18}] w 20 l 2 nf 2 guard 0 topc 0 botc 1
    set level(pcascode,$source) $level(pcascode,local)
    hook pcascode $source [expr {$xc-2.29}]
    hook pcascode $source [expr {$xc+2.29}]
    hook pcascode $drain $xc
    column $source [expr {$xc+1.2}] {pcascode pmirror}
}
set ybar [gate_bar p 20 2 $ypcascode bot [expr {[lindex $xs 0]-1.145}] [expr {[lindex $xs end]+1.145}]]
stub pcascode vcp [expr {[lindex $xs 0]-1.145}] $ybar
stub pcascode vcp [expr {[lindex $xs end]-1.145}] $ybar

# Draw the PMOS switches and the inverter's PMOS
set yswitch [expr {$ypcascode - 8.6}]
small_switch pcascode pfet_01v8 p 2 40.4 $yswitch r6 zn calb
small_switch pcascode pfet_01v8 p 2 42.8 $yswitch zo zp cal
small_switch pcascode pfet_01v8 p 2 45.2 $yswitch zo zr calb
small_switch pcascode pfet_01v8 p 1 47.6 [expr {$yswitch-0.5}] vdd calb cal

# Draw the NMOS cascodes, gate ib, each above its units
# The cascodes stand where their source columns clear the mirror's gate stubs
# and rail ties.

levels nmirror [expr {$ynmirror-2.0}] 0.5 {vss local1 local2 local3 local4 dp t1}
foreach {local net} {local1 c5 local2 c7 local3 cd local4 c2 local1 c1 local2 e1} {
    set level(nmirror,$net) $level(nmirror,$local)
}
levels ncascode [expr {$yncascode-9.5}] 1.1 {local dp zm t2 t1 zo zp zr r7 zn vss calb cal ib}
set xs {}
foreach {source drain xc} {c5 zm 4.9 c7 r7 9.3 cd dp 13.7 c2 t2 18.1 c1 t1 29.5 e1 zo 33.9} {
    lappend xs $xc
    place nfet_01v8_lvt $xc [expr {$yncascode + 0.155}] w 20 l 2 nf 1 guard 0 topc 1 botc 0
    set level(ncascode,$source) $level(ncascode,local)
    hook ncascode $source [expr {$xc-1.145}]
    hook ncascode $drain [expr {$xc+1.145}]
    column $source [expr {$xc-1.8}] {ncascode nmirror}
}
set ybar [gate_bar n 20 2 $yncascode top [lindex $xs 0] [lindex $xs end]]
stub ncascode ib [lindex $xs 0] $ybar
stub ncascode ib [lindex $xs end] $ybar

# Draw the NMOS switches and the inverter's NMOS
set yswitch [expr {$yncascode + 8.6}]
small_switch ncascode nfet_01v8 n 1 40.4 $yswitch r7 zn cal
small_switch ncascode nfet_01v8 n 2 42.8 $yswitch zo zp calb
small_switch ncascode nfet_01v8 n 2 45.2 $yswitch zo zr cal
small_switch ncascode nfet_01v8 n 0.5 47.6 [expr {$yswitch+0.25}] vss calb cal

# Draw the NMOS mirror of MP2 and its copies, gate dp
# Units: A XMNA1, N XMNN1, C XMNC2, D XMND, in the PMOS order.

set pattern [list $ndummy \
    {vss c5 dp top} {vss c7 dp top} {vss c2 dp top} {vss cd dp top} \
    {vss cd dp top} {vss c2 dp top} {vss c7 dp top} {vss c5 dp top} $ndummy]
set xs [matched_row nmirror nfet_01v8_lvt n 5 1 $xmirror $pitch $ynmirror $pattern vss $yvss]
set ybar [gate_bar n 5 1 $ynmirror top [lindex $xs 1] [lindex $xs 8]]
stub nmirror dp [lindex $xs 2] $ybar
stub nmirror dp [lindex $xs 7] $ybar

# Draw the NMOS turnaround XMNT1 (T) and its copy XMNZ (Z), gate t1
set pattern [list $ndummy {vss c1 t1 top} {vss e1 t1 top} {vss e1 t1 top} {vss c1 t1 top} $ndummy]
set xs [matched_row nmirror nfet_01v8_lvt n 5 1 $xturn $pitch $ynmirror $pattern vss $yvss]
stub nmirror t1 [lindex $xs 4] [gate_bar n 5 1 $ynmirror top [lindex $xs 1] [lindex $xs 4]]

rail_ties nmirror vss $yvss {9.0 14.0 29.0 33.8}

# Draw the first channel

set k 0
foreach {net rows} {
    dn {pmirror pcascode} zm {pcascode ncascode} t1 {pcascode ncascode nmirror}
    t2 {pmirror pcascode ncascode} zo {pcascode ncascode} zp {pcascode ncascode}
    zr {pcascode ncascode} zn {pcascode ncascode} cal {pcascode ncascode}
    calb {pcascode ncascode} vcp {pcascode} ib {ncascode} dp {ncascode nmirror}
} {
    set column1($net) [expr {$xchannel + $k*0.8}]
    column $net $column1($net) $rows
    incr k
}
set column1(vdd) [expr {$xchannel + $k*0.8}]
set column1(vss) [expr {$xchannel + ($k+1)*0.8}]
column vdd $column1(vdd) {pcascode} [list $yvdd $yntap $yntap2]
column vss $column1(vss) {ncascode} [list $yvss $yptap $yptap2]
foreach {net y} [list vdd $yvdd vdd $yntap vdd $yntap2 vss $yvss vss $yptap vss $yptap2] {
    via1 $column1($net) $y horizontal
    via2 $column1($net) $y
}

# Draw the PMOS bias diodes and follower sources, gates pb and wpb
# XMBP and XMSP side by side, then XMWBP (B) and XMWSP (S) in common centroid.

set ypbias $ypmirror
levels pbias [expr {$ypbias-4.0}] 1.0 {vdd pb p1 wpb wp1}
set pattern [list $pdummy {vdd pb pb bot} {vdd p1 pb bot}]
set xs [matched_row pbias pfet_01v8_lvt p 10 1 $xright $pitch $ypbias $pattern vdd $yvdd]
stub pbias pb [lindex $xs 1] [gate_bar p 10 1 $ypbias bot [lindex $xs 1] [lindex $xs 2]]
set ties [list [expr {[lindex $xs 1]+1.1}]]

set pattern {}
foreach unit {b s s b b s s b} {
    lappend pattern [dict get {b {vdd wpb wpb bot} s {vdd wp1 wpb bot}} $unit]
}
lappend pattern $pdummy
set xs [matched_row pbias pfet_01v8_lvt p 10 1 [expr {$xright + 4*$pitch}] $pitch $ypbias $pattern vdd $yvdd]
stub pbias wpb [lindex $xs 0] [gate_bar p 10 1 $ypbias bot [lindex $xs 0] [lindex $xs 7]]
lappend ties [expr {[lindex $xs 2]+1.1}] [expr {[lindex $xs 6]+1.1}]
rail_ties pbias vdd $yvdd $ties

# Draw the body-tied PMOS, each in its own n-well
# XMP1 (body p1), XMP2 (body x, dummy finger at each end), XMWP1 (body wp1),
# XMWP2 (body w).

set ypbody 43.7
levels pbody [expr {$ypbody-4.7}] 1.0 {vss p1 x dp wp1 w y n1 node wn1}
body_tied pbody pfet_01v8_lvt p 10 1 68.5 $ypbody {p1 vss p1} y
body_tied pbody pfet_01v8_lvt p 15.5 1 77.0 $ypbody {x x dp x dp x x} n1
body_tied pbody pfet_01v8_lvt p 10 0.5 84.6 $ypbody {wp1 vss} node
body_tied pbody pfet_01v8_lvt p 10 0.5 91.5 $ypbody {w vss w vss w vss w vss w} wn1

# Draw the body-tied lvt NMOS in one deep n-well
# XMN1 (body n1), XMN2 (body x, dummy finger at each end), XMWN1 (body wn1),
# XMWN2 (body w). N-well fills the rest of the deep n-well to keep the four
# p-wells apart, as one shared p-well would short their sources.

set ynbody 20.3
levels nbody [expr {$ynbody-4.7}] 1.0 {vdd n1 x dn wn1 w y p1 node wp1}
set deep {67.0 10.15 91.5 30.45}
box_um {*}$deep
sky130::deep_nwell_draw
paint_um nwell {*}$deep

set islands {}
foreach {w l xc strips gate} {
    10 1 70.0 {n1 vdd} y
    15.5 1 76.3 {x x dn x x} p1
    10 0.5 82.4 {wn1 vdd} node
    10 0.5 87.5 {w vdd w vdd w} wp1
} {
    set cell [body_tied nbody nfet_01v8_lvt n $w $l $xc $ynbody $strips $gate]
    lassign [layer_bbox $cell pwell] px1 py1 px2 py2
    lappend islands [list [expr {$xc+$px1}] [expr {$ynbody+$py1}] [expr {$xc+$px2}] [expr {$ynbody+$py2}]]
}
foreach island $islands {
    box_um {*}$island
    erase nwell
}

# Tie the deep n-well's ring to vdd
set xring [expr {[lindex $deep 2] + 0.03}]
set y $level(nbody,vdd)
paint_um mcon [expr {$xring-0.085}] [expr {$y-0.085}] [expr {$xring+0.085}] [expr {$y+0.085}]
via1 $xring $y
lappend span(nbody,vdd) $xring

# Draw the NMOS bias sinks, gates nb and ibw
# XMS1, XMBN and XMS2 side by side, then XMWB (B), XMWS1 (S) and XMWS2 (P)
# in common centroid.

set ynbias $ynmirror
levels nbias [expr {$ynbias-1.8}] 0.6 {vss nb n1 vcp ibw wn1 wpb}
set pattern [list $ndummy {vss n1 nb top} {vss nb nb top} {vss nb nb top} {vss vcp nb top}]
set xs [matched_row nbias nfet_01v8_lvt n 5 1 $xright $pitch $ynbias $pattern vss $yvss]
stub nbias nb [lindex $xs 2] [gate_bar n 5 1 $ynbias top [lindex $xs 1] [lindex $xs 4]]
set ties [list [expr {[lindex $xs 1]+1.1}]]

set pattern {}
foreach unit {b s p b s p p s b p s b} {
    lappend pattern [dict get {b {vss ibw ibw top} s {vss wn1 ibw top} p {vss wpb ibw top}} $unit]
}
lappend pattern $ndummy
set xs [matched_row nbias nfet_01v8_lvt n 5 1 [expr {$xright + 6*$pitch}] $pitch $ynbias $pattern vss $yvss]
stub nbias ibw [lindex $xs 0] [gate_bar n 5 1 $ynbias top [lindex $xs 0] [lindex $xs 11]]
lappend ties [expr {[lindex $xs 3]+1.1}] [expr {[lindex $xs 8]+1.1}]
rail_ties nbias vss $yvss $ties

# Draw the second channel and join it to the first in metal4

set k 0
set links [dict create dn 54.0 dp 8.0 vcp 36.0 ib 24.6]
set ends [dict create pb 30.85 vcp 32.35 ib 31.6 nb 10.6]
foreach {net rows} {
    p1 {pbias pbody nbody} wp1 {pbias pbody nbody} wpb {pbias nbias} pb {pbias}
    n1 {pbody nbody nbias} wn1 {pbody nbody nbias} x {pbody nbody} y {pbody nbody}
    node {pbody nbody} w {pbody nbody} dp {pbody} dn {nbody} vdd {nbody}
    vss {pbody nbias} nb {nbias} vcp {nbias} ibw {nbias} ib {}
} {
    set column2($net) [expr {$xchannel2 + $k*0.8}]
    set extra {}
    foreach table [list $links $ends] {
        if {[dict exists $table $net]} { lappend extra [dict get $table $net] }
    }
    if {$net eq "vdd"} { lappend extra $yvdd }
    if {$net eq "vss"} { lappend extra $yvss }
    column $net $column2($net) $rows $extra
    incr k
}
foreach {net y} [list vdd $yvdd vss $yvss] {
    via1 $column2($net) $y horizontal
    via2 $column2($net) $y
}
dict for {net y} $links {
    via3 $column1($net) $y
    via3 $column2($net) $y
    horizontal_m4 $y $column1($net) $column2($net)
}

# Draw the bias resistors under the second channel
# XRBP (pb to vcp) is six bars of 19 um in series and XRBN (ib to nb) three.
# Each end reaches its column by metal2 between the track bands.

set yresistor 21.1
set ytop [expr {$yresistor + 10.5}]
set ybottom [expr {$yresistor - 10.5}]
set xs {}
for {set bar 0} {$bar < 9} {incr bar} {
    lappend xs [expr {107.9 + $bar*1.5}]
    place res_high_po_0p35 [lindex $xs end] $yresistor l 19 guard 0
}
foreach {from to y} [list 0 1 $ybottom 1 2 $ytop 2 3 $ybottom 3 4 $ytop 4 5 $ybottom 6 7 $ybottom 7 8 $ytop] {
    paint_um m1 [expr {[lindex $xs $from]-0.125}] [expr {$y-0.3}] [expr {[lindex $xs $to]+0.125}] [expr {$y+0.3}]
}
foreach {net bar} {pb 0 vcp 5 ib 6 nb 8} {
    set x [lindex $xs $bar]
    set y [dict get $ends $net]
    via1 $x $y
    via2 $column2($net) $y
    paint_um m2 [expr {min($x,$column2($net))-0.2}] [expr {$y-0.15}] [expr {max($x,$column2($net))+0.2}] [expr {$y+0.15}]
}

# Draw the wells, taps and rails

paint_um nwell -0.5 31.5 49.8 [expr {$yvdd+0.8}]
paint_um nwell 65.0 54.0 94.0 [expr {$yvdd+0.8}]
tap_strip n 0.5 48.8 $yvdd
tap_strip n 65.5 93.5 $yvdd
tap_strip n 0.5 48.8 $yntap
tap_strip n 0.5 48.8 $yntap2
tap_strip p 0.5 48.8 $yptap
tap_strip p 0.5 48.8 $yptap2
tap_strip p 0.5 122.0 $yvss
paint_um m1 0.5 [expr {$yvdd-0.2}] 122.0 [expr {$yvdd+0.2}]
paint_um m1 48.8 [expr {$yntap-0.2}] $column1(vdd) [expr {$yntap+0.2}]
paint_um m1 48.8 [expr {$yntap2-0.2}] $column1(vdd) [expr {$yntap2+0.2}]
paint_um m1 48.8 [expr {$yptap-0.2}] $column1(vss) [expr {$yptap+0.2}]
paint_um m1 48.8 [expr {$yptap2-0.2}] $column1(vss) [expr {$yptap2+0.2}]

tracks

# Label the ports on their columns and rails

proc port_label {name layer x y} {
    box_um [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $name c $layer
    port make
}
foreach net {zm zp zr zn cal ib} {
    port_label $net metal3 $column1($net) $level(ncascode,$net)
}
foreach net {y x node w} {
    port_label $net metal3 $column2($net) $level(nbody,$net)
}
port_label ibw metal3 $column2(ibw) $level(nbias,ibw)
port_label vdd metal1 88.0 $yvdd
port_label vss metal1 88.0 $yvss

# Save the cells and write GDS
select clear
writeall force $top {*}$made
gds write $top.gds
quit -noprompt
