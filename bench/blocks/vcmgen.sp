vcmgen levels, follower headroom and current
.option num_threads=1

Vdd vdd 0 {vdd}
* bias as from the DAC, off its own supply so that idd stays the block's
Vddb vddb 0 {vdd}
Icm vddb ibcm 2u
X1 vcm vref ibcm vdd 0 vcmgen

* Follower replicas of the cells at their bias, 2 uA each, from a separate supply
Vddr vddr 0 {vdd}
Xn vddr vcm nsrc nsrc sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
In nsrc 0 2u
Xp 0 vcm psrc psrc sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Ip vddr psrc 2u

* Load vref with the gate leakage of the latch only
Rleak vref 0 1e12

.control
set num_threads=1
op
let vcm = v(vcm)
let vref = v(vref)
let vcm_window_low = v(nsrc)
let vcm_window_high = v(vddr) - v(psrc)
let idd_ua = -i(vdd) * 1e6
echo "vcm = $&vcm"
echo "vref = $&vref"
echo "vcm_window_low = $&vcm_window_low"
echo "vcm_window_high = $&vcm_window_high"
echo "idd_ua = $&idd_ua"

.endc
.end
