SESQUAD input-referred noise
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
* Read the low-pass current through a noiseless 1-ohm transresistance, because
* .noise takes only a voltage output.
VLP ilp lp_load 0
XLP lp_load chip 0 nextstage
VBP ibp bp_load 0
XBP bp_load chip 0 nextstage
HOUT out 0 VLP 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* from 10 Hz, for the average of the zero read, whose weight is flat below 10 kHz
noise v(out) IPD dec 40 10 1meg
setplot noise1
wrdata noise.txt inoise_spectrum
* per-device summary from 1 kHz to 1 MHz
* Print it into a file, because the bench reads every "name = value" line of
* the log as a figure.
noise v(out) IPD dec 20 1k 1meg 1
print all > noise_summary.txt
.endc
.end
