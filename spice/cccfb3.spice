* cccfb3 integrating current follower with buffer
.subckt cccfb3 y x zm node w ib ibw vdd vss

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
XMN2 dn p1 x x sky130_fd_pr__nfet_01v8_lvt w=31 l=1 ad=8.99 as=8.99 pd=62.6 ps=62.6 $ as in cccf0; the followers here run four times as wide at the same density
XMP2 dp n1 x x sky130_fd_pr__pfet_01v8_lvt w=62 l=1 ad=17.98 as=17.98 pd=124.6 ps=124.6 $ twice the nmos width, so both halves of the pair carry the same current

* pmos mirror of MN2, low-voltage cascode
XMPD ad dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ short for a high mirror pole, Vds held by the cascode
XMPDC dn vcp ad vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ L=2 cascode holds the diode Vds equal to the copies

* nmos mirror of MP2, low-voltage cascode
XMND cd dp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ nmos mirror diode, L=1 against DIBL
XMNDC dp ib cd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ L=2 cascode holds the diode Vds equal to the copies

* z- into node b, direct
* The loop's inversion sits in cccfb2's output into node A, so this copy
* needs no turnaround, whose noise node B would amplify.
XMPA1 a1 dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 1:1 copy
XMPA1C zm vcp a1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ cascode
XMNA1 c1 dp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 1:1 copy
XMNA1C zm ib c1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode

* buffer bias from ibw
XMWB ibw ibw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ ibw diode
XMWS1 wn1 ibw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ buffer follower sink, Ibw
XMWS2 wpb ibw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ pmos bias branch of the buffer, Ibw
XMWBP wpb wpb swb vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ pmos bias diode of the buffer
XMWSP wp1 wpb sws vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ buffer follower source, Ibw
XRSWB vdd swb vss sky130_fd_pr__res_high_po_0p35 l=10 $ 10.5k, degenerates the pmos bias mirror as in the cell
XRSWS vdd sws vss sky130_fd_pr__res_high_po_0p35 l=10 $ matched to XRSWB

* buffer loop, output branch at 4 Ibw
* This buffer drives X of cccfb2, whose copies reach ilp directly, so it
* keeps its full bias while cccfb2's own buffer runs at half.
XMWN1 vdd node wn1 wn1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ cell density at half length, small gate load on the node
XMWP1 vss node wp1 wp1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ twice the nmos follower width
XMWN2 vdd wp1 w w sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 4 x follower, Rw near Rx/5
XMWP2 vss wn1 w w sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ twice the nmos output width

.ends
