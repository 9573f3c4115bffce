# Transients that the characteriser runs

import itertools
from dataclasses import dataclass, field

from thresh.characterize import deck, logic, measure
from thresh.characterize.sequence import QUICK_SETTLE_NS, Sequence, full_ramp

# Table indices, ns and pF: 5 x 5 of the kit's 7 x 7 over the same range, the pick of
# python -m thresh.characterize.grid on the 7 x 7 libraries of commit 1dde075
SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.3)

# Largest error of that pick between its points, as the grid command printed it
GRID_ERROR = "18.3 ps (4.1 %) at worst against the 7 x 7 tables, and 21.7 ps at most"

# Input slew and load at which side states are compared, and the wait after each quick step
# there, which holds the constraint searches' cycles at the slow corner too
PROBE = (0.174, 0.039)
PROBE_QUICK_NS = 0.6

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


# A delay run waits after each measured ramp until its latest output has passed half swing,
# or the ramp has ended if that is later, and then TAIL_SLEWS of the output's 20 to 80 % slew,
# which an RC tail needs from half swing to within 2 % of its rail, with a margin. An output
# ends on the ramp's tail where a slow input keeps two devices partly on, so the tail is never
# counted from before the ramp's end.
TAIL_SLEWS = 2.3
SETTLE_MARGIN = 1.25
SETTLE_FLOOR_NS = 0.1


def settle_after(transitions, ramp):
    """Wait after a ramp of ramp ns for outputs with these delays and slews."""
    latest = max(max(transition.delay - ramp / 2, 0.0) + TAIL_SLEWS * transition.slew for transition in transitions)
    return SETTLE_MARGIN * latest + SETTLE_FLOOR_NS


def extrapolated(first, second, load):
    """A transition at load, on the line through two measured at lighter loads."""
    (load_a, a), (load_b, b) = first, second
    share = (load - load_b) / (load_b - load_a)
    return measure.Transition(b.delay + share * (b.delay - a.delay), b.slew + share * (b.slew - a.slew), b.rising)


# A row's second load has one run to size from, so its slews grow by the weakest drive of the
# library and its delays by half as much, as an RC output's do
WEAKEST_DRIVE_NS_PER_PF = 8.0


def steepest(transition, load_a, load):
    """A transition one run at load_a implies at a heavier load, at the weakest drive."""
    growth = WEAKEST_DRIVE_NS_PER_PF * (load - load_a)
    return measure.Transition(transition.delay + growth / 2, transition.slew + growth, transition.rising)


def predicted_settles(history, load, slew):
    """Waits for each measured event of a delay run, from the one or two runs before it at lighter loads.

    history holds (load, {label: {pin: transition}}) of the earlier runs in load order.
    """
    if not history:
        return {}
    loads = [entry[0] for entry in history[-2:]] + [load]
    if any(later <= earlier for earlier, later in zip(loads, loads[1:])):
        raise ValueError(f"loads {', '.join(map(str, loads))} pF do not rise")
    ramp = full_ramp(slew)
    found = {}
    load_b, second = history[-1]
    for label, transitions in second.items():
        if len(history) == 1:
            predicted = [steepest(transition, load_b, load) for transition in transitions.values()]
        else:
            load_a, first = history[-2]
            if label not in first or set(first[label]) != set(transitions):
                raise ValueError(f"{label}: the two runs before load {load} pF moved different outputs")
            predicted = [extrapolated((load_a, first[label][pin]), (load_b, transition), load)
                         for pin, transition in transitions.items()]
        found[label] = settle_after(predicted, ramp)
    return found


@dataclass
class Task:
    kind: str
    cell: object
    corner: object
    slew: float = None
    load: float = None
    position: tuple = None
    choices: dict = field(default_factory=dict)
    settles: dict = field(default_factory=dict)
    quick: float = QUICK_SETTLE_NS
    leakage_w: float = 0.0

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
    def options(self):
        """Solver options of the run, where they differ from the timing runs'."""
        return deck.STATE_OPTIONS if self.kind == "leakage" else None

    @property
    def deck_load(self):
        if self.kind in ("capacitance", "leakage"):
            return CAPACITANCE_LOAD
        return self.load

    def settle(self, label):
        """Wait after the measured ramp of an event, predicted where the row could, else the fixed one."""
        return self.settles.get(label, settle_ns(self.load))

    def sequence(self, scale=1.0):
        return BUILDERS[self.kind](self, scale)

    def measure(self, waves, sequence):
        return MEASURES[self.kind](self, waves, sequence)


def inactive(cell):
    return 1 - cell.clear_level


def start(cell, capture, scale, quick=QUICK_SETTLE_NS):
    """A flip-flop held in clear with the clock low, released before the first event."""
    initial = {pin: 0 for pin in cell.inputs}
    initial.update(capture)
    initial[cell.clear] = cell.clear_level
    sequence = Sequence(initial, state=0, settle_scale=scale, quick_ns=quick)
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


def clear_edge(cell, sequence, label, slew, settle, side, capture_one, loading=None, release=None):
    """Load a one, set the side state and measure the clear, then release it with the release levels."""
    load_one(cell, sequence, capture_one, settle if loading is None else loading)
    sequence.set(**{pin: level for pin, level in side.items() if pin != cell.clock})
    sequence.set(**{cell.clock: side[cell.clock]})
    event = sequence.measure(label, cell.clear, cell.clear_level, slew, settle, state=0)
    sequence.set(**{cell.clear: inactive(cell), **(release or {})})
    return event


# Sequences

def combinational_sequence(task, scale):
    cell = task.cell
    if len(cell.inputs) != 1:
        raise ValueError(f"{cell.name}: the characteriser times combinational cells of one input only")
    pin = cell.inputs[0]
    sequence = Sequence({pin: 0}, settle_scale=scale)
    for label, level in ((f"{pin} rise", 1), (f"{pin} fall", 0)):
        sequence.measure(label, pin, level, task.slew, task.settle(label))
    return sequence


def flop_sequence(task, scale):
    cell, loading = task.cell, task.settle("clock 1")
    capture = task.choices["capture"]
    sequence = start(cell, capture[1], scale, task.quick)
    clock_edge(cell, sequence, "clock 1", task.slew, loading, capture[1])

    # Release each clear with the clock low and the data set for the next one, in one step
    for side in unique(task.choices["clear"].values()):
        label = f"clear {side_label(cell, side)}"
        clear_edge(cell, sequence, label, task.slew, task.settle(label), side, capture[1], loading,
                   {cell.clock: 0, **capture[1]})
    load_one(cell, sequence, capture[1], loading)
    clock_edge(cell, sequence, "clock 0", task.slew, task.settle("clock 0"), capture[0])
    return sequence


def clear_probe_sequence(task, scale):
    cell, settle = task.cell, settle_ns(task.load)
    capture_one = cell.data_states(1)[0]
    sequence = start(cell, capture_one, scale, PROBE_QUICK_NS)
    for side in clear_sides(cell):
        clear_edge(cell, sequence, f"clear {side_label(cell, side)}", task.slew, settle, side, capture_one)
    return sequence


def clock_probe_sequence(task, scale):
    cell, settle = task.cell, settle_ns(task.load)
    ones, zeros = cell.data_states(1), cell.data_states(0)
    sequence = start(cell, ones[0], scale, PROBE_QUICK_NS)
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


# Side states whose delays lie this close are taken as equal, because sub-picosecond
# differences between data levels behind a closed latch are the solver's noise
SIDE_TIE_NS = 0.0005


def slowest(candidates, tie=SIDE_TIE_NS):
    """The first candidate whose delay lies within tie of the greatest."""
    if not candidates:
        raise ValueError("no candidates to compare")
    greatest = max(delay for _, delay in candidates)
    return next(candidate for candidate in candidates if candidate[1] >= greatest - tie)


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
    return transitions, measure.energy(waves, event, vdd, task.load, list(cell.outputs), task.leakage_w)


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
    """Input levels, node voltages and expected outputs at the end of each static state's slot."""
    cell, vdd = task.cell, task.corner.vdd
    found = []
    for levels, state, end in sequence.slots:
        condition = leakage_condition(cell, levels, state)
        expected = expected_outputs(cell, levels, state)
        measure.check_levels(waves, f"state {condition}", expected, vdd, end)
        nodes = {name[2:-1]: waves.at(name, end) for name in waves.columns if name.startswith("v(")}
        found.append((condition, levels, nodes, expected))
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
