# SESQUAD

SESQUAD is a self-calibrating current-mode biquad for the monitor photodiode
of a laser driver, on SKY130 at 1.62 to 1.98 V and -40 to 85 C. It attenuates
the photocurrent 100 times in a cascoded mirror and filters it in four
class-AB translinear current followers with two grounded 20 pF MIM capacitors.
The band-pass output recovers the 1 MHz dither tone, and the low-pass output
carries the average power. After reset a successive-approximation loop first
trims the low-pass offset with a signed current DAC into the first integrator,
then sets the cells' bias so that f0 lands on 1 MHz, and freezes both codes and
stops its clock. A `zero` input steers the photodiode away afterwards, so that
the system can read and subtract the remaining dark output.

## Block diagram

```
 ipd ─► steer ─► pdmirror 1:100 (pedestal in, image out) ─► in ─► cccf0 ─► A
        (steered: photodiode to a dummy diode, pedestal kept)
 injector ±Ib ─► in        A: C1, cccf1 Z-, cccfb2 Z+, trimdac    B: C2, cccfb3 Z-
 cccfb2 W2 = V(A) ─► X of cccf1, cccfb3        cccfb3 W3 = V(B) ─► X of cccfb2
 cccf1 Z- ─► ibp           cccfb2 Z- ─► ilp, or ─► rload ─► vref while calibrating
 iref ─► biasdac          vcmgen ─► two poles ─► vcm (Y of every cell), vref
 rload, vref ─► samplehold (s1, s3, each 29 ns late; sref puts vref on h3) ─► strongarm ─► cmp ─► logic
 logic ─► trim[5:0] ─► trimdac;  code[5:0] ─► biasdac ─► Ib0..Ib3, buffer, injector and trim bias
```

## Results

Every figure below comes from the `signoff run signoff/sesquad.toml` that
`.ci/run` made on a clean clone of commit 15b501c, which ended SIGNOFF OPEN
with exit 0, read from its table `build/signoff/sesquad/spec/table.md`. The
clean-clone run of 2b5691b, whose f0 reading gives the same figures wherever
the first two fit orders agree, read the same table.
The drawn core (cccf0,
cccf1, cccfb2, cccfb3 and both mim20p) is simulated from its extracted layout
with capacitance; every other block is its schematic with estimated wire
loads. signoff calls such a mix "on the schematic". The rows whose view is
"model" come from the Verilog-A filter model (`model/sesquad_biquad.va`), fed
from cell and block simulations at the same corner; the logic rows come from
Icarus and from the routed logic. Mismatch rows take 30 fixed-seed samples at
tt and report the mean plus or minus three sigma. Noise rows come from the
`.noise` density at tt. Every f0 is the natural frequency of the filter's
dominant pole pair, fitted to the low-pass and band-pass responses of an AC
run at the frozen code, with the band-pass peak printed beside it.
`doc/datasheet.rst` carries the same table.

| Row | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| f0 after calibration, pole pair (`f0_calibrated`) | ±6% | -2.38% | ss_hot, 50 uA | extracted core |
| f0 after calibration, pole pair, stretch | ±3% | -2.38% | ss_hot, 50 uA | extracted core |
| Band-pass peak after calibration (`f0_bp_peak`, printed) | none | -2.05% to +1.36% | ss_hot to ff_hot | extracted core |
| f0 before calibration, code 25, pole pair (reported) | none | -18.5% to +39.4% | ss_hot to ff_cold | extracted core |
| Q at the calibrated code (`q_calibrated`) | 0.85 to 1.15 | 0.941 | ss_hot, 50 uA | extracted core |
| Low-pass gain at 10 kHz, the farthest from -40 dB of 1, 25 and 50 uA (`lp_gain`) | -40 ±1 dB | -39.97 dB | tt | extracted core |
| Low-pass THD, 0 to 50 uA at 100 kHz (`lp_thd`) | < -40 dB | -46.6 dB | ss_hot | extracted core |
| Low-pass THD, stretch | < -50 dB | -46.6 dB (missed) | ss_hot | extracted core |
| Input noise, 1 kHz to 1 MHz (`input_noise`) | < 1 uA rms | 1.10 uA (missed) | tt, 25 uA | extracted core, .noise |
| Calibration time (`cal_time`) | < 40 us | 37.0 us | every corner | extracted core |
| Supply current after calibration (`supply_current`) | < 300 uA | 263.7 uA | tt | extracted core |
| Tone gain at 1 MHz (`function`, `function_tt`) | -40 ±1 dB | -39.51 dB | ff_hot | extracted core |
| vcmgen loop phase margin (`vcm_loop_margin`) | > 60 deg | 75.8 deg | ff_hot | extracted core |
| vcm at reset release, 20 us after the supply, against its final value (`vcm_startup`) | < 1 mV | 0.038 mV | ss_cold | extracted core |
| Calibrated code and its margin to 0 or 63 | printed | 7 (codes 7 to 39) | ff_cold | extracted core |
| Dark offset before the trim, at the photodiode | printed | -361 to +386 uA | tt, mismatch | extracted core |
| Dark offset at ilp after calibration (`offset_trimmed`) | ±0.5 uA | -0.29 to +0.34 uA | tt, mismatch | extracted core |
| Dark reading after the zero read, 3 sigma of its noise (`zero_dark`) | < 1 uA | 0.63 uA | tt, 25 uA | extracted core, .noise |
| Noise of one 100 us average, and of 10 us, rms (printed) | none | 0.33 uA, 0.41 uA | tt, 25 uA | extracted core, .noise |
| Reading of 1 uA after the zero read (`zero_reading_1u`) | ±1 uA | -0.19 to +0.16 uA | tt, mismatch | extracted core |
| Reading of 5 uA after the zero read (`zero_reading_5u`) | ±1 uA | -0.93 to +0.79 uA | tt, mismatch | extracted core |
| Zeroed dark reading, change to -40 C and to 85 C | printed | -22.4 to +21.3 uA | tt, mismatch | extracted core |
| Band-pass DC after calibration, at ibp | printed | -1.72 to +2.01 uA | tt, mismatch | extracted core |
| Code margin under mismatch | printed | 15 | tt, mismatch | extracted core |
| f0 with 4.2 uA forced into or out of node A, pole pair (`f0_offset_crossing`) | ±6% | -2.02% | ss_cold | extracted core |
| Latch offset with its hold pair (`latch_offset`) | ±10 mV | -6.2 to +8.0 mV | tt, mismatch | schematic |
| Latch at vref ± 0.35 V, ±2 mV (`latch_cm`) | no wrong decision | none wrong | ss_cold and ff_hot | schematic |
| Latch decision time there (`latch_cm_time`) | < 100 ns | 74.8 ns | ss_cold, vref - 0.35 V | schematic |
| Photodiode mirror slope (`mirror_gain`) | ±2% | +0.15% | ff_cold | schematic |
| Rx spread at code 25, sigma/mean | printed | 4.0% (cccfb3) to 6.1% (cccfb2) | tt, mismatch | schematic |
| Headroom, least Vds - Vdsat (own stretch row) | > 0 V | -0.141 V (missed) | ff_hot, code 63 | extracted core |
| f0 after calibration under mismatch, model pole pair (`f0_mismatch`) | ±6%, 3 sigma | -3.64% to +0.18% | tt, mismatch | model |
| f0 after the model's calibration at the typical draw, pole pair (own row `f0_model_cal_typical`) | ±6% | -0.66% | tt | model |
| Model f0 against the transistors at codes 0, 25 and 63, pole pairs (`model_f0`) | ±3% | +2.11% | ff_hot, code 63 | model and extracted core |
| Model code margin to 0 or 63 under mismatch (printed) | none | 16 | tt, mismatch | model |
| Logic testbench failures, unknown outputs after reset (`logic_bench`, `logic_reset`) | 0 | 0 and 0 | Icarus | RTL |
| Logic setup slack, 5% derate (`flow_setup_slack`) | > 0 ns | 6.43 ns | ss_100C_1v60 | routed logic |
| Logic hold slack, 5% derate (`flow_hold_slack`) | > 0 ns | 0.095 ns | ff_n40C_1v95 | routed logic |
| Logic routing DRC and antenna violations (`flow_violations`) | 0 | 0 | routed | routed logic |

The calibrated f0 (pole pair) and Q at each corner, from the same run (0 and
50 uA):

| Corner | Code | f0 | Band-pass peak | Q |
|---|---|---|---|---|
| tt | 21 | -1.47%, -1.85% | -1.04%, -1.48% | 0.953, 0.946 |
| ss_cold | 38 | -1.72%, -2.02% | -1.55%, -1.87% | 0.962, 0.957 |
| ff_hot | 12 | +0.83%, +0.52% | +1.36%, +0.98% | 0.989, 0.982 |
| ss_hot | 38 | -2.11%, -2.38% | -1.73%, -2.05% | 0.946, 0.941 |
| ff_cold | 7 | -0.41%, -0.91% | -0.06%, -0.61% | 0.970, 0.961 |

The headroom figure leaves out cccfb2's output steering switches, which carry
the low-pass current in triode by design. The least headroom is at code 63
(1.71 Iref): -0.141 V in a PMOS cascode of cccfb3 at ff_hot and -0.024 V at
ss_hot. At code 0 (0.55 Iref) the figure is -0.026 V at ff_hot and 0.015 to
0.048 V elsewhere. The headroom bench reads only the ends of the code range;
the calibrated codes (7 to 39) were not checked on their own in this
revision. The
dark reading after the zero read holds no static part: at dark the zero read
steers no current, so the offset bench finds the two equal at every draw, and
what remains is the noise of the two averages.

Each drawn cell also passes its own sign-off (zero DRC errors in KLayout's
deck and Magic's rules, an LVS match, its row at tt, ss_cold and ff_hot).

| Cell | Row | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|
| cccf0 | Rx at 4 uA, 4.0 to 7.0 kOhm | 5.14 kOhm | 5.98 kOhm | 4.89 kOhm | 7,665 um2 |
| cccf1 | Rx at 4 uA, 3.4 to 6.0 kOhm | 3.98 kOhm | 5.22 kOhm | 3.82 kOhm | 7,168 um2 |
| cccfb2 | Rx at 4 uA, 4.0 to 8.0 kOhm | 5.14 kOhm | 6.36 kOhm | 4.89 kOhm | 13,574 um2 |
| cccfb3 | Rx at 4 uA, 4.4 to 7.2 kOhm | 5.13 kOhm | 6.31 kOhm | 4.90 kOhm | 10,519 um2 |
| mim20p | capacitance at typical MIM density, 19.4 to 21.4 pF | 20.93 pF | 20.83 pF | 21.05 pF | 12,215 um2 |

The cell figures come from each cell's `signoff run signoff/CELL.toml` on its
extracted layout, in the same CI run. All four follower cells draw their unit
rows and channel trunks through `layout/rows.tcl`; cccfb2 grew by 65% with its
single channel of 41 trunks, and its Rx rose by 2.6% at tt from the drawing
alone, since its X pair now uses the same 7.75 um fingers as cccfb3. The
pictures are in `doc/layout/`.

The rows still open, with their reasons, are in `signoff/pending`.

Sign-off runs four planted faults, each a patch applied to a copy of the
project, and in the CI run of 15b501c each turned a passing check into a
failing one:

| Fault | Caught by | Result |
|---|---|---|
| Photodiode mirror input drawn with 50 units instead of 100 (`tests/faults/pdmirror_ratio.patch`) | `mirror_gain` | +98.9% mirror slope at ff_cold |
| Top unit of the last MIM column left unstrapped (`tests/faults/mim20p_unit.patch`, run by `signoff/mim20p.toml`) | LVS of mim20p | LVS mismatch |
| Latch kickback capacitor drawn twice as long on one input (`tests/faults/latch_kickback_cap.patch`) | `f0_model_cal_typical` | f0 -17.9% at tt |
| Sequencer ignores the last vote of the f0 search, so bit 0 stays set (`tests/faults/logic_lsb_kept.patch`) | `logic_bench` | 7 testbench failures |

## Ports

The analog top `sesquad` (`spice/sesquad.spice`) runs beside the calibration
logic `sesquad_cal` (`rtl/sesquad_cal.sv`), which ngspice simulates through
`d_cosim` on Icarus.

| Port | Direction | Function |
|---|---|---|
| ipd | in | photodiode current, 0 to 50 uA, into the pin |
| ilp, ibp | out | low-pass and band-pass currents, class AB, into the next stage's diode |
| iref | in | 4 uA reference, sunk by the IP |
| code0 to code5 | in | bias code from the logic |
| trim0 to trim5 | in | offset trim from the logic, trim5 high sinks from node A |
| inj_en, inj_pol | in | test current enable and polarity |
| s1, s3 | in | sampling switches, high to track |
| sref | in | samples vref onto the phase-3 capacitor during the trim |
| strobe | in | latch clock |
| steer | in | high to switch the photodiode to its dummy diode |
| cal | in | high during calibration: the ilp copy feeds rload, its return copy runs |
| cmp | out | latch decision, high when the phase-1 sample is above the phase-3 sample |
| vdd, vss | supply | 1.62 to 1.98 V |

The logic adds `clk` (4 MHz), `rst_n`, `zero` and `cal_done`. `steer` is high
while calibrating and while `zero` is high after calibration.

## Calibration and the zero read

| Step | Time |
|---|---|
| reset synchroniser | 0.5 us |
| offset trim: settling, then a sign and five magnitude decisions | 9.5 us |
| first settle at code 32, injector on | 3 us |
| six bits of the f0 search, 4 us each | 24 us |
| total, from reset release to cal_done | 37.0 us |

Release reset at least 20 us after the supply is up. vcm sits behind two
poles and settles to 1 mV about 15 us after the supply ramp, and its slew
across the grounded capacitors would reach the output while the trim decides.

To read the remaining dark output, hold `zero` high. The photodiode is then
switched to its dummy diode while the mirror's pedestal keeps flowing, so the
low-pass output carries the chip's own dark error. Wait 10 us, average for at
least 100 us, and subtract that reading afterwards. The output noise is
flicker noise up to about 30 kHz, so a longer average gains little (one
100 us average carries 0.33 uA rms at the photodiode); what cancels the slow
part is subtracting it from a reading of the same length taken right after
zero falls and 10 us of settling, whose difference carries 0.21 uA rms
(`zero_dark` reads three times that; noise bench at tt, from the `.noise`
density of the extracted core). Repeat the zero read as the temperature moves: the zeroed dark reading moves by the
amounts in the table above between 27 C and the ends of the range.

## Design notes

The calibration logic is placed and routed with the kit's OpenROAD flow
(ORFS, platform sky130hd) from `flow/config.mk` and `flow/sesquad_cal.sdc`,
and timed at the ss_100C_1v60 and ff_n40C_1v95 Liberty corners with a 5%
derate. The constraints give every output 10 ns after its clock edge, and time
`cmp` from the falling edge that strobes the latch, with the latch's 100 ns
decision time. The `logic_flow` bench
(`signoff sim signoff/sesquad.toml logic_flow --corner tt`) ran the flow in
2 min 4 s on 2 cores and read a worst setup slack of 6.43 ns, a worst hold
slack of 0.095 ns and no routing DRC or antenna violation, on a die of
7,243 um2 whose cells cover 2,786 um2. `make flow` runs the same flow into
`build/flow`. The flow's own `make lvs` fails on the kit's CDL as installed,
so it is not used.

The filter model (`model/sesquad_biquad.va`) carries each cell's Rx at codes
0, 25 and 63, interpolated in conductance, the buffers' output resistance and
gain, the copy gains, a first-order lag on each copy and buffer taken from its
phase at 1 MHz, the node capacitances and each cell's X characteristic to the
third order. `bench/lib/model.tcl` takes all of them from the cells at the
run's corner, each biased through its own bias DAC and vcm generator, in five
small decks. The `model_cal` bench feeds the model from the short benches of
one draw: the latch offset bench as it stands, the path's offset and the trim
step from operating points of the core as the trim starts, the track lag
of each hold node behind rload and the delay of each sample switch behind its
control. It then runs the whole calibration on the
model with the sequencer in `d_cosim`, with the injector, the trim DAC, the
sample switches and the latch as behavioural elements that carry those
figures. At the typical draw at tt the model's calibration lands on code 21
with f0 at -0.66%, the same code as the transistors' (clean-clone CI of
15b501c); the records give it at other corners.

### Phase of the calibration path

The f0 search sets the code where the low-pass response that reaches the
hold capacitors crosses zero at the quarter-period instants. That response
lags the filter's own response, so an undelayed sample would null a phase
beyond the pole pair and leave f0 high. In an AC run of the core at tt and
code 25 with the calibration copy on rload, the path lags the pole pair by
about 13 degrees at 1 MHz: 2.4 degrees in cccf0, 7.2 in cccfb2's low-pass
copy and its steering switch, and 3.3 in rload against the capacitance of
its node (the hold capacitor and switches, the latch input and the wiring).
With the switches opening on the clock edge, the calibrate bench read the
pole pair 8.5 to 8.9% above 1 MHz at tt.

The samplehold therefore opens each of its three switches one delay after
its clock edge. A kit inverter drives a res_high_po resistor of 212 um into
a 14 x 14 um MIM capacitor, and three inverters behind it square the edge
again, because a single inverter on the slow node gave the switch gates
edges of a few ns and moved the latch offset by 1.5 mV. The delay is the
same on s1, s3 and sref, so the trim's two samples still open together. It
follows poly and MIM, as the rload part of the lag does, and is longest at
the slow corners (samplehold bench, `signoff sim` at each corner: 29.2 ns
at tt, 38.7 ns at ss_cold, 42.3 ns at ss_hot, 22.7 ns at ff_hot and 19.9 ns
at ff_cold). The model's calibration reads each switch's delay at its
draw and applies it.

### Noise and supply

The noise revision changed the cells against the plan in four places, each
paid for with current freed elsewhere:

- The loop's one inversion is cccfb2's Z+ into node A, through turnarounds,
  and cccfb3 feeds node B with a direct Z-. Noise injected at node B reaches
  the low-pass output with more weight than noise at node A (Rx3/Rx1 at low
  frequencies, rising towards f0), so the turnaround left node B. The
  low-pass copy of cccfb2 is now direct (Z-), which keeps ilp in phase with
  the photocurrent, and the calibration's return copy into vref is taken from
  cccfb2's turnarounds. The Verilog-A model carries the same signs.
- The followers of cccf1 and cccfb3, whose X voltage noise reaches the
  integrators through W2, run at 2 Ib with their sinks and PMOS bias chains,
  at the same density as before.
- The PMOS mirror that biases each PMOS follower source in cccf1 and cccfb3,
  and cccfb3's buffer, has 0.1 V of source degeneration, which cuts the own
  noise of its diode and copy to about a third.
- vcm has two poles, at 540 kHz and 270 kHz, and settles to 1 mV about 15 us
  after the supply; reset waits 20 us. ib1 comes straight from the bias DAC's
  summing diode like ib2 and ib3, without the plan's fixed mirror, which added
  its own noise to the damping cell.

The current came from cccfb2's buffer, whose four bias branches run at Ibw/2
because node A's buffer drives only X of cccf1 and cccfb3, from cccfb3's
removed turnaround, from vcmgen's doublers (2 uA each, since the second pole
filters their noise) and from the plan's fixed mirror. The bias DAC's step is
17% above Iref/63 and its offset is 29.5 units, I = Iref (29.5 + code) / 54,
so that ff_cold keeps codes in hand at the bottom of the range while code 63
still gives 1.71 Iref for the slow NMOS corners.

Supply current by block at tt, after calibration, from the `budget` bench
(`make sim BENCH=budget`), which runs the calibration and then a transient with
each leaf block on its own supply sense:

| Block | Current (uA) |
|---|---|
| cccfb3, integrator cell with buffer | 69.9 |
| cccfb2, low-pass cell with buffer | 59.5 |
| cccf1, damping cell | 43.5 |
| biasdac, with the trim reference | 36.9 |
| cccf0, input cell | 27.2 |
| pdmirror, with its pedestal | 21.4 |
| vcmgen | 8.4 |
| interface buffers, trim DAC switches, injector, latch, sample switches | 0.0 |
| total | 266.9 |

These figures come from the extracted core with the other blocks as
schematics, after the bench's own calibration, from a run of
`signoff sim signoff/sesquad.toml budget --corner tt` on commit 15b501c. The
calibrate bench of the CI run reads 263.7 uA at tt.

Branch currents at tt, from an operating point of the schematic core in the
noise bench's deck on commit 59df2c5, at code 26 of that revision's DAC law
(I = 1.07 Iref), in uA. The cells have not changed since, but the
calibration now aims at the pole pair and biases them at 0.94 Iref at tt
(code 21), so every branch that follows Ib runs about 13% lower. The trim
DAC draws its reference (Ib/2) through the bias DAC and its magnitude, under
5.6 uA, from node A.

| Block | Branches | Total |
|---|---|---|
| cccf0 | follower sink 2.04, PMOS bias branch 2.36, follower source 2.33, X pair 5.48, turnaround diodes 5.50 and 5.24, Z+ into A 5.25 | 28.2 |
| cccf1 | follower sink 8.73, PMOS bias branch 9.82, follower source 9.66, X pair 7.13, Z- into A 7.14, Z- to ibp 6.31 | 48.8 |
| cccfb2 | follower sink 2.18, PMOS bias branch 2.51, follower source 2.47, X pair 5.52, Z- to ilp 5.54, turnaround diodes 5.54 and 5.80, Z+ into A 5.81, buffer bias 2.20, 2.70 and 2.66, buffer output 24.2 | 67.1 |
| cccfb3 | follower sink 8.73, PMOS bias branch 9.82, follower source 9.66, X pair 5.55, Z- into B 5.56, buffer bias 4.41, 5.33 and 5.22, buffer output 24.6 | 78.9 |
| biasdac | cascode bias replicas 0.55 and 0.55, fixed half 2.07, ib0 4.14, ibpd 4.14, ibcm 2.07, summing diode 2.21, ib1, ib2, ib3 and ibw3 4.43 each, ibw2 2.22, ibtrim 2.22 (ibinj is cut after calibration) | 37.9 |
| pdmirror | PMOS diode 3.74, cascode biases 1.15 and 1.30, pedestal 15.03, image 0.15 | 21.4 |
| vcmgen | doubler feeds 2.12 and 2.18, PMOS bias 2.16, vref divider and the doublers' own resistors 1.94 | 8.4 |

The noise budget by device class, from the same deck's `.noise` summary on
59df2c5 (1.11 uA there), and what each lever has left at ss_cold and code 63
(least Vds - Vdsat of the schematic core, 25 uA):

| Devices | Share | Lever and its limit |
|---|---|---|
| NMOS mirrors, copies and turnarounds | 33.4% | more Vgs (longer L): at L = 2 and 3 the mirrors' lag raised Q and the calibration error at ss_hot and moved the model off the transistors (design failures, Mirror lag at the slow corners), so they stay at L = 1 |
| PMOS-follower bias chains | 14.8% | degeneration: the follower source keeps 0.021 V |
| PMOS mirrors, copies and turnarounds | 12.5% | more Vgs: the X pair's NMOS keeps 0.001 V |
| X pairs | 10.3% | none: their gm sets Rx and f0 |
| buffers | 9.6% | bias current: cccfb2's buffer at Ibw/2 is what the supply allows |
| followers | 7.9% | current: 2 Ib in cccf1 and cccfb3; cccfb2's at Ib would give 4.4% of the power for 6.3 uA |
| ib diodes and their resistors | 3.8% | a larger hand-over from the DAC, at its own current |
| follower NMOS sinks | 3.6% | more overdrive: they keep 0.063 V |
| bias DAC | 2.6% | none left: ib1 no longer passes a second mirror |
| vcmgen | 1.2% | a lower pole would not settle within 20 us |

The floor is the noise of the devices that carry the signal (the X pairs and
every copy behind them) at the current that sets Rx, and it leaves the input
noise at about 1.1 uA within 300 uA.

### Sign-off run time

Each saving below was measured on one calibration transient at tt (the
calibrate bench's deck at 0 uA, extracted core, ngspice's own statistics in
signoff's set-up) before it was taken, and was kept only where the codes and
trims stayed the same. The hold nodes at the 27 votes of the f0 search were
compared with a run capped at 1 ns.

| Change | Before | After |
|---|---|---|
| `lp_gain` from one calibration a corner, three gains in one deck | 15 gain runs | 5 gain runs |
| clock edges on breakpoints (`chip::clock_and_reset`), 20 ns cap | 54,766 iterations, votes within 5.36 mV | 44,772 iterations, within 1.85 mV |
| the same in the offset bench's transient (draw 5 at tt), run side by side | 50,317 iterations, 179 s | 43,041 iterations, 156 s |
| the same at the calibrate bench's 5 ns cap | 72,496 iterations, within 1.13 mV | 68,518 iterations, within 0.42 mV |
| THD deck at a 20 ns cap instead of 5 ns (tt) | 40,426 iterations, -47.40 dB | 11,694 iterations, -47.39 dB |
| calibrate and model_match ACs in one deck | 2.7 s of parsing a code | 2.7 s a run |

The clock reaches only the co-simulated logic's input bridge, which takes
an edge at one instant, so the benches give it instant edges placed on
breakpoints. Every signal that the logic sends to the analog blocks still
passes a kit buffer with its own edges.

The THD deck read the same THD at every corner to 0.01 dB, the gain and
calibrate benches the same codes, trims, f0, Q and supply current at every
corner (the tone gain moved by 0.006 dB at the 20 ns cap, which the calibrate
bench does not use), and the offset bench the same code and trim at all 30
draws. Three other candidates were measured and left out, because each moved
a figure (design failures): the calibrate bench at a 20 ns cap, which turned
the last vote at ss_cold with 4.2 uA drawn out of node A; device bypass, which
moved the votes by up to 4.7 mV; and the latch benches at a 1 ns cap, which
moved the latch offset by up to 2.1 mV.

A run's time depends on what runs beside it. The calibration transient at tt
took 91 s alone and 128 to 149 s with seven copies of itself beside it on the
8 cores here, so a sum taken in CI is 1.4 to 1.6 times what the same runs
take one at a time.

`.ci/run` ends with its account of the sign-off's runs, each from its
command file to its log. The clean-clone run of commit 15b501c took 2607 s
on 8 cores here, against 1349 s for commit 59df2c5:

| Bench | Runs | Seconds, 15b501c | Seconds, 59df2c5 |
|---|---|---|---|
| offset | 30 | 7697 | 3431 |
| calibrate | 12 | 3777 | 2649 |
| model_cal | 31 | 1895 | 1101 |
| latch_cm | 4 | 1266 | 473 |
| thd | 5 | 1194 | 684 |
| latch_offset | 30 | 993 | 463 |
| gain | 5 | 925 | 572 |
| noise | 1 | 213 | 98 |
| fault latch_kickback_cap | 1 | 209 | 80 |
| model_match | 5 | 176 | 112 |
| logic_flow | 1 | 99 | 78 |
| rx_spread | 30 | 89 | 53 |
| vcm_loop | 5 | 61 | 41 |
| headroom | 5 | 61 | 28 |
| everything else (cell configurations, checks, other faults and blocks) | 54 | 90 | 53 |
| total | 219 | 18745 (312.4 CPU-minutes) | 9916 (165.3 CPU-minutes) |

The machine ran slower during the run of 15b501c. Benches whose circuit and
decks did not change between the two commits took longer by the same
order: logic_flow 1.3 times, rx_spread 1.7, vcm_loop 1.5 and headroom 2.2
times. The samplehold's delay adds 24 transistors and three slow RC nodes to
every chip transient, and no run of either commit was repeated on one
machine at one time, so the share of the increase that the circuit causes
was not measured. Before the noise revision the sign-off's runs added up to
about 175 CPU-minutes on a machine where the calibrate bench at tt and 0 uA
took 151 s with every core busy; against the 40% of that inventory aimed
at, the run of 59df2c5 spent 63 to 67% on this machine. The offset bench's
30 calibrations and the calibrate bench's 12 still make up most of the
runs, so `ci_time` stays in the pending list.

## Use

You need ngspice 45 with `d_cosim`, Icarus Verilog 13, OpenVAF, Tcl 8.6, GNU
make, Magic, Netgen, KLayout, the OpenROAD flow scripts under `$FLOW_HOME` with
`openroad` and `yosys`, and the sky130A kit under `$PDK_ROOT`. Sign-off uses the
`signoff` tool, whose last line gives the verdict; only SIGNOFF PASS is signed
off.

Run the calibration at the typical corner, which prints the codes and the f0
error for 0 and 50 uA of photocurrent:

    make calibrate

It first compiles the logic, draws the core cells into `build/layout/` (the
benches read them from there) and compiles the filter model into
`build/model/`, as `make sim` does; `make rtl layout model` does only that.
The benches run from a clone in any folder, including one whose path holds
capital letters.

Run the project's tests:

    make test

`make sim BENCH=thd CORNER=ss_cold` runs one bench at one corner, and
`make check` runs sign-off on every configuration. The block benches
(`bench/blocks/`) run the same way, for example `make sim BENCH=biasdac`.
`make crossings` runs every block and cell bench at the crossings of the
specification's ranges, outside CI; `doc/crossings.rst` records the last such
run. `make tuning` calibrates the chip at every process corner, both
temperature ends and both supplies, outside CI, as that page describes.

`make records` runs the filter model's records, which are too long for CI:
`make record-codes` (model against the transistor core at every code),
`make record-sweep` (calibration over a grid of supply and temperature) and
`make record-drift` (f0 from -40 to 85 C with the code frozen at 27 C). Each
writes its runs under `build/records/`, and `doc/records.rst` gives the last
results.

`make plots` draws the datasheet's plots into `doc/plots/` with gnuplot
(`apt-get install gnuplot-nox`), from the sign-off run in `RUN`
(`build/signoff/sesquad` by default) or from the `signoff sim` folders beside
it. `make layout-png` redraws the cell pictures in `doc/layout/` from the GDS.
Neither is part of CI.

`.ci/run` installs what is missing, builds the logic and the layouts, runs the
tests and sign-off on every configuration, prints the pending list, and ends
with the sign-off's run times by bench (see Sign-off run time). On a clean
clone with an empty home, under a folder whose path holds capital letters, it
took 2607 s (312.4 CPU-minutes) on 8 cores for commit 15b501c and 3284 s
(398.4 CPU-minutes) for 2b5691b, on a machine that ran the unchanged benches
1.3 to 2.5 times slower than in the run of 59df2c5 (1349 s, 165.3
CPU-minutes), and 4201 s on another machine of this kind for commit
cb17fc1.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, `biquad.spice` and `sesquad.spice` wire them |
| `rtl/` | calibration logic and its co-simulation wrapper |
| `model/` | Verilog-A model of the filter |
| `flow/` | ORFS configuration, constraints and run script of the calibration logic |
| `layout/` | a Magic script for each drawn cell, and the PNG script |
| `bench/` | benches and their Tcl scripts; block benches in `bench/blocks/`, cell benches in `bench/cells/`, mismatch decks in `bench/mismatch/`, the records' configuration in `bench/records.toml` |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | tests of the logic and the measurement scripts, planted faults |
| `doc/` | datasheet with its plots, design review, design failures, crossing runs, model records and layout pictures |
