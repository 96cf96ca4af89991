* SESQUAD test current injector
.subckt injector en pol out ibinj vdd vss

* enable
* The DAC current is cut, not dumped, while disabled, because the idle
* injector must draw nothing after calibration.
XNEN ibinj en ngate vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass switch, a few mV drop at 6.4 uA
XNOFF ngate en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the mirrors off

* ibinj diode, cascoded
XND ndiode_mid ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L=4 lifts Vgs above the mirror Vds at ff_hot
XNDC ngate vcn ndiode_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, same density as its copies

* pmos cascode bias at I/4, from an uncascoded copy so it starts on its own
XNB vpc ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the diode
XRP vdd vpc_top vss sky130_fd_pr__res_high_po_0p35 l=300 $ 300 kOhm, 0.18 to 0.48 V across the pmos mirrors over the code range
XPR vpc vpc vpc_top vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of the cascode density, adds a fixed 50 mV to the drop

* nmos cascode bias at I/4
XRP2 vdd vcn_top vss sky130_fd_pr__res_high_po_0p35 l=300 $ twin of XRP
XPC vcn vpc vcn_top vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of XPR, copies I/4
XNR vcn vcn vcn_bot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the cascode density, adds a fixed 50 mV to the drop
XRN vcn_bot vss vss sky130_fd_pr__res_high_po_0p35 l=250 $ 250 kOhm, 0.15 to 0.4 V across the nmos mirrors

* nmos sink, I
XNS nsink_mid ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
XNSC nsink vcn nsink_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* pmos diode fed by a second nmos copy
XNP ncopy_mid ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
XNPC pgate vcn ncopy_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XPD pdiode_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide enough to stay out of triode at ss_cold
XPDC pgate vpc pdiode_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode

* pmos source, I
XPS psource_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with its diode
XPSC psource vpc psource_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode

* switch drive
XIEN en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XIENP en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XNAN1 source_n en nand_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for the stack
XNAN2 nand_mid pol vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for the stack
XNAP1 source_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XNAP2 source_n pol vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XNOR1 sink pol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XNOR2 sink en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XNOP1 nor_mid pol vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ doubled for the stack
XNOP2 sink en_n nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ doubled for the stack
XISN source source_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XISP source source_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XIKN sink_n sink vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XIKP sink_n sink vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter

* steering, dumps to the far rail
XPSO out source_n psource vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the injected charge low
XPSD vss source psource vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of the out switch
XNSO out sink nsink vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, keeps the injected charge low
XNSD vdd sink_n nsink vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ twin of the out switch

* wire estimates
Cw_ngate ngate vss 5f $ wire estimate
Cw_vpc vpc vss 5f $ wire estimate
Cw_vpc_top vpc_top vss 2f $ wire estimate
Cw_vcn vcn vss 5f $ wire estimate
Cw_vcn_top vcn_top vss 2f $ wire estimate
Cw_vcn_bot vcn_bot vss 2f $ wire estimate
Cw_ndiode_mid ndiode_mid vss 2f $ wire estimate
Cw_nsink_mid nsink_mid vss 2f $ wire estimate
Cw_nsink nsink vss 3f $ wire estimate
Cw_ncopy_mid ncopy_mid vss 2f $ wire estimate
Cw_pgate pgate vss 5f $ wire estimate
Cw_pdiode_mid pdiode_mid vss 2f $ wire estimate
Cw_psource_mid psource_mid vss 2f $ wire estimate
Cw_psource psource vss 3f $ wire estimate
Cw_en_n en_n vss 2f $ wire estimate
Cw_nand_mid nand_mid vss 1f $ wire estimate
Cw_nor_mid nor_mid vss 1f $ wire estimate
Cw_source_n source_n vss 2f $ wire estimate
Cw_source source vss 2f $ wire estimate
Cw_sink sink vss 2f $ wire estimate
Cw_sink_n sink_n vss 2f $ wire estimate
.ends
