# Threshold window tables

import argparse
import csv
import math
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from thresh.study import specification
from thresh.study.single_sweep import PROCESSES
from thresh.study.specification import SPECIFICATION

COLUMNS = ("row", "where", "value", "unit", "netlist")
UNIT = "% of VDD"
FIGURES = ("vth", "vtl", "hyst")
NAMES = {"vth": "V_TH", "vtl": "V_TL", "hyst": "hysteresis"}
SHORT_NAMES = {"vth": "V_TH", "vtl": "V_TL", "hyst": "hyst"}
CORNER_ROWS = {"vth_max": "vth", "vth_min": "vth", "vtl_min": "vtl", "vtl_max": "vtl", "hyst_min": "hyst"}
SAMPLE_ROWS = {"vth_mc": "vth", "vtl_mc": "vtl", "hyst_mc": "hyst"}
ROWS = CORNER_ROWS | SAMPLE_ROWS

# Head the columns as the reports do, because signoff marks an extracted run as layout
RUN_LABELS = {"schematic": "sch.", "layout": "ext."}

# Samples are held to the corner bound on the side where mismatch closes the window
SAMPLE_BOUNDS = {"vth": "vth_max", "vtl": "vtl_min", "hyst": "hyst_min"}

# Rows that carry the same figure agree to the printed digits
AGREEMENT = 1e-6

# The bench measures several cells, and a point keeps the worst of their values
WORST = {"vth": max, "vtl": min, "hyst": min}

# Notes under the headings of a run with several values a figure
NOTES = {
    "Corner points": "The values.csv of signoff holds the values of every cell in the bench without naming the "
                     "cell, and merges equal values. Each entry is therefore the worst value at its point, that is "
                     "the greatest V_TH, the least V_TL and the least hysteresis.",
    "Mismatch": "Each sample enters the statistics with its worst value, as in the corner points.",
    "Window": "The worst point of each row is sought over every value, so vth_max and vth_min can take "
              "different values of the same point.",
    "Samples outside the window": "Each sample is judged by its worst value.",
}

WHERE = re.compile(r"(?P<corner>[^\s=,]+)(?P<changes>(?: [^\s=]+=\S+)*)(?: sample (?P<seed>\d+))?")


class WindowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    temp: float
    vdd: float

    @property
    def label(self):
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V"

    @property
    def order(self):
        return (PROCESSES.index(self.process), self.temp, self.vdd, self.corner)


@dataclass(frozen=True)
class Bound:
    row: str
    figure: str
    limit: float
    upper: bool

    @property
    def text(self):
        return f"{'at most' if self.upper else 'at least'} {self.limit:g}"

    def margin(self, value):
        """Distance inside the bound, negative outside it."""
        return self.limit - value if self.upper else value - self.limit


@dataclass(frozen=True)
class Specification:
    corners: dict
    bounds: dict


@dataclass
class Run:
    path: Path
    netlist: str
    corners: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)
    label: str = ""
    readings: dict = field(default_factory=dict)
    sample_readings: dict = field(default_factory=dict)

    def values(self, point, figure):
        """Every value of a figure at a corner point, or the table's one value where none were kept."""
        return self.readings.get(point, {}).get(figure, (self.corners[point][figure],))

    @property
    def several(self):
        """Whether some point or sample holds more than one value of a figure."""
        groups = list(self.readings.values())
        groups += [figures for seeds in self.sample_readings.values() for figures in seeds.values()]
        return any(len(values) > 1 for figures in groups for values in figures.values())


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float


@dataclass(frozen=True)
class Worst:
    bound: Bound
    value: float
    point: Point

    @property
    def margin(self):
        return self.bound.margin(self.value)


@dataclass(frozen=True)
class Outside:
    figure: str
    bound: Bound
    count: int
    total: int
    value: float
    point: Point
    seed: int


def read_specification(path=SPECIFICATION):
    """Corners and the five window bounds of the specification."""
    try:
        text, corners = specification.read(path)
    except specification.SpecificationError as error:
        raise WindowError(str(error)) from None

    # Take each window row's own side of the bound
    rows = {str(entry.get("name")): entry for entry in text.get("spec", [])}
    bounds = {}
    for name, figure in CORNER_ROWS.items():
        if name not in rows:
            raise WindowError(f"{path}: no row {name}")
        side = name.rsplit("_", 1)[1]
        limit = rows[name].get(side)
        if not isinstance(limit, (int, float)) or isinstance(limit, bool):
            raise WindowError(f"{path}: row {name} has no numeric {side}")
        bounds[name] = Bound(name, figure, float(limit), side == "max")
    return Specification(corners, bounds)


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise WindowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WindowError(f"{where}: {text!r} is not a finite number")
    return value


def parse_where(text, specification, line):
    """The point and sample number of a where column, with temp and vdd defaulting to the corner's."""
    match = WHERE.fullmatch(text)
    if not match:
        raise WindowError(f"{line}: cannot read the point {text!r}")
    name = match["corner"]
    corner = specification.corners.get(name)
    if corner is None:
        raise WindowError(f"{line}: corner {name!r} is not in the specification")
    conditions = {"temp": corner.temp, "vdd": corner.vdd}
    for change in match["changes"].split():
        key, _, value = change.partition("=")
        if key not in conditions:
            raise WindowError(f"{line}: {text!r} changes {key}, which the window tables do not follow")
        conditions[key] = _number(value, line)
    seed = int(match["seed"]) if match["seed"] else None
    return Point(name, corner.process, conditions["temp"], conditions["vdd"]), seed


def _store(values, row, value, line):
    # Refuse a repeated value, because signoff merges equal values and a repeat points to two files joined together
    found = values.setdefault(row, [])
    if any(abs(earlier - value) <= AGREEMENT for earlier in found):
        raise WindowError(f"{line}: row {row} repeats {value:g} for this point")
    found.append(value)


def _listing(values):
    return " and ".join(f"{value:g}" for value in values)


def _figures(values, where):
    """Every value of each figure, once the rows that carry it are found to hold the same values."""
    found = {}
    for row, readings in values.items():
        readings = tuple(sorted(readings))
        first, earlier = found.setdefault(ROWS[row], (row, readings))
        if len(earlier) != len(readings) or any(abs(one - other) > AGREEMENT for one, other in zip(earlier, readings)):
            raise WindowError(f"{where}: {row} is {_listing(readings)} but {first} is {_listing(earlier)}")
    missing = [NAMES[figure] for figure in FIGURES if figure not in found]
    if missing:
        raise WindowError(f"{where} lacks {' and '.join(missing)}")
    return {figure: readings for figure, (_, readings) in found.items()}


def _worst_figures(readings):
    return {figure: WORST[figure](values) for figure, values in readings.items()}


def read_values(path, specification):
    """Corner points and mismatch samples of a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise WindowError(f"{path} does not exist")
    corners, samples, netlists = {}, {}, set()
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None:
            raise WindowError(f"{path} is empty")
        missing = [column for column in COLUMNS if column not in reader.fieldnames]
        if missing:
            raise WindowError(f"{path} lacks column {', '.join(missing)}")
        for record in reader:
            line = f"{path}:{reader.line_num}"
            if None in record or None in record.values():
                raise WindowError(f"{line}: expected {len(reader.fieldnames)} fields")
            row = record["row"]
            if row not in ROWS:
                continue

            # Check the unit and read the number
            if record["unit"] != UNIT:
                raise WindowError(f"{line}: row {row} is in {record['unit']!r}, not {UNIT!r}")
            value = _number(record["value"], line)
            netlists.add(record["netlist"])

            # File the value under its point, or under its sample
            point, seed = parse_where(record["where"], specification, line)
            if row in CORNER_ROWS:
                if seed is not None:
                    raise WindowError(f"{line}: corner row {row} is given at a sample")
                _store(corners.setdefault(point, {}), row, value, line)
            else:
                if seed is None:
                    raise WindowError(f"{line}: mismatch row {row} has no sample number")
                _store(samples.setdefault(point, {}).setdefault(seed, {}), row, value, line)

    if not corners:
        raise WindowError(f"{path} has no corner point of rows {', '.join(CORNER_ROWS)}")
    if len(netlists) > 1:
        raise WindowError(f"{path} mixes netlists {', '.join(sorted(netlists))}")

    # Require every figure at every point and sample
    run = Run(path, netlists.pop())
    run.label = RUN_LABELS.get(run.netlist, run.netlist)
    for point in sorted(corners, key=lambda p: p.order):
        run.readings[point] = _figures(corners[point], f"{path}: {point.label}")
        run.corners[point] = _worst_figures(run.readings[point])
    for point in sorted(samples, key=lambda p: p.order):
        run.sample_readings[point] = {seed: _figures(figures, f"{path}: {point.label} sample {seed}")
                                      for seed, figures in sorted(samples[point].items())}
        run.samples[point] = {seed: _worst_figures(readings) for seed, readings in run.sample_readings[point].items()}
    return run


def spread(values):
    """Count, mean, sample standard deviation, least and greatest."""
    if len(values) < 2:
        raise WindowError(f"a spread needs at least two samples, not {len(values)}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return Spread(len(values), mean, sigma, min(values), max(values))


def nearest(run, point, bound):
    """The value of a corner point with the smallest margin to a bound."""
    return min(run.values(point, bound.figure), key=bound.margin)


def worst(run, bound):
    """The corner point and value with the smallest margin to a bound, the first in table order on a tie."""
    point = min(run.corners, key=lambda p: (bound.margin(nearest(run, p, bound)), p.order))
    return Worst(bound, nearest(run, point, bound), point)


def misses(run, bounds):
    """Every corner point and bound with a value outside it."""
    found = []
    for point in run.corners:
        for bound in bounds.values():
            value = nearest(run, point, bound)
            if bound.margin(value) < 0:
                found.append(Worst(bound, value, point))
    return found


def outside(run, bounds):
    """Samples past the bound on each figure's closing side, with the worst sample."""
    found = []
    for figure, row in SAMPLE_BOUNDS.items():
        bound = bounds[row]
        values = [(figures[figure], point, seed) for point, seeds in run.samples.items()
                  for seed, figures in seeds.items()]
        count = sum(1 for value, _, _ in values if bound.margin(value) < 0)
        value, point, seed = min(values, key=lambda item: (bound.margin(item[0]), item[1].order, item[2]))
        found.append(Outside(figure, bound, count, len(values), value, point, seed))
    return found


def name_runs(runs):
    """Tell two runs of the same netlist apart by their place on the command line."""
    if len(runs) == 2 and runs[0].label == runs[1].label:
        for number, run in enumerate(runs, start=1):
            run.label = f"{run.label} {number}"
    return runs


def plural(count, noun):
    return f"{count} {noun}{'s' * (count != 1)}"


def simple_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    border = "  ".join("=" * width for width in widths)
    lines = [border, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), border]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [border]


def heading(text, several=False):
    lines = [text, "-" * len(text), ""]
    if several:
        lines += textwrap.wrap(NOTES[text], width=79) + [""]
    return lines


def corner_table(runs):
    points = sorted({point for run in runs for point in run.corners}, key=lambda p: p.order)
    header = ["corner", "temp (C)", "VDD (V)"]
    for figure in FIGURES:
        header += [f"{SHORT_NAMES[figure]} {run.label}" if len(runs) > 1 else SHORT_NAMES[figure] for run in runs]
    rows = []
    for point in points:
        row = [point.corner, f"{point.temp:g}", f"{point.vdd:.2f}"]
        for figure in FIGURES:
            row += [f"{run.corners[point][figure]:.2f}" if point in run.corners else "n/a" for run in runs]
        rows.append(row)
    return simple_table(header, rows)


def mismatch_table(runs):
    points = sorted({point for run in runs for point in run.samples}, key=lambda p: p.order)
    rows = []
    for point in points:
        for figure in FIGURES:
            for run in runs:
                if point not in run.samples:
                    continue
                values = [figures[figure] for figures in run.samples[point].values()]
                try:
                    found = spread(values)
                except WindowError as error:
                    raise WindowError(f"{run.path}: {point.label}: {error}") from None
                rows.append([point.label, NAMES[figure], run.label, str(found.count), f"{found.mean:.2f}",
                             f"{found.sigma:.2f}", f"{found.least:.2f}", f"{found.greatest:.2f}"])
    return simple_table(["point", "figure", "run", "samples", "mean", "sigma", "least", "greatest"], rows)


def window_table(runs, bounds):
    rows = []
    for run in runs:
        for bound in bounds.values():
            found = worst(run, bound)
            rows.append([run.label, bound.row, bound.text, f"{found.value:.2f}", found.point.label, f"{found.margin:.2f}"])
    return simple_table(["run", "row", "limit", "worst", "point", "margin"], rows)


def miss_lines(runs, bounds):
    rows = [[run.label, miss.bound.row, miss.bound.text, miss.point.label, f"{miss.value:.2f}", f"{miss.margin:.2f}"]
            for run in runs for miss in misses(run, bounds)]
    if not rows:
        return ["Every corner point lies inside the window."]
    return ["Corner points outside the window:", ""] + simple_table(
        ["run", "row", "limit", "point", "value", "margin"], rows)


def outside_table(runs, bounds):
    rows = []
    for run in runs:
        if not run.samples:
            continue
        for found in outside(run, bounds):
            rows.append([run.label, NAMES[found.figure], found.bound.text, f"{found.count} of {found.total}",
                         f"{found.value:.2f}", found.point.label, str(found.seed)])
    return simple_table(["run", "figure", "limit", "outside", "worst", "point", "sample"], rows)


def plain_lines(runs, bounds):
    lines = []
    for run in runs:
        if not run.samples:
            continue
        for found in outside(run, bounds):
            lines.append(f"miss {found.figure} {found.count} of {found.total}, worst {found.value:.2f} "
                         f"at sample {found.seed} ({found.point.label}, {run.label})")
    return lines


def report(runs, specification):
    bounds = specification.bounds
    sampled = [run for run in runs if run.samples]
    several = any(run.several for run in runs)
    sections = [heading("Corner points", several) + corner_table(runs)]
    if sampled:
        sections.append(heading("Mismatch", several) + mismatch_table(sampled))
    sections.append(heading("Window", several) + window_table(runs, bounds) + [""] + miss_lines(runs, bounds))
    if sampled:
        sections.append(heading("Samples outside the window", several) + outside_table(sampled, bounds) + [""]
                        + plain_lines(sampled, bounds))
    return [line for section in sections for line in section + [""]][:-1]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m thresh.study.window_table",
        description="Tables of the threshold window from the spec/values.csv that signoff writes.",
    )
    parser.add_argument("values", help="spec/values.csv of signoff run or signoff sim")
    parser.add_argument("--compare", metavar="OTHER", help="a second values.csv, in the second column of each figure")
    parser.add_argument("--spec", default=str(SPECIFICATION), help="specification with the window bounds")
    arguments = parser.parse_args(argv)

    try:
        specification = read_specification(arguments.spec)
        runs = []
        for path in filter(None, (arguments.values, arguments.compare)):
            run = read_values(path, specification)
            count = sum(len(seeds) for seeds in run.samples.values())
            several = ", several values a figure, worst shown" if run.several else ""
            print(f"window_table: {path}: {run.netlist}, {plural(len(run.corners), 'corner point')}, "
                  f"{plural(count, 'sample')}{several}", file=sys.stderr, flush=True)
            runs.append(run)
        lines = report(name_runs(runs), specification)
    except WindowError as error:
        print(f"window_table: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
