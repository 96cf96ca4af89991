strongarm decisions, decision time, kickback and offset
.option num_threads=1

Vdd vdd 0 {vdd}

* Clock, 1 MHz with 1 ns edges, through the interface buffer
Vclk clkin 0 pulse(0 {vdd} 200n 1n 1n 499n 1000n)
Xclk clkin clk vdd 0 ifbuf

* Inputs: strobe 0 at zero difference, then -2, +2, -2 mV at 0.9 V and +2, -2 mV at 0.6 and 1.2 V
Vstimp sp 0 pwl(0 0.9 750n 0.9 751n 0.899 1750n 0.899 1751n 0.901 2750n 0.901 2751n 0.899
+ 3750n 0.899 3751n 0.601 4750n 0.601 4751n 0.599 5750n 0.599 5751n 1.201 6750n 1.201 6751n 1.199)
Vstimn sn 0 pwl(0 0.9 750n 0.9 751n 0.901 1750n 0.901 1751n 0.899 2750n 0.899 2751n 0.901
+ 3750n 0.901 3751n 0.599 4750n 0.599 4751n 0.601 5750n 0.601 5751n 1.199 6750n 1.199 6751n 1.201)
Voff dp sp dc 0

* Hold capacitors as in samplehold; 500 kOhm keeps them floating through a decision
Rp dp inp 500k
Rn sn inn 500k
XCp inp 0 sky130_fd_pr__cap_mim_m3_1 w=6.18 l=6.18
XCn inn 0 sky130_fd_pr__cap_mim_m3_1 w=6.18 l=6.18

X1 clk inp inn q qb vdd 0 strongarm
Cq q 0 5f
Cqb qb 0 5f

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(q) v(qb) v(vdd) v(x1.x) i(vdd)
tran 0.1n 7700n
let half = 0.5 * v(vdd)[0]

* Read each decision during clk high and again just before the next strobe
meas tran q2 find v(q) at=2600n
meas tran q3 find v(q) at=3600n
meas tran q4 find v(q) at=4600n
meas tran q5 find v(q) at=5600n
meas tran q6 find v(q) at=6600n
meas tran q7 find v(q) at=7600n
meas tran h2 find v(q) at=3150n
meas tran h3 find v(q) at=4150n
meas tran h4 find v(q) at=5150n
meas tran h5 find v(q) at=6150n
meas tran h6 find v(q) at=7150n
let q_p900 = q2 gt half
let q_m900 = q3 gt half
let q_p600 = q4 gt half
let q_m600 = q5 gt half
let q_p1200 = q6 gt half
let q_m1200 = q7 gt half
let wrong = (1 - q_p900) + q_m900 + (1 - q_p600) + q_m600 + (1 - q_p1200) + q_m1200
let slips = (h2 lt half) + (h3 gt half) + (h4 lt half) + (h5 gt half) + (h6 lt half)
let wrong_decisions = wrong + slips

* Time each decision from the clock edge to the output crossing
meas tran tc2 when v(clk)=half rise=1 td=2150n
meas tran tc3 when v(clk)=half rise=1 td=3150n
meas tran tc4 when v(clk)=half rise=1 td=4150n
meas tran tc5 when v(clk)=half rise=1 td=5150n
meas tran tc6 when v(clk)=half rise=1 td=6150n
meas tran tc7 when v(clk)=half rise=1 td=7150n
meas tran tq2 when v(q)=half rise=1 td=2150n
meas tran tq3 when v(qb)=half rise=1 td=3150n
meas tran tq4 when v(q)=half rise=1 td=4150n
meas tran tq5 when v(qb)=half rise=1 td=5150n
meas tran tq6 when v(q)=half rise=1 td=6150n
meas tran tq7 when v(qb)=half rise=1 td=7150n
let delays = vector(6)
let delays[0] = tq2 - tc2
let delays[1] = tq3 - tc3
let delays[2] = tq4 - tc4
let delays[3] = tq5 - tc5
let delays[4] = tq6 - tc6
let delays[5] = tq7 - tc7
let decision_ns = vecmax(delays) * 1e9

* Kickback onto the hold capacitors, from before the edge to the instant x falls through half supply
meas tran tx2 when v(x1.x)=half fall=1 td=2150n
meas tran tx4 when v(x1.x)=half fall=1 td=4150n
meas tran tx6 when v(x1.x)=half fall=1 td=6150n
meas tran p2a find v(inp) at=2195n
meas tran n2a find v(inn) at=2195n
meas tran p2b find v(inp) at=tx2
meas tran n2b find v(inn) at=tx2
meas tran p4a find v(inp) at=4195n
meas tran n4a find v(inn) at=4195n
meas tran p4b find v(inp) at=tx4
meas tran n4b find v(inn) at=tx4
meas tran p6a find v(inp) at=6195n
meas tran n6a find v(inn) at=6195n
meas tran p6b find v(inp) at=tx6
meas tran n6b find v(inn) at=tx6
let kick_cm = vector(3)
let kick_diff = vector(3)
let kick_cm[0] = ((p2b - p2a) + (n2b - n2a)) / 2
let kick_cm[1] = ((p4b - p4a) + (n4b - n4a)) / 2
let kick_cm[2] = ((p6b - p6a) + (n6b - n6a)) / 2
let kick_diff[0] = (p2b - p2a) - (n2b - n2a)
let kick_diff[1] = (p4b - p4a) - (n4b - n4a)
let kick_diff[2] = (p6b - p6a) - (n6b - n6a)
let kick_cm_mv = vecmax(abs(kick_cm)) * 1e3
let kick_diff_mv = vecmax(abs(kick_diff)) * 1e3

* Average the supply current over one strobe period, clock buffer included
meas tran iavg avg i(vdd) from=2195n to=3195n
let idd_ua = -iavg * 1e6

echo "q_p900 = $&q_p900"
echo "q_m900 = $&q_m900"
echo "q_p600 = $&q_p600"
echo "q_m600 = $&q_m600"
echo "q_p1200 = $&q_p1200"
echo "q_m1200 = $&q_m1200"
echo "wrong_decisions = $&wrong_decisions"
echo "decision_ns = $&decision_ns"
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "idd_ua = $&idd_ua"

* Search the trip point of strobe 0 by bisection over +-20 mV
set lo = -0.02
set hi = 0.02
let step = 0
while step lt 10
  let trial = ($lo + $hi) / 2
  set trialv = "$&trial"
  alter voff dc = $trialv
  tran 0.1n 450n
  let qend = v(q)[length(v(q)) - 1]
  let vhalf = 0.5 * v(vdd)[0]
  if qend gt vhalf
    set hi = "$trialv"
  else
    set lo = "$trialv"
  end
  destroy
  let step = step + 1
end
let offset_mv = ($lo + $hi) / 2 * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
