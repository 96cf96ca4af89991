latch input offset through the hold pair
.option num_threads=1

Vdd vdd 0 {vdd}

* Drive the rload node and vref from one source
Vref vref 0 {vdd/2}
Vdiff drive vref dc 0
Xload a drive 0 rload
Cwire a 0 10f

* Sample as in the offset trim, both switches open at 300 ns
Vtrack track 0 pwl(0 {vdd} 300n {vdd} 301n 0)
Xs1 track s1 vdd 0 ifbuf
Xsref track sref vdd 0 ifbuf
Vs3 s3 0 0
Xhold a vref s1 s3 sref h1 h3 vdd 0 samplehold

* Strobe for 125 ns, half a clock after the switches open
Vstrobe strobe_in 0 pulse(0 {vdd} 425n 1n 1n 124n 1000n)
Xstrobe strobe_in strobe vdd 0 ifbuf
Xlatch strobe h1 h3 q qb vdd 0 strongarm
Cq q 0 5f
Cqb qb 0 5f

.control
set num_threads=1
save v(q) v(vdd)

* Check that the search range brackets the trip point
* The range is twenty times the offset row, so a latch drawn far off still
* reads as an offset for the model instead of voiding the bench.
set lo = -0.2
set hi = 0.2
alter vdiff dc = $lo
tran 0.1n 550n
let qend = v(q)[length(v(q)) - 1] gt 0.5 * v(vdd)[0]
set q_lo = "$&qend"
destroy
alter vdiff dc = $hi
tran 0.1n 550n
let qend = v(q)[length(v(q)) - 1] gt 0.5 * v(vdd)[0]
set q_hi = "$&qend"
destroy
if $q_lo or not $q_hi
  echo "Error: the latch trip point lies outside +-200 mV"
end

* Bisect on the differential input, the mismatch draw stays the same
let step = 0
while step lt 12
  let trial = ($lo + $hi) / 2
  set trialv = "$&trial"
  alter vdiff dc = $trialv
  tran 0.1n 550n
  let qend = v(q)[length(v(q)) - 1]
  let half = 0.5 * v(vdd)[0]
  if qend gt half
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
