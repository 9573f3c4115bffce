Sizing the Schmitt core
=======================

Every cell of the library starts with the same six-transistor core, so its
sizes set the threshold window of all of them. V_TH follows the n-side ratio
Wn/Wn0 (Mn1 and Mn2 against Mn0) and V_TL the p-side ratio Wp/Wp0 (Mp1 and Mp2
against Mp0). Raising a ratio moves its threshold towards mid-supply and
narrows the hysteresis.

Over the specification's 45 corner points (five process corners, -40, 25 and
125 C, 1.08, 1.2 and 1.32 V) three points bind the window:

==================  =====================  ===========================
bound               point                  why it binds there
==================  =====================  ===========================
V_TH at most 65 %   sf, -40 C, 1.08 V      slow NMOS against fast PMOS
V_TL at least 35 %  fs, -40 C, 1.08 V      slow PMOS against fast NMOS
hysteresis 15 %     ff, 125 C, 1.32 V      weakest feedback
==================  =====================  ===========================

Lowering V_TH to gain margin at sf costs hysteresis at ff, so the three
margins trade against each other. The first core (Wn 1, Wn0 0.5, Wp 1.5,
Wp0 0.75 um) missed V_TH at sf by 0.24 % of VDD.

The chosen core
---------------

=======  ============  =======
device   width (um)    fingers
=======  ============  =======
Mn1      1.2           2
Mn2      1.2           2
Mn0      0.54          1
Mp1      1.5           2
Mp2      1.5           2
Mp0      0.8           1
=======  ============  =======

All devices have L = 0.13 um. tc_schinv_1 stays 8 sites wide with this core.
Before layout its smallest margin is 0.49 % of VDD, on V_TH at sf, -40 C and
1.08 V. The nearest candidates give 0.41 % or less. After extraction, the
sign-off run of the resized cell gives V_TH at most 64.54 %, V_TL at least
35.40 % and hysteresis at least 15.59 % over the 45 points, so its smallest
margin is 0.40 %, on V_TL at fs, -40 C and 1.08 V. Those figures come from
``bash .ci/run`` on a clean clone of commit a6e50c0 and are listed in the
thresholds report of tc_schinv_1.

How the sweep works
-------------------

``python -m thresh.study.sizing`` takes lists of Wn, Wn0, Wp and Wp0 and
evaluates every combination. For each candidate it:

* writes tc_schinv_1's schematic with the core's widths replaced, keeping each
  device's fingers as the schematic states them;
* draws every cell that has a generator taking the core's sizes (tc_schinv_1
  and tc_schdfrbp_1) and counts its sites, and reports a size that a layout
  refuses;
* sweeps the cell alone in ngspice, up and then down from 25 % to 75 % of VDD
  in 2,000 steps (0.025 % of VDD), at every corner point of the window rows and
  at 100 mismatch samples at tt, 25 C and 1.2 V;
* reads the bounds from the specification and prints the greatest V_TH, the
  least V_TL and the least hysteresis with the point where each occurs, and
  the smallest margin over every row, mean less three sigma included;
* gives the flip-flop's area ratio against the goal ``dfrbp_area_ratio``.

The goal is read from the specification, whose value must have the form
``CELL.area_um2 / NUMBER`` and which must give a max. The area is the cell's
sites times 0.48 um by the cell height of 7.56 um. A missing goal, or one of
another form, stops the sweep with exit status 1 before any cell is drawn. The
pick is the candidate with the largest smallest margin among those that every
generator draws, and the area ratio does not enter it.

The mismatch samples use the kit's mismatch models with seeds 1001 to 1100.
signoff uses seeds 1 to 100, so the core was not picked on the samples that
sign-off judges. Each ngspice run has its own folder and one thread, and a
pool of one process a core runs them.

The sweep is a DC sweep of one cell, while the bench ``hysteresis`` ramps the
input at 100 V/s, and the two differ by up to about 0.1 % of VDD. On the old
core at sf, -40 C and 1.08 V the bench read V_TH 0.06 % of VDD higher and V_TL
0.08 % lower than the sweep on the same schematic (``tests/test_sizing.py``,
run at commit d5a9c3e, when the sweep still spanned 0 to VDD). On the chosen
core the extracted cell's V_TL at fs, -40 C and 1.08 V read 35.40 % in the
bench of the clean-clone run of a6e50c0 against 35.49 % in the sweep above,
0.09 % lower. The bench also scatters by up to 0.15 % between two
netlists whose DC thresholds are equal, as the thresholds report of
tc_schinv_1 shows. Keep about 0.1 % of VDD in hand on V_TH and V_TL when you
read the sweep's margins. ``tests/test_sizing.py`` compares the sweep with the
bench at sf, -40 C and 1.08 V and at two mismatch samples, to within 0.25 % of
VDD.

Run
---

The table below is the output of these two commands, with 5 workers. The first
ran at commit cd9f268 and took 20 minutes for its 36 candidates. The second ran
at commit 5450572, before the core was changed.

.. code-block:: sh

   python -m thresh.study.sizing --wn 1.2,1.25 --wn0 0.54,0.55,0.56 --wp 1.5,1.55 --wp0 0.78,0.8,0.82
   python -m thresh.study.sizing --wn 1.0 --wn0 0.5 --wp 1.5 --wp0 0.75

Before that run, a coarser search over Wn 1.1 to 1.4, Wn0 0.5 to 0.7, Wp 1.4
to 1.8 and Wp0 0.7 to 0.95 um found the region. It swept only the three
binding points, and its script is not part of the project. Every width in the
table is inside the range that the layout is drawn for, so every candidate is
8 sites.

All figures are in percent of VDD. The last column is the smallest margin over
every row, with the row it falls on. The first candidate is the old core, from
the second command, and the last line is the first command's pick.

.. code-block:: text

   candidate (um)                      sites  V_TH max (point)              V_TL min (point)              hyst min (point)              smallest margin (row)
   Wn 1 Wn0 0.5 Wp 1.5 Wp0 0.75            8   65.24 (sf -40 C 1.08 V)       35.91 (fs -40 C 1.08 V)       15.87 (ff 125 C 1.32 V)       -0.24 (vth_max)
   Wn 1.2 Wn0 0.54 Wp 1.5 Wp0 0.78         8   64.51 (sf -40 C 1.08 V)       35.59 (fs -40 C 1.08 V)       15.37 (ff 125 C 1.32 V)        0.37 (hyst_min)
   Wn 1.2 Wn0 0.54 Wp 1.5 Wp0 0.8          8   64.51 (sf -40 C 1.08 V)       35.49 (fs -40 C 1.08 V)       15.52 (ff 125 C 1.32 V)        0.49 (vth_max)
   Wn 1.2 Wn0 0.54 Wp 1.5 Wp0 0.82         8   64.51 (sf -40 C 1.08 V)       35.39 (fs -40 C 1.08 V)       15.67 (ff 125 C 1.32 V)        0.39 (vtl_min)
   Wn 1.2 Wn0 0.54 Wp 1.55 Wp0 0.78        8   64.56 (sf -40 C 1.08 V)       35.76 (fs -40 C 1.08 V)       15.17 (ff 125 C 1.32 V)        0.17 (hyst_min)
   Wn 1.2 Wn0 0.54 Wp 1.55 Wp0 0.8         8   64.56 (sf -40 C 1.08 V)       35.66 (fs -40 C 1.08 V)       15.32 (ff 125 C 1.32 V)        0.32 (hyst_min)
   Wn 1.2 Wn0 0.54 Wp 1.55 Wp0 0.82        8   64.56 (sf -40 C 1.08 V)       35.56 (fs -40 C 1.08 V)       15.47 (ff 125 C 1.32 V)        0.44 (vth_max)
   Wn 1.2 Wn0 0.55 Wp 1.5 Wp0 0.78         8   64.59 (sf -40 C 1.08 V)       35.59 (fs -40 C 1.08 V)       15.47 (ff 125 C 1.32 V)        0.41 (vth_max)
   Wn 1.2 Wn0 0.55 Wp 1.5 Wp0 0.8          8   64.59 (sf -40 C 1.08 V)       35.49 (fs -40 C 1.08 V)       15.62 (ff 125 C 1.32 V)        0.41 (vth_max)
   Wn 1.2 Wn0 0.55 Wp 1.5 Wp0 0.82         8   64.59 (sf -40 C 1.08 V)       35.39 (fs -40 C 1.08 V)       15.77 (ff 125 C 1.32 V)        0.39 (vtl_min)
   Wn 1.2 Wn0 0.55 Wp 1.55 Wp0 0.78        8   64.64 (sf -40 C 1.08 V)       35.76 (fs -40 C 1.08 V)       15.30 (ff 125 C 1.32 V)        0.30 (hyst_min)
   Wn 1.2 Wn0 0.55 Wp 1.55 Wp0 0.8         8   64.64 (sf -40 C 1.08 V)       35.66 (fs -40 C 1.08 V)       15.45 (ff 125 C 1.32 V)        0.36 (vth_max)
   Wn 1.2 Wn0 0.55 Wp 1.55 Wp0 0.82        8   64.64 (sf -40 C 1.08 V)       35.56 (fs -40 C 1.08 V)       15.60 (ff 125 C 1.32 V)        0.36 (vth_max)
   Wn 1.2 Wn0 0.56 Wp 1.5 Wp0 0.78         8   64.66 (sf -40 C 1.08 V)       35.59 (fs -40 C 1.08 V)       15.60 (ff 125 C 1.32 V)        0.34 (vth_max)
   Wn 1.2 Wn0 0.56 Wp 1.5 Wp0 0.8          8   64.66 (sf -40 C 1.08 V)       35.49 (fs -40 C 1.08 V)       15.75 (ff 125 C 1.32 V)        0.34 (vth_max)
   Wn 1.2 Wn0 0.56 Wp 1.5 Wp0 0.82         8   64.66 (sf -40 C 1.08 V)       35.39 (fs -40 C 1.08 V)       15.90 (ff 125 C 1.32 V)        0.34 (vth_max)
   Wn 1.2 Wn0 0.56 Wp 1.55 Wp0 0.78        8   64.71 (sf -40 C 1.08 V)       35.76 (fs -40 C 1.08 V)       15.40 (ff 125 C 1.32 V)        0.29 (vth_max)
   Wn 1.2 Wn0 0.56 Wp 1.55 Wp0 0.8         8   64.71 (sf -40 C 1.08 V)       35.66 (fs -40 C 1.08 V)       15.55 (ff 125 C 1.32 V)        0.29 (vth_max)
   Wn 1.2 Wn0 0.56 Wp 1.55 Wp0 0.82        8   64.71 (sf -40 C 1.08 V)       35.56 (fs -40 C 1.08 V)       15.70 (ff 125 C 1.32 V)        0.29 (vth_max)
   Wn 1.25 Wn0 0.54 Wp 1.5 Wp0 0.78        8   64.29 (sf -40 C 1.08 V)       35.54 (fs -40 C 1.08 V)       15.10 (ff 125 C 1.32 V)        0.10 (hyst_min)
   Wn 1.25 Wn0 0.54 Wp 1.5 Wp0 0.8         8   64.29 (sf -40 C 1.08 V)       35.44 (fs -40 C 1.08 V)       15.25 (ff 125 C 1.32 V)        0.25 (hyst_min)
   Wn 1.25 Wn0 0.54 Wp 1.5 Wp0 0.82        8   64.29 (sf -40 C 1.08 V)       35.34 (fs -40 C 1.08 V)       15.40 (ff 125 C 1.32 V)        0.34 (vtl_min)
   Wn 1.25 Wn0 0.54 Wp 1.55 Wp0 0.78       8   64.31 (sf -40 C 1.08 V)       35.71 (fs -40 C 1.08 V)       14.90 (ff 125 C 1.32 V)       -0.10 (hyst_min)
   Wn 1.25 Wn0 0.54 Wp 1.55 Wp0 0.8        8   64.31 (sf -40 C 1.08 V)       35.61 (fs -40 C 1.08 V)       15.05 (ff 125 C 1.32 V)        0.05 (hyst_min)
   Wn 1.25 Wn0 0.54 Wp 1.55 Wp0 0.82       8   64.31 (sf -40 C 1.08 V)       35.51 (fs -40 C 1.08 V)       15.20 (ff 125 C 1.32 V)        0.20 (hyst_min)
   Wn 1.25 Wn0 0.55 Wp 1.5 Wp0 0.78        8   64.36 (sf -40 C 1.08 V)       35.54 (fs -40 C 1.08 V)       15.20 (ff 125 C 1.32 V)        0.20 (hyst_min)
   Wn 1.25 Wn0 0.55 Wp 1.5 Wp0 0.8         8   64.36 (sf -40 C 1.08 V)       35.44 (fs -40 C 1.08 V)       15.35 (ff 125 C 1.32 V)        0.35 (hyst_min)
   Wn 1.25 Wn0 0.55 Wp 1.5 Wp0 0.82        8   64.36 (sf -40 C 1.08 V)       35.34 (fs -40 C 1.08 V)       15.50 (ff 125 C 1.32 V)        0.34 (vtl_min)
   Wn 1.25 Wn0 0.55 Wp 1.55 Wp0 0.78       8   64.39 (sf -40 C 1.08 V)       35.71 (fs -40 C 1.08 V)       15.02 (ff 125 C 1.32 V)        0.02 (hyst_min)
   Wn 1.25 Wn0 0.55 Wp 1.55 Wp0 0.8        8   64.39 (sf -40 C 1.08 V)       35.61 (fs -40 C 1.08 V)       15.17 (ff 125 C 1.32 V)        0.17 (hyst_min)
   Wn 1.25 Wn0 0.55 Wp 1.55 Wp0 0.82       8   64.39 (sf -40 C 1.08 V)       35.51 (fs -40 C 1.08 V)       15.32 (ff 125 C 1.32 V)        0.32 (hyst_min)
   Wn 1.25 Wn0 0.56 Wp 1.5 Wp0 0.78        8   64.44 (sf -40 C 1.08 V)       35.54 (fs -40 C 1.08 V)       15.32 (ff 125 C 1.32 V)        0.32 (hyst_min)
   Wn 1.25 Wn0 0.56 Wp 1.5 Wp0 0.8         8   64.44 (sf -40 C 1.08 V)       35.44 (fs -40 C 1.08 V)       15.47 (ff 125 C 1.32 V)        0.44 (vtl_min)
   Wn 1.25 Wn0 0.56 Wp 1.5 Wp0 0.82        8   64.44 (sf -40 C 1.08 V)       35.34 (fs -40 C 1.08 V)       15.62 (ff 125 C 1.32 V)        0.34 (vtl_min)
   Wn 1.25 Wn0 0.56 Wp 1.55 Wp0 0.78       8   64.46 (sf -40 C 1.08 V)       35.71 (fs -40 C 1.08 V)       15.12 (ff 125 C 1.32 V)        0.12 (hyst_min)
   Wn 1.25 Wn0 0.56 Wp 1.55 Wp0 0.8        8   64.46 (sf -40 C 1.08 V)       35.61 (fs -40 C 1.08 V)       15.27 (ff 125 C 1.32 V)        0.27 (hyst_min)
   Wn 1.25 Wn0 0.56 Wp 1.55 Wp0 0.82       8   64.46 (sf -40 C 1.08 V)       35.51 (fs -40 C 1.08 V)       15.42 (ff 125 C 1.32 V)        0.42 (hyst_min)
   largest smallest margin: Wn 1.2 Wn0 0.54 Wp 1.5 Wp0 0.8, 0.49 % of VDD on vth_max

The 100 mismatch samples at tt set the smallest margin of no candidate. This
run predates the flip-flop, so its table has one column of sites.

The flip-flop
-------------

tc_schdfrbp_1 takes D into the same core as tc_schinv_1 and resets in front
of the master. The core's output n3 drives an inverter sized as the first
inverter of tc_schinv_1 (Mn3 0.74 um, Mp3 1.12 um), and a NAND of that
inverter's output n4 with RESET_B drives the master input db. No reset device
is placed in the core's stacks, and n3 carries the same load in both cells, so
the thresholds that the sweep finds for tc_schinv_1 hold for the flip-flop.
The other form, a reset device in series inside the core's stacks, would
raise V_TH and need a sweep of its own.

The bench ``hysteresis`` measures both cells on the schematic. At commit
390aba3, ``signoff sim signoff/thresh.toml hysteresis --schematic --corner C
--samples 0 --at temp=T --at vdd=V`` gave these thresholds, in percent of VDD:

=================  =============  ==========  ==========
point              cell           V_TH        V_TL
=================  =============  ==========  ==========
tt, 25 C, 1.2 V    tc_schinv_1    60.682      39.103
tt, 25 C, 1.2 V    tc_schdfrbp_1  60.681      39.086
sf, -40 C, 1.08 V  tc_schinv_1    64.526      40.331
sf, -40 C, 1.08 V  tc_schdfrbp_1  64.525      40.324
=================  =============  ==========  ==========

The sweep below ran at commit 390aba3 with 4 workers and took 8 minutes for
its 8 candidates:

.. code-block:: sh

   python -m thresh.study.sizing --wn 1.0,1.2 --wn0 0.5,0.54 --wp 1.5 --wp0 0.75,0.8 --workers 4

===============================  ===========  =============  ================  =====================
candidate (um)                   tc_schinv_1  tc_schdfrbp_1  dfrbp_area_ratio  smallest margin (row)
===============================  ===========  =============  ================  =====================
Wn 1 Wn0 0.5 Wp 1.5 Wp0 0.75     8            31             2.138, over       -0.24 (vth_max)
Wn 1 Wn0 0.5 Wp 1.5 Wp0 0.8      8            31             2.138, over       -0.24 (vth_max)
Wn 1 Wn0 0.54 Wp 1.5 Wp0 0.75    8            31             2.138, over       -0.54 (vth_max)
Wn 1 Wn0 0.54 Wp 1.5 Wp0 0.8     8            31             2.138, over       -0.54 (vth_max)
Wn 1.2 Wn0 0.5 Wp 1.5 Wp0 0.75   8            31             2.138, over       -0.35 (hyst_min)
Wn 1.2 Wn0 0.5 Wp 1.5 Wp0 0.8    8            31             2.138, over        0.02 (hyst_min)
Wn 1.2 Wn0 0.54 Wp 1.5 Wp0 0.75  8            31             2.138, over        0.15 (hyst_min)
Wn 1.2 Wn0 0.54 Wp 1.5 Wp0 0.8   8            31             2.138, over        0.49 (vth_max)
===============================  ===========  =============  ================  =====================

The first line is the starting point of the design and the last is the chosen
core, which is again the pick, with the same thresholds as in the run above.
The margins are in percent of VDD.

The generator draws the flip-flop in a frame of 31 sites, so no core in the
drawn range changes its width. At 14.88 um wide the cell covers 112.49 um2,
2.138 times the 52.6176 um2 of sg13g2_dfrbp_1, and misses the goal of 1.35.
The goal needs 19 sites or fewer (1.310), because 20 sites give 1.379.

What the sweep does not cover
-----------------------------

The sweep simulates the schematic of tc_schinv_1 only, which holds for
tc_schdfrbp_1 through its reset form. The sweep has also drawn tc_schsdfrbp_1
since that cell got its generator, after the run above, but it reports no
ratio against ``sdfrbp_area_ratio``. Mismatch at the extreme corners is
reported in the thresholds report of tc_schinv_1, not by the sweep.
