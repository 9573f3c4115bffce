Pre-layout thresholds of tc_schinv_1
====================================

The figures below are pre-layout. They come from the schematic netlist
cells/tc_schinv_1/tc_schinv_1.spice, simulated by the hysteresis bench
(benches/hysteresis.sp) through ``signoff sim`` with ``--schematic``. They will
be repeated on the extracted netlist once the layout exists.

The bench ramps the input of every Schmitt-input cell from 25 % to 75 % of VDD
and back in one transient. V_TH is the input voltage at which node n3 of the
cell falls through VDD/2 on the rising ramp, and V_TL is the input voltage at
which n3 rises through VDD/2 on the falling ramp. Both are given in percent of
VDD. The ramp runs at 100 V/s with a maximum time step of 20 us, so the input
moves by at most 2 mV a step, and one run takes about 0.5 to 1 s.

Commands
--------

You can reproduce every figure from the project's root with these commands::

   signoff sim signoff/thresh.toml hysteresis --schematic --corner tt,ss --at temp=-40,25,125 --at vdd=1.08,1.2,1.32 --samples 0
   signoff sim signoff/thresh.toml hysteresis --schematic --corner tt --samples 100
   signoff sim signoff/thresh.toml hysteresis --schematic --corner ss

The first gives the 18 corner points. The second gives the nine tt points again
and the 100 mismatch samples at tt, whose values are read from
spec/values.csv in the output folder. The third gives the nine ss points and,
because ``--corner ss`` replaces the corner of the mismatch rows as well, 100
samples at ss (125 C, 1.08 V).

Corner points
-------------

=======  ========  =======  ===============  ===============  =====================
process  temp (C)  VDD (V)  V_TH (% VDD)     V_TL (% VDD)     hysteresis (% VDD)
=======  ========  =======  ===============  ===============  =====================
tt       -40       1.08     62.27            38.45            23.82
tt       -40       1.20     61.75            38.67            23.08
tt       -40       1.32     61.12            39.07            22.06
tt       25        1.08     61.44            39.51            21.93
tt       25        1.20     60.80            39.71            21.09
tt       25        1.32     60.08            40.03            20.05
tt       125       1.08     59.78            41.46            18.32
tt       125       1.20     59.11            41.50            17.61
tt       125       1.32     58.46            41.58            16.88
ss       -40       1.08     62.68            37.47            25.21
ss       -40       1.20     62.30            37.64            24.66
ss       -40       1.32     61.82            37.83            23.99
ss       25        1.08     62.13            38.43            23.70
ss       25        1.20     61.59            38.52            23.07
ss       25        1.32     60.92            38.69            22.22
ss       125       1.08     60.73            40.17            20.56
ss       125       1.20     60.09            40.17            19.92
ss       125       1.32     59.35            40.35            19.00
=======  ========  =======  ===============  ===============  =====================

Worst cases against the specification
-------------------------------------

===========  ============  ===========  ======================  ======
row          limit         worst        where                   status
===========  ============  ===========  ======================  ======
vth_max      at most 65    62.68        ss, -40 C, 1.08 V       met
vth_min      at least 55   58.46        tt, 125 C, 1.32 V       met
vtl_min      at least 35   37.47        ss, -40 C, 1.08 V       met
vtl_max      at most 45    41.58        tt, 125 C, 1.32 V       met
hyst_min     at least 15   16.88        tt, 125 C, 1.32 V       met
hyst_mc      at least 15   19.06        tt, sample 6            met
hyst_3sigma  at least 15   19.12        tt, 100 samples         met
vth_mc       at most 65    62.59        tt, sample 88           met
vtl_mc       at least 35   38.92        tt, sample 4            met
===========  ============  ===========  ======================  ======

Every row of the specification is met pre-layout. The narrowest margin is the
hysteresis at tt, 125 C and 1.32 V, 1.9 % of VDD above its floor.

Mismatch
--------

The 100 samples use signoff's fixed seeds (1 to 100). Sigma is the sample
standard deviation.

=============================  ======  =====  =======  =======
figure (% VDD)                 mean    sigma  minimum  maximum
=============================  ======  =====  =======  =======
V_TH, tt, 25 C, 1.2 V          60.84   0.66   58.59    62.59
V_TL, tt, 25 C, 1.2 V          39.73   0.39   38.92    40.89
hysteresis, tt, 25 C, 1.2 V    21.12   0.67   19.06    22.33
V_TH, ss, 125 C, 1.08 V        60.79   0.72   58.40    62.61
V_TL, ss, 125 C, 1.08 V        40.20   0.38   39.38    41.14
hysteresis, ss, 125 C, 1.08 V  20.59   0.68   18.49    21.81
=============================  ======  =====  =======  =======

Single-cell cross-check
-----------------------

The study thresh.study.single_sweep sweeps one cell alone with ``.dc``, up
and then down over the whole supply, and reads the same crossings of n3. You
can run it on the schematic or, later, on build/extracted/tc_schinv_1.spice::

   python3 -m thresh.study.single_sweep cells/tc_schinv_1/tc_schinv_1.spice --process ss --temp -40 --vdd 1.08

At all 18 corner points it agreed with the bench within 0.06 % of VDD. The
test tests/test_threshold_cross.py repeats the comparison at tt, 25 C, 1.2 V
and at ss, -40 C, 1.08 V, and fails beyond 0.5 % of VDD.

Ramp rate
---------

Near its threshold the core regenerates slowly at ss, -40 C and 1.08 V. A first
version of the bench ramped at 1 V/us and read V_TH = 65.65 % and
V_TL = 33.89 % there, which missed vth_max and vtl_min, while the single-cell
sweep gave 62.72 % and 37.48 %. At 100 V/s the bench agrees with the sweep, so
you should not speed the ramp up to save time, because the step count, not
the ramp time, sets the cost of a run.

The bench uses Gear integration and a 1 Tohm shunt on every node. Without
them, about one run in 600 (over 654 runs of tt and ss samples) stopped with a
timestep too small at n1 while the core switched. The shunt moved the
thresholds by at most 0.18 % of VDD, which is one 2 mV step.
