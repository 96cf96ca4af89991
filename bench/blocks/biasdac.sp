biasdac codes, compliance and settling
.option num_threads=1

* Supply and reference
Vsupply vdd 0 {vdd}
Vdut vdd vdd_dut 0
Iref vdd iref_src 4u
Rref vdd iref_src 10meg
Viref iref_src iref 0

* Code bits through 1 kOhm, 0 -> 63 at 1 us and 63 -> 0 at 4 us
Vc0 c0_src 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
Vc1 c1_src 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
Vc2 c2_src 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
Vc3 c3_src 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
Vc4 c4_src 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
Vc5 c5_src 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
Rc0 c0_src code0 1k
Rc1 c1_src code1 1k
Rc2 c2_src code2 1k
Rc3 c3_src code3 1k
Rc4 c4_src code4 1k
Rc5 c5_src code5 1k

XDUT iref code0 code1 code2 code3 code4 code5 ib0 ibpd ibcm ib1 ib2 ib3 ibw2 ibw3 ibinj ibtrim vdd_dut 0 biasdac

* Receiving diodes, each behind a level shift for the compliance sweep
Vsh_ib0 ib0 ib0_ld 0
Vsh_ibpd ibpd ibpd_ld 0
Vsh_ib1 ib1 ib1_ld 0
Vsh_ib2 ib2 ib2_ld 0
Vsh_ib3 ib3 ib3_ld 0
Vsh_ibw2 ibw2 ibw2_ld 0
Vsh_ibw3 ibw3 ibw3_ld 0
Vsh_ibinj ibinj ibinj_ld 0
Xld_ib0 ib0_ld ib0_ld 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xld_ibpd ibpd_ld ibpd_ld 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vcmgen bias, Iref/2 into its diode
Xld_ibcm ibcm ibcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xld_ib1 ib1_ld ib1_ld 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xld_ib2 ib2_ld ib2_ld 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xld_ib3 ib3_ld ib3_ld 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xld_ibw2 ibw2_ld ibw2_ld 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xld_ibw3 ibw3_ld ibw3_ld 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xld_ibinj ibinj_ld ibinj_ld 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* trim DAC reference diode, eleven units as in trimdac
Xld_ibtrim ibtrim ibtrim 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=11 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1

* Keep every result in the constants plot, because each op opens a plot of its own
setplot const
let ratio = vector(64)
let ideal_err = 0
let copy_err = 0
let fixed_err = 0
let ib1_err = 0
let idd_ua = 0
let compliance_err = 0
let vload = vector(8)
let iref_ua = 0
let code = 0
op
let supply = v(vdd)
set vsup = "$&supply"
set dac_pins = ( ib1 ib2 ib3 ibw3 ibinj )
set half_pins = ( ibw2 )
set fixed_pins = ( ib0 ibpd )
set all_pins = ( ib0 ibpd ib1 ib2 ib3 ibw2 ibw3 ibinj )

* Step through every code at the loads' own voltage
echo "sweeping 64 codes"
while code < 64
  let rest = code
  foreach bit 0 1 2 3 4 5
    let level = $vsup * (rest - 2 * floor(rest / 2))
    alter vc{$bit} dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let ideal = i(viref) * (29.5 + code) / 54
  let const.ratio[code] = i(vsh_ib2) / i(viref)
  let const.iref_ua = 1e6 * i(viref)
  foreach pin $dac_pins
    let dev = 100 * abs(i(vsh_{$pin}) / ideal - 1)
    if dev > ideal_err
      let const.ideal_err = dev
    end
    let dev = 100 * abs(i(vsh_{$pin}) / i(vsh_ib2) - 1)
    if dev > copy_err
      let const.copy_err = dev
    end
  end
  foreach pin $half_pins
    let dev = 100 * abs(2 * i(vsh_{$pin}) / ideal - 1)
    if dev > ideal_err
      let const.ideal_err = dev
    end
    let dev = 100 * abs(2 * i(vsh_{$pin}) / i(vsh_ib2) - 1)
    if dev > copy_err
      let const.copy_err = dev
    end
  end
  foreach pin $fixed_pins
    let dev = 100 * abs(i(vsh_{$pin}) / i(viref) - 1)
    if dev > fixed_err
      let const.fixed_err = dev
    end
  end
  let dev = 100 * abs(i(vsh_ib1) / i(vsh_ib2) - 1)
  if dev > ib1_err
    let const.ib1_err = dev
  end
  if code = 25
    let delivered = 0
    foreach pin $all_pins
      let delivered = delivered + i(vsh_{$pin})
    end
    let const.idd_ua = 1e6 * (i(vdut) - delivered)
  end
  let const.code = code + 1
end
setplot const

* Linearity against (29.5 + code)/54
let steps = 54 * (ratio[1,63] - ratio[0,62])
let dnl_max_lsb = vecmax(abs(steps - 1))
let min_step_lsb = vecmin(steps)
let ib2_code0_ua = iref_ua * ratio[0]
let ib2_code63_ua = iref_ua * ratio[63]

* Hold every output at 0.3, 0.55 and 0.8 V at codes 0, 32 and 63
echo "sweeping output compliance"
foreach code 0 32 63
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let level = $vsup * (rest - 2 * floor(rest / 2))
    alter vc{$bit} dc = $&level
    let rest = floor(rest / 2)
  end
  foreach pin $all_pins
    alter vsh_{$pin} dc = 0
  end
  op
  let index = 0
  foreach pin $all_pins
    let const.vload[index] = v({$pin}_ld)
    let index = index + 1
  end
  foreach target 0.3 0.55 0.8
    let index = 0
    foreach pin $all_pins
      let shift = $target - vload[index]
      alter vsh_{$pin} dc = $&shift
      let index = index + 1
    end
    op
    let dac_ideal = i(viref) * (29.5 + $code) / 54
    foreach pin $dac_pins
      let dev = 100 * abs(i(vsh_{$pin}) / dac_ideal - 1)
      if dev > compliance_err
        let const.compliance_err = dev
      end
    end
    foreach pin $half_pins
      let dev = 100 * abs(2 * i(vsh_{$pin}) / dac_ideal - 1)
      if dev > compliance_err
        let const.compliance_err = dev
      end
    end
    foreach pin $fixed_pins
      let dev = 100 * abs(i(vsh_{$pin}) / i(viref) - 1)
      if dev > compliance_err
        let const.compliance_err = dev
      end
    end
  end
end
foreach pin $all_pins
  alter vsh_{$pin} dc = 0
end
foreach bit 0 1 2 3 4 5
  alter vc{$bit} dc = 0
end

* Settle after a full-scale step each way
echo "running code steps"
save i(vsh_ib2)
tran 2n 7u
meas tran ib2_hi avg i(vsh_ib2) from=3.5u to=3.9u
meas tran ib2_lo avg i(vsh_ib2) from=6.5u to=6.9u
let up_band = ib2_hi - 0.01 * abs(ib2_hi)
let down_band = ib2_lo + 0.01 * abs(ib2_lo)
meas tran t_up when i(vsh_ib2)=up_band cross=last from=1u to=3.9u
meas tran t_down when i(vsh_ib2)=down_band cross=last from=4u to=6.9u
let settle_up_ns = 1e9 * (t_up - 1u)
let settle_down_ns = 1e9 * (t_down - 4u)
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"

setplot const
echo "iref_ua = $&iref_ua"
echo "ib2_code0_ua = $&ib2_code0_ua"
echo "ib2_code63_ua = $&ib2_code63_ua"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "min_step_lsb = $&min_step_lsb"
echo "ideal_err_pct = $&ideal_err"
echo "copy_err_pct = $&copy_err"
echo "ib1_ib2_mismatch_pct = $&ib1_err"
echo "fixed_err_pct = $&fixed_err"
echo "compliance_err_pct = $&compliance_err"
echo "idd_ua = $&idd_ua"
.endc
.end
