# Delay grid from interpolation error

import argparse
import bisect
import itertools
import math
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from thresh.study.window_table import simple_table
from thresh.views import liberty_reader, verilog
from thresh.views.liberty_reader import LOAD_VARIABLE, TRANSITION_VARIABLES, LibertyError

# The kit's table indices, ns and pF
KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Both ends, and the entry behind every specify delay of the Verilog models
KEPT_SLEWS = (KIT_SLEWS[0], verilog.TRANSITION_NS, KIT_SLEWS[-1])
KEPT_LOADS = (KIT_LOADS[0], verilog.LOAD_PF, KIT_LOADS[-1])
SIZE = 5

# Index points closer than this in ns or pF are one point
INDEX_TOLERANCE = 1e-9

# Allowance of a delay or slew, ps and share of the 7 x 7 value
FLOOR_PS = 0.5
SHARE = 0.01

# Take an error up to a part in 1e9 over its allowance as within it
ROUNDING = 1e-9

DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")


class GridError(RuntimeError):
    pass


@dataclass(frozen=True)
class Lookup:
    """One table of a library, rows by slew and columns by load, in ps or fJ."""
    path: str
    label: str
    name: str
    values: tuple

    @property
    def scored(self):
        return self.name not in ENERGY_TABLES

    @property
    def unit(self):
        return "ps" if self.scored else "fJ"


@dataclass(frozen=True)
class Error:
    """Value interpolated from a smaller grid at a point that it leaves out, against the table's own."""
    lookup: Lookup
    slew: float
    load: float
    exact: float
    interpolated: float

    @property
    def difference(self):
        return self.interpolated - self.exact

    @property
    def relative(self):
        if self.exact == 0:
            return 0.0 if self.difference == 0 else math.inf
        return self.difference / abs(self.exact)

    @property
    def allowance(self):
        return max(FLOOR_PS, SHARE * abs(self.exact))

    @property
    def share(self):
        return abs(self.difference) / self.allowance

    @property
    def within(self):
        return self.share <= 1 + ROUNDING

    @property
    def where(self):
        return (f"{self.lookup.path}, {self.lookup.label}, {self.lookup.name} at {self.slew:g} ns, "
                f"{self.load:g} pF")


@dataclass
class Figures:
    """Largest errors of a set of tables, the first of equals in file order."""
    count: int = 0
    outside: int = 0
    worst: Error = None
    largest: Error = None
    relative: Error = None

    def add(self, error):
        self.count += 1
        if error.lookup.scored:
            if not error.within:
                self.outside += 1
            if self.worst is None or error.share > self.worst.share:
                self.worst = error
        if self.largest is None or abs(error.difference) > abs(self.largest.difference):
            self.largest = error
        if self.relative is None or abs(error.relative) > abs(self.relative.relative):
            self.relative = error


@dataclass
class Score:
    slews: tuple
    loads: tuple
    delays: Figures = field(default_factory=Figures)
    energies: Figures = field(default_factory=Figures)

    @property
    def value(self):
        """Worst delay or slew error in units of its allowance."""
        return self.delays.worst.share if self.delays.worst else 0.0


# Candidates

def position(index, point):
    for place, value in enumerate(index):
        if abs(value - point) <= INDEX_TOLERANCE:
            return place
    return None


def choices(index, kept, size, what):
    """Positions of every choice of size points of an index that holds the kept points, in a fixed order."""
    places = []
    for point in kept:
        place = position(index, point)
        if place is None:
            raise ValueError(f"kept {what} {point:g} is not a point of the index {', '.join(map(str, index))}")
        places.append(place)
    places = sorted(set(places))
    if not max(len(places), 2) <= size <= len(index):
        raise ValueError(f"a grid of {size} {what}s cannot hold the {len(places)} kept points and come from "
                         f"an index of {len(index)}")
    free = [place for place in range(len(index)) if place not in places]
    return [tuple(sorted(places + list(extra))) for extra in itertools.combinations(free, size - len(places))]


def candidates(slews=KIT_SLEWS, loads=KIT_LOADS, kept_slews=KEPT_SLEWS, kept_loads=KEPT_LOADS, size=SIZE):
    """Every grid of size slews and size loads that holds the kept points, as (slews, loads) tuples.

    Slew choices come in the outer loop and load choices in the inner one, each in the order of
    itertools.combinations over the index positions, which is the order that settles ties.
    """
    return [(tuple(slews[i] for i in rows), tuple(loads[j] for j in columns))
            for rows in choices(slews, kept_slews, size, "slew")
            for columns in choices(loads, kept_loads, size, "load")]


# Interpolation

def interval(points, value):
    """Lower position and fraction of the interval of rising points that holds value."""
    place = bisect.bisect_right(points, value) - 1

    # Extrapolate beyond the grid from its end intervals, as OpenSTA does
    place = min(max(place, 0), len(points) - 2)
    return place, (value - points[place]) / (points[place + 1] - points[place])


def bilinear(first, second, values, x, y):
    """Value at (x, y) of a table over rising indices of two points at least, values[i][j] at first[i], second[j]."""
    i, p = interval(first, x)
    j, q = interval(second, y)
    return ((1 - p) * (1 - q) * values[i][j] + p * (1 - q) * values[i + 1][j]
            + (1 - p) * q * values[i][j + 1] + p * q * values[i + 1][j + 1])


def dropped(lookup, grid, slews=KIT_SLEWS, loads=KIT_LOADS):
    """Error at every point of a table on slews and loads that grid leaves out, in table order."""
    rows = [position(slews, slew) for slew in grid[0]]
    columns = [position(loads, load) for load in grid[1]]
    if None in rows or None in columns:
        raise ValueError(f"grid {grid} is not drawn from the slews {slews} and loads {loads}")
    kept = [[lookup.values[i][j] for j in columns] for i in rows]
    errors = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            if i in rows and j in columns:
                continue
            estimate = bilinear(grid[0], grid[1], kept, slew, load)
            errors.append(Error(lookup, slew, load, lookup.values[i][j], estimate))
    return errors


def score(lookups, grid, slews=KIT_SLEWS, loads=KIT_LOADS):
    """Errors of one grid over every table, delays and slews apart from energies."""
    found = Score(*grid)
    for lookup in lookups:
        figures = found.delays if lookup.scored else found.energies
        for error in dropped(lookup, grid, slews, loads):
            figures.add(error)
    return found


def rank(lookups, grids, slews=KIT_SLEWS, loads=KIT_LOADS):
    """Scores of the grids, least first, ties in the order given."""
    return sorted((score(lookups, grid, slews, loads) for grid in grids), key=lambda found: found.value)


# Reading

def unit_factors(library):
    """Factors from the library's units to ns, pF, ps and fJ."""
    units = liberty_reader.units(library)
    attribute = library.attribute("voltage_unit")
    if attribute is None:
        raise GridError(f"{library.where}: library {library.name} has no voltage_unit")
    volt = liberty_reader.unit_scale(library.value("voltage_unit"), "V", "voltage_unit",
                                     f"{library.path}:{attribute.line}")

    # Take the energy unit as the load unit times the square of the voltage unit, as Liberty does
    return {
        "ns": units.time / 1e-9,
        "pF": units.capacitance / 1e-12,
        "ps": units.time / 1e-12,
        "fJ": units.capacitance * volt ** 2 / 1e-15,
    }


def group_label(cell_name, pin_name, related, when, timing_type=None):
    source = f" from {related}" if related else ""
    condition = f" when {when}" if when else ""
    if timing_type is None:
        return f"{cell_name} {pin_name}{source}{condition}"
    return f"{cell_name} {pin_name}{source} ({timing_type}{condition})"


def shown(points, unit):
    return f"{', '.join(f'{point:g}' for point in points)} {unit}"


def check_index(table, label, what, unit, found, kept, grid):
    """Fail unless a table's index holds every kept point and is the grid's index."""
    for point in kept:
        if position(found, point) is None:
            raise GridError(f"{table.where}: {table.kind} of {label} has no {what} {point:g} {unit} "
                            f"({shown(found, unit)}), which every grid keeps")
    if len(found) != len(grid) or any(position(grid, point) != place for place, point in enumerate(found)):
        raise GridError(f"{table.where}: {table.kind} of {label} is on the {what}s {shown(found, unit)}, "
                        f"not on the grid's {shown(grid, unit)}")


def lookup_of(library, group, name, label, factors, slews, loads, kept_slews, kept_loads):
    """One table in ps or fJ, checked against the grid."""
    table = liberty_reader.table(library, group, name)
    variables = table.variables if table.index_2 else table.variables[:1]
    if not table.index_2 or variables[0] not in TRANSITION_VARIABLES or variables[1] != LOAD_VARIABLE:
        names = ", ".join(variable or "none" for variable in variables) if table.index_1 else "no index"
        raise GridError(f"{table.where}: {name} of {label} is not indexed by input transition, then output "
                        f"load ({names})")

    check_index(table, label, "slew", "ns", [value * factors["ns"] for value in table.index_1], kept_slews, slews)
    check_index(table, label, "load", "pF", [value * factors["pF"] for value in table.index_2], kept_loads, loads)
    scale = factors["fJ" if name in ENERGY_TABLES else "ps"]
    return Lookup(library.path, label, name, tuple(tuple(value * scale for value in row) for row in table.values))


def load(path, slews=KIT_SLEWS, loads=KIT_LOADS, kept_slews=KEPT_SLEWS, kept_loads=KEPT_LOADS):
    """Delay, slew and energy tables of a Liberty file, in file order, all on the grid of slews and loads."""
    try:
        library = liberty_reader.read(path)
    except UnicodeDecodeError:
        raise GridError(f"{path}: not a text file") from None
    factors = unit_factors(library)
    found = []
    for cell_name, cell in liberty_reader.cells(library).items():
        for pin_name, pin in liberty_reader.pins(cell).items():
            for group in pin.groups:

                # Delay and slew tables of timing arcs, energies of internal power
                if group.kind == "timing":
                    names = DELAY_TABLES + SLEW_TABLES
                    timing_type = group.value("timing_type", "combinational")
                elif group.kind == "internal_power":
                    names = ENERGY_TABLES
                    timing_type = None
                else:
                    continue
                related = " ".join(group.value("related_pin", "").split())
                label = group_label(cell_name, pin_name, related, group.value("when", ""), timing_type)
                for name in dict.fromkeys(child.kind for child in group.groups if child.kind in names):
                    found.append(lookup_of(library, group, name, label, factors, slews, loads,
                                           kept_slews, kept_loads))

    if not any(lookup.scored for lookup in found):
        raise GridError(f"{path}: library {library.name} has no delay or slew table")
    return found


# Report

def number(value):
    return f"{value:.12g}"


def relative_text(error):
    return "n/a" if math.isinf(error.relative) else f"{error.relative * 100:+.3g} %"


def error_text(error):
    unit = error.lookup.unit
    return f"{error.difference:+.3g} {unit} ({relative_text(error)}) at {error.where}"


def candidate_row(found):
    largest, relative = found.delays.largest, found.delays.relative
    if largest is None:
        worst_ps, worst_percent = "0", "0"
    else:
        worst_ps = f"{abs(largest.difference):.3g}"
        worst_percent = "n/a" if math.isinf(relative.relative) else f"{abs(relative.relative) * 100:.3g}"
    return [", ".join(map(number, found.slews)), ", ".join(map(number, found.loads)), f"{found.value:.3f}",
            worst_ps, worst_percent]


def report(paths, lookups, ranked, slews=KIT_SLEWS, loads=KIT_LOADS):
    """RST table of the ranked grids, the chosen one as Python tuples, and its largest errors."""
    chosen = ranked[0]
    wrap = textwrap.TextWrapper(width=79, break_on_hyphens=False, break_long_words=False).wrap
    tables = sum(lookup.scored for lookup in lookups)

    # Introduce the table
    size = f"{len(chosen.slews)} x {len(chosen.loads)}"
    intro = (f"Each candidate keeps {size} of the {len(slews)} x {len(loads)} points of the {tables} delay and "
             f"slew tables of {' and '.join(map(str, paths))}. At each point that it drops, the value "
             "interpolated bilinearly in the index values from the kept points, as OpenSTA does, is set "
             f"against the table's own. The score is the worst error in units of its allowance, "
             f"{FLOOR_PS:g} ps or {SHARE * 100:g} % of the table's value, whichever is larger, and the "
             "candidates are sorted by score, the first of equals in candidate order. Worst ps and worst % "
             "are the largest error in ps and the largest relative error.")
    header = ["slews (ns)", "loads (pF)", "score", "worst ps", "worst %"]
    lines = wrap(intro) + [""] + simple_table(header, [candidate_row(found) for found in ranked]) + [""]

    # Give the chosen grid
    equals = sum(found.value == chosen.value for found in ranked)
    if equals > 1:
        lines += wrap(f"{equals} candidates share the least score, and the first of them is taken.") + [""]
    lines += [f"The chosen grid, in ns and pF, of {len(ranked)} candidates::", "",
              f"    SLEWS = ({', '.join(map(number, chosen.slews))})",
              f"    LOADS = ({', '.join(map(number, chosen.loads))})", ""]

    # State its largest errors
    delays, energies = chosen.delays, chosen.energies
    if delays.worst is None:
        lines += wrap("The chosen grid drops no point of the tables.")
        return "\n".join(lines) + "\n"
    verdict = ("so every dropped delay and slew is within its allowance" if not delays.outside else
               f"and {delays.outside} of its {delays.count} dropped delay and slew points are outside their "
               "allowance")
    lines += wrap(f"Its worst delay or slew error takes {delays.worst.share:.3f} of its allowance, {verdict}. "
                  "Energies are given for information and not scored.") + [""]
    lines += [f"- worst against the allowance: {delays.worst.share:.3f} of {delays.worst.allowance:.3g} ps, "
              f"{error_text(delays.worst)}",
              f"- largest delay or slew error in ps: {error_text(delays.largest)}",
              f"- largest delay or slew error in %: {error_text(delays.relative)}"]
    if energies.largest is not None:
        lines += [f"- largest energy error in fJ: {error_text(energies.largest)}",
                  f"- largest energy error in %: {error_text(energies.relative)}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m thresh.characterize.grid",
                                     description="Choose the smaller delay grid whose interpolation error "
                                                 "against the 7 x 7 tables is least.")
    parser.add_argument("libraries", nargs="+", metavar="LIB", help="Liberty file on the kit's 7 x 7 grid")
    parser.add_argument("--out", help="file for the RST table, the chosen grid and its largest errors")
    arguments = parser.parse_args(argv)

    # Read every file before printing, so that a failure leaves its one line on stderr
    try:
        lookups = [(path, load(path)) for path in arguments.libraries]
    except (GridError, LibertyError) as error:
        print(f"grid: error: {error}", file=sys.stderr)
        return 1
    for path, found in lookups:
        scored = sum(lookup.scored for lookup in found)
        print(f"grid: {path}: {scored} delay and slew tables, {len(found) - scored} energy tables",
              file=sys.stderr)

    # Score every candidate
    grids = candidates()
    print(f"grid: scoring {len(grids)} candidate grids", file=sys.stderr, flush=True)
    every = [lookup for _, found in lookups for lookup in found]
    ranked = rank(every, grids)
    text = report(arguments.libraries, every, ranked)

    print(text, end="")
    if arguments.out:
        try:
            Path(arguments.out).write_text(text)
        except OSError as error:
            print(f"grid: error: {arguments.out}: {error.strerror}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
