vcmgen level, current and noise
.option num_threads=1

Vdd vdd 0 {vdd} ac 1
X1 vcm vref vdd 0 vcmgen

* Load vcm and vref with the cells' gate leakage only
Rleak1 vcm 0 1e12
Rleak2 vref 0 1e12

* Cell replicas at 4 uA set the window centre
Vdd2 vdd2 0 {vdd}
Xp pgate pgate vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Ip pgate 0 4u
Xn ngate ngate 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
In vdd2 ngate 4u

.control
set num_threads=1
op
let vcm = v(vcm)
let vref = v(vref)
let centre = (v(vdd) - (v(vdd2) - v(pgate)) + v(ngate)) / 2
let vcm_err_mv = (vcm - centre) * 1e3
let idd_ua = -i(vdd) * 1e6
echo "vcm = $&vcm"
echo "centre = $&centre"
echo "vcm_err_mv = $&vcm_err_mv"
echo "vref = $&vref"
echo "idd_ua = $&idd_ua"

noise v(vcm) vdd dec 20 1k 1meg
setplot noise2
let vcm_noise_uv = onoise_total * 1e6
echo "vcm_noise_uv = $&vcm_noise_uv"
.endc
.end
