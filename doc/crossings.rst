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
The biasdac and samplehold benches were run again on commit 15b501c, after
the DAC's law changed and the samplehold got its sampling delay, and their
tables are from that run.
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
``settle_up_ns``          315.3        466.1       394.3      369
``settle_down_ns``        429.7        605.6       501.9      545.7
``iref_ua``               4.11         4.122       4.132      4.137
``ib2_code0_ua``          2.238        2.265       2.255      2.267
``ib2_code63_ua``         7.033        7.108       7.092      7.104
``dnl_max_lsb``           7.17e-04     8.91e-03    4.32e-03   3.75e-03
``min_step_lsb``          0.9994       1.004       1.002      1.001
``ideal_err_pct``         0.3148       0.6882      0.2155     0.3144
``copy_err_pct``          3.06e-03     0.02219     0.01226    3.57e-03
``ib1_ib2_mismatch_pct``  1.06e-09     5.93e-10    9.18e-10   6.12e-10
``fixed_err_pct``         0.07841      0.608       0.2901     0.2847
``compliance_err_pct``    0.3255       0.7594      0.311      0.317
``idd_ua``                10.79        10.99       10.95      10.95
========================  ===========  ==========  =========  ==========

The DAC follows I = Iref (29.5 + code) / 54 and stays monotonic (least step
0.9994 LSB). Ib2 reads 2.238 to 2.267 uA at code 0 and 7.033 to 7.108 uA at
code 63 across the crossings. The largest errors are at ``ff_hot_low``: 0.69%
against the ideal law and 0.76% over the output compliance range. A code step
settles within 606 ns.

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
``in1_zero``             0.8823       0.8554      0.9426     0.9689
``h1_zero``              0.8556       0.8408      0.924      0.9509
``in3_zero``             0.7378       0.7646      0.8574     0.8312
``h3_zero``              0.7552       0.7788      0.869      0.8465
``in1_crest``            1.101        1.107       1.197      1.192
``h1_crest``             1.104        1.116       1.202      1.199
``in3_crest``            0.5188       0.5135      0.603      0.608
``h3_crest``             0.5103       0.5046      0.5932     0.5982
``held_error_mv``        26.69        14.62       18.61      18.04
``diff_error_zero_mv``   -44.13       -28.84      -30.25     -33.37
``diff_error_crest_mv``  11.52        18.56       14.57      16.43
``track_lag_ns``         12.41        8.054       8.234      9.747
``sample_delay_ns``      38.72        24.19       22.69      36.9
``pedestal_mv``          0.33         0.075       0.1016     2.206
``pedestal_vref_mv``     -3.641       -0.2797     -3.533     -1.017
``droop_mv``             -5.00e-04    -2.10e-03   3.00e-04   1.30e-03
=======================  ===========  ==========  =========  ==========

The hold capacitors lag the source by 8.1 to 12.4 ns while tracking, and
each switch opens 22.7 to 38.7 ns after its control falls
(``sample_delay_ns``), which puts the sampling instant back behind the lag of
the low-pass copy, rload and the hold (README, Phase of the calibration
path). The bench compares each held value with the source where its switch
opens, so ``held_error_mv`` and ``diff_error_zero_mv`` show the track lag on
the sine's slope. At ``ff_rc_high`` the two hold capacitors read 2.2 mV
apart for equal inputs at vref + 0.3 V (``pedestal_mv``), against 0.04 mV
before the delay was added, and 0.01 mV at vref. The trim brings the
sampled node near vref before the f0 search, and the cause of the 2.2 mV
was not traced.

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
samplehold       track lag 8.1 to 12.4 ns behind a 22.7 to 38.7 ns delay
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

The tables below come from one run of ``make tuning TUNING_JOBS=5`` on
commit 15b501c, with f0 read as the natural frequency of the dominant pole
pair (the working tree's reading, which moves on to the next pair of fit
orders where two neighbouring orders disagree; it changed no figure of the
clean-clone CI run of 15b501c, and the first run of this target had stopped
at tt_hot_1v98_low and code 63 on such a disagreement). It ran beside the
model records on 8 cores and took about 50 minutes. The first stage read
the untrimmed f0 error of the core at codes 0, 25 and 63 at both extremes
and chose the extremes to calibrate:

============  =========================  ========================  ============
Point         High, codes 0, 25, 63 (%)  Low, codes 0, 25, 63 (%)  Calibrated
============  =========================  ========================  ============
tt_cold_1v62  -47.87, -10.08, 41.35      -33.92, 13.93, 79.85      high and low
tt_cold_1v98  -39.19, 3.27, 61.89        -22.51, 31.10, 106.19     low
tt_hot_1v62   -48.57, -14.16, 31.03      -34.31, 8.99, 67.67       high and low
tt_hot_1v98   -43.01, -6.05, 43.06       -26.65, 19.53, 83.53      high and low
ss_cold_1v62  -52.50, -18.05, 24.18      -40.17, 2.11, 48.31       high and low
ss_cold_1v98  -43.67, -3.28, 53.28       -28.35, 22.70, 94.96      high and low
ss_hot_1v62   -51.52, -18.23, 26.16      -38.18, 3.71, 60.73       high and low
ss_hot_1v98   -46.01, -10.04, 38.66      -30.65, 14.34, 76.81      high and low
ff_cold_1v62  -43.37, -3.40, 50.58       -28.05, 22.55, 92.18      high and low
ff_cold_1v98  -34.62, 9.71, 69.82        -16.53, 39.40, 116.85     low
ff_hot_1v62   -45.40, -10.00, 35.85      -30.15, 14.46, 74.45      high and low
ff_hot_1v98   -39.77, -1.88, 47.71       -22.31, 25.00, 89.77      high and low
sf_cold_1v62  -54.06, -28.25, -4.81      -45.61, -19.48, 6.33      high
sf_cold_1v98  -43.69, -3.60, 52.48       -28.37, 22.32, 94.06      high and low
sf_hot_1v62   -51.16, -17.59, 27.14      -37.69, 4.50, 62.31       high and low
sf_hot_1v98   -45.65, -9.44, 38.54       -30.14, 15.07, 77.69      high and low
fs_cold_1v62  -43.43, -3.94, 47.36       -28.19, 21.86, 88.71      high and low
fs_cold_1v98  -34.54, 9.75, 69.67        -16.45, 39.45, 116.60     low
fs_hot_1v62   -45.52, -10.33, 34.53      -30.43, 13.77, 72.76      high and low
fs_hot_1v98   -39.75, -1.65, 49.51       -22.38, 25.18, 90.98      high and low
============  =========================  ========================  ============

35 of the 36 calibrations pass. Slow NMOS with fast PMOS at -40 C and 1.62 V
with high resistance and capacitance reaches only -4.81% at code 63, so the
calibration ends there with f0 at -5.75%, inside 6% but with no code in
hand. The same corner at 1.98 V, and at 85 C, pass.

=================  =======  ==========  ========  ===========  =============  ====  ======  ============  =============  ==============
Corner             Process  Supply (V)  Temp (C)  Res and cap  Untrimmed (%)  Code  Margin  f0 error (%)  Cal time (us)  Verdict
=================  =======  ==========  ========  ===========  =============  ====  ======  ============  =============  ==============
tt_cold_1v62_high  tt       1.62        -40       high         -10.08         31    31      -1.46         37.0           pass
tt_cold_1v62_low   tt       1.62        -40       low          13.93          18    18      0.86          37.0           pass
tt_cold_1v98_low   tt       1.98        -40       low          31.10          10    10      -0.60         37.0           pass
tt_hot_1v62_high   tt       1.62        85        high         -14.16         34    29      -2.59         37.0           pass
tt_hot_1v62_low    tt       1.62        85        low          8.99           20    20      0.62          37.0           pass
tt_hot_1v98_high   tt       1.98        85        high         -6.05          28    28      -1.85         37.0           pass
tt_hot_1v98_low    tt       1.98        85        low          19.53          15    15      1.48          37.0           pass
ss_cold_1v62_high  ss       1.62        -40       high         -17.89         38    25      -1.72         37.0           pass
ss_cold_1v62_low   ss       1.62        -40       low          2.23           25    25      2.23          37.0           pass
ss_cold_1v98_high  ss       1.98        -40       high         -3.28          26    26      -1.72         37.0           pass
ss_cold_1v98_low   ss       1.98        -40       low          22.70          14    14      0.62          37.0           pass
ss_hot_1v62_high   ss       1.62        85        high         -18.23         38    25      -2.11         37.0           pass
ss_hot_1v62_low    ss       1.62        85        low          3.71           24    24      2.10          37.0           pass
ss_hot_1v98_high   ss       1.98        85        high         -10.04         31    31      -1.86         37.0           pass
ss_hot_1v98_low    ss       1.98        85        low          14.34          17    17      0.28          37.0           pass
ff_cold_1v62_high  ff       1.62        -40       high         -3.40          26    26      -1.88         37.0           pass
ff_cold_1v62_low   ff       1.62        -40       low          22.55          14    14      0.82          37.0           pass
ff_cold_1v98_low   ff       1.98        -40       low          39.40          7     7       -0.41         37.0           pass
ff_hot_1v62_high   ff       1.62        85        high         -10.00         32    31      -0.70         37.0           pass
ff_hot_1v62_low    ff       1.62        85        low          14.46          17    17      0.62          37.0           pass
ff_hot_1v98_high   ff       1.98        85        high         -1.88          26    26      -0.44         37.0           pass
ff_hot_1v98_low    ff       1.98        85        low          25.00          12    12      0.83          37.0           pass
sf_cold_1v62_high  sf       1.62        -40       high         -28.42         63    0       -5.75         37.0           fails (margin)
sf_cold_1v98_high  sf       1.98        -40       high         -3.60          26    26      -2.05         37.0           pass
sf_cold_1v98_low   sf       1.98        -40       low          22.32          14    14      0.39          37.0           pass
sf_hot_1v62_high   sf       1.62        85        high         -17.59         38    25      -1.26         37.0           pass
sf_hot_1v62_low    sf       1.62        85        low          4.50           23    23      1.25          37.0           pass
sf_hot_1v98_high   sf       1.98        85        high         -9.44          31    31      -1.19         37.0           pass
sf_hot_1v98_low    sf       1.98        85        low          15.07          18    18      2.71          37.0           pass
fs_cold_1v62_high  fs       1.62        -40       high         -3.94          26    26      -2.45         37.0           pass
fs_cold_1v62_low   fs       1.62        -40       low          21.86          14    14      0.50          37.0           pass
fs_cold_1v98_low   fs       1.98        -40       low          39.45          7     7       -0.28         37.0           pass
fs_hot_1v62_high   fs       1.62        85        high         -10.43         31    31      -2.48         37.0           pass
fs_hot_1v62_low    fs       1.62        85        low          13.77          17    17      0.09          37.0           pass
fs_hot_1v98_high   fs       1.98        85        high         -1.74          25    25      -1.74         37.0           pass
fs_hot_1v98_low    fs       1.98        85        low          25.18          12    12      0.86          37.0           pass
=================  =======  ==========  ========  ===========  =============  ====  ======  ============  =============  ==============
