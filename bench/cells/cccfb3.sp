cccfb3 Rx and Rw at the nominal bias
.option num_threads=1

Vdd vdd 0 {vdd}

* Centre Y and node in the cell window from replica diodes, as vcmgen does
* A fixed 0.85 V leaves the cell outside its window at ss_cold, where Rx
* then reads near 17 kOhm.
Xrn vdd rn rn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
Irn vdd rn 2u
Xrp 0 rp rp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
Irp rp 0 2u
Bcm cm 0 v = (v(vdd) - v(vdd, rp) + v(rn)) / 2

* Follower under test, AC current into x
Vy1 y1 cm 0
Vnode1 node1 cm 0
Vz1 z1 0 {vdd/2}
Ib1 vdd ib1 4u
Ibw1 vdd ibw1 4u
Ix x1 0 dc 0 ac -1
X1 y1 x1 z1 node1 w1 ib1 ibw1 vdd 0 cccfb3

* Buffer under test, AC current into w
Vy2 y2 cm 0
Vnode2 node2 cm 0
Vz2 z2 0 {vdd/2}
Ib2 vdd ib2 4u
Ibw2 vdd ibw2 4u
Iw w2 0 dc 0 ac -1
X2 y2 x2 z2 node2 w2 ib2 ibw2 vdd 0 cccfb3

.control
set num_threads=1
op
let y_v = v(cm)
let x_v = v(x1)
let w_v = v(w2)
let iz_ua = -i(vz1) * 1e6
echo "y_v = $&y_v"
echo "x_v = $&x_v"
echo "w_v = $&w_v"
echo "iz_ua = $&iz_ua"
ac lin 1 10k 10k
let rx_kohm = mag(v(x1)) / 1e3
let rw_kohm = mag(v(w2)) / 1e3
echo "rx_kohm = $&rx_kohm"
echo "rw_kohm = $&rw_kohm"
.endc
.end
