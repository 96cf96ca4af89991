injector square current, symmetry and leakage
.option num_threads=1

* Supply and bias current from the DAC
Vsupply vdd 0 {vdd}
Vdut vdd vdd_dut 0
Ibinj vdd ibinj 4.4u

* Enable and polarity through 1 kOhm, pol at 1 MHz with 1 ns edges
Ven en_src 0 pwl(0 0 1u 0 1.001u {vdd} 8u {vdd} 8.001u 0)
Ren en_src en 1k
Vpol pol_src 0 pulse(0 {vdd} 2u 1n 1n 499n 1u)
Rpol pol_src pol 1k

* Filter input held at 0.9 V
Vout out_hold 0 0.9
Vsense out out_hold 0

XDUT en pol out ibinj vdd_dut 0 injector

.control
set num_threads=1

* Keep the worst figures over the code range in the constants plot
setplot const
let asym_worst = 0
let edge_worst = 0
let leak_worst = 0
save i(vsense) i(vdut) v(pol)

* Run at the DAC's lowest, nominal and highest current
foreach level 2.4u 6.4u 4.4u
  echo "running with ibinj = $level"
  alter ibinj dc = $level
  tran 0.2n 12u

  * Plateaus late in each half period, positive into out
  let iin = i(vsense)
  meas tran i_high avg iin from=5.3u to=5.48u
  meas tran i_low avg iin from=5.8u to=5.98u
  meas tran leak avg iin from=9u to=11.9u
  let asym = 100 * (i_high + i_low) / ((i_high - i_low) / 2)
  echo "asym_pct_at_$level = $&asym"
  if abs(asym) > abs(asym_worst)
    let const.asym_worst = asym
  end
  if abs(leak) > abs(leak_worst)
    let const.leak_worst = leak
  end

  * Edges from the pol threshold to 90% of the swing
  let low_mark = i_low + 0.1 * (i_high - i_low)
  let high_mark = i_low + 0.9 * (i_high - i_low)
  meas tran t_pol_fall when v(pol)=0.9 fall=1 from=5.5u to=5.8u
  meas tran t_pol_rise when v(pol)=0.9 rise=1 from=6u to=6.3u
  meas tran t_fall90 when iin=low_mark fall=1 from=5.5u to=5.8u
  meas tran t_rise90 when iin=high_mark rise=1 from=6u to=6.3u
  let fall_ns = 1e9 * (t_fall90 - t_pol_fall)
  let rise_ns = 1e9 * (t_rise90 - t_pol_rise)
  if fall_ns > edge_worst
    let const.edge_worst = fall_ns
  end
  if rise_ns > edge_worst
    let const.edge_worst = rise_ns
  end
end

* Nominal plateaus and supply current, from the last run
let i_high_ua = 1e6 * i_high
let i_low_ua = 1e6 * i_low
meas tran idd_on avg i(vdut) from=3u to=7u
meas tran idd_off avg i(vdut) from=9u to=11.9u
let idd_on_ua = 1e6 * idd_on
let idd_off_ua = 1e6 * idd_off
let asym_pct = asym_worst
let off_leak_na = 1e9 * leak_worst
let edge_ns = edge_worst

echo "i_high_ua = $&i_high_ua"
echo "i_low_ua = $&i_low_ua"
echo "asym_pct = $&asym_pct"
echo "off_leak_na = $&off_leak_na"
echo "edge_ns = $&edge_ns"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
