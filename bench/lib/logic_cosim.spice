* SESQUAD calibration logic in d_cosim

.subckt sesquad_logic clk rst_n cmp zero code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 trim4 trim5 inj_en inj_pol s1 s3 sref strobe steer cal cal_done vdd vss

* Sample the inputs at mid-supply
ainputs [%vd(zero vss) %vd(cmp vss) %vd(rst_n vss) %vd(clk vss)] [dzero dcmp drst_n dclk] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* Run the compiled sequencer
* The calling script replaces @VVP@ with the name that iverilog -o wrote,
* without its folder: ngspice runs the deck in that folder and lowercases
* these arguments, and runs any other name with dead logic.
acore [dzero dcmp drst_n dclk]
+ [dcal_done dcal dsteer dstrobe dsref ds3 ds1 dinj_pol dinj_en
+ dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["@VVP@"]

* Drive the outputs rail to rail
aoutputs [dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5
+ dinj_en dinj_pol ds1 ds3 dsref dstrobe dsteer dcal dcal_done]
+ [%vd(code0 vss) %vd(code1 vss) %vd(code2 vss) %vd(code3 vss) %vd(code4 vss) %vd(code5 vss)
+ %vd(trim0 vss) %vd(trim1 vss) %vd(trim2 vss) %vd(trim3 vss) %vd(trim4 vss) %vd(trim5 vss)
+ %vd(inj_en vss) %vd(inj_pol vss) %vd(s1 vss) %vd(s3 vss) %vd(sref vss) %vd(strobe vss)
+ %vd(steer vss) %vd(cal vss) %vd(cal_done vss)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.ends sesquad_logic
