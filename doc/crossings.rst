Crossing runs
=============

The locked corners tie the process to the supply and the passives: slow
transistors run with high resistance and capacitance at 1.62 V, fast ones with
low resistance and capacitance at 1.98 V. The specification's ranges allow other
combinations, so every block and cell bench is also run once at four crossings
of those ranges. These runs judge nothing in sign-off. They show where a block
moves outside its budget when the corners cross, and they are repeated by hand
when a block changes.

Corners
-------

===============  =======  ======  =====  ==========================
Corner           Process  Supply  Temp   Resistance and capacitance
===============  =======  ======  =====  ==========================
``ss_cold_low``  ss       1.62 V  -40 C  high
``ff_hot_low``   ff       1.62 V  85 C   low
``ss_rc_low``    ss       1.8 V   27 C   low
``ff_rc_high``   ff       1.8 V   27 C   high
===============  =======  ======  =====  ==========================

``ss_cold_low`` is the locked ``ss_cold`` corner. It is repeated here because
the block benches carry no rows in ``signoff/sesquad.toml``, so CI never runs
them. The cccf0 bench holds Y at a ``vcm`` parameter. Each crossing corner sets
it to what the vcmgen bench reads there (0.663, 0.882, 0.811 and 0.916 V).

Running
-------

The corners and benches are declared in ``bench/crossings.toml``, which lies
outside ``signoff/`` so that CI and ``make check`` leave it out. Run them with::

    make crossings

The target runs ``signoff sim`` on one bench at a time, one corner at a time,
and writes each run to ``build/crossings/BENCH/spec/CORNER/run.log``. It then
prints every figure as ``BENCH/CORNER name = value``. The whole set takes about
6.5 minutes of one core.

The figures below come from one such run on the schematics with estimated
wire loads, on the working tree on top of commit 74898d0 (with the samplehold
ports that carry ``r`` and ``sref``). The cccfb2 bench was run again after the
cell's output steering changed, and read the same. The samplehold and
strongarm benches were run again (``make crossings CROSSING_BENCHES="samplehold
strongarm"``) on the working tree on top of commit 5db8ad9, after the latch got
its lift capacitors and the hold capacitors were made smaller; their tables
are from that run. No run failed to simulate. The whole set was run again on
commit 2c559eb, after the noise revision; the tables of biasdac, vcmgen, cccf1
and cccfb3, whose circuits changed, are from that run, and that of cccf0 from
a run of its bench at the new vcm of each corner, and the other tables
were not compared with it line by line.
The block benches have no limits of their own, so each block is compared with
its budget in the plan of the architecture, and each cell with the rows of its
own configuration.

Results
-------

Every figure that a bench prints is listed, with the name that it prints.

biasdac
~~~~~~~

========================  ===========  ==========  =========  ==========
Figure                    ss_cold_low  ff_hot_low  ss_rc_low  ff_rc_high
========================  ===========  ==========  =========  ==========
``settle_up_ns``          320.2        489.5       406.3      367.9
``settle_down_ns``        409.6        586.5       486.0      517.7
``iref_ua``               4.11         4.123       4.132      4.137
``ib2_code0_ua``          2.531        2.56        2.552      2.561
``ib2_code63_ua``         7.035        7.113       7.098      7.108
``dnl_max_lsb``           7.24e-04     9.85e-03    5.03e-03   4.76e-03
``min_step_lsb``          0.9994       1.005       1.002      1.001
``ideal_err_pct``         0.2426       0.7492      0.2869     0.2973
``copy_err_pct``          4.00e-03     0.0275      0.0163     4.99e-03
``ib1_ib2_mismatch_pct``  9.15e-10     6.47e-10    0          7.47e-10
``fixed_err_pct``         0.1279       0.6402      0.1464     0.2563
``compliance_err_pct``    0.2543       0.8362      0.3798     0.3202
``idd_ua``                10.82        11.02       10.97      10.98
========================  ===========  ==========  =========  ==========

The DAC follows I = Iref (35.5 + code) / 57.5 and stays monotonic (least step
0.9994 LSB). Ib2 reads 2.531 to 2.561 uA at code 0 and 7.035 to 7.113 uA at
code 63 across the crossings. The largest errors are at ``ff_hot_low``: 0.75%
against the ideal law and 0.84% over the output compliance range. A code step
settles within 587 ns.

ifbuf
~~~~~

=================  ===========  ==========  =========  ==========
Figure             ss_cold_low  ff_hot_low  ss_rc_low  ff_rc_high
=================  ===========  ==========  =========  ==========
``rise_20f_ns``    0.1599       0.1344      0.1375     0.1196
``fall_20f_ns``    0.1188       0.1173      0.1218     0.1012
``delay_20f_ns``   0.4673       0.2655      0.3569     0.2346
``rise_100f_ns``   0.6577       0.4542      0.5029     0.4126
``fall_100f_ns``   0.3905       0.3491      0.3843     0.2860
``delay_100f_ns``  0.6759       0.4185      0.5293     0.3693
``idd_ua``         0.4552       0.5120      0.5097     0.5283
``idd_static_na``  5.21e-03     10.65       0.0201     1.060
=================  ===========  ==========  =========  ==========

Every edge stays under 1 ns with 100 fF of load.

injector
~~~~~~~~

===============  ===========  ==========  =========  ==========
Figure           ss_cold_low  ff_hot_low  ss_rc_low  ff_rc_high
===============  ===========  ==========  =========  ==========
``i_high_ua``    4.396        4.413       4.404      4.406
``i_low_ua``     -4.400       -4.401      -4.401     -4.401
``asym_pct``     -0.4582      0.4550      0.3121     0.2022
``off_leak_na``  -2.24e-04    -1.01e-04   -3.34e-05  -3.05e-05
``edge_ns``      1.057        0.4360      0.5670     0.5360
``idd_on_ua``    12.73        13.17       12.85      13.08
``idd_off_ua``   7.74e-03     0.0522      9.31e-03   0.0147
===============  ===========  ==========  =========  ==========

pdmirror
~~~~~~~~

=========================  ===========  ==========  =========  ==========
Figure                     ss_cold_low  ff_hot_low  ss_rc_low  ff_rc_high
=========================  ===========  ==========  =========  ==========
``offset_na``              0.5165       0.8018      0.5486     0.8774
``ratio_error_1u_pct``     5.348        7.938       5.646      8.595
``ratio_error_25u_pct``    0.3580       0.4047      0.3631     0.3808
``ratio_error_50u_pct``    0.2359       0.2680      0.2471     0.2379
``gain_error_pct``         0.1326       0.1077      0.1374     0.0625
``compliance_low_pct``     -0.3519      -0.2814     -0.3149    -0.2766
``compliance_high_pct``    0.1827       0.1682      0.1535     0.1344
``steered_leak_na``        0.5166       0.8027      0.5486     0.8774
``idd_ua``                 18.96        20.89       20.21      21.34
``ac_gain_at_0``           1.002        0.9990      1.002      0.9980
``input_pole_mhz_at_0``    4.419        3.238       4.110      3.839
``ac_gain_at_25u``         1.001        1.001       1.001      1.001
``input_pole_mhz_at_25u``  8.279        6.758       8.089      8.192
=========================  ===========  ==========  =========  ==========

This table was run again after the mirror changed (a 12 uA pedestal, units of
12 um2, and steering at the input), with ``make crossings
CROSSING_BENCHES=pdmirror``. The ratio error at 1 uA of photocurrent is 5.3 to
8.6%, the pedestal's residue of 0.5 to 0.9 nA at the output. It is a fixed
offset that the trim and the zero read remove. The ``lp_gain`` row at 1 uA
allows 1 dB (about 11%) for the whole path. ``steered_leak_na`` now reads the
dark output with the photodiode on its dummy diode, which is the same residue.

rload
~~~~~

==========  ===========  ==========  =========  ==========
Figure      ss_cold_low  ff_hot_low  ss_rc_low  ff_rc_high
==========  ===========  ==========  =========  ==========
``r_kohm``  78.21        64.27       60.28      83.05
==========  ===========  ==========  =========  ==========

**Fails the plan's 65 to 80 kOhm at three crossings.** The resistor reads
60.3 kOhm at ``ss_rc_low``, 64.3 kOhm at ``ff_hot_low`` and 83.0 kOhm at
``ff_rc_high``. The spread of ``res_high_po`` between its low and high corners
moves it out of the range, and the locked corners show the same when the bench
is run there (71.8 kOhm at tt, 60.5 at ff_cold, 64.3 at ff_hot and 83.1 at
ss_hot), but no row reads it. The latch's signal and the common mode of the
offset trim both scale with it.

samplehold
~~~~~~~~~~

=======================  ===========  ==========  =========  ==========
Figure                   ss_cold_low  ff_hot_low  ss_rc_low  ff_rc_high
=======================  ===========  ==========  =========  ==========
``in1_zero``             0.8100       0.8100      0.9000     0.9000
``h1_zero``              0.7866       0.7941      0.8811     0.8811
``in3_zero``             0.8100       0.8100      0.9000     0.9000
``h3_zero``              0.8299       0.8242      0.9113     0.9176
``in1_crest``            1.110        1.110       1.200      1.200
``h1_crest``             1.108        1.115       1.200      1.203
``in3_crest``            0.5100       0.5100      0.6000     0.6000
``h3_crest``             0.5064       0.5049      0.5943     0.5964
``held_error_mv``        23.36        15.86       18.94      18.88
``diff_error_zero_mv``   -43.26       -30.08      -30.21     -36.49
``diff_error_crest_mv``  2.084        10.00       6.122      6.961
``track_lag_ns``         12.41        8.054       8.234      9.747
``pedestal_mv``          0.0578       0.0651      0.0770     0.0361
``pedestal_vref_mv``     -3.337       -0.9539     -4.121     -0.7545
``droop_mv``             2.00e-04     -2.80e-03   1.00e-04   0
=======================  ===========  ==========  =========  ==========

The hold capacitors lag the source by 8.1 to 12.4 ns while tracking, which is
2.9 to 4.5 degrees at 1 MHz. The plan allows 2 degrees for the whole path from
the injector to the sampling instants, and the lag alone is over that at every
crossing. The same bench reads 8.9 ns at tt, so this is not special to the
crossings. The errors at the zero crossings (``held_error_mv``,
``diff_error_zero_mv``) follow from the same lag on the sine's slope.

strongarm
~~~~~~~~~

===================  ===========  ==========  =========  ==========
Figure               ss_cold_low  ff_hot_low  ss_rc_low  ff_rc_high
===================  ===========  ==========  =========  ==========
``q_p900``           1            1           1          1
``q_m900``           0            0           0          0
``q_p600``           1            1           1          1
``q_m600``           0            0           0          0
``q_p1200``          1            1           1          1
``q_m1200``          0            0           0          0
``wrong_decisions``  0            0           0          0
``decision_ns``      5.156        2.541       5.646      1.559
``kick_cm_mv``       237.3        378.3       335.4      272.7
``kick_diff_mv``     3.674        1.011       1.730      0.7365
``idd_ua``           0.4727       0.6424      0.5199     0.5718
``offset_mv``        0.0195       -0.0195     -0.0195    -0.0195
===================  ===========  ==========  =========  ==========

The bench's inputs sit behind 500 kOhm, so the strobe's kickback decays
during the decision. The latch decides right at every crossing, taking at most
5.6 ns at ``ss_rc_low``; before the lift capacitors from the clock to its
inputs were added, it took 48.9 ns at 0.6 V common mode at ``ss_cold_low``,
with a common-mode kick of 379 mV against 237 mV now.

vcmgen
~~~~~~

===================  ===========  ==========  =========  ==========
Figure               ss_cold_low  ff_hot_low  ss_rc_low  ff_rc_high
===================  ===========  ==========  =========  ==========
``vcm``              0.6628       0.8823      0.8107     0.9160
``vref``             0.8100       0.8100      0.9000     0.9000
``vcm_window_low``   0.1426       0.4866      0.3370     0.4842
``vcm_window_high``  0.2894       0.4707      0.4496     0.5144
``idd_ua``           6.906        8.546       8.327      8.164
===================  ===========  ==========  =========  ==========

``vcm_window_low`` and ``vcm_window_high`` are the room that the replica
followers leave to ground and to the supply. The least is 0.143 V at
``ss_cold_low``, above the 0.1 V that the cells need.

cccf0
~~~~~

===========  ===========  ==========  =========  ==========
Figure       ss_cold_low  ff_hot_low  ss_rc_low  ff_rc_high
===========  ===========  ==========  =========  ==========
``vx``       0.8073       0.7627      0.8804     0.8612
``iz_ua``    3.24e-03     6.81e-03    9.34e-03   1.89e-03
``rx_kohm``  6.241        4.884       5.271      4.686
===========  ===========  ==========  =========  ==========

cccf1
~~~~~

===========  ===========  ==========  =========  ==========
Figure       ss_cold_low  ff_hot_low  ss_rc_low  ff_rc_high
===========  ===========  ==========  =========  ==========
``y_v``      0.7030       0.8324      0.8256     0.8902
``x_v``      0.8447       0.7124      0.8944     0.8344
``iz1_ua``   1.98e-03     -0.0401     -4.16e-03  -7.39e-03
``iz2_ua``   -0.0119      -0.0925     -0.0463    -0.0236
``rx_kohm``  5.088        4.12        4.097      3.821
===========  ===========  ==========  =========  ==========

cccfb2
~~~~~~

===========  ===========  ==========  =========  ==========
Figure       ss_cold_low  ff_hot_low  ss_rc_low  ff_rc_high
===========  ===========  ==========  =========  ==========
``y_v``      0.7030       0.8324      0.8256     0.8902
``x_v``      0.8441       0.7153      0.8944     0.8365
``rx_kohm``  6.574        4.903       5.272      4.686
===========  ===========  ==========  =========  ==========

cccfb3
~~~~~~

===========  ===========  ==========  =========  ==========
Figure       ss_cold_low  ff_hot_low  ss_rc_low  ff_rc_high
===========  ===========  ==========  =========  ==========
``y_v``      0.7030       0.8324      0.8256     0.8902
``x_v``      0.8462       0.7124      0.8944     0.8344
``w_v``      0.7866       0.6398      0.8282     0.7630
``iz_ua``    1.69e-03     -0.0298     -2.19e-03  -5.50e-03
``rx_kohm``  6.083        5.27        5.259      4.904
``rw_kohm``  1.266        1.315       1.259      1.196
===========  ===========  ==========  =========  ==========

mim20p
~~~~~~

The block bench (``mim20p``) and the cell bench (``mim20p_array``) both run.

========  ===========  ==========  =========  ==========
Figure    ss_cold_low  ff_hot_low  ss_rc_low  ff_rc_high
========  ===========  ==========  =========  ==========
``c_pf``  22.45        17.69       17.69      22.45
========  ===========  ==========  =========  ==========

================  ===========  ==========  =========  ==========
Figure            ss_cold_low  ff_hot_low  ss_rc_low  ff_rc_high
================  ===========  ==========  =========  ==========
``c_pf``          22.45        17.69       17.69      22.45
``unit_pf``       1.871        1.474       1.474      1.871
``c_typical_pf``  20.00        20.00       20.00      20.00
================  ===========  ==========  =========  ==========

Rx of every cell stays inside its own row (cccf0 4.0 to 7.0, cccf1 3.4 to 6.0,
cccfb2 3.8 to 8.5 and cccfb3 4.4 to 7.2 kOhm), and the array reads 20.00 pF
at typical density against 19.4 to 21.4 pF.

Summary
-------

===============  ==============================================================
Block            Result at the crossings
===============  ==============================================================
biasdac          within budget
ifbuf            within budget
injector         within budget
pdmirror         no budget, 8.6% ratio error at 1 uA and ``ff_rc_high``
rload            **fails** at ``ss_rc_low``, ``ff_hot_low`` and ``ff_rc_high``
samplehold       track lag of 8.1 to 12.4 ns, over the plan's 2 degrees
strongarm        within budget
vcmgen           within budget
cccf0 to cccfb3  inside their own Rx rows
mim20p           inside its own row
===============  ==============================================================

Tuning range
------------

The bias DAC must bring f0 to 1 MHz at every process corner, including the
skewed ones (``sf``, slow NMOS with fast PMOS, and ``fs``) that the locked
corners leave out. ``make tuning`` runs the whole-chip calibrate bench on the
extracted core at each of the five processes at -40 and 85 C and at 1.62 and
1.98 V, 20 points in all. At each point the resistance and capacitance are
set together to the extreme (high or low) that moves f0 furthest from 1 MHz.
A point passes when f0 after calibration lies within ±6% of 1 MHz and the
code stays at least four codes from either end of the range
(``code_margin`` of 4 or more).

The extreme is chosen in a first stage. The ``untrimmed`` bench runs AC of the
core with the trim at zero at codes 0, 25 and 63, at both extremes of every
point. The high extreme gives the lower f0, since both MIM capacitors are
larger there, and the script checks this at each of the three codes. When the
untrimmed f0 (code 25) lies below 1 MHz at both extremes, the high extreme
needs the higher code, so a calibration that keeps four codes in hand there
keeps them at the low extreme too. Only the high extreme is then calibrated,
and the low extreme likewise when both lie above 1 MHz. When the two lie on
either side of 1 MHz, or the high extreme is not below the low one at all
three codes, both are calibrated. The choice ranks the extremes by the code
that they need. It does not rank them by the error that the calibration itself
leaves.

Both stages run dark (``ipd = 0``), one of the two conditions of the locked
calibrate rows. The photodiode is steered to its dummy diode while the chip
calibrates, so the photocurrent does not reach the search. Note that f0 after
calibration is then read dark only, while the locked rows also read it at
50 uA.

Running the tuning range
~~~~~~~~~~~~~~~~~~~~~~~~

The corners and both benches are declared in ``bench/tuning.toml``, which lies
outside ``signoff/`` so that CI and ``make check`` leave it out. A corner is
named ``PROCESS_TEMP_SUPPLY_EXTREME``, for example ``sf_cold_1v62_high``. Run
every point on two cores with::

    make tuning

You can run some points on more cores with::

    make tuning TUNING_POINTS="sf_cold_1v62 fs_cold_1v98" TUNING_JOBS=4

The target builds the logic, the layout and the model first. It runs the
first stage into ``build/tuning/untrimmed`` and prints f0 at codes 0, 25 and
63 at both extremes with the extremes chosen. It then calibrates at those
corners into ``build/tuning/calibrate`` and prints a table of the untrimmed
f0 error, the code, its margin, the f0 error after calibration, the
calibration time and the verdict, from ``bench/tuning.tcl``. The target fails
when a point fails or a run left no figures. A first-stage run takes under
15 s and a calibration 2 to 4 minutes, so the 20 points take 25 to 85 minutes
on two cores, depending on how many points need both extremes.

Results
~~~~~~~

The tables below come from one run of ``make tuning TUNING_JOBS=8`` on the
working tree that was committed as 2c559eb (the same circuit and benches),
which took 15.6 minutes on 8 cores (104 CPU-minutes). The first stage
read the untrimmed f0 error of the core at codes 0, 25 and 63 at both
extremes and chose the extremes to calibrate:

============  =========================  ========================  ============
Point         High, codes 0, 25, 63 (%)  Low, codes 0, 25, 63 (%)  Calibrated
============  =========================  ========================  ============
tt_cold_1v62  -44.83, -12.27, 30.90      -30.99, 9.63, 64.15       high and low
tt_cold_1v98  -35.90, 0.64, 49.87        -19.50, 26.00, 88.08      low
tt_hot_1v62   -46.37, -17.06, 18.87      -32.70, 3.74, 51.11       high and low
tt_hot_1v98   -40.79, -9.34, 29.66       -25.26, 13.63, 64.92      high and low
ss_cold_1v62  -49.65, -20.04, 15.72      -37.45, -1.78, 36.84      high
ss_cold_1v98  -40.45, -5.59, 42.18       -25.30, 18.14, 78.07      high and low
ss_hot_1v62   -49.26, -20.81, 15.20      -36.41, -1.12, 45.35      high
ss_hot_1v98   -43.71, -12.96, 26.55      -29.04, 8.91, 59.80       high and low
ff_cold_1v62  -40.25, -5.90, 39.05       -25.15, 17.73, 75.10      high and low
ff_cold_1v98  -31.30, 6.72, 56.72        -13.63, 33.69, 97.36      low
ff_hot_1v62   -43.36, -13.61, 22.21      -28.78, 8.58, 56.00       high and low
ff_hot_1v98   -37.78, -6.06, 32.81       -21.24, 18.36, 69.39      high and low
sf_cold_1v62  -51.74, -30.14, -10.33     -44.00, -22.25, -0.26     high
sf_cold_1v98  -40.47, -5.86, 41.05       -25.31, 17.85, 77.33      high and low
sf_hot_1v62   -48.86, -20.25, 15.57      -35.84, -0.28, 46.28      high
sf_hot_1v98   -43.29, -12.43, 26.36      -28.47, 9.70, 60.21       high and low
fs_cold_1v62  -40.41, -6.56, 36.38       -25.42, 16.82, 71.68      high and low
fs_cold_1v98  -31.31, 6.62, 56.66        -13.69, 33.46, 96.56      low
fs_hot_1v62   -43.74, -14.48, 20.13      -29.30, 7.37, 53.51       high and low
fs_hot_1v98   -38.06, -6.51, 33.16       -21.58, 17.69, 69.04      high and low
============  =========================  ========================  ============

32 of the 33 calibrations pass. Slow NMOS with fast PMOS at -40 C and 1.62 V
with high resistance and capacitance fails: the core reaches only -10.3% at
code 63, so the calibration ends there with f0 at -11.1% and no code in hand.
At that corner the X pairs' NMOS leave saturation before f0 reaches 1 MHz (an
operating point of the schematic core at code 63 puts cccf1's pair 0.03 V in
triode), so a wider DAC range would buy little there. The same corner at
1.98 V, and at 85 C, pass.

=================  =======  ==========  ========  ===========  =============  ====  ======  ============  =============  ===========================
Corner             Process  Supply (V)  Temp (C)  Res and cap  Untrimmed (%)  Code  Margin  f0 error (%)  Cal time (us)  Verdict
=================  =======  ==========  ========  ===========  =============  ====  ======  ============  =============  ===========================
tt_cold_1v62_high  tt       1.62        -40       high         -12.27         37    26      2.27          37.0           pass
tt_cold_1v62_low   tt       1.62        -40       low          9.63           19    19      0.22          37.0           pass
tt_cold_1v98_low   tt       1.98        -40       low          26.00          10    10      -0.81         37.0           pass
tt_hot_1v62_high   tt       1.62        85        high         -17.06         44    19      2.52          37.0           pass
tt_hot_1v62_low    tt       1.62        85        low          3.74           22    22      -0.42         37.0           pass
tt_hot_1v98_high   tt       1.98        85        high         -9.34          36    27      3.20          37.0           pass
tt_hot_1v98_low    tt       1.98        85        low          13.63          16    16      0.07          37.0           pass
ss_cold_1v62_high  ss       1.62        -40       high         -19.88         47    16      2.54          37.0           pass
ss_cold_1v98_high  ss       1.98        -40       high         -5.59          30    30      1.05          37.0           pass
ss_cold_1v98_low   ss       1.98        -40       low          18.14          14    14      -0.56         37.0           pass
ss_hot_1v62_high   ss       1.62        85        high         -20.81         48    15      2.35          37.0           pass
ss_hot_1v98_high   ss       1.98        85        high         -12.96         39    24      2.81          37.0           pass
ss_hot_1v98_low    ss       1.98        85        low          8.91           19    19      0.12          37.0           pass
ff_cold_1v62_high  ff       1.62        -40       high         -5.90          31    31      1.83          37.0           pass
ff_cold_1v62_low   ff       1.62        -40       low          17.73          14    14      -0.62         37.0           pass
ff_cold_1v98_low   ff       1.98        -40       low          33.69          7     7       0.10          37.0           pass
ff_hot_1v62_high   ff       1.62        85        high         -13.61         41    22      3.01          37.0           pass
ff_hot_1v62_low    ff       1.62        85        low          8.58           19    19      0.03          37.0           pass
ff_hot_1v98_high   ff       1.98        85        high         -6.06          33    30      3.12          37.0           pass
ff_hot_1v98_low    ff       1.98        85        low          18.36          13    13      -0.10         37.0           pass
sf_cold_1v62_high  sf       1.62        -40       high         -30.33         63    0       -11.07        37.0           fails (f0 error and margin)
sf_cold_1v98_high  sf       1.98        -40       high         -5.86          31    31      2.04          37.0           pass
sf_cold_1v98_low   sf       1.98        -40       low          17.85          14    14      -0.73         37.0           pass
sf_hot_1v62_high   sf       1.62        85        high         -20.25         47    16      1.75          37.0           pass
sf_hot_1v98_high   sf       1.98        85        high         -12.43         38    25      2.10          37.0           pass
sf_hot_1v98_low    sf       1.98        85        low          9.70           18    18      -0.63         37.0           pass
fs_cold_1v62_high  fs       1.62        -40       high         -6.56          33    30      3.40          37.0           pass
fs_cold_1v62_low   fs       1.62        -40       low          16.82          15    15      0.52          37.0           pass
fs_cold_1v98_low   fs       1.98        -40       low          33.46          7     7       0.03          37.0           pass
fs_hot_1v62_high   fs       1.62        85        high         -14.62         42    21      2.71          37.0           pass
fs_hot_1v62_low    fs       1.62        85        low          7.36           20    20      0.43          37.0           pass
fs_hot_1v98_high   fs       1.98        85        high         -6.65          33    30      2.60          37.0           pass
fs_hot_1v98_low    fs       1.98        85        low          17.69          13    13      -0.59         37.0           pass
=================  =======  ==========  ========  ===========  =============  ====  ======  ============  =============  ===========================
