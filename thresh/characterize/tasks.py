# Transients that the characteriser runs

import itertools
from dataclasses import dataclass, field

from thresh.characterize import logic, measure
from thresh.characterize.sequence import Sequence

# The kit's table indices, ns and pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Grid point at which side states are compared
PROBE = (2, 2)

TIMING_STEP_NS = 0.01
STATIC_STEP_NS = 0.5

CAPACITANCE_SLEW = SLEWS[1]
CAPACITANCE_SETTLE_NS = 1.0
CAPACITANCE_LOAD = LOADS[0]

# The transient only brings each static state about, and its leakage comes from an
# operating point that starts from the node voltages at the end of the state's slot.
# The mean supply current over the last 10 ns of a 30 ns slot still read up to 13
# times the operating point's.
SLOT_NS = 3.0


def settle_ns(load_pf):
    """Wait after a ramp that moves an output, long enough at the slow corner for every load."""
    return 1.6 + 30.0 * load_pf


@dataclass
class Task:
    kind: str
    cell: object
    corner: object
    slew: float = None
    load: float = None
    position: tuple = None
    choices: dict = field(default_factory=dict)

    @property
    def name(self):
        label = f"{self.cell.name}-{self.corner.name}-{self.kind}"
        if self.position is not None:
            label += f"-{self.position[0]}-{self.position[1]}"
        return label

    @property
    def max_step(self):
        return STATIC_STEP_NS if self.kind == "leakage" else TIMING_STEP_NS

    @property
    def deck_load(self):
        if self.kind in ("capacitance", "leakage"):
            return CAPACITANCE_LOAD
        return self.load

    def sequence(self, scale=1.0):
        return BUILDERS[self.kind](self, scale)

    def measure(self, waves, sequence):
        return MEASURES[self.kind](self, waves, sequence)


def inactive(cell):
    return 1 - cell.clear_level


def start(cell, capture, scale):
    """A flip-flop held in clear with the clock low, released before the first event."""
    initial = {pin: 0 for pin in cell.inputs}
    initial.update(capture)
    initial[cell.clear] = cell.clear_level
    sequence = Sequence(initial, state=0, settle_scale=scale)
    sequence.set(**{cell.clear: inactive(cell)})
    return sequence


def load_one(cell, sequence, capture, settle):
    """Bring the flip-flop to state 1 and leave the clock high."""
    if sequence.state == 1 and sequence.levels[cell.clock] == 1:
        return
    sequence.set(**{cell.clock: 0, **capture})
    sequence.set(state=1, settle_ns=settle, **{cell.clock: 1})


def clock_edge(cell, sequence, label, slew, settle, capture):
    """Set the data with the clock low and measure the rising clock that loads it."""
    sequence.set(**{cell.clock: 0, **capture})
    return sequence.measure(label, cell.clock, 1, slew, settle, state=cell.captured(sequence.levels))


def clear_edge(cell, sequence, label, slew, settle, side, capture_one):
    """Load a one, set the side state and measure the clear."""
    load_one(cell, sequence, capture_one, settle)
    sequence.set(**{pin: level for pin, level in side.items() if pin != cell.clock})
    sequence.set(**{cell.clock: side[cell.clock]})
    event = sequence.measure(label, cell.clear, cell.clear_level, slew, settle, state=0)
    sequence.set(**{cell.clear: inactive(cell)})
    return event


# Sequences

def combinational_sequence(task, scale):
    cell = task.cell
    if len(cell.inputs) != 1:
        raise ValueError(f"{cell.name}: the characteriser times combinational cells of one input only")
    pin = cell.inputs[0]
    sequence = Sequence({pin: 0}, settle_scale=scale)
    sequence.measure(f"{pin} rise", pin, 1, task.slew, settle_ns(task.load))
    sequence.measure(f"{pin} fall", pin, 0, task.slew, settle_ns(task.load))
    return sequence


def flop_sequence(task, scale):
    cell, settle = task.cell, settle_ns(task.load)
    capture = task.choices["capture"]
    sequence = start(cell, capture[1], scale)
    clock_edge(cell, sequence, "clock 1", task.slew, settle, capture[1])
    for side in unique(task.choices["clear"].values()):
        clear_edge(cell, sequence, f"clear {side_label(cell, side)}", task.slew, settle, side, capture[1])
    load_one(cell, sequence, capture[1], settle)
    clock_edge(cell, sequence, "clock 0", task.slew, settle, capture[0])
    return sequence


def clear_probe_sequence(task, scale):
    cell, settle = task.cell, settle_ns(task.load)
    capture_one = cell.data_states(1)[0]
    sequence = start(cell, capture_one, scale)
    for side in clear_sides(cell):
        clear_edge(cell, sequence, f"clear {side_label(cell, side)}", task.slew, settle, side, capture_one)
    return sequence


def clock_probe_sequence(task, scale):
    cell, settle = task.cell, settle_ns(task.load)
    ones, zeros = cell.data_states(1), cell.data_states(0)
    sequence = start(cell, ones[0], scale)
    for one, zero in itertools.zip_longest(ones, zeros):
        one, zero = one or ones[0], zero or zeros[0]
        clock_edge(cell, sequence, f"clock 1 {side_label(cell, one)}", task.slew, settle, one)
        clock_edge(cell, sequence, f"clock 0 {side_label(cell, zero)}", task.slew, settle, zero)
    return sequence


def capacitance_sequence(task, scale):
    cell = task.cell
    if cell.sequential:
        sequence = start(cell, {pin: 0 for pin in cell.data}, scale)
    else:
        sequence = Sequence({pin: 0 for pin in cell.inputs}, settle_scale=scale)
    for pin in cell.inputs:
        first = 1 - sequence.levels[pin]
        for level in (first, 1 - first):
            state = sequence.state
            if cell.sequential and pin == cell.clock and level == 1:
                state = cell.captured(sequence.levels)
            sequence.measure(f"{pin} {'rise' if level else 'fall'}", pin, level, CAPACITANCE_SLEW,
                             CAPACITANCE_SETTLE_NS, state=state)
    return sequence


def leakage_sequence(task, scale):
    cell = task.cell
    if not cell.sequential:
        sequence = Sequence({pin: 0 for pin in cell.inputs}, settle_scale=scale)
    else:
        sequence = start(cell, cell.data_states(1)[0], scale)
    for levels, state in static_states(cell):
        if cell.sequential and levels[cell.clear] == cell.clear_level:
            sequence.set(state=0, **{cell.clear: cell.clear_level})
            sequence.set(**{pin: level for pin, level in levels.items() if pin != cell.clear})
        elif cell.sequential:
            sequence.set(**{cell.clear: inactive(cell)})
            if sequence.state != state or sequence.levels[cell.clock] == 0:
                sequence.set(**{cell.clock: 0, **cell.data_states(state)[0]})
                sequence.set(state=state, settle_ns=settle_ns(task.deck_load), **{cell.clock: 1})
            sequence.set(**{pin: level for pin, level in levels.items() if pin != cell.clock})
            sequence.set(**{cell.clock: levels[cell.clock]})
        else:
            sequence.set(**levels)
        sequence.wait(SLOT_NS)
        sequence.slots.append((levels, state, sequence.time))
    return sequence


# Side and static states

def unique(states):
    found = []
    for state in states:
        if state not in found:
            found.append(state)
    return found


def side_label(cell, levels):
    return logic.condition(levels, cell.inputs)


def clear_sides(cell):
    """Every level of the clock and data pins, in counting order."""
    pins = [cell.clock] + cell.data
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def static_states(cell):
    """Every input level and, in a flip-flop, every state those levels can hold."""
    found = []
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        levels = dict(zip(cell.inputs, bits))
        if not cell.sequential:
            found.append((levels, None))
        elif levels[cell.clear] == cell.clear_level:
            found.append((levels, 0))
        else:
            found += [(levels, 0), (levels, 1)]
    return found


def leakage_condition(cell, levels, state):
    text = logic.condition(levels, cell.inputs)
    if state is None:
        return text
    first = next(pin for pin, function in cell.outputs.items() if function == "IQ")
    return f"{text}&{first}" if state else f"{text}&!{first}"


def slowest(candidates):
    """The candidate with the greatest delay; the first of equals."""
    if not candidates:
        raise ValueError("no candidates to compare")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[1] > best[1]:
            best = candidate
    return best


# Measurements

def expected_outputs(cell, levels, state):
    return {pin: cell.output(pin, levels, state) for pin in cell.outputs}


def event_outputs(task, waves, event):
    """Transitions and energy of every output that the event moves."""
    cell, vdd = task.cell, task.corner.vdd
    before = expected_outputs(cell, event.levels_before, event.state_before)
    after = expected_outputs(cell, event.levels_after, event.state_after)
    measure.check_levels(waves, f"{event.label}, before", before, vdd, event.start)
    measure.check_levels(waves, f"{event.label}, after", after, vdd, event.end)
    moved = {pin: bool(after[pin]) for pin in cell.outputs if before[pin] != after[pin]}
    if not moved:
        raise measure.MeasureError(f"{event.label}: no output moves")
    transitions = {pin: measure.transition(waves, event, pin, rising, vdd) for pin, rising in moved.items()}
    return transitions, measure.energy(waves, event, vdd, task.load, list(cell.outputs))


def measure_events(task, waves, sequence):
    return [(event, *event_outputs(task, waves, event)) for event in sequence.events]


def measure_capacitance(task, waves, sequence):
    vdd = task.corner.vdd
    found = {}
    for event in sequence.events:
        charge = measure.charge(waves, event)
        found[(event.pin, "rise" if event.rising else "fall")] = abs(charge) / vdd
    return found


def measure_leakage(task, waves, sequence):
    """Input levels and every node's voltage at the end of each static state's slot."""
    cell, vdd = task.cell, task.corner.vdd
    found = []
    for levels, state, end in sequence.slots:
        condition = leakage_condition(cell, levels, state)
        measure.check_levels(waves, f"state {condition}", expected_outputs(cell, levels, state), vdd, end)
        nodes = {name[2:-1]: waves.at(name, end) for name in waves.columns if name.startswith("v(")}
        found.append((condition, levels, nodes))
    return found


BUILDERS = {
    "delay": lambda task, scale: (flop_sequence if task.cell.sequential else combinational_sequence)(task, scale),
    "clear_probe": clear_probe_sequence,
    "clock_probe": clock_probe_sequence,
    "capacitance": capacitance_sequence,
    "leakage": leakage_sequence,
}

MEASURES = {
    "delay": measure_events,
    "clear_probe": measure_events,
    "clock_probe": measure_events,
    "capacitance": measure_capacitance,
    "leakage": measure_leakage,
}
