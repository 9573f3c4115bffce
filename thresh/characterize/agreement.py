# Rebuilt Liberty against the committed one

import argparse
import itertools
import math
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from thresh.characterize.search import WIDEST_NS
from thresh.study.window_table import simple_table
from thresh.views import liberty_reader
from thresh.views.liberty_reader import (CONSTRAINT_TYPES, CONSTRAINT_VARIABLES, LOAD_VARIABLE,
                                        TRANSITION_VARIABLES, LibertyError)

# Index points closer than this in ns or pF are one point
INDEX_TOLERANCE = 1e-9

# Take a difference up to a part in 1e9 over its limit as within, so that the unit
# scaling cannot turn a difference written exactly at the limit into a failure
ROUNDING = 1e-9

DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")


class AgreementError(RuntimeError):
    pass


@dataclass(frozen=True)
class Quantity:
    name: str
    unit: str
    floor: float
    share: float

    def limit(self, committed):
        return max(self.floor, self.share * abs(committed))

    @property
    def limit_text(self):
        parts = [f"{self.floor:g} {self.unit}"] if self.floor else []
        parts += [f"{self.share * 100:g} %"] if self.share else []
        return " or ".join(parts)


DELAY = Quantity("delay", "ps", 0.5, 0.01)
SLEW = Quantity("slew", "ps", 0.5, 0.01)
ENERGY = Quantity("internal energy", "fJ", 0.0, 0.01)
CAPACITANCE = Quantity("capacitance", "fF", 0.0, 0.01)
LEAKAGE = Quantity("leakage", "pW", 0.0, 0.01)
CONSTRAINT = Quantity("constraint", "ps", WIDEST_NS * 1000, 0.0)
QUANTITIES = (DELAY, SLEW, ENERGY, CAPACITANCE, LEAKAGE, CONSTRAINT)

QUANTITY_OF = {
    **{name: DELAY for name in DELAY_TABLES},
    **{name: SLEW for name in SLEW_TABLES},
    **{name: ENERGY for name in ENERGY_TABLES},
    **{name: CAPACITANCE for name in CAPACITANCES},
    "leakage_power": LEAKAGE,
    "cell_leakage_power": LEAKAGE,
    "rise_constraint": CONSTRAINT,
    "fall_constraint": CONSTRAINT,
}


@dataclass
class Entry:
    """One group of a file, with its tables or values by name, in library units."""
    description: str
    label: str
    tables: dict


@dataclass
class Point:
    quantity: Quantity
    where: str
    committed: float
    built: float

    @property
    def difference(self):
        return abs(self.built - self.committed)

    @property
    def limit(self):
        return self.quantity.limit(self.committed)

    @property
    def relative(self):
        if self.committed == 0:
            return 0.0 if self.difference == 0 else math.inf
        return self.difference / abs(self.committed)

    @property
    def share(self):
        if self.limit == 0:
            return 0.0 if self.difference == 0 else math.inf
        return self.difference / self.limit

    @property
    def within(self):
        return self.difference <= self.limit * (1 + ROUNDING)


@dataclass
class Row:
    quantity: Quantity
    points: list = field(default_factory=list)
    not_compared: int = 0

    @property
    def largest(self):
        """Point whose difference takes the largest share of its limit, the first of equals."""
        return max(self.points, key=lambda point: point.share, default=None)

    @property
    def outside(self):
        return [point for point in self.points if not point.within]


@dataclass
class Agreement:
    committed: str
    built: str
    rows: dict
    missing: list = field(default_factory=list)

    @property
    def outside(self):
        return [point for row in self.rows.values() for point in row.outside]

    @property
    def compared(self):
        return sum(len(row.points) for row in self.rows.values())

    @property
    def not_compared(self):
        return sum(row.not_compared for row in self.rows.values())

    @property
    def passed(self):
        return not self.outside and not self.missing


# Reading

def load(path):
    """Library group of a Liberty file that holds at least one cell."""
    try:
        library = liberty_reader.read(path)
    except UnicodeDecodeError:
        raise AgreementError(f"{path}: not a text file") from None
    if not library.children("cell"):
        raise AgreementError(f"{path}: library {library.name} has no cell")
    return library


def unit_factors(library):
    """Factors from the library's units to ps, ns, fF, pF, fJ and pW."""
    units = liberty_reader.units(library)
    text = library.value("voltage_unit")
    where = f"{library.path}:{library.attribute('voltage_unit').line}"
    volt = liberty_reader.unit_scale(text, "V", "voltage_unit", where)

    # Take the energy unit as the load unit times the square of the voltage unit, as Liberty does
    return {
        "ps": units.time / 1e-12,
        "ns": units.time / 1e-9,
        "fF": units.capacitance / 1e-15,
        "pF": units.capacitance / 1e-12,
        "fJ": units.capacitance * volt ** 2 / 1e-15,
        "pW": units.leakage_power / 1e-12,
    }


def add(entries, key, entry, group):
    if key in entries:
        raise AgreementError(f"{group.where}: {entry.description} appears twice")
    entries[key] = entry


def group_label(cell_name, pin_name, related, when, timing_type=None):
    source = f" from {related}" if related else ""
    condition = f" when {when}" if when else ""
    if timing_type is None:
        return f"{cell_name} {pin_name}{source}{condition}"
    return f"{cell_name} {pin_name}{source} ({timing_type}{condition})"


def entries(library):
    """Groups of every cell by key, in file order."""
    found = {}
    for cell_name, cell in liberty_reader.cells(library).items():

        # Cell leakage
        tables = {}
        if cell.attribute("cell_leakage_power") is not None:
            tables["cell_leakage_power"] = cell.number("cell_leakage_power")
        add(found, ("cell", cell_name), Entry(f"cell {cell_name}", cell_name, tables), cell)

        # Leakage of each state
        for group in cell.children("leakage_power"):
            when = group.value("when", "")
            label = f"{cell_name} when {when}" if when else cell_name
            add(found, ("leakage_power", cell_name, when),
                Entry(f"leakage_power group of {label}", label, {"leakage_power": group.number("value")}), group)

        for pin_name, pin in liberty_reader.pins(cell).items():

            # Pin capacitances
            tables = {name: pin.number(name) for name in CAPACITANCES if pin.attribute(name) is not None}
            label = f"{cell_name} {pin_name}"
            add(found, ("pin", cell_name, pin_name), Entry(f"pin {label}", label, tables), pin)

            # Timing and internal power groups in file order
            checks = {check.line: check for check in liberty_reader.constraints(library, pin)}
            for group in pin.groups:
                if group.kind == "timing":
                    timing_type = group.value("timing_type", "combinational")
                    if timing_type in CONSTRAINT_TYPES:
                        check = checks[group.line]
                        related, when, tables = check.related, check.when, dict(check.tables)
                    else:
                        related = " ".join(group.value("related_pin", "").split())
                        when = group.value("when", "")
                        tables = {name: liberty_reader.table(library, group, name)
                                  for name in DELAY_TABLES + SLEW_TABLES if group.children(name)}
                    label = group_label(cell_name, pin_name, related, when, timing_type)
                    add(found, ("timing", cell_name, pin_name, related, timing_type, when),
                        Entry(f"timing group of {label}", label, tables), group)
                elif group.kind == "internal_power":
                    related = " ".join(group.value("related_pin", "").split())
                    when = group.value("when", "")
                    label = group_label(cell_name, pin_name, related, when)
                    tables = {name: liberty_reader.table(library, group, name)
                              for name in ENERGY_TABLES if group.children(name)}
                    add(found, ("internal_power", cell_name, pin_name, related, when),
                        Entry(f"internal_power group of {label}", label, tables), group)
    return found


# Comparison

def axes(table, factors):
    """Index values of a table in ns or pF, each axis with its variable and unit."""
    found = []
    for values, variable in zip((table.index_1, table.index_2), table.variables):
        if not values:
            break
        if variable == LOAD_VARIABLE:
            unit = "pF"
        elif variable in TRANSITION_VARIABLES + CONSTRAINT_VARIABLES:
            unit = "ns"
        else:
            unit = ""
        scale = factors[unit] if unit else 1.0
        found.append((variable, unit, [value * scale for value in values]))
    return found


def shared(first, second):
    """Pairs of positions at which two indices hold the same value."""
    pairs = []
    for i, value in enumerate(first):
        for j, other in enumerate(second):
            if abs(value - other) <= INDEX_TOLERANCE:
                pairs.append((i, j))
                break
    return pairs


def value_at(table, positions):
    if len(positions) == 2:
        return table.values[positions[0]][positions[1]]
    return table.values[0][positions[0] if positions else 0]


def size(table):
    return len(table.values) * len(table.values[0])


def compare_tables(row, label, name, committed, built, factors):
    committed_axes = axes(committed, factors[0])
    built_axes = axes(built, factors[1])
    committed_variables = [axis[0] for axis in committed_axes]
    built_variables = [axis[0] for axis in built_axes]
    if committed_variables != built_variables:
        shown = [", ".join(variable or "none" for variable in variables) or "no index"
                 for variables in (committed_variables, built_variables)]
        raise AgreementError(f"{committed.where}: {name} of {label} is indexed by {shown[0]}, "
                             f"but by {shown[1]} in {built.where}")

    # Match the index points axis by axis
    pairs = [shared(first[2], second[2]) for first, second in zip(committed_axes, built_axes)]
    compared = math.prod(len(axis) for axis in pairs)
    row.not_compared += size(committed) + size(built) - 2 * compared

    # Compare the shared points in the committed file's order
    unit = row.quantity.unit
    for combination in itertools.product(*pairs):
        committed_positions = [pair[0] for pair in combination]
        built_positions = [pair[1] for pair in combination]
        index = ", ".join(f"{axis[2][position]:g} {axis[1]}".rstrip()
                          for axis, position in zip(committed_axes, committed_positions))
        where = f"{label}, {name}" + (f" at {index}" if index else "")
        row.points.append(Point(row.quantity, where,
                                value_at(committed, committed_positions) * factors[0][unit],
                                value_at(built, built_positions) * factors[1][unit]))


def points_of(value):
    return size(value) if isinstance(value, liberty_reader.Table) else 1


def compare(committed, built):
    """Every quantity of two libraries compared cell by cell, with the groups that one file lacks."""
    committed_cells = liberty_reader.cells(committed)
    built_cells = liberty_reader.cells(built)
    for library, names, other in ((built, [name for name in committed_cells if name not in built_cells], committed),
                                  (committed, [name for name in built_cells if name not in committed_cells], built)):
        if names:
            raise AgreementError(f"{library.path}: library {library.name} has no cell {', '.join(names)}, "
                                 f"which {other.path} has")

    factors = (unit_factors(committed), unit_factors(built))
    agreement = Agreement(committed.path, built.path, {quantity.name: Row(quantity) for quantity in QUANTITIES})
    committed_entries = entries(committed)
    built_entries = entries(built)

    # Compare the groups of the committed file in its order
    for key, entry in committed_entries.items():
        other = built_entries.get(key)
        if other is None:
            agreement.missing.append(f"{entry.description} is in {committed.path} only")
            for name, value in entry.tables.items():
                agreement.rows[QUANTITY_OF[name].name].not_compared += points_of(value)
            continue
        for name, value in entry.tables.items():
            row = agreement.rows[QUANTITY_OF[name].name]
            if name not in other.tables:
                agreement.missing.append(f"{name} of {entry.label} is in {committed.path} only")
                row.not_compared += points_of(value)
            elif isinstance(value, liberty_reader.Table):
                compare_tables(row, entry.label, name, value, other.tables[name], factors)
            else:
                unit = row.quantity.unit
                row.points.append(Point(row.quantity, f"{entry.label}, {name}",
                                        value * factors[0][unit], other.tables[name] * factors[1][unit]))
        for name, value in other.tables.items():
            if name not in entry.tables:
                agreement.missing.append(f"{name} of {entry.label} is in {built.path} only")
                agreement.rows[QUANTITY_OF[name].name].not_compared += points_of(value)

    # Add the groups that only the built file has
    for key, entry in built_entries.items():
        if key not in committed_entries:
            agreement.missing.append(f"{entry.description} is in {built.path} only")
            for name, value in entry.tables.items():
                agreement.rows[QUANTITY_OF[name].name].not_compared += points_of(value)
    return agreement


# Report

def relative_text(point):
    return "n/a" if math.isinf(point.relative) else f"{point.relative * 100:.3g} %"


def outside_line(point):
    unit = point.quantity.unit
    return (f"- {point.where} differs by {point.difference:.3g} {unit} ({relative_text(point)}), more than "
            f"its {point.limit:.3g} {unit}, with {point.committed:.6g} {unit} committed and "
            f"{point.built:.6g} {unit} built")


def report(agreement):
    """RST table of the largest difference of each quantity, then every point outside its limit and every
    group or table that one file lacks."""
    header = ["quantity", "compared", "not compared", "difference", "relative", "where", "limit", "verdict"]
    rows = []
    for row in agreement.rows.values():
        largest = row.largest
        if largest is None:
            shown = ["none", "none", "none"]
        else:
            shown = [f"{largest.difference:.3g} {row.quantity.unit}", relative_text(largest), largest.where]
        verdict = "outside" if row.outside else "within"
        rows.append([row.quantity.name, str(len(row.points)), str(row.not_compared), *shown,
                     row.quantity.limit_text, verdict])

    # Introduce the table
    wrap = textwrap.TextWrapper(width=79, break_on_hyphens=False, break_long_words=False).wrap
    sources = (f"{agreement.built} is compared with the committed {agreement.committed} at the index points "
               "that both files hold.")
    note = ("Each row gives the point whose difference takes the largest share of its limit, the first of "
            "equals in the committed file's order, and its difference relative to the committed value. "
            f"A delay or slew may move by {DELAY.floor:g} ps or {DELAY.share * 100:g} % of its committed "
            f"value, whichever is larger, an energy, capacitance or leakage by {ENERGY.share * 100:g} %, and "
            f"a constraint by {CONSTRAINT.floor:g} ps, the widest end bracket of a search.")
    lines = wrap(sources) + [""] + wrap(note) + [""] + simple_table(header, rows) + [""]

    # Sum up, then list the failures
    outside = agreement.outside
    if agreement.passed:
        summary = (f"All {agreement.compared} compared points are within their limits, "
                   f"{agreement.not_compared} points were not compared, and no group or table is missing.")
    else:
        summary = (f"{len(outside)} of {agreement.compared} compared points are outside their limits, "
                   f"{agreement.not_compared} points were not compared, and {len(agreement.missing)} groups "
                   "or tables are in one file only.")
    lines += wrap(summary)
    failures = [outside_line(point) for point in outside] + [f"- {text}" for text in agreement.missing]
    if failures:
        lines += [""] + failures
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m thresh.characterize.agreement",
                                     description="Compare a rebuilt Liberty file with the committed one, "
                                                 "point by point.")
    parser.add_argument("committed", help="the committed Liberty file")
    parser.add_argument("built", help="the Liberty file written after the change")
    parser.add_argument("--out", help="file for the RST table and the points outside their limits")
    arguments = parser.parse_args(argv)

    try:
        libraries = []
        for path in (arguments.committed, arguments.built):
            print(f"agreement: reading {path}", file=sys.stderr, flush=True)
            libraries.append(load(path))
        agreement = compare(*libraries)
        text = report(agreement)
    except (AgreementError, LibertyError) as error:
        print(f"agreement: error: {error}", file=sys.stderr)
        return 1

    print(text, end="")
    if arguments.out:
        try:
            Path(arguments.out).write_text(text)
        except OSError as error:
            print(f"agreement: error: {arguments.out}: {error.strerror}", file=sys.stderr)
            return 1
    return 0 if agreement.passed else 1


if __name__ == "__main__":
    sys.exit(main())
