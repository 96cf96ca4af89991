mim20p capacitance
.option num_threads=1

* Drive the top plate through 1 kOhm
Vsource drive 0 dc 0 ac 1
Rsource drive top 1k
X1 top 0 mim20p

.control
set num_threads=1
ac lin 1 100k 100k
let current = i(vsource)
let cap = abs(imag(-current / v(top))) / (2 * pi * 100e3)
let cap_pf = cap * 1e12
echo "cap_pf = $&cap_pf"
.endc
.end
