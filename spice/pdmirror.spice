* SESQUAD photodiode mirror
.subckt pdmirror ipd out steer ibpd vdd vss

* ibpd diode and its copies
XMBD ibpd ibpd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA a unit
XMBP pgate ibpd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 uA into the pmos diode, a 12 uA pedestal
XMBV vpc ibpd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA for the pmos cascode bias

* pmos cascode bias
XRVP vdd vpc_top vss sky130_fd_pr__res_high_po_0p35 l=300 $ 300 kOhm at 1 uA, 0.3 V across the pmos mirrors
XMVP vpc vpc vpc_top vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near the cascode density

* pmos diode at 3 uA, 120 nA a unit
XMPD pd_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=25 mult=25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units, so one unit is Iped/100
XMPDC pgate vpc pd_mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=25 mult=25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode units

* pedestal of 12 uA into the input diode
XMPP pp_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=100 mult=100 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 units, 12 uA
XMPPC min vpc pp_mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=100 mult=100 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode units

* image of Iped/100 into the output
XMPI pi_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
XMPIC out vpc pi_mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit

* nmos cascode bias from 1 uA
XMVC vcn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units, 0.96 uA
XMVN vcn vcn vcn_bot vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 m=3 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ density of the input cascodes near mid scale
XRVN vcn_bot vss vss sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kOhm at 1 uA, 0.2 V across the nmos mirrors

* 1:100 mirror, cascoded
XMIN in_mid min vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 m=100 mult=100 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 100 units, 0.12 to 0.62 uA each, 12 um2 for the ratio spread
XMINC min vcn in_mid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 m=100 mult=100 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode units
XMOUT out_mid min vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit, its mismatch sets the gain spread
XMOUTC out vcn out_mid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode unit

* steering at the mirror input
* The photodiode goes to a dummy diode while steer is high, so the pedestal
* and the mirror's own error still reach the filter during the trim and the
* zero read, while the photocurrent and its tone do not.
XMSI steer_n steer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMSIP steer_n steer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XMSON ipd steer_n min vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 mV at 55 uA and ss_cold
XMSD ipd steer dum vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of the mirror switch
XMDUM dum dum vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 m=25 mult=25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a quarter of the input array, holds the pin near the mirror input voltage

* wire estimates
Cw_pgate pgate vss 10f $ wire estimate
Cw_vpc vpc vss 5f $ wire estimate
Cw_vpc_top vpc_top vss 2f $ wire estimate
Cw_vcn vcn vss 5f $ wire estimate
Cw_vcn_bot vcn_bot vss 2f $ wire estimate
Cw_pd_mid pd_mid vss 2f $ wire estimate
Cw_pp_mid pp_mid vss 5f $ wire estimate
Cw_pi_mid pi_mid vss 2f $ wire estimate
Cw_in_mid in_mid vss 5f $ wire estimate
Cw_out_mid out_mid vss 2f $ wire estimate
Cw_min min vss 10f $ wire estimate
Cw_dum dum vss 5f $ wire estimate
Cw_steer_n steer_n vss 2f $ wire estimate
.ends
