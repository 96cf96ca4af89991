* SESQUAD analog top
.subckt sesquad ipd ilp ibp iref code0 code1 code2 code3 code4 code5 inj_en inj_pol s1 s3 strobe
+ steer cmp vdd vss

* logic interface buffers
XBC0 code0 cb0 vdd vss ifbuf
XBC1 code1 cb1 vdd vss ifbuf
XBC2 code2 cb2 vdd vss ifbuf
XBC3 code3 cb3 vdd vss ifbuf
XBC4 code4 cb4 vdd vss ifbuf
XBC5 code5 cb5 vdd vss ifbuf
XBEN inj_en inj_enb vdd vss ifbuf
XBPOL inj_pol inj_polb vdd vss ifbuf
XBS1 s1 s1b vdd vss ifbuf
XBS3 s3 s3b vdd vss ifbuf
XBSTR strobe strobeb vdd vss ifbuf
XBST steer cal vdd vss ifbuf

* bias and references
XDAC iref cb0 cb1 cb2 cb3 cb4 cb5 ib0 ibpd ibcm ib1 ib2 ib3 ibw2 ibw3 ibinj vdd vss biasdac
XVCM vcm vref ibcm vdd vss vcmgen

* photodiode path and test current
XPD ipd in cal ibpd vdd vss pdmirror
XINJ inj_enb inj_polb in ibinj vdd vss injector

* filter
XBQ in ilp ibp zr vref cal vcm ib0 ib1 ib2 ib3 ibw2 ibw3 vdd vss biquad

* phase detector
XRL zr vref vss rload
XSH zr s1b s3b h1 h3 vdd vss samplehold
XLAT strobeb h1 h3 cmp cmpb vdd vss strongarm

* wire estimates
CWIN in vss 30f
CWZR zr vss 10f
CWCAL cal vss 20f
.ends
