# cccf0 layout

set top cccf0
load $top
source [file join [file dirname [file normalize [info script]]] rows.tcl]

# Order the trunks of the channel
set nets {vss vdd ib nb vcp pb p1 n1 y x dn dp cd c2 c1 e1 t1 t2 zp ad a1 a2 e2}
set channel 37.5
set right [place_trunks $nets $channel]

# Draw the bias resistors
set edge [expr {$channel - 0.5}]
set y 0.0
set y [draw_resistor $y ib nb vss 57]
set y [draw_resistor [expr {$y + 0.5}] pb vcp vss 114]

# Draw the NMOS mirrors and cascodes on the substrate
# Every row has a dummy at each end, and each cascode row stands beside
# its mirrors.
set y [expr {$y + 1.5}]
lassign [draw_row left n 5 1 $y {- {vss nb} {vss n1} {vcp vss} {nb vss} -} nb vss] a b y
lassign [draw_row left n 5 1 [expr {$y + 0.5}] {- {vss cd} {vss c2} {c2 vss} {cd vss} -} dp vss] a b y
lassign [draw_row left n 5 1 [expr {$y + 0.5}] {- {vss c1} {vss e1} {e1 vss} {c1 vss} -} t1 vss] a b y
lassign [draw_row left n 10 2 [expr {$y + 0.5}] \
    {- {cd dp} {c1 t1} {e1 zp} {c2 t2} {t2 c2} {zp e1} {t1 c1} {dp cd} -} ib vss] a b y

# Draw the body-tied NMOS in one deep n-well
set edge [expr {$channel - 2.5}]
draw_isolated_rows $y {
    {n 5 1 {{n1 vdd} {vdd n1}} y n1}
    {n 7.75 1 {- {x dn} {dn x} {x dn} {dn x} -} p1 x}
}

# Draw the PMOS mirrors and cascodes on vdd
# Rows stand 0.3 um apart so that their n-wells merge.
set edge $right
set y 0.0
lassign [draw_row right p 10 1 $y {- {vdd pb} {p1 vdd} -} pb vdd] a b y
lassign [draw_row right p 10 1 [expr {$y + 0.3}] {- {vdd ad} {vdd a1} {a1 vdd} {ad vdd} -} dn vdd] a b y
lassign [draw_row right p 10 1 [expr {$y + 0.3}] {- {vdd a2} {vdd e2} {e2 vdd} {a2 vdd} -} t2 vdd] a b y
lassign [draw_row right p 20 2 [expr {$y + 0.3}] \
    {- {ad dn} {a1 t1} {a2 t2} {e2 zp} {zp e2} {t2 a2} {t1 a1} {dn ad} -} vcp vdd] a b y

# Draw the PMOS with the body on the source, each in its own n-well
foreach spec {
    {p 10 1 {{p1 vss} {vss p1}} y p1}
    {p 7.75 1 {- {x dp} {dp x} {x dp} {dp x} {x dp} {dp x} {x dp} {dp x} -} n1 x}
} {
    lassign $spec type w l units gate rail
    lassign [draw_row right $type $w $l [expr {$y + 2.0}] $units $gate $rail] a b y
}

# Finish the cell
finish_cell $nets {y x zp ib vdd vss}
quit -noprompt
