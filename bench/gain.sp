SESQUAD low-pass gain at 10 kHz at 1, 25 and 50 uA
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/sesquad.spice
.include $ROOT/bench/lib/core_fixed.spice
.include $ROOT/bench/lib/nextstage.spice

VDD vdd 0 {vdd}
VCHIP chip 0 {vdd}

* photodiode, its DC current moved from the control block
IPD chip ipd dc 1u ac 1
CPD ipd 0 10p

XCORE ipd ilp ibp vdd chip 0 core_fixed

* next-stage loads
VLP ilp lp_load 0
XLP lp_load chip 0 nextstage
VBP ibp bp_load 0
XBP bp_load chip 0 nextstage

.control
set num_threads=1
* Each analysis runs on a clean slate, so a failed one leaves no vector
* behind for the next name to read.
ac lin 1 10k 10k
let lp_gain_1u_db = db(i(vlp))
print lp_gain_1u_db
destroy all
alter ipd dc = 25u
ac lin 1 10k 10k
let lp_gain_25u_db = db(i(vlp))
print lp_gain_25u_db
destroy all
alter ipd dc = 50u
ac lin 1 10k 10k
let lp_gain_50u_db = db(i(vlp))
print lp_gain_50u_db
.endc
.end
