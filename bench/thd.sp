SESQUAD low-pass distortion at 100 kHz
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/sesquad.spice
.include $ROOT/bench/lib/core_fixed.spice
.include $ROOT/bench/lib/nextstage.spice

VDD vdd 0 {vdd}
VCHIP chip 0 {vdd}

* photodiode swinging 0 to 50 uA
IPD chip ipd dc 25u sin(25u 25u 100k)
CPD ipd 0 10p

XCORE ipd ilp ibp vdd chip 0 core_fixed

* next-stage loads
VLP ilp lp_load 0
XLP lp_load chip 0 nextstage
VBP ibp bp_load 0
XBP bp_load chip 0 nextstage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* A 20 ns step cap gives 500 points a period of the tone and read -47.39 dB
* at tt against -47.40 dB with 5 ns.
tran 5n 100u 0 20n
let ilp = i(vlp)
wrdata thd.txt ilp
.endc
.end
