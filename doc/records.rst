Model records
=============

The filter has a Verilog-A model (``model/sesquad_biquad.va``) whose card is
taken from simulations of the cells at the run's corner. The sign-off
configuration runs it in two benches: ``model_match`` compares its f0 with the
transistor core at codes 0, 25 and 63, and ``model_cal`` runs the whole
calibration on it with the project's sequencer. The records on this page run
the same model over more codes, supplies and temperatures than CI can afford.
They judge nothing in sign-off. You repeat them when the model, its extraction
or the core cells change.

In every record the card comes from the peripheral cells' schematics and the
extracted layouts of the core cells (cccf0, cccf1, cccfb2, cccfb3 and mim20p,
with their wiring capacitance), as in sign-off. The card holds Rx of each cell
at codes 0, 25 and 63 only, and the model interpolates between them.

Running
-------

The corners and benches are declared in ``bench/records.toml``, which lies
outside ``signoff/`` so that CI and ``make check`` leave it out. Each record is
a make target that runs ``signoff sim`` on three cores and writes its runs
under ``build/records/``. It prints the main figures at the end, and it fails
after printing when a run failed.

=====================  ===============  =================================  ========  ================
Target                 Bench            Corners                            Runs      Time on 3 cores
=====================  ===============  =================================  ========  ================
``make record-codes``  ``model_codes``  tt, ss_cold, ff_hot, ss_hot,       5         10 min
                                        ff_cold
``make record-sweep``  ``model_cal``    tt, ss, ff, each over 5 supplies   75        27 min
                                        and 5 temperatures
``make record-drift``  ``model_drift``  tt, ss, ff                         3         4.4 min
=====================  ===============  =================================  ========  ================

``make records`` runs all three in turn. The five corners of the specification
are repeated in ``bench/records.toml`` as they stand in the locked limits. The
process corners ``ss`` and ``ff`` pair the supply and the passives as the
specification's corners do. The ss corner runs at 1.62 V with high resistance
and capacitance, and the ff corner at 1.98 V with low resistance and
capacitance, both at 27 C. The sweep sets their supply and temperature again with ``--at``.

The results below come from one run of each target on the working tree on
top of commit 5926bab, in which the model, its extraction
(``bench/lib/model.tcl``) and the two model benches were not yet committed.
Each run's figures are kept in ``build/records/RECORD/spec/BENCH/POINT/command.log``.
The records were not run again after the noise revision, which changed the
cells, vcmgen, the bias DAC's law and the model's signs at node B, so the
tables describe the earlier circuit. The sign-off's ``model_match`` and
``model_cal`` rows hold for the present one.
The tables were generated from those logs by ``doc/records_tables.tcl``
(``tclsh doc/records_tables.tcl build/records``).

f0 error over the code range
----------------------------

``model_codes`` is the ``model_match`` bench given the argument ``all``. It
takes the card at the corner, then reads f0 of the model and of the transistor
core (wired as in the calibrate bench) at every code from 0 to 63. It prints
``f0_error_codeN_pct``, the model's f0 against the core's in percent, at each
code and the worst of them as ``f0_error_pct``. Without an argument the bench
compares codes 0, 25 and 63 only, as in CI.

All five corners finished. The error rises smoothly with the code at every
corner, with no bump between the codes at which the card holds Rx, so the
interpolation holds. The worst error lies at code 0 or code 63, which the CI
bench already compares. At ff_cold the error levels off and peaks at 0.372 %
near code 55, slightly above its 0.357 % at code 63, but its worst is at
code 0.

=========  ========  =======
Corner     Worst %   At code
=========  ========  =======
tt         0.810     63
ss_cold    0.597     63
ff_hot     2.191     63
ss_hot     1.610     63
ff_cold    -0.853    0
=========  ========  =======

The table gives the error in percent at every code.

=======  ======  =======  ======  ======  =======
code     tt      ss_cold  ff_hot  ss_hot  ff_cold
=======  ======  =======  ======  ======  =======
0        -0.584  -0.402   -1.792  -0.457  -0.853
1        -0.538  -0.360   -1.660  -0.420  -0.798
2        -0.493  -0.320   -1.536  -0.384  -0.746
3        -0.449  -0.285   -1.417  -0.348  -0.695
4        -0.406  -0.253   -1.303  -0.312  -0.646
5        -0.364  -0.224   -1.196  -0.278  -0.600
6        -0.324  -0.197   -1.092  -0.244  -0.553
7        -0.285  -0.172   -0.994  -0.211  -0.510
8        -0.246  -0.150   -0.898  -0.178  -0.467
9        -0.209  -0.130   -0.808  -0.146  -0.426
10       -0.172  -0.111   -0.721  -0.115  -0.387
11       -0.138  -0.095   -0.638  -0.084  -0.348
12       -0.103  -0.080   -0.557  -0.054  -0.312
13       -0.071  -0.067   -0.479  -0.025  -0.276
14       -0.039  -0.055   -0.404  0.004   -0.241
15       -0.008  -0.044   -0.331  0.032   -0.208
16       0.024   -0.034   -0.258  0.061   -0.175
17       0.053   -0.026   -0.190  0.087   -0.144
18       0.081   -0.018   -0.123  0.114   -0.115
19       0.108   -0.011   -0.059  0.140   -0.086
20       0.135   -0.005   0.004   0.165   -0.058
21       0.160   0.000    0.065   0.189   -0.032
22       0.185   0.005    0.125   0.214   -0.007
23       0.210   0.010    0.183   0.239   0.018
24       0.233   0.014    0.240   0.262   0.042
25       0.255   0.018    0.296   0.285   0.064
26       0.277   0.021    0.351   0.308   0.086
27       0.298   0.024    0.404   0.330   0.107
28       0.318   0.028    0.457   0.353   0.127
29       0.337   0.031    0.509   0.375   0.146
30       0.356   0.034    0.560   0.398   0.164
31       0.375   0.037    0.610   0.420   0.181
32       0.394   0.042    0.662   0.444   0.199
33       0.411   0.045    0.711   0.467   0.214
34       0.428   0.049    0.759   0.489   0.229
35       0.443   0.054    0.806   0.511   0.243
36       0.459   0.058    0.854   0.534   0.256
37       0.473   0.063    0.901   0.558   0.268
38       0.488   0.069    0.947   0.581   0.280
39       0.502   0.075    0.994   0.605   0.291
40       0.515   0.083    1.041   0.630   0.301
41       0.529   0.090    1.087   0.657   0.310
42       0.542   0.099    1.133   0.684   0.318
43       0.554   0.108    1.179   0.712   0.326
44       0.566   0.118    1.226   0.740   0.334
45       0.578   0.129    1.272   0.770   0.340
46       0.589   0.142    1.319   0.801   0.347
47       0.601   0.156    1.365   0.833   0.351
48       0.613   0.171    1.414   0.868   0.356
49       0.625   0.186    1.461   0.904   0.360
50       0.636   0.204    1.509   0.941   0.364
51       0.646   0.223    1.557   0.980   0.367
52       0.658   0.243    1.607   1.021   0.368
53       0.670   0.266    1.656   1.064   0.370
54       0.682   0.288    1.706   1.109   0.371
55       0.694   0.314    1.757   1.153   0.372
56       0.706   0.342    1.808   1.202   0.371
57       0.720   0.372    1.860   1.253   0.370
58       0.733   0.402    1.914   1.306   0.370
59       0.746   0.437    1.967   1.361   0.368
60       0.762   0.473    2.022   1.419   0.366
61       0.777   0.511    2.078   1.479   0.363
62       0.792   0.552    2.134   1.542   0.361
63       0.810   0.597    2.191   1.610   0.357
worst    0.810   0.597    2.191   1.610   -0.853
at code  63      63       63      63      0
=======  ======  =======  ======  ======  =======

Calibration over supply and temperature
---------------------------------------

The sweep runs the ``model_cal`` bench at the nominal draw, without mismatch,
at every combination of supply (1.62, 1.71, 1.80, 1.89 and 1.98 V) and
temperature (-40, -10, 27, 55 and 85 C) at each process corner::

    signoff sim bench/records.toml model_cal --corner tt,ss,ff --samples 0 \
        --at vdd=1.62,1.71,1.80,1.89,1.98 --at temp=-40,-10,27,55,85 -j 3 \
        --out build/records/sweep

Given twice, ``--at`` sweeps the grid of both quantities. At each point the
short benches of the draw run (latch offset, path offset and trim step), the
card is taken, and the model calibrates with the sequencer at that supply and temperature. Each
cell of the tables gives the f0 error after calibration in percent, then the
frozen code and the signed trim in parentheses. The code margin is the code's
distance to 0 or 63.

All 75 points finished. The calibration froze a code with f0 within
-2.16 % and +0.84 % of 1 MHz at every point. The trim reads 0 everywhere,
because the nominal draw leaves a path offset of at most 0.054 uA, below half
the trim step of 0.21 to 0.23 uA.

=======  ===================  =================  =======================
Process  f0 error (%)         Least code margin  Where the margin is least
=======  ===================  =================  =======================
tt       -1.66 to +0.43       20                 1.98 V, -40 C
ss       -1.02 to +0.84       13                 1.62 V, -40 C and 85 C
ff       -2.16 to +0.09       9                  1.98 V, -40 C
=======  ===================  =================  =======================

The code mostly rises as the supply falls and as the temperature rises. The slow
corner at 1.62 V reaches code 50, and the fast corner at 1.98 V and -40 C
settles at code 9.

tt
~~

=======  =============  =============  =============  =============  =============
vdd (V)  -40 C          -10 C          27 C           55 C           85 C
=======  =============  =============  =============  =============  =============
1.62     -1.66 (30, 0)  -0.35 (31, 0)  -0.03 (32, 0)  0.02 (33, 0)   -0.35 (34, 0)
1.71     -1.46 (27, 0)  -0.57 (28, 0)  -0.60 (29, 0)  -0.72 (30, 0)  -0.07 (32, 0)
1.80     -0.46 (25, 0)  -1.24 (25, 0)  -0.27 (27, 0)  -0.58 (28, 0)  -0.04 (30, 0)
1.89     -1.19 (22, 0)  -0.90 (23, 0)  -0.17 (25, 0)  -0.64 (26, 0)  -0.21 (28, 0)
1.98     -0.78 (20, 0)  -0.76 (21, 0)  -0.26 (23, 0)  0.43 (25, 0)   -0.54 (26, 0)
=======  =============  =============  =============  =============  =============

ss
~~

=======  =============  =============  =============  ============  ============
vdd (V)  -40 C          -10 C          27 C           55 C          85 C
=======  =============  =============  =============  ============  ============
1.62     -0.17 (50, 0)  0.40 (48, 0)   0.58 (48, 0)   0.84 (49, 0)  0.54 (50, 0)
1.71     -1.02 (43, 0)  -0.42 (43, 0)  0.05 (44, 0)   0.04 (45, 0)  0.52 (47, 0)
1.80     0.00 (40, 0)   -0.08 (40, 0)  -0.05 (41, 0)  0.77 (43, 0)  0.09 (44, 0)
1.89     -0.82 (36, 0)  -0.19 (37, 0)  0.60 (39, 0)   0.19 (40, 0)  0.39 (42, 0)
1.98     -0.95 (33, 0)  0.54 (35, 0)   -0.07 (36, 0)  0.46 (38, 0)  0.53 (40, 0)
=======  =============  =============  =============  ============  ============

ff
~~

=======  =============  =============  =============  =============  =============
vdd (V)  -40 C          -10 C          27 C           55 C           85 C
=======  =============  =============  =============  =============  =============
1.62     -1.16 (17, 0)  -1.80 (17, 0)  -0.27 (19, 0)  -0.22 (20, 0)  -0.47 (21, 0)
1.71     -2.16 (14, 0)  -1.56 (15, 0)  -0.28 (17, 0)  -0.39 (18, 0)  -0.78 (19, 0)
1.80     -1.97 (12, 0)  -1.63 (13, 0)  -0.57 (15, 0)  -0.81 (16, 0)  -1.33 (17, 0)
1.89     -2.06 (10, 0)  -1.96 (11, 0)  -1.07 (13, 0)  -1.45 (14, 0)  -0.57 (16, 0)
1.98     -0.60 (9, 0)   -0.77 (10, 0)  -0.13 (12, 0)  -0.67 (13, 0)  0.09 (15, 0)
=======  =============  =============  =============  =============  =============

Drift with the code frozen
--------------------------

A module calibrates at start-up and then warms up, so its f0 moves with the
temperature while the code stays frozen. ``model_drift`` (``bench/model_drift.tcl``)
calibrates the model at 27 C, at its corner's process and supply, as
``model_cal`` does. It then takes the card again at -40, -15, 10, 35, 60 and
85 C and reads f0 at the frozen code. Each temperature gets its own copy of the
corner's header with another ``.temp`` line, so the latch offset, the path
offset and the calibration run at 27 C whatever the corner's own temperature.

The bench prints ``f0_drift_T_pct`` at each temperature (T is ``m40`` for
-40 C), the change of f0 from its calibrated value at 27 C in percent of
1 MHz. ``f0_drift_pct`` is the largest of them with its sign, and
``f0_drift_span_pct`` is the span from the lowest to the highest f0 over the
six temperatures. The corners are tt at 1.8 V, ss at 1.62 V and ff at 1.98 V.

All three corners finished. The f0 of the frozen model falls as it warms at
tt and ff, by 5.9 % and 9.2 % of 1 MHz from -40 to 85 C. At ss it peaks
near 10 C and moves by 2.7 %. The largest drift from the calibrated value is
+4.84 %, at ff and -40 C. The sweep above calibrates again at every
temperature and stays within 2.2 %, so most of this drift is what the frozen
code gives up.

====================  ======  ======  ======
figure                tt      ss      ff
====================  ======  ======  ======
code at 27 C          27      48      12
trim at 27 C          0       0       0
f0 error at 27 C (%)  -0.273  0.585   -0.129
drift at -40 C (%)    2.522   -2.601  4.839
drift at -15 C (%)    1.856   -0.371  3.138
drift at 10 C (%)     0.836   0.120   1.290
drift at 35 C (%)     -0.423  -0.142  -0.608
drift at 60 C (%)     -1.847  -0.857  -2.502
drift at 85 C (%)     -3.389  -1.889  -4.393
widest drift (%)      -3.389  -2.601  4.839
span of f0 (%)        5.911   2.721   9.233
====================  ======  ======  ======
