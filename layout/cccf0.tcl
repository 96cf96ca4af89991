# cccf0, input current follower

proc box_um {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc paint_um {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc via_at {kind x y half} {
    box_um [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# Unit kinds
# type, finger width, length
set kinds {
    n5a   {n 5     1}
    n10c  {n 10    2}
    n775  {n 7.75  1}
    p10a  {p 10    1}
    p20c  {p 20    2}
    p1033 {p 10.33 1}
}

# Channel tracks, bottom to top
# The NMOS row sits on a vss rail with its gates up and the PMOS row hangs
# from a vdd rail with its gates down. Each terminal runs in metal2 to its
# net's metal3 track in the channel on its own side only, so stubs from the
# two rows never meet, and metal4 bridges join the nets that both sides carry.
set lower_nets {vss vdd nb ib n1 y p1 x dn dp cd c2 t2 c1 e1 t1 zp vcp}
set upper_nets {vss vdd y n1 p1 x dn dp vcp t1 t2 zp ad a1 a2 e2 pb}
set lower_base 15.0
set upper_base 33.5
set track_pitch 1.0
set nmos_floor 0.0
set pmos_ceiling 71.5

set track_y [dict create]
foreach net $lower_nets {
    dict set track_y lower $net [expr {$lower_base + [lsearch $lower_nets $net] * $track_pitch}]
}
foreach net $upper_nets {
    dict set track_y upper $net [expr {$upper_base + [lsearch $upper_nets $net] * $track_pitch}]
}

# Drop a metal2 stub from a pad to its track
proc stub {x y channel net} {
    global track_y track_x
    set ty [dict get $track_y $channel $net]
    paint_um metal2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via_at via2 $x $ty 0.14
    lappend track_x($channel,$net) $x
}

# Generate one cell per unit kind
load cccf0
set cells [dict create]
foreach {kind spec} $kinds {
    lassign $spec type width length
    if {$type eq "n"} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
            w $width l $length nf 1 topc 1 botc 0 viagb 100]
    } else {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
            w $width l $length nf 1 topc 0 botc 1 viagt 100]
    }
    cellname rename $name cccf0_$kind
    dict set cells $kind cccf0_$kind
    load cccf0
}
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    l 57 nx 1 viagb 100]
cellname rename $resistor cccf0_r57
load cccf0

# Place one unit and wire its terminals
# A terminal on the body net is tied to the tap ring in metal1, so dummies end
# up fully shorted. It still gets a stub where the body is no supply rail.
proc unit {kind x body gate drain source} {
    global kinds cells nmos_floor pmos_ceiling
    lassign [dict get $kinds $kind] type width length
    set half_width [expr {$width / 2.0}]
    set strip [expr {$length / 2.0 + 0.145}]

    # Ring, strip and gate-bar offsets of the kit generator's units
    if {$type eq "n"} {
        set ring [expr {$half_width + 0.715}]
        set yc [expr {$nmos_floor + $ring}]
        set channel lower
        set pad_sd [expr {$yc + $half_width - 0.355}]
        set pad_gate [expr {$yc + $half_width + 0.12}]
        set tie_low [expr {$yc - $ring - 0.03}]
        set tie_high [expr {$yc - $half_width - 0.1}]
        set gate_tie_low [expr {$yc + $half_width - 0.3}]
        set gate_tie_high [expr {$yc + $half_width + 0.2}]
    } else {
        set ring [expr {$half_width + 0.74}]
        set yc [expr {$pmos_ceiling - $ring}]
        set channel upper
        set pad_sd [expr {$yc - $half_width + 0.38}]
        set pad_gate [expr {$yc - $half_width - 0.14}]
        set tie_low [expr {$yc + $half_width + 0.1}]
        set tie_high [expr {$yc + $ring + 0.03}]
        set gate_tie_low [expr {$yc - $half_width - 0.2}]
        set gate_tie_high [expr {$yc - $half_width + 0.3}]
    }

    box values 0 0 0 0
    getcell [dict get $cells $kind] child 0 0 parent ${x}um ${yc}um
    select clear

    # Wire the source and drain strips
    foreach {net side} [list $source -1 $drain 1] {
        set xs [expr {$x + $side * $strip}]
        if {$net eq $body} {
            paint_um metal1 [expr {$xs - 0.115}] $tie_low [expr {$xs + 0.115}] $tie_high
        }
        if {$net ne $body || $body ni {vss vdd}} {
            via_at via1 $xs $pad_sd 0.13
            stub $xs $pad_sd $channel $net
        }
    }

    # Wire the gate bar
    if {$gate eq $body} {
        set inner [expr {$x - $length / 2.0 + 0.1}]
        paint_um metal1 [expr {$x - $strip - 0.115}] $gate_tie_low $inner $gate_tie_high
    } else {
        via_at via1 $x $pad_gate 0.13
        stub $x $pad_gate $channel $gate
    }
}

# Place a row of units from left to right
# Each entry is a unit kind with its gate, drain and source, or a gap in um.
proc row {x body entries} {
    global kinds pmos_ceiling
    set first_edge $x
    set last_edge ""
    set long_ring 0
    foreach entry $entries {
        if {[llength $entry] == 1} {
            set x [expr {$x + $entry}]
            continue
        }
        lassign $entry kind gate drain source
        set half [expr {[lindex [dict get $kinds $kind] 2] / 2.0 + 0.8}]
        if {$last_edge ne ""} {
            set x [expr {$x + 0.4}]
        }
        set x [expr {$x + $half}]
        unit $kind $x $body $gate $drain $source
        set x [expr {$x + $half}]
        set last_edge $x
        lassign [dict get $kinds $kind] type width
        set ring [expr {$width / 2.0 + 0.74}]
        set long_ring [expr {max($long_ring, $ring)}]
    }

    # Merge the unit wells of a PMOS row
    # Each unit brings an n-well only 0.18 um past its ring, which leaves
    # gaps under the 1.27 um n-well spacing between neighbours.
    if {$type eq "p"} {
        paint_um nwell [expr {$first_edge - 0.18}] [expr {$pmos_ceiling - 2 * $long_ring - 0.18}] \
            [expr {$x + 0.18}] [expr {$pmos_ceiling + 0.18}]
    }
    return $x
}

# Bias resistors
# XRBP is drawn as two 57 um halves in series, joined at their lower heads,
# because one 114 um body would set the cell height.
set resistor_x {0.0 3.6 7.2}
set resistor_yc [expr {$nmos_floor + 31.145}]
set head_top [expr {$resistor_yc + 29.5}]
set head_bottom [expr {$resistor_yc - 29.5}]
foreach xr $resistor_x {
    box values 0 0 0 0
    getcell cccf0_r57 child 0 0 parent ${xr}um ${resistor_yc}um
    select clear
}

# Wire the resistor heads
lassign $resistor_x xrbn xrbp_a xrbp_b
foreach {xr y side channel net} [list \
        $xrbn $head_top 1 lower ib \
        $xrbn $head_bottom -1 lower nb \
        $xrbp_a $head_top 1 upper pb \
        $xrbp_b $head_top 1 upper vcp] {
    set xv [expr {$xr + $side * 1.2}]
    paint_um metal1 [expr {min($xr, $xv)}] [expr {$y - 0.2}] [expr {max($xr, $xv)}] [expr {$y + 0.2}]
    via_at via1 $xv $y 0.13
    stub $xv $y $channel $net
}
paint_um metal1 [expr {$xrbp_a - 0.125}] [expr {$head_bottom - 0.2}] \
    [expr {$xrbp_b + 0.125}] [expr {$head_bottom + 0.2}]

# NMOS row on vss
# XMS1 XMBN XMBN XMS2, XMND XMNC2 XMNC2 XMND and their cascodes XMNDC and
# XMNC2C, XMNT1 XMNZ XMNZ XMNT1 and their cascodes XMNT1C and XMNZC. Dummies
# close every diode group.
set nmos_start 11.0
set nmos_end [row $nmos_start vss {
    {n5a vss vss vss} {n5a nb n1 vss} {n5a nb nb vss} {n5a nb nb vss}
    {n5a nb vcp vss} {n5a vss vss vss}
    1.0
    {n5a vss vss vss} {n5a dp cd vss} {n5a dp c2 vss} {n5a dp c2 vss}
    {n5a dp cd vss} {n5a vss vss vss}
    {n10c ib dp cd} {n10c ib t2 c2} {n10c ib t2 c2} {n10c ib dp cd}
    1.0
    {n5a vss vss vss} {n5a t1 c1 vss} {n5a t1 e1 vss} {n5a t1 e1 vss}
    {n5a t1 c1 vss} {n5a vss vss vss}
    {n10c ib t1 c1} {n10c ib zp e1} {n10c ib zp e1} {n10c ib t1 c1}
}]

# Tie the NMOS rings and resistor rings to the vss rail
set rail_left [expr {[lindex $resistor_x 0] - 0.8}]
paint_um metal1 $rail_left [expr {$nmos_floor - 0.6}] $nmos_end [expr {$nmos_floor + 0.2}]
set vss_link [expr {$nmos_start - 0.9}]
via_at via1 $vss_link [expr {$nmos_floor - 0.2}] 0.13
stub $vss_link [expr {$nmos_floor - 0.2}] lower vss

# Isolated p-wells for XMN1 and XMN2
# One deep n-well holds both, split by an n-well strip, because their bodies
# sit on different sources (n1 and x).
set dnw_left [expr {$nmos_end + 2.0 + 0.4}]
set dnw_bottom [expr {$nmos_floor - 0.125 - 2.6}]
set xmn2_height [expr {2 * (7.75 / 2 + 0.715) + 0.125}]
set dnw_top [expr {$nmos_floor + $xmn2_height + 2.6}]
set xmn1_end [row [expr {$dnw_left + 2.6 + 0.125}] n1 {
    {n5a y vdd n1} {n5a y vdd n1}
}]
set split_left [expr {$xmn1_end + 0.125 + 2.0}]
set split_right [expr {$split_left + 1.2}]
set xmn2_end [row [expr {$split_right + 2.0 + 0.125}] x {
    {n775 p1 dn x} {n775 p1 dn x} {n775 p1 dn x} {n775 p1 dn x}
}]
set dnw_right [expr {$xmn2_end + 0.125 + 2.6}]
box_um $dnw_left $dnw_bottom $dnw_right $dnw_top
sky130::deep_nwell_draw
paint_um nwell $split_left $dnw_bottom $split_right $dnw_top

# Tie the deep n-well ring to vdd
set tap_x [expr {$dnw_left + 1.0}]
set tap_y [expr {$dnw_top + 0.03}]
via_at mcon $tap_x $tap_y 0.085
via_at via1 $tap_x $tap_y 0.13
stub $tap_x $tap_y lower vdd

# PMOS row on vdd
# XMBP XMSP, XMPD XMPC1 XMPC1 XMPD and their cascodes XMPDC and XMPC1C,
# XMPT2 XMPZ XMPZ XMPT2 and their cascodes XMPT2C and XMPZC.
set pmos_start 11.0
set pmos_vdd_end [row $pmos_start vdd {
    {p10a vdd vdd vdd} {p10a pb pb vdd} {p10a pb p1 vdd} {p10a vdd vdd vdd}
    1.0
    {p10a vdd vdd vdd} {p10a dn ad vdd} {p10a dn a1 vdd} {p10a dn a1 vdd}
    {p10a dn ad vdd} {p10a vdd vdd vdd}
    {p20c vcp dn ad} {p20c vcp t1 a1} {p20c vcp t1 a1} {p20c vcp dn ad}
    1.0
    {p10a vdd vdd vdd} {p10a t2 a2 vdd} {p10a t2 e2 vdd} {p10a t2 e2 vdd}
    {p10a t2 a2 vdd} {p10a vdd vdd vdd}
    {p20c vcp t2 a2} {p20c vcp zp e2} {p20c vcp zp e2} {p20c vcp t2 a2}
}]

# Followers and output PMOS in wells of their own
set xmp1_end [row [expr {$pmos_vdd_end + 2.0}] p1 {
    {p10a y vss p1} {p10a y vss p1}
}]
set pmos_end [row [expr {$xmp1_end + 2.0}] x {
    {p1033 n1 dp x} {p1033 n1 dp x} {p1033 n1 dp x}
    {p1033 n1 dp x} {p1033 n1 dp x} {p1033 n1 dp x}
}]

# Tie the PMOS rings to the vdd rail
set vdd_link [expr {$pmos_start - 0.9}]
paint_um metal1 [expr {$vdd_link - 0.3}] [expr {$pmos_ceiling - 0.2}] $pmos_vdd_end [expr {$pmos_ceiling + 0.6}]
via_at via1 $vdd_link [expr {$pmos_ceiling + 0.2}] 0.13
stub $vdd_link [expr {$pmos_ceiling + 0.2}] upper vdd

# Bridge the nets that both channels carry
set bridge_x [expr {max($dnw_right, $pmos_end) + 1.5}]
foreach net $lower_nets {
    if {[lsearch $upper_nets $net] < 0} {
        continue
    }
    set low [dict get $track_y lower $net]
    set high [dict get $track_y upper $net]
    paint_um metal4 [expr {$bridge_x - 0.23}] $low [expr {$bridge_x + 0.23}] $high
    via_at via3 $bridge_x $low 0.16
    via_at via3 $bridge_x $high 0.16
    lappend track_x(lower,$net) $bridge_x
    lappend track_x(upper,$net) $bridge_x
    set bridge_x [expr {$bridge_x + 1.2}]
}

# Paint the tracks over the span of their stubs
foreach key [array names track_x] {
    lassign [split $key ,] channel net
    set y [dict get $track_y $channel $net]
    set xs [lsort -real $track_x($key)]
    paint_um metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] \
        [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
}

# Label the ports
set index 1
foreach net {y x zp ib} {
    set y [dict get $track_y lower $net]
    set x0 [lindex [lsort -real $track_x(lower,$net)] 0]
    box_um [expr {$x0 - 0.25}] [expr {$y - 0.25}] [expr {$x0 + 0.25}] [expr {$y + 0.25}]
    label $net c metal3
    port make $index
    incr index
}
box_um [expr {$vdd_link - 0.3}] [expr {$pmos_ceiling - 0.2}] [expr {$vdd_link + 0.3}] [expr {$pmos_ceiling + 0.6}]
label vdd c metal1
port make 5
box_um $rail_left [expr {$nmos_floor - 0.6}] [expr {$rail_left + 0.6}] [expr {$nmos_floor + 0.2}]
label vss c metal1
port make 6

# Save the cell and its GDS
select top cell
writeall force cccf0 {*}[dict values $cells] cccf0_r57
gds write cccf0.gds
quit -noprompt
