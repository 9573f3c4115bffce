# Verilog models from Liberty

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from thresh.views import liberty_reader
from thresh.views.liberty_reader import LibertyError

GENERATOR = "thresh.views.verilog"
SUPPLIES = ("VDD", "VSS")

# Table entry behind every specify delay, in ns and pF
# Every timing check limit is interpolated at the same transition, on the constrained and the related pin.
TRANSITION_NS = 0.0966
LOAD_PF = 0.0234

# Timing types written as module paths
EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}
ASYNCHRONOUS = {"clear": "1'b0", "preset": "1'b1"}
PATH_TYPES = ("combinational",) + tuple(EDGES) + tuple(ASYNCHRONOUS)

# Timing types of input pins, and those that the header lists and the model leaves out
CONSTRAINT_TYPES = liberty_reader.CONSTRAINT_TYPES
UNWRITTEN_TYPES = ("minimum_period",)

# Timing checks
TABLE_EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
FAMILIES = {"setup": "setuphold", "hold": "setuphold", "recovery": "recrem", "removal": "recrem"}
PAIRS = {"setuphold": ("setup", "hold"), "recrem": ("recovery", "removal")}
KEEP_STATE = "TC_VIOLATION_KEEPS_STATE"

OPERATORS = "! ' & * | + ^ ( )"
EXPRESSION_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])(?![0-9A-Za-z_])|"
                              r"(?P<operator>[!'&*|+^()]))")
VERILOG_OPERATORS = {"and": "&", "or": "|", "xor": "^"}


class VerilogError(RuntimeError):
    pass


# Liberty expressions

class Expression:
    """Boolean function of a Liberty attribute, parsed with Liberty's precedence."""

    def __init__(self, text, where):
        self.text = text
        self.where = where
        self.tokens = self.split(text)
        self.position = 0
        if not self.tokens:
            self.fail("is empty")
        self.tree = self.union()
        if self.position != len(self.tokens):
            kind, value = self.tokens[self.position]
            if kind == "operator" and value == ")":
                self.fail("has a ')' without its '('")
            self.fail(f"has {value!r} after a complete term; a space as AND is not translated, write & or *")

    def fail(self, message):
        raise VerilogError(f"{self.where}: expression {self.text!r} {message}")

    def split(self, text):
        found = []
        position = 0
        while position < len(text):
            if text[position:].strip() == "":
                break
            match = EXPRESSION_TOKEN.match(text, position)
            if not match:
                other = text[position:].lstrip()[0]
                self.fail(f"uses {other!r}, which is not one of the operators {OPERATORS}")
            kind = match.lastgroup
            found.append((kind, match.group(kind)))
            position = match.end()
        return found

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def accept(self, *operators):
        kind, value = self.peek()
        if kind == "operator" and value in operators:
            self.position += 1
            return value
        return None

    # Inversion binds first, then XOR, then AND, then OR
    def union(self):
        tree = self.intersection()
        while self.accept("|", "+"):
            tree = ("or", tree, self.intersection())
        return tree

    def intersection(self):
        tree = self.exclusive()
        while self.accept("&", "*"):
            tree = ("and", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.inversion()
        while self.accept("^"):
            tree = ("xor", tree, self.inversion())
        return tree

    def inversion(self):
        if self.accept("!"):
            return ("not", self.inversion())
        tree = self.primary()
        while self.accept("'"):
            tree = ("not", tree)
        return tree

    def primary(self):
        kind, value = self.peek()
        if kind is None:
            self.fail("ends where a term is needed")
        self.position += 1
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", value)
        if value == "(":
            tree = self.union()
            if not self.accept(")"):
                self.fail("has a '(' without its ')'")
            return tree
        self.fail(f"has {value!r} where a term is needed")

    def names(self, tree=None):
        tree = self.tree if tree is None else tree
        if tree[0] == "name":
            return {tree[1]}
        if tree[0] == "constant":
            return set()
        return set().union(*(self.names(child) for child in tree[1:]))

    def literal(self):
        """(pin, inverted) when the expression is one pin or its inverse, else None."""
        tree = self.tree
        inverted = False
        while tree[0] == "not":
            inverted = not inverted
            tree = tree[1]
        return (tree[1], inverted) if tree[0] == "name" else None

    def verilog(self, names):
        """Verilog text, with each Liberty name replaced by names[name]."""
        unknown = self.names() - set(names)
        if unknown:
            self.fail(f"names {', '.join(sorted(unknown))}, which is not a pin here")
        return emit(self.tree, names)


def expression(group, name):
    """Expression of a group's attribute, named by the attribute's own line."""
    line = group.attribute(name).line
    return Expression(group.value(name), f"{group.path}:{line}: {name} of {group.label}")


def emit(tree, names):
    kind = tree[0]
    if kind == "name":
        return names[tree[1]]
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "not":
        inner = emit(tree[1], names)
        return f"~({inner})" if tree[1][0] in VERILOG_OPERATORS else f"~{inner}"
    parts = []
    for child in tree[1:]:
        text = emit(child, names)
        # Bracket every mixed operator, because Verilog ranks & above ^ and Liberty the reverse
        if child[0] in VERILOG_OPERATORS and child[0] != kind:
            text = f"({text})"
        parts.append(text)
    return f" {VERILOG_OPERATORS[kind]} ".join(parts)


# Schematic ports

def schematic_ports(cell_name, root):
    path = Path(root) / cell_name / f"{cell_name}.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise VerilogError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell_name:
            # Follow continuation lines
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                words += following[1:].split()
            ports = [word for word in words[2:] if "=" not in word]
            missing = [supply for supply in SUPPLIES if supply not in ports]
            if missing:
                raise VerilogError(f"{path}:{number + 1}: .subckt {cell_name} has no {', '.join(missing)}")
            return [port for port in ports if port not in SUPPLIES]
    raise VerilogError(f"{path}: no .subckt {cell_name} line")


# Timing arcs

@dataclass
class ModulePath:
    text: str
    rise: float
    fall: float
    rise_table: str
    fall_table: str
    arc: str
    timing_type: str
    timing: object


def delay(library, timing, kind, units):
    """Entry of table kind at the named point, in ns, or None when the group has no such table."""
    if not timing.children(kind):
        return None
    table = liberty_reader.table(library, timing, kind)
    try:
        value = table.entry_at(TRANSITION_NS, LOAD_PF, units)
    except LibertyError as error:
        raise VerilogError(f"{error}; each specify delay is the entry at {TRANSITION_NS} ns "
                           f"and {LOAD_PF} pF") from None
    return value * units.time / 1e-9


def flop_edge(expression, kind, ff):
    literal = expression.literal()
    if literal is None:
        raise VerilogError(f"{ff.where}: {kind} {expression.text!r} of ff ({', '.join(ff.args)}) "
                           "is not one pin or its inverse")
    pin, inverted = literal
    return pin, ("negedge" if inverted else "posedge")


def arc_paths(library, cell, output, units, flop):
    paths = []
    for timing in liberty_reader.timings(output):
        where = timing.where
        timing_type = timing.value("timing_type", "combinational")
        if timing_type not in PATH_TYPES:
            raise VerilogError(f"{where}: timing_type {timing_type} of pin {output.name} is not written as a "
                               f"module path (only {', '.join(PATH_TYPES)})")
        related = timing.value("related_pin").split()
        if len(related) != 1:
            raise VerilogError(f"{where}: related_pin of pin {output.name} must name one pin")
        source = related[0]
        sense = timing.value("timing_sense", "")

        # Delays of the rise and fall slots
        rise = delay(library, timing, "cell_rise", units)
        fall = delay(library, timing, "cell_fall", units)
        if rise is None and fall is None:
            raise VerilogError(f"{where}: timing of pin {output.name} from {source} has no cell_rise or cell_fall")
        rise_table = "cell_rise" if rise is not None else "cell_fall"
        fall_table = "cell_fall" if fall is not None else "cell_rise"
        rise, fall = (rise if rise is not None else fall), (fall if fall is not None else rise)

        # Module path
        if timing_type == "combinational":
            text = f"({source} => {output.name})"
        elif timing_type in EDGES:
            if flop is None:
                raise VerilogError(f"{where}: {timing_type} arc of pin {output.name} in a cell without ff")
            text = f"({EDGES[timing_type]} {source} => ({output.name} : {flop.data}))"
        else:
            if sense not in ("positive_unate", "negative_unate"):
                raise VerilogError(f"{where}: {timing_type} arc of pin {output.name} needs a timing_sense "
                                   f"of positive_unate or negative_unate, not {sense or 'none'}")
            # The output falls on a clear and rises on a preset, so the sense gives the input edge
            falls = timing_type == "clear"
            edge = "negedge" if (sense == "positive_unate") == falls else "posedge"
            if flop is not None and source in flop.asynchronous and flop.asynchronous[source] != edge:
                raise VerilogError(f"{where}: {timing_type} arc of pin {output.name} from {edge} {source} "
                                   f"disagrees with the ff group, which acts on {flop.asynchronous[source]}")
            text = f"({edge} {source} => ({output.name} : {ASYNCHRONOUS[timing_type]}))"
        paths.append(ModulePath(text, rise, fall, rise_table, fall_table, f"{source} -> {output.name}",
                                timing_type, timing))
    return paths


def constraints(library, cell, inputs, pins):
    """Constraint groups of the inputs, in port order."""
    found = []
    for name in inputs:
        for timing in liberty_reader.timings(pins[name]):
            timing_type = timing.value("timing_type", "combinational")
            if timing_type not in CONSTRAINT_TYPES:
                raise VerilogError(f"{timing.where}: timing_type {timing_type} on input {name} of {cell.name} "
                                   f"is not translated (an input takes only {', '.join(CONSTRAINT_TYPES)})")
        found += liberty_reader.constraints(library, pins[name])
    return found


# Timing checks

@dataclass
class Limit:
    name: str
    value: float
    timing_type: str
    table: str
    where: str


@dataclass
class Check:
    text: str
    label: str
    limits: list


def limit(constraint, kind, name, units):
    """Limit in ns of one table of a constraint group."""
    table = constraint.tables[kind]
    try:
        value = table.interpolated(TRANSITION_NS, TRANSITION_NS, units)
    except LibertyError as error:
        raise VerilogError(f"{error}; each check limit is interpolated at a transition of {TRANSITION_NS} ns") \
            from None
    return Limit(name, value * units.time / 1e-9, constraint.timing_type, kind, table.where)


def window_check(family, data, reference, limits):
    """$setuphold or $recrem when both limits are given, else the one check of the limit given."""
    first, second = limits
    if first is not None and second is not None:
        if first.value + second.value <= 0:
            raise VerilogError(f"{second.where}: {first.name} {number(first.value)} ns and {second.name} "
                               f"{number(second.value)} ns of {data} at {reference} leave no window, because "
                               "their sum is not positive")
        if family == "setuphold":
            text = f"$setuphold({reference}, {data}, {number(first.value)}, {number(second.value)}, notifier);"
        else:
            text = f"$recrem({data}, {reference}, {number(first.value)}, {number(second.value)}, notifier);"
        return Check(text, f"{data} at {reference}", [first, second])

    # A lone check takes no negative limit, which only the paired checks define
    given = first if first is not None else second
    if given.value < 0:
        missing = PAIRS[family][1] if given is first else PAIRS[family][0]
        raise VerilogError(f"{given.where}: {given.name} of {data} at {reference} is {number(given.value)} ns, "
                           f"and a negative limit is written only in ${family} beside a {missing} limit, "
                           "which the library does not give")
    if given.name == "setup":
        text = f"$setup({data}, {reference}, {number(given.value)}, notifier);"
    elif given.name == "hold":
        text = f"$hold({reference}, {data}, {number(given.value)}, notifier);"
    else:
        text = f"${given.name}({data}, {reference}, {number(given.value)}, notifier);"
    return Check(text, f"{data} at {reference}", [given])


def timing_checks(library, cell, inputs, pins, units, flop):
    """Checks of the constraint groups, and the groups that are left out."""
    windows = {}
    widths = []
    unwritten = []
    seen = set()
    for constraint in constraints(library, cell, inputs, pins):
        where = constraint.where
        label = f"{constraint.timing_type} of pin {constraint.pin} from {constraint.related}"
        key = (constraint.pin, constraint.related, constraint.timing_type)
        if key in seen:
            raise VerilogError(f"{where}: {label} is given twice")
        seen.add(key)
        if constraint.timing_type in UNWRITTEN_TYPES:
            unwritten.append((constraint.pin, constraint.related, constraint.timing_type))
            continue
        if constraint.when:
            raise VerilogError(f"{where}: {label} has a when, which is not translated into a check condition")
        if flop is None:
            raise VerilogError(f"{where}: {label} lies in {cell.name}, which has no ff group for a check to act on")

        # Pulse widths, high on rise_constraint and low on fall_constraint
        if constraint.timing_type == "min_pulse_width":
            if constraint.related != constraint.pin:
                raise VerilogError(f"{where}: {label} must be related to its own pin")
            for kind in constraint.tables:
                width = limit(constraint, kind, "width", units)
                if width.value <= 0:
                    raise VerilogError(f"{width.where}: {kind} of {label} is {number(width.value)} ns, and a pulse "
                                       "width must be positive")
                edge = TABLE_EDGES[kind]
                widths.append(Check(f"$width({edge} {constraint.pin}, {number(width.value)}, 0, notifier);",
                                    f"{edge} {constraint.pin}", [width]))
            continue

        # Windows around the clock edge of the ff group
        name, clock_edge = constraint.timing_type.rsplit("_", 1)
        reference = f"{'posedge' if clock_edge == 'rising' else 'negedge'} {constraint.related}"
        if reference != f"{flop.clock_edge} {flop.clock_pin}":
            raise VerilogError(f"{where}: {label} times {reference}, but the ff group is clocked on "
                               f"{flop.clock_edge} {flop.clock_pin}")
        family = FAMILIES[name]
        for kind in constraint.tables:
            edge = TABLE_EDGES[kind]
            if family == "recrem":
                active = flop.asynchronous.get(constraint.pin)
                if active is None:
                    raise VerilogError(f"{where}: {label} lies on a pin that is no clear or preset of the ff group")
                if edge == active:
                    raise VerilogError(f"{where}: {kind} of {label} times the {edge} of {constraint.pin}, "
                                       "which asserts it, not the edge that releases it")
            limits = windows.setdefault((family, constraint.pin, edge, reference), {})
            limits[name] = limit(constraint, kind, name, units)

    # Setup and hold first, then recovery and removal, then widths
    checks = []
    for wanted, (first, second) in PAIRS.items():
        for (family, pin, edge, reference), limits in windows.items():
            if family == wanted:
                checks.append(window_check(family, f"{edge} {pin}", reference,
                                           (limits.get(first), limits.get(second))))
    return checks + widths, unwritten


# Flip-flops

@dataclass
class Flop:
    always: list
    data: str
    asynchronous: dict
    names: dict
    clock_pin: str
    clock_edge: str
    controls: list


def flop_model(cell, inputs):
    found = cell.children("ff")
    for other in ("latch", "statetable", "ff_bank", "latch_bank"):
        if cell.children(other):
            raise VerilogError(f"{cell.children(other)[0].where}: {other} groups are not translated")
    if not found:
        return None
    if len(found) != 1:
        raise VerilogError(f"{cell.where}: cell {cell.name} has {len(found)} ff groups")
    ff = found[0]
    if len(ff.args) != 2:
        raise VerilogError(f"{ff.where}: ff needs two state names, not ({', '.join(ff.args)})")
    for unsupported in ("clocked_on_also", "power_down_function"):
        if ff.attribute(unsupported) is not None:
            raise VerilogError(f"{ff.where}: ff attribute {unsupported} is not translated")
    pins = {name: name for name in inputs}

    # Clock edge and data
    clock = expression(ff, "clocked_on")
    clock_pin, clock_edge = flop_edge(clock, "clocked_on", ff)
    clock.verilog(pins)
    next_state = expression(ff, "next_state")
    data = next_state.verilog(pins)

    # Asynchronous clear and preset
    controls = []
    for kind, level in (("clear", "1'b0"), ("preset", "1'b1")):
        if ff.value(kind, ""):
            control = expression(ff, kind)
            pin, edge = flop_edge(control, kind, ff)
            controls.append((kind, pin, edge, control.verilog(pins), level))
    if len(controls) == 2:
        first = ff.value("clear_preset_var1", "")
        second = ff.value("clear_preset_var2", "")
        if (first, second) not in (("L", "H"), ("H", "L")):
            raise VerilogError(f"{ff.where}: clear and preset together need clear_preset_var1 and "
                               f"clear_preset_var2 of L and H or H and L, not {first or 'none'} and "
                               f"{second or 'none'}")

        # Test the preset first when it wins
        if first == "H":
            controls.reverse()

    # Always block for synthesis
    label = describe(clock_pin, clock_edge, controls)
    sensitivity = " or ".join([f"{clock_edge} {clock_pin}"] + [f"{edge} {pin}" for _, pin, edge, _, _ in controls])
    always = [f"\t// {label}", f"\talways @({sensitivity})"]
    keyword = "if"
    for _, _, _, condition, level in controls:
        always += [f"\t\t{keyword} ({condition})", f"\t\t\tstate <= {level};"]
        keyword = "else if"
    if controls:
        always += ["\t\telse", f"\t\t\tstate <= {data};"]
    else:
        always += [f"\t\tstate <= {data};"]

    # Inputs that wake the simulation block, in port order
    used = {clock_pin} | {pin for _, pin, _, _, _ in controls} | next_state.names()
    watched = [name for name in inputs if name in used]
    simulation = simulation_block(label, clock_pin, clock_edge, controls, data, watched)

    names = dict(pins)
    names[ff.args[0]] = "state"
    names[ff.args[1]] = "~state"
    lines = ["`ifdef SYNTHESIS"] + always + ["`else"] + simulation + ["`endif"]
    return Flop(lines, data, {pin: edge for _, pin, edge, _, _ in controls}, names, clock_pin, clock_edge, controls)


def simulation_block(label, clock_pin, clock_edge, controls, data, watched):
    """Always block that resolves an unknown clock edge, clear or preset never more optimistically than the kit."""
    before, after = ("1'b0", "1'b1") if clock_edge == "posedge" else ("1'b1", "1'b0")
    unknown = [f"({signal} !== 1'b0 && {signal} !== 1'b1)" for signal in (clock_pin, "last_clock")]
    lines = [
        "\treg last_clock;",
        "\treg loaded;",
        "\treg updated;",
        "",
        f"\t// Start from the level of {clock_pin} at time 0",
        "\tinitial",
        f"\t\tlast_clock = {clock_pin};",
        "",
        f"\t// {label}",
        f"\t// A change of {clock_pin} to or from X may be an edge, and so may any change while",
        f"\t// {clock_pin} is X, so the state is kept only where next_state equals it and is X",
        "\t// otherwise." + (f" {' or '.join(pin for _, pin, _, _, _ in controls)} at X or Z likewise keeps only "
                           "the level it would set." if controls else ""),
        f"\talways @({' or '.join(watched)}) begin",
        f"\t\tloaded = {data};",
        "\t\tif (loaded === 1'bz)",
        "\t\t\tloaded = 1'bx;",
        f"\t\tif (last_clock === {before} && {clock_pin} === {after})",
        "\t\t\tupdated = loaded;",
        f"\t\telse if ({' || '.join(unknown)})",
        "\t\t\tupdated = loaded === state ? state : 1'bx;",
        "\t\telse",
        "\t\t\tupdated = state;",
        f"\t\tlast_clock = {clock_pin};",
    ]

    # Weakest control first, so that the winner of both asserted is applied last
    for _, pin, edge, _, level in reversed(controls):
        active, inactive = ("1'b0", "1'b1") if edge == "negedge" else ("1'b1", "1'b0")
        lines += [
            f"\t\tif ({pin} === {active})",
            f"\t\t\tupdated = {level};",
            f"\t\telse if ({pin} !== {inactive})",
            f"\t\t\tupdated = updated === {level} ? {level} : 1'bx;",
        ]

    lines += [
        "",
        "\t\t// Assign only a change, because a later event in the same time step must not",
        "\t\t// undo a load that is still pending",
        "\t\tif (updated !== state)",
        "\t\t\tstate <= updated;",
        "\tend",
    ]
    return lines


def violation_block(flop):
    """Always block that makes the state X when notifier toggles, unless a clear or preset holds it."""
    # Leave the block out of synthesis too, where it would be a second driver of state
    lines = ["`ifndef SYNTHESIS", f"`ifndef {KEEP_STATE}", "\t// Lose the state on a timing violation",
             "\talways @(notifier)"]
    keyword = "if"
    for _, _, _, condition, level in flop.controls:
        lines += [f"\t\t{keyword} ({condition})", f"\t\t\tstate <= {level};"]
        keyword = "else if"
    if flop.controls:
        lines += ["\t\telse", "\t\t\tstate <= 1'bx;"]
    else:
        lines += ["\t\tstate <= 1'bx;"]
    return lines + ["`endif", "`endif"]


def describe(clock_pin, clock_edge, controls):
    parts = []
    for kind, pin, edge, _, _ in controls:
        level = "low" if edge == "negedge" else "high"
        parts.append(f"{'clear' if kind == 'clear' else 'set'} while {pin} is {level}")
    edge = "rising" if clock_edge == "posedge" else "falling"
    taking = f"take next_state at the {edge} edge of {clock_pin}"
    if not parts:
        return taking[0].upper() + taking[1:]
    text = ", else ".join(parts) + f", else {taking}"
    return text[0].upper() + text[1:]


# Module text

def header(cell_name, library, source, paths, flop, checks, unwritten):
    kind = "flip-flop" if flop is not None else "logic"
    lines = [
        f"// {cell_name} {kind} model",
        "//",
        f"// Written by {GENERATOR} from {source}",
        f"// (library {library.name}); rebuild it with make verilog and do not edit it.",
    ]
    if paths:
        lines += [
            "// Each specify delay is in ns and is the entry of the named table of its",
            f"// timing group at input transition {TRANSITION_NS} ns and load {LOAD_PF} pF.",
            "//",
        ]
        rows = [("path", "timing_type", "when", "rise slot", "fall slot")]
        rows += [(path.arc, path.timing_type, path.timing.value("when", "") or "-", path.rise_table,
                  path.fall_table) for path in paths]
        lines += columns(rows)
    if checks:
        lines += [
            "//",
            "// Each timing check limit is in ns and is interpolated in the named table of its",
            f"// constraint group at constrained and related pin transition {TRANSITION_NS} ns.",
            "//",
        ]
        rows = [("check", "limit", "timing_type", "table")]
        rows += [(check.label, item.name, item.timing_type, item.table) for check in checks for item in check.limits]
        lines += columns(rows)
        lines += [
            "//",
            "// A violation toggles notifier, which makes the state X unless a clear or preset",
            "// holds it. A testbench that resolves violations itself defines",
            f"// {KEEP_STATE} before it reads the models, and the state then keeps",
            "// what the clock took.",
        ]
    if unwritten:
        # Name the groups left out
        lines += ["//", "// The constraint groups below are not written as timing checks:", "//"]
        lines += [f"//   {timing_type} of {pin} from {related}" for pin, related, timing_type in unwritten]
    return lines


def columns(rows):
    """Comment lines of a table, each column as wide as its widest item."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["//   " + "  ".join(item.ljust(width) for item, width in zip(row, widths)).rstrip() for row in rows]


def number(value):
    return f"{value:.12g}"


def module_text(library, cell, units, ports, source):
    pins = liberty_reader.pins(cell)
    directions = {}
    for name, group in pins.items():
        direction = group.value("direction").strip('"')
        if direction == "internal":
            continue
        if direction not in ("input", "output"):
            raise VerilogError(f"{group.where}: pin {name} of {cell.name} is {direction}, which is not translated")
        directions[name] = direction
    if set(directions) != set(ports):
        only_liberty = sorted(set(directions) - set(ports))
        only_schematic = sorted(set(ports) - set(directions))
        raise VerilogError(f"{cell.where}: pins of {cell.name} differ from its schematic "
                           f"(Liberty only: {', '.join(only_liberty) or 'none'}; "
                           f"schematic only: {', '.join(only_schematic) or 'none'})")
    inputs = [port for port in ports if directions[port] == "input"]
    outputs = [port for port in ports if directions[port] == "output"]

    flop = flop_model(cell, inputs)
    names = flop.names if flop is not None else {name: name for name in inputs}

    # Output functions
    assigns = []
    for name in outputs:
        group = pins[name]
        function = group.value("function", "")
        if not function:
            raise VerilogError(f"{group.where}: output {name} of {cell.name} has no function")
        assigns.append(f"\tassign {name} = {expression(group, 'function').verilog(names)};")

    # Module paths
    paths = []
    for name in outputs:
        paths += arc_paths(library, cell, pins[name], units, flop)
    seen = {}
    for path in paths:
        seen.setdefault(path.text, []).append(path)
    lines_of_paths = []
    for path in paths:
        text = f"{path.text} = ({number(path.rise)}, {number(path.fall)});"
        if len(seen[path.text]) > 1:
            if path.timing.attribute("when") is None:
                raise VerilogError(f"{path.timing.where}: {path.text} comes from several timing groups, "
                                   "and this one has no when")
            condition = expression(path.timing, "when").verilog({port: port for port in ports})
            text = f"if ({condition}) {text}"
        lines_of_paths.append(f"\t\t{text}")

    checks, unwritten = timing_checks(library, cell, inputs, pins, units, flop)
    lines = header(cell.name, library, source, paths, flop, checks, unwritten)
    lines += ["`timescale 1ns/1ps", "`celldefine", f"module {cell.name} ({', '.join(ports)});", ""]
    lines += [f"\t{directions[port]} {port};" for port in ports]
    lines.append("")
    if flop is not None:
        lines += ["\treg state;"] + (["\treg notifier;"] if checks else []) + [""] + flop.always + [""]
        if checks:
            lines += violation_block(flop) + [""]
    lines += assigns
    if lines_of_paths or checks:
        lines += ["", "\tspecify"] + lines_of_paths + [f"\t\t{check.text}" for check in checks] + ["\tendspecify"]
    lines += ["", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def source_name(path):
    """Path of the Liberty as the header gives it, relative to the checkout where it lies inside."""
    resolved = Path(path).resolve()
    try:
        return str(resolved.relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def write(lib_path, out, cells=None, schematics="cells"):
    library = liberty_reader.read(lib_path)
    units = liberty_reader.units(library)
    found = liberty_reader.cells(library)
    names = list(found) if not cells else cells
    missing = [name for name in names if name not in found]
    if missing:
        raise VerilogError(f"{lib_path}: library {library.name} has no cell {', '.join(missing)}")

    # Translate every cell before writing any
    texts = {name: module_text(library, found[name], units, schematic_ports(name, schematics),
                               source_name(lib_path)) for name in names}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        target = out / f"{name}.v"
        target.write_text(text)
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="Write a Verilog model of every cell of a Liberty file.")
    parser.add_argument("--lib", required=True, help="Liberty file of the typical corner")
    parser.add_argument("--out", default="build/verilog", help="folder for CELL.v (default build/verilog)")
    parser.add_argument("--schematics", default="cells", help="folder holding CELL/CELL.spice (default cells)")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to write (default: every cell)")
    arguments = parser.parse_args(argv)
    try:
        written = write(arguments.lib, arguments.out, arguments.cells, arguments.schematics)
    except (VerilogError, LibertyError, OSError) as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 1
    for target in written:
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
