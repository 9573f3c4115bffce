tc_schsdfrbp_1
==============

tc_schsdfrbp_1 is tc_schdfrbp_1 with a scan input. While SCE is high, the
rising clock edge captures SCD, and while SCE is low it captures D through the
library's Schmitt core. Its pins and function are those of sg13g2_sdfrbp_1.
It is 35 sites wide and double height (16.80 by 7.56 um) and sits on
``tc_DoubleSite``.

Function
--------

=======  ======  ===  ===  ===  =====  =====
RESET_B  CLK     SCE  D    SCD  Q      Q_N
=======  ======  ===  ===  ===  =====  =====
0        any     any  any  any  0      1
1        rising  0    0    any  0      1
1        rising  0    1    any  1      0
1        rising  1    any  0    0      1
1        rising  1    any  1    1      0
1        other   any  any  any  holds  holds
=======  ======  ===  ===  ===  =====  =====

=======  =========  ====================================================
pin      direction  description
=======  =========  ====================================================
D        input      data, through the Schmitt core (gates only)
SCD      input      scan data, captured while SCE is high (gates only)
SCE      input      scan enable, active high (gates only)
CLK      input      clock, captures on the rising edge
RESET_B  input      asynchronous reset, active low
Q        output     stored value
Q_N      output     inverted stored value
=======  =========  ====================================================

Only D passes the Schmitt core. SCD and SCE drive plain CMOS gates, so a scan
chain sees ordinary thresholds on them.

Circuit
-------

The schematic is ``cells/tc_schsdfrbp_1/tc_schsdfrbp_1.spice`` (50 devices,
all sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um). It is the schematic of
tc_schdfrbp_1 with the input NAND replaced by a scan gate and an SCE
inverter. The core, the n4 inverter, the clock inverters, both latches and the
outputs are device for device those of tc_schdfrbp_1.

=======================  ========================================  ========================
stage                    function                                  widths, um (NMOS / PMOS)
=======================  ========================================  ========================
Schmitt core             n3 = Schmitt(!D)                          as in tc_schinv_1
inverter                 n4 = !n3                                  0.74 / 1.12
SCE inverter             sce_n = !SCE                              0.42 / 0.42
scan gate                db = !(RESET_B & (SCE ? SCD : n4))        0.42 / 0.42
clocks, latches, output  as in tc_schdfrbp_1                       as in tc_schdfrbp_1
=======================  ========================================  ========================

The scan gate takes the place of the NAND of n4 and RESET_B, so RESET_B low
still forces db high and never leaves n3 fighting the master. In its pull-down
stack RESET_B is at the top, next to db, with the branch of sce_n and n4 and
the branch of SCD and SCE in parallel below it. The NMOS diffusion then ends in
db, which it shares with the master. The pull-up is the RESET_B device in
parallel with the n4 and sce_n pair in series with the SCE and SCD pair.

Floorplan
---------

The latches, the clock inverters and the outputs are those of tc_schdfrbp_1,
moved right by 4 sites (1.92 um). The core sits at the left with the n4
inverter above it. The scan gate lies on the left ends of the master's
diffusions. Its PMOS shares the master's VDD column and its NMOS shares the
master's db column:

==========  =========================================================
diffusion   columns, left to right
==========  =========================================================
PMOS        db, n4, p1, SCE, VDD, SCD, p1, sce_n, db, RESET_B, VDD
NMOS        n6, sce_n, n5, n4, VSS, SCE, n7, SCD, n6, RESET_B, db
==========  =========================================================

The SCE, SCD and RESET_B gates and the PMOS sce_n gate are GatPoly lines that
run down through gaps in the VDD tap into the lower half. There the SCE inverter
sits under their feet beside the core, with the SCE, SCD, RESET_B and CLK
pins. In the upper channel only n4, the NMOS sce_n gate and the scan gate's
own nodes p1, db and n6 are wired. Signals cross between the halves only in
GatPoly.

The signal wiring is found by ``thresh/cells/router.py``, as in tc_schdfrbp_1.

Size
----

``python -m thresh.cells --out build/gds tc_schsdfrbp_1`` prints
``16.80 x 7.56 um (35 sites)``, and the sign-off run below gives
``tc_schsdfrbp_1.area_um2=127.01``. That is 1.842 times the 68.9472 um2 of
sg13g2_sdfrbp_1, against the specification's goal ``sdfrbp_area_ratio`` of at
most 1.35, which needs 25 sites or fewer (25 sites give 1.316, 26 give 1.368).
The scan gate and the SCE inverter make the cell 4 sites wider than
tc_schdfrbp_1, which misses its own goal ``dfrbp_area_ratio`` at 31 sites.

Sign-off
--------

``signoff run signoff/thresh.toml --only drc,lvs,pex,lef,abutment,original -v``
at commit bb00a21 passes every item for the cell: no DRC violation, 50 devices
and 9 ports matched, 25.81 fF of wiring capacitance, its LEF and its
abutment.

The cell is in the three benches. ``hysteresis`` probes its node n3 with SCE
low, ``static`` holds it in 22 slots (its 14 states with SCE low and SCD = !D,
then 8 with SCE high) and ``noisy_edge`` counts its output Q with SCE and SCD
low. In ``bash .ci/run`` on a clean clone of commit 99fd9b0 (2 cores), read
from the logs of each bench point under ``build/signoff/thresh/spec/``, it
gave:

======================  ==============  ====================
figure                  value           point
======================  ==============  ====================
V_TH, greatest          64.46 % of VDD  sf, -40 C, 1.08 V
V_TL, least             35.48 % of VDD  fs, -40 C, 1.08 V
hysteresis, least       15.52 % of VDD  ff, 125 C, 1.32 V
static current, most    2.28 nA         tt, over 22 slots
edges on a noisy ramp   1 and 1         rising and falling, all five corners
======================  ==============  ====================

The whole run ``signoff run signoff/thresh.toml -j 4`` at commit 4b56107 ends
in SIGNOFF OPEN, with every failure on the pending list. Its check logic
simulates the extracted cell at the corners ff, sf and fs, and Q and Q_N agree
with ``verilog/tc_schsdfrbp_1.v`` in all 225 steps at each. The goal
``sdfrbp_area_ratio`` reads 1.8421.

The fault ``swap_d_sce`` writes the D label on the SCE pin and the SCE label
on the D pin, and makes the same exchange in the schematic and the LEF. On a
copy of commit 1b1d15a with the patch applied and ``make gds`` run,
``signoff run signoff/thresh.toml --only lvs,lef -v`` still matched 50 devices
and 9 ports and passed the LEF. In
``signoff run signoff/thresh.toml --only faults -j 2 -v`` at commit c3ffbe9,
the patched copy failed all 14 logic items of the cell (Q and Q_N at tt and ss
against the Liberty and the Verilog model, and at ff, sf and fs against the
Verilog model) while the other cells' 22 items passed. At tt, Q stays at 0 V
after a clock edge that loads D = 1 with SCE low.

Timing and power
----------------

The Liberty files give the cell's delay, slew and power tables at tt and ss,
as the characterisation report describes, and in ``bash .ci/run`` on a clean
clone of commit 2b59520 signoff passed logic at tt and ss (200 steps each) and
every arcs item of the cell. Its clock arcs are timed in the data state in
which Q is slowest, taking the first state in counting order among those
within 0.5 ps of it: in the characteriser's run for this release a 1 is loaded
through SCD with SCE high at both corners, and a 0 with SCE low, with SCD low
at tt and high at ss. Its clear arcs are timed with CLK high and D, SCD and
SCE low at both corners.

The constraints below are the first entries of the Liberty files that the
characteriser wrote for this release (the run that the characterisation
report gives under Runs and agreement), as committed, with both pins'
transitions at 18.6 ps, as the characterisation report defines them. SCE's
are the greater of its two cases, storing a 0 or a 1 with D unlike SCD, and
RESET_B's the greatest of the four data states that load a 1.

=====================  ===========  =======  =======
constraint             edge         tt (ps)  ss (ps)
=====================  ===========  =======  =======
setup of D             D rising     347.7    602.2
setup of D             D falling    348.0    576.8
hold of D              D rising     -63.6    -107.7
hold of D              D falling    -90.8    -157.9
setup of SCD           SCD rising   297.3    492.7
setup of SCD           SCD falling  278.3    455.9
hold of SCD            SCD rising   2.6      14.0
hold of SCD            SCD falling  -5.9     -24.1
setup of SCE           SCE rising   380.2    612.1
setup of SCE           SCE falling  350.9    572.4
hold of SCE            SCE rising   27.1     51.6
hold of SCE            SCE falling  -10.6    -6.3
recovery of RESET_B    rising       284.3    493.1
removal of RESET_B     rising       -151.4   -263.1
CLK high pulse         \-           201.8    323.7
CLK low pulse          \-           257.9    415.4
RESET_B low pulse      \-           134.9    225.4
=====================  ===========  =======  =======

Setup of D is about 90 ps longer here at tt than in tc_schdfrbp_1, whose D path has
no scan gate.

The Liberty carries a ``test_cell`` group and marks D, SCD and SCE with their
``nextstate_type``, so that OpenROAD's ``scan_replace`` puts tc_schsdfrbp_1 in
place of tc_schdfrbp_1. ``tests/test_scan_cell.py`` shows this in OpenROAD on a
netlist of one flip-flop, and shows that without the ``test_cell`` group
OpenROAD finds no scan version and, with the kit's Liberty loaded too, takes
sg13g2_sdfrbp_1 instead.
