biasdac unit bench
.option num_threads=1

* Supply and reference
Vsupply vdd 0 {vdd}
Vdut vdd vdd_dut 0
Iref vdd iref_src 4u
Rref vdd iref_src 10meg
Viref iref_src iref 0

* Code bits from logic through 1 kOhm, steps 0-63-0-31-32-31
Vc0 c0_src 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 8u 0 8.001u {vdd} 11u {vdd} 11.001u 0 14u 0 14.001u {vdd})
Vc1 c1_src 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 8u 0 8.001u {vdd} 11u {vdd} 11.001u 0 14u 0 14.001u {vdd})
Vc2 c2_src 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 8u 0 8.001u {vdd} 11u {vdd} 11.001u 0 14u 0 14.001u {vdd})
Vc3 c3_src 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 8u 0 8.001u {vdd} 11u {vdd} 11.001u 0 14u 0 14.001u {vdd})
Vc4 c4_src 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 8u 0 8.001u {vdd} 11u {vdd} 11.001u 0 14u 0 14.001u {vdd})
Vc5 c5_src 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 11u 0 11.001u {vdd} 14u {vdd} 14.001u 0)
Rc0 c0_src code0 1k
Rc1 c1_src code1 1k
Rc2 c2_src code2 1k
Rc3 c3_src code3 1k
Rc4 c4_src code4 1k
Rc5 c5_src code5 1k

XDUT iref code0 code1 code2 code3 code4 code5 ib0 ibpd ib1 ib2 ib3 ibw2 ibw3 ibinj vdd_dut 0 biasdac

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
Xld_ib1 ib1_ld ib1_ld 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xld_ib2 ib2_ld ib2_ld 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xld_ib3 ib3_ld ib3_ld 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xld_ibw2 ibw2_ld ibw2_ld 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xld_ibw3 ibw3_ld ibw3_ld 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xld_ibinj ibinj_ld ibinj_ld 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1

* Keep results in the constants plot, since every analysis opens a new one
let ratio = vector(64)
let copy_err = vector(64)
let fixed_err = vector(64)
let idd_int = vector(64)
let vload = vector(8)
let low = vector(8)
let mid = vector(8)
let high = vector(8)
let compliance = vector(1) * 0
let code = 0
op
let supply = v(vdd)
set vsup = "$&supply"

* Sweep every code
echo "sweeping 64 codes"
while code < 64
  let rest = code
  foreach bit 0 1 2 3 4 5
    let level = $vsup * (rest - 2 * floor(rest / 2))
    alter vc{$bit} dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let iref_now = i(viref)
  let ratio[code] = i(vsh_ib2) / iref_now
  let worst = 0
  foreach pin ib1 ib3 ibw2 ibw3 ibinj
    let dev = abs(i(vsh_{$pin}) / i(vsh_ib2) - 1)
    if dev > worst
      let worst = dev
    end
  end
  let copy_err[code] = 100 * worst
  let worst = 0
  foreach pin ib0 ibpd
    let dev = abs(i(vsh_{$pin}) / iref_now - 1)
    if dev > worst
      let worst = dev
    end
  end
  let fixed_err[code] = 100 * worst
  let delivered = i(vsh_ib0) + i(vsh_ibpd) + i(vsh_ib1) + i(vsh_ib2) + i(vsh_ib3) + i(vsh_ibw2) + i(vsh_ibw3) + i(vsh_ibinj)
  let idd_int[code] = 1e6 * (i(vdut) - delivered)
  let code = code + 1
end

* Steps and linearity against 0.6 + code/63
let steps = 63 * (ratio[1,63] - ratio[0,62])
let worst_dnl_lsb = vecmax(abs(steps - 1))
let min_step_lsb = vecmin(steps)
let ideal = 0.6 + vector(64) / 63
let worst_inl_lsb = vecmax(abs(63 * (ratio - ideal)))
let ratio_code0 = ratio[0]
let ratio_code25 = ratio[25]
let ratio_code32 = ratio[32]
let ratio_code63 = ratio[63]
let copy_err_pct = vecmax(copy_err)
let fixed_err_pct = vecmax(fixed_err)
let idd_code25_ua = idd_int[25]

* Sweep each output pin from 0.3 V to 0.8 V at codes 0, 25 and 63
echo "sweeping output compliance"
foreach code 0 25 63
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let level = $vsup * (rest - 2 * floor(rest / 2))
    alter vc{$bit} dc = $&level
    let rest = floor(rest / 2)
  end
  foreach pin ib0 ibpd ib1 ib2 ib3 ibw2 ibw3 ibinj
    alter vsh_{$pin} dc = 0
  end
  op
  let index = 0
  foreach pin ib0 ibpd ib1 ib2 ib3 ibw2 ibw3 ibinj
    let vload[index] = v({$pin}_ld)
    let index = index + 1
  end
  foreach target 0.3 0.55 0.8
    let index = 0
    foreach pin ib0 ibpd ib1 ib2 ib3 ibw2 ibw3 ibinj
      let shift = $target - vload[index]
      alter vsh_{$pin} dc = $&shift
      let index = index + 1
    end
    op
    let index = 0
    foreach pin ib0 ibpd ib1 ib2 ib3 ibw2 ibw3 ibinj
      if $target < 0.4
        let low[index] = i(vsh_{$pin})
      end
      if $target > 0.4 and $target < 0.7
        let mid[index] = i(vsh_{$pin})
      end
      if $target > 0.7
        let high[index] = i(vsh_{$pin})
      end
      let index = index + 1
    end
  end
  let spread = 100 * vecmax(abs(high - low) / mid)
  if spread > compliance[0]
    let compliance[0] = spread
  end
end
foreach pin ib0 ibpd ib1 ib2 ib3 ibw2 ibw3 ibinj
  alter vsh_{$pin} dc = 0
end
foreach bit 0 1 2 3 4 5
  alter vc{$bit} dc = 0
end

* Settle after each code step
echo "running code steps"
save i(vsh_ib2) i(vsh_ib1)
tran 2n 17u
let settle_ns = 0
foreach start 2u 5u 8u 11u 14u
  let window = (time gt $start) and (time lt ($start + 2.9u))
  let tail = (time gt ($start + 2.5u)) and (time lt ($start + 2.9u))
  foreach pin ib2 ib1
    let current = i(vsh_{$pin})
    let final = mean(current * tail) / mean(tail)
    let late = window and (abs(current - final) gt (0.01 * abs(final)))
    let last = max(time * late) - $start
    if 1e9 * last > settle_ns
      let settle_ns = 1e9 * last
    end
  end
end

let compliance_err_pct = compliance[0]
echo "ratio_code0 = $&ratio_code0"
echo "ratio_code25 = $&ratio_code25"
echo "ratio_code32 = $&ratio_code32"
echo "ratio_code63 = $&ratio_code63"
echo "worst_dnl_lsb = $&worst_dnl_lsb"
echo "min_step_lsb = $&min_step_lsb"
echo "worst_inl_lsb = $&worst_inl_lsb"
echo "copy_err_pct = $&copy_err_pct"
echo "fixed_err_pct = $&fixed_err_pct"
echo "compliance_err_pct = $&compliance_err_pct"
echo "idd_code25_ua = $&idd_code25_ua"
echo "settle_ns = $&settle_ns"
.endc
.end
