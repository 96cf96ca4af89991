* Dual track and hold for the rload node
.subckt samplehold a r s1 s3 sref h1 h3 vdd vss

* Sampling delay
* Each switch opens about 30 ns after its clock edge. The low-pass copy,
* rload and the hold lag the filter's own response by about that much at
* 1 MHz, and the search nulls the phase of what it samples, so an undelayed
* sample sets the pole pair near 9% above 1 MHz. The delay is poly against
* MIM, as the rload and hold lag are, and is the same on all three switches.
XD1N s1n s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the delay resistor
XD1P s1n s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XRD1 s1n s1r vss sky130_fd_pr__res_high_po_0p69 l=212 $ delay resistor
XCD1 s1r vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ delay capacitor
XE1N s1p s1r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trips near vdd/2
XE1P s1p s1r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
XF1N s1q s1p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sharpens the edge, which the slow input leaves at a few ns
XF1P s1q s1p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
XG1N s1d s1q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the switch
XG1P s1d s1q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
XD3N s3n s3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XD1N
XD3P s3n s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XD1P
XRD3 s3n s3r vss sky130_fd_pr__res_high_po_0p69 l=212 $ matched to XRD1
XCD3 s3r vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ matched to XCD1
XE3N s3p s3r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as XE1N
XE3P s3p s3r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as XE1P
XF3N s3q s3p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as XF1N
XF3P s3q s3p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as XF1P
XG3N s3d s3q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as XG1N
XG3P s3d s3q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as XG1P
XD9N srefn sref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XD1N
XD9P srefn sref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XD1P
XRD9 srefn srefr vss sky130_fd_pr__res_high_po_0p69 l=212 $ matched to XRD1
XCD9 srefr vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ matched to XCD1
XE9N srefp srefr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as XE1N
XE9P srefp srefr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as XE1P
XF9N srefq srefp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as XF1N
XF9P srefq srefp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as XF1P
XG9N srefd srefq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as XG1N
XG9P srefd srefq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as XG1P

* Local complements
XM1 s1b s1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives two gate loads only
XM2 s1b s1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ balanced edges
XM3 s3b s3d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as XM1
XM4 s3b s3d vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ same as XM2
XM11 srefb srefd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as XM1
XM12 srefb srefd vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ same as XM2

* Phase-1 switch
XM5 a s1d h1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small channel charge, Ron far below 72 kOhm
XM6 a s1b h1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum lvt length, same width as XM5 so the clock feedthrough cancels

* Phase-3 switch
XM7 a s3d h3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM5
XM8 a s3b h3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM6

* Reference switch onto the phase-3 capacitor
* The trim compares the rload node on h1 with vref on h3, through a switch
* matched to the others so that both samples carry the same charge step.
XM9 r srefd h3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM5
XM10 r srefb h3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM6

* Hold capacitors, bottom plate to vss
XC1 h1 vss sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 $ 70 fF, so that with the latch's 12 fF lift capacitor the node keeps about 80 fF and its lag
XC2 h3 vss sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 $ matched to XC1

Cw1 s1b vss 1f $ wire estimate
Cw2 s3b vss 1f $ wire estimate
Cw6 srefb vss 1f $ wire estimate
Cw7 s1n vss 1f $ wire estimate
Cw8 s3n vss 1f $ wire estimate
Cw9 srefn vss 1f $ wire estimate
Cw10 s1d vss 2f $ wire estimate
Cw11 s3d vss 2f $ wire estimate
Cw12 srefd vss 2f $ wire estimate
Cw13 s1p vss 1f $ wire estimate
Cw14 s3p vss 1f $ wire estimate
Cw15 srefp vss 1f $ wire estimate
Cw16 s1q vss 1f $ wire estimate
Cw17 s3q vss 1f $ wire estimate
Cw18 srefq vss 1f $ wire estimate
Cw3 a vss 3f $ wire estimate
Cw4 h1 vss 2f $ wire estimate
Cw5 h3 vss 2f $ wire estimate

.ends
