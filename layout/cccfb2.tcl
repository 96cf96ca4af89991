# cccfb2 layout

set top cccfb2
load $top
source [file join [file dirname [file normalize [info script]]] rows.tcl]

# Order the trunks of the channel
set nets {
    vss vdd ib nb vcp pb p1 n1 y x dn dp cd c2 c5 c7 c1 e1 t1 t2
    za zo zlp zr zret r7 r6 cal calb ad a1 a5 a6 a2 e2 ibw wn1 wpb wp1 node w
}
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
lassign [draw_row left n 5 1 [expr {$y + 0.5}] {- {vss c5} {cd vss} {vss c2} {c2 vss} {vss cd} {c5 vss} -} dp vss] a b y
lassign [draw_row left n 5 1 [expr {$y + 0.5}] {- {vss e1} {c1 vss} {vss c7} {c7 vss} {vss c1} {e1 vss} -} t1 vss] a b y
lassign [draw_row left n 20 2 [expr {$y + 0.5}] \
    {- {cd dp} {c5 zo} {c1 t1} {e1 za} {c2 t2} {c7 r7} -} ib vss] a b y
lassign [draw_row left n 5 1 [expr {$y + 0.5}] \
    {- {vss ibw} {vss wn1} {vss wpb} {wpb vss} {wn1 vss} {ibw vss} -} ibw vss] a b y

# Draw the output switches and the inverter
# The PMOS half stands on this side to even the heights of the two. The
# NMOS half stands between it and the deep n-well, which must keep 4.5 um
# from any other n-well.
lassign [draw_switches left p 0.15 [expr {$y + 0.5}] \
    {{zlp zo 2 cal} {zo zr 2 calb} {r6 zret 2 calb} {vdd calb 1 cal}} vdd] a b y
lassign [draw_switches left n 0.15 [expr {$y + 0.5}] \
    {{zlp zo 2 calb} {zo zr 2 cal} {r7 zret 1 cal} {vss calb 0.5 cal}} vss] a b y

# Draw the body-tied NMOS in one deep n-well
set edge [expr {$channel - 2.5}]
draw_isolated_rows $y {
    {n 5 1 {{n1 vdd} {vdd n1}} y n1}
    {n 7.75 1 {- {x dn} {dn x} {x dn} {dn x} -} p1 x}
    {n 5 0.5 {{wn1 vdd}} node wn1}
    {n 10 0.5 {{w vdd} {vdd w} {w vdd} {vdd w}} wp1 w}
}

# Draw the PMOS mirrors and cascodes on vdd
# Rows stand 0.3 um apart so that their n-wells merge. Each cascode has a
# finger in each of two rows, because one 40 um finger would hold p-diff
# more than 15 um from its taps.
set edge $right
set y 0.0
lassign [draw_row right p 10 1 $y {- {vdd pb} {p1 vdd} -} pb vdd] a b y
lassign [draw_row right p 10 1 [expr {$y + 0.3}] \
    {- {vdd a5} {vdd ad} {vdd a1} {a1 vdd} {ad vdd} {a5 vdd} -} dn vdd] a b y
lassign [draw_row right p 10 1 [expr {$y + 0.3}] \
    {- {vdd a6} {vdd a2} {vdd e2} {e2 vdd} {a2 vdd} {a6 vdd} -} t2 vdd] a b y
foreach units {
    {- {ad dn} {a5 zo} {a1 t1} {a6 r6} {a2 t2} {e2 za} -}
    {- {za e2} {t2 a2} {r6 a6} {t1 a1} {zo a5} {dn ad} -}
} {
    lassign [draw_row right p 20 2 [expr {$y + 0.3}] $units vcp vdd] a b y
}
lassign [draw_row right p 10 1 [expr {$y + 0.3}] {- {vdd wpb} {vdd wp1} {wp1 vdd} {wpb vdd} -} wpb vdd] a b y

# Draw the PMOS with the body on the source, each in its own n-well
foreach spec {
    {p 10 1 {{p1 vss} {vss p1}} y p1}
    {p 7.75 1 {- {x dp} {dp x} {x dp} {dp x} {x dp} {dp x} {x dp} {dp x} -} n1 x}
    {p 5 0.5 {{wp1 vss}} node wp1}
    {p 10 0.5 {{w vss} {vss w} {w vss} {vss w} {w vss} {vss w} {w vss} {vss w}} wn1 w}
} {
    lassign $spec type w l units gate rail
    lassign [draw_row right $type $w $l [expr {$y + 2.0}] $units $gate $rail] a b y
}

# Finish the cell
finish_cell $nets {y x za zlp zr zret cal node w ib ibw vdd vss}
quit -noprompt
