SESQUAD vcmgen loop stability
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/sesquad.spice
.include $ROOT/bench/lib/core_fixed.spice
.include $ROOT/bench/lib/nextstage.spice

VDD vdd 0 {vdd}
VCHIP chip 0 {vdd}

* photodiode at mid scale
IPD chip ipd dc 25u
CPD ipd 0 10p

XCORE ipd ilp ibp vdd chip 0 core_fixed
XLP ilp chip 0 nextstage
XBP ibp chip 0 nextstage

* current injection at the gate side of each probe
IINJP 0 xcore.xip.xvcm.gpg dc 0 ac 0
IINJN 0 xcore.xip.xvcm.gng dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Break each loop twice, by voltage and by current
* The probes are the 0 V sources in vcmgen. The divider side of each probe is
* the return of its loop and the gate side the forward input.
alter @v.xcore.xip.xvcm.vprbp[acmag] = 1
ac dec 40 1k 10g
let vx_re = real(v(xcore.xip.xvcm.gpg))
let vx_im = imag(v(xcore.xip.xvcm.gpg))
let vy_re = real(v(xcore.xip.xvcm.gp))
let vy_im = imag(v(xcore.xip.xvcm.gp))
alter @v.xcore.xip.xvcm.vprbp[acmag] = 0
alter @iinjp[acmag] = 1
ac dec 40 1k 10g
let iy_re = real(i(v.xcore.xip.xvcm.vprbp))
let iy_im = imag(i(v.xcore.xip.xvcm.vprbp))
wrdata vcm_loop_p.txt {ac1.vx_re} {ac1.vx_im} {ac1.vy_re} {ac1.vy_im} iy_re iy_im
alter @iinjp[acmag] = 0

alter @v.xcore.xip.xvcm.vprbn[acmag] = 1
ac dec 40 1k 10g
let vx_re = real(v(xcore.xip.xvcm.gng))
let vx_im = imag(v(xcore.xip.xvcm.gng))
let vy_re = real(v(xcore.xip.xvcm.gn))
let vy_im = imag(v(xcore.xip.xvcm.gn))
alter @v.xcore.xip.xvcm.vprbn[acmag] = 0
alter @iinjn[acmag] = 1
ac dec 40 1k 10g
let iy_re = real(i(v.xcore.xip.xvcm.vprbn))
let iy_im = imag(i(v.xcore.xip.xvcm.vprbn))
wrdata vcm_loop_n.txt {ac3.vx_re} {ac3.vx_im} {ac3.vy_re} {ac3.vy_im} iy_re iy_im
.endc
.end
