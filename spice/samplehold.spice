* Dual track and hold for the rload node
.subckt samplehold a r s1 s3 sref h1 h3 vdd vss

* Local complements
XM1 s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives two gate loads only
XM2 s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ balanced edges
XM3 s3b s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as XM1
XM4 s3b s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ same as XM2
XM11 srefb sref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as XM1
XM12 srefb sref vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ same as XM2

* Phase-1 switch
XM5 a s1 h1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small channel charge, Ron far below 72 kOhm
XM6 a s1b h1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum lvt length, same width as XM5 so the clock feedthrough cancels

* Phase-3 switch
XM7 a s3 h3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM5
XM8 a s3b h3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM6

* Reference switch onto the phase-3 capacitor
* The trim compares the rload node on h1 with vref on h3, through a switch
* matched to the others so that both samples carry the same charge step.
XM9 r sref h3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM5
XM10 r srefb h3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM6

* Hold capacitors, bottom plate to vss
XC1 h1 vss sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 $ 70 fF, so that with the latch's 12 fF lift capacitor the node keeps about 80 fF and its lag
XC2 h3 vss sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 $ matched to XC1

Cw1 s1b vss 1f $ wire estimate
Cw2 s3b vss 1f $ wire estimate
Cw6 srefb vss 1f $ wire estimate
Cw3 a vss 3f $ wire estimate
Cw4 h1 vss 2f $ wire estimate
Cw5 h3 vss 2f $ wire estimate

.ends
