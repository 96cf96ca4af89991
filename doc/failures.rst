Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures are from
schematic runs of the benches named, through ``signoff sim``.

Dead voltage buffers
--------------------

The first biquad run gave a low-pass gain of 0.03 and no f0. The buffer bias
diode of cccfb2 and cccfb3 sat on an internal net that the ``ibw`` pin never
reached, so both buffers carried no current. The diode now sits on ``ibw``.

Mirror copy error from drain-induced barrier lowering
-----------------------------------------------------

Weak-inversion lvt mirrors at L = 0.5 copied with up to 2x error between
0.45 V and 0.9 V of drain voltage. With cascodes added at L = 0.5 the Z
gain of cccf0 was still 1.24 at ff_hot and 2.4 uA, because the cascodes
themselves lowered their threshold under the large output voltage and the
diode-side cascode fell into triode. The mirrors are now L = 1, the cascodes
L = 2, and the cascode gates sit 60k x Ib above the bias diodes. The Z gain at
ff_hot and code 0 is now 1.06.

Q too high from the buffer resistance
-------------------------------------

With four matched cells Q was 1.24 at every bias. The buffer output
resistance was a third of Rx, not the 0.15 planned, and the two integrators
add about 2 degrees of excess phase. The damping cell cccf1 now has an output
pair 1.29 times wider than the others, so its Rx is 0.78 Rx. Q after
calibration is 0.98 to 1.08 over the corners.

Band-pass gain 10% high
-----------------------

The same excess phase lifts the band-pass peak above the damping current, and
the tone gain read -39.05 dB at tt against a -39 dB edge. The band-pass copy of
cccf1 is drawn at 0.88 of its diode.

vref ripple from the rload current
----------------------------------

The first calibration at tt stopped at code 40 with f0 34% high. The rload
copy returned up to 6 uA into vref, whose divider has a 220k source, so vref
swung 0.6 V at 1 MHz and the sampled phase was off by about 30 degrees. A
second calibration-only copy of opposite sign now returns the same current
into vref. The calibrated f0 at tt is within 2% since.

NMOS output pair in triode at ss_cold
-------------------------------------

At ss_cold the calibration reached code 63 with f0 12% low. X sits one
Vsg - Vgs above Y, 0.13 V at ss_cold, so with vcm centred on the followers'
window the NMOS output pair kept 20 mV of Vds. vcmgen now places vcm at
vdd/2 - (Vsg - Vgs) with a PMOS and an NMOS replica whose drops are doubled by
resistor dividers, which centres both the follower and the output windows.
Each doubler is a one-transistor shunt loop. This departs from a plan with no
feedback in any block, so its stability is on the pending list; the calibrate
bench shows only that vcm settles after the supply ramp at every corner.

Slow vcm start-up
-----------------

With 1M halves and 20 pF the new vcm took 50 us to settle, and the calibration
at ss_cold ran on a moving vcm and stopped at code 15 with f0 27% low. The
halves are now 180k and the decoupling 10 pF, so vcm settles within 5 us of
the supply ramp.

Injector current after calibration
----------------------------------

The injector dumped its currents to the rails while disabled and drew 14 uA
after calibration. A pass switch now cuts the DAC current while ``en`` is low.

Reference current before the supply
-----------------------------------

The calibrate bench first drove iref with 4 uA from t = 0 while the supply
ramped, which put 36 V on iref through the 10 MOhm and stopped the transient.
The bench now ramps the reference current with the supply, as the chip's bias
generator would.

Bias DAC cascodes in triode at ff_hot
-------------------------------------

The first DAC had L = 0.5 cascodes, and the reference-side cascodes fell into
triode at ff_hot, for 7.6% error against the ideal current and 3.8% between
ib1 and ib2. The unit arrays are now L = 8 with L = 2 cascodes, biased from
low-current replicas with a poly drop. The worst output error over compliance
at ff_hot is 1.9%.

Latch hysteresis and a floating tail
------------------------------------

The NAND hold stage loaded x and y unequally with the held state, which gave
several mV of hysteresis, and a floating tail coupled the tracking of h3 into
the held h1. Inverters now buffer x and y, and a PMOS pulls the tail to vdd
while the clock is low. The ±2 mV strobes decide correctly at tt, ss_cold and
ff_hot.

Steering leakage in the photodiode mirror
-----------------------------------------

A PMOS half of the output pass gate leaked 38 nA into the filter at ff_hot
while steered. The pass switch is now a single lvt NMOS, which still passes
0.92 V at ss_cold.

Injector asymmetry at low current
---------------------------------

With the cascode bias replicas at the cascodes' own density the +I and -I
currents differed by 4.3% at 2.4 uA and ff_hot. The replicas now run at a
quarter of the density, which adds a fixed 50 mV to the mirror Vds; the worst
asymmetry is 0.7%.

f0 read against the 10 kHz phase
--------------------------------

The first f0 measurement took the phase relative to its value at 10 kHz, so
the small lag already present there moved f0 by 0.5%. f0 is now read where the
lag reaches 90 degrees beyond the sign of the low-frequency gain, as defined,
and a test with a known low-pass holds it to 0.2%.

Input-referred noise
--------------------

The noise row (1 uA rms) is not met. The attempts are recorded here.

1. First full circuit, all cells with followers and bias references at Ib/2:
   1.57 uA. The filter cells gave 93% of the output noise, led by the
   follower current sources and the PMOS bias reference of cccf1 and cccfb3,
   whose X voltage noise reaches the low-pass output through Rx1.
2. Followers and their PMOS reference in cccf1 and cccfb3 at Ib, twice as
   wide at the same density: 1.35 uA, for 12 uA more supply current.
3. An RC filter of 500k and 2 pF on the follower source gate. The filter
   alone, with ideal bias sources, went from 1.46 to 1.88 uA referred to the
   photodiode, because the resistor's own noise at the gate exceeds the
   reference noise that it removes below 160 kHz. Not kept.

After the output pairs were narrowed to centre the code range over the
corners, the figure is 1.43 uA. The remaining white floor is shot noise of
the cells' mirrors and followers, at about 12 pA/rtHz at the low-pass output.
