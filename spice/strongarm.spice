* StrongARM latch with NAND hold stage
.subckt strongarm clk inp inn q qb vdd vss

* Clocked tail
* The tail is pulled to vdd while clk is low. Left floating, it follows the higher input and couples
* the tracking input into the held one by several mV.
XM28 tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only has to reach vdd within the low phase
XM1 tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide and short, so the pair sets the decision time

* Input pair
* The lvt pair keeps its drive at 0.6 V common mode at ss_cold. The kit's Vth mismatch of 5.46 mV um
* a device gives a pair sigma of 7.7 mV um / sqrt(12 um2) = 2.2 mV, and the regenerative pairs add
* about 1 mV behind the pair's gain, so the 3-sigma offset is near 7.5 mV.
XM2 p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 12 um2 sets the offset, two fingers
XM3 n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ matched to XM2

* Kickback compensation
* When clk rises, the tail and the pair's drains fall by the supply and pull both hold capacitors
* down through the pair's overlap and channel charge, by 0.1 V at 0.46 V common mode and ss_cold,
* where the lvt pair then makes no decision within 1 us. A capacitor from clk to each input lifts
* both back by about as much. The lift is common mode, and the two capacitors' own mismatch adds
* well under 1 mV, but a higher common mode during the decision gives the pair less gain over the
* regenerative pairs' mismatch: at tt the 3-sigma offset grows from 8.9 to 9.5 mV with 12 fF, and to
* 10.5 mV with 15 fF, while the slowest decision at ss_cold is 74 ns with 12 fF and 29 ns with 15 fF.
XCKP inp clk sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 fF, top plate on the held input, bottom plate driven by clk
XCKN inn clk sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ matched to XCKP

* Regenerative pairs
XM4 x y p vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2, standard vt for the lower mismatch
XM5 y x n vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM4
XM6 x y vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um2 for the larger pmos mismatch
XM7 y x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XM6

* Precharge
XM8 x clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets x well within the low phase
XM9 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM8
XM10 p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair drains of the last decision
XM11 n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM10

* Buffer x and y
* Two inverters isolate x and y from the NAND latch, whose gate load depends on the held state and
* otherwise gives a hysteresis of several mV.
XM20 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on x
XM21 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on x
XM22 yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XM20
XM23 yb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XM21
XM24 set xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM25 set xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n for a balanced edge
XM26 reset yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XM24
XM27 reset yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XM25

* Hold latch, set low drives q high
XM12 q set vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ minimum gate
XM13 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ minimum gate
XM14 q set sq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the series stack
XM15 sq qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the series stack
XM16 qb reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ mirror of XM12
XM17 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ mirror of XM13
XM18 qb reset sqb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of XM14
XM19 sqb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of XM15

* Wire loads
Cw1 tail vss 3f $ wire estimate
Cw2 p vss 2f $ wire estimate
Cw3 n vss 2f $ wire estimate
Cw4 x vss 2f $ wire estimate
Cw5 y vss 2f $ wire estimate
Cw6 sq vss 1f $ wire estimate
Cw7 sqb vss 1f $ wire estimate
Cw8 q vss 2f $ wire estimate
Cw9 qb vss 2f $ wire estimate
Cw10 xb vss 1f $ wire estimate
Cw11 yb vss 1f $ wire estimate
Cw12 set vss 1f $ wire estimate
Cw13 reset vss 1f $ wire estimate

.ends
