Two-pole loop with loading at the break, probed as in the vcm_loop bench
* Forward: x drives a transconductor into an RC node d. Return: a buffer of d
* through R2 with C2 at y. The input of the forward side is Rin || Cin, so the
* break is loaded on both sides. A second, opened copy terminated in the same
* Rin || Cin gives the true loop gain for comparison.
.param gm=1m

* closed loop with the probe
G1 d 0 x 0 {gm}
R1 d 0 10k
C1 d 0 1p
E1 e 0 d 0 {gain}
R2 e y 10k
C2 y 0 1p
VPRB y x dc 0 ac 0
RIN x 0 100k
CIN x 0 0.2p
IINJ 0 x dc 0 ac 0

* opened copy
VDRV xo 0 dc 0 ac 1
G2 do 0 xo 0 {gm}
R3 do 0 10k
C3 do 0 1p
E2 eo 0 do 0 {gain}
R4 eo yo 10k
C4 yo 0 1p
RINO yo 0 100k
CINO yo 0 0.2p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
alter @vprb[acmag] = 1
ac dec 40 1k 10g
let vx_re = real(v(x))
let vx_im = imag(v(x))
let vy_re = real(v(y))
let vy_im = imag(v(y))
let t_re = real(-v(yo) / v(xo))
let t_im = imag(-v(yo) / v(xo))
alter @vprb[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 10g
let iy_re = real(i(vprb))
let iy_im = imag(i(vprb))
wrdata $outfile {ac1.vx_re} {ac1.vx_im} {ac1.vy_re} {ac1.vy_im} iy_re iy_im
wrdata $truefile {ac1.t_re} {ac1.t_im}
.endc
.end
