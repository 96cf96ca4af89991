* cccf0 input current follower
.subckt cccf0 y x zp ib vdd vss

* bias and cascode levels
XMBN nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ ib diode, mirrors to half-width sinks
XRBN ib nb vss sky130_fd_pr__res_high_po_0p35 l=57 $ 60k, cascode Vds from 0.14 V at code 0 to 0.38 V at code 63
XMS1 n1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ follower sink, Ib/2
XMS2 vcp nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ pmos bias branch, Ib/2
XRBP pb vcp vss sky130_fd_pr__res_high_po_0p35 l=114 $ 120k at Ib/2, same drop as XRBN
XMBP pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ pmos bias diode, same density as the follower source
XMSP p1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ follower source, Ib/2

* translinear loop at one density
XMN1 vdd y n1 n1 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 0.2 uA/um, weak inversion; body in deep n-well
XMP1 vss y p1 p1 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ twice n width, Vsg close to MN1 Vgs
XMN2 dn p1 x x sky130_fd_pr__nfet_01v8_lvt w=31 l=1 ad=8.99 as=8.99 pd=62.6 ps=62.6 $ 3.1 x MN1, Rx centres the DAC range over the corners
XMP2 dp n1 x x sky130_fd_pr__pfet_01v8_lvt w=62 l=1 ad=17.98 as=17.98 pd=124.6 ps=124.6 $ twice the nmos width, so both halves of the pair carry the same current

* pmos mirror of MN2, low-voltage cascode
XMPD ad dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ short for a high mirror pole, Vds held by the cascode
XMPDC dn vcp ad vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ L=2 cascode holds the diode Vds equal to the copies

* nmos mirror of MP2, low-voltage cascode
XMND cd dp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ nmos mirror diode, L=1 against DIBL
XMNDC dp ib cd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ L=2 cascode holds the diode Vds equal to the copies

* z+ through turnarounds
XMPC1 a1 dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 1:1 copy
XMPC1C t1 vcp a1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ cascode
XMNT1C t1 ib c1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode
XMNT1 c1 t1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ turnaround diode
XMNZ e1 t1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 1:1 copy
XMNZC zp ib e1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode
XMNC2 c2 dp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 1:1 copy
XMNC2C t2 ib c2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode
XMPT2C t2 vcp a2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ cascode
XMPT2 a2 t2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ turnaround diode
XMPZ e2 t2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 1:1 copy
XMPZC zp vcp e2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ cascode
.ends
