Characterisation
================

The library's timing and power views are two whole Liberty libraries, one for
each corner of the specification that names a Liberty file.

======================================  =======  ======  ========  ===========
file                                    process  VDD     temp.     section
======================================  =======  ======  ========  ===========
``lib/tc_sg13g2_typ_1p20V_25C.lib``     tt       1.20 V  25 C      mos_tt
``lib/tc_sg13g2_slow_1p08V_125C.lib``   ss       1.08 V  125 C     mos_ss
======================================  =======  ======  ========  ===========

Each holds every cell of ``thresh/library.py`` with its area from the LEF, the
capacitance of every input, the leakage of every static state, and the delay,
slew and internal power tables of every arc, and for a flip-flop its setup,
hold, recovery, removal and minimum pulse widths. The scan flip-flop carries a
``test_cell`` group, so that OpenROAD's DFT commands take it as the scan
version of tc_schdfrbp_1. The Verilog models in ``verilog/`` are written from
the typical file, with a timing check for each constraint.

You rebuild both files with ``make lib``, which runs
``python -m thresh.characterize`` into ``build/lib/``. It prints a line as each
task ends, with the tasks done of the total and the runs and CPU seconds so far
for that cell and corner, so you can follow a run of several minutes. ``make
update-views`` copies the files over ``lib/`` and writes the Verilog from the
new typical file.

Method
------

Every run simulates the netlist that ``signoff extract`` writes into
``build/extracted/``, with the kit's models from ``cornerMOSlv.lib``, so the
characteriser and signoff's arcs check see the same parasitics. Each run is one
ngspice transient in its own folder under ``build/characterize/``, and the runs
share a pool of one worker for each core that the process may use, one
ngspice process and one thread a worker.

==========================  ==================================================
convention                  value
==========================  ==================================================
delay                       input at 50 % of VDD to output at 50 %
slew                        20 to 80 %, with ``slew_derate_from_library : 1``
input                       straight ramp from rail to rail whose 20 to 80 %
                            time is the index value
time step                   at most 10 ps, gear integration, ``trtol=0.5``,
                            ``chgtol=1e-16``
input transition index      0.0186, 0.0966, 0.3294, 1.263 and 2.5074 ns
load index                  0.001, 0.0234, 0.039, 0.0648 and 0.3 pF, on every
                            output at once
constraint transitions      0.0186 and 2.5074 ns on both pins
==========================  ==================================================

The delay, slew and energy tables hold 5 x 5 of the kit's 7 x 7 index points
over the same range, because the CPU budget below cannot pay for 49 delay runs
of a flip-flop at each corner. ``python -m thresh.characterize.grid`` chose the
points from the 36 grids that keep both ends of each index, 0.0966 ns and
0.0234 pF (the point whose entries the Verilog models take), by the worst
error of bilinear interpolation against the 7 x 7 tables of the libraries of
commit 1dde075. Between the chosen points those tables were off by 18.3 ps
(4.1 %) at worst against their allowance of 0.5 ps or 1 %, on the preset arc
of tc_schsdfrbp_1 at 0.6408 ns and 1 fF, and by 21.7 ps (1.9 %) at most in
ps. Loads made no difference to that score, so the first of the six equal
grids was taken. The Liberty header states the same error.

The truncation error is held tighter than ngspice's defaults (``trtol=7``,
``chgtol=1e-14``), because at those defaults a 10 ps step reads the fastest
edges slow. The table below comes from ``ngspice -b`` on the deck that
``make lib`` wrote for tc_schinv_1 at tt, 18.6 ps and 1 fF, with only its
``.option`` line or maximum step changed, at commit 47f3f1f.

=======================================  =========  ===========  ===========
options                                  max. step  Y fall slew  Y rise slew
=======================================  =========  ===========  ===========
``method=gear``                          10 ps      16.68 ps     19.26 ps
``method=gear trtol=0.15``               10 ps      14.48 ps     16.60 ps
``method=gear trtol=0.15 chgtol=1e-16``  10 ps      13.68 ps     15.59 ps
``method=gear trtol=0.15 chgtol=1e-16``  0.5 ps     13.64 ps     15.52 ps
=======================================  =========  ===========  ===========

``trtol=0.5`` takes about a fifth fewer time points than ``trtol=0.15``.
``python -m thresh.characterize.solver`` runs the same delay points with both
and fails where a delay or slew moves by more than 0.5 ps or 1 %.
``tests/test_solver.py`` runs it on the four corners and the middle of the
grid of tc_schinv_1 and tc_schdfrbp_1 at tt and ss. With ``--points grid``
on every point it gave the table below at commit cc28af3. ``trtol=1`` moved
13 of the same 800 figures by more than that, up to 0.62 ps on a Q slew of
31 ps, in the same run at the working state before the commit.

=============  ======  =======  =================  ============  =================
cell           corner  figures  worst change (ps)  of allowance  where
=============  ======  =======  =================  ============  =================
tc_schinv_1    tt      100      +0.16              0.32          A rise, Y slew
tc_schdfrbp_1  tt      300      +0.35              0.70          clock 1, Q_N slew
tc_schinv_1    ss      100      +0.26              0.51          A rise, Y slew
tc_schdfrbp_1  ss      300      +0.44              0.78          clock 0, Q_N slew
=============  ======  =======  =================  ============  =================

The switch inverter of the unit tests, whose delay follows from its resistor
and capacitor by hand, reads its fall delay 2.1 % short of the hand value at
``trtol=0.5``, against 2 % that the test allows, because the switch turns on
abruptly. The hand check therefore runs at ``trtol=0.15``, and the case at
``trtol=0.5`` stays in the test as a listed miss.

Delay runs
----------

Each grid point is one transient. For tc_schinv_1 the input rises and then
falls. A flip-flop is held in reset with the clock low and then run through the
events below, and only the marked ramps take the index slew. The other inputs
move in 50 ps ramps.

====  ================================================  =================================
step  inputs                                            measured
====  ================================================  =================================
1     RESET_B rises                                     no
2     CLK rises with the data giving 1                  CLK to Q rise and Q_N fall
3     data and CLK set to the clear's side state        no
4     RESET_B falls                                     RESET_B to Q fall and Q_N rise
5     RESET_B rises, CLK falls, data giving 1           no
6     CLK rises                                         no (loads a 1 again)
7     CLK falls with the data giving 0                  no
8     CLK rises                                         CLK to Q fall and Q_N rise
====  ================================================  =================================

After each quick step the run waits the cell's slowest setup or recovery at a
18.6 ps constrained edge, from its own searches at that corner, plus 0.3 ns,
which push-out has long decayed by. After a measured ramp, or a clock edge that
moves the outputs, it waits for the outputs that the two runs before it in the
same row imply: the later of the latest output's half swing and the ramp's end,
plus 2.3 of that output's 20 to 80 % slews (an RC tail from half swing to 2 %
of its rail), times 1.25, plus 0.1 ns. The tail counts from the ramp's end
because a slow input keeps two devices partly on until it reaches its rail.
Each row runs its loads from the lightest up, and extrapolates each output's
delay and slew on the line through the two runs before. The first load waits
1.6 ns plus 30 ns for each pF of load, which the slowest outputs at ss need,
and the second grows the first run's slews by 8 ns for each pF. An output that
is more than 2 % of VDD from its rail at the start or end of a window fails
the run, which is then repeated with every wait doubled, up to four times the
first.

Side states
-----------

A RESET_B arc is timed in the levels of CLK and the data pins in which it is
slowest, and that state is the arc's ``when``. Each cell and corner first gets
one run that clears the flip-flop in every such state at 0.174 ns and 39 fF
(4 states for tc_schdfrbp_1, 16 for tc_schsdfrbp_1), and each output takes the
first state in counting order whose delay lies within 0.5 ps of its greatest.
The data levels behind the closed master move the clear delay of
tc_schsdfrbp_1 by less than 0.1 ps, so the strict greatest picked the solver's
noise: SCE high at ss and low at tt. The scan flip-flop also gets one run that
loads each value through every data state (for a 1, D high with SCE low, or SCD
high with SCE high), and its clock arcs are timed in the state where Q is
slowest. The characteriser prints the chosen states.

Constraints
-----------

A constraint is the least value at which the cell stores the right value with
every output at half swing within 1 % of its undisturbed delay, and with no
output moving back, or off a rail that it should hold, by more than 10 % of
VDD. The undisturbed delay comes from a reference cycle of the same transient
in which the constrained pin moves long before the clock or clear. The Liberty
header states the same criterion. The tables are 2 x 2, with the constrained
and related pin's transitions at 0.0186 and 2.5074 ns, the ends of the delay
tables' range, so that OpenSTA never extrapolates a constraint. The pulse
widths are 1-D over the pin's own transition. Every output carries a load of
1 fF.

=================  ==========  ============  =====================================
group              pin         related pin   checks
=================  ==========  ============  =====================================
setup_rising       D, SCD,     CLK           the pin moves before CLK rises, and
                   SCE                       CLK loads the new level
hold_rising        D, SCD,     CLK           the pin moves after CLK rises, and
                   SCE                       CLK loads the old level
recovery_rising    RESET_B     CLK           RESET_B rises before CLK, which
                                             loads a 1
removal_rising     RESET_B     CLK           RESET_B rises after CLK, and Q stays
                                             0
min_pulse_width    CLK         CLK           a high pulse (rise_constraint) or a
                                             low pulse (fall_constraint) loads
                                             each value
min_pulse_width    RESET_B     RESET_B       a low pulse clears a 1, with CLK
                                             low and high
=================  ==========  ============  =====================================

A data pin's setup and hold are timed in levels of the other data pins in
which its edge changes what the clock loads. For SCE that is D unlike SCD, and
the table takes the greater value of the two levels that the cell may store.
Recovery and removal are timed in every state of the data pins that loads a
1, and each table takes the greatest. For tc_schsdfrbp_1 these are four
states: D high with SCE low, and SCD high with SCE high, each with the
unselected data pin low and high.
A pulse narrower than its ramps keeps both ramps' slopes and peaks short of the
far rail.

Every check of one pin, or of the clear, or of the pulses, is searched in the
same transients, each check in a cycle of its own that first loads the state it
needs with quick ramps. Each quick step waits the cell's mean clear delay from
its probe, within 0.3 to 0.6 ns (0.40 ns for tc_schdfrbp_1 at tt, 0.6 ns at
ss), and a cycle watches its outputs 1.5 times their undisturbed delay past
the timing edge. A margin is the logarithm of the ratio of the limit to the
push-out or glitch, clipped at 5, so that it is nearly a straight line of the
candidate near the boundary. An output that ends off the rail that it should
hold takes the clipped margin, because it has flipped.

The first transient at a grid point tries a ladder of three candidates about
the start, or a pair about a predicted start. Until the boundary is bracketed,
the next transient tries a pair about the root of the line through the two
unclipped margins nearest it, or fans further out where they are clipped or
differ by less than 0.2. In a bracket, the root of the line through its ends
is tried alone where either side of it is then at most 20 ps wide, and with a
point 10 ps to either side of it otherwise. A bracket with no such line is cut
evenly, with as few cuts as can close it within three more transients. The
last transient cuts a bracket evenly, with up to five candidates. A search
stops once its bracket is 20 ps wide, and after 6 transients at most, and
gives the bracket's passing end. A check stops early, and gives its least
passing value, once another check of the same Liberty table fails above that
value, because the table takes the greater. A pass that lies less than 20 ps
below a failing candidate is taken as noise at the boundary. A search that ends
without a bracket, or with one wider than 20 ps, or with a pass further below a
failure, stops the run. signoff's arcs items for this library simulate the cell
5 % above each value (at least 8 ps) and 30 % below it (at least 26.6 ps), as
their texts print, so a value up to 20 ps above the boundary meets both. Each
task's folder keeps ``search.txt``, every candidate and its margin.

=====================================  ==============================================
grid point                             start
=====================================  ==============================================
first, at tt                           a share of the mean clear delay of the clear
                                       probe (0.65 for setup, -0.15 for hold, 0.5 for
                                       recovery, -0.3 for removal, 0.5 for a clock
                                       pulse, 0.35 for a clear pulse), with a step
                                       of 0.15 of that delay
next to one searched point, at tt      that point's value moved by 0.2 (constrained
                                       pin) and -0.06 (clock) times the change in
                                       ramp time, with a step of 0.05 ns plus 0.02
                                       times that change
any but the last, at ss                the tt value at the same point times the
                                       ratio of the two corners' mean clear delays,
                                       with a pair a quarter of that scaling to
                                       either side, and at least 10 ps
last of a 2 x 2 table                  the fourth corner of the other three, with a
                                       pair 5 % of their changes to either side, and
                                       at least 10 ps
=====================================  ==============================================

Power, capacitance and leakage
------------------------------

Internal power is the energy drawn from VDD over a measured window, less the
cell's static power over the window and less VDD times the charge put on each
output load. The static power is the mean of the leakage states below, from
operating points. Until this release it was read from the supply over the
0.1 ns before each event, where the step before the event is still settling:
0.5 ns after a quick step of tc_schdfrbp_1 at ss the supply still drew 2 uW,
against 0.6 nW of leakage, which over a 7 ns window took 15 fJ off an energy
of 20 fJ. An event belongs to every output that it moves, so the energy of a
rising clock edge appears as the rise power of Q and as the fall power of Q_N,
as in the kit's Liberty.

The capacitance of a pin is the charge that its source moves over a 0.0966 ns
ramp and 1 ns after it, divided by VDD, with the flip-flop holding 0 and every
other input at its inactive level. ``capacitance`` is the mean of the rise and
fall values.

Leakage is the power that VDD and the inputs give in a DC operating point. A
transient first brings the cell into each state, with every input level and,
where reset is released, each stored value (2 states for tc_schinv_1, 12 for
tc_schdfrbp_1, 48 for tc_schsdfrbp_1). Operating points of up to 12 states
each then solve them, each from the node voltages at the end of its slot, so
every latch stays on its side, and a state whose operating point holds an
output off its level stops the run. The transient keeps ngspice's own
``trtol``, because only its node voltages are used. With ngspice's own
``chgtol`` too, the operating point of one state of tc_schsdfrbp_1 fell into
the other latch state, so it keeps ``chgtol=1e-15``. The mean of the states is
``cell_leakage_power``.

Runs and agreement
------------------

``make lib`` keeps what the characteriser prints in
``build/lib/characterize.log``, and ``python -m thresh.characterize.benchmark``
turns it into ``build/lib/benchmark.rst``. It sets each cell and corner against
its CPU cap (15 s for a cell of one input, 100 for a flip-flop like
tc_schdfrbp_1 and 200 for one with a second data or control pin), each
corner's transients against the 2,500 of design review R2, and projects the
eight cells of the first release and all ten from the measured cell of each
class. The tables below are those of ``bash .ci/run`` on a clean clone of
commit 537e503, limited to 2 cores with ``taskset -c 0,1``.

==============  ======  ==========  ============  =====  =========  =======
cell            corner  transients  simulated ns  CPU s  cap CPU s  verdict
==============  ======  ==========  ============  =====  =========  =======
tc_schinv_1     tt      28          162.0         8.4    15         inside
tc_schdfrbp_1   tt      68          1566.7        217.9  100        over
tc_schsdfrbp_1  tt      103         4355.9        650.6  200        over
tc_schinv_1     ss      28          195.1         8.9    15         inside
tc_schdfrbp_1   ss      65          1604.9        189.3  100        over
tc_schsdfrbp_1  ss      96          4050.3        535.2  200        over
all cells       tt      199         6084.6        876.9  315        over
all cells       ss      189         5850.3        733.4  315        over
==============  ======  ==========  ============  =====  =========  =======

==============  ======  ===================  ==========  ============  =====  =============
cell            corner  kind                 transients  simulated ns  CPU s  CPU ms per ns
==============  ======  ===================  ==========  ============  =====  =============
tc_schinv_1     tt      capacitance          1           2.5           0.3    120.0
tc_schinv_1     tt      delay                25          152.2         7.8    51.2
tc_schinv_1     tt      leakage              2           7.2           0.4    55.6
tc_schdfrbp_1   tt      capacitance          1           8.2           1.2    146.3
tc_schdfrbp_1   tt      clear-probe          1           30.9          3.8    123.0
tc_schdfrbp_1   tt      constraint-clear     16          266.0         35.4   133.1
tc_schdfrbp_1   tt      constraint-data-D    14          493.4         74.6   151.2
tc_schdfrbp_1   tt      constraint-pulse     9           344.1         50.5   146.8
tc_schdfrbp_1   tt      delay                25          352.6         49.5   140.4
tc_schdfrbp_1   tt      leakage              2           71.5          2.9    40.6
tc_schsdfrbp_1  tt      capacitance          1           12.9          1.8    139.5
tc_schsdfrbp_1  tt      clear-probe          1           128.7         18.0   139.9
tc_schsdfrbp_1  tt      clock-probe          1           29.9          4.4    147.2
tc_schsdfrbp_1  tt      constraint-clear     15          1001.3        141.1  140.9
tc_schsdfrbp_1  tt      constraint-data-D    14          489.2         86.6   177.0
tc_schsdfrbp_1  tt      constraint-data-SCD  16          620.3         96.8   156.1
tc_schsdfrbp_1  tt      constraint-data-SCE  16          1084.0        178.8  164.9
tc_schsdfrbp_1  tt      constraint-pulse     9           330.5         54.9   166.1
tc_schsdfrbp_1  tt      delay                25          361.6         55.4   153.2
tc_schsdfrbp_1  tt      leakage              5           297.5         12.8   43.0
tc_schinv_1     ss      capacitance          1           2.5           0.3    120.0
tc_schinv_1     ss      delay                25          185.3         8.3    44.8
tc_schinv_1     ss      leakage              2           7.2           0.4    55.6
tc_schdfrbp_1   ss      capacitance          1           8.2           1.1    134.1
tc_schdfrbp_1   ss      clear-probe          1           30.9          3.7    119.7
tc_schdfrbp_1   ss      constraint-clear     15          244.1         29.8   122.1
tc_schdfrbp_1   ss      constraint-data-D    14          542.2         67.4   124.3
tc_schdfrbp_1   ss      constraint-pulse     7           263.9         33.8   128.1
tc_schdfrbp_1   ss      delay                25          444.1         50.7   114.2
tc_schdfrbp_1   ss      leakage              2           71.5          2.9    40.6
tc_schsdfrbp_1  ss      capacitance          1           12.9          1.8    139.5
tc_schsdfrbp_1  ss      clear-probe          1           128.7         16.9   131.3
tc_schsdfrbp_1  ss      clock-probe          1           29.9          4.1    137.1
tc_schsdfrbp_1  ss      constraint-clear     15          921.1         118.9  129.1
tc_schsdfrbp_1  ss      constraint-data-D    14          560.9         84.6   150.8
tc_schsdfrbp_1  ss      constraint-data-SCD  14          528.2         75.5   142.9
tc_schsdfrbp_1  ss      constraint-data-SCE  13          840.1         122.2  145.5
tc_schsdfrbp_1  ss      constraint-pulse     7           269.4         39.3   145.9
tc_schsdfrbp_1  ss      delay                25          461.6         59.4   128.7
tc_schsdfrbp_1  ss      leakage              5           297.5         12.5   42.0
==============  ======  ===================  ==========  ============  =====  =============

The projection gives each cell of a class the figure of the measured cell
of that class at each corner.

=============  ====================  =====  ========  ========  =================  ==============  ==========  =======
cells          class                 count  tt CPU s  ss CPU s  all corners CPU s  min on 2 cores  caps CPU s  verdict
=============  ====================  =====  ========  ========  =================  ==============  ==========  =======
first release  one-input             3      25.2      26.7      51.9               0.4             90          inside
first release  flip-flop             2      435.8     378.6     814.4              6.8             400         over
first release  second-pin flip-flop  3      1951.8    1605.6    3557.4             29.6            1200        over
first release  all classes           8      2412.8    2010.9    4423.7             36.9            1690        over
design         one-input             3      25.2      26.7      51.9               0.4             90          inside
design         flip-flop             3      653.7     567.9     1221.6             10.2            600         over
design         second-pin flip-flop  4      2602.4    2140.8    4743.2             39.5            1600        over
design         all classes           10     3281.3    2735.4    6016.7             50.1            2290        over
=============  ====================  =====  ========  ========  =================  ==============  ==========  =======

The 388 transients took 1,610 CPU seconds and 815 s (13.6 minutes) of wall
time, against 2,805 CPU seconds and 1,432 s for 573 transients in the same
kind of run of 1dde075, and the files that the run wrote equal the committed
ones to the byte. Only tc_schinv_1 is inside its cap, and the eight cells
project to 4,424 CPU s, 37 minutes on 2 cores, against 1,690 for the caps
and 1,800 for the stage, which ``signoff/pending`` lists. tc_schdfrbp_1 ran
the same transients and simulated time as in the run of cc28af3 (196.7 and
196.2 CPU s), so its CPU seconds differ by up to 11 % between these two
clean-clone runs on 2 cores.

Where the time goes is the same at both corners. A constraint check takes 5 to
6 cycles at each grid point, and a cycle 4 to 8 ns, because the ramps at
2.5074 ns take 4.2 ns each, and the constraint searches take 69 to 74 % of
tc_schdfrbp_1's CPU seconds and 82 to 86 % of tc_schsdfrbp_1's. The scan
cell's eight SCE checks and its eight recovery and removal checks cost more
than its D or SCD searches.
The delay runs of a flip-flop took 50 to 59 CPU s a corner, against about 120
at 1dde075, from the 5 x 5 grid and the sized waits. In a run of 1dde075 on
this machine the leakage runs of the scan cell took 34 CPU s at tt, and in
this run 13.

``python -m thresh.characterize.agreement`` compared the libraries of commit
cc28af3, which its clean-clone run wrote again to the byte, with those of
1dde075 at the index points that both hold, with
``git show 1dde075:lib/NAME.lib`` as the committed file. The libraries of
this release differ from those of cc28af3 only in the recovery and removal of
tc_schsdfrbp_1.

===============  ======================  ======================  ==================
quantity         tt: largest difference  ss: largest difference  limit
===============  ======================  ======================  ==================
delay            0.73 ps (0.20 %)        0.76 ps (0.18 %)        0.5 ps or 1 %
slew             0.37 ps (0.70 %)        0.46 ps (0.82 %)        0.5 ps or 1 %
capacitance      0.12 %                  0.09 %                  1 %
leakage          0.002 %                 0.003 %                 1 %
constraint       17.9 ps                 19.2 ps                 20 ps
internal energy  6.5 fJ (24 %)           14 fJ (130 %)           1 %
===============  ======================  ======================  ==================

Every delay, slew, capacitance, leakage and constraint that both files hold is
within its limit. The constraints were compared at 0.0186 ns only, because the
other index moved from 1.263 to 2.5074 ns. The energies are not: 218 of 350 at
tt and 191 of 300 at ss differ by more than 1 %, by the change in the leakage
that is taken off them. A second simulation of the same points with the waits
of 1dde075 and the static power taken off gave 28.0 fJ for the rise power of
Q of tc_schdfrbp_1 at tt, 18.6 ps and 300 fF, where this release has 27.98
and 1dde075 had 28.85, and 24.3 fJ for the fall power of Q of tc_schsdfrbp_1 at
ss, 2.5074 ns and 300 fF, where this release has 24.76 and 1dde075 had 10.78.
The clear arcs of tc_schsdfrbp_1 at ss are now timed in the state of tt
(CLK&!D&!SCD&!SCE instead of SCE high), so their four groups lie in one file
each, as the side-state rule above gives.
