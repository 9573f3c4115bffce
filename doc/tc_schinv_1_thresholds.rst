Thresholds of tc_schinv_1
=========================

tc_schinv_1 uses the Schmitt core that every cell of the library shares
(Wn 1 um, Wn0 0.5 um, Wp 1.5 um, Wp0 0.75 um, L 0.13 um). Its thresholds are
measured by the bench ``hysteresis``, which ramps the input from 25 % to 75 % of
VDD and back at 100 V/s with a maximum step of 20 us (2 mV). V_TH is the input
voltage at which node n3 falls through VDD/2 on the rising ramp, and V_TL is the
input voltage at which n3 rises through VDD/2 on the falling ramp. All figures
are in percent of VDD.

The bench runs through ``thresh.bench_runner``. A transient that stops with
"timestep too small" while the core switches is run again with the maximum
step scaled by 0.85, 0.7 and then 0.55, so the input still moves by less than
2 mV a step. No run needed a second attempt in 600 mismatch samples of each of
``signoff sim signoff/thresh.toml hysteresis --corner ss --at temp=125 --at vdd=1.08 --samples 600``
and ``signoff sim signoff/thresh.toml hysteresis --corner tt --at temp=-40 --at vdd=1.32 --samples 600``
on the extracted netlist. Without the bench's Gear integration and its abstol
of 0.1 nA and vntol of 10 uV, 12 of the second 600 needed a second attempt and
one a third.

Runs
----

.. list-table::
   :header-rows: 1

   * - Column
     - Netlist
     - Run
   * - design
     - schematic, before the library's own bench existed
     - the architecture's pre-layout sweeps of the core
   * - schematic
     - ``cells/tc_schinv_1/tc_schinv_1.spice``
     - ``signoff sim signoff/thresh.toml hysteresis --schematic --corner tt,ss --at temp=-40,25,125 --at vdd=1.08,1.2,1.32 --samples 0``
       and ``signoff sim signoff/thresh.toml hysteresis --schematic --corner tt --samples 100``,
       at commit 82c4eea
   * - extracted
     - Magic extraction of the layout, by signoff
     - ``bash .ci/run`` on a clean clone of commit 82c4eea, read from
       ``build/signoff/thresh/spec/values.csv`` of its ``signoff run``

Corner points
-------------

The design sweeps gave, over the same 18 points, V_TH at most 62.7 %, V_TL at
least 37.5 % and hysteresis at least 16.9 %.

=======  ========  =======  =========  =========  =========  =========  =========  =========
process  temp (C)  VDD (V)  V_TH sch.  V_TH ext.  V_TL sch.  V_TL ext.  hyst sch.  hyst ext.
=======  ========  =======  =========  =========  =========  =========  =========  =========
tt       -40       1.08     62.27      62.91      38.46      38.38      23.81      24.53
tt       -40       1.20     61.79      62.42      38.74      38.57      23.05      23.85
tt       -40       1.32     61.12      61.90      39.07      38.96      22.05      22.93
tt       25        1.08     61.44      62.18      39.45      39.48      21.99      22.70
tt       25        1.20     60.79      61.59      39.71      39.65      21.08      21.94
tt       25        1.32     60.04      60.88      40.03      39.98      20.02      20.90
tt       125       1.08     59.80      60.68      41.46      41.53      18.34      19.15
tt       125       1.20     59.08      60.04      41.50      41.53      17.58      18.52
tt       125       1.32     58.47      59.42      41.58      41.73      16.89      17.69
ss       -40       1.08     62.71      63.55      37.41      37.48      25.31      26.08
ss       -40       1.20     62.18      63.10      37.64      37.67      24.54      25.44
ss       -40       1.32     61.82      62.64      37.83      37.81      23.99      24.84
ss       25        1.08     62.06      62.96      38.43      38.54      23.63      24.42
ss       25        1.20     61.59      62.49      38.48      38.58      23.11      23.91
ss       25        1.32     60.96      61.89      38.73      38.77      22.23      23.12
ss       125       1.08     60.81      61.79      40.19      40.19      20.62      21.60
ss       125       1.20     60.09      61.01      40.21      40.29      19.88      20.73
ss       125       1.32     59.35      60.51      40.31      40.47      19.05      20.05
=======  ========  =======  =========  =========  =========  =========  =========  =========

The layout raises V_TH by 0.6 to 1.2 % of VDD and leaves V_TL within 0.2 %, so
the hysteresis grows. The narrowest margin is V_TH at ss, -40 C and 1.08 V,
63.55 % against the specification's 65 %.

Mismatch
--------

100 samples at tt, 25 C and 1.2 V, with the kit's mismatch models. Sigma is the
sample standard deviation.

===========  ======  ==========  ==========  ===========  ==========
figure       run     mean        sigma       least        greatest
===========  ======  ==========  ==========  ===========  ==========
V_TH         design  60.8        0.67                     62.5
V_TH         sch.    60.84       0.66        58.59        62.51
V_TH         ext.    61.49       0.60        60.24        63.35
V_TL         design                          38.7
V_TL         sch.    39.73       0.40        38.92        41.07
V_TL         ext.    39.67       0.35        38.81        40.76
hysteresis   design  21.1        0.64        19.1
hysteresis   sch.    21.11       0.67        19.06        22.29
hysteresis   ext.    21.82       0.56        20.66        23.60
===========  ======  ==========  ==========  ===========  ==========

The mean less three sigma of the hysteresis is 19.11 % on the schematic and
20.15 % on the extracted netlist, against the specification's floor of 15 %.
