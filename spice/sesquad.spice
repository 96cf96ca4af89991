* SESQUAD analog top
.subckt sesquad ipd ilp ibp iref code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5
+ inj_en inj_pol s1 s3 sref strobe steer cal cmp vdd vss

* logic interface buffers
XBC0 code0 code0_buf vdd vss ifbuf
XBC1 code1 code1_buf vdd vss ifbuf
XBC2 code2 code2_buf vdd vss ifbuf
XBC3 code3 code3_buf vdd vss ifbuf
XBC4 code4 code4_buf vdd vss ifbuf
XBC5 code5 code5_buf vdd vss ifbuf
XBT0 trim0 trim0_buf vdd vss ifbuf
XBT1 trim1 trim1_buf vdd vss ifbuf
XBT2 trim2 trim2_buf vdd vss ifbuf
XBT3 trim3 trim3_buf vdd vss ifbuf
XBT4 trim4 trim4_buf vdd vss ifbuf
XBT5 trim5 trim5_buf vdd vss ifbuf
XBEN inj_en inj_en_buf vdd vss ifbuf
XBPOL inj_pol inj_pol_buf vdd vss ifbuf
XBS1 s1 s1_buf vdd vss ifbuf
XBS3 s3 s3_buf vdd vss ifbuf
XBSR sref sref_buf vdd vss ifbuf
XBSTR strobe strobe_buf vdd vss ifbuf
XBST steer steer_buf vdd vss ifbuf
XBCAL cal cal_buf vdd vss ifbuf

* bias and references
XDAC iref code0_buf code1_buf code2_buf code3_buf code4_buf code5_buf ib0 ibpd ibcm ib1 ib2 ib3 ibw2 ibw3
+ ibinj ibtrim vdd vss biasdac
XVCM vcm vref ibcm vdd vss vcmgen

* photodiode path, test current and offset trim
XPD ipd in steer_buf ibpd vdd vss pdmirror
XINJ inj_en_buf inj_pol_buf in ibinj vdd vss injector
XTRIM trim0_buf trim1_buf trim2_buf trim3_buf trim4_buf trim5_buf a ibtrim cal_buf vdd vss trimdac

* filter
XBQ in a ilp ibp zr vref cal_buf vcm ib0 ib1 ib2 ib3 ibw2 ibw3 vdd vss biquad

* phase detector
XRL zr vref vss rload
XSH zr vref s1_buf s3_buf sref_buf h1 h3 vdd vss samplehold
XLAT strobe_buf h1 h3 cmp cmp_n vdd vss strongarm

* wire estimates
CWIN in vss 30f
CWA a vss 10f
CWZR zr vss 10f
CWST steer_buf vss 20f
CWCAL cal_buf vss 20f
.ends
