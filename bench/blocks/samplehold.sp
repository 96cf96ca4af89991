samplehold lag, pedestal and droop
.option num_threads=1

Vdd vdd 0 {vdd}

* Source: 1 MHz sine through the 72 kOhm load
Vsig src 0 sin({vdd/2} 0.3 1meg)
Rsource src a 72k

* Open both switches near a crest, where the held value is flat, then track across a zero crossing
* and open again near a trough
Vs1 s1in 0 pwl(0 {vdd} 256n {vdd} 256.3n 0 1400n 0 1400.3n {vdd} 1756n {vdd} 1756.3n 0)
Vs3 s3in 0 pwl(0 0 1000n 0 1000.3n {vdd} 1256n {vdd} 1256.3n 0 2400n 0 2400.3n {vdd} 2756n {vdd} 2756.3n 0)
Xb1 s1in s1 vdd 0 ifbuf
Xb3 s3in s3 vdd 0 ifbuf
X1 a s1 s3 h1 h3 vdd 0 samplehold

.control
set num_threads=1
save v(src) v(a) v(h1) v(h3) v(vdd)
tran 0.05n 2800n
let v = v(vdd)
let half = 0.5 * v[0]

* Measure the lag at falling zero crossings
meas tran t_src1 when v(src)=half fall=1 td=1400n
meas tran t_h1 when v(h1)=half fall=1 td=1400n
meas tran t_src3 when v(src)=half fall=1 td=2400n
meas tran t_h3 when v(h3)=half fall=1 td=2400n
let lag1 = (t_h1 - t_src1) * 1e9
let lag3 = (t_h3 - t_src3) * 1e9
let track_lag_ns = (lag1 + lag3 + abs(lag1 - lag3)) / 2

* Measure the pedestals across each opening edge
meas tran h1_before find v(h1) at=255n
meas tran h1_after find v(h1) at=276n
meas tran h3_before find v(h3) at=1255n
meas tran h3_after find v(h3) at=1276n
let pedestal1_mv = (h1_after - h1_before) * 1e3
let pedestal3_mv = (h3_after - h3_before) * 1e3
let pedestal_mismatch_mv = pedestal1_mv - pedestal3_mv
meas tran h1_low_before find v(h1) at=1755n
meas tran h1_low_after find v(h1) at=1776n
meas tran h3_low_before find v(h3) at=2755n
meas tran h3_low_after find v(h3) at=2776n
let pedestal1_low_mv = (h1_low_after - h1_low_before) * 1e3
let pedestal3_low_mv = (h3_low_after - h3_low_before) * 1e3

* Measure the droop over 730 to 750 ns holds
meas tran h1_end find v(h1) at=1006n
meas tran h3_end find v(h3) at=2026n
let droop1 = (h1_end - h1_after) * 1e3
let droop3 = (h3_end - h3_after) * 1e3
let droop_mv = (abs(droop1) + abs(droop3) + abs(abs(droop1) - abs(droop3))) / 2

echo "track_lag_ns = $&track_lag_ns"
echo "pedestal_mv = $&pedestal1_mv"
echo "pedestal_mv = $&pedestal3_mv"
echo "pedestal_low_mv = $&pedestal1_low_mv"
echo "pedestal_low_mv = $&pedestal3_low_mv"
echo "pedestal_mismatch_mv = $&pedestal_mismatch_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
