* cccfb2 low-pass current follower with buffer
.subckt cccfb2 y x za zlp zr zret cal node w ib ibw vdd vss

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

* z- to the low-pass output, or to rload during calibration
* W3 carries node B with the sign that cccfb3's direct copy gives it, so
* a direct copy here keeps ilp in phase with the photocurrent.
XMPA1 a5 dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 1:1 copy
XMPA1C zo vcp a5 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ cascode
XMNA1 c5 dp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 1:1 copy
XMNA1C zo ib c5 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode

* z+ into node A through turnarounds, the loop's one inversion
XMPC1 a1 dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 1:1 copy
XMPC1C t1 vcp a1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ cascode
XMNT1C t1 ib c1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode
XMNT1 c1 t1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ turnaround diode
XMNZ e1 t1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 1:1 copy
XMNZC za ib e1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode
XMNC2 c2 dp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 1:1 copy
XMNC2C t2 ib c2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode
XMPT2C t2 vcp a2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ cascode
XMPT2 a2 t2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ turnaround diode
XMPZ e2 t2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 1:1 copy
XMPZC za vcp e2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ cascode

* output steering
* The trim nulls the very copy that feeds ilp, because a second copy for
* rload would differ from it by its own class-AB copy mismatch, which is
* larger than the trim step.
XMSLN zo calb zlp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ to ilp after calibration
XMSLP zo cal zlp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos half, ilp may sit near vdd/2
XMSRN zo cal zr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ to rload while calibrating
XMSRP zo calb zr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos half, rload swings to vref + 0.35 V

* z+ into vref, calibration only
* This copy returns the rload current to vref, so the divider carries no
* signal and vref does not ripple at the test frequency.
XMPN1 a6 t2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ copy of the pmos turnaround
XMPN1C r6 vcp a6 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ cascode
XMPNS zret calb r6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the copy after calibration
XMNN1 c7 t1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ copy of the nmos turnaround
XMNN1C r7 ib c7 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode
XMNNS zret cal r7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, no current while off

* copy enable
XMIP calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMIN calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter

* buffer bias from ibw
XMWB ibw ibw vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ ibw diode at Ibw/2
XMWS1 wn1 ibw vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ buffer follower sink, Ibw/2
XMWS2 wpb ibw vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ pmos bias branch of the buffer, Ibw/2
XMWBP wpb wpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ pmos bias diode of the buffer
XMWSP wp1 wpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ buffer follower source, Ibw/2

* buffer loop, output branch at 4 Ibw, 8 times its followers
XMWN1 vdd node wn1 wn1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ cell density at half length, small gate load on the node
XMWP1 vss node wp1 wp1 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ twice the nmos follower width
XMWN2 vdd wp1 w w sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 4 x follower, Rw near Rx/5
XMWP2 vss wn1 w w sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ twice the nmos output width

.ends
