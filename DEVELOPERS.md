# Working on thresh-capture

The README describes the library and its two commands. This page is for you if
you change it.

## Where a cell lives

A cell needs five places, and a new one is not done until all of them agree:

| place | what to add |
| --- | --- |
| `cells/CELL/CELL.spice` | the schematic, written apart from the layout, with the kit's port order (outputs first, then inputs, VDD, VSS) |
| `thresh/cells/` | a generator registered in `GENERATORS`, reusing `core.schmitt_core` and the PCells in `thresh/pcells/` |
| `thresh/library.py` | the cell in `CELLS`, which the generators, the LEF writer and the tests follow |
| `thresh/views/lef.py` | the signal pins in `PIN_DIRECTIONS`, in the schematic's port order, because signoff's lvs compares that order with the LEF |
| `signoff/thresh.toml` | the cell in `library.cells`, and in a bench where it has a Schmitt input |

Then run `make update-views`, commit the LEF, and drop the cell's row from
`signoff/pending`.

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

When you change `library.CORE`, give every cell's schematic the same widths,
run `make update-views` and commit the LEF. The fault `cut_mn0` quotes the
schematic's core lines, so regenerate it in the same commit.

## Benches

signoff runs the bench `hysteresis` as a command, `thresh.bench_runner`, which
wraps the deck in `benches/` with signoff's header and netlist. The deck's
`.tran` maximum step must use the parameter `retry_scale`, because the runner
reruns a transient that stopped with "timestep too small" at a smaller step.
Any other ngspice error, or a measure that prints no value, fails the run.

While you design, `signoff sim signoff/thresh.toml hysteresis --schematic`
prints the figures of the schematic. Each `--at` takes one name, so give
`--at temp=-40,25,125 --at vdd=1.08,1.2,1.32` for the corner grid. Note that
`--corner ss` moves the mismatch rows to ss as well.

## Planted faults

A fault is a patch under `tests/faults/` whose first lines say that it is a
deliberate test bug. To make one, edit a clean checkout, write `git diff` under
that header and restore the files. A patch stops applying when the lines it
touches change, so regenerate it in the same commit as such a change and run
`signoff run signoff/thresh.toml --only faults`.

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
