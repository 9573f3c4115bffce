# Cells as the characteriser sees them

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from thresh import library
from thresh.characterize import logic
from thresh.views.lef import INPUT, OUTPUT, PIN_DIRECTIONS

SUPPLIES = ("VDD", "VSS")


class CellError(RuntimeError):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: dict
    clock: str = None
    next_state: str = None
    clear: str = None
    clear_level: int = None
    area: float = None
    data: list = field(default_factory=list)

    @property
    def sequential(self):
        return self.clock is not None

    def levels(self, **pins):
        return {pin: int(level) for pin, level in pins.items()}

    def captured(self, levels):
        """The state that a clock edge loads from these input levels."""
        return int(logic.value(self.next_state, levels))

    def output(self, pin, levels, state=None):
        """An output's level for input levels and, in a flip-flop, the stored state."""
        function = self.outputs[pin]
        if function == "IQ":
            return state
        if function == "IQN":
            return 1 - state
        return int(logic.value(function, levels))

    def data_states(self, value):
        """Every assignment of the data pins that loads value, in counting order."""
        found = []
        for bits in itertools.product((0, 1), repeat=len(self.data)):
            levels = dict(zip(self.data, bits))
            if self.captured(levels) == value:
                found.append(levels)
        return found

    def side_pins(self, related):
        return [pin for pin in self.inputs if pin != related]


def subckt_ports(netlist, name):
    """The port list of a cell's .subckt line in a netlist file."""
    path = Path(netlist)
    if not path.is_file():
        raise CellError(f"netlist {path} does not exist; run make extract")
    text = path.read_text()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [port for port in fields[2:] if "=" not in port]
    raise CellError(f"{path}: no .subckt line for {name}")


def lef_area(path):
    """Area in um2 from the SIZE line of a cell's LEF."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"LEF {path} does not exist")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.MULTILINE)
    if not size:
        raise CellError(f"{path}: no SIZE line")
    return round(float(size.group(1)) * float(size.group(2)), 4)


def describe(name, netlist, lef):
    """Pins, functions and area of one cell, checked against its netlist."""
    if name not in PIN_DIRECTIONS or name not in library.FUNCTIONS:
        raise CellError(f"{name} has no entry in PIN_DIRECTIONS or library.FUNCTIONS")
    directions = PIN_DIRECTIONS[name]
    logic_entry = library.FUNCTIONS[name]
    ports = subckt_ports(netlist, name)
    expected = list(directions) + list(SUPPLIES)
    if ports != expected:
        raise CellError(f"{netlist}: {name} has ports {' '.join(ports)}, expected {' '.join(expected)}")

    inputs = [pin for pin, direction in directions.items() if direction == INPUT]
    outputs = {pin: logic_entry["outputs"][pin] for pin, direction in directions.items() if direction == OUTPUT}
    cell = Cell(name=name, ports=ports, inputs=inputs, outputs=outputs, area=lef_area(lef))

    # Read the flip-flop's clock, data and clear
    flop = logic_entry.get("ff")
    if flop:
        unplanned = set(flop) - {"clocked_on", "next_state", "clear"}
        if unplanned:
            raise CellError(f"{name}: the characteriser does not plan runs for {', '.join(sorted(unplanned))} yet")
        cell.clock = flop["clocked_on"]
        cell.next_state = flop["next_state"]
        data = logic.pins(logic.parse(cell.next_state))
        cell.data = [pin for pin in inputs if pin in data]
        clear = flop.get("clear")
        if clear:
            tree = logic.parse(clear)
            if tree[0] == "not" and tree[1][0] == "name":
                cell.clear, cell.clear_level = tree[1][1], 0
            elif tree[0] == "name":
                cell.clear, cell.clear_level = tree[1], 1
            else:
                raise CellError(f"{name}: clear {clear!r} is not a single pin")
        unknown = [pin for pin in [cell.clock, *cell.data, cell.clear] if pin and pin not in inputs]
        if unknown:
            raise CellError(f"{name}: ff group names pins that are not inputs: {' '.join(unknown)}")
    else:
        for pin, function in outputs.items():
            unknown = logic.pins(logic.parse(function)) - set(inputs)
            if unknown:
                raise CellError(f"{name}: function of {pin} names pins that are not inputs: {' '.join(sorted(unknown))}")
    return cell
