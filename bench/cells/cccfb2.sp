cccfb2 input resistance at X
.option num_threads=1

Vdd vdd 0 {vdd}

* Bias both inputs at the nominal code, the buffer at half
Iib vdd ib 4u
Iibw vdd ibw 2u

* Centre Y and node in the follower window from replica diodes, as vcmgen does
* A fixed 0.85 V sits near the top of the window at ss_cold and reads a far
* higher Rx there than the chip will see.
Xrn vdd rn rn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
Irn vdd rn 2u
Xrp 0 rp rp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
Irp rp 0 2u
Bcm cm 0 v = (v(vdd) - v(vdd, rp) + v(rn)) / 2
Vy y cm 0
Vnode node cm 0

* Hold the outputs at mid supply with the calibration copies off
Vza za 0 {vdd/2}
Vzlp zlp 0 {vdd/2}
Vzr zr 0 {vdd/2}
Vzret zret 0 {vdd/2}
Vcal cal 0 0
Rw w 0 1e9

* Drive X with a unit AC current at zero DC
Ix 0 x dc 0 ac 1

X1 y x za zlp zr zret cal node w ib ibw vdd 0 cccfb2

.control
set num_threads=1
op
let y_v = v(y)
let x_v = v(x)
echo "y_v = $&y_v"
echo "x_v = $&x_v"
ac lin 1 1k 1k
let rx_kohm = mag(v(x)) / 1e3
echo "rx_kohm = $&rx_kohm"
.endc
.end
