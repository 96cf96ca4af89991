SESQUAD logic co-simulation smoke test

* Its runner places the filled subcircuit beside a copy of this deck
.include logic_cosim.spice
.param vdd=1.8

vsupply vdd 0 {vdd}
vclock clk 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
vreset rst_n 0 pwl(0 0 1u 0 1.001u {vdd})

xlogic clk rst_n cmp code0 code1 code2 code3 code4 code5
+ inj_en inj_pol s1 s3 strobe steer cal_done vdd 0 sesquad_logic

* Compare the bridged code with 25
bvalue value 0 v = u(v(code0)-{vdd/2}) + 2*u(v(code1)-{vdd/2}) + 4*u(v(code2)-{vdd/2})
+ + 8*u(v(code3)-{vdd/2}) + 16*u(v(code4)-{vdd/2}) + 32*u(v(code5)-{vdd/2})
bcompare cmp 0 v = {vdd}*u(v(value)-25.5)

.control
set num_threads=1
save v(value) v(cal_done) v(steer) v(inj_en) v(strobe)
tran 2n 45u
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.txt v(value) v(cal_done) v(steer) v(inj_en) v(strobe)
.endc

.end
