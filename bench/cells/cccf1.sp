cccf1 Rx at the nominal bias
.option num_threads=1

Vdd vdd 0 {vdd}

* Centre Y in the cell window from replica diodes, as vcmgen does
* A fixed 0.85 V leaves the cell outside its window at ss_cold, where Rx
* then reads near 15 kOhm.
Xrn vdd rn rn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
Irn vdd rn 2u
Xrp 0 rp rp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
Irp rp 0 2u
Bcm cm 0 v = (v(vdd) - v(vdd, rp) + v(rn)) / 2

* Follower under test, AC current into x, both Z- outputs held at mid supply
Vy y cm 0
Vz1 zm1 0 {vdd/2}
Vz2 zm2 0 {vdd/2}
Ib vdd ib 4u
Ix x 0 dc 0 ac -1
X1 y x zm1 zm2 ib vdd 0 cccf1

.control
set num_threads=1
op
let y_v = v(cm)
let x_v = v(x)
let iz1_ua = -i(vz1) * 1e6
let iz2_ua = -i(vz2) * 1e6
echo "y_v = $&y_v"
echo "x_v = $&x_v"
echo "iz1_ua = $&iz1_ua"
echo "iz2_ua = $&iz2_ua"
ac lin 1 10k 10k
let rx_kohm = mag(v(x)) / 1e3
echo "rx_kohm = $&rx_kohm"
.endc
.end
