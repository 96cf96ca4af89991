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
the small lag already present there moved f0 by 0.5%. f0 was then read where
the lag reaches 90 degrees beyond the sign of the low-frequency gain, until
the pole-pair reading replaced it (f0 read at the lag of the low-pass
output, below).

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

Trim residual of one sign
-------------------------

The first trim search kept a magnitude bit while the residual kept its sign,
so it always ended with up to a whole step left of the offset's own sign, and
the residual spread over two steps across the mismatch draws. During
calibration the trim DAC now adds half a step against the sign, so each
decision compares at half a step short of the trial, and the search rounds.
The half step is cut when calibration ends.

Trimmed offset left by a second copy
------------------------------------

With a calibration-only copy of cccfb2 feeding rload, the offset bench at tt
read the trimmed dark output at ilp with a sigma of 0.454 uA (3 sigma
1.43 uA against 0.5 uA). The trim nulled the rload copy, and the ilp copy
differs from it by the mismatch of two class-AB copies with their turnarounds,
about 0.45 uA at 1 sigma. The rload copy is removed, and the ilp copy itself
is switched to rload while calibrating. The same bench then read a sigma of
0.15 uA (3 sigma 0.49 uA) on the schematic, met by a hair. Half of that sigma
was the rounding of a 5-bit trim of 0.4 uA steps, so the trim now has a sign
and five magnitude bits of Ib/22 (0.18 uA at nominal, 5.6 uA full scale). The
calibration grows by one trim step to 37.0 us.

Output slewing with vcm after the supply ramp
---------------------------------------------

The first offset bench read the raw offset 3 us after the supply ramp and
found it 0.4 uA away from the same draw's operating point. vcm was still
settling, and its slew across the grounded 20 pF capacitors reaches the
output. The raw offset is now read at an operating point, and the bench
releases reset 12 us after the ramp. The calibrate bench still releases reset
3 us after the ramp, so its trim runs on a settling circuit. Release reset at
least 10 us after the supply is up.

Gain spread under mismatch
--------------------------

With the first mirror, the readings at 1 and 5 uA after a zero read spread
with a sigma of about 9% of the reading, and ``zero_reading_5u`` read 1.45 uA
at 3 sigma against 1 uA. Operating points over 16 draws at code 25 split the spread between
the photodiode mirror (about 5% sigma, its single output unit of 3 um2) and
the filter's class-AB copies (about 4%).

1. Mirror units of w = 3 um, l = 1 um: 3 sigma 1.45 uA at 5 uA.
2. Mirror units of w = 6 um, l = 2 um, four times the area at the same
   density: the mirror's part falls to about 2.5% sigma over the same 16
   draws, and the CI run of the offset bench reads -0.74 to +0.86 uA at
   3 sigma, met. The margin is small, because the filter's copies still
   spread by about 4%.

A wider margin needs larger copy mirrors in the drawn cells.

Latch at a low common mode
--------------------------

At ss_cold with both hold capacitors at vref - 0.35 V (0.46 V) and 2 mV
apart, the strobe's kickback takes them down to 0.36 V, where the lvt input
pair barely conducts at -40 C, and the latch makes no decision within 1 us.
During the trim this case cannot arise, because a common-mode shift on h1
comes with twice that difference against vref on h3, and after the trim the
f0 search sees the trimmed offset; the row still stands.

1. The latch as first built (`latch_cm` bench at ss_cold, vref - 0.35 V):
   four strobes of four without a decision.
2. A MIM capacitor from the latch clock to each input lifts both hold nodes
   as the clock rises, by about what the kickback takes (tail and pair drains
   falling by the supply), with the hold capacitors made smaller so that each
   node keeps about 80 fF and its track lag. The lift is common mode, but the
   pair then decides at a higher common mode with less gain over the
   regenerative pairs' mismatch. Runs of `latch_cm` at ss_cold, vref - 0.35 V,
   and of `latch_offset` at tt over 30 samples, on the schematic:

   ===========  ===================  ================================
   lift         slowest decision     latch offset, mean ± 3 sigma
   ===========  ===================  ================================
   none         no decision          -2.7 to +8.9 mV
   12 fF        73.8 ns              -6.6 to +9.5 mV
   13.5 fF      46.5 ns              -7.3 to +9.9 mV
   15 fF        29.5 ns              -8.2 to +10.5 mV (missed)
   ===========  ===================  ================================

   12 fF meets both rows, each with a small margin.

The first run of the lift read a mean offset of 12 mV with no mismatch at all:
only the phase-1 hold capacitor had been made smaller, so the two nodes took
unequal shares of the lift. Both capacitors now have the same size.

Supply current after the core was extracted
-------------------------------------------

With the drawn core extracted, tt calibrated to code 29 instead of 23, because
the extracted capacitance lowers the untrimmed f0 by about 7%, and the supply
current read 301.5 uA against 300 uA. The photodiode mirror's pedestal is now
12 uA instead of 16 uA (its PMOS diode at 3 uA), which saves 5 uA and stays
inside the 10 to 25 uA that the input's distortion needs. The CI run reads
295.3 uA at tt, and THD is -45.9 dB or better at every corner.

Offset crossing read with the offset left out of the AC deck
------------------------------------------------------------

With 4.2 uA forced into node A, the calibrate bench read f0 5.2% high and Q
1.09 at tt. The forced current was in the transient but not in the AC deck
that reads f0 at the frozen code and trim, so there the trim's 4.2 uA flowed
through the cells unbalanced. The AC deck now forces the same current.

Layout slips
------------

- The PMOS units from the kit's generator bring their n-well only 0.18 um past
  the tap ring, which left 0.04 um gaps between neighbours (nwell.2a). One
  n-well is painted over each PMOS group, or the rows stand 0.3 um apart so
  that the wells merge.
- Script procedures named ``snap`` and ``switch`` replaced Magic's and Tcl's
  own commands, which the kit's generators call. The devices came out empty
  or Magic stopped. The procedures were renamed.
- Devices whose body sits on a signal net got no route from their source to
  its track, and LVS found the wells floating. The source is now always
  routed when the body is not a supply.
- Cascode rows more than 15 um from a tap failed Magic's latch-up rules
  (LU.2, LU.3). Tap strips stand between the rows.
- Via stacks and single-via metal3 columns were below the metal3 minimum area.
  They are widened.
- After the zr copy was removed from cccfb2, the ib link to the second channel
  stayed at the old track height and missed the ib column, so LVS failed and
  Rx read 651 MOhm. The link follows the track now.

Bench timelines behind the calibration
--------------------------------------

When the trim grew to six bits, the calibration ended at 51.0 us in the
offset bench, just after its dark window opened, and all 30 samples stopped
with "calibration did not end before the dark window". The windows of the
offset bench and the end of the code-finding calibration (44 us) are fixed
times, so they were moved by hand. They must move again whenever the
sequence grows. The THD bench also first stopped on an undefined ``ipd``,
because its row sets no photocurrent; the code-finding calibration now
drives 0 uA when no ``ipd`` is given. The benches now take their windows from
one calibration length in ``bench/lib/chip.tcl`` (39 us, against the
sequencer's 37.0 us), so a longer sequence stops them with "did not finish"
instead of reading a code that is still moving.

Noise of the zero read
----------------------

The plan gave a 10 us zero read 0.3 uA rms at the photodiode and asked for
100 us of averaging to bring it down. Weighted with the averages' transfer,
the ``.noise`` density at tt reads 0.55 uA rms for 10 us and still 0.44 uA for
100 us: the density is flicker noise up to about 30 kHz (67 nA per root Hz at
10 Hz, 1.3 nA above 30 kHz), so a longer average removes little of it. What
saves the zero read is that the reading it corrects is an average of the same
length taken right after it, which cancels the slow part: their difference
carries 0.29 uA rms, 0.87 uA at 3 sigma, within the 1 uA of the dark reading
after the zero read. A reading taken long after the zero read carries the
flicker noise and drift in between.

The dark reading after the zero read at operating points
--------------------------------------------------------

When the offset bench moved its readings after calibration to operating
points, ``zero_dark`` read 0.0000 uA at all 30 samples and sign-off marked the
row as not measured, because nothing showed that mismatch acted. At dark the
zero read steers no current, so the dark reading and the zero read agree at
every draw; the old transient read up to 0.004 uA between its two time
windows, a difference that operating points do not have. The row now holds 3 sigma of the noise of the zeroed reading from
the noise bench, and the offset bench prints no static part.

Model f0 without the paths' lag
-------------------------------

The first model carried Rx, the buffers' output resistance and gain, the copy
gains and the node capacitances, all taken from the cells at tt, and placed
f0 at 1.037 MHz at code 25 where the transistor core gives 0.969 MHz, 7% high.
The node capacitances (20.97 and 20.96 pF) and the integrator's resistance
agreed with the core. Probed at 1 MHz, each path lags by 2.8 to 4.8 degrees
(the input copy, the integrator, the low-pass cell and the low-pass output),
and these lags add up to the error. The model now carries a first-order lag
on each copy and buffer, taken from the phase at 1 MHz and scaled with Rx
over the code range. ``model_match`` then reads -0.58, +0.26 and +0.81% at
codes 0, 25 and 63 at tt, and at most 2.19% (ff_hot, code 63) over the
corners.

Slow operating point of the model extraction
--------------------------------------------

The cells' parameters were first taken in one deck that held all five
fixtures, each with its own bias DAC and vcm generator. ngspice needed
dynamic gmin stepping at every operating point and spent 60 to 90 s on the
first, so the extraction took 2 to 4 minutes and the model calibration, which
runs it at every draw, would have taken several hours in CI. Each fixture
alone converged in 2.5 to 6 s. The fixtures now run as five decks, which gives
the same parameters to the last printed digit at tt, in 37 s.

A latch fault the model calibration did not see
-----------------------------------------------

The planted circuit fault was first the latch's second input device drawn
with one finger of 12 um instead of two. The latch bench read +61 mV of offset
at tt, but the model calibration still landed at code 29 with f0 2.3% high,
inside the specification's range: a positive offset moves the code up, where
f0 starts from -1.6%, and the f0 search moves about one code for 20 mV of
offset. A quarter-width first device read -61 mV and gave -6.7%, a catch by
0.7%. The fault is now a kickback capacitor drawn twice as long on the
positive input, a 153 mV offset that puts the calibration at code 16 and f0
at -14.6%. The latch offset bench's search range was widened from 40 to
200 mV for it, because a latch further off than the range stopped the bench
with an error, which is no catch.

Calibration transients slowed by the clock's buffer
---------------------------------------------------

A clean-clone CI run of the model and flow commit on a machine whose cores
ran the calibration transients 2.5 to 3 times slower than before had reached
only the fifth of the offset bench's 30 draws after 64 minutes, on course for
an estimated 110 minutes against CI's limit of 120; it was stopped there.
ngspice's statistics for one offset transient at tt showed where the time
went: 21,000 timepoints and 91,000 iterations, three quarters of the time in
loading the devices, and about 210 timepoints in every microsecond even after
the calibration had stopped the logic. Those came from the 4 MHz clock, an
analog pulse through a kit buffer whose switching the solver resolved at each
of the 320 edges of a calibration, though the buffer reached nothing but the
logic's input bridge and ran from an ideal supply.

A digital oscillator feeding the logic directly saved 40% of the iterations,
but d_cosim then reported time reversals in the Icarus shim in some runs and
not in others of the same deck: the solver stepped back behind a clock event
that Icarus had already taken. The clock is now its pulse source straight
into the logic's input bridge, 1 ns late so that its edges cross mid-supply
about where the buffered ones did (the calibration still ends 37.0 us after
reset), and the buffer stays in its place, idle, so that every device keeps
its mismatch draw. The calibration run that the gain, THD and noise benches
start with takes a 20 ns step cap instead of 5 ns, as the offset bench
already did, since it reads only the frozen codes, and the decks use
ngspice's KLU solver. At tt one calibration then took 46,000 iterations
against 85,000 before these changes (75,000 with the step cap and KLU
alone), and landed on the same code, 29.

The latch on a coarse step at the strobe
----------------------------------------

The first clock with its edges on breakpoints was a square wave of time whose
edges fell on a breakpoint every 125 ns and nowhere else. At tt it cut the
calibration transient at a 20 ns step cap from 54,800 to 40,800 iterations,
and the calibration ended on code 31 instead of 29. The latch's votes no
longer followed the hold nodes: it voted high with them 41 mV below its trip
point and low with them 35 mV above it. The strobe, which the logic raises
2 ns after the falling clock edge, rose in a single step of 0.94 ns, and the
latch started its decision on that step. The pulse clock had hidden
this, because its 1 ns edges left the solver on steps of 0.03 to 0.1 ns when
the strobe started. The clock now also places a breakpoint 2 ns after each
falling edge, where the strobe starts. At tt the calibration then took 44,800
iterations and ended on code 29. Over the 27 votes of the f0 search the hold
nodes lay within 1.85 mV of a run capped at 1 ns, against 5.36 mV for the
pulse clock at the same cap (0.42 and 1.13 mV at a 5 ns cap).

Latch decisions that follow the step
------------------------------------

To shorten the latch offset bench, its bisection was run at the 30 draws of
tt with a 1 ns step cap instead of 0.1 ns. The offsets moved by up to 2.1 mV
at single draws and the 3-sigma bounds from -6.62 to +9.50 mV to -5.52 to
+9.12 mV. At five draws 0.05 ns agreed with 0.1 ns within 0.3 mV, while
0.2 ns moved them by up to 0.8 mV, more than the 0.5 mV by which the row is
met. The latch benches keep their 0.1 ns cap.

A first pass of this comparison ran the draws' decks in a bare ngspice,
without the kit's compatibility mode (``ngbehavior=hsa``) that signoff's
set-up file gives every run, and read differences of up to 7 mV that came
from the missing mode, not from the step. Every later comparison ran with
signoff's set-up file in the deck's folder.

Device bypass in the chip transients
------------------------------------

ngspice's device bypass (``option bypass=1``) shortened the device loading
of a calibration transient at tt at nearly the same number of iterations
(46,700 against 44,800), but the hold nodes at the votes then lay up to
4.67 mV from a run capped at 1 ns (1.85 mV without it), and the supply
current moved by 0.06 uA. The votes of the f0 search fall closer to the
latch's trip point than that, so bypass is not used.

The 20 ns cap itself reads the votes up to 5 mV low at ss_cold. With 4.2 uA
drawn out of node A there, the calibrate bench at 20 ns kept the last trial
bit and ended on code 53 (f0 +1.64%), while runs capped at 1, 5 and 10 ns
ended on code 52 (+0.77%), where the earlier sign-off had landed. The
calibrate bench therefore steps at 5 ns, and only the benches that find the
codes and then read their figures at the frozen codes (offset, gain, THD,
noise) step at 20 ns.

Sign-off CPU time
-----------------

The sign-off is to spend at most 40% of the earlier inventory, which is 247
to 263 CPU-minutes on this machine (175 on a machine where the calibrate bench
at tt and 0 uA took 151 s, 213 to 227 s here). Three attempts are recorded.

1. One gain calibration a corner, the clock's edges on breakpoints, the THD
   deck at 20 ns and the AC decks merged. The clean-clone run of 08c924d
   added up to 186.9 CPU-minutes (71 to 76%) in 1553 s on 8 cores, with
   every figure as before.
2. The calibrate bench at 20 ns on top of that, 35% fewer iterations in each
   of its 12 runs, about 13 CPU-minutes. It moved the code at ss_cold with
   4.2 uA drawn out of node A (see above), so it was left out.
3. Device bypass in the chip transients and a 1 ns cap in the latch decks,
   estimated from their measured ratios at about 25 and 22 CPU-minutes. Both
   moved figures (see above) and were left out.

All three together would still leave about 125 CPU-minutes, 48 to 51% of the
inventory. What remains is mostly the 42 calibrations of the extracted core
in the offset and calibrate benches (59% of the run), whose count and step
the rows fix, so ``ci_time`` stays in the pending list with these figures.

Input-referred noise after the whole specification
--------------------------------------------------

The extracted core read 1.46 uA at tt and code 29 against 1 uA, with 295 uA
of supply current. Three attempts followed. Each was read with the noise
bench's deck and a per-device summary (``noise ... 1k 1meg 1``) on the
schematic core at code 29 of the bias DAC as it then was, at tt and 25 uA, in
signoff's ngspice set-up but outside signoff; that deck reads 1.45 uA for the
circuit before them. The supply figures are the blocks' own operating-point
currents in the same deck.

1. A second pole behind vcmgen, 0.1 V of source degeneration on the PMOS
   mirror that biases each PMOS follower source in cccf1 and cccfb3, and the
   NMOS mirror diodes, copies and turnarounds of all four cells at L = 2
   instead of 1 at the same area: 1.26 uA, 1.8 uA less supply current.
2. The loop's inversion moved from cccfb3's output into node B to cccfb2's
   output into node A, where noise counts once instead of through node B's
   gain, so cccfb3 and the low-pass copy lost their turnarounds; the buffers'
   four bias branches at Ibw/2; and the followers of cccf1 and cccfb3, with
   their sinks and PMOS bias chains, at 2 Ib: 1.13 uA, 3.3 uA less.
3. ib1 straight from the bias DAC's summing diode instead of through a fixed
   mirror, cccfb3's buffer back at full bias and degenerated like the cells,
   vcmgen at half its bias with a smaller two-pole filter, and the NMOS
   mirrors at L = 3 with their cascode level lifted from 60k to 74k x Ib:
   1.06 uA, 2.4 uA less than attempt 2. The extracted core read 1.070 uA in a
   whole sign-off run, and the NMOS mirrors then went back to L = 1 (see the
   next entry), which the sign-off reads as the figure in the pending list.

Share of the output noise power by device class, in the same deck; the last
column is the circuit as signed off, at code 26 of the present DAC (the
same bias as code 29 before):

=======================================  ======  =====  =====  =====  ======
Devices                                  before  1      2      3      signed
=======================================  ======  =====  =====  =====  ======
NMOS mirrors, copies and turnarounds     24.3%   25.3%  25.0%  24.5%  33.4%
PMOS-follower bias chains                20.6%   19.8%  13.9%  17.0%  14.8%
vcmgen                                   14.3%   1.0%   <0.1%  1.5%   1.2%
PMOS mirrors, copies and turnarounds     8.9%    11.8%  11.8%  13.8%  12.5%
followers                                8.1%    10.5%  7.4%   8.9%   7.9%
bias DAC                                 7.4%    10.2%  10.2%  3.2%   2.6%
X pairs                                  6.0%    7.7%   9.6%   11.5%  10.3%
buffers                                  4.4%    5.9%   14.8%  10.9%  9.6%
follower NMOS sinks                      3.7%    4.6%   3.3%   3.9%   3.6%
ib diodes and their resistors            2.2%    3.0%   3.7%   4.6%   3.8%
input noise (uA)                         1.45    1.26   1.13   1.06   1.11
=======================================  ======  =====  =====  =====  ======

Supply current by block in the same deck, in uA (the latch's 24 uA, which
the deck leaves with its inputs undriven, is left out):

=======  ======  =====  =====  =====  ======
Block    before  1      2      3      signed
=======  ======  =====  =====  =====  ======
cccf0    28.2    27.9   27.9   27.8   28.2
cccf1    34.6    34.1   48.2   48.8   48.8
cccfb2   75.1    74.7   66.2   66.1   67.1
cccfb3   75.5    75.0   70.5   78.1   78.9
biasdac  47.5    47.5   43.1   38.9   37.9
vcmgen   14.6    14.6   14.6   8.4    8.4
others   21.4    21.4   21.4   21.4   21.4
total    297.0   295.2  291.9  289.5  290.7
=======  ======  =====  =====  =====  ======

Variants measured in the same deck and left out: the followers of cccfb2 at
Ib (1.03 uA, 6.3 uA more), which the supply could not fund; NMOS mirrors at
L = 4 with 350 Ohm in series with node B's capacitor against the Q they add
(1.00 uA), which would move the grounded capacitor off its node; and the
followers of cccf0 at Ib (no change, because X of the input cell is driven by
the mirror's high impedance). The floor and each lever's limit are in the
design notes (Noise and supply).

Mirror lag at the slow corners
------------------------------

With the NMOS mirrors at L = 3 and 74k of cascode level, the whole sign-off
run read f0 at +4.58% after calibration at ss_hot (code 58), the stretch row
missed, and the model 3.28% off the transistors at ff_hot and code 63, the
``model_f0`` row missed. The longer mirrors add lag, which raises Q (1.08 at
ss_hot against 1.02 before) and the calibration's landing error with it, and
the model scales each copy's lag with the bias as a weak-inversion pole does,
which the moderate-inversion L = 3 mirrors do not follow. At ss_hot and code
58 the NMOS cascode of the low-pass copy, which drives rload while the chip
calibrates, also sat 75 mV in triode. The first row below comes from that
sign-off run, with the DAC's offset at 37.5 units; the others from calibrate
runs of the extracted core at ss_hot and model_match runs at ff_hot outside
the sign-off, with the offset at 35.5 units and cccf1's damping pair at its
earlier width:

=====================  ===========  ============  ==================
Mirrors                ss_hot code  ss_hot f0     model at ff_hot
=====================  ===========  ============  ==================
L = 3, 74k             58           +4.58%        +3.28% (code 63)
L = 2, 64k             53           +3.63%        -3.18% (code 0)
L = 1, 60k             48           +2.35%        -2.39% (code 0)
=====================  ===========  ============  ==================

The mirrors are back at L = 1 with the 60k cascode level, and cccf1's damping
pair at its earlier width. The noise gain of this lever (about 8% of the
power at L = 2) is given up.

vcm settling behind its second pole
-----------------------------------

The first second pole, 84k and 20 pF behind the 10 pF of the averaging node,
left vcm 66 mV short of its final value at reset release at tt and 100 mV at
ss_cold (``vcm_startup``, calibrate bench, extracted core), because the
180k of the averager charges all 30 pF and the doublers at 2 uA could not
drive less. vcm now has 1.65 pF on the averaging node and 180k with 3.3 pF
behind it. A transient of vcmgen alone from the supply ramp, with 0.3 pF for
the cells' Y inputs (an AC run of the core reads 50 fF), settles to 1 mV in
15.3 us at ss_cold and ss_hot, and the noise deck gives vcmgen 1.2% of the
output noise.

Code range after the noise revision
-----------------------------------

After the first attempts, ss_hot calibrated on code 63 (calibrate bench,
extracted core) and ss_cold on 57, because the cells needed more bias for
1 MHz. The bias DAC's step is now 10% larger and its offset higher,
I = Iref (35.5 + code) / 57.5, which puts tt near code 26 and, with the
mirrors back at L = 1, ff_cold on code 7 and ss_hot on 48 in the calibrate
runs of the extracted core.

f0 read at the lag of the low-pass output
-----------------------------------------

f0 was read where ilp lags the filter's input current by 90 degrees. Read
as the natural frequency of the filter's dominant pole pair, which is the
specification's f0, the calibrated f0 lay 8.5 to 8.9% above 1 MHz at tt
(calibrate bench, extracted core). The search nulls the phase of what it
samples, and the path from the filter's input to the hold capacitors lags
the pole pair by about 13 degrees at 1 MHz at tt and code 25: 2.4 degrees in
cccf0, 7.2 in cccfb2's low-pass copy and its steering switch, and 3.3 in
rload against the capacitance of its node (AC of the core with the
calibration copy on rload). The 90 degree point of ilp carries most of the
same lag, so that reading gave +0.9 to +1.7% at tt and could not show the
error.

f0 and Q are now read from a rational fit of the low-pass and band-pass
responses. The attempts at the circuit, each a calibrate run of the
extracted core at the five corners, at 0 and 50 uA:

1. Sample switches opened 28.6 ns late (tt) behind a poly resistor, a MIM
   capacitor and one inverter: f0 -1.64 to +1.41%, but the codes fell to 4
   at ff_cold and 37 at ss_cold and ss_hot, which left ff_cold only four
   codes in hand.
2. Bias DAC recentred, I = Iref (29.5 + code) / 54, with 1.71 Iref still at
   code 63: codes 8 to 39, f0 -2.38 to +1.87%, and -2.02 to -0.35% at
   ss_cold with 4.2 uA forced into or out of node A.
3. The latch offset row then read +10.70 mV at 3 sigma (30 draws, latch
   offset bench). The lone inverter behind the slow RC node gave the switch
   gates edges of a few ns, so more of the h3 switch's charge escaped into
   vref than the h1 switch's into the rload node. Two more inverters square
   the edge, and the row reads -6.17 to +8.05 mV.

Photodiode node during the supply ramp
--------------------------------------

The first clean-clone CI run with the delayed switches stopped the calibrate
bench at ss_cold and 50 uA with "Timestep too small" 1.14 us into the supply
ramp. The bench's photodiode, a current source with 10 pF, had charged the
unpowered input to 6.5 kV, and the node discharged when the first steering
switch began to conduct. The earlier circuit had crossed that instant with
other time steps. The bench's photodiode now has its own junction, which
clamps the node about 0.6 V above the ramping supply and is reverse biased
by about 1 V in operation.

Pole pair that moves between two fit orders
-------------------------------------------

The first ``make tuning`` after the new reading stopped at tt, 85 C, 1.98 V
with low resistance and capacitance, code 63: the fits of orders 5 and 6
put the pole pair at 1.8315 and 1.8353 MHz, 0.21% apart against the 0.2%
that the reading demands, and the first stage ended without a choice. The
reading now moves on to the next pair of neighbouring orders whenever the
lower one's pair moves, and fails only when no two neighbours agree. It
gives the same figures as before wherever the first two orders agreed,
which was every table of the clean-clone CI run of 15b501c.
