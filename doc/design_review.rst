Design review
=============

Each finding below is a failing case that was worked out against the plan of
the library and the capture block before any design work began. A second
reading of the plan added the case C1. The last column names the test or run
that covers the finding, and a finding whose covering part belongs to a later
cell or to the block keeps a row in ``signoff/pending`` until that part exists.
The currents, times and counts in the failing cases are those of the trials
behind each finding, made on the plan's pre-layout circuits, and were not run
again here. C1 was confirmed by reading the installed flow's
``scripts/global_place.tcl`` and its variable list, not by a flow run.

The findings F1 to F3 came later, from runs on the extracted tc_schinv_1 with
the kit's five process corners. Their failing cases were run again here before
the fix. At commit a8a94fe, a schematic with one finger for each input device
read V_TH 60.79 % of VDD at tt, 25 C and 1.2 V in the bench
(``signoff sim signoff/thresh.toml hysteresis --schematic --corner tt``),
against 61.57 % for the extracted cell in a single-cell sweep
(``python -m thresh.study.single_sweep``). The old core gave V_TH 65.24 % at
sf, -40 C and 1.08 V in the sizing sweep run that ``doc/core_sizing.rst``
names. With the specification's present limits copied onto commit a8a94fe,
the extracted cell read V_TH 65.23 % at sf, -40 C and 1.08 V
(``signoff sim signoff/thresh.toml hysteresis --corner sf --at temp=-40 --at vdd=1.08 --samples 0``),
and 200 samples at ss, -40 C and 1.08 V (the same command with
``--corner ss`` and ``--samples 200``) put 4 above 65 %, with mean 63.49 %,
sigma 0.65 % and at most 65.41 %. F4 came with tc_schdfrbp_1: a whole
``signoff run`` at commit 6fa2071, with the flip-flop's schematic in the bench
and its layout left out, gave no value for ``hyst_3sigma`` in any of the 100
samples, because ``hyst_pct`` was printed twice in each.

H2 and H3 came from a review of the CPU-second budget and the kit reference
run, whose reviewer worked the cycle lengths of the searches at 2.5074 ns and
the lock check from signoff's help pages. H2's case is the clean-clone run of
1dde075 (441 CPU s for tc_schdfrbp_1 at tt). Its 7 x 7 delay runs, with the
waits of this release, took 118 CPU s at tt in a trial on this machine at the
working state before 5 x 5 tables, which decided the grid. H3 was confirmed by
``signoff lock`` with the copy moved aside, which printed ``LOCK FAIL`` and
named ``signoff/kit.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A power-grid via stack with a 2.2 by 0.44 um Metal2 pad lands on every
       rail under a TopMetal1 stripe, including the middle VDD rail of a row
       pair, so in-cell Metal2 across that rail shorts to VDD where a stripe
       falls.
     - high
     - Cells contain no Metal2 or Via1. Signals cross between the two halves
       only in GatPoly, through gaps in the VDD tap strip.
     - ``tests/test_no_metal2.py`` (every generated cell), the LEF writer's
       refusal of Metal2 and Via1, and signoff's ``routed`` check, whose DRC
       and LVS of capture16 run on every ``make check``.
   * - R2
     - Ten cells with 4 x 4 constraint tables and bisection need 10,000 to
       11,000 transients a corner, 48 to 94 minutes on 2 cores.
     - high
     - Constraint tables 2 x 2, secant searches of at most 6 runs from the
       neighbouring point, one transient for both data edges, a maximum step
       of 10 ps, at most 2,500 transients a corner.
     - The benchmark that ``make lib`` writes
       (``python -m thresh.characterize.benchmark``, ``build/lib/benchmark.rst``):
       in the clean-clone CI run of 80bbee5 on 2 cores, 283 and 290 transients
       at tt and ss and 19.8 minutes for three cells, and 24.7 minutes for the
       same transients in the run of 4c17655, as ``doc/characterisation.rst``
       gives. Every run keeps its maximum step at
       10 ps, a delay run measures Q and Q_N on both clock edges and the
       clear, each constraint search stops after 6 transients, and one
       transient holds every check of a pin on both of its edges.
       ``tests/test_constraints.py`` runs a search to its cap, and
       ``tests/test_constraints_ngspice.py`` compares one setup with a
       20-step bisection. The budget is now in CPU seconds (H2).
   * - R3
     - One ``.dc`` sweep over ten cores reported the same thresholds for every
       cell, because ngspice re-solves the operating point when the first
       cell flips.
     - high
     - The bench ``hysteresis`` is a transient ramp from 25 % to 75 % of VDD
       and back at no more than 2 mV a step. A threshold outside the ramp is
       a missing crossing and fails.
     - ``tests/test_threshold_cross.py`` compares the bench with a single-cell
       sweep of the same netlist (a second simulation), and the specification
       rows run on the bench.
   * - R4
     - 200 samples of the ten-cell bench took about 27 minutes on 2 cores.
     - high
     - 100 samples judged sample by sample and by mean less three sigma, a
       ramp over 25 % to 75 % of VDD only, and a mismatch study that reads
       signoff's ``spec/values.csv``.
     - The signoff stage time printed by ``.ci/run``. The mismatch study is
       pending.
   * - R5
     - With RESET_B low, D high and CLK low, n3 fights the master's reset
       pull-up (82 uA at tt).
     - medium
     - Reset and set gate the master input as the kit's input NAND does.
       tc_schdfrbp_1 takes the first form: n3 drives an inverter, whose
       output meets RESET_B in a NAND in front of the master.
     - The bench ``static`` and the row ``static_current`` on the extracted
       tc_schdfrbp_1 (its 12 static states in 14 slots).
       ``tests/test_benches.py`` runs the bench on a flip-flop whose core
       drives the master directly and requires microamps in that state
       (81.9 uA at tt, printed by ``pytest -s tests/test_benches.py -k fight``
       at commit 08a9812), and on stand-in cells with a known current in each
       state. The Liberty files give the leakage of every static state, from
       operating points of the extracted cells, and signoff's arcs check
       simulates three of them again.
   * - R6
     - The planned core (Wp = 3 um) does not fit 1.25 times the area of
       sg13g2_dfrbp_1.
     - medium
     - Only the p side was halved (Wn 1, Wn0 0.5, Wp 1.5, Wp0 0.75 um), and
       the area goals are 1.35 times the kit cells. F2 later resized the core
       to Wn 1.2, Wn0 0.54, Wp 1.5 and Wp0 0.8 um, still 8 sites in
       tc_schinv_1.
     - The sizing sweep ``python -m thresh.study.sizing`` with
       ``tests/test_sizing.py`` and its report ``doc/core_sizing.rst``, which
       gives the sites of tc_schinv_1 and tc_schdfrbp_1 for each candidate.
       The goal ``dfrbp_area_ratio`` is not met: tc_schdfrbp_1 is 31 sites,
       2.14 times sg13g2_dfrbp_1, and the row in ``signoff/pending`` says what
       would close it. ``sdfrbp_area_ratio`` is not met either:
       tc_schsdfrbp_1 is 35 sites, 1.84 times sg13g2_sdfrbp_1
       (``doc/tc_schsdfrbp_1.rst``).
   * - R7
     - A ramp that starts at 0 V makes tc_schdfsbp_1 report two edges.
     - medium
     - Each flip-flop is released from its async reset or set at its idle
       level, and edges are counted after two stable clocks.
     - The bench ``noisy_edge`` and the row ``single_capture`` at all five
       corners, with tc_schdfrbp_1 released at 60 ns and its edges counted
       from 100 ns. ``tests/test_benches.py`` checks the count on stand-in
       outputs with edges just inside and outside each window, and on a
       comparator whose crossings it counts itself. The set flip-flop
       tc_schdfsbp_1 is not drawn yet.
   * - R8
     - A bounce inside a capture flop's setup and hold window turns a channel
       to X under a notifier, or is never reached without timing checks.
     - medium
     - A violation resolves to 0 or 1 from a fixed seed, and directed edges in
       the window check both outcomes.
     - ``block/tb/capture16_tb.v`` (``make block-sim``) and
       ``tests/test_capture16_tb.py``. The flip-flop models carry the
       Liberty's setup, hold, recovery, removal and width checks with a
       notifier that sets the state to X, as the kit's models do, and the
       testbench defines ``TC_VIOLATION_KEEPS_STATE`` before the models, so its
       own seeded draw still decides. Icarus Verilog runs none of the checks, so
       ``tests/cases/notifier_tb.v`` toggles the notifier itself and shows X in
       plain use and the clocked value under the define.
   * - R9
     - Metal2 tracks lie at 0.42 um and sites at 0.48 um, so a cell sits in
       one of 7 track phases, and a pin reached in one phase may not be in
       another.
     - low
     - Every signal pin must be reached by two Metal2 tracks in all 7 phases.
     - ``tests/test_lef_access.py`` on every committed LEF, and the routed
       capture16 in signoff's ``routed`` check.
   * - R10
     - A fault whose build is the full ``make`` would characterise ten cells
       and run the block flow again inside the sign-off stage.
     - low
     - A fault's build regenerates only the GDS and the extraction.
     - The fault ``cut_mn0`` cuts Mn0 from n1 in the core generator, which
       every cell uses, and in both schematics. Its build is ``make gds``,
       signoff extracts the copy itself, and its time is part of the signoff
       stage time that ``.ci/run`` prints. The fault ``swap_d_sce`` exchanges
       D and SCE of tc_schsdfrbp_1 in its generator's pin labels, its
       schematic and its LEF, with the same build, and is caught by the check
       logic.
   * - C1
     - OpenROAD-flow-scripts buffers input ports by default
       (``DONT_BUFFER_PORTS`` is 0 in this installation), so each ``pin[i]``
       and ``rst_n`` would reach the Schmitt input through an ordinary buffer,
       which turns a noisy ramp into full-swing pulses. DRC, LVS and every
       cell bench would still pass.
     - high
     - The block sets ``DONT_BUFFER_PORTS = 1``, marks the ``pin`` and
       ``rst_n`` nets dont_touch, and a check on the final netlist requires
       each of these ports to drive only a ``tc_`` Schmitt input.
     - ``python -m thresh.block.unbuffered`` on the final netlist in
       ``block/flow.sh``, which fails the block stage of ``make``, and
       ``tests/test_block_unbuffered.py``, in which a buffer on ``pin[3]`` of
       the flow's own final netlist fails the check.
   * - F1
     - The schematic gave Mn1, Mn2, Mp1 and Mp2 one finger each while the
       layout draws two. PSP gives narrow fingers a higher threshold voltage,
       so the schematic read V_TH 0.75 % of VDD below the extracted cell. LVS
       passed, because parallel devices are merged.
     - medium
     - Every schematic states each device as drawn, fingers included
       (``w=1.2u ng=2``), and the sizing sweep keeps the schematic's fingers.
     - ``tests/test_threshold_cross.py`` sweeps the schematic and the
       extracted netlist at tt, 25 C, 1.2 V and at sf, -40 C, 1.08 V and
       requires them to agree within 0.1 % of VDD. ``tests/test_sizing.py``
       checks that the sweep's netlists keep ng=2.
   * - F2
     - The extracted cell gave V_TH = 65.23 % at sf, -40 C and 1.08 V, above
       V_IH(min), while the specification held only tt and ss. Hysteresis is
       least at ff, 125 C and 1.32 V and V_TL at fs, -40 C and 1.08 V.
     - high
     - The specification holds every window row at the ff, sf and fs corners
       too. The sizing sweep over the 45 corner points picked Wn 1.2, Wn0
       0.54, Wp 1.5 and Wp0 0.8 um, with a smallest margin of 0.49 % of VDD
       before layout and 0.40 % after extraction (tc_schinv_1 alone, the
       clean-clone run of a6e50c0). With tc_schdfrbp_1 in the bench, the
       smallest margin is 0.39 %, on hysteresis at ff, 125 C and 1.32 V (the
       clean-clone run of d1a97d8). With tc_schsdfrbp_1 added, the smallest
       margin is 0.48 %, on V_TH at sf, -40 C and 1.08 V and on V_TL at fs,
       -40 C and 1.08 V (the clean-clone run of 99fd9b0). Hysteresis at ff,
       125 C and 1.32 V then read 15.52 % against 15.39 % before, although
       no cell changed. The ramp moves by 2 mV each maximum time step, about
       0.17 % of VDD, and three cells in the deck change the steps that the
       simulator takes, so margins below that step are not resolved.
     - The window rows at all five corners in every ``signoff run``, and the
       sizing sweep's report ``doc/core_sizing.rst``.
   * - F3
     - 200 mismatch samples at ss, -40 C and 1.08 V put 4 samples of the
       first core above 65 %. The specification judges mismatch at tt only.
     - medium
     - None found. With the resized core, 200 samples at each extreme point
       still leave samples outside the window (1 at ss and 40 at sf, -40 C,
       1.08 V on V_TH, 17 at fs, -40 C, 1.08 V on V_TL, 23 at ff, 125 C,
       1.32 V on hysteresis), because the corner margin of 0.4 % of VDD is
       far smaller than three sigma of each figure there (1.1 % for V_TL,
       1.6 % for hysteresis and 1.9 % for V_TH, from the samples at commit
       5ed7933 that the thresholds report of tc_schinv_1 lists).
     - Four ``miss:mismatch`` rows in ``signoff/pending``, each with its count,
       worst sample and the ``signoff sim`` command that made it. The mismatch
       study, which will rerun these points with seeds of its own, is
       pending.
   * - F4
     - With two cells in the bench ``hysteresis``, each mismatch sample printed
       ``hyst_pct`` twice, and signoff refused the row ``hyst_3sigma``: a
       statistic takes one value a sample.
     - medium
     - In a mismatch sample the bench runner prints the worst cell of each
       figure (greatest V_TH, least V_TL, least hysteresis). For two cells
       with the same spread, mean less three sigma of the worst is about
       mean less 3.04 sigma of either cell, so the row is no easier. Corner
       points still print every cell.
     - ``tests/test_bench_runner.py`` (the worst picked in either order, a
       figure without a direction refused, one value in a sample and every
       value at a corner point) and the row ``hyst_3sigma`` in every
       ``signoff run``.
   * - H2
     - The CPU cap of 100 s a corner for tc_schdfrbp_1 lies at the floor of
       the searches and settles of 1dde075 (102 to 126 CPU s with 7 x 7
       delay tables and constraints to 2.5074 ns), which took 441 CPU s at tt.
     - high
     - Delay runs sized from the cell's own output slews and setups,
       searches at ss seeded from tt, fewer candidates once a search has a
       bracket, checks that stop below a rival of their table, leakage runs
       at looser options, and 5 x 5 delay tables, because the 7 x 7 delay
       runs alone took 118 CPU s of tc_schdfrbp_1 at tt in a trial.
     - The benchmark of ``make lib`` (``build/lib/benchmark.rst``), whose
       figures from the clean-clone CI run of cc28af3 on 2 cores
       ``doc/characterisation.rst`` gives per cell, corner and kind of run:
       1,424 CPU s for the three cells against 2,805 at 1dde075, with
       tc_schinv_1 inside its cap (8.7 and 9.4 CPU s) and the flip-flops over
       theirs (196.7 and 196.2 CPU s for tc_schdfrbp_1, 526.4 and 487.1 for
       tc_schsdfrbp_1, at tt and ss). The row ``budget:characterisation`` of
       ``signoff/pending`` keeps the misses.
       ``tests/test_solver.py`` holds the looser solver options to 0.5 ps or
       1 % of the tight ones.
   * - H3
     - The lock gained ``signoff/kit.limits.toml``, and the lock check needs
       a copy of every locked file, so ``signoff run signoff/thresh.toml``
       would fail its lock check on the next landing.
     - medium
     - The file is copied from the lock (``rsync -rl --exclude pending``)
       before any other change. The kit reference run that uses it is not
       built yet and keeps a row in ``signoff/pending``.
     - ``signoff lock`` (LOCK PASS, 0 of 2 locked files missing or changed)
       and the lock check of every ``signoff run``.
   * - S1
     - tc_schsdfrbp_1's removal, searched with the 1 through SCD only, let Q
       load a 1 through D at ss and at tt.
     - high
     - Recovery and removal searched in every data state that loads a 1.
     - ``tests/test_removal_ngspice.py`` on the extracted cell at ss and tt,
       and the four states in ``tests/test_constraints.py``.
