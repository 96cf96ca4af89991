SESQUAD low-pass gain at 10 kHz
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/sesquad.spice
.include $ROOT/bench/lib/core_fixed.spice
.include $ROOT/bench/lib/nextstage.spice

VDD vdd 0 {vdd}
VCHIP chip 0 {vdd}

* photodiode
IPD chip ipd dc {ipd} ac 1
CPD ipd 0 10p

XCORE ipd ilp ibp vdd chip 0 core_fixed

* next-stage loads
VLP ilp lp_load 0
XLP lp_load chip 0 nextstage
VBP ibp bp_load 0
XBP bp_load chip 0 nextstage

.control
set num_threads=1
ac lin 1 10k 10k
let lp_gain_db = db(i(vlp))
print lp_gain_db
.endc
.end
