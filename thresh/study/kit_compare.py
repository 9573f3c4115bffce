# Cell against kit cell

import argparse
import os
import re
import sys
import textwrap
from pathlib import Path

from thresh.study.window_table import simple_table
from thresh.views import liberty_reader
from thresh.views.liberty_reader import LibertyError

KIT_FOLDER = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KIT_FILE = re.compile(r"^sg13g2_stdcell_(?P<process>[a-z]+)_(?P<volts>\d+)p(?P<millivolts>\d+)V_"
                      r"(?P<temperature>m?\d+)C\.lib$")

# First point of the kit's delay grid
TRANSITION_NS = 0.0186
LOAD_PF = 0.001

CLOCK = "CLK"
OUTPUT = "Q"
INPUTS = ("CLK", "D", "RESET_B")


class CompareError(RuntimeError):
    pass


def kit_file(folder, voltage, temperature):
    """The kit's Liberty whose file name gives this voltage and temperature."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CompareError(f"{folder}: no such folder of kit Liberty files")
    matches = []
    for path in sorted(folder.glob("*.lib")):
        match = KIT_FILE.match(path.name)
        if not match:
            continue
        volts = float(f"{match['volts']}.{match['millivolts']}")
        degrees = float(match["temperature"].replace("m", "-"))
        if abs(volts - voltage) < 1e-6 and abs(degrees - temperature) < 1e-6:
            matches.append(path)
    if len(matches) != 1:
        found = "no" if not matches else f"{len(matches)}"
        raise CompareError(f"{folder}: {found} kit Liberty files for {voltage:g} V and {temperature:g} C")
    return matches[0]


def corner(library):
    return library.number("nom_voltage"), library.number("nom_temperature")


def clock_arc(library, cell, units):
    """CLK to Q rise and fall delays in ps at the first grid point."""
    pin = liberty_reader.pin(cell, OUTPUT)
    arcs = [timing for timing in liberty_reader.timings(pin)
            if timing.value("related_pin", "") == CLOCK
            and timing.value("timing_type", "") in ("rising_edge", "falling_edge")]
    # Take the unconditional arc where a scan cell also has one for SCE
    if len(arcs) > 1:
        arcs = [timing for timing in arcs if timing.attribute("when") is None]
    if len(arcs) != 1:
        count = "no" if not arcs else f"{len(arcs)}"
        raise CompareError(f"{pin.where}: {OUTPUT} of {cell.name} has {count} clock arcs from {CLOCK} "
                           "that could be compared")
    delays = []
    for kind in ("cell_rise", "cell_fall"):
        table = liberty_reader.table(library, arcs[0], kind)
        if table.position(TRANSITION_NS, LOAD_PF, units) != (0, 0):
            raise CompareError(f"{table.where}: {kind} of {cell.name} does not start at {TRANSITION_NS} ns "
                               f"and {LOAD_PF} pF")
        delays.append(table.values[0][0] * units.time / 1e-12)
    return delays


def figures(library, cell_name):
    """Figures of one cell by row name, in ps, fF, pW and um2."""
    units = liberty_reader.units(library)
    cell = liberty_reader.cell(library, cell_name)
    rise, fall = clock_arc(library, cell, units)
    values = {
        f"{CLOCK} to {OUTPUT} rise": (rise, "ps"),
        f"{CLOCK} to {OUTPUT} fall": (fall, "ps"),
    }
    for name in INPUTS:
        capacitance = liberty_reader.pin(cell, name).number("capacitance")
        values[f"capacitance of {name}"] = (capacitance * units.capacitance / 1e-15, "fF")
    values["mean leakage"] = (cell.number("cell_leakage_power") * units.leakage_power / 1e-12, "pW")
    values["area"] = (cell.number("area"), "um2")
    return values


def comparison(ours, kit, cell_name, kit_cell_name):
    ours_figures = figures(ours, cell_name)
    kit_figures = figures(kit, kit_cell_name)
    rows = []
    for name, (value, unit) in ours_figures.items():
        kit_value = kit_figures[name][0]
        if kit_value == 0:
            raise CompareError(f"{kit.path}: {name} of {kit_cell_name} is zero, so it has no ratio")
        rows.append([name, unit, f"{value:.5g}", f"{kit_value:.5g}", f"{value / kit_value:.3f}"])
    voltage, temperature = corner(ours)
    title = f"{cell_name} beside {kit_cell_name}, {voltage:g} V and {temperature:g} C"
    note = (f"Delays are the first entry of cell_rise and cell_fall, at {TRANSITION_NS * 1000:g} ps input "
            f"transition and {LOAD_PF * 1000:g} fF load, and the leakage is cell_leakage_power. "
            "The ratio is ours over the kit's.")
    header = ["figure", "unit", cell_name, kit_cell_name, "ratio"]
    sources = f"Ours is read from {ours.path} ({ours.name}), the kit's from {kit.path} ({kit.name})."
    wrap = textwrap.TextWrapper(width=79, break_on_hyphens=False, break_long_words=False).wrap
    return [title, "=" * len(title), ""] + wrap(sources) + [""] + wrap(note) + [""] + simple_table(header, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m thresh.study.kit_compare",
                                     description="Table of a library cell beside the kit cell of the same corner.")
    parser.add_argument("lib", help="Liberty file of the library")
    parser.add_argument("--cell", default="tc_schdfrbp_1", help="cell of the library (default tc_schdfrbp_1)")
    parser.add_argument("--kit-cell", default="sg13g2_dfrbp_1", help="kit cell (default sg13g2_dfrbp_1)")
    parser.add_argument("--kit-folder", help=f"folder of the kit's Liberty (default $PDK_ROOT/{KIT_FOLDER})")
    arguments = parser.parse_args(argv)

    try:
        folder = arguments.kit_folder
        if folder is None:
            if not os.environ.get("PDK_ROOT"):
                raise CompareError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
            folder = Path(os.environ["PDK_ROOT"]) / KIT_FOLDER
        print(f"kit_compare: reading {arguments.lib}", file=sys.stderr, flush=True)
        ours = liberty_reader.read(arguments.lib)
        kit_path = kit_file(folder, *corner(ours))
        print(f"kit_compare: reading {kit_path}", file=sys.stderr, flush=True)
        kit = liberty_reader.read(kit_path)
        if any(abs(a - b) > 1e-6 for a, b in zip(corner(kit), corner(ours))):
            raise CompareError(f"{kit_path}: nom_voltage and nom_temperature differ from {arguments.lib}")
        lines = comparison(ours, kit, arguments.cell, arguments.kit_cell)
    except (CompareError, LibertyError) as error:
        print(f"kit_compare: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
