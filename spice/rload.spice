* Calibration load resistor
.subckt rload a b vss

* Four equal poly segments, 72 kOhm in all
XR1 a n1 vss sky130_fd_pr__res_high_po_0p69 l=37 $ 0.69 um wide for matching, folds into four legs
XR2 n1 n2 vss sky130_fd_pr__res_high_po_0p69 l=37 $ same leg
XR3 n2 n3 vss sky130_fd_pr__res_high_po_0p69 l=37 $ same leg
XR4 n3 b vss sky130_fd_pr__res_high_po_0p69 l=37 $ same leg

* Leg straps
Cw1 n1 vss 2f $ wire estimate
Cw2 n2 vss 2f $ wire estimate
Cw3 n3 vss 2f $ wire estimate

.ends
