* StrongARM comparator with NAND hold latch
.subckt strongarm clk inp inn q qb vdd vss

* Clocked tail
XM1 tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong enough that the pair sets the decision time

* Input pair
XM2 p inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4.8 um2 for a 2.2 mV pair sigma
XM3 n inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XM2

* Regenerative pairs
XM4 x y p vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 um2, divided by the pair gain at the input
XM5 y x n vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XM4
XM6 x y vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ enters late, so its offset counts least
XM7 y x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XM6

* Precharge
XM8 x clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets x within the low phase
XM9 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM8
XM10 p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair drains against memory
XM11 n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM10

* Hold latch, x low sets q
XM12 q x vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ minimum gate, light load on x
XM13 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ minimum gate
XM14 q x sq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the series stack
XM15 sq qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the series stack
XM16 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ mirror of XM12
XM17 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ mirror of XM13
XM18 qb y sqb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of XM14
XM19 sqb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of XM15

Cw1 tail vss 2f $ wire estimate
Cw2 p vss 2f $ wire estimate
Cw3 n vss 2f $ wire estimate
Cw4 x vss 2f $ wire estimate
Cw5 y vss 2f $ wire estimate
Cw6 sq vss 1f $ wire estimate
Cw7 sqb vss 1f $ wire estimate
Cw8 q vss 2f $ wire estimate
Cw9 qb vss 2f $ wire estimate

.ends
