latch decisions at a shifted common mode
.option num_threads=1

Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Vcm cm 0 {vdd/2 + cm_shift}
Vsref sref 0 0

* Differential step and trip point, set from the control block
Vstep step 0 dc 2m
Vtrip trip 0 dc 0

* Path with the real 125 ns strobe, one decision a microsecond
* The rload node moves between the phase-1 and phase-3 instants so that
* h1 - h3 is trip - step, trip + step, trip - step and so on, period by period.
Vphase phase 0 pulse(1 -1 400n 1n 1n 499n 1000n)
Valternate alternate 0 pulse(-1 1 900n 1n 1n 999n 2000n)
Bdrive drive 0 v = v(cm) + 0.5 * v(phase) * (v(alternate) * v(step) + v(trip))
Xload a drive 0 rload
Cwire a 0 10f
Vs1 s1_in 0 pulse(0 {vdd} 0 1n 1n 249n 1000n)
Vs3 s3_in 0 pulse(0 {vdd} 500n 1n 1n 249n 1000n)
Vstrobe strobe_in 0 pulse(0 {vdd} 875n 1n 1n 124n 1000n)
Xs1 s1_in s1 vdd 0 ifbuf
Xs3 s3_in s3 vdd 0 ifbuf
Xstrobe strobe_in strobe vdd 0 ifbuf
Xhold a vref s1 s3 sref h1 h3 vdd 0 samplehold
Xlatch strobe h1 h3 q qb vdd 0 strongarm
Cq q 0 5f
Cqb qb 0 5f

* Same path with a 1 us strobe, every period twice as long, to time slow decisions
Vslow_phase slow_phase 0 pulse(1 -1 400n 1n 1n 1499n 2000n)
Vslow_alternate slow_alternate 0 pulse(-1 1 1900n 1n 1n 1999n 4000n)
Bslow_drive slow_drive 0 v = v(cm) + 0.5 * v(slow_phase) * (v(slow_alternate) * v(step) + v(trip))
Xslow_load slow_a slow_drive 0 rload
Cslow_wire slow_a 0 10f
Vslow_s1 slow_s1_in 0 pulse(0 {vdd} 0 1n 1n 249n 2000n)
Vslow_s3 slow_s3_in 0 pulse(0 {vdd} 500n 1n 1n 249n 2000n)
Vslow_strobe slow_strobe_in 0 pulse(0 {vdd} 875n 1n 1n 999n 2000n)
Xslow_s1 slow_s1_in slow_s1 vdd 0 ifbuf
Xslow_s3 slow_s3_in slow_s3 vdd 0 ifbuf
Xslow_strobe slow_strobe_in slow_strobe vdd 0 ifbuf
Xslow_hold slow_a vref slow_s1 slow_s3 sref slow_h1 slow_h3 vdd 0 samplehold
Xslow_latch slow_strobe slow_h1 slow_h3 slow_q slow_qb vdd 0 strongarm
Cslow_q slow_q 0 5f
Cslow_qb slow_qb 0 5f

.control
set num_threads=1
save v(vdd) v(cm) v(q) v(qb) v(xlatch.x) v(xlatch.y) v(slow_q) v(slow_strobe) v(xslow_latch.x) v(xslow_latch.y)

* Find the trip point of the path at this common mode on the first long strobe
alter vstep dc = 0
set lo = -0.05
set hi = 0.05
alter vtrip dc = $lo
tran 0.1n 1870n
let qend = v(slow_q)[length(v(slow_q)) - 1] gt 0.5 * v(vdd)[0]
set q_lo = "$&qend"
destroy
alter vtrip dc = $hi
tran 0.1n 1870n
let qend = v(slow_q)[length(v(slow_q)) - 1] gt 0.5 * v(vdd)[0]
set q_hi = "$&qend"
destroy

* Step about zero where the latch never trips, for example when it cannot decide
set tripv = 0
if $q_lo or not $q_hi
  echo "no trip point within +-50 mV, stepping about zero"
else
  let count = 0
  while count lt 10
    let middle = ($lo + $hi) / 2
    set middlev = "$&middle"
    alter vtrip dc = $middlev
    tran 0.1n 1870n
    let qend = v(slow_q)[length(v(slow_q)) - 1] gt 0.5 * v(vdd)[0]
    if qend
      set hi = "$middlev"
    else
      set lo = "$middlev"
    end
    destroy
    let count = count + 1
  end
  let trip_point = ($lo + $hi) / 2
  let trip_mv = trip_point * 1e3
  set tripv = "$&trip_point"
  echo "trip_mv = $&trip_mv"
end

* Step 2 mV either side of the trip point
alter vstep dc = 2m
alter vtrip dc = $tripv
tran 0.1n 9900n
let half = 0.5 * v(vdd)[0]
let cm_v = v(cm)[0]

* Read each decision where the logic does, at the strobe's falling edge
* A stale output can match by chance, so x and y must also have parted in this strobe.
meas tran q1 find v(q) at=2000n
meas tran qb1 find v(qb) at=2000n
meas tran x1 find v(xlatch.x) at=2000n
meas tran y1 find v(xlatch.y) at=2000n
meas tran q2 find v(q) at=3000n
meas tran qb2 find v(qb) at=3000n
meas tran x2 find v(xlatch.x) at=3000n
meas tran y2 find v(xlatch.y) at=3000n
meas tran q3 find v(q) at=4000n
meas tran qb3 find v(qb) at=4000n
meas tran x3 find v(xlatch.x) at=4000n
meas tran y3 find v(xlatch.y) at=4000n
meas tran q4 find v(q) at=5000n
meas tran qb4 find v(qb) at=5000n
meas tran x4 find v(xlatch.x) at=5000n
meas tran y4 find v(xlatch.y) at=5000n
let right1 = (q1 gt half) and (qb1 lt half) and (y1 - x1 gt half)
let right2 = (q2 lt half) and (qb2 gt half) and (x2 - y2 gt half)
let right3 = (q3 gt half) and (qb3 lt half) and (y3 - x3 gt half)
let right4 = (q4 lt half) and (qb4 gt half) and (x4 - y4 gt half)
let wrong_decisions = 4 - right1 - right2 - right3 - right4

* Time each long-strobe decision until x and y part by half the supply
* A strobe with no decision reads as its whole 1 us.
let gap = abs(v(xslow_latch.x) - v(xslow_latch.y))
let strobe_high = v(slow_strobe) gt half
let delays = vector(4)
let index = 0
while index lt 4
  let start = 2875e-9 + 2e-6 * index
  let window = (time ge start - 100e-9) and (time le start + 1e-6)
  let rise = vecmin(time + (1 - (window and strobe_high)))
  let decided = vecmin(time + (1 - (window and strobe_high and gap gt half)))
  let late = decided gt start + 1e-6
  let delays[index] = decided - late * (decided - start - 1e-6) - rise
  let index = index + 1
end
let decision_ns = vecmax(delays) * 1e9

echo "cm_v = $&cm_v"
echo "wrong_decisions = $&wrong_decisions"
echo "decision_ns = $&decision_ns"
.endc
.end
