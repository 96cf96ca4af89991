ifbuf edges into 100 fF
.option num_threads=1

Vdd vdd 0 {vdd}

* Drive from a logic-like pulse with 0.3 ns edges
Vin in 0 pulse(0 {vdd} 2n 0.3n 0.3n 20n 40n)
Rin in a 200
X1 a y vdd 0 ifbuf
Cload y 0 100f

.control
set num_threads=1
tran 5p 45n
let v = v(vdd)
let lo = 0.1 * v[0]
let mid = 0.5 * v[0]
let hi = 0.9 * v[0]
meas tran t_rise_lo when v(y)=lo rise=1
meas tran t_rise_hi when v(y)=hi rise=1
meas tran t_fall_hi when v(y)=hi fall=1
meas tran t_fall_lo when v(y)=lo fall=1
meas tran t_in_rise when v(in)=mid rise=1
meas tran t_out_rise when v(y)=mid rise=1
meas tran t_in_fall when v(in)=mid fall=1
meas tran t_out_fall when v(y)=mid fall=1
let rise_ns = (t_rise_hi - t_rise_lo) * 1e9
let fall_ns = (t_fall_lo - t_fall_hi) * 1e9
let delay_ns = ((t_out_rise - t_in_rise) + (t_out_fall - t_in_fall)) / 2 * 1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
