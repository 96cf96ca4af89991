* Core at a fixed code
.subckt core_fixed ipd ilp ibp vdd chip vss

* reference current
IREF chip iref 4u
RREF chip iref 10meg

* code 25 and idle calibration controls
VC0 code0 vss {vdd}
VC1 code1 vss 0
VC2 code2 vss 0
VC3 code3 vss {vdd}
VC4 code4 vss {vdd}
VC5 code5 vss 0
VOFF off vss 0

XIP ipd ilp ibp iref code0 code1 code2 code3 code4 code5 off off off off off off
+ off off off off off off off off cmp vdd vss sesquad
.ends
