* Offset trim DAC
.subckt trimdac trim0 trim1 trim2 trim3 trim4 trim5 out ibtrim cal vdd vss

* reference diode, eleven units
* The trim takes its reference from the bias code, so the trim scales with the
* cells' bias as the offset it cancels does.
XMD ibtrim ibtrim vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=11 mult=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA at nominal, 0.18 uA a unit

* magnitude bits, one unit a step, cut when off
* The sinks run uncascoded at L=4. Node A moves by millivolts, and their
* output resistance is thousands of times Rx, so a cascode would only cost
* headroom at ss_cold.
XMB0 b0 ibtrim vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.18 uA at nominal
XMB1 b1 ibtrim vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 b2 ibtrim vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 b3 ibtrim vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 b4 ibtrim vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5.6 uA full scale with the others
XSB0 mag trim0 b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XSB1 mag trim1 b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB2 mag trim2 b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB3 mag trim3 b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB4 mag trim4 b4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for 2.9 uA

* sign, trim5 high sinks from out
XSI trim5_n trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XSIP trim5_n trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XSS out trim5 mag vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sink path
XSP pd trim5_n mag vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ source path

* half step against the sign, during calibration only
* Each trim decision then compares at half a step short of the trial, so the
* search rounds the offset to the nearest step instead of leaving up to a
* whole step of one sign.
XMH hb ibtrim vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half a unit
XSHE hm cal hb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XSHS out trim5_n hm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sinks while the trim sources
XSHP pd trim5 hm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sources while the trim sinks

* pmos mirror for the source path
* Its gate is pulled to vdd once calibration ends with the trim sinking,
* because a floating lvt diode would leak into node A at ff_hot.
XMPD pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.7 uA/um at full scale
XMPC out pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy into out
XPU pu trim5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pull-up
XPUC pd cal pu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off while the half step needs the mirror

* wire estimates
Cw_mag mag vss 3f
Cw_pd pd vss 3f
Cw_trim5_n trim5_n vss 1f
Cw_hm hm vss 1f
.ends
