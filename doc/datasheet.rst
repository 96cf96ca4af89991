SESQUAD datasheet
=================

SESQUAD is a current-mode biquad for the monitor photodiode of a laser
driver, on SKY130 at 1.62 to 1.98 V and -40 to 85 C. You connect the
photodiode to ``ipd`` and take two currents out. The band-pass output
``ibp`` carries the 1 MHz dither tone and the low-pass output ``ilp``
carries the average photocurrent, both attenuated 100 times. After reset the
IP calibrates itself. It first trims the low-pass offset, then moves the bias
of its four translinear cells until f0 sits on 1 MHz, freezes both codes and
stops its own clock. A ``zero`` input lets you read the remaining dark output
at any time afterwards.

The filter is a Fabre-type biquad of four class-AB current followers (cccf0,
cccf1, cccfb2, cccfb3) and two grounded 20 pF MIM capacitors. The photodiode
current reaches it through a cascoded 1:100 mirror with a pedestal and its
image, so that the mirror stays alive at zero photocurrent. Q is set by
matched cells and stays near 1 at every code.

Ports
-----

The analog top is the subcircuit ``sesquad`` (``spice/sesquad.spice``). Its
control inputs come from the calibration logic ``sesquad_cal``
(``rtl/sesquad_cal.sv``), which you place beside it in the chip's digital
area. The table lists the pins of both that you connect.

.. list-table::
   :header-rows: 1
   :widths: 14 10 56

   * - Pin
     - Direction
     - Function
   * - ``ipd``
     - in
     - Photodiode current, 0 to 50 uA, flowing into the pin
   * - ``ilp``
     - out
     - Low-pass current, photocurrent / 100, class AB, into a diode-connected
       NMOS with a 4 uA standing current
   * - ``ibp``
     - out
     - Band-pass current, the dither tone / 100, same load as ``ilp``
   * - ``iref``
     - in
     - 4 uA reference current, sunk by the IP
   * - ``clk``
     - in (logic)
     - 4 MHz clock, gated off by the logic after calibration
   * - ``rst_n``
     - in (logic)
     - Active-low reset, whose release starts the calibration
   * - ``zero``
     - in (logic)
     - High to steer the photodiode away for a zero read, after calibration
   * - ``cal_done``
     - out (logic)
     - High once the calibration has ended and both codes are frozen
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V

The buses between the logic and the analog top (``code[5:0]``,
``trim[5:0]``, ``inj_en``, ``inj_pol``, ``s1``, ``s3``, ``sref``,
``strobe``, ``steer``, ``cal``, ``cmp``) stay inside the IP. The README lists
them.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Condition
     - Minimum
     - Maximum
   * - Supply ``vdd``
     - 1.62 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 85 C
   * - Photocurrent at ``ipd``
     - 0
     - 50 uA
   * - Photodiode capacitance
     -
     - 10 pF
   * - Reference ``iref``
     - 4 uA
     - 4 uA
   * - Clock
     - 4 MHz
     - 4 MHz

Every figure on this sheet assumes these conditions. The process corners are
those of the kit, with the slow corners at high resistance and capacitance
and the fast ones at low.

Calibration
-----------

Bring the supply up with ``rst_n`` low and release reset at least 20 us
after the supply has settled. vcm is filtered by two poles and settles to
within 1 mV about 15 us after the ramp (``vcm_startup`` holds it there at
ss_cold and ff_hot). From the release the logic runs the steps below on its own
and raises ``cal_done``. The photodiode is steered to a dummy diode for the
whole sequence, so its current does not need to be stopped.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Step
     - Time
   * - Reset synchroniser
     - 0.5 us
   * - Offset trim: settling, then a sign and five magnitude decisions
     - 9.5 us
   * - First settle at code 32, test current on
     - 3 us
   * - Six bits of the f0 search, 4 us each
     - 24 us
   * - Total, from reset release to ``cal_done``
     - 37.0 us

The offset trim compares the low-pass copy on the calibration load with
vref and sets a signed current into the first integrator in steps of about
0.2 uA. The f0 search then injects a 1 MHz square current of +-Ib, samples
the low-pass response at the two quarter-period instants and compares the two
samples. At f0 they are equal, so the comparison needs no absolute reference
and cancels the offsets of the path. Each sample is taken about 29 ns after
its clock edge (20 to 42 ns over the corners), because the copies that carry
the response to the sampling capacitors lag the filter by that much at
1 MHz. After ``cal_done`` the test current, the
calibration load, the sampling switches and the latch are off, and the clock
is stopped.

The calibration holds at every corner and at 0 and 50 uA of photocurrent
(results table). The frozen code does not follow the temperature, so f0 moves
when the module warms up after its start-up calibration. The model record of
that drift (``make record-drift``, model fed from the cells at each
temperature, code frozen at its 27 C value) reads the changes below, in
percent of 1 MHz.

.. list-table::
   :header-rows: 1
   :widths: 30 15 20 20

   * - Process and supply
     - Code
     - At -40 C
     - At 85 C
   * - tt, 1.8 V
     - 21
     - +2.8%
     - -3.6%
   * - ss, 1.62 V
     - 34
     - -2.4%
     - -2.0%
   * - ff, 1.98 V
     - 10
     - +5.0%
     - -4.5%

The fast corner drifts by up to 0.08% per kelvin. The frozen code does not
follow the supply either. At a held code (code 25, the first stage of
``make tuning``, extracted core at -40 and 85 C with both passive extremes)
f0 rises by 2.5 to 4.2% for each 0.1 V of supply at tt, ff and fs, by up to
5.6% at ss, and by 9.6 to 14% at sf and -40 C. Repeat the calibration, by
pulsing ``rst_n``, whenever the temperature has moved by 40 K or the supply
by 50 mV since the last one. That keeps each drift within 3%, except with
slow NMOS and fast PMOS at -40 C, where 50 mV moves f0 by up to 7%.
``doc/records.rst`` gives the records of the model over every code and over
a grid of supply and temperature.

The calibration logic
---------------------

``sesquad_cal`` is synthesisable SystemVerilog with 45 rising-edge flip-flops,
one falling-edge flip-flop for the latch strobe and one latch that gates its
own clock. ``flow/run.tcl`` takes it through the kit's OpenROAD flow on
sky130hd, timed at the ss_100C_1v60 and ff_n40C_1v95 Liberty corners with a
5% derate (``flow/sesquad_cal.sdc``). The constraints leave every output
10 ns after its clock edge to settle, and give ``cmp`` the latch's 100 ns
decision time from the strobe. The routed block is about 85 um square
(7,243 um2). You can take its netlist from ``make flow`` or synthesise the RTL
in your own flow with the same constraints.

The zero read
-------------

To read the remaining dark output, hold ``zero`` high. The photodiode is
then switched to its dummy diode while the mirror's pedestal keeps flowing,
so ``ilp`` carries only the chip's own dark error. Wait 10 us, average
``ilp`` for at least 100 us, and subtract that reading from the readings
that follow.

The output noise is flicker noise up to about 30 kHz, so a longer average
gains little. What cancels the slow part is subtracting the zero read from a
reading of the same length taken after ``zero`` falls and 10 us of settling.
That difference carries 0.21 uA rms, 0.63 uA at 3 sigma, referred to the
photodiode.

Repeat the zero read as the temperature moves. The zeroed dark reading moves
by up to 22 uA at the photodiode, at 3 sigma, between 27 C and either end of
the range, about 0.4 uA per kelvin. A zero read therefore corrects readings
only within a kelvin or two of the temperature at which you took it.

Results
-------

Every f0 below is the natural frequency of the filter's dominant pole pair,
fitted to the low-pass and band-pass responses of an AC run at the frozen
code (in the model rows, of the model's own responses), and the band-pass
peak is given beside it. Every figure comes from the clean-clone CI run of commit 15b501c
(2607 s on 8 cores), that is ``signoff run signoff/sesquad.toml`` inside
``.ci/run``, which ended SIGNOFF OPEN with exit 0. The view says what was simulated. "Extracted core" means the
drawn cells (cccf0, cccf1, cccfb2, cccfb3 and mim20p) from their extracted
layouts with every other block as its schematic; "schematic" means a block
bench on schematics alone; "model" means the Verilog-A filter model, fed from
cell and block simulations at the same corner. Mismatch rows take 30
fixed-seed draws and give the mean plus or minus three sigma. Noise comes from
``.noise`` at tt.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 16 20

   * - Figure
     - Limit
     - Worst
     - Where
     - View
   * - Tone gain at 1 MHz, photodiode to ``ibp``, after calibration
     - -40 +-1 dB
     - -39.51 dB
     - ff_hot, 50 uA
     - extracted core
   * - f0 after calibration (pole pair), at 0 and 50 uA
     - +-6%
     - -2.38%
     - ss_hot, 50 uA
     - extracted core
   * - f0 after calibration (pole pair), stretch
     - +-3%
     - -2.38%
     - ss_hot, 50 uA
     - extracted core
   * - Band-pass peak after calibration (printed)
     - none
     - -2.05 to +1.36%
     - ss_hot to ff_hot
     - extracted core
   * - f0 before calibration at code 25 (pole pair, reported)
     - none
     - -18.5 to +39.4%
     - ss_hot to ff_cold
     - extracted core
   * - f0 after calibration under mismatch (model pole pair)
     - +-6%, 3 sigma
     - -3.64 to +0.18%
     - tt, 30 draws
     - model
   * - f0 after the model's calibration at the typical draw (pole pair)
     - +-6%
     - -0.66%
     - tt
     - model
   * - Model f0 against the transistors at codes 0, 25 and 63 (pole pairs)
     - +-3%
     - +2.11%
     - ff_hot, code 63
     - model and extracted core
   * - Q at the calibrated code
     - 0.85 to 1.15
     - 0.941
     - ss_hot, 50 uA
     - extracted core
   * - Low-pass gain at 10 kHz, the farthest from -40 dB of 1, 25 and 50 uA
     - -40 +-1 dB
     - -39.97 dB
     - tt
     - extracted core
   * - Low-pass THD, 0 to 50 uA at 100 kHz
     - < -40 dB
     - -46.6 dB
     - ss_hot
     - extracted core
   * - Low-pass THD, stretch
     - < -50 dB
     - -46.6 dB (missed)
     - ss_hot
     - extracted core
   * - Input noise, 1 kHz to 1 MHz
     - < 1 uA rms
     - 1.10 uA (missed)
     - tt, 25 uA
     - extracted core, ``.noise``
   * - Calibration time from reset release
     - < 40 us
     - 37.0 us
     - every corner
     - extracted core
   * - Supply current after calibration
     - < 300 uA
     - 263.7 uA
     - tt, 50 uA
     - extracted core
   * - vcmgen loop phase margin
     - > 60 deg
     - 75.8 deg
     - ff_hot
     - extracted core
   * - Calibrated code's margin to 0 or 63 (printed)
     - none
     - 7
     - ff_cold
     - extracted core
   * - Dark offset before the trim, at the photodiode (printed)
     - none
     - -361 to +386 uA
     - tt, 30 draws
     - extracted core
   * - Dark offset at ``ilp`` after calibration
     - +-0.5 uA, 3 sigma
     - -0.29 to +0.34 uA
     - tt, 30 draws
     - extracted core
   * - Zeroed dark reading, 3 sigma of its noise
     - < 1 uA
     - 0.63 uA
     - tt, 25 uA
     - extracted core, ``.noise``
   * - Noise of one 100 us and one 10 us average (printed)
     - none
     - 0.33 and 0.41 uA rms
     - tt, 25 uA
     - extracted core, ``.noise``
   * - Reading of 1 uA after the zero read
     - +-1 uA, 3 sigma
     - -0.19 to +0.16 uA
     - tt, 30 draws
     - extracted core
   * - Reading of 5 uA after the zero read
     - +-1 uA, 3 sigma
     - -0.93 to +0.79 uA
     - tt, 30 draws
     - extracted core
   * - Zeroed dark reading, change to -40 C and 85 C (printed)
     - none
     - -22.4 to +21.3 uA
     - tt, 30 draws
     - extracted core
   * - Band-pass DC at ``ibp`` after calibration (printed)
     - none
     - -1.72 to +2.01 uA
     - tt, 30 draws
     - extracted core
   * - f0 with 4.2 uA forced into or out of node A (pole pair)
     - +-6%
     - -2.02%
     - ss_cold
     - extracted core
   * - Latch offset with its hold pair
     - +-10 mV, 3 sigma
     - -6.2 to +8.0 mV
     - tt, 30 draws
     - schematic
   * - Latch at vref +-0.35 V, 2 mV either side
     - no wrong decision
     - none wrong
     - ss_cold and ff_hot
     - schematic
   * - Latch decision time there
     - < 100 ns
     - 74.8 ns
     - ss_cold, vref - 0.35 V
     - schematic
   * - Photodiode mirror slope against 1:100
     - +-2%
     - +0.15%
     - ff_cold
     - schematic
   * - Headroom, least Vds - Vdsat (stretch)
     - > 0 V
     - -0.141 V (missed)
     - ff_hot, code 63
     - extracted core
   * - Logic testbench failures and unknown outputs after reset
     - 0
     - 0 and 0
     - Icarus
     - RTL
   * - Logic setup and hold slack, 5% derate
     - > 0 ns
     - 6.43 and 0.095 ns
     - ss_100C_1v60, ff_n40C_1v95
     - routed logic
   * - Logic routing DRC and antenna violations
     - 0
     - 0
     - routed
     - routed logic

The figures not met are listed, with their reasons, in ``signoff/pending``:
the input noise misses its limit after three recorded attempts, and the THD
and headroom stretch goals are missed. Each drawn cell also passes its own
sign-off, with no DRC error, an LVS match and its Rx or capacitance at tt,
ss_cold and ff_hot (README).

Four planted faults are run by sign-off, each a patch applied to a copy of
the project. It must turn a passing check into a failing one.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Fault
     - Caught by
     - Result
   * - Photodiode mirror input drawn with 50 units instead of 100
     - ``mirror_gain`` (mirror bench)
     - +98.9% mirror slope at ff_cold
   * - Top unit of the last MIM column left unstrapped in the layout script
     - LVS of mim20p
     - LVS mismatch
   * - Latch kickback capacitor drawn twice as long on one input
     - ``f0_model_cal_typical`` (model calibration at tt)
     - f0 -17.9% at tt
   * - Sequencer ignores the last vote of the f0 search, so bit 0 stays set
     - ``logic_bench`` (Icarus testbench)
     - 7 testbench failures

Curves
------

Every curve below is drawn by ``make plots`` (``doc/plots/plots.tcl`` with
one gnuplot script a plot) from the sign-off run of the clean-clone CI run
of commit 15b501c, ``signoff run signoff/sesquad.toml``. Those benches
simulate the drawn core (cccf0, cccf1, cccfb2, cccfb3 and mim20p) from its
extracted layout and every other block from its schematic, so each curve is
of the extracted core.
The caption line under each plot names the bench.

.. figure:: plots/response.png

   Low-pass and band-pass gain from the filter's input current, and the
   low-pass phase, at the code each corner calibrates to, with 50 uA of
   photocurrent (calibrate bench, extracted core).

.. figure:: plots/calibration.png

   Code and trim against time during the calibration at tt, ss_cold and
   ff_hot, from the supply ramp (calibrate bench, extracted core). The trim
   search runs first, then the six bits of the f0 search.

.. figure:: plots/thd.png

   Harmonics of the low-pass output at tt with the photocurrent swinging 0
   to 50 uA at 100 kHz (THD bench, extracted core).

.. figure:: plots/noise.png

   Input-referred noise density at the photodiode at tt and 25 uA, from
   ``.noise`` (noise bench, extracted core). ngspice has no periodic noise
   analysis, so this is the density of the calibrated, idle circuit.

.. figure:: plots/offset.png

   Dark offset of the 30 mismatch draws at tt: raw at code 32, after the
   trim at ilp, and the reading errors at 1 and 5 uA after the zero read
   (offset bench, extracted core).

The drawn cells are shown in ``doc/layout/`` (``make layout-png`` from the
GDS that ``make layout`` draws).

.. figure:: layout/cccf0.png

   cccf0, the input cell.

.. figure:: layout/cccf1.png

   cccf1, the damping cell.

.. figure:: layout/cccfb2.png

   cccfb2, the low-pass cell with its buffer.

.. figure:: layout/cccfb3.png

   cccfb3, the integrator cell with its buffer.

.. figure:: layout/mim20p.png

   mim20p, one 20 pF capacitor.
