mim20p capacitance
.option num_threads=1

* Bias the top plate at mid supply, as in the filter, and drive it through 1 kOhm
Vsource drive 0 dc {vdd/2} ac 1
Rsource drive top 1k
X1 top 0 mim20p

.control
set num_threads=1
ac lin 1 100k 100k
let admittance = -i(vsource) / v(top)
let c_pf = abs(imag(admittance)) / (2 * pi * 100e3) * 1e12
echo "c_pf = $&c_pf"
.endc
.end
