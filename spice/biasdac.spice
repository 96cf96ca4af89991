* SESQUAD bias DAC
.subckt biasdac iref code0 code1 code2 code3 code4 code5 ib0 ibpd ibcm ib1 ib2 ib3 ibw2 ibw3 ibinj ibtrim vdd vss

* reference diode
Xref_casc iref vcn ref_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=108 mult=108 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 108 units, so one unit is Iref/108, half an LSB
Xref_diode ref_mid iref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 m=108 mult=108 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=8 against DIBL, weak inversion at 37 nA

* pmos cascode bias
Xbias_sink vpc iref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 m=14 mult=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 14 units draw 0.52 uA
XRbias_p vdd bias_ps vss sky130_fd_pr__res_high_po_0p35 l=760 $ 760 kOhm, leaves 0.4 V across the pmos mirrors
Xbias_preplica vpc vpc bias_ps vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same density as the pmos cascodes

* nmos cascode bias
Xbias_pcopy vcn vpc bias_ps2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of the replica, copies 0.5 uA
XRbias_p2 vdd bias_ps2 vss sky130_fd_pr__res_high_po_0p35 l=760 $ degenerated like its twin
Xbias_nreplica vcn vcn bias_ns vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same density as the nmos cascodes
XRbias_n bias_ns vss vss sky130_fd_pr__res_high_po_0p35 l=280 $ 280 kOhm, leaves 0.15 V across the nmos mirrors, below their Vgs at ff_hot

* fixed copy of Iref/2 into pg0
Xfix_mirror fix_mid iref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 m=54 mult=54 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the reference
Xfix_casc pg0 vcn fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=54 mult=54 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode units
Xp0_mirror p0_mid pg0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit, L=4 keeps Vsg above the mirror Vsd at ff_hot
Xp0_casc pg0 vpc p0_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit, L=2 against DIBL

* fixed outputs, 1:2
Xib0_mirror ib0_mid pg0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units give Iref
Xib0_casc ib0 vpc ib0_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibpd_mirror ibpd_mid pg0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units give Iref
Xibpd_casc ibpd vpc ibpd_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibcm_mirror ibcm_mid pg0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit gives Iref/2 for vcmgen
Xibcm_casc ibcm vpc ibcm_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code complements
Xinv0_n code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
Xinv0_p code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Xinv1_n code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
Xinv1_p code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Xinv2_n code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
Xinv2_p code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Xinv3_n code3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
Xinv3_p code3_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Xinv4_n code4_n code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
Xinv4_p code4_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Xinv5_n code5_n code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
Xinv5_p code5_n code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter

* offset of 29.5 units, always on
* I = Iref (29.5 + code) / 54, 0.55 Iref at code 0 and 1.71 Iref at code 63.
* The step is 17% above Iref/63, so that ff_cold keeps codes in hand at the
* bottom and the top still reaches the slow NMOS corners.
Xoff_mirror off_mid iref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 m=29 mult=29 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 29 whole units
Xoff_frac off_mid iref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half a unit, off by a few percent of itself at worst
Xoff_casc off_top vcn off_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=30 mult=30 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode units
Xoff_switch sum vdd off_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy of the bit switches

* binary bits, steered to sum or dumped to vdd
Xb0_mirror b0_mid iref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
Xb0_casc b0_top vcn b0_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit
Xb0_on sum code0 b0_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its drop only costs cascode headroom
Xb0_dump vdd code0_n b0_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of the on switch
Xb1_mirror b1_mid iref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units
Xb1_casc b1_top vcn b1_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode units
Xb1_on sum code1 b1_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its drop only costs cascode headroom
Xb1_dump vdd code1_n b1_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of the on switch
Xb2_mirror b2_mid iref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units
Xb2_casc b2_top vcn b2_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode units
Xb2_on sum code2 b2_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its drop only costs cascode headroom
Xb2_dump vdd code2_n b2_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of the on switch
Xb3_mirror b3_mid iref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units
Xb3_casc b3_top vcn b3_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode units
Xb3_on sum code3 b3_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its drop only costs cascode headroom
Xb3_dump vdd code3_n b3_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of the on switch
Xb4_mirror b4_mid iref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 units
Xb4_casc b4_top vcn b4_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode units
Xb4_on sum code4 b4_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its drop only costs cascode headroom
Xb4_dump vdd code4_n b4_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of the on switch
Xb5_mirror b5_mid iref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 32 units
Xb5_casc b5_top vcn b5_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode units
Xb5_on sum code5 b5_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its drop only costs cascode headroom
Xb5_dump vdd code5_n b5_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of the on switch

* summing diode at I/2
Xp1_mirror p1_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one pmos unit
Xp1_casc sum vpc p1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code outputs, 1:2
* ib1 comes straight from the summing diode like ib2 and ib3, because a
* fixed mirror in its path added its own noise to the damping cell.
Xib1_mirror ib1_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units give I
Xib1_casc ib1 vpc ib1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xib2_mirror ib2_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units give I
Xib2_casc ib2 vpc ib2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xib3_mirror ib3_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units give I
Xib3_casc ib3 vpc ib3_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibw2_mirror ibw2_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, I/2 for the buffer's bias
Xibw2_casc ibw2 vpc ibw2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibw3_mirror ibw3_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units give I
Xibw3_casc ibw3 vpc ibw3_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibinj_mirror ibinj_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units give I
Xibinj_casc ibinj vpc ibinj_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xibtrim_mirror ibtrim_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit gives I/2 for the trim
Xibtrim_casc ibtrim vpc ibtrim_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
Cw_vcn vcn vss 10f $ wire estimate
Cw_ref_mid ref_mid vss 2f $ wire estimate
Cw_vpc vpc vss 10f $ wire estimate
Cw_bias_ps bias_ps vss 2f $ wire estimate
Cw_bias_ps2 bias_ps2 vss 2f $ wire estimate
Cw_bias_ns bias_ns vss 2f $ wire estimate
Cw_fix_mid fix_mid vss 2f $ wire estimate
Cw_pg0 pg0 vss 5f $ wire estimate
Cw_p0_mid p0_mid vss 2f $ wire estimate
Cw_ib0_mid ib0_mid vss 2f $ wire estimate
Cw_ibpd_mid ibpd_mid vss 2f $ wire estimate
Cw_ibcm_mid ibcm_mid vss 2f $ wire estimate
Cw_code0_n code0_n vss 2f $ wire estimate
Cw_code1_n code1_n vss 2f $ wire estimate
Cw_code2_n code2_n vss 2f $ wire estimate
Cw_code3_n code3_n vss 2f $ wire estimate
Cw_code4_n code4_n vss 2f $ wire estimate
Cw_code5_n code5_n vss 2f $ wire estimate
Cw_off_mid off_mid vss 2f $ wire estimate
Cw_off_top off_top vss 2f $ wire estimate
Cw_sum sum vss 10f $ wire estimate
Cw_b0_mid b0_mid vss 2f $ wire estimate
Cw_b0_top b0_top vss 2f $ wire estimate
Cw_b1_mid b1_mid vss 2f $ wire estimate
Cw_b1_top b1_top vss 2f $ wire estimate
Cw_b2_mid b2_mid vss 2f $ wire estimate
Cw_b2_top b2_top vss 2f $ wire estimate
Cw_b3_mid b3_mid vss 2f $ wire estimate
Cw_b3_top b3_top vss 2f $ wire estimate
Cw_b4_mid b4_mid vss 2f $ wire estimate
Cw_b4_top b4_top vss 2f $ wire estimate
Cw_b5_mid b5_mid vss 2f $ wire estimate
Cw_b5_top b5_top vss 2f $ wire estimate
Cw_p1_mid p1_mid vss 2f $ wire estimate
Cw_ib2_mid ib2_mid vss 2f $ wire estimate
Cw_ib3_mid ib3_mid vss 2f $ wire estimate
Cw_ibw2_mid ibw2_mid vss 2f $ wire estimate
Cw_ibw3_mid ibw3_mid vss 2f $ wire estimate
Cw_ibinj_mid ibinj_mid vss 2f $ wire estimate
Cw_ibtrim_mid ibtrim_mid vss 2f $ wire estimate
Cw_ib1_mid ib1_mid vss 2f $ wire estimate
.ends
