The capture block
=================

capture16 brings 16 noisy pins into the clock domain. Each channel is a Schmitt
capture flop, a second synchroniser stage and an edge detector with a sticky
event flag. The RTL is ``block/rtl/capture16.v``, and ``make block`` places
and routes it with every ``tc_`` row cell, as the section Place and route
describes.

Ports
-----

========  =========  =====  ==================================================
port      direction  width  description
========  =========  =====  ==================================================
clk       input      1      system clock
rst_n     input      1      asynchronous reset, active low
pin       input      16     noisy inputs, one channel each
sample    input      1      debounce sampling enable
scan_en   input      1      scan shift enable
scan_in   input      1      scan chain input
scan_out  output     1      scan chain output
level     output     16     debounced level of each channel
event     output     16     sticky edge flags
clear     input      16     clears the event flags
irq       output     1      OR of the event flags
========  =========  =====  ==================================================

``event`` is a Verilog keyword, so the RTL declares the port as the escaped
identifier ``\event`` (with a space after it). Connect it as ``.\event (...)``.

Channels
--------

The capture flop takes ``pin[i]`` on D and feeds a generic flop, which
completes the two-stage synchroniser. The debounced level register takes the
synchroniser's output only in a cycle where ``sample`` is high, and an edge is
a change between two samples. You must pulse ``sample`` slower than the
longest bounce burst, so that at most one sample falls inside a burst and
every edge is flagged once. ``level`` is the debounced register, so it agrees
with the flags.

An edge sets ``event[i]``, which holds until ``clear[i]`` is high at a clock
edge. When an edge and a clear arrive in the same cycle, the edge wins and the
flag stays set, so no edge is lost to a clear. ``irq`` is high while any flag
is set.

The parameter ``SCAN_CHANNELS`` picks the capture cell of each channel. Bit i
set gives tc_schsdfrbp_1, clear gives tc_schdfrbp_1. The default 16'h5555
puts the scan flop on the even channels. Each capture flop is named
``channel[i].schmitt.capture`` in the hierarchy.

Reset and scan
--------------

``rst_n`` drives A of a tc_schinv_1, whose inverted output resets a two-flop
synchroniser. Reset is asserted at once and released on the second rising
clock edge, and the synchroniser's output resets every other flop, the
capture flops' RESET_B included.

The scan chain runs from ``scan_in`` through the scan capture flops in
channel order to ``scan_out``, with SCE driven by ``scan_en``. A chain of n
flops shows a bit at ``scan_out`` n clocks after it was shifted in. With no
scan channel, ``scan_out`` is ``scan_in``.

Input path
----------

A noisy pin must reach the Schmitt gate with no cell in between. An ordinary
buffer has a single threshold, so a slow ramp carrying noise would leave it as
a burst of full-swing pulses, and the Schmitt core behind it would pass every
pulse on.

From off chip, bring each pin in through the ``padres`` path of
sg13g2_IOPadAnalog, from a sensor that swings between 0 and VDD.
sg13g2_IOPadIn does not suit these pins, because its inverters have a single
threshold and turn a slow, noisy edge into a burst before the Schmitt input.

OpenROAD-flow-scripts buffers the ports by default (``DONT_BUFFER_PORTS`` is 0
in the installed flow), so the block's configuration must follow these rules:

* ``DONT_BUFFER_PORTS = 1`` in ``block/config.mk``.
* The nets of ``pin[15:0]`` and ``rst_n`` are dont_touch, so that repair steps
  cannot insert a buffer or resize a driver on them.
* The paths from ``pin[15:0]`` and ``rst_n`` are false paths, because these
  inputs are asynchronous.
* A check on the final netlist requires each of these ports to drive exactly
  one load, the Schmitt input (D of a capture flop, or A of tc_schinv_1 for
  ``rst_n``), and fails otherwise.

Testbench
---------

``make block-sim`` compiles ``block/tb/capture16_tb.v`` with Icarus Verilog
against the RTL and the cells in ``verilog/``, runs it, and leaves the log in
``build/block-sim/``. Give ``SEED=n`` to draw other bounces (the default is
1). The testbench ends with a summary line and ``PASS`` or ``FAIL``, and a
failing run exits non-zero.

The clock runs at 50 MHz and ``sample`` is high for one clock in 16. Every
channel takes 12 bouncing edges, alternately rising and falling. Each edge
starts with up to 4 bounces whose widths are drawn between 0.5 and 25 ns, so a
burst lasts at most 200 ns, shorter than the 320 ns sample period. The
testbench counts the rising edges of each flag between clears, compares them
with the edges driven and checks the level after each edge.

Icarus Verilog performs none of the cell models' timing checks, so the
testbench applies the capture flops' setup and hold window itself. It defines
``TC_VIOLATION_KEEPS_STATE`` before the models are read, so a simulator that
does run the checks leaves a violating flop's ``state`` at 0 or 1 instead of
X. The window comes from the library's typical Liberty, as ``make lib`` wrote
it in the clean-clone CI run of 80bbee5, whose largest D setup
(0.832 ns, tc_schsdfrbp_1) and hold (0.172 ns, tc_schdfrbp_1) are rounded up
to 0.9 and 0.2 ns. When a pin changes inside the
window, the flop's ``state`` is written with 0 or 1 from the seed after the
hold time. Directed edges inside the window on one channel of each capture
cell are forced once to the old value and once to the new, and each must
still be flagged once.

``tests/test_capture16_tb.py`` runs the testbench with two seeds and with no
scan channel, and checks that the testbench fails on copies of the RTL with
each deliberate bug in ``tests/faults/capture16_*.patch`` applied (an edge
lost to a clear, a flag that is not sticky and edges flagged without
sampling).

Place and route
---------------

``make block``, which ``make`` runs, places and routes capture16 with
OpenROAD-flow-scripts on the kit's ihp-sg13g2 platform. It runs
``block/flow.sh``, which checks that the library's Liberty is in ``lib/``,
empties ``build/block/``, runs the flow with ``block/config.mk`` and
``block/constraint.sdc``, prints the time of each flow step and then checks
and reports the result. The settings that differ from the platform's are
these:

=========================  ========================================================
setting                    value
=========================  ========================================================
``ADDITIONAL_SITES``       ``tc_DoubleSite``
``ADDITIONAL_LEFS``        ``lef/tc_sites.lef`` and the committed LEF of every cell
``ADDITIONAL_GDS``         every cell as ``make gds`` draws it, from ``build/gds/``
``ADDITIONAL_LIBS``        ``lib/tc_sg13g2_typ_1p20V_25C.lib``
``ADDITIONAL_TYP_LIBS``    ``lib/tc_sg13g2_typ_1p20V_25C.lib``
``ADDITIONAL_SLOW_LIBS``   ``lib/tc_sg13g2_slow_1p08V_125C.lib``
``DONT_USE_CELLS``         every ``tc_`` cell, which the RTL instantiates by name
``DONT_BUFFER_PORTS``      1, with the nets of ``pin[15:0]`` and ``rst_n`` dont_touch
``DIE_AREA``               0 0 144 144 (um)
``CORE_AREA``              20.16 22.68 123.84 120.96 (um), 26 rows, 13 row pairs
``FILL_CELLS``             sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8
``OR_SEED``                2718
``NUM_CORES``              what ``nproc`` gives
=========================  ========================================================

The core origin lies on a multiple of 0.06 um from the die origin, because the
cells' pin access was checked against the Metal2 tracks in the 7 phases that
such an origin gives. Fill is limited to fill cells, because the kit's decap
cells break rule M1.b beside some cells. The clock is 50 MHz, and the paths
from ``pin[15:0]`` and ``rst_n`` are false paths.

The flow reads the ``tc_`` cells from the library's committed Liberty in
``lib/``. With ``CORNERS`` unset, as here, every step reads only the typical
list, the kit's ``sg13g2_stdcell_typ_1p20V_25C.lib`` and
``tc_sg13g2_typ_1p20V_25C.lib``. The slow file is on the slow list for a run
that sets ``CORNERS``. The library has no fast corner yet, so no ``tc_`` file is
on the fast list. The Liberty gives delay, slew, power, capacitance,
leakage, setup, hold, recovery, removal and pulse widths, so the block's timing
reports check the ``tc_`` flip-flops as they check the kit's. ``block/flow.sh`` refuses to start when either
file is missing or empty or does not hold the library of its name.

In ``bash .ci/run`` on a clean clone of commit 2b59520, limited to 2 cores,
the block stage took 250 s. The flow's table of step times adds up to 90 s
(5_1_grt 36 s and 5_2_route 45 s), and the rest passed between the steps that
it times, as the times of the step logs show. signoff's check ``routed`` found
no DRC violation and 3122 devices matching in LVS, over 611 instances.

The cells' LEF gives each input its gate area and each output its diffusion
area, so the flow's antenna repair after global and detailed routing checks
the nets of the ``tc_`` pins too. In ``taskset -c 2,3 make block`` with
``NUM_CORES=2`` on the LEF of commit c593e14, both repairs found no antenna
violation and inserted no diode, and the placement and the picture below did
not change. OpenROAD's ``check_antennas -net NET -verbose`` on each of the 42
nets of a ``tc_`` pin in the final database put the SCD net of
``channel[0]`` nearest its limit, with a cumulative Metal3 ratio of 64.8
against 200.

The flow leaves its final database and GDS in
``build/block/results/ihp-sg13g2/capture16/base/`` (``6_final.odb`` and
``6_final.gds``), which ``signoff`` reads in its check ``routed``. The
block's DRC and LVS are that check's, because the flow's own LVS target fails
as installed.

Placement
---------

The picture shows the routed block with its ``tc_`` cells marked in orange over
Metal1 (blue) and Metal2 (grey). ``block/flow.sh`` draws it with
``python -m thresh.block.picture`` into ``build/block/capture16.png``.

.. image:: capture16_routed.png
   :width: 600

The picture and the table below come from the clean-clone CI run of 537e503
on 2 cores, whose Liberty, with the scan cell's recovery and removal taken in
every data state that loads a 1, moved 11 of the 17 ``tc_`` cells against the
table of cc28af3. The flow placed every ``tc_`` cell on a row pair, in N or
FS. The table is ``build/block/placement.rst``, written by
``python -m thresh.block.placement``, and signoff's check
``rebuilt`` compares the committed table with the one that each run of
``make check`` builds. Row pair 0 is the lowest pair of the core.

.. include:: capture16_placement.rst

Checking the placed block
-------------------------

``block/flow.sh`` runs two commands on the results of the flow: the netlist
check on the final netlist (``6_final.v``) and the placement table on the DEF
that it writes from the final database (``build/block/capture16.def``). The
flow stage fails when either fails. Each prints its progress and its failures
on stderr and exits non-zero when a check fails or its input cannot be read.

``python -m thresh.block.unbuffered 6_final.v`` reads the netlist with Yosys
and prints one line for each checked port with its net and every load on that
net. A load is any cell pin or other port on the net. The check passes only
when every port below drives exactly one load, the pin given for it:

=============  ===============================================================
port           load
=============  ===============================================================
``pin[15:0]``  D of a Schmitt flip-flop (tc_schdfrbp_1, tc_schsdfrbp_1)
``rst_n``      A of a Schmitt gate (tc_schinv_1)
=============  ===============================================================

A port may be written as a bus bit (``pin[3]``) or as an escaped name
(``\pin[3]``). Note that the scan input SCD of tc_schsdfrbp_1 is not behind
the Schmitt core and does not count. A netlist that holds more than one module,
an undeclared net, an expression or an instance connected by position is
refused, because the final netlist contains none of them. The cells and pins
that count as Schmitt inputs are listed in ``SCHMITT_INPUTS`` at the top of
``thresh/block/unbuffered.py``, which already holds the flip-flops, buffer and
inverter that are not drawn yet.

``python -m thresh.block.placement capture16.def --rst placement.rst`` prints a
table of every ``tc_`` instance, bottom to top and then left to right, with its
position in um, its row pair and its orientation, followed by the number of
instances of each cell. ``--rst`` also writes both tables to a file. The rows
of the kit's site CoreSite are counted from the lowest ROW, and row pair 0 is
made of rows 0 and 1. Because every ``tc_`` cell is double height, it must
start on an even row, so that its bottom is the bottom of a pair. The command
fails when a ``tc_`` instance starts on an odd row or off a row, lacks a row
for its upper half, is not placed, is turned to E, W, FE or FW, or lies outside
DIEAREA, and when the DEF contains no ``tc_`` instance.
