* Logic to analog interface buffer
.subckt ifbuf a y vdd vss

* Input inverter
XM1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light input load, as a buf_2
XM2 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ balances the n side

* Output inverter, two legs each side
XM3 y mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ two legs, as a buf_2
XM4 y mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ second leg
XM5 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ p legs 1.4 um keep the rising edge under 1 ns at ss_cold
XM6 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ second leg

Cw1 mid vss 1f $ wire estimate

.ends
