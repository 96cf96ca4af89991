rload resistance
.option num_threads=1

* Hold b at vref and lift a by 0.3 V
Vref b 0 {vdd/2}
Vtop a 0 {vdd/2+0.3}
X1 a b 0 rload

.control
set num_threads=1
op
let r_kohm = 0.3 / abs(i(vtop)) / 1e3
echo "r_kohm = $&r_kohm"
.endc
.end
