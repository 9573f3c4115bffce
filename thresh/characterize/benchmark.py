# Characterisation cost against its budget

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Design review R2
BUDGET_RUNS = 2500

# Characterisation stage
STAGE_MINUTES = 15
STAGE_CORES = 2
STAGE_CORNERS = 2
STAGE_CPU_SECONDS = STAGE_MINUTES * 60 * STAGE_CORES


@dataclass(frozen=True)
class CellClass:
    name: str
    cap: float
    measured_by: str


# CPU s a corner and the measured cell of each class
ONE_INPUT = CellClass("one-input", 15.0, "tc_schinv_1")
FLIP_FLOP = CellClass("flip-flop", 100.0, "tc_schdfrbp_1")
SECOND_PIN = CellClass("second-pin flip-flop", 200.0, "tc_schsdfrbp_1")

# Cells of the design and of the first release
PLAN = {
    "tc_schinv_1": ONE_INPUT,
    "tc_schbuf_1": ONE_INPUT,
    "tc_schinv_4": ONE_INPUT,
    "tc_schdfrbp_1": FLIP_FLOP,
    "tc_schdfsbp_1": FLIP_FLOP,
    "tc_schdfrbp_2": FLIP_FLOP,
    "tc_schsdfrbp_1": SECOND_PIN,
    "tc_schdfbbp_1": SECOND_PIN,
    "tc_schedfrbp_1": SECOND_PIN,
    "tc_schsdfrbp_2": SECOND_PIN,
}
FIRST_RELEASE = tuple(name for name in PLAN if name not in ("tc_schdfrbp_2", "tc_schsdfrbp_2"))
DESIGN = tuple(PLAN)

# Log lines
NAME = r"([^\s,:]+)"
COST = r"(\d+) runs, (\d+\.\d) CPU s, (\d+\.\d) ns simulated"
CELL_LINE = re.compile(rf"characterize: {NAME} at {NAME}: {COST}")
KIND_LINE = re.compile(rf"characterize: {NAME} at {NAME}, {NAME}: {COST}")
TOTAL_LINE = re.compile(rf"characterize: {COST}, (\d+) s wall time on (\d+) workers?")
PROGRESS_LINE = re.compile(rf"characterize: progress {NAME} at {NAME}: (\d+) of (\d+) tasks, "
                           r"(\d+) runs, (\d+\.\d) CPU s so far")
KIND = re.compile(r"delay|constraint-data-\w+|constraint-clear|constraint-pulse|clear-probe|clock-probe"
                  r"|capacitance|leakage")


class BenchmarkError(ValueError):
    pass


@dataclass(frozen=True)
class Cost:
    runs: int = 0
    cpu_seconds: float = 0.0
    simulated_ns: float = 0.0

    def __add__(self, other):
        return Cost(self.runs + other.runs, self.cpu_seconds + other.cpu_seconds,
                    self.simulated_ns + other.simulated_ns)


@dataclass
class Costs:
    cells: dict = field(default_factory=dict)
    kinds: dict = field(default_factory=dict)
    total: Cost = Cost()
    wall_seconds: int = 0
    workers: int = 0
    progress: int = 0

    def corners(self):
        """Cost of all cells at each corner, in the order that the log first names them."""
        found = {}
        for (_, corner), cost in self.cells.items():
            found[corner] = found.get(corner, Cost()) + cost
        return found


def state(value, limit):
    # Allow a millionth, so that tenths which add up to exactly a limit stay inside
    return "inside" if value <= limit + 1e-6 else "over"


def cost_of(runs, cpu, simulated):
    return Cost(int(runs), float(cpu), float(simulated))


def check_sum(where, what, stated, parts, items):
    """Fail unless the parts give the stated runs exactly, and CPU s and ns to their printed rounding."""
    found = sum(parts, Cost())
    tolerance = 0.05 * len(parts) + 0.05
    if found.runs != stated.runs:
        raise BenchmarkError(f"{where}: {what} has {stated.runs} runs, but its {items} add up to {found.runs}")
    if state(abs(found.cpu_seconds - stated.cpu_seconds), tolerance) == "over":
        raise BenchmarkError(f"{where}: {what} has {stated.cpu_seconds:.1f} CPU s, "
                             f"but its {items} add up to {found.cpu_seconds:.1f}")
    if state(abs(found.simulated_ns - stated.simulated_ns), tolerance) == "over":
        raise BenchmarkError(f"{where}: {what} has {stated.simulated_ns:.1f} ns simulated, "
                             f"but its {items} add up to {found.simulated_ns:.1f}")


def read(text, source="log"):
    """Costs of each cell, corner and kind of run, and the run's totals, from the characteriser's output."""
    if not text.strip():
        raise BenchmarkError(f"{source} is empty")
    costs = Costs()
    cell_lines, kind_lines, totals = {}, {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith("characterize:") or " runs, " not in line:
            continue
        where = f"{source}, line {number}"

        # Check progress for form only
        if PROGRESS_LINE.fullmatch(line):
            costs.progress += 1
            continue

        # Keep each kind of run
        kind = KIND_LINE.fullmatch(line)
        if kind:
            name, corner, label, *figures = kind.groups()
            if not KIND.fullmatch(label):
                raise BenchmarkError(f"{where}: {label} is not a kind of run that the benchmark knows")
            kinds = costs.kinds.setdefault((name, corner), {})
            if label in kinds:
                raise BenchmarkError(f"{where}: {name} at {corner}, {label} is reported twice")
            kinds[label] = cost_of(*figures)
            kind_lines.setdefault((name, corner), number)
            continue

        # Keep each cell and corner
        cell = CELL_LINE.fullmatch(line)
        if cell:
            name, corner, *figures = cell.groups()
            if name not in PLAN:
                raise BenchmarkError(f"{where}: {name} is not in the plan, so no cap is known for it")
            if (name, corner) in costs.cells:
                raise BenchmarkError(f"{where}: {name} at {corner} is reported twice")
            costs.cells[(name, corner)] = cost_of(*figures)
            cell_lines[(name, corner)] = number
            continue

        total = TOTAL_LINE.fullmatch(line)
        if total:
            totals.append((number, total.groups()))
            continue

        # Refuse a cost line of another form, so that no cost goes uncounted
        raise BenchmarkError(f"{where}: cannot read the cost line {line!r}")

    # Find exactly one total and some cells
    if not costs.cells:
        raise BenchmarkError(f"{source}: no line gives a cell's runs and CPU seconds")
    if len(totals) != 1:
        raise BenchmarkError(f"{source}: {len(totals)} lines give the run's totals, where exactly one must")
    number, (runs, cpu, simulated, wall, workers) = totals[0]
    costs.total = cost_of(runs, cpu, simulated)
    costs.wall_seconds, costs.workers = int(wall), int(workers)

    # Pair cell lines with kind lines
    for (name, corner), line in kind_lines.items():
        if (name, corner) not in costs.cells:
            raise BenchmarkError(f"{source}, line {line}: {name} at {corner} has kind lines but no cell line")
    for (name, corner), line in cell_lines.items():
        if (name, corner) not in costs.kinds:
            raise BenchmarkError(f"{source}, line {line}: {name} at {corner} has no kind lines")

    # Add up kinds to cells and cells to the total
    for (name, corner), cost in costs.cells.items():
        check_sum(f"{source}, line {cell_lines[(name, corner)]}", f"{name} at {corner}", cost,
                  list(costs.kinds[(name, corner)].values()), "kinds")
    check_sum(f"{source}, line {number}", "the run", costs.total, list(costs.cells.values()), "cells")
    return costs


def load(path):
    """Costs from a log file, failing on a missing file as on a garbled one."""
    path = Path(path)
    if not path.exists():
        raise BenchmarkError(f"{path} does not exist")
    if not path.is_file():
        raise BenchmarkError(f"{path} is not a file")
    return read(path.read_text(errors="replace"), str(path))


def rst_table(header, rows):
    widths = [max(len(row[index]) for row in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def join(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return "\n".join([rule, join(header), rule, *(join(row) for row in rows), rule])


def cell_table(costs):
    """An RST table of each cell and corner against its cap, with a row of all cells for each corner."""
    rows = []
    for (name, corner), cost in costs.cells.items():
        cap = PLAN[name].cap
        rows.append((name, corner, str(cost.runs), f"{cost.simulated_ns:.1f}", f"{cost.cpu_seconds:.1f}",
                     f"{cap:.0f}", state(cost.cpu_seconds, cap)))
    for corner, cost in costs.corners().items():
        cap = sum(PLAN[name].cap for name, at in costs.cells if at == corner)
        rows.append(("all cells", corner, str(cost.runs), f"{cost.simulated_ns:.1f}", f"{cost.cpu_seconds:.1f}",
                     f"{cap:.0f}", state(cost.cpu_seconds, cap)))
    header = ("cell", "corner", "transients", "simulated ns", "CPU s", "cap CPU s", "verdict")
    return rst_table(header, rows)


def kind_table(costs):
    """An RST table of each kind of run of each cell and corner, with its CPU time per simulated ns."""
    rows = []
    for (name, corner), kinds in costs.kinds.items():
        for label, cost in kinds.items():
            rate = f"{1000 * cost.cpu_seconds / cost.simulated_ns:.1f}" if cost.simulated_ns else "none"
            rows.append((name, corner, label, str(cost.runs), f"{cost.simulated_ns:.1f}",
                         f"{cost.cpu_seconds:.1f}", rate))
    header = ("cell", "corner", "kind", "transients", "simulated ns", "CPU s", "CPU ms per ns")
    return rst_table(header, rows)


@dataclass
class Projection:
    label: str
    cells: tuple
    corners: tuple
    figures: dict

    def classes(self):
        return list(dict.fromkeys(PLAN[name] for name in self.cells))

    def count(self, cell_class):
        return sum(PLAN[name] == cell_class for name in self.cells)

    def cpu_seconds(self, cell_class=None, corner=None):
        """CPU s of one class or all, at one corner or all, or None where a class is not measured."""
        classes = [cell_class] if cell_class else self.classes()
        corners = [corner] if corner else self.corners
        figures = [self.figures[(each, at)] for each in classes for at in corners]
        return None if None in figures else sum(figures)

    def caps(self, cell_class=None):
        classes = [cell_class] if cell_class else self.classes()
        return sum(each.cap * self.count(each) for each in classes) * len(self.corners)

    def missing(self):
        """Each class without a measurement, with the corners where its cell was not measured."""
        found = {}
        for (cell_class, corner), figure in self.figures.items():
            if figure is None:
                found.setdefault(cell_class, []).append(corner)
        return found


def project(costs, label, cells):
    """CPU s of a set of cells, each taking the figure of the measured cell of its class at each corner."""
    corners = tuple(costs.corners())
    projection = Projection(label, tuple(cells), corners, {})
    for cell_class in projection.classes():
        count = projection.count(cell_class)
        for corner in corners:
            measured = costs.cells.get((cell_class.measured_by, corner))
            projection.figures[(cell_class, corner)] = None if measured is None else count * measured.cpu_seconds
    return projection


def projections(costs):
    """Projections of the first release and of the design."""
    return [project(costs, "first release", FIRST_RELEASE), project(costs, "design", DESIGN)]


def projection_table(found):
    """An RST table of each projection by class and in all."""
    corners = found[0].corners

    def figure(value):
        return "none" if value is None else f"{value:.1f}"

    rows = []
    for projection in found:
        for cell_class in [*projection.classes(), None]:
            cpu = projection.cpu_seconds(cell_class)
            caps = projection.caps(cell_class)
            rows.append((projection.label, cell_class.name if cell_class else "all classes",
                         str(projection.count(cell_class) if cell_class else len(projection.cells)),
                         *(figure(projection.cpu_seconds(cell_class, corner)) for corner in corners),
                         figure(cpu), figure(None if cpu is None else cpu / STAGE_CORES / 60),
                         f"{caps:.0f}", "none" if cpu is None else state(cpu, caps)))
    header = ("cells", "class", "count", *(f"{corner} CPU s" for corner in corners), "all corners CPU s",
              f"min on {STAGE_CORES} cores", "caps CPU s", "verdict")
    return rst_table(header, rows)


def projection_lines(found):
    """One line for each projection against its caps, or for each class that it lacks, and the stage."""
    lines = []
    for projection in found:
        title = f"{projection.label}, {len(projection.cells)} cells"
        missing = projection.missing()
        for cell_class, corners in missing.items():
            lines.append(f"{title}: not projected, because the {cell_class.name} class has no measurement of "
                         f"{cell_class.measured_by} at {' and '.join(corners)}")
        if missing:
            continue
        cpu = projection.cpu_seconds()
        caps = projection.caps()
        lines.append(f"{title}: {cpu:.1f} CPU s at {' and '.join(projection.corners)}, "
                     f"{cpu / STAGE_CORES / 60:.1f} min on {STAGE_CORES} cores, {state(cpu, caps)} the caps' "
                     f"{caps:.0f} CPU s")
        if projection.cells != FIRST_RELEASE:
            continue
        if len(projection.corners) != STAGE_CORNERS:
            lines.append(f"{title}: not comparable with the stage's {STAGE_CPU_SECONDS} CPU s, "
                         f"which count {STAGE_CORNERS} corners")
        else:
            lines.append(f"{title}: {state(cpu, STAGE_CPU_SECONDS)} the stage's {STAGE_CPU_SECONDS} CPU s, "
                         f"{STAGE_MINUTES} min on {STAGE_CORES} cores")
    return lines


def verdicts(costs):
    """One line for each corner's transients and one for each cell and corner against its cap."""
    lines = []
    for corner, cost in costs.corners().items():
        lines.append(f"{corner}: {cost.runs} transients, {state(cost.runs, BUDGET_RUNS)} the budget of {BUDGET_RUNS}")
    for (name, corner), cost in costs.cells.items():
        cap = PLAN[name].cap
        lines.append(f"{name} at {corner}: {cost.cpu_seconds:.1f} CPU s, {state(cost.cpu_seconds, cap)} its cap "
                     f"of {cap:.0f} CPU s for the {PLAN[name].name} class")
    lines.append(f"wall time: {costs.wall_seconds / 60:.1f} min on {costs.workers} workers")
    return lines


def report(costs):
    """The whole benchmark as RST text."""
    found = projections(costs)
    sections = [
        "Cost of each cell and corner against its cap", cell_table(costs),
        "Cost of each kind of run", kind_table(costs),
        "Projection from the measured cell of each class", projection_table(found),
        "\n".join(projection_lines(found)),
        "\n".join(verdicts(costs)),
        f"{costs.total.runs} transients, {costs.total.cpu_seconds:.1f} CPU s and {costs.total.simulated_ns:.1f} ns "
        f"simulated in all, {costs.wall_seconds} s wall time",
    ]
    return "\n\n".join(sections) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Report the characteriser's cost against its budget.")
    parser.add_argument("log", help="the characteriser's printed output")
    parser.add_argument("--out", help="file for the RST tables and verdicts")
    args = parser.parse_args(argv)
    try:
        costs = load(args.log)
    except BenchmarkError as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1
    text = report(costs)
    print(text, end="")
    if args.out:
        Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
