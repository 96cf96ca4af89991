Design review
=============

The plan was reviewed before design work by reading and hand calculation,
and again in a second pass over the plan and the specification; the landed
circuit, its revision and the model were reviewed again later. Every table
gives the failing case, the fix taken in this design, and the row or bench
that covers it with the run whose figures it quotes. Unless another run is
named, that run is ``signoff run signoff/sesquad.toml`` inside the
clean-clone ``.ci/run`` of commit cb17fc1, with the drawn core from its
extracted layout and every other block as its schematic; the clean-clone run
of 08c924d, after the benches were shortened, and that of 83b9f5f read the
same figures. The
failing cases quote the figures of the review in which they were found. The
model review's own findings are M-1 to M-4.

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
     - Own row ``headroom`` (stretch, printed at all five corners): least Vds -
       Vdsat of the cells' conducting devices at codes 0 and 63, leaving out
       cccfb2's steering switches. It is +15 mV at ss_cold and -63 mV at
       ff_hot, code 63 (missed). Every row at ss_cold. Run: clean-clone CI of
       cb17fc1.
   * - DR-2
     - thd at 85 C with the diode input starved near zero photocurrent:
       about -35 dB.
     - serious
     - A 16 uA pedestal into the mirror input, its 1:100 image removed at the
       output.
     - ``lp_thd`` at every corner, worst -45.9 dB at ss_hot. Run: clean-clone
       CI of cb17fc1.
   * - DR-3
     - Latch kickback onto the rload node, 4% of f0.
     - serious
     - The latch compares two matched hold capacitors, so kickback is common
       mode.
     - ``f0_calibrated`` at every corner (+1.57 to +2.64%); ``f0_mismatch``,
       -1.68 to +1.05% at 3 sigma over 30 draws at tt (model). Run: clean-clone
       CI of cb17fc1.
   * - DR-4
     - Injector fixed at 4 uA while the cell bias is 2.5 uA at ff_cold, so
       calibration lands 3 to 9% low.
     - serious
     - The injector takes ibinj from the DAC, so it drives +-Ib at every
       code.
     - ``f0_calibrated`` at ss_hot and ff_cold (+2.18 to +2.46% and +1.57 to
       +2.18%, at 0 and 50 uA); ``model_f0``, at most +2.19% at ff_hot, code
       63. Run: clean-clone CI of cb17fc1.
   * - DR-5
     - The rload copy pushes the low-pass current into a vcm tap and moves Q.
     - serious
     - vref has its own divider and the rload copy is off after calibration.
       A second calibration-only copy returns the rload current into vref,
       because the divider alone let vref swing 0.6 V.
     - ``q_calibrated`` (worst 1.069 at ff_hot) and ``function`` (worst -40.58
       dB at ss_cold) at every corner. Run: clean-clone CI of cb17fc1.
   * - DR-6
     - Cell and latch offsets at tt give 4.5 to 8.6% of f0 at 3 sigma.
     - serious
     - The two quarter-period samples are compared with each other, so DC
       and cell offsets cancel and the signal doubles.
     - ``f0_mismatch``: -1.68 to +1.05% at 3 sigma over 30 draws at tt, model
       fed from that draw's latch, path offset and sample lag. Run: clean-clone
       CI of cb17fc1.
   * - DR-7
     - Any systematic pull lands ff_cold on code 0.
     - serious
     - The output pairs are sized so that the corners land between codes 6
       (ff_cold) and 47 (ss_cold), with tt at 23, on the schematic.
     - ``code_margin``, printed by the calibrate bench at every corner: codes
       10 (ff_cold) to 53 (ss_cold and ss_hot), tt 29 on the extracted core,
       least margin 10 at ff_cold. Run: clean-clone CI of cb17fc1.
   * - DR-8
     - Q taken from the photodiode reads 0.01 at zero photocurrent.
     - serious
     - Both gains of Q and the phase of f0 are taken against the filter's
       input current, sensed between the mirror and the first cell.
     - ``q_calibrated`` at 0 and 50 uA, 0.85 to 1.15 met at every corner (worst
       1.069). Run: clean-clone CI of cb17fc1.
   * - DR-9
     - Supply current about 315 uA at tt.
     - serious
     - Only the copies in use, the rload copies and the injector off after
       calibration, one bias pair a cell.
     - ``supply_current``: 295.3 uA at tt. Run: clean-clone CI of cb17fc1.
   * - DR-10
     - The f0 budget at ff_cold reaches 6.1%.
     - serious
     - Sampled difference, as in DR-6.
     - ``f0_calibrated`` and ``f0_calibrated_stretch``: +1.57 to +2.64% over
       the corners. Run: clean-clone CI of cb17fc1.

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
     - Built after the first landing as R3-1, R4-1 and R4-2: a signed trim
       DAC into node A searched before the f0 search, and a ``zero`` input
       that steers the photodiode away for a zero read. The offset bench
       prints the low-pass offset and its drift in uA of photocurrent.
     - ``offset_trimmed``, -0.27 to +0.34 uA at ilp, 3 sigma over 30 draws at
       tt. Run: clean-clone CI of cb17fc1.
   * - R2-2
     - Weak-inversion followers with a moderate-inversion output pair cannot
       both hold in a translinear loop; dense followers leave no headroom at
       ss_cold.
     - serious
     - All four loop devices run at one density, about 0.2 uA/um for the
       NMOS and 0.1 uA/um for the PMOS at L = 1. Rx is set by the output
       pair's width (3.1 times the follower), so the pair carries 3.1 times
       the follower current. The DAC range of 0.6 to 1.6 times nominal then
       covered the corners with codes 6 to 47 on the schematic.
     - ``f0_calibrated`` at every corner, codes 10 (ff_cold) to 53 (ss_cold and
       ss_hot), tt 29; the ``headroom`` row (see DR-1). Run: clean-clone CI of
       cb17fc1.

Review of the first landing
---------------------------

The landed circuit was read device by device and simulated again: the
calibration at ss_cold as waveforms, a 30-sample mismatch run of the dark
outputs at tt, THD and gain at the codes each corner calibrates to, and a
.noise run with a summary by device.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R3-1
     - tt, 30 mismatch samples at code 25 and zero photocurrent: the dark
       low-pass output, referred to the photodiode, has a sigma of 139 uA,
       the band-pass DC 113 uA, and the draws move by up to 10 uA between
       27 C and either end of the temperature range.
     - serious
     - A signed trim DAC into node A, searched before the f0 search, and a
       ``zero`` input for the remainder (R4-1, R4-2). The trim takes its
       reference from the bias DAC, so it scales with the code as the cells'
       offset does, and a half step against the sign during calibration makes
       the search round to the nearest step.
     - ``offset`` bench, 30 samples: raw dark offset (-389 to +316 uA,
       printed), trimmed offset ``offset_trimmed``, ``zero_reading_1u`` and
       ``zero_reading_5u``, drift to -40 C and 85 C (up to 25 uA at the
       photodiode, printed), band-pass DC ``bp_offset`` (-1.87 to +2.79 uA at
       ibp, printed). Run: clean-clone CI of cb17fc1.
   * - R3-2
     - gain, THD and noise ran at code 25 while the corners calibrate to
       codes 6 to 47.
     - serious
     - Each of these benches runs the chip's own calibration first and
       measures at the code that it reaches.
     - ``lp_gain`` (worst -39.71 dB at ff_hot), ``lp_thd`` (-45.9 dB at ss_hot)
       and ``input_noise`` (1.46 uA at tt, missed). Run: clean-clone CI of
       cb17fc1.
   * - R3-3
     - The two Vgs doublers of vcmgen are shunt loops with no stability
       figure.
     - serious
     - Each loop carries a 0 V probe at its gate. The ``vcm_loop`` bench
       breaks it there by voltage and by current injection, which gives the
       loop gain with the real loading on both sides. A test holds the method
       to 0.5 degrees against an opened copy of a loaded two-pole loop. The
       doublers' resistor noise is not changed.
     - ``vcm_loop_margin``: 86.3 to 91.5 degrees over the corners. Run:
       clean-clone CI of cb17fc1.
   * - R3-4
     - An ``m=`` array draws mismatch as one unit.
     - serious
     - Every ``m=`` array of a kit device carries ``mult`` equal to ``m``,
       in the photodiode mirror, the bias DAC and the trim DAC. The drawn
       cells use no ``m=``.
     - The mismatch benches: ``offset_trimmed``, ``latch_offset`` and the Rx
       spread rows. Run: clean-clone CI of cb17fc1.
   * - R3-5
     - The margin of the calibrated code to 0 and 63 is not shown.
     - serious
     - The calibrate and offset benches print ``code_margin``.
     - ``code_margin`` at every corner (least 10 at ff_cold),
       ``code_margin_mismatch`` over 30 samples (19), both printed. Run:
       clean-clone CI of cb17fc1.

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R4-1
     - The mirror's own dark error, pedestal times copy and image mismatch,
       about 7 uA at 3 sigma at the photodiode, is invisible to a zero read
       taken after the mirror.
     - serious
     - The photodiode is steered to a dummy diode at the mirror input, with
       the pedestal kept on, so the trim and the zero read include the
       mirror's error.
     - ``offset_trimmed``, ``zero_reading_1u`` and ``zero_reading_5u`` over 30
       samples, whose draws include the mirror's. Run: clean-clone CI of
       cb17fc1.
   * - R4-2
     - The raw offset, 4.2 uA at ilp at 3 sigma, clips the next stage's
       4 uA standing current, and the zero read then returns the clip.
     - serious
     - The trim runs before the f0 search. A separate calibration copy for
       rload left the ilp copy off by its own class-AB copy mismatch
       (0.45 uA sigma), so the ilp copy itself is switched to rload while
       calibrating.
     - ``offset_trimmed`` (-0.27 to +0.34 uA), ``zero_reading_1u`` (-0.15 to
       +0.17 uA) and ``zero_reading_5u`` (-0.74 to +0.86 uA), 3 sigma over 30
       samples. Run: clean-clone CI of cb17fc1.
   * - R4-3
     - The untrimmed offset puts the sampled nodes at vref +- 0.3 V during
       the f0 search, where the latch slows down at ss_cold.
     - serious
     - The trim runs first. During the trim the latch compares the rload
       node with vref, so a large common-mode shift always comes with a
       large difference. A 12 fF capacitor from the latch clock to each
       input lifts the hold nodes back by about the strobe's kickback, so
       that the lvt pair decides at vref - 0.35 V at ss_cold.
     - ``latch_cm`` and ``latch_cm_time`` at ss_cold and ff_hot (73.8 ns at
       ss_cold and vref - 0.35 V, schematic); ``latch_offset`` (-6.6 to +9.5
       mV, schematic); ``f0_offset_crossing`` with 4.2 uA forced into and out
       of node A (worst +2.12% at ss_cold). Run: clean-clone CI of cb17fc1.
   * - R4-4
     - The supply table of the plan was 95 uA low.
     - serious
     - The budget is kept from a transient of the chip after calibration,
       block by block, by the ``budget`` bench (see the design notes in the
       README).
     - ``supply_current``: 295.3 uA at tt. Run: clean-clone CI of cb17fc1.
   * - R4-5
     - A zero read of 10 us averages too little noise.
     - serious
     - The zero read is 10 us of settling and at least 100 us of averaging.
       Transient and operating-point runs are noiseless. The noise bench
       weights the ``.noise``
       density at tt from 10 Hz with the averages' own transfer: one 10 us
       average carries 0.55 uA rms at the photodiode and one of 100 us still
       0.44 uA, because flicker noise dominates below about 30 kHz. The
       zeroed reading, a second 100 us average after zero falls less the
       zero read, rejects the part below about 10 kHz: 0.29 uA rms, 0.87 uA
       at 3 sigma (``signoff sim`` run of the noise bench at tt, extracted
       core). A longer average gains little (0.28 uA for 1 ms).
     - ``zero_dark``, now 3 sigma of that noise (0.87 uA against at most 1 uA);
       at dark the zero read steers no current, so the offset bench finds no
       static part at any draw; ``input_noise``. Run: clean-clone CI of
       cb17fc1.

Review of the model and the logic flow
--------------------------------------

The model, its calibration and the routed logic were read against the
specification, and the model calibration was run at the five corners at the
typical draw with its parts changed one at a time, in ``signoff sim`` runs
on the working tree before its commit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - M-1
     - The model's calibration, with ideal sample switches, landed two to
       six codes below the transistors' at every corner, f0 -1.3 to -2.9%
       against +0.1 to +2.6% on transistors. The real hold nodes track the
       rload node 7.5 to 14.4 ns late, and a late sample moves the code up.
     - serious
     - The model calibration measures each hold node's track lag behind a
       current into the rload node, with the real switches, hold pair and
       latch at that draw, and gives the model's hold capacitors that lag.
       It then lands at codes 9 (ff_cold) to 50 (ss_cold), f0 -0.6 to
       +0.5%.
     - ``f0_model_cal_typical`` (-0.27% at tt) and ``f0_mismatch`` (-1.68 to
       +1.05%, 30 draws at tt). The five corners at the typical draw are from
       the ``signoff sim signoff/sesquad.toml model_cal`` runs of the review;
       the tt figures from the CI run. Run: clean-clone CI of cb17fc1.
   * - M-2
     - The model's parameters, taken in one deck, cost 2 to 4 minutes a run,
       which the 30 draws of ``f0_mismatch`` would multiply into one to two
       hours of processor time in every CI run.
     - serious
     - The extraction runs as five decks, one for each fixture, in 37 s at
       tt with the same parameters.
     - ``model_f0`` and ``f0_mismatch``; the CI time in the README (4201 s).
       Run: clean-clone CI of cb17fc1.
   * - M-3
     - A latch drawn off balance by a slip moves the trim and the f0
       search together, but a slip of 60 mV moved f0 by only 2.3% in the
       model, inside the row.
     - minor
     - The planted circuit fault of the model is a kickback capacitor drawn
       twice as long (153 mV), which the model calibration reads at -13.3%.
       The latch offset bench searches +-200 mV, so a latch that far off
       reads as an offset instead of stopping the bench.
     - Fault ``latch_kickback_cap`` on ``f0_model_cal_typical``, f0 -13.3% at
       tt. Run: clean-clone CI of cb17fc1.
   * - M-4
     - The routed logic keeps 0.095 ns of hold slack at the fast corner,
       below the 0.1 ns margin that the flow is asked to repair to.
     - minor
     - Left as it is. The hold paths are register to register inside the
       block, and the row asks for no negative slack with the 5% derate.
     - ``flow_hold_slack`` (``logic_flow`` bench), 0.095 ns. Run: clean-clone
       CI of cb17fc1.

Review of the whole-specification landing
-----------------------------------------

The landing was run from a clean clone with an empty home, and review runs
added a per-device noise summary of the extracted core at tt, the ngspice
statistics of one calibration transient, the run time of every bench and five
corners outside the locked ones. R5-3 and R5-4 were taken up by the noise
and tuning revision, whose runs are named below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R5-1
     - On a fresh clone ``make calibrate`` stops with "there is no file
       build/layout/cccf0/cccf0.gds", because only ``make layout model``
       drew the core.
     - serious
     - ``make calibrate`` and ``make sim`` build the logic, the drawn core and
       the model first.
     - ``make calibrate`` alone on a fresh clone. Run: ``make calibrate`` with an empty home in a fresh clone of ac119e2 under
       a folder with capitals, which built everything and read the same tt
       figures as the sign-off.
   * - R5-2
     - A clone under a folder with a capital letter breaks every chip bench.
       ngspice lowercases ``d_cosim``'s ``sim_args``, vvp can't open the
       image, and seven of ten calibrations ran on with dead logic while three
       waited for the co-simulator until they were killed.
     - serious
     - Each deck runs in its own folder and names the image there without a
       folder. The bench reads ngspice's output as it is written and stops
       the run at the first line that says the logic did not load.
     - ``test_logic_cosim``: the sequencer from a folder with capitals, and
       an image named through such a folder, which stops at once. Run: the
       tests of the clean-clone CI of 08c924d.
   * - R5-3
     - Slow NMOS with fast PMOS at -40 C, 1.62 V, high res and cap
       calibrates on code 63 with f0 at -11.0% (untrimmed -30.7%). Rx at code
       63 is 0.79 of its code-25 value there and the MIM reads 23.6 pF.
     - serious
     - The DAC's step is 10% larger and its offset higher, I = Iref
       (35.5 + code) / 57.5, and ``make tuning`` calibrates the extracted
       chip at all 20 points. The points that still fail are listed with
       their figures in the crossing runs (Tuning range); slow NMOS with fast
       PMOS stays out of reach, because the cells' X pairs leave saturation
       there before f0 reaches 1 MHz.
     - ``tuning_range`` in the pending list. Run: ``make tuning`` on the
       circuit of 2c559eb, 32 of 33 corners within 6% with four codes in
       hand.
   * - R5-4
     - Input noise reads 1.46 uA at tt, split cccfb3 35.6%, cccf1 20.3%,
       vcmgen 15.5% (its 1 MOhm doubler resistors 12.9%), cccfb2 14.0%,
       biasdac 7.6% and cccf0 6.7%. A split that reads only the MOSFET
       entries of the noise summary misses the resistors' 14%.
     - serious
     - Three recorded attempts (design failures, Input-referred noise after
       the whole specification), which took the input noise from 1.46 to 1.11 uA.
       The noise bench prints each block's share of the output noise power,
       resistors included, as printed rows.
     - ``input_noise`` in the pending list, the ``noise_share_*`` rows and
       ``test_noise_post``. Run: clean-clone CI of 59df2c5.
   * - R5-5
     - The sign-off's runs add up to about 175 CPU-minutes. The same commit
       took 25 minutes of CI on one machine and 70 on another of this kind,
       and a machine of this kind may have two cores.
     - serious
     - Measured savings, listed in the README's design notes. The lp_gain
       row takes one calibration a corner, the chip benches' clock puts its
       edges on breakpoints, and the calibrate and THD benches step at
       20 ns. The target is not reached, so ``ci_time`` stays pending.
     - The CI's own account of its run times. Run: clean-clone CI of
       08c924d.

Review of the noise, supply and CPU revision
--------------------------------------------

The revised plan for noise, supply and CPU time was read against the
specification, the circuit and the review runs' data, by reading and hand
calculation. R6-1 to R6-3 were taken up by the noise and tuning revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R6-1
     - With every lever short of more current at its limit, 43 to 48% of the
       noise power remains (0.95 to 1.01 uA). The followers and their NMOS
       sinks fall only with 14 to 60 uA more follower current, while the named
       removals free about 12 uA.
     - serious
     - The followers of cccf1 and cccfb3 run at 2 Ib (29 uA more), funded by
       cccfb2's buffer bias at Ibw/2, cccfb3's removed turnaround, vcmgen's
       doublers at 2 uA and the DAC's fixed mirror for ib1. The design notes
       (Noise and supply) carry the branch account and the budget per device
       class, with each lever's limit at ss_cold.
     - ``input_noise`` (missed, pending) and ``supply_current`` (met). Run:
       clean-clone CI of 59df2c5.
   * - R6-2
     - The plan sent the overdrive lever to the PMOS mirrors, which leave MN2
       15 to 30 mV at ss_cold and code 63 and carry about 1% of the noise,
       while the NMOS mirrors and turnarounds carry 23.8%.
     - serious
     - Taken at L = 2 and L = 3 and given up. The longer NMOS mirrors added
       lag, which raised Q and the calibration's error at ss_hot to +3.6 and
       +4.6%, and moved the model 3.2% off the transistors at ff_hot (design
       failures, Mirror lag at the slow corners). The mirrors stay at L = 1,
       and the PMOS mirrors are unchanged.
     - ``f0_calibrated_stretch``, ``model_f0`` and ``headroom``. Run:
       clean-clone CI of 59df2c5.
   * - R6-3
     - A 5 MOhm, 20 pF vcm filter (100 us) would leave the Y bus at 0.08 V at
       reset release and 0.32 V at the end of the calibration at tt.
     - serious
     - Two poles, at 540 and 270 kHz (180k with 1.65 pF, then 180k with
       3.3 pF), because 80 kOhm and 20 pF behind the averager's 180k settled
       in 53 us (design failures). Reset waits 20 us after the supply in the
       calibrate bench and the datasheet. vcmgen keeps 1.2% of the output
       noise.
     - ``vcm_startup`` (vcm within 1 mV at reset release, ss_cold and
       ff_hot) and ``vcm_loop_margin``. Run: clean-clone CI of 59df2c5.
   * - R6-4
     - The lp_gain change saves about 16 of 175 CPU-minutes and no other
       saving was named, while 90 CPU-minutes still leave a slow two-core
       machine at 113 to 135 minutes.
     - serious
     - Each saving was measured on one calibration transient at tt before it
       was taken (iterations and the hold nodes at the votes against a run
       capped at 1 ns), and the codes and trims were compared over the
       corners. Two candidates that moved the figures were left out (see the
       design failures).
     - The CI's own account of its run times, in the README. Run:
       clean-clone CI of 08c924d.
   * - R6-5
     - A gain deck that prints ``lp_gain_db`` after each of three AC runs keeps
       only the last value, and a failed AC leaves no line, so the row could
       read the 50 uA gain alone.
     - serious
     - The deck prints the three gains under their own names and clears its
       plots between analyses. ``bench/gain_post.tcl`` prints the one
       farthest from -40 dB and fails unless each of the three stands once
       with a number.
     - ``lp_gain``; ``test_gain_post`` (worst first and last, a missing, a
       garbled and a doubled gain). Run: clean-clone CI of 08c924d.

Review of the f0 reading
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - F-1
     - f0 read at ilp's 90 degree lag shared the calibration path's excess
       phase, so the pole pair sat 6 to 11% high unseen.
     - serious
     - Pole-pair reading, switches opening 29 ns late, DAC recentred.
     - ``f0_calibrated``. Run: clean-clone CI of 2b5691b.
