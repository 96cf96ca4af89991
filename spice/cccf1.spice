* cccf1 damping current follower
.subckt cccf1 y x zm1 zm2 ib vdd vss

* bias and cascode levels
XMBN nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ ib diode, 1:2 into the follower sink and the pmos bias branch
XRBN ib nb vss sky130_fd_pr__res_high_po_0p35 l=57 $ 60k, cascode Vds from 0.14 V at code 0 to 0.38 V at code 63
XMS1 n1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ follower sink at 2 Ib, since the followers' X noise falls as their current rises
XMS2 vcp nb vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ pmos bias branch at 2 Ib
XRBP pb vcp vss sky130_fd_pr__res_high_po_0p35 l=18.5 $ 20k at 2 Ib, so vcp still sits 0.2 V below pb
XMBP pb pb sbp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ pmos bias diode, same density as the follower source
XMSP p1 pb ssp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ follower source at 2 Ib

* source degeneration of the pmos bias mirror
* 0.1 V on each source cuts the own noise of the diode and the follower
* source to about a third, and the source keeps 0.05 V at ss_cold.
XRSBP vdd sbp vss sky130_fd_pr__res_high_po_0p35 l=10 $ 10.5k at 2 Ib
XRSSP vdd ssp vss sky130_fd_pr__res_high_po_0p35 l=10 $ matched to XRSBP

* translinear loop at one density
XMN1 vdd y n1 n1 sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 0.2 uA/um at 2 Ib, four times the other cells' width; body in deep n-well
XMP1 vss y p1 p1 sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ twice n width, Vsg close to MN1 Vgs
XMN2 dn p1 x x sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 1.29 x the other cells, Rx1 = 0.78 Rx sets Q
XMP2 dp n1 x x sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ twice the nmos width, so both halves of the pair carry the same current

* pmos mirror of MN2, low-voltage cascode
XMPD ad dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ short for a high mirror pole, Vds held by the cascode
XMPDC dn vcp ad vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ L=2 cascode holds the diode Vds equal to the copies

* nmos mirror of MP2, low-voltage cascode
XMND cd dp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ nmos mirror diode, L=1 against DIBL
XMNDC dp ib cd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ L=2 cascode holds the diode Vds equal to the copies

* z- copies, direct
XMPA1 a1 dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 1:1 copy
XMPA1C zm1 vcp a1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ cascode
XMNA1 c1 dp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 1:1 copy
XMNA1C zm1 ib c1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode
* The band-pass copy is scaled 0.88 because the excess phase of the two
* integrators lifts the band-pass peak about 10% above the damping current.
XMPA2 a2 dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.6 l=1 ad=5.104 as=5.104 pd=35.8 ps=35.8 $ 0.88 of the diode
XMPA2C zm2 vcp a2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ cascode
XMNA2 c2 dp vss vss sky130_fd_pr__nfet_01v8_lvt w=8.8 l=1 ad=2.55 as=2.55 pd=18.2 ps=18.2 $ 0.88 of the diode
XMNA2C zm2 ib c2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode

.ends
