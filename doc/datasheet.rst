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
     - 4 MHz clock; the logic gates it off after calibration
   * - ``rst_n``
     - in (logic)
     - Active-low reset; its release starts the calibration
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

Bring the supply up with ``rst_n`` low and release reset at least 10 us
after the supply has settled, because vcm settles for several microseconds
after the ramp. From the release the logic runs the steps below on its own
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
and cancels the offsets of the path. After ``cal_done`` the test current, the
calibration load, the sampling switches and the latch are off, and the clock
is stopped.

The calibration holds at every corner and at 0 and 50 uA of photocurrent
(results table). Repeat it, by pulsing ``rst_n``, when the temperature has
moved far from where it ran. With the code frozen at its 27 C value, f0 moves
as shown in the model record of the drift (``make model-drift``).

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
That difference carries 0.29 uA rms, 0.87 uA at 3 sigma, referred to the
photodiode.

Repeat the zero read as the temperature moves. The zeroed dark reading moves
by up to 25 uA at the photodiode, at 3 sigma, between 27 C and either end of
the range, about 0.4 uA per kelvin, so repeat it every 2 K of change if you
need the dark reading within 1 uA.

Results
-------

RESULTS_TABLE

Curves
------

Every curve below is drawn by ``make plots`` (``doc/plots/plots.tcl`` with
one gnuplot script a plot) from the sign-off run of the clean-clone CI run
CIRUN, ``signoff run signoff/sesquad.toml``. Those benches simulate the drawn
core (cccf0, cccf1, cccfb2, cccfb3 and mim20p) from its extracted layout and
every other block from its schematic, so each curve is of the extracted core.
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
