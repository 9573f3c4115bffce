# Placement of the tc_ cells

import argparse
import math
import re
import sys
from collections import Counter, namedtuple
from dataclasses import dataclass, field
from pathlib import Path

from thresh.study.window_table import simple_table

# Kit rows, which every tc_ cell spans in pairs
KIT_SITE = "CoreSite"
ROW_HEIGHT = 3.78
PREFIX = "tc_"
ORIENTATIONS = ("N", "FS", "FN", "S")

# DEF statements and sections that the table does not need
STATEMENTS = {"VERSION", "NAMESCASESENSITIVE", "DIVIDERCHAR", "BUSBITCHARS", "TECHNOLOGY", "HISTORY", "TRACKS",
              "GCELLGRID", "COMPONENTMASKSHIFT"}
SECTIONS = {"PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "PINS", "PINPROPERTIES",
            "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS"}

TOKEN = re.compile(r'#.*|"[^"]*"|[()]|[^\s()]+')


class PlacementError(RuntimeError):
    pass


Component = namedtuple("Component", "name cell status x y orientation line")


@dataclass
class Design:
    name: str = ""
    units: int = 0
    die: tuple = ()
    rows: list = field(default_factory=list)
    components: list = None


class Reader:
    def __init__(self, path):
        self.path, self.position, self.line = path, 0, 0
        self.tokens = [(number, word) for number, text in enumerate(path.read_text(errors="replace").splitlines(), 1)
                       for word in TOKEN.findall(text) if not word.startswith("#")]

    def fail(self, message):
        raise PlacementError(f"{self.path}:{self.line}: {message}")

    def next(self):
        if self.position >= len(self.tokens):
            raise PlacementError(f"{self.path}: ends before END DESIGN")
        self.line, word = self.tokens[self.position]
        self.position += 1
        return word

    def statement(self):
        return list(iter(self.next, ";"))

    def number(self, word):
        return int(word) if re.fullmatch(r"-?\d+", word) else self.fail(f"{word!r} where an integer is expected")

    def point(self, words):
        if words[:1] != ["("] or words[3:4] != [")"]:
            self.fail(f"{' '.join(words[:4])!r} is not a point ( x y )")
        return self.number(words[1]), self.number(words[2])


def read_component(reader, words):
    """Read one entry of COMPONENTS: name cell [+ PLACED ( x y ) orientation] ..."""
    options = [index for index, word in enumerate(words) if word == "+"]
    if len(words) < 2 or options[:1] not in ([], [2]):
        reader.fail(f"component {' '.join(words[:3])!r} is not name, cell and + options")
    status, x, y, orientation = "UNPLACED", 0, 0, ""
    for index in options:
        option = words[index + 1:index + 7]
        if option[:1] in (["PLACED"], ["FIXED"], ["COVER"]):
            (x, y), status, orientation = reader.point(option[1:5]), option[0], (option[5:6] or [""])[0]
            if orientation not in ("N", "S", "E", "W", "FN", "FS", "FE", "FW"):
                reader.fail(f"component {words[0]} has no orientation after its point")
    return Component(re.sub(r"\\(.)", r"\1", words[0]), words[1], status, x, y, orientation, reader.line)


def read_def(path):
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path}: no such file")
    reader, design = Reader(path), Design()

    # Walk the top-level statements and sections up to END DESIGN
    while (word := reader.next()) != "END":
        if word in SECTIONS:
            previous = ""
            while (inside := reader.next()) != word or previous != "END":
                previous = inside
            continue
        if word == "COMPONENTS":
            count, design.components = reader.number(reader.next()), []
            if reader.next() != ";":
                reader.fail("no ; after the count of COMPONENTS")
            while (word := reader.next()) == "-":
                design.components.append(read_component(reader, reader.statement()))
            if (word, reader.next()) != ("END", "COMPONENTS") or count != len(design.components):
                reader.fail(f"COMPONENTS gives {count} entries and does not end after {len(design.components)}")
            continue
        words = reader.statement()
        if word == "DESIGN" and len(words) == 1:
            design.name = words[0]
        elif word == "UNITS" and words[:2] == ["DISTANCE", "MICRONS"] and len(words) == 3:
            design.units = reader.number(words[2])
        elif word == "DIEAREA" and len(words) >= 8 and len(words) % 4 == 0:
            xs, ys = zip(*(reader.point(words[index:index + 4]) for index in range(0, len(words), 4)))
            design.die = (min(xs), min(ys), max(xs), max(ys))
        elif word == "ROW" and len(words) >= 5:
            design.rows.append((words[1], reader.number(words[3])))
        elif word not in STATEMENTS:
            reader.fail(f"unexpected statement {' '.join([word, *words][:4])!r}")
    if reader.next() != "DESIGN":
        reader.fail("END outside a section")

    # Require what the table is built from
    found = {"DESIGN": design.name, "UNITS DISTANCE MICRONS": design.units > 0, "DIEAREA": design.die,
             "COMPONENTS": design.components is not None}
    if not all(found.values()):
        raise PlacementError(f"{path}: no {', '.join(name for name, value in found.items() if not value)}")
    return design


def place(design, path):
    """Return each tc_ component with its row pair, bottom to top and left to right."""
    height = round(ROW_HEIGHT * design.units)
    rows = {y for site, y in design.rows if site == KIT_SITE}
    if not rows:
        raise PlacementError(f"{path}: no ROW of the kit's site {KIT_SITE}")
    cells = sorted((component for component in design.components if component.cell.startswith(PREFIX)),
                   key=lambda component: (component.y, component.x, component.name))
    if not cells:
        raise PlacementError(f"{path}: no {PREFIX} instance among {len(design.components)} components")

    # Collect every misplaced cell before failing
    placed, problems = [], []
    x_low, y_low, x_high, y_high = design.die
    for cell in cells:
        row, offset = divmod(cell.y - min(rows), height)
        if cell.status not in ("PLACED", "FIXED"):
            problem = f"is {cell.status}, not PLACED or FIXED"
        elif cell.orientation not in ORIENTATIONS:
            problem = f"is turned to {cell.orientation}, where a row cell takes {', '.join(ORIENTATIONS)}"
        elif not (x_low <= cell.x <= x_high and y_low <= cell.y <= y_high):
            problem = "lies outside DIEAREA"
        elif offset or cell.y not in rows:
            problem = f"at y = {micrometres(cell.y, design.units)} um does not start on a {KIT_SITE} row"
        elif row % 2:
            problem = f"starts on row {row}, the top of row pair {row // 2}, not on the bottom of a pair"
        elif cell.y + height not in rows:
            problem = f"starts on row {row}, which has no {KIT_SITE} row above it for the upper half"
        else:
            placed.append((cell, row // 2))
            continue
        problems.append(f"{path}:{cell.line}: {cell.name} ({cell.cell}) {problem}")
    if problems:
        raise PlacementError("\n".join(problems))
    return placed


def micrometres(value, units):
    return f"{value / units:.{math.ceil(math.log10(units))}f}"


def report(design, placed):
    rows = [(f"``{cell.name}``", cell.cell, micrometres(cell.x, design.units), micrometres(cell.y, design.units),
             str(pair), cell.orientation) for cell, pair in placed]
    counts = Counter(cell.cell for cell, pair in placed)
    return [*simple_table(("instance", "cell", "x, um", "y, um", "row pair", "orientation"), rows), "",
            *simple_table(("cell", "instances"), [(name, str(counts[name])) for name in sorted(counts)])]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m thresh.block.placement",
        description="Table of the tc_ cells in a placed DEF, each of which must start on the bottom row of a pair.",
    )
    parser.add_argument("def_file", metavar="DEF", help="final DEF of the flow")
    parser.add_argument("--rst", metavar="OUT", help="also write the tables to this reStructuredText file")
    arguments = parser.parse_args(argv)

    try:
        design = read_def(arguments.def_file)
        print(f"placement: {arguments.def_file}: design {design.name}, {len(design.rows)} rows, "
              f"{len(design.components)} components", file=sys.stderr, flush=True)
        placed = place(design, arguments.def_file)
        lines = report(design, placed)
        if arguments.rst:
            header = [f".. Written by python -m thresh.block.placement from {Path(arguments.def_file).name}", ""]
            Path(arguments.rst).write_text("\n".join(header + lines) + "\n")
    except (PlacementError, OSError) as error:
        for line in str(error).splitlines():
            print(f"placement: error: {line}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    print(f"placement: {len(placed)} {PREFIX} instances, each on the bottom row of a pair", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
