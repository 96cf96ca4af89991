ifbuf edges into 20 fF and 100 fF
.option num_threads=1

Vdd vdd 0 {vdd}

* Logic-like drive, 4 MHz with 1 ns edges
Vin in 0 pulse(0 {vdd} 10n 1n 1n 124n 250n)
Rin in a 200
X1 a ylight vdd 0 ifbuf
X2 a yheavy vdd 0 ifbuf
Clight ylight 0 20f
Cheavy yheavy 0 100f

.control
set num_threads=1
save v(a) v(ylight) v(yheavy) v(vdd) i(vdd)
tran 5p 260n
let lo = 0.1 * v(vdd)[0]
let mid = 0.5 * v(vdd)[0]
let hi = 0.9 * v(vdd)[0]

* Time both edges at each load
meas tran t_in_rise when v(a)=mid rise=1
meas tran t_in_fall when v(a)=mid fall=1
meas tran tl_r10 when v(ylight)=lo rise=1
meas tran tl_r90 when v(ylight)=hi rise=1
meas tran tl_f90 when v(ylight)=hi fall=1
meas tran tl_f10 when v(ylight)=lo fall=1
meas tran tl_r50 when v(ylight)=mid rise=1
meas tran tl_f50 when v(ylight)=mid fall=1
meas tran th_r10 when v(yheavy)=lo rise=1
meas tran th_r90 when v(yheavy)=hi rise=1
meas tran th_f90 when v(yheavy)=hi fall=1
meas tran th_f10 when v(yheavy)=lo fall=1
meas tran th_r50 when v(yheavy)=mid rise=1
meas tran th_f50 when v(yheavy)=mid fall=1
let rise_20f_ns = (tl_r90 - tl_r10) * 1e9
let fall_20f_ns = (tl_f10 - tl_f90) * 1e9
let delay_20f_ns = ((tl_r50 - t_in_rise) + (tl_f50 - t_in_fall)) / 2 * 1e9
let rise_100f_ns = (th_r90 - th_r10) * 1e9
let fall_100f_ns = (th_f10 - th_f90) * 1e9
let delay_100f_ns = ((th_r50 - t_in_rise) + (th_f50 - t_in_fall)) / 2 * 1e9

* Average the supply current of both buffers over one period
meas tran iavg avg i(vdd) from=5n to=255n
let idd_ua = -iavg / 2 * 1e6
meas tran ileak avg i(vdd) from=100n to=130n
let idd_static_na = -ileak / 2 * 1e9

echo "rise_20f_ns = $&rise_20f_ns"
echo "fall_20f_ns = $&fall_20f_ns"
echo "delay_20f_ns = $&delay_20f_ns"
echo "rise_100f_ns = $&rise_100f_ns"
echo "fall_100f_ns = $&fall_100f_ns"
echo "delay_100f_ns = $&delay_100f_ns"
echo "idd_ua = $&idd_ua"
echo "idd_static_na = $&idd_static_na"
.endc
.end
