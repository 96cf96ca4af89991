Design review
=============

The plan was reviewed before design work by reading and hand calculation,
and again in a second pass over the plan and the specification. Every case
below was found that way. The table gives the fix taken in this design and the
row or bench that covers it. Figures are from schematic runs at the corners
named. All findings are serious unless marked otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - DR-1
     - ss_cold, 1.62 V, -40 C: with vcm at vdd/2 the follower sources and
       mirror diodes keep under 0.11 V to the rails, and the bias sources
       leave saturation.
     - serious
     - Followers and mirror diodes in weak inversion, PMOS bodies on their
       sources. vcm comes from doubled replicas at vdd/2 - (Vsg - Vgs), which
       also centres the output pair, because X sits one Vsg - Vgs above Y
       (0.13 V at ss_cold). The plan's (vdd - Vsg + Vgs)/2 centred the
       followers only and left the NMOS output pair with 20 mV.
     - Own row ``headroom`` (stretch, printed at all five corners): least
       Vds - Vdsat of the cells' conducting devices at codes 0 and 63. It is
       +16 mV at ss_cold and -63 mV at ff_hot, where the low-voltage cascode
       diodes of the mirrors run below Vdsat. Every row at ss_cold.
   * - DR-2
     - thd at 85 C with the diode input starved near zero photocurrent:
       about -35 dB.
     - serious
     - A 16 uA pedestal into the mirror input, its 1:100 image removed at the
       output.
     - ``lp_thd`` at every corner, worst -49.4 dB at ss_hot.
   * - DR-3
     - Latch kickback onto the rload node, 4% of f0.
     - serious
     - The latch compares two matched hold capacitors, so kickback is common
       mode.
     - ``f0_calibrated`` at every corner; ``f0_mismatch`` is pending.
   * - DR-4
     - Injector fixed at 4 uA while the cell bias is 2.5 uA at ff_cold, so
       calibration lands 3 to 9% low.
     - serious
     - The injector takes ibinj from the DAC, so it drives +-Ib at every
       code.
     - ``f0_calibrated`` at ss_hot and ff_cold (+2.6% and -0.1%);
       ``model_f0`` is pending.
   * - DR-5
     - The rload copy pushes the low-pass current into a vcm tap and moves Q.
     - serious
     - vref has its own divider and the rload copy is off after calibration.
       A second calibration-only copy returns the rload current into vref,
       because the divider alone let vref swing 0.6 V.
     - ``q_calibrated`` and ``function`` at every corner.
   * - DR-6
     - Cell and latch offsets at tt give 4.5 to 8.6% of f0 at 3 sigma.
     - serious
     - The two quarter-period samples are compared with each other, so DC
       and cell offsets cancel and the signal doubles.
     - ``f0_mismatch`` (pending).
   * - DR-7
     - Any systematic pull lands ff_cold on code 0.
     - serious
     - The output pairs are sized so that the corners land between codes 6
       (ff_cold) and 47 (ss_cold), with tt at 23.
     - The calibrate bench prints the code at every corner.
   * - DR-8
     - Q taken from the photodiode reads 0.01 at zero photocurrent.
     - serious
     - Both gains of Q and the phase of f0 are taken against the filter's
       input current, sensed between the mirror and the first cell.
     - ``q_calibrated`` at 0 and 50 uA.
   * - DR-9
     - Supply current about 315 uA at tt.
     - serious
     - Only the copies in use, the rload copies and the injector off after
       calibration, one bias pair a cell.
     - ``supply_current``: 283 uA at tt.
   * - DR-10
     - The f0 budget at ff_cold reaches 6.1%.
     - serious
     - Sampled difference, as in DR-6.
     - ``f0_calibrated`` and ``f0_calibrated_stretch``: -0.8% to +2.6% over
       the corners.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R2-1
     - A few millivolts of X offset between cccf1 and cccfb3 drive up to
       0.5 uA into node A at DC, a full-scale error of the average-power
       output, while every other row passes.
     - serious
     - Not built yet. Systematic X offsets are equal in matched cells and
       cancel; random mismatch has not been simulated. A mismatch bench that
       prints the low-pass offset and its drift in uA of photocurrent, and a
       user zero read with the photocurrent steered away, are on the pending
       list.
     - Pending items ``lp_offset`` and ``mismatch_benches``.
   * - R2-2
     - Weak-inversion followers with a moderate-inversion output pair cannot
       both hold in a translinear loop; dense followers leave no headroom at
       ss_cold.
     - serious
     - All four loop devices run at one density, about 0.2 uA/um for the
       NMOS and 0.1 uA/um for the PMOS at L = 1. Rx is set by the output
       pair's width (3.1 times the follower), so the pair carries 3.1 times
       the follower current. The DAC range of 0.6 to 1.6 times nominal then
       covers the corners with codes 6 to 47.
     - ``f0_calibrated`` at every corner; the ``headroom`` row.
