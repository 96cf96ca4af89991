* 20 pF MIM capacitor
.subckt mim20p top bot

* Unit plates, 1.667 pF each (c0 capm top, c1 met3 bottom)
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ twelve units under the 30 um plate limit
XC2 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit
XC3 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit
XC4 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit
XC5 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit
XC6 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit
XC7 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit
XC8 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit
XC9 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit
XC10 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit
XC11 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit
XC12 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit

.ends
