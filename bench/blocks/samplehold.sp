samplehold held values, pedestal and droop
.option num_threads=1

Vdd vdd 0 {vdd}

* Sine source through the rload resistance
Vsig src 0 sin({vdd/2} 0.3 1meg)
Rsig src a 72k

* Equal DC inputs at vref and 0.3 V either side
Vlow low 0 {vdd/2-0.3}
Vmid mid 0 {vdd/2}
Vhigh high 0 {vdd/2+0.3}
Rlow low alow 72k
Rmid mid amid 72k
Rhigh high ahigh 72k

* Open s1 and s3 half a period apart and strobe the latch half a 4 MHz clock later
* Each switch opens one sampling delay after its control falls.
* s3 tracks only from half a clock after s1 opens, so that node a never carries both hold capacitors.
* First pair near the sine's zero crossings (1.0 and 1.5 us), second pair near its crests (2.25 and 2.75 us)
Vs1 s1in 0 pwl(0 {vdd} 999.5n {vdd} 1000.5n 0 1874.5n 0 1875.5n {vdd} 2249.5n {vdd} 2250.5n 0)
Vs3 s3in 0 pwl(0 0 1124.5n 0 1125.5n {vdd} 1499.5n {vdd} 1500.5n 0 2374.5n 0 2375.5n {vdd} 2749.5n {vdd} 2750.5n 0)
Vclk clkin 0 pwl(0 0 1624.5n 0 1625.5n {vdd} 1749.5n {vdd} 1750.5n 0 2874.5n 0 2875.5n {vdd} 2999.5n {vdd} 3000.5n 0)
Xb1 s1in s1 vdd 0 ifbuf
Xb3 s3in s3 vdd 0 ifbuf
Xbc clkin clk vdd 0 ifbuf

* Each hold pair loaded by its latch
* Reference input held at vref and its switch off, as in the f0 search
Vr r 0 {vdd/2}
Vsref sref 0 0
X1 a r s1 s3 sref h1 h3 vdd 0 samplehold
X2 alow r s1 s3 sref h1low h3low vdd 0 samplehold
X3 amid r s1 s3 sref h1mid h3mid vdd 0 samplehold
X4 ahigh r s1 s3 sref h1high h3high vdd 0 samplehold
XL1 clk h1 h3 q1 qb1 vdd 0 strongarm
XL2 clk h1low h3low q2 qb2 vdd 0 strongarm
XL3 clk h1mid h3mid q3 qb3 vdd 0 strongarm
XL4 clk h1high h3high q4 qb4 vdd 0 strongarm

.control
set num_threads=1
save v(src) v(h1) v(h3) v(vdd) v(x1.s1d) v(x1.s3d) v(h1low) v(h3low) v(h1mid) v(h3mid) v(h1high) v(h3high)
tran 0.1n 3200n
let half = 0.5 * v(vdd)[0]

* Find where each switch opens, behind its delay
meas tran open1_zero when v(x1.s1d)=half fall=1
meas tran open3_zero when v(x1.s3d)=half fall=1
meas tran open1_crest when v(x1.s1d)=half fall=2
meas tran open3_crest when v(x1.s3d)=half fall=2
let sample_delay_ns = (open1_zero - 1000n) * 1e9

* Compare the held values with the source where the switches open
meas tran in1_zero find v(src) at=$&open1_zero
meas tran in3_zero find v(src) at=$&open3_zero
meas tran h1_zero find v(h1) at=1620n
meas tran h3_zero find v(h3) at=1620n
meas tran in1_crest find v(src) at=$&open1_crest
meas tran in3_crest find v(src) at=$&open3_crest
meas tran h1_crest find v(h1) at=2870n
meas tran h3_crest find v(h3) at=2870n
let errors = vector(4)
let errors[0] = h1_zero - in1_zero
let errors[1] = h3_zero - in3_zero
let errors[2] = h1_crest - in1_crest
let errors[3] = h3_crest - in3_crest
let held_error_mv = vecmax(abs(errors)) * 1e3
let diff_error_zero_mv = ((h1_zero - h3_zero) - (in1_zero - in3_zero)) * 1e3
let diff_error_crest_mv = ((h1_crest - h3_crest) - (in1_crest - in3_crest)) * 1e3

* Measure the tracking lag at the falling zero crossing at 0.5 us
meas tran t_src when v(src)=half fall=1 td=300n
meas tran t_h1 when v(h1)=half fall=1 td=300n
let track_lag_ns = (t_h1 - t_src) * 1e9

* Compare h1 with h3 for equal inputs, before each strobe
meas tran dlow1 find v(h1low) at=1620n
meas tran dlow3 find v(h3low) at=1620n
meas tran dmid1 find v(h1mid) at=1620n
meas tran dmid3 find v(h3mid) at=1620n
meas tran dhigh1 find v(h1high) at=1620n
meas tran dhigh3 find v(h3high) at=1620n
let pedestals = vector(3)
let pedestals[0] = dlow1 - dlow3
let pedestals[1] = dmid1 - dmid3
let pedestals[2] = dhigh1 - dhigh3
let pedestal_mv = vecmax(abs(pedestals)) * 1e3

* Measure the pedestal itself and the droop of h1 at vref over a 600 ns hold
let before_open = open1_zero - 5n
let after_open = open1_zero + 20n
meas tran hmid_track find v(h1mid) at=$&before_open
meas tran hmid_open find v(h1mid) at=$&after_open
let pedestal_vref_mv = (hmid_open - hmid_track) * 1e3
let droop_mv = (dmid1 - hmid_open) * 1e3

echo "in1_zero = $&in1_zero"
echo "h1_zero = $&h1_zero"
echo "in3_zero = $&in3_zero"
echo "h3_zero = $&h3_zero"
echo "in1_crest = $&in1_crest"
echo "h1_crest = $&h1_crest"
echo "in3_crest = $&in3_crest"
echo "h3_crest = $&h3_crest"
echo "held_error_mv = $&held_error_mv"
echo "diff_error_zero_mv = $&diff_error_zero_mv"
echo "diff_error_crest_mv = $&diff_error_crest_mv"
echo "track_lag_ns = $&track_lag_ns"
echo "sample_delay_ns = $&sample_delay_ns"
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_vref_mv = $&pedestal_vref_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
