pdmirror ratio, offset, steering and input pole
.option num_threads=1

* Supply, bias and steering
Vsupply vdd 0 {vdd}
Vdut vdd vdd_dut 0
Ibpd vdd ibpd_src 4u
Vibpd ibpd_src ibpd 0
Vsteer steer_src 0 dc 0
Rsteer steer_src steer 1k

* Photodiode: current source with its junction capacitance
Ipd vdd ipd dc 0 ac 1
Cpd ipd 0 10p

* Filter input held at 0.9 V
Vout out_hold 0 0.9
Vsense out out_hold 0

XDUT ipd out steer ibpd vdd_dut 0 pdmirror

.control
set num_threads=1

* Keep the compliance points in the constants plot
setplot const
let i_mid = 0
let i_low = 0
let i_high = 0
op
let supply = v(vdd)
set vsup = "$&supply"

* Sweep the photocurrent with out at 0.9 V
echo "sweeping ipd from 0 to 50 uA"
dc ipd 0 51u 0.5u
let iout = -i(vsense)
meas dc i0 find iout at=0
meas dc i1 find iout at=1u
meas dc i25 find iout at=25u
meas dc i50 find iout at=50u
let offset_na = 1e9 * i0
let ratio_error_1u_pct = 100 * (100 * i1 / 1u - 1)
let ratio_error_25u_pct = 100 * (100 * i25 / 25u - 1)
let ratio_error_50u_pct = 100 * (100 * i50 / 50u - 1)
let gain_error_pct = 100 * (100 * (i50 - i0) / 50u - 1)
echo "offset_na = $&offset_na"
echo "ratio_error_1u_pct = $&ratio_error_1u_pct"
echo "ratio_error_25u_pct = $&ratio_error_25u_pct"
echo "ratio_error_50u_pct = $&ratio_error_50u_pct"
echo "gain_error_pct = $&gain_error_pct"

* Move out to 0.5 V and 1.1 V at 25 uA, which covers 0.2 V each way at every corner
echo "checking output compliance"
alter ipd dc = 25u
alter vout dc = 0.9
op
let const.i_mid = -i(vsense)
alter vout dc = 0.5
op
let const.i_low = -i(vsense)
alter vout dc = 1.1
op
let const.i_high = -i(vsense)
setplot const
let compliance_low_pct = 100 * (i_low / i_mid - 1)
let compliance_high_pct = 100 * (i_high / i_mid - 1)
echo "compliance_low_pct = $&compliance_low_pct"
echo "compliance_high_pct = $&compliance_high_pct"
alter vout dc = 0.9

* Steer the photodiode to its dummy diode at full photocurrent
echo "steering the photodiode away"
alter ipd dc = 50u
alter vsteer dc = $vsup
op
let steered_leak_na = -1e9 * i(vsense)
echo "steered_leak_na = $&steered_leak_na"
alter vsteer dc = 0

* Supply current at 25 uA
alter ipd dc = 25u
op
let idd_ua = 1e6 * i(vdut)
echo "idd_ua = $&idd_ua"

* Input pole with the photodiode capacitance, dark and at 25 uA
echo "running ac"
foreach level 0 25u
  alter ipd dc = $level
  ac dec 20 10k 1g
  let gain = abs(i(vsense)) / abs(i(vsense)[0])
  meas ac pole when gain=0.7071 fall=1
  let dc_gain = 100 * abs(i(vsense)[0])
  echo "ac_gain_at_$level = $&dc_gain"
  let pole_mhz = pole / 1e6
  echo "input_pole_mhz_at_$level = $&pole_mhz"
end
.endc
.end
