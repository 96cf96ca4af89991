cccf0 input resistance at X

* Bias as in the filter, Y at the window centre and Z+ held at mid supply
Vsupply vdd 0 {vdd}
Ibias vdd ib 4u
Vy y 0 {vcm}
Vz zp 0 {vdd/2}
Itest 0 x dc 0 ac 1
X1 y x zp ib vdd 0 cccf0

.control
set num_threads=1
op
let vx = v(x)
let iz_ua = -i(vz) * 1e6
echo "vx = $&vx"
echo "iz_ua = $&iz_ua"
ac lin 1 10k 10k
let rx_kohm = abs(v(x)) / 1e3
echo "rx_kohm = $&rx_kohm"
.endc
.end
