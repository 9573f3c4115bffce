The capture block
=================

capture16 brings 16 noisy pins into the clock domain. Each channel is a Schmitt
capture flop, a second synchroniser stage and an edge detector with a sticky
event flag. The block is not built yet, and ``signoff/pending`` keeps its rows
open.

Input path
----------

A noisy pin must reach the Schmitt gate with no cell in between. An ordinary
buffer has a single threshold, so a slow ramp carrying noise would leave it as
a burst of full-swing pulses, and the Schmitt core behind it would pass every
pulse on. OpenROAD-flow-scripts buffers the ports by default
(``DONT_BUFFER_PORTS`` is 0 in the installed flow), so the block's
configuration must follow these rules:

* ``DONT_BUFFER_PORTS = 1`` in ``block/config.mk``.
* The nets of ``pin[15:0]`` and ``rst_n`` are dont_touch, so that repair steps
  cannot insert a buffer or resize a driver on them.
* The paths from ``pin[15:0]`` and ``rst_n`` are false paths, because these
  inputs are asynchronous.
* A check on the final netlist requires each of these ports to drive exactly
  one load, the Schmitt input (D of a capture flop, or A of tc_schinv_1 for
  ``rst_n``), and fails otherwise.

Checking the placed block
-------------------------

Two commands check the results of the flow. Run them on the final netlist and
DEF that OpenROAD-flow-scripts writes (``6_final.v`` and ``6_final.def`` in the
block's results folder). Each prints its progress and its failures on stderr
and exits non-zero when a check fails or its input cannot be read.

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

``python -m thresh.block.placement 6_final.def --rst placement.rst`` prints a
table of every ``tc_`` instance, bottom to top and then left to right, with its
position in um, its row pair and its orientation, followed by the number of
instances of each cell. ``--rst`` also writes both tables to a file. The rows
of the kit's site CoreSite are counted from the lowest ROW, and row pair 0 is
made of rows 0 and 1. Because every ``tc_`` cell is double height, it must
start on an even row, so that its bottom is the bottom of a pair. The command
fails when a ``tc_`` instance starts on an odd row or off a row, lacks a row
for its upper half, is not placed, is turned to E, W, FE or FW, or lies outside
DIEAREA, and when the DEF contains no ``tc_`` instance.
