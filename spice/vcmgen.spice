* Common-mode and reference generator
.subckt vcmgen vcm vref ibcm vdd vss

* bias from the DAC
XMBN ibcm ibcm vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ibcm diode, 4 uA
XMSP pt ibcm vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ feeds the pmos doubler, Vds down to 0.25 V at ss_cold
XMS2 pbias ibcm vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPS nt pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ feeds the nmos doubler

* twice Vsg below vdd
* The cells' X sits one Vsg - Vgs away from Y, so vcm must sit at
* vdd/2 - (Vsg - Vgs) to centre both windows. Two doubled replicas give
* exactly that from vdd - 2 Vsg and 2 Vgs.
XMPM pt gpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ near the followers' 0.1 uA/um
XRP1 vdd gp vss sky130_fd_pr__res_high_po_0p35 l=1000 $ 1M, equal halves double Vsg
XRP2 gp pt vss sky130_fd_pr__res_high_po_0p35 l=1000 $ matched to XRP1
VPRBP gp gpg 0 $ loop probe, 0 V, where the vcm_loop bench breaks this loop

* twice Vgs above vss
XMNM nt gng vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ near the output pair's 0.15 uA/um
XRN1 nt gn vss sky130_fd_pr__res_high_po_0p35 l=1000 $ 1M, equal halves double Vgs
XRN2 gn vss vss sky130_fd_pr__res_high_po_0p35 l=1000 $ matched to XRN1
VPRBN gn gng 0 $ loop probe, 0 V, where the vcm_loop bench breaks this loop

* average of the two
* The halves are as low as the doublers' 4 uA allows, so that vcm settles within
* 5 us of the supply ramp with 10 pF on it.
XRA pt vcm vss sky130_fd_pr__res_high_po_0p35 l=180 $ 180k, 2.2 uA at most at ss_cold
XRB nt vcm vss sky130_fd_pr__res_high_po_0p35 l=180 $ matched to XRA

* Divider for vref
XR3 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=440 $ 2 uA from vdd
XR4 vref vss vss sky130_fd_pr__res_high_po_0p35 l=440 $ matched to XR3

* Decoupling
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 10 pF in six units, a 180 kHz corner with 90k
XC2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC13 vref vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 3.3 pF on vref
XC14 vref vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72

Cw1 pt vss 3f $ wire estimate
Cw2 nt vss 3f $ wire estimate
Cw5 gp vss 2f $ wire estimate
Cw6 gn vss 2f $ wire estimate
Cw7 pbias vss 2f $ wire estimate
Cw8 ibcm vss 3f $ wire estimate
Cw3 vcm vss 10f $ wire estimate
Cw4 vref vss 5f $ wire estimate

.ends
