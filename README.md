# SESQUAD

SESQUAD is a self-calibrating current-mode biquad for the monitor photodiode
of a laser driver, on SKY130 at 1.62 to 1.98 V and -40 to 85 C. It attenuates
the photocurrent 100 times in a cascoded mirror and filters it in four
class-AB translinear current followers with two grounded 20 pF MIM capacitors.
The band-pass output recovers the 1 MHz dither tone, and the low-pass output
carries the average power. After reset a successive-approximation loop sets the
cells' bias so that f0 lands on 1 MHz, then freezes the code and stops its
clock.

## Block diagram

```
 ipd ─► pdmirror 1:100 ──┬─► in ─► cccf0 ─► A ─┬─ C1          B ─┬─ C2
        (pedestal, image) │                     │                 │
        steer ─► vdd      │   cccfb2 W2 = V(A) ─┴─► X of cccf1, cccfb3 ─► B
 injector ±Ib ────────────┘   cccfb3 W3 = V(B) ───► X of cccfb2
 cccf1 Z- ─► A, ibp           cccfb2 Z- ─► A, Z+ ─► ilp
 cccfb2 Z+ (calibration) ─► rload ─► vref ◄─ cccfb2 Z- (calibration)
 rload node ─► samplehold (phase 1, phase 3) ─► strongarm ─► cmp ─► logic
 logic ─► code[5:0] ─► biasdac ─► Ib0..Ib3, buffer bias, injector, vcmgen
 iref ─► biasdac          vcmgen ─► vcm (Y of every cell), vref
```

## Results

Every figure below comes from the transistor schematic with estimated wire
loads; no block is drawn yet, and none comes from a model. They were read
from the `signoff run signoff/sesquad.toml` that `.ci/run` makes on a clean
clone of this revision (SIGNOFF OPEN), in its table
`build/signoff/sesquad/spec/table.md`.

| Row | Limit | Worst figure | Corner | View |
|---|---|---|---|---|
| f0 after calibration (`f0_calibrated`) | ±6% | +2.65% | ss_hot, 50 uA | schematic |
| f0 after calibration, stretch | ±3% | +2.65% | ss_hot, 50 uA | schematic |
| f0 before calibration, code 25 (reported) | none | +34.1% | ff_cold, 50 uA | schematic |
| Q at the calibrated code (`q_calibrated`) | 0.85 to 1.15 | 1.079 | ff_hot, 50 uA | schematic |
| Low-pass gain at 10 kHz (`lp_gain`) | -40 ±1 dB | -39.75 dB | ff_hot, 50 uA | schematic |
| Low-pass THD, 0 to 50 uA at 100 kHz (`lp_thd`) | < -40 dB | -49.4 dB | ss_hot | schematic |
| Low-pass THD, stretch | < -50 dB | -49.4 dB (missed) | ss_hot | schematic |
| Input noise, 1 kHz to 1 MHz (`input_noise`) | < 1 uA rms | 1.43 uA (missed) | tt, 25 uA | schematic, .noise |
| Calibration time (`cal_time`) | < 40 us | 27.5 us | every corner | schematic |
| Supply current after calibration (`supply_current`) | < 300 uA | 283 uA | tt | schematic |
| Tone gain at 1 MHz (`function`, `function_tt`) | -40 ±1 dB | -39.46 dB | ff_hot | schematic |
| Headroom, least Vds - Vdsat (own stretch row) | > 0 V | -63 mV (missed) | ff_hot | schematic |

The headroom row is the project's own printed figure for the first design
review finding. It is short at every corner but ss_cold, by 2 to 5 mV at tt,
ss_hot and ff_cold and by 63 mV at ff_hot. The devices short of Vdsat are the
diodes of the low-voltage cascode mirrors, which run at the same Vds as their
copies. The calibrated codes are 6 (ff_cold), 9 (ff_hot), 23 (tt), 44
(ss_hot) and 47 (ss_cold).

The rows still open, with their reasons, are in `signoff/pending`. The model,
the drawn core, the mismatch benches and the logic flow are not built yet.

## Ports

The analog top `sesquad` (`spice/sesquad.spice`) runs beside the calibration
logic, which ngspice simulates through `d_cosim` on Icarus.

| Port | Direction | Function |
|---|---|---|
| ipd | in | photodiode current, 0 to 50 uA, into the pin |
| ilp, ibp | out | low-pass and band-pass currents, class AB, into the next stage's diode |
| iref | in | 4 uA reference, sunk by the IP |
| code0 to code5 | in | bias code from the logic |
| inj_en, inj_pol | in | test current enable and polarity |
| s1, s3 | in | sampling switches, high to track |
| strobe | in | latch clock |
| steer | in | high during calibration: photocurrent to vdd, rload copies on |
| cmp | out | latch decision, high when the phase-1 sample is above the phase-3 sample |
| vdd, vss | supply | 1.62 to 1.98 V |

## Use

You need ngspice 45 with `d_cosim`, Icarus Verilog 13, Tcl 8.6, GNU make and
the sky130A kit under `$PDK_ROOT`. Sign-off uses the `signoff` tool, whose
last line gives the verdict; only SIGNOFF PASS is signed off.

Run the calibration at the typical corner, which prints the code and the f0
error for 0 and 50 uA of photocurrent:

    make calibrate

Run the project's tests:

    make test

`make sim BENCH=thd CORNER=ss_cold` runs one bench at one corner, and
`make check` runs sign-off on every configuration. The block benches
(`bench/blocks/`) run the same way, for example `make sim BENCH=biasdac`.

`.ci/run` installs what is missing, builds the logic, runs the tests and
sign-off, and prints the pending list. On a clean clone with an empty home it
takes about 3.5 minutes on 8 cores, most of it in the ten calibrate runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, `biquad.spice` and `sesquad.spice` wire them |
| `rtl/` | calibration logic and its co-simulation wrapper |
| `bench/` | benches, their Tcl scripts and the block benches in `bench/blocks/` |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | tests of the logic and the measurement scripts, planted faults |
| `doc/` | design review and design failures |
