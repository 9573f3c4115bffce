tc_schdfrbp_1
=============

tc_schdfrbp_1 is a rising-edge D flip-flop whose D input is the library's
Schmitt core, with an asynchronous active-low reset. Its pins and function are
those of sg13g2_dfrbp_1, so you can swap it in where a slow or noisy signal is
captured. It is 31 sites wide and double height (14.88 by 7.56 um, 112.49
um2) and sits on ``tc_DoubleSite``.

Function
--------

=======  ======  ===  =====  ====
RESET_B  CLK     D    Q      Q_N
=======  ======  ===  =====  ====
0        any     any  0      1
1        rising  0    0      1
1        rising  1    1      0
1        other   any  holds  holds
=======  ======  ===  =====  ====

=======  =========  ==========================================
pin      direction  description
=======  =========  ==========================================
D        input      data, through the Schmitt core (gates only)
CLK      input      clock, captures on the rising edge
RESET_B  input      asynchronous reset, active low
Q        output     stored value
Q_N      output     inverted stored value
=======  =========  ==========================================

D sees V_TH and V_TL of the core, the same as tc_schinv_1. The thresholds
report of tc_schinv_1 gives them over the corners and mismatch.

Circuit
-------

The schematic is ``cells/tc_schdfrbp_1/tc_schdfrbp_1.spice`` (42 devices,
all sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um).

======================  ================================================  ==============================
stage                   function                                          widths, um (NMOS / PMOS)
======================  ================================================  ==============================
Schmitt core            n3 = Schmitt(!D)                                  as in tc_schinv_1
inverter                n4 = !n3                                          0.74 / 1.12
input NAND              db = NAND(n4, RESET_B)                            0.42 / 0.42
clock inverters         clkn = !CLK, clkp = !clkn                         0.52 / 0.78
master                  transmission gate db to m1 while CLK is low,
                        m2 = !m1, keeper NAND(m2, RESET_B) to m1 while
                        CLK is high                                       0.36 to 0.52 / 0.36 to 0.78
slave                   transmission gate m2 to s1 while CLK is high,
                        s2 = NAND(s1, RESET_B), keeper s2 to s1 while
                        CLK is low                                        0.36 and 0.42
outputs                 Q_N = !s1, q1 = !s1, Q = !q1                      0.74 / 1.12
======================  ================================================  ==============================

RESET_B gates the master input in a NAND, the first form that the
architecture allows. A core that drove the master directly would leave n3
fighting the master's reset pull-up while RESET_B is low and D high. The bench
``static`` catches that case: ``tests/test_benches.py`` runs it on such a
flip-flop (``tests/cases/static_fight_dfrbp.spice``) and reads 81.9 uA in that
state at tt (``pytest -s tests/test_benches.py -k fight`` at commit 08a9812). The NAND keeps n3 out of the master, and n3 drives one inverter
sized as the first inverter of tc_schinv_1, so the core carries the same load
in both cells.

Floorplan
---------

The core and the input stage sit at the left, as in tc_schinv_1: the core in
the lower half and the n4 inverter and input NAND above it. Master and slave
lie side by side in the upper half. In each, the transmission gate and the
keeper's clocked devices share two GatPoly lines, clkn and clkp, and the latch
node (m1 or s1) lies on a 1 um wide diffusion between them, its PMOS and NMOS
contacts joined by a GatPoly link under the channel's tracks. The clock,
reset and s1 lines run down into the lower half, which holds the clock
inverters and the q1, Q_N and Q inverters. Signals cross between the halves
only in GatPoly, through gaps in the VDD tap strip.

The signal wiring is found by ``thresh/cells/router.py``. The developers'
guide describes how the floorplan and the router depend on each other.

The area is 2.14 times that of sg13g2_dfrbp_1 (52.6176 um2), well over the
specification's goal of 1.35, which needs 19 sites. The row in
``signoff/pending`` says what would close it.

Sign-off figures
----------------

These figures come from ``bash .ci/run`` on a clean clone of commit d1a97d8,
read from its ``build/signoff/thresh/spec/values.csv`` and ``report.json``.
The bench ``hysteresis`` measures tc_schinv_1 and tc_schdfrbp_1 together, so
the window rows hold the worse of the two cells at each corner point, and each
mismatch sample enters with its worse cell. The bench ``static`` holds tc_schinv_1 in
2 slots and the flip-flop in 14, which visit its 12 static states.

==================  ========================================  ===========  ========================
row                 figure                                    limit        point
==================  ========================================  ===========  ========================
vth_max             64.53 % of VDD                            at most 65   sf, -40 C, 1.08 V
vtl_min             35.48 % of VDD                            at least 35  fs, -40 C, 1.08 V
hyst_min            15.39 % of VDD                            at least 15  ff, 125 C, 1.32 V
hyst_3sigma         19.75 % of VDD (mean 21.19, sigma 0.48)   at least 15  tt, 100 samples
static_current      1.52 nA, the highest of 16 slots          at most 5    tt
single_capture      1 edge on every ramp                      exactly 1    all five corners
==================  ========================================  ===========  ========================

The extracted cell carries 22.81 fF of wiring capacitance. It passes drc, lvs,
pex, lef, abutment and original, and the fault ``cut_mn0`` is caught.

Timing and power
----------------

The Liberty files give the cell's delay, slew and power tables at tt and ss,
as the characterisation report describes. Its clear arcs are timed with CLK
high and D low, the slowest of the four side states at both corners, as
``python -m thresh.characterize`` printed in the clean-clone CI run of
2b59520. The constraints below are the first entries of the Liberty files
that the characteriser wrote for this release (the trial that
``doc/characterisation.rst`` gives), as committed, with both pins'
transitions at 18.6 ps, as the characterisation report defines them (1 %
push-out, 1 fF load). Each lies within the searches' 20 ps bracket of the
value of the release before.

=====================  ===========  =======  =======
constraint             edge         tt (ps)  ss (ps)
=====================  ===========  =======  =======
setup of D             D rising     259.4    433.5
setup of D             D falling    259.4    429.9
hold of D              D rising     -31.8    -38.8
hold of D              D falling    -80.2    -112.4
recovery of RESET_B    rising       198.8    355.3
removal of RESET_B     rising       -101.1   -199.5
CLK high pulse         \-           201.9    323.8
CLK low pulse          \-           204.9    339.7
RESET_B low pulse      \-           141.3    217.2
=====================  ===========  =======  =======

With the slowest 2.5074 ns transition on D, its setup grows by 780 to 840 ps
at tt and its hold falls by as much.

The table below sets the typical Liberty beside the kit's Liberty of
sg13g2_dfrbp_1 at the same corner, as printed by
``python -m thresh.study.kit_compare lib/tc_sg13g2_typ_1p20V_25C.lib`` on the
Liberty of commit 075c2e2. The delays are the first table entries, at 18.6 ps
input transition and 1 fF load, and the ratio is ours over the kit's.

======================  ====  =============  ==============  =====
figure                  unit  tc_schdfrbp_1  sg13g2_dfrbp_1  ratio
======================  ====  =============  ==============  =====
CLK to Q rise           ps    254.65         189.86          1.341
CLK to Q fall           ps    221.4          172.33          1.285
capacitance of CLK      fF    2.9248         2.7963          1.046
capacitance of D        fF    9.9818         1.5495          6.442
capacitance of RESET_B  fF    7.0233         5.133           1.368
mean leakage            pW    628.08         567.01          1.108
area                    um2   112.49         52.618          2.138
======================  ====  =============  ==============  =====

The kit's values come from its own characterisation, not from the same bench,
so the CLK to Q ratios carry the difference of the two methods as well as that
of the circuits. The comparison study will run both cells through the
characteriser. D carries the core's 5.4 um of gate, which puts its
capacitance at 6.4 times the kit's.
