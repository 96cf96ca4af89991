cell resistance at X over the bias codes
.option num_threads=1

Vdd vdd 0 {vdd}

* Hold Y and the buffer nodes at 0.858 V, the vcm that vcmgen gives at tt
Vy y 0 0.858

* Input follower
Ib0 vdd ib0 4u
Vz0 z0 0 {vdd/2}
Ix0 0 x0 dc 0 ac 1
X0 y x0 z0 ib0 vdd 0 cccf0

* Damping cell
Ib1 vdd ib1 4u
Vz1a z1a 0 {vdd/2}
Vz1b z1b 0 {vdd/2}
Ix1 0 x1 dc 0 ac 1
X1 y x1 z1a z1b ib1 vdd 0 cccf1

* Low-pass cell, calibration copies off
Ib2 vdd ib2 4u
Ibw2 vdd ibw2 2u
Vz2a z2a 0 {vdd/2}
Vz2lp z2lp 0 {vdd/2}
Vz2r z2r 0 {vdd/2}
Vz2ret z2ret 0 {vdd/2}
Vcal cal 0 0
Rw2 w2 0 1e9
Ix2 0 x2 dc 0 ac 1
X2 y x2 z2a z2lp z2r z2ret cal y w2 ib2 ibw2 vdd 0 cccfb2

* Integrator cell
Ib3 vdd ib3 4u
Ibw3 vdd ibw3 4u
Vz3 z3 0 {vdd/2}
Rw3 w3 0 1e9
Ix3 0 x3 dc 0 ac 1
X3 y x3 z3 y w3 ib3 ibw3 vdd 0 cccfb3

.control
set num_threads=1

* Set the DAC current of each code, Iref (29.5 + code)/54 with Iref = 4 uA
foreach code 0 25 63
  let ib = 4e-6 * (29.5 + $code) / 54
  set ibv = "$&ib"
  let ibw_half = ib / 2
  set ibwv = "$&ibw_half"
  alter ib0 dc = $ibv
  alter ib1 dc = $ibv
  alter ib2 dc = $ibv
  alter ibw2 dc = $ibwv
  alter ib3 dc = $ibv
  alter ibw3 dc = $ibv
  ac lin 1 10k 10k
  let rx0 = mag(v(x0)) / 1e3
  let rx1 = mag(v(x1)) / 1e3
  let rx2 = mag(v(x2)) / 1e3
  let rx3 = mag(v(x3)) / 1e3
  echo "rx_cccf0_code{$code}_kohm = $&rx0"
  echo "rx_cccf1_code{$code}_kohm = $&rx1"
  echo "rx_cccfb2_code{$code}_kohm = $&rx2"
  echo "rx_cccfb3_code{$code}_kohm = $&rx3"
  destroy
end
.endc
.end
