* Next-stage input mirror
.subckt nextstage in vdd vss

* standing current
IREF pb vss 4u
XMR pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMS in pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* input diode
XMD in in vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
CW1 in vss 20f
.ends
