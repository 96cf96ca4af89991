# cccfb3 layout

set top cccfb3
load $top
source [file join [file dirname [file normalize [info script]]] rows.tcl]

# Order the trunks of the channel
set nets {vss vdd ib nb vcp pb sbp ssp p1 n1 y x dn dp cd c1 zm ad a1 ibw wn1 wpb swb sws wp1 node w}
set channel 37.5
set right [place_trunks $nets $channel]

# Draw the bias resistors
set edge [expr {$channel - 0.5}]
set y 0.0
set y [draw_resistor $y ib nb vss 57]
set y [draw_resistor [expr {$y + 0.5}] pb vcp vss 18.5]
set y [draw_resistor [expr {$y + 0.5}] vdd sbp vss 10]
set y [draw_resistor [expr {$y + 0.5}] vdd ssp vss 10]
set y [draw_resistor [expr {$y + 0.5}] vdd swb vss 10]
set y [draw_resistor [expr {$y + 0.5}] vdd sws vss 10]

# Draw the NMOS mirrors and cascodes on the substrate
# Diodes and copies interleave in common-centroid order with a dummy at
# each end, and each cascode row stands beside its mirrors.
set y [expr {$y + 1.5}]
lassign [draw_row left n 5 1 $y \
    {- {vss nb} {vss n1} {vss vcp} {vss n1} {vss vcp} {vcp vss} {n1 vss} {vcp vss} {n1 vss} {nb vss} -} nb vss] a b y
lassign [draw_row left n 5 1 [expr {$y + 0.5}] {- {vss cd} {vss c1} {c1 vss} {cd vss} -} dp vss] a b y
lassign [draw_row left n 10 2 [expr {$y + 0.5}] {- {cd dp} {c1 zm} {zm c1} {dp cd} -} ib vss] a b y
lassign [draw_row left n 10 1 [expr {$y + 0.5}] {- {vss ibw} {vss wn1} {vss wpb} {wpb vss} {wn1 vss} {ibw vss} -} ibw vss] a b y

# Draw the body-tied NMOS in one deep n-well
set edge [expr {$channel - 2.5}]
draw_isolated_rows $y {
    {n 10 1 {{n1 vdd} {vdd n1} {n1 vdd} {vdd n1}} y n1}
    {n 7.75 1 {- {x dn} {dn x} {x dn} {dn x} -} p1 x}
    {n 5 0.5 {{wn1 vdd} {vdd wn1}} node wn1}
    {n 10 0.5 {{w vdd} {vdd w} {w vdd} {vdd w}} wp1 w}
}

# Draw the PMOS mirrors and cascodes on vdd
# Rows stand 0.3 um apart so that their n-wells merge.
set edge $right
set y 0.0
lassign [draw_row right p 10 1 $y \
    {- {sbp pb} {ssp p1} {sbp pb} {ssp p1} {p1 ssp} {pb sbp} {p1 ssp} {pb sbp} -} pb vdd] a b y
lassign [draw_row right p 10 1 [expr {$y + 0.3}] {- {vdd ad} {vdd a1} {a1 vdd} {ad vdd} -} dn vdd] a b y
lassign [draw_row right p 20 2 [expr {$y + 0.3}] {- {ad dn} {a1 zm} {zm a1} {dn ad} -} vcp vdd] a b y
lassign [draw_row right p 10 1 [expr {$y + 0.3}] \
    {- {swb wpb} {sws wp1} {swb wpb} {sws wp1} {wp1 sws} {wpb swb} {wp1 sws} {wpb swb} -} wpb vdd] a b y

# Draw the PMOS with the body on the source, each in its own n-well
foreach spec {
    {p 20 1 {{p1 vss} {vss p1} {p1 vss} {vss p1}} y p1}
    {p 7.75 1 {- {x dp} {dp x} {x dp} {dp x} {x dp} {dp x} {x dp} {dp x} -} n1 x}
    {p 5 0.5 {{wp1 vss} {vss wp1}} node wp1}
    {p 10 0.5 {{w vss} {vss w} {w vss} {vss w} {w vss} {vss w} {w vss} {vss w}} wn1 w}
} {
    lassign $spec type w l units gate rail
    lassign [draw_row right $type $w $l [expr {$y + 2.0}] $units $gate $rail] a b y
}

# Finish the cell
finish_cell $nets {y x zm node w ib ibw vdd vss}
quit -noprompt
