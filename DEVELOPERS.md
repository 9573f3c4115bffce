# Working on thresh-capture

The README describes the library and its two commands. This page is for you if
you change it.

## Where a cell lives

A cell needs five places, and a new one is not done until all of them agree:

| place | what to add |
| --- | --- |
| `cells/CELL/CELL.spice` | the schematic, written apart from the layout, with the kit's port order (outputs first, then inputs, VDD, VSS) |
| `thresh/cells/` | a generator registered in `GENERATORS`, reusing `core.schmitt_core` and the PCells in `thresh/pcells/` |
| `thresh/library.py` | the cell in `CELLS`, which the generators, the LEF writer, the characteriser and the tests follow, and its logic in `FUNCTIONS`, from which the characteriser writes the Liberty function and plans its runs |
| `thresh/views/lef.py` | the signal pins in `PIN_DIRECTIONS`, in the schematic's port order, because signoff's lvs compares that order with the LEF |
| `signoff/thresh.toml` | the cell in `library.cells`, and in a bench where it has a Schmitt input |

Then run `make` and `make update-views`, commit the LEF, the two Liberty files
and the Verilog model, and drop the cell's row from `signoff/pending`.

A cell with a Schmitt input also needs that pin in `SCHMITT_INPUTS` of
`thresh/block/unbuffered.py`, or the block's netlist check refuses it as a
load of a noisy port. The block flow takes the cell's timing from the
committed Liberty in `lib/`, so the cell must be in both corners' files before
capture16 can use it. The flow picks up every `lef/tc_sch*.lef` by itself, and
a new row cell must then appear in capture16, because signoff's check `routed`
requires the block to use every row cell.

## Sizing the Schmitt core

Every cell draws the core from `library.CORE` through `core.schmitt_core`. The
layout is drawn for the range below, in steps of 0.01 um, with Mn2 = Mn1 and
Mp2 = Mp1 drawn as two fingers each. Over this range tc_schinv_1 stays 8 sites,
and a new size changes only the core's transistors. Its wires, the upper half
and the pins stay where they are.

| device | width, um |
| --- | --- |
| Mn1, Mn2 | 1.0 to 1.4 |
| Mn0 | 0.45 to 0.75 |
| Mp1, Mp2 | 1.4 to 1.9 |
| Mp0 | 0.7 to 1.0 |

A size outside the range, or off the step, is refused with a `ValueError`. The
heights in `core.py` are set for this range, so a wider range means moving them
and running DRC and LVS again at its new corners.

Pick a new size with the sizing sweep, for example
`python -m thresh.study.sizing --wn 1.2,1.25 --wn0 0.54,0.55 --wp 1.5 --wp0 0.8`,
which prints each candidate's worst thresholds over the specification's corner
points and 100 mismatch samples (its run at commit 390aba3, which
`doc/core_sizing.rst` gives, took 8 minutes for 8 candidates with 4 workers).
It also prints the sites of every cell in `sizing.DRAWN` (tc_schinv_1,
tc_schdfrbp_1 and tc_schsdfrbp_1) and the flip-flop's ratio against the goal
`dfrbp_area_ratio`.
The ratio is reported only and never changes the pick or the exit status. When
a new cell's generator takes the core's sizes, add it to `sizing.DRAWN`.
`doc/core_sizing.rst` gives the run behind the present core.

When you change `library.CORE`, give every cell's schematic the same widths,
run `make update-views` and commit the LEF. The fault `cut_mn0` quotes the
schematic's core lines, so regenerate it in the same commit.

## Routed cells

The generator of tc_schinv_1 draws every wire at fixed coordinates. The one
of tc_schdfrbp_1, `thresh/cells/schdfrbp.py`, places its devices and GatPoly
lines at fixed coordinates and leaves the signal wiring to
`thresh/cells/router.py`. The router works on a 0.05 um grid in Metal1 and
GatPoly, with contacts between them, and keeps every rule it knows by
blocking grid nodes near other nets' shapes, Activ and the cell sides. Nets
negotiate shared nodes over rounds (it prints each round) and the generator
stops with a `RoutingError` when any node is still shared.

The floorplan decides whether the router succeeds, so read it before you move
a device:

| region | contents |
| --- | --- |
| upper half, over the core | the n4 inverter and the input NAND (db) |
| upper half, right | master and slave side by side, each latch node (m1, s1) on a wide diffusion between its clkn and clkp lines, joined by a fixed GatPoly link; then the slave NAND |
| lower half, right of the core | the clock inverters, the q1 and Q_N inverters and the Q inverter, with the clock, reset and s1 lines brought down from the upper half |

Two nets whose contacts alternate along one diffusion edge must cross, and a
crossing needs a GatPoly link with about 0.7 um between the gate lines on
either side. Where the router could not find the order of the tracks by
itself, the generator fixes it (db's branch along the top of the upper
channel and the db and m2 tracks across the master). A pin or a drain strip
that spans a channel blocks every net along it. To see a result, write the
GDS with `python -m thresh.cells --out DIR tc_schdfrbp_1` and open it in
KLayout.

The scan flip-flop's generator, `thresh/cells/schsdfrbp.py`, draws
tc_schdfrbp_1 through the class `FlipFlop` of `schdfrbp.py`. It replaces the
input stage and the master's diffusions and moves the latches, the clock
inverters and the outputs right by `SHIFT` (4 sites). A change to `FlipFlop`
must leave the GDS of tc_schdfrbp_1 unchanged, so compare it with the GDS of
the commit before by `klayout.db.LayoutDiff`.

| region | contents |
| --- | --- |
| upper half, over the core | the n4 inverter and the D pin |
| upper half, left of the master | the scan gate on the left ends of the master's diffusions, sharing the PMOS VDD column and the NMOS db column. Its SCE, SCD and RESET_B gates and the PMOS sce_n gate run down into the lower half as GatPoly lines. n4 has a line in the upper channel |
| lower half, right of the core | the SCE inverter under the feet of those lines, its NMOS on a GatPoly jog to keep Act.b from Mn0, and the SCE, SCD, RESET_B and CLK pins |

The upper channel over the scan gate is full with p1, db, n6 and sce_n. A
contact on a line there also blocks the tracks beside it, because its pad is
0.30 um tall, so the SCE, SCD and RESET_B lines are reached from the lower
half. With the SCE inverter over the core, SCE needed such a contact and the
cell did not route. The router takes the nearest terminal that it can reach,
because a GatPoly line through a diffusion is one terminal whose two ends no
path joins.

## LEF abstracts

`make lef` runs `python -m thresh.views.lef`, which reads each cell from
`build/gds/` and writes `build/lef/CELL.lef` and the site file
`tc_sites.lef`. A pin is the Metal1 piece under a label on a Metal1 pin
shape (8/2), with its direction from `PIN_DIRECTIONS`, and all other Metal1
goes into OBS. Coordinates are written in um with three decimals.

Every signal pin also carries the antenna figures that OpenROAD's antenna
check and repair read. The writer extracts the cell's nets with KLayout's
`LayoutToNetlist`, joining Metal1 through Cont to GatPoly and to Activ
outside GatPoly, and measures the net of each pin:

| statement | area on the pin's net |
| --- | --- |
| `ANTENNAMODEL OXIDE1 ;` then `ANTENNAGATEAREA a LAYER Metal1 ;` | GatPoly over Activ, summed over every gate |
| `ANTENNADIFFAREA a LAYER Metal1 ;` | Activ outside GatPoly (the sources and drains) |

Areas are in um2 with four decimals, halves rounded up, and follow `USE` in
the kit's order, the diffusion before the model and the gate. A pin gets each
statement whose area is not zero at that precision. An input whose net reaches
no gate, an output whose net reaches no source or drain, and an INOUT signal
pin that reaches neither stop the writer with an `AntennaError`, because a
missing contact or a wrong label is the usual cause and a zero would hide it
from the router. `tests/test_lef.py` compares the figures of the drawn cells
with the schematic's W times L and with the generators' drain lengths.

## Benches

Each bench holds every cell that it applies to, and prints its figure once for
each cell under one name, because signoff judges every value printed under a
row's figure.

| bench | deck | run by | cells | figure |
| --- | --- | --- | --- | --- |
| hysteresis | `benches/hysteresis.sp` | `thresh.bench_runner` | every Schmitt input, through its n3 | `vth_pct`, `vtl_pct`, `hyst_pct` |
| static | `benches/static.sp` | signoff | every cell, one supply each | `idd_na` in every static state |
| noisy_edge | `benches/noisy_edge.sp` | signoff | every cell | `edges` for the rising and the falling ramp |

signoff runs the bench `hysteresis` as a command, `thresh.bench_runner`, which
wraps the deck in `benches/` with signoff's header and netlist. The deck's
`.tran` maximum step must use the parameter `retry_scale`, because the runner
reruns a transient that stopped with "timestep too small" at a smaller step.
Any other ngspice error, or a measure that prints no value, fails the run. A
name may be measured once for each cell (`vth_pct` twice for two cells), and
the runner then requires exactly that many values. Give each cell's voltages
their own names (`vth_v_inv`, `vth_v_dfrbp`), because signoff's values.csv does
not say which cell a value came from.

The decks `static.sp` and `noisy_edge.sp` count and average in a `.control`
block and print their figures with `echo`. The static bench lists its states
in a comment table, one slot of 100 ns each, and averages each supply over the
last 40 ns of a slot. The noisy_edge bench releases each flip-flop from reset
at 60 ns and counts the crossings of VDD/2 at each output from 100 ns, two
clock periods later. When you add a cell, extend the state table or the
instance list, and `tests/test_benches.py`, which runs both decks on stand-in
cells with known currents and edges.

While you design, `signoff sim signoff/thresh.toml hysteresis --schematic`
prints the figures of the schematic. Each `--at` takes one name, so give
`--at temp=-40,25,125 --at vdd=1.08,1.2,1.32` for the corner grid. Note that
`--corner ss` moves the mismatch rows to ss as well.

## Threshold tables

The tables of V_TH, V_TL and hysteresis in `doc/` are printed by
`python -m thresh.study.window_table VALUES.csv`, which reads the
`spec/values.csv` that signoff leaves in `build/signoff/thresh/` after
`signoff run` and in the `--out` folder after `signoff sim`. Give
`--compare OTHER.csv` to set a second run beside the first, for example the
schematic beside the extracted netlist. Each figure then has two columns,
headed `sch.` and `ext.` (signoff marks an extracted run as `layout`). The
bounds are taken from `--spec`, which defaults to `signoff/thresh.limits.toml`.

The output is reStructuredText in four sections:

| section | contents |
| --- | --- |
| Corner points | the three figures at each corner point, in the process order tt, ss, ff, sf, fs, then by temperature and VDD |
| Mismatch | the count, mean, sample standard deviation, least and greatest of each figure at each sampled point |
| Window | the worst corner point for each of the rows `vth_max`, `vth_min`, `vtl_min`, `vtl_max` and `hyst_min`, with its margin, and every corner point outside a bound |
| Samples outside the window | how many samples have V_TH above the bound of `vth_max`, V_TL below that of `vtl_min` or hysteresis below that of `hyst_min`, with the worst sample |

A value that equals a bound is inside it. The last section is repeated as
plain lines for scripts, such as
`miss vth 7 of 200, worst 65.96 at sample 130 (ss -40 C 1.08 V, sch.)`.
A sample whose point gives no temperature or VDD (`tt sample 3`) is placed at
its corner's values in the specification.

The bench `hysteresis` measures two cells, tc_schinv_1 and tc_schdfrbp_1
(through its node n3), and prints V_TH, V_TL and hysteresis for each. A point
or sample in values.csv therefore usually has two values of a figure, and one
where both cells gave the same value to the printed digits. signoff's
values.csv does not say which cell gave a value and merges equal values, so
the values are judged together without naming a cell:

| section | value used at each point or sample |
| --- | --- |
| Corner points, Mismatch, Samples outside the window | the worst value, which is the greatest V_TH, the least V_TL and the least hysteresis |
| Window | every value, so `vth_max` and `vtl_max` take the greatest and `vth_min`, `vtl_min` and `hyst_min` the least |

Note that `vth_max` and `vth_min` can thus pick different values of the same
point. When a file holds more than one value of a figure anywhere, a sentence
under each heading says which value was used, and the summary line on stderr
ends with `several values a figure, worst shown`. A file with one value a
point is printed as before.

Misses do not change the exit status. The command exits 1 with a message when
a file is empty, lacks a column, holds a number or point that it cannot read,
or when a corner point or sample lacks one of the three figures. It also exits
1 when the rows that carry one figure at a point (`vth_max` and `vth_min`, or
`vtl_min` and `vtl_max`) hold different sets of values, and when a row repeats
a value at one point. signoff never writes a repeat, so one points to two files
joined together.

## Characterisation

`make lib` runs `python -m thresh.characterize`, which characterises every
cell of `library.CELLS` at each corner of the specification that names a
Liberty file and writes whole libraries into `build/lib/`.
`doc/characterisation.rst` gives the method. While you work on one cell, give
`--cells` and `--corners` to run less, and `--workers` to leave cores for
other runs. Each run keeps its deck, log and waveforms in
`build/characterize/CORNER/CELL/RUN/`, and a failed run names that folder and
the first error lines of its log. The command prints a progress line as each
task ends (tasks done of the total, runs and CPU seconds so far for that cell
and corner), then the runs, CPU seconds and simulated ns of each cell, corner
and kind of run, and for each flip-flop the side states that its arcs were
timed in.

The characteriser reads a cell's pins from `PIN_DIRECTIONS` and its logic from
`FUNCTIONS`: the outputs' functions, and for a flip-flop the `ff` entry's
`clocked_on`, `next_state` and a `clear` of one pin. From these it finds the
data pins, the levels that load a 0 or a 1 and the clear's side states, so a
new flip-flop with those entries needs no other change. A preset, an enable
that is not in `next_state` and a combinational cell of more than one input are
not planned yet and stop the run with a message.

The tasks run in one pool, each once the tasks it needs have ended. The
probes, capacitance and leakage runs come first. The constraint searches of
the first corner (tt) need the cell's clear probe, whose delay sizes their
first guesses and their quick steps. Those of the other corner start from the
tt values scaled by the ratio of the two corners' clear delays. Each delay row
(one input slew, every load in turn) needs its cell's probes and, for a
flip-flop, its data and clear searches, because a delay run waits the cell's
slowest setup or recovery at a fast edge, plus 0.3 ns, after each quick step.

A delay run waits after each measured ramp for the outputs that the two runs
before it at lighter loads imply: the later of the latest half swing and the
ramp's end, plus 2.3 output slews, times 1.25, plus 0.1 ns. The first load of
a row waits `tasks.settle_ns`, and the second grows the first run's slews at
8 ns/pF. A window in which an output is still more than 2 % of VDD from its
rail repeats the run with every wait doubled. A run that needed that shows as
more runs than points in the printed count, and if a new cell does it often,
look at `tasks.TAIL_SLEWS` and `tasks.WEAKEST_DRIVE_NS_PER_PF` rather than
leave the repeats.

The solver options are `deck.OPTIONS`. `python -m thresh.characterize.solver`
runs delay points of tc_schinv_1 and tc_schdfrbp_1 at both corners with them
and with `deck.TIGHT_OPTIONS` and fails where a delay or slew moves by more than
0.5 ps or 1 %. `tests/test_solver.py` runs it on the corners and the middle of
the grid, and `--points grid` on every point. Run the whole grid before you
change either option line. The leakage transient takes `deck.STATE_OPTIONS`,
because only its node voltages are used, and every operating point must hold
the outputs at the levels of its state, or the run stops.

Constraints are searched in `thresh/characterize/constraints.py`, one task for
each data pin, one for the clear's recovery and removal, in every data state
that loads a 1, and one for the pulse widths of each flip-flop and corner. A
task walks its table's grid points in turn, and every check of the task moves
one step in each transient, so a grid point takes at most 6 transients. A check
stops once another check of the same Liberty table fails above its least
passing value, because the table takes the greater. A search that ends without
a bracket, or with one still wider than 20 ps, stops the run with the check's
name and every candidate it tried, and `search.txt` in the task's folder lists
every candidate and margin. If a new cell does that, look at the candidates
first: a search that never brackets usually starts far off, which
`FIRST_SHARES` or `SLEW_SHARES` can mend, and a check that is not monotonic
points to a cycle that leaves the flip-flop in another state than the one
planned.

The delay and energy tables hold 5 x 5 of the kit's 7 x 7 points, the pick of
`python -m thresh.characterize.grid` on the 7 x 7 libraries of commit 1dde075,
which keeps 0.0966 ns and 0.0234 pF for the Verilog models. The pick and its
largest error between points stand in `tasks.SLEWS`, `tasks.LOADS` and
`tasks.GRID_ERROR`, which the Liberty header prints.

A scan flip-flop's `nextstate_type` lines and `test_cell` group come from
`thresh/characterize/scan.py`, which finds the scan enable and scan input from
`next_state` alone and refuses a flip-flop of two or more data pins that is not
a scan multiplexer, so a future flip-flop with a data enable needs its own
case there.

`make lib` keeps what the characteriser printed in
`build/lib/characterize.log`, and `python -m thresh.characterize.benchmark`
turns it into `build/lib/benchmark.rst`: transients, simulated ns and CPU
seconds of each cell, corner and kind of run, each cell against its CPU cap a
corner (15 s for a cell of one input, 100 for a flip-flop like tc_schdfrbp_1
and 200 for one with a second data or control pin), each corner's transients
against the 2,500 of design review R2, and the projection for the eight cells
of the first release and all ten. Quote it in `doc/characterisation.rst` from
a clean-clone run of `taskset -c 0,1 .ci/run`.

`python -m thresh.characterize.agreement COMMITTED.lib BUILT.lib` compares two
libraries at the index points they share: delays and slews within 0.5 ps or
1 %, capacitances, energies and leakage within 1 %, and constraints within
the searches' 20 ps bracket. Run it on each corner before you commit a change
of method, and give its tables in `doc/characterisation.rst`.

## Verilog models

The models in `verilog/` are written from the typical Liberty by `make
verilog`, which runs
`python -m thresh.views.verilog --lib lib/tc_sg13g2_typ_1p20V_25C.lib --out build/verilog`,
and `make update-views` copies them over the committed ones. Do not edit them
by hand, because signoff's check `rebuilt` compares the two, and a model
written on any machine from the committed Liberty is the same file.

A model takes its ports in the order of the `.subckt` line of
`cells/CELL/CELL.spice`, and its logic from Liberty: each output's `function`,
and for a flip-flop the `ff` group's `clocked_on`, `next_state`, `clear` and
`preset`. When a cell has both a clear and a preset, `clear_preset_var1` and
`clear_preset_var2` (L and H, or H and L) decide which one wins. A flip-flop
keeps its state in a reg named `state`, which the capture block's testbench
sets to resolve a setup or hold violation to 0 or 1. The operators `!`, `'`,
`&`, `*`, `|`, `+` and `^` and parentheses are translated with Liberty's
precedence (inversion, then XOR, then AND, then OR). Any other operator, and
a space used as AND, stops the writer with the file and line of the attribute.

The specify block has one module path for each timing group of an output.
Each delay, in ns, is the entry of the group's table at an input transition of
0.0966 ns and a load of 0.0234 pF, and a library whose indices lack that point
is refused. The model's header lists the table behind each slot.

| timing_type | module path | rise slot | fall slot |
| --- | --- | --- | --- |
| combinational | `(A => Y)` | cell_rise | cell_fall |
| rising_edge | `(posedge CLK => (Q : D))` | cell_rise | cell_fall |
| clear | `(negedge RESET_B => (Q : 1'b0))` | cell_fall | cell_fall |
| preset | `(negedge RESET_B => (Q_N : 1'b1))` | cell_rise | cell_rise |

The edge of a clear or preset path follows the group's `timing_sense`. Paths
that several groups share are written with `if` and each group's `when`.

A flip-flop's constraint groups become timing checks in the same specify
block, each with the reg `notifier`. A group that the Liberty does not give
writes no check, and a library without constraint groups writes the model
without `notifier`, as before. Each limit, in ns, is the bilinear
interpolation of its table at a transition of 0.0966 ns on both the
constrained and the related pin (the transition of the specify delays), so it
lies within the table's range. A pulse width is interpolated in its 1-D table
at the same transition. The header lists the table behind each limit.

| constraint groups | check |
| --- | --- |
| setup_rising and hold_rising of D, SCD or SCE | `$setuphold(posedge CLK, posedge D, setup, hold, notifier)` from rise_constraint, and the same with `negedge D` from fall_constraint |
| recovery_rising and removal_rising of RESET_B | `$recrem(posedge RESET_B, posedge CLK, recovery, removal, notifier)` from rise_constraint |
| min_pulse_width of CLK | `$width(posedge CLK, ...)` from rise_constraint (high pulse) and `$width(negedge CLK, ...)` from fall_constraint (low pulse) |
| min_pulse_width of RESET_B | `$width(negedge RESET_B, ...)` from fall_constraint |

Negative setup, hold, recovery and removal limits are kept as they are. When
only one group of a pair is given, the writer uses `$setup`, `$hold`,
`$recovery` or `$removal` alone, and these take no negative limit. The writer
refuses a pair whose sum is not positive (no window is left), a pulse width
that is not positive, a limit whose index does not reach 0.0966 ns, a check
whose clock edge differs from the `ff` group's `clocked_on`, a recovery or
removal on the asserting edge of a clear, and a constraint group with a
`when`. `minimum_period` groups are named in the header and are not written.
Any other timing type on an input stops the writer.

A violation toggles `notifier`, and the model then sets `state` to X unless a
clear or preset holds it, as the kit's models do. A testbench that resolves
violations itself defines `TC_VIOLATION_KEEPS_STATE` before it reads the
models, which leaves that block out, so `state` keeps what the clock took. The
capture block's testbench does this in its first lines, so it must come before
the models on the iverilog command line. Synthesis (`SYNTHESIS`, which Yosys
defines) leaves the block out too. Icarus Verilog reads the checks and performs
none of them (with `-gspecify` it says so for each), so under iverilog the
notifier never toggles and the testbench applies the window by itself.

In simulation a flip-flop model is never more optimistic about X than the
kit's models. A change of the clock to or from X, and any input change while
the clock is X, may be an active edge, so the state is kept where `next_state`
equals it and becomes X otherwise. A clear or preset at X or Z keeps a state
equal to the level it would set and makes any other state X. The state then
stays X until a clean clock edge or an asserted clear or preset. Where the
kit's models take the better outcome, the models give X instead. For example,
the kit's UDP loads `next_state` on a clock edge from X to 1, and the kit's
multiplexer resolves SCE at X where D equals SCD.
Synthesis reads a plain edge-triggered block instead (here
`always @(posedge CLK or negedge RESET_B)`), because Yosys defines `SYNTHESIS`.

`tests/test_verilog.py` runs every flip-flop that the writer produces from the
typical Liberty beside the kit's model of the same function (sg13g2_dfrbp_1,
sg13g2_sdfrbp_1) in one Icarus run, through named cases and a 3000-step random
walk with a fixed seed. It fails where the model gives 0 or 1 and the kit's
gives X or the other level. It also fails, rather than skips, when `iverilog`
or the kit's `sg13g2_stdcell.v` and `sg13g2_udp.v` under `$PDK_ROOT` are
missing.

The writer reads Liberty with `thresh/views/liberty_reader.py`, which takes the
kit's layout (one attribute a line, tables continued with a backslash) as well
as a compact one, reads `time_unit`, `capacitive_load_unit` and
`leakage_power_unit` from the file, and names the file and line of a brace,
semicolon or table row that is wrong.

## Comparing with the kit

`python -m thresh.study.kit_compare lib/tc_sg13g2_typ_1p20V_25C.lib` prints a
reStructuredText table of tc_schdfrbp_1 beside sg13g2_dfrbp_1, read from the
kit's Liberty whose file name gives the same `nom_voltage` and
`nom_temperature` (`sg13g2_stdcell_typ_1p20V_25C.lib` here). A library of a
corner that the kit does not ship is refused.

| row | taken from |
| --- | --- |
| CLK to Q rise and fall, ps | the first entry of cell_rise and cell_fall of the unconditional CLK to Q arc, whose indices must start at 18.6 ps and 1 fF |
| capacitance of CLK, D and RESET_B, fF | each pin's `capacitance` |
| mean leakage, pW | `cell_leakage_power`, in each file's `leakage_power_unit` |
| area, um2 | `area` |

Each row gives the ratio of ours over the kit's. Give `--cell` and
`--kit-cell` to compare other cells with the same pins, for example
tc_schsdfrbp_1 and sg13g2_sdfrbp_1, and `--kit-folder` to read the kit's
Liberty from elsewhere. The command exits 1 with a message when a cell, pin,
table or kit file is missing.

## The capture block

`make block` runs `block/flow.sh`, which places and routes capture16 into
`build/block/` from a clean folder (250 s on 2 cores in the clean-clone CI run
of 2b59520). The flow's
own log is `build/block/flow.log`, and each step's log is under
`build/block/logs/`. Every step reads the tc_ cells from the committed
`lib/tc_sg13g2_typ_1p20V_25C.lib`, and `lib/tc_sg13g2_slow_1p08V_125C.lib` is
read only by a run that sets `CORNERS`. The script refuses to start when either
file is missing or empty or does not hold the library of its name. After the
flow the script checks that the noisy ports drive only Schmitt inputs, writes
the placement table `build/block/placement.rst` and draws
`build/block/capture16.png`.

The placement is the same on any number of cores for a fixed `OR_SEED`, so
`doc/capture16_placement.rst` is the table of the last run, and signoff's
check `rebuilt` compares the two. When the RTL, the floorplan or a cell's
width moves the placement, copy the new table over the committed one and the
picture to `doc/capture16_routed.png` in the same commit.

`make block-sim` runs the block's testbench, which `make check` runs too.

## Planted faults

A fault is a patch under `tests/faults/` whose first lines say that it is a
deliberate test bug. To make one, edit a clean checkout, write `git diff` under
that header and restore the files. A patch stops applying when the lines it
touches change, so regenerate it in the same commit as such a change and run
`signoff run signoff/thresh.toml --only faults`.

| patch | planted in | caught by |
| --- | --- | --- |
| `cut_mn0.patch` | the core generator and every schematic | signoff's spec row `hyst_min`, as the `[[fault]]` entry `cut_mn0` |
| `swap_d_sce.patch` | the D and SCE pin labels of tc_schsdfrbp_1 in its generator, its schematic and its committed LEF | signoff's check `logic`, as the `[[fault]]` entry `swap_d_sce` |
| `capture16_clear_wins.patch` | the capture block's RTL | the block testbench, in `tests/test_capture16_tb.py` |
| `capture16_unsampled_edges.patch` | the capture block's RTL | the block testbench, in `tests/test_capture16_tb.py` |
| `capture16_unsticky_event.patch` | the capture block's RTL | the block testbench, in `tests/test_capture16_tb.py` |

The patch `swap_d_sce.patch` exchanges the two labels in the layout and the
two nets in the schematic alike, so LVS and the LEF check still pass on the
patched copy. Its `[[fault]]` entry requires the check `logic` to fail,
because the cell then disagrees with its Liberty function and Verilog model,
which the patch leaves unchanged. Its LEF hunk is the scan flop's LEF written
from the patched GDS, in which D and SCE also exchange their gate areas. When
`make update-views` changes `lef/tc_schsdfrbp_1.lef`, apply the patch to a
clean copy, run `make lef` there and take the new LEF into the patch in the
same commit.

## Documents

The documents in `doc/` are reStructuredText. `tests/test_docs.py` converts
each of them with docutils and fails on any warning or error, so check a new
document with `build/venv/bin/python -m docutils doc/NAME.rst /dev/null`. A
name such as `tc_ cells` is read as a link unless it is quoted as a literal.

## Open items

`signoff/pending` holds every open item. Rows keyed `thresh:CHECK:ITEM` are
signoff's and must be removed as soon as nothing fails under them. Rows keyed
`unbuilt:...` list the cells, tools, studies and faults of the design that do
not exist yet.

## Parallel work

signoff empties `build/signoff/thresh/` on every run, so two runs in one
checkout spoil each other. Give each parallel job its own `git worktree`, with
its own `build/`, in a folder beside the main checkout so that `signoff lock`
still finds the locked files.
