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
