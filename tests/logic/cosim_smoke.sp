SESQUAD logic co-simulation smoke test

* The runner writes the filled logic subcircuit beside this deck
.include logic.spice
.param vdd=1.8

* Supply, clock and reset
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclock clock_source clk 1k
vreset reset_source 0 pwl(0 0 1u 0 1.001u {vdd})
rreset reset_source rst_n 1k

* Hold the latch output and zero low, so every trial bit is kept
rcmp cmp 0 1k
rzero zero 0 1k

xlogic clk rst_n cmp zero code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 trim4 trim5 inj_en inj_pol s1 s3 sref strobe steer cal cal_done vdd 0 sesquad_logic

.control
set num_threads=1
save code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5 inj_en steer strobe cal cal_done
tran 2n 40u
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.txt code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5 inj_en steer strobe cal cal_done
.endc

.end
