* Common-mode and reference generator
.subckt vcmgen vcm vref ibcm vdd vss

* bias from the DAC
XMBN ibcm ibcm vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ibcm diode, 2 uA
XMSP pt ibcm vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds the pmos doubler, Vds down to 0.3 V at ss_cold
XMS2 pbias ibcm vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPS nt pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ feeds the nmos doubler

* twice Vsg below vdd
* The cells' X sits one Vsg - Vgs away from Y, so vcm must sit at
* vdd/2 - (Vsg - Vgs) to centre both windows. Two doubled replicas give
* exactly that from vdd - 2 Vsg and 2 Vgs.
XMPM pt gpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ near the followers' 0.1 uA/um
XRP1 vdd gp vss sky130_fd_pr__res_high_po_0p35 l=1000 $ 1M, equal halves double Vsg
XRP2 gp pt vss sky130_fd_pr__res_high_po_0p35 l=1000 $ matched to XRP1
VPRBP gp gpg 0 $ loop probe, 0 V, where the vcm_loop bench breaks this loop

* twice Vgs above vss
XMNM nt gng vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ near the output pair's 0.15 uA/um
XRN1 nt gn vss sky130_fd_pr__res_high_po_0p35 l=1000 $ 1M, equal halves double Vgs
XRN2 gn vss vss sky130_fd_pr__res_high_po_0p35 l=1000 $ matched to XRN1
VPRBN gn gng 0 $ loop probe, 0 V, where the vcm_loop bench breaks this loop

* average of the two
XRA pt vcm0 vss sky130_fd_pr__res_high_po_0p35 l=360 $ 360k, 1.1 uA at most at ss_cold from the 2 uA doublers
XRB nt vcm0 vss sky130_fd_pr__res_high_po_0p35 l=360 $ matched to XRA

* second pole
* vcm noise reaches the output through the grounded integrating capacitors,
* rising with frequency, so the bus is filtered twice, at 540 kHz and 270 kHz.
* The capacitors are small because the 180k of the averager charges them at
* start-up, and vcm must settle to 1 mV within 20 us of the supply.
XRF vcm0 vcm vss sky130_fd_pr__res_high_po_0p35 l=171 $ 180k

* Divider for vref
XR3 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=440 $ 2 uA from vdd
XR4 vref vss vss sky130_fd_pr__res_high_po_0p35 l=440 $ matched to XR3

* Decoupling
XC1 vcm0 vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 1.65 pF
XC2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 3.3 pF in two units
XC3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC4 vref vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 3.3 pF on vref
XC5 vref vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72

Cw1 pt vss 3f $ wire estimate
Cw2 nt vss 3f $ wire estimate
Cw5 gp vss 2f $ wire estimate
Cw6 gn vss 2f $ wire estimate
Cw7 pbias vss 2f $ wire estimate
Cw8 ibcm vss 3f $ wire estimate
Cw3 vcm vss 10f $ wire estimate
Cw9 vcm0 vss 5f $ wire estimate
Cw4 vref vss 5f $ wire estimate

.ends
