mim20p capacitance at 100 kHz

* Drive the array at mid supply through 1 kOhm
Vsource drive 0 dc {vdd/2} ac 1
Rsource drive top 1k
X1 top 0 mim20p

* Drive one kit unit the same way as a density reference
Vunit unit_drive 0 dc {vdd/2} ac 1
Runit unit_drive unit 1k
XCunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72

.control
set num_threads=1
ac lin 1 100k 100k
let c_pf = abs(imag(-i(vsource) / v(top))) / (2 * pi * 100e3) * 1e12
let unit_pf = abs(imag(-i(vunit) / v(unit))) / (2 * pi * 100e3) * 1e12
* Refer the array to the typical MIM density so that the row judges the
* drawn array rather than the foundry spread of about 12 % at the corners.
* 1.6669 pF is one unit at tt.
let c_typical_pf = c_pf * 1.6669 / unit_pf
echo "c_pf = $&c_pf"
echo "unit_pf = $&unit_pf"
echo "c_typical_pf = $&c_typical_pf"
.endc
.end
