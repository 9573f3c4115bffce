# thresh-capture

thresh-capture is a small cell library for IHP SG13G2 whose cells take slow,
noisy edges from off-chip sensors and switches. Every cell starts with the same
CMOS Schmitt trigger, the cascode form of "Full-swing Low Voltage BiCMOS/CMOS
Schmitt Trigger" (Dokić, Pešić-Brđanin, Pajkanović), and is drawn double
height (7.56 um) on its own site `tc_DoubleSite`, so it sits in a pair of the
kit's 3.78 um rows beside sg13g2 cells.

| cell | function | size | state |
| --- | --- | --- | --- |
| tc_schinv_1 | Y = !A, Schmitt input | 8 sites, 3.84 by 7.56 um (as `make` prints it) | drawn, DRC and LVS clean, Liberty at tt and ss |
| tc_schdfrbp_1 | D flip-flop, Schmitt D input, async active-low reset | 31 sites, 14.88 by 7.56 um | drawn, DRC and LVS clean, Liberty at tt and ss, area goal not met |
| tc_schsdfrbp_1 | scan D flip-flop, Schmitt D input, async active-low reset | 35 sites, 16.80 by 7.56 um | drawn, DRC and LVS clean, Liberty at tt and ss, area goal not met |

capture16, a 16-input capture block in `block/`, places and routes the three
cells with OpenROAD-flow-scripts on every run (`doc/capture16.rst`). The other
flip-flops, the buffer and the larger drives are not drawn yet.
`signoff/pending` lists every part that is still open.

## Commands

You need two commands, run from the top of a clone:

| command | what it does |
| --- | --- |
| `make` | sets up a Python environment in `build/venv`, draws every cell into `build/gds/`, writes LEF into `build/lef/`, extracts each cell into `build/extracted/`, characterises each cell into `build/lib/`, writes the Verilog models into `build/verilog/` and places and routes capture16 into `build/block/` |
| `make check` | runs `make`, the capture block's testbench, the unit tests and then `signoff run signoff/thresh.toml` |

`make update-views` copies the rebuilt LEF and Liberty over the committed
files in `lef/` and `lib/`, and then the Verilog models, which `make verilog`
writes from the committed typical Liberty, over `verilog/`. Commit them with the change that moved them,
because sign-off compares the two.
`make block` runs only the block's flow and `make block-sim` only its
testbench. `make lib` prints its progress as it runs and also writes
`build/lib/benchmark.rst`, the transients, simulated ns and CPU seconds of
each cell, corner and kind of run against the characterisation's budget in
CPU seconds, with the projection for eight and ten cells.

## Sign-off

The library is judged by `signoff`, a sign-off command installed on the
machine (`signoff help` describes it). The project configures it in
`signoff/thresh.toml`, which includes the specification
`signoff/thresh.limits.toml`, and runs it whole. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`, which CI prints on every run.

## Tools

The build uses the tools already installed on the machine, where `make check`
finds them on the path:

| tool | used for |
| --- | --- |
| Python 3.11 with the `klayout` module (`$PYTHON_EXE`) | the layout generators and LEF writer |
| KLayout and the kit's DRC deck | DRC, run by `signoff` |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| ngspice 45 with the kit's models | benches and the characteriser, `thresh.characterize` |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the capture block's testbench |
| OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow`), with OpenROAD and OpenSTA | placing and routing capture16 |
| `signoff` | sign-off |
| pytest and docutils (installed from PyPI into `build/venv`) | unit tests, and converting every document in `doc/` |
| Yosys | reading the capture block's final netlist in `thresh.block.unbuffered` |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`.

## Documents

| document | contents |
| --- | --- |
| `doc/core_sizing.rst` | how the Schmitt core was sized over the 45 corner points, from `python -m thresh.study.sizing` |
| `doc/tc_schdfrbp_1.rst` | the flip-flop: function, circuit, floorplan and its sign-off figures |
| `doc/tc_schsdfrbp_1.rst` | the scan flip-flop: function, circuit, floorplan and size |
| `doc/tc_schinv_1_thresholds.rst` | V_TH, V_TL and hysteresis of tc_schinv_1 at the five process corners and over mismatch, schematic against layout |
| `doc/characterisation.rst` | how the Liberty files are characterised: conventions, side states, power, leakage and run counts |
| `doc/design_review.rst` | the failing cases found in the plan, their fixes and what covers them |
| `doc/capture16.rst` | the capture block: ports, channels, input path, testbench and the checks on its final netlist and DEF |

## Layout

| path | contents |
| --- | --- |
| `thresh/` | the Python package: `tech.py`, `library.py`, `pcells/`, `cells/`, `views/`, `characterize/`, `study/`, `block/` |
| `cells/CELL/` | SPICE schematic of each cell, written apart from the layout |
| `lef/`, `lib/`, `verilog/` | committed views |
| `block/` | the capture block's RTL (`rtl/`) and testbench (`tb/`) |
| `benches/` | ngspice benches that `signoff` runs |
| `signoff/` | `thresh.toml`, the locked `thresh.limits.toml`, and `pending` |
| `tests/` | unit tests, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | the user guide, the design review and the reports |
