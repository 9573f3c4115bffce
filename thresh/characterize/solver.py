# Timing options against the tight ones

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from thresh import library
from thresh.characterize import cells, characterise, deck, measure, runner, tasks, waveform
from thresh.spice import models_folder
from thresh.study.window_table import simple_table

# A delay or slew may move by this much from the tight setting's
FLOOR_NS = 0.0005
SHARE = 0.01

# Grid points of the short check: the four corners and the middle of the table
ENDS = ((0, 0), (0, -1), (-1, 0), (-1, -1), (len(tasks.SLEWS) // 2, len(tasks.LOADS) // 2))


class SolverError(RuntimeError):
    pass


@dataclass(frozen=True)
class Difference:
    cell: str
    corner: str
    point: tuple
    event: str
    pin: str
    figure: str
    tight: float
    loose: float

    @property
    def allowance(self):
        return max(FLOOR_NS, SHARE * abs(self.tight))

    @property
    def share(self):
        """The difference as a share of its allowance."""
        return abs(self.loose - self.tight) / self.allowance

    @property
    def where(self):
        slew, load = self.point
        return f"{self.cell} at {self.corner}, {self.event}, {self.pin} {self.figure} at {slew} ns and {load} pF"


def differences(cell, corner, point, tight, loose):
    """Every delay and slew of one grid point, tight against loose, in event and pin order."""
    found = []
    tight_events = {event.label: transitions for event, transitions, _ in tight}
    loose_events = {event.label: transitions for event, transitions, _ in loose}
    if list(tight_events) != list(loose_events):
        raise SolverError(f"{cell} at {corner}, {point}: the runs timed different events "
                          f"({', '.join(tight_events)} against {', '.join(loose_events)})")
    for label, transitions in tight_events.items():
        others = loose_events[label]
        if set(transitions) != set(others):
            raise SolverError(f"{cell} at {corner}, {label}: the runs moved different outputs")
        for pin, transition in transitions.items():
            for figure in ("delay", "slew"):
                found.append(Difference(cell, corner, point, label, pin, figure, getattr(transition, figure),
                                        getattr(others[pin], figure)))
    return found


def worst(found):
    """The difference that takes the largest share of its allowance, the first of equals."""
    if not found:
        raise SolverError("no delays or slews to compare")
    best = found[0]
    for difference in found[1:]:
        if difference.share > best.share:
            best = difference
    return best


def grid_points(name):
    if name == "grid":
        return [(row, column) for row in range(len(tasks.SLEWS)) for column in range(len(tasks.LOADS))]
    return sorted({(row % len(tasks.SLEWS), column % len(tasks.LOADS)) for row, column in ENDS})


def compare(characterisers, names, corners, points, report=print):
    """Differences of every delay and slew at the points, from one run of each point with each setting."""
    tight, loose = characterisers
    plan = []
    for corner in corners:
        for name in names:
            cell = tight.describe(name)
            choices = characterise.choose_sides(cell, {})
            for row, column in points:
                for setting in (tight, loose):
                    task = tasks.Task("delay", cell, corner, tasks.SLEWS[row], tasks.LOADS[column], (row, column),
                                      choices)
                    plan.append((setting, task))
    report(f"solver: {len(plan)} delay runs on {loose.workers} workers")
    outcomes = runner.run_all(plan, lambda entry: entry[0].run_single(entry[1]), loose.workers)
    found = []
    for index in range(0, len(plan), 2):
        task = plan[index][1]
        (tight_events, _), (loose_events, _) = outcomes[index], outcomes[index + 1]
        point = (tasks.SLEWS[task.position[0]], tasks.LOADS[task.position[1]])
        found += differences(task.cell.name, task.corner.name, point, tight_events, loose_events)
    return found


def summary(found):
    """An RST table of the worst difference of each cell and corner, and the verdict lines."""
    groups = {}
    for difference in found:
        groups.setdefault((difference.cell, difference.corner), []).append(difference)
    rows = []
    for (cell, corner), entries in groups.items():
        largest = worst(entries)
        change = (largest.loose - largest.tight) * 1e3
        rows.append((cell, corner, str(len(entries)), f"{change:+.2f}", f"{largest.share:.2f}",
                     f"{largest.event}, {largest.pin} {largest.figure}"))
    header = ("cell", "corner", "figures", "worst change (ps)", "of allowance", "where")
    lines = simple_table(header, rows)
    outside = [difference for difference in found if difference.share > 1.0]
    lines.append("")
    lines.append(f"{len(found)} delays and slews compared, {len(outside)} outside "
                 f"{FLOOR_NS * 1e3:g} ps or {SHARE:.0%} of the tight setting's")
    lines += [f"- outside: {difference.where}, {difference.tight * 1e3:.2f} against {difference.loose * 1e3:.2f} ps"
              for difference in outside]
    return lines, not outside


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the delay runs at the timing options with the tight ones.")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--spec", default="signoff/thresh.limits.toml")
    parser.add_argument("--work", default="build/solver")
    parser.add_argument("--cells", nargs="+", default=["tc_schinv_1", "tc_schdfrbp_1"])
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--points", choices=("ends", "grid"), default="ends")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--out", help="file for the table")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("solver: PDK_ROOT is not set", file=sys.stderr)
        return 2
    unknown = [name for name in args.cells if name not in library.CELLS]
    if unknown:
        print(f"solver: no cell named {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        corners = [entry.corner for entry in characterise.liberty_corners(args.spec)]
        if args.corners:
            corners = [corner for corner in corners if corner.name in args.corners]
            if len(corners) != len(args.corners):
                raise SolverError(f"not every corner of {' '.join(args.corners)} has a Liberty file")
        characterisers = [characterise.Characteriser(args.netlists, args.lef, models_folder(pdk_root), pdk_root,
                                                     Path(args.work) / name, args.workers, options=options)
                          for name, options in (("tight", deck.TIGHT_OPTIONS), ("timing", deck.OPTIONS))]
        found = compare(characterisers, args.cells, corners, grid_points(args.points))
        lines, passed = summary(found)
    except (SolverError, characterise.CharacteriseError, cells.CellError, runner.RunError, measure.MeasureError,
            waveform.WaveformError) as error:
        print(f"solver: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        Path(args.out).write_text(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
