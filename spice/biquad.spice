* biquad core
.subckt biquad in a ilp ibp zr zn cal vcm ib0 ib1 ib2 ib3 ibw2 ibw3 vdd vss

* cells
XC0 vcm in a ib0 vdd vss cccf0
XC1 vcm w2 a ibp ib1 vdd vss cccf1
XC2 vcm w3 a ilp zr zn cal a w2 ib2 ibw2 vdd vss cccfb2
XC3 vcm w2 b b w3 ib3 ibw3 vdd vss cccfb3

* integrating capacitors
XCA a vss mim20p
XCB b vss mim20p

* wire estimates
CWA a vss 20f
CWB b vss 20f
CWW2 w2 vss 20f
CWW3 w3 vss 20f
.ends
