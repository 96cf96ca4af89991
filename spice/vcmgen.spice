* Common-mode and reference generator
.subckt vcmgen vcm vref vdd vss

* Replica string for vcm
XM1 ptap ptap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ the cells' p density at 5 uA
XR1 ptap vcm vss sky130_fd_pr__res_high_po_0p69 l=165 $ equal halves set the mid tap
XR2 vcm ntap vss sky130_fd_pr__res_high_po_0p69 l=165 $ matched to XR1
XM2 ntap ntap vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ the cells' n density at 5 uA

* Divider for vref
XR3 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=440 $ 2 uA from vdd
XR4 vref vss vss sky130_fd_pr__res_high_po_0p35 l=440 $ matched to XR3

* Decoupling
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 20 pF holds the vcm noise under 20 uV
XC2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC12 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC13 vref vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 3.3 pF on vref
XC14 vref vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72

Cw1 ptap vss 3f $ wire estimate
Cw2 ntap vss 3f $ wire estimate
Cw3 vcm vss 10f $ wire estimate
Cw4 vref vss 5f $ wire estimate

.ends
