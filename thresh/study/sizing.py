# Schmitt core sizing sweep

import argparse
import itertools
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from thresh import tech
from thresh.cells import schdfrbp, schinv, schsdfrbp
from thresh.cells.router import RoutingError
from thresh.study import single_sweep, specification
from thresh.study.specification import SPECIFICATION

SCHEMATIC = Path("cells/tc_schinv_1/tc_schinv_1.spice")
CELL = "tc_schinv_1"
BENCH = "hysteresis"
FIGURES = ("vth_pct", "vtl_pct", "hyst_pct")

# Seeds other than signoff's own (1 to 100), so that the pick is judged on samples it was not chosen on
FIRST_SEED = 1001

# Each candidate width sets these schematic instances
DEVICES = {"XMn1": "wn", "XMn2": "wn", "XMn0": "wn0", "XMp1": "wp", "XMp2": "wp", "XMp0": "wp0"}

# Cells drawn with every candidate core, by generator
DRAWN = {
    schinv.NAME: schinv.draw_schinv,
    schdfrbp.NAME: schdfrbp.draw_schdfrbp,
    schsdfrbp.NAME: schsdfrbp.draw_schsdfrbp,
}

AREA_GOAL = "dfrbp_area_ratio"
AREA_FORMULA = re.compile(r"^\s*(\w+)\.area_um2\s*/\s*(\d+(?:\.\d*)?|\.\d+)\s*$")


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Candidate:
    wn: float
    wn0: float
    wp: float
    wp0: float

    @property
    def label(self):
        return f"Wn {self.wn:g} Wn0 {self.wn0:g} Wp {self.wp:g} Wp0 {self.wp0:g}"

    @property
    def sizes(self):
        """The candidate in the form of library.CORE."""
        return {"Mn1": self.wn, "Mn2": self.wn, "Mn0": self.wn0,
                "Mp1": self.wp, "Mp2": self.wp, "Mp0": self.wp0}


@dataclass(frozen=True)
class Point:
    process: str
    temp: float
    vdd: float
    seed: int | None = None

    @property
    def label(self):
        if self.seed is not None:
            return f"{self.process} sample {self.seed}"
        return f"{self.process} {self.temp:g} C {self.vdd:g} V"


@dataclass(frozen=True)
class Bound:
    row: str
    figure: str
    minimum: float | None
    maximum: float | None
    points: tuple
    statistic: str | None = None

    def margin(self, value):
        """Distance inside the bound, negative outside it."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)


@dataclass(frozen=True)
class AreaGoal:
    figure: str
    cell: str
    reference: float
    maximum: float

    def ratio(self, sites):
        return sites * tech.SITE_WIDTH * tech.CELL_HEIGHT / self.reference

    def within(self, sites):
        return self.ratio(sites) <= self.maximum


@dataclass
class Specification:
    corners: list
    samples: list
    bounds: list


@dataclass
class Result:
    candidate: Candidate
    sites: dict
    values: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


def _number_list(value, what):
    values = value if isinstance(value, list) else [value]
    if not values or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values):
        raise SizingError(f"{what} must be a number or a list of numbers, not {value!r}")
    return [float(v) for v in values]


def read_specification(path=SPECIFICATION, first_seed=FIRST_SEED):
    """Corner points, mismatch samples and bounds of the hysteresis rows."""
    try:
        text, corners = specification.read(path)
    except specification.SpecificationError as error:
        raise SizingError(str(error)) from None
    typical = corners.get("tt")
    if typical is None:
        raise SizingError(f"{path}: no tt corner for the mismatch samples")

    # Read the rows of the bench
    points, samples, bounds = set(), [], []
    for row in text.get("spec", []):
        bench, _, figure = str(row.get("figure", "")).partition(".")
        if bench != BENCH:
            continue
        name = row.get("name", "?")
        if figure not in FIGURES:
            raise SizingError(f"{path}: row {name} has figure {row['figure']!r}, not one of {FIGURES}")
        minimum, maximum = row.get("min"), row.get("max")
        if minimum is None and maximum is None:
            raise SizingError(f"{path}: row {name} has neither min nor max")
        for bound in (minimum, maximum):
            if bound is not None and (not isinstance(bound, (int, float)) or isinstance(bound, bool)):
                raise SizingError(f"{path}: row {name} has a bound that is not a number: {bound!r}")

        # A mismatch row runs at tt, the others at every corner and point
        count = row.get("samples")
        if count is not None:
            if not isinstance(count, int) or isinstance(count, bool) or count < 2:
                raise SizingError(f"{path}: row {name} has samples = {count!r}")
            process, temp, vdd = typical.process, typical.temp, typical.vdd
            wanted = [Point(process, temp, vdd, seed) for seed in range(first_seed, first_seed + count)]
            if samples and samples != wanted:
                raise SizingError(f"{path}: mismatch rows ask for different sample counts")
            samples = wanted
            row_points = wanted
        else:
            at = row.get("at", {})
            temps = _number_list(at["temp"], f"row {name} temp") if "temp" in at else None
            vdds = _number_list(at["vdd"], f"row {name} vdd") if "vdd" in at else None
            names = row.get("corners", list(corners))
            unknown = [corner for corner in names if corner not in corners]
            if unknown:
                raise SizingError(f"{path}: row {name} names unknown corner(s) {', '.join(map(str, unknown))}")
            row_points = []
            for corner in names:
                process, temp, vdd = corners[corner].process, corners[corner].temp, corners[corner].vdd
                for t, v in itertools.product(temps or [temp], vdds or [vdd]):
                    row_points.append(Point(process, t, v))
            points.update(row_points)
        bounds.append(Bound(name, figure, minimum, maximum, tuple(row_points), row.get("statistic")))
    if not bounds:
        raise SizingError(f"{path}: no row on the {BENCH} bench")
    unknown = [bound.row for bound in bounds if bound.statistic not in (None, "3sigma")]
    if unknown:
        raise SizingError(f"{path}: rows {', '.join(unknown)} use a statistic that the sweep cannot judge")
    ordered = sorted(points, key=lambda p: (single_sweep.PROCESSES.index(p.process), p.temp, p.vdd))
    return Specification(ordered, samples, bounds)


def read_goal(path=SPECIFICATION, figure=AREA_GOAL):
    """The area goal named figure, whose value is CELL.area_um2 / NUMBER."""
    try:
        text, _ = specification.read(path)
    except specification.SpecificationError as error:
        raise SizingError(str(error)) from None
    found = [goal for goal in text.get("goal", []) if goal.get("figure") == figure]
    if not found:
        raise SizingError(f"{path}: no [[goal]] with figure = {figure!r}")
    if len(found) > 1:
        raise SizingError(f"{path}: {len(found)} goals have figure = {figure!r}")
    (goal,) = found

    # Check the formula, the cell and the bound
    value = goal.get("value")
    match = AREA_FORMULA.match(value) if isinstance(value, str) else None
    if match is None:
        raise SizingError(f"{path}: goal {figure} has value {value!r}, not CELL.area_um2 / NUMBER")
    cell, reference = match.group(1), float(match.group(2))
    if reference <= 0:
        raise SizingError(f"{path}: goal {figure} divides by {match.group(2)}, which is not a positive area")
    if cell not in DRAWN:
        raise SizingError(f"{path}: goal {figure} names {cell}, which the sweep does not draw "
                          f"(it draws {', '.join(DRAWN)})")
    maximum = goal.get("max")
    if not isinstance(maximum, (int, float)) or isinstance(maximum, bool):
        raise SizingError(f"{path}: goal {figure} has max = {maximum!r}, not a number")
    return AreaGoal(figure, cell, reference, float(maximum))


def write_netlist(schematic, candidate, path):
    """The schematic with the core's widths replaced and every other device as it stands."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise SizingError(f"schematic {schematic} does not exist")
    found = set()
    lines = []
    for line in schematic.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in DEVICES:
            if not re.search(r"\bw=\S+", line):
                raise SizingError(f"{schematic}: {fields[0]} has no w=")
            width = getattr(candidate, DEVICES[fields[0]])
            line = re.sub(r"\bw=\S+", f"w={width:g}u", line)
            found.add(fields[0])
        lines.append(line)
    missing = sorted(set(DEVICES) - found)
    if missing:
        raise SizingError(f"{schematic}: no instance {', '.join(missing)}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def draw(name, candidate):
    """A layout of the cell drawn with the candidate core, and the cell's width in sites."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    width = DRAWN[name](cell, candidate.sizes)
    return layout, round(width / tech.SITE_WIDTH)


def cell_sites(candidate):
    """Sites of every drawn cell, None where the candidate cannot be drawn, and the reasons."""
    sites, reasons = {}, {}
    for name in DRAWN:
        try:
            _, sites[name] = draw(name, candidate)
        except (ValueError, RoutingError) as error:
            sites[name] = None
            reasons[name] = str(error)
    return sites, reasons


def _sweep_point(task):
    netlist, point = task
    try:
        return single_sweep.sweep(netlist, CELL, point.process, point.vdd, point.temp, seed=point.seed), None
    except (single_sweep.SweepError, OSError) as error:
        return None, str(error).splitlines()[0]


def three_sigma_low(values):
    """Mean less three sample standard deviations."""
    if len(values) < 2:
        raise SizingError("three sigma needs at least two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean - 3 * sigma


@dataclass(frozen=True)
class Judgement:
    bound: Bound
    value: float
    where: str

    @property
    def margin(self):
        return self.bound.margin(self.value)


def judge(specification, values):
    """The worst value of every bound, with the point where it occurs.

    values maps each Point to a Thresholds. A point of the specification with no value fails.
    """
    missing = [p.label for p in specification.corners + specification.samples if p not in values]
    if missing:
        raise SizingError(f"no thresholds at {len(missing)} point(s), first {missing[0]}")
    judgements = []
    for bound in specification.bounds:
        figures = [(getattr(values[p], bound.figure), p.label) for p in bound.points]
        if bound.statistic == "3sigma":
            low = three_sigma_low([value for value, _ in figures])
            judgements.append(Judgement(bound, low, f"mean less 3 sigma of {len(figures)} samples"))
            continue
        value, where = min(figures, key=lambda item: bound.margin(item[0]))
        judgements.append(Judgement(bound, value, where))
    return judgements


def extreme(specification, values, figure, greatest):
    """The greatest or least value of a figure over every corner point and sample."""
    points = specification.corners + specification.samples
    pick = max if greatest else min
    point = pick(points, key=lambda p: getattr(values[p], figure))
    return getattr(values[point], figure), point.label


def evaluate(candidates, specification, schematic, folder, workers):
    """Sweep every candidate at every point in a pool of one ngspice process a worker."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    points = specification.corners + specification.samples
    results = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for number, candidate in enumerate(candidates, start=1):
            print(f"candidate {number} of {len(candidates)}: {candidate.label}, "
                  f"drawing {', '.join(DRAWN)}", flush=True)
            sites, reasons = cell_sites(candidate)
            result = Result(candidate, sites)
            result.failures.extend(f"layout of {name}: {reason}" for name, reason in reasons.items())
            netlist = write_netlist(schematic, candidate, folder / f"candidate_{number}.spice")
            counts = ", ".join(f"{name} {count if count is not None else 'refused'}" for name, count in sites.items())
            print(f"candidate {number} of {len(candidates)}: sites {counts}, {len(points)} sweeps", flush=True)
            tasks = [(str(netlist.resolve()), point) for point in points]
            for point, (thresholds, error) in zip(points, pool.map(_sweep_point, tasks)):
                if error:
                    result.failures.append(f"{point.label}: {error}")
                else:
                    result.values[point] = thresholds
            results.append(result)
    return results


def summary(result, specification):
    """The table row of one candidate, or None when a sweep failed."""
    if len(result.values) < len(specification.corners) + len(specification.samples):
        return None
    judgements = judge(specification, result.values)
    worst = min(judgements, key=lambda j: j.margin)
    return {
        "vth": extreme(specification, result.values, "vth_pct", greatest=True),
        "vtl": extreme(specification, result.values, "vtl_pct", greatest=False),
        "hyst": extreme(specification, result.values, "hyst_pct", greatest=False),
        "judgements": judgements,
        "worst": worst,
    }


def drawn(result):
    return all(result.sites.get(name) is not None for name in DRAWN)


def best(results, specification):
    """The candidate with the largest smallest margin among those that every generator draws."""
    ranked = []
    for result in results:
        row = summary(result, specification)
        if row is not None and drawn(result):
            ranked.append((row["worst"].margin, result))
    if not ranked:
        return None
    return max(ranked, key=lambda item: item[0])[1]


def area_column(result, goal):
    sites = result.sites.get(goal.cell)
    if sites is None:
        return "-"
    return f"{goal.ratio(sites):.3f} {'within' if goal.within(sites) else 'over'}"


def table(results, specification, goal):
    header = f"{'candidate (um)':<35}"
    for name in DRAWN:
        header += f" {name:>{len(name)}}"
    header += f"  {goal.figure:<16}  {'V_TH max (point)':<29} {'V_TL min (point)':<29} " \
              f"{'hyst min (point)':<29} smallest margin (row)"
    lines = [header]
    for result in results:
        line = f"{result.candidate.label:<35}"
        for name in DRAWN:
            sites = result.sites.get(name)
            line += f" {sites if sites is not None else '-':>{len(name)}}"
        line += f"  {area_column(result, goal):<16}  "
        row = summary(result, specification)
        if row is None:
            lines.append(f"{line}failed: {result.failures[0]}")
            continue
        cells = [f"{value:6.2f} ({where})" for value, where in (row["vth"], row["vtl"], row["hyst"])]
        worst = row["worst"]
        lines.append(f"{line}{cells[0]:<29} {cells[1]:<29} {cells[2]:<29} "
                     f"{worst.margin:6.2f} ({worst.bound.row})")
    return lines


def widths(text):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of widths in um: {text!r}") from None
    if not values or any(v <= 0 for v in values):
        raise argparse.ArgumentTypeError(f"widths must be positive: {text!r}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m thresh.study.sizing",
        description="Sweep Schmitt core sizes over the specification's corner points and mismatch samples.",
    )
    parser.add_argument("--wn", type=widths, required=True, help="Mn1 and Mn2 widths, um, comma separated")
    parser.add_argument("--wn0", type=widths, required=True, help="Mn0 widths, um")
    parser.add_argument("--wp", type=widths, required=True, help="Mp1 and Mp2 widths, um")
    parser.add_argument("--wp0", type=widths, required=True, help="Mp0 widths, um")
    parser.add_argument("--spec", default=str(SPECIFICATION))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--out", default="build/study/sizing", help="folder for the candidate netlists")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)

    try:
        specification = read_specification(arguments.spec)
        goal = read_goal(arguments.spec)
        candidates = [Candidate(*sizes) for sizes in
                      itertools.product(arguments.wn, arguments.wn0, arguments.wp, arguments.wp0)]
        print(f"sizing: {len(candidates)} candidates, {len(specification.corners)} corner points and "
              f"{len(specification.samples)} mismatch samples each, {arguments.workers} workers", flush=True)
        results = evaluate(candidates, specification, arguments.schematic, arguments.out, arguments.workers)
    except SizingError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1

    # Print the table and the pick
    print("\n".join(table(results, specification, goal)))
    print(f"{goal.figure} is {goal.cell} area / {goal.reference:g} um2, at most {goal.maximum:g}, "
          f"from sites of {tech.SITE_WIDTH:g} um and a cell height of {tech.CELL_HEIGHT:g} um")
    failed = [result for result in results if result.failures]
    for result in failed:
        for failure in result.failures:
            print(f"{result.candidate.label}: {failure}", file=sys.stderr)
    pick = best(results, specification)
    if pick is None:
        print("sizing: no candidate was swept at every point and drawn as every cell", file=sys.stderr)
        return 1
    margin = summary(pick, specification)["worst"]
    print(f"largest smallest margin: {pick.candidate.label}, {margin.margin:.2f} % of VDD on {margin.bound.row}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
