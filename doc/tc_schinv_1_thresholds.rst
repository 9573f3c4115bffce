Thresholds of tc_schinv_1
=========================

tc_schinv_1 uses the Schmitt core that every cell of the library shares
(Wn 1.2 um, Wn0 0.54 um, Wp 1.5 um, Wp0 0.8 um, L 0.13 um, with Mn1, Mn2, Mp1
and Mp2 in two fingers each). The sizing report gives the reasons for these
sizes. The thresholds are measured by the bench ``hysteresis``, which ramps
the input from 25 % to 75 % of VDD and back at 100 V/s with a maximum step of
20 us (2 mV). V_TH is the input voltage at which node n3 falls through VDD/2
on the rising ramp, and V_TL is the input voltage at which n3 rises through
VDD/2 on the falling ramp. All figures are in percent of VDD.

The bench runs through ``thresh.bench_runner``. A transient that stops with
"timestep too small" while the core switches is run again with the maximum
step scaled by 0.85, 0.7 and then 0.55, so the input still moves by less than
2 mV a step.

Runs
----

The tables were printed by ``python -m thresh.study.window_table`` from the
``spec/values.csv`` that each run below leaves.

.. list-table::
   :header-rows: 1

   * - Column
     - Netlist
     - Run
   * - sch.
     - ``cells/tc_schinv_1/tc_schinv_1.spice``
     - ``signoff sim signoff/thresh.toml hysteresis --schematic --corner tt,ss,ff,sf,fs --at temp=-40,25,125 --at vdd=1.08,1.2,1.32 --samples 0``
       and ``signoff sim signoff/thresh.toml hysteresis --schematic --corner tt --samples 100``,
       at commit 69f97db (the schematic is that of a6e50c0)
   * - ext.
     - Magic extraction of the layout, by signoff
     - ``bash .ci/run`` on a clean clone of commit a6e50c0, read from
       ``build/signoff/thresh/spec/values.csv`` of its ``signoff run``

Corner points
-------------

======  ========  =======  =========  =========  =========  =========  =========  =========
corner  temp (C)  VDD (V)  V_TH sch.  V_TH ext.  V_TL sch.  V_TL ext.  hyst sch.  hyst ext.
======  ========  =======  =========  =========  =========  =========  =========  =========
tt      -40       1.08     62.23      62.24      37.92      37.91      24.31      24.32
tt      -40       1.20     61.75      61.75      38.08      38.08      23.67      23.67
tt      -40       1.32     60.99      61.01      38.41      38.41      22.58      22.60
tt      25        1.08     61.37      61.39      38.93      38.93      22.44      22.46
tt      25        1.20     60.68      60.68      39.25      39.10      21.43      21.58
tt      25        1.32     59.88      59.88      39.40      39.36      20.48      20.52
tt      125       1.08     59.60      59.52      40.77      40.77      18.83      18.75
tt      125       1.20     58.92      58.88      40.79      40.84      18.12      18.04
tt      125       1.32     58.13      58.19      40.85      40.85      17.28      17.34
ss      -40       1.08     62.87      62.89      37.04      37.10      25.83      25.79
ss      -40       1.20     62.42      62.42      37.17      37.17      25.24      25.25
ss      -40       1.32     61.88      61.88      37.37      37.33      24.51      24.55
ss      25        1.08     62.29      62.21      37.96      37.96      24.33      24.25
ss      25        1.20     61.69      61.69      38.02      38.02      23.67      23.67
ss      25        1.32     61.01      61.01      38.19      38.18      22.82      22.83
ss      125       1.08     60.81      60.81      39.63      39.60      21.18      21.22
ss      125       1.20     60.09      60.11      39.61      39.57      20.47      20.54
ss      125       1.32     59.32      59.31      39.74      39.70      19.58      19.62
ff      -40       1.08     61.38      61.42      38.85      38.92      22.53      22.49
ff      -40       1.20     60.64      60.64      39.17      39.17      21.47      21.47
ff      -40       1.32     59.83      59.83      39.55      39.55      20.28      20.28
ff      25        1.08     60.29      60.29      40.00      40.00      20.29      20.30
ff      25        1.20     59.56      59.49      40.17      40.19      19.39      19.31
ff      25        1.32     58.74      58.74      40.40      40.37      18.34      18.37
ff      125       1.08     58.47      58.47      41.86      41.86      16.61      16.61
ff      125       1.20     57.84      57.85      41.84      41.82      16.01      16.03
ff      125       1.32     57.28      57.28      41.82      41.69      15.46      15.59
sf      -40       1.08     64.52      64.54      40.46      40.34      24.06      24.20
sf      -40       1.20     63.62      63.62      40.13      40.13      23.49      23.49
sf      -40       1.32     62.62      62.62      40.15      40.15      22.46      22.47
sf      25        1.08     63.61      63.64      41.30      41.27      22.31      22.36
sf      25        1.20     62.60      62.60      41.13      41.13      21.47      21.47
sf      25        1.32     61.59      61.55      41.17      41.18      20.42      20.36
sf      125       1.08     61.92      61.84      43.14      43.14      18.78      18.70
sf      125       1.20     60.86      60.92      42.84      42.84      18.03      18.08
sf      125       1.32     59.94      59.92      42.73      42.78      17.21      17.15
fs      -40       1.08     59.91      59.91      35.40      35.40      24.52      24.52
fs      -40       1.20     59.75      59.75      35.96      36.00      23.78      23.75
fs      -40       1.32     59.32      59.34      36.56      36.52      22.77      22.82
fs      25        1.08     59.15      59.16      36.52      36.52      22.63      22.65
fs      25        1.20     58.77      58.75      36.96      36.96      21.81      21.79
fs      25        1.32     58.26      58.20      37.46      37.46      20.80      20.74
fs      125       1.08     57.41      57.40      38.33      38.31      19.08      19.09
fs      125       1.20     56.94      56.94      38.60      38.59      18.34      18.35
fs      125       1.32     56.41      56.44      38.84      38.84      17.57      17.60
======  ========  =======  =========  =========  =========  =========  =========  =========

The window is narrowest at three points. V_TH is greatest at sf, -40 C and
1.08 V (64.54 % against the specification's 65), V_TL is least at fs, -40 C
and 1.08 V (35.40 % against 35), and the hysteresis is least at ff, 125 C and
1.32 V (15.59 % against 15). The smallest margin is therefore 0.40 % of VDD.

Schematic against layout
------------------------

The schematic states every device as it is drawn, fingers included. PSP
models a narrow finger with a higher threshold voltage, so on the first core a
schematic that wrote each input device as one finger read V_TH 0.75 % of VDD
below the extracted cell, which draws two (design review F1). That, and not
the layout's wiring, was the shift that this report used to show. With the
fingers stated, a single-cell DC sweep of the
schematic and of the extracted netlist gives the same thresholds to three
decimals (V_TH 60.687 % and V_TL 39.088 % at tt, 25 C and 1.2 V, V_TH 64.512 %
and V_TL 40.338 % at sf, -40 C and 1.08 V, from
``python -m thresh.study.single_sweep`` on the schematic and on the extracted
netlist of the clean-clone run of a6e50c0). ``tests/test_threshold_cross.py``
holds the two within 0.1 % of VDD at those points.

In the bench the two columns differ by -0.08 to +0.07 % on V_TH and by -0.15
to +0.08 % on V_TL, with a mean difference of 0.01 % or less, so the layout
shifts neither threshold. The remaining scatter is that of the transient bench
itself, which places each crossing from a 2 mV step, while the extracted
netlist adds 5.3 fF of wiring and moves ngspice's time points.

Mismatch at tt
--------------

100 samples at tt, 25 C and 1.2 V, with the kit's mismatch models. Sigma is
the sample standard deviation.

=============  ==========  ====  =======  =====  =====  =====  ========
point          figure      run   samples  mean   sigma  least  greatest
=============  ==========  ====  =======  =====  =====  =====  ========
tt 25 C 1.2 V  V_TH        sch.  100      60.73  0.63   59.32  62.59
tt 25 C 1.2 V  V_TH        ext.  100      60.62  0.61   59.42  62.87
tt 25 C 1.2 V  V_TL        sch.  100      39.09  0.38   38.21  39.92
tt 25 C 1.2 V  V_TL        ext.  100      39.08  0.37   38.23  40.08
tt 25 C 1.2 V  hysteresis  sch.  100      21.64  0.56   20.41  23.00
tt 25 C 1.2 V  hysteresis  ext.  100      21.54  0.55   20.30  23.17
=============  ==========  ====  =======  =====  =====  =====  ========

The mean less three sigma of the hysteresis is 19.97 % on the schematic and
19.87 % on the extracted netlist (row ``hyst_3sigma`` of each run), against the
specification's floor of 15 %.

Mismatch at the extreme corners
-------------------------------

The specification judges mismatch at tt only. At the points where the window
is narrowest, the same spread meets a margin of 0.4 % of VDD, so some samples
fall outside the window. The runs below each took 200 samples of the extracted
cell with ``signoff sim signoff/thresh.toml hysteresis --corner C --at temp=T --at vdd=V --samples 200``,
at commit 5ed7933 (whose layout is that of a6e50c0). Every sample outside the
window is listed as a ``miss:mismatch`` row in ``signoff/pending``.

=================  ==========  =====  =====  =====  ========  ===========
point              figure      mean   sigma  least  greatest  outside
=================  ==========  =====  =====  =====  ========  ===========
ss, -40 C, 1.08 V  V_TH        62.87  0.64   61.41  65.18     1 of 200
sf, -40 C, 1.08 V  V_TH        64.49  0.65   63.08  66.84     40 of 200
fs, -40 C, 1.08 V  V_TL        35.47  0.38   34.61  36.65     17 of 200
ff, 125 C, 1.32 V  hysteresis  15.56  0.52   14.19  16.91     23 of 200
=================  ==========  =====  =====  =====  ========  ===========

No other figure left the window at these four points.
