# cccf1 layout

set top cccf1
load $top
source [file join [file dirname [file normalize [info script]]] rows.tcl]

# Order the trunks of the channel
set nets {vss vdd ib nb vcp pb sbp ssp p1 n1 y x dn dp cd c1 c2 ad a1 a2 zm1 zm2}
set channel 35.5
set right [place_trunks $nets $channel]

# Draw the bias resistors
set edge [expr {$channel - 0.5}]
set y 0.0
set y [draw_resistor $y ib nb vss 57]
set y [draw_resistor [expr {$y + 0.5}] pb vcp vss 18.5]
set y [draw_resistor [expr {$y + 0.5}] vdd sbp vss 10]
set y [draw_resistor [expr {$y + 0.5}] vdd ssp vss 10]

# Draw the NMOS mirrors and cascodes on the substrate
# Diodes and copies interleave in common-centroid order with a dummy at
# each end, and each cascode row stands beside its mirrors. The 0.88 copy
# keeps the length of the diode and is drawn narrower.
set y [expr {$y + 1.5}]
lassign [draw_row left n 5 1 $y \
    {- {vss nb} {vss n1} {vss vcp} {vss n1} {vss vcp} {vcp vss} {n1 vss} {vcp vss} {n1 vss} {nb vss} -} nb vss] a b y
lassign [draw_row left n 5 1 [expr {$y + 0.5}] \
    {- {vss cd} {vss c1} {vss c2 4.4} {c2 vss 4.4} {c1 vss} {cd vss} -} dp vss] a b y
lassign [draw_row left n 10 2 [expr {$y + 0.5}] \
    {- {cd dp} {c1 zm1} {c2 zm2} {zm2 c2} {zm1 c1} {dp cd} -} ib vss] a b y

# Draw the body-tied NMOS in one deep n-well
set edge [expr {$channel - 2.5}]
draw_isolated_rows $y {
    {n 10 1 {{n1 vdd} {vdd n1} {n1 vdd} {vdd n1}} y n1}
    {n 10 1 {- {x dn} {dn x} {x dn} {dn x} -} p1 x}
}

# Draw the PMOS mirrors and cascodes on vdd
# The mirror row with the narrow copy has a stepped n-well, so it stands
# 2 um from its neighbours in a well of its own rather than merging with
# them across a notch.
set edge $right
set y 0.0
lassign [draw_row right p 10 1 $y \
    {- {sbp pb} {ssp p1} {sbp pb} {ssp p1} {p1 ssp} {pb sbp} {p1 ssp} {pb sbp} -} pb vdd] a b y
lassign [draw_row right p 10 1 [expr {$y + 2.0}] \
    {- {vdd ad} {vdd a1} {vdd a2 8.8} {a2 vdd 8.8} {a1 vdd} {ad vdd} -} dn vdd] a b y
lassign [draw_row right p 20 2 [expr {$y + 2.0}] \
    {- {ad dn} {a1 zm1} {a2 zm2} {zm2 a2} {zm1 a1} {dn ad} -} vcp vdd] a b y

# Draw the PMOS with the body on the source, each in its own n-well
foreach spec {
    {p 20 1 {{p1 vss} {vss p1} {p1 vss} {vss p1}} y p1}
    {p 10 1 {- {x dp} {dp x} {x dp} {dp x} {x dp} {dp x} {x dp} {dp x} -} n1 x}
} {
    lassign $spec type w l units gate rail
    lassign [draw_row right $type $w $l [expr {$y + 2.0}] $units $gate $rail] a b y
}

# Finish the cell
finish_cell $nets {y x zm1 zm2 ib vdd vss}
quit -noprompt
