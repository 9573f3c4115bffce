# Setup, hold, recovery, removal and pulse-width searches

import itertools
import math
from dataclasses import dataclass, field

from thresh.characterize import measure, waveform
from thresh.characterize.search import CLIP, SMALLEST, SearchError
from thresh.characterize.deck import net
from thresh.characterize.sequence import Sequence, full_ramp
from thresh.characterize.tasks import expected_outputs, inactive

# Constrained and related pin slews of every constraint table, ns, the ends of the delay tables' range
SLEWS = (0.0186, 2.5074)

# Output load while constraints are searched, pF
LOAD = 0.001

# A check passes when every output that should move passes half swing no later than
# (1 + PUSH_OUT) times its undisturbed delay, and no output moves back or away from its
# rail by more than GLITCH of VDD. signoff judges a constraint by the same 1 % push-out.
PUSH_OUT = 0.01
GLITCH = 0.1
CRITERION = (f"the cell stores the right value with every output at half swing within {PUSH_OUT:.0%} of its "
             f"undisturbed delay and no output moving back or off its rail by more than {GLITCH:.0%} of VDD")

# First guesses at the first grid point, and the step away from any start, or where the cell's
# clear delay is known, as shares of it
FIRST_GUESS_NS = {"setup": 0.1, "hold": 0.0, "recovery": 0.1, "removal": 0.0, "high": 0.1, "low": 0.1, "clear": 0.1}
STEP_NS = 0.1
FIRST_SHARES = {"setup": 0.65, "hold": -0.15, "recovery": 0.5, "removal": -0.3, "high": 0.5, "low": 0.5, "clear": 0.35}
STEP_SHARE = 0.15

# Shares of a change in the constrained and related pin's ramp time by which a setup moves
# from its neighbour's value (a hold the other way), and by which the step grows
SLEW_SHARES = (0.2, -0.06)
SLEW_STEP = 0.02

# A start predicted from searched points takes a pair this far to either side, or for a start
# scaled from the typical corner, SEED_SPREAD of the distance that the scaling moved it
PREDICTED_STEP_NS = 0.01
SEED_SPREAD = 0.25

# The last point of a 2 x 2 table takes a pair PLANE_SPREAD of the other three's changes to
# either side of their plane, because the slew dependence bends over the index range
PLANE_SPREAD = 0.05

# Pulses are never narrower than this
NARROWEST_NS = 0.005
PULSES = ("high", "low", "clear")

# Quiet time before the first edge of a cycle, and the wait after each quick ramp
GUARD_NS = 0.1
QUICK_SETTLE_NS = 0.6

# A quick step waits the cell's own clear delay, which its setups and recoveries at the
# fastest edges lie below, within these bounds
QUICK_FLOOR_NS = 0.3

# Wait after the last edge of a cycle, in which the outputs are watched, or once the
# undisturbed delays are known, WATCH_FACTOR times the longest of them after the timing edge
SETTLE_NS = 0.7
WATCH_FACTOR = 1.5

TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising", "recovery": "recovery_rising",
                "removal": "removal_rising", "high": "min_pulse_width", "low": "min_pulse_width",
                "clear": "min_pulse_width"}


@dataclass(frozen=True)
class Check:
    kind: str
    pin: str
    related: str
    rising: bool
    levels: tuple
    start_state: int
    stored: int

    @property
    def name(self):
        edge = "rise" if self.rising else "fall"
        side = "".join(f"{pin}{level}" for pin, level in self.levels)
        return f"{self.kind}-{self.pin}-{edge}-{side}-{self.stored}"

    @property
    def key(self):
        """The Liberty group and table that this check's value goes to."""
        table = "rise_constraint" if self.rising else "fall_constraint"
        return (self.pin, self.related, TIMING_TYPES[self.kind], table)

    @property
    def level_map(self):
        return dict(self.levels)


@dataclass
class Group:
    """Checks that share their transients: one constrained pin's, or the clear's, or the pulses."""
    name: str
    checks: list
    two_slews: bool = True

    @property
    def points(self):
        """Grid points in an order in which each one's neighbour comes first."""
        if self.two_slews:
            return [(0, 0), (0, 1), (1, 1), (1, 0)]
        return [(0,), (1,)]


# Plans

def frozen(levels):
    return tuple(sorted(levels.items()))


def data_cases(cell, pin, rising):
    """Levels before the pin's edge, one set for each value that the edge makes the clock load."""
    old, new = (0, 1) if rising else (1, 0)
    others = [other for other in cell.data if other != pin]
    found = {}
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        before, after = {**side, pin: old}, {**side, pin: new}
        if cell.captured(before) != cell.captured(after):
            found.setdefault(cell.captured(after), before)
    if not found:
        raise SearchError(f"{cell.name}: no levels in which {pin} changes what the clock loads")
    return found


def groups(cell):
    """Every constraint group of a flip-flop; nothing for other cells."""
    if not cell.sequential:
        return []
    found = []
    for pin in cell.data:
        checks = []
        for rising in (True, False):
            for stored, before in data_cases(cell, pin, rising).items():
                checks.append(Check("setup", pin, cell.clock, rising, frozen(before), 1 - stored, stored))
            for stored, before in data_cases(cell, pin, rising).items():
                kept = 1 - stored
                checks.append(Check("hold", pin, cell.clock, rising, frozen(before), stored, kept))
        found.append(Group(f"data-{pin}", checks))

    # Recovery and removal in every data state that loads a 1
    if cell.clear:
        release = cell.clear_level == 0
        checks = []
        for levels in cell.data_states(1):
            checks.append(Check("recovery", cell.clear, cell.clock, release, frozen(levels), 0, 1))
            checks.append(Check("removal", cell.clear, cell.clock, release, frozen(levels), 0, 0))
        found.append(Group("clear", checks))

    # Clock pulses that load each value, and clear pulses with the clock low and high
    ones = cell.data_states(1)[0]
    pulses = []
    for value in (1, 0):
        levels = frozen(cell.data_states(value)[0])
        pulses.append(Check("high", cell.clock, cell.clock, True, levels, 1 - value, value))
        pulses.append(Check("low", cell.clock, cell.clock, False, levels, 1 - value, value))
    if cell.clear:
        for clock in (0, 1):
            levels = frozen({**ones, cell.clock: clock})
            pulses.append(Check("clear", cell.clear, cell.clear, cell.clear_level == 1, levels, 1, 0))
    found.append(Group("pulse", pulses, two_slews=False))
    return found


def rivals(group):
    """For each check, the other checks of its group whose values share its Liberty table."""
    return {check.name: [other.name for other in group.checks if other.key == check.key and other is not check]
            for check in group.checks}


# Starts

@dataclass
class Seed:
    """Values of a group at the typical corner and, for each grid point, the ratio of this corner's delays to its."""
    values: dict
    ratios: dict


def start(check, point, values, seed=None, delay=None):
    """First candidate and step of a check at a grid point, and whether the start is a prediction.

    The last point of a 2 x 2 table starts from the corner that the other three imply. A
    corner seeded from the typical one starts every other point from the typical value scaled
    by the ratio of the two corners' delays. Otherwise the first point starts from a guess,
    in shares of the cell's clear delay where that is known, and a point next to one searched point starts from its value moved by the change in ramp
    time: a slower constrained pin crosses its threshold later after its half swing, so
    setups, recoveries and widths grow and holds and removals shrink, and a slower clock does
    the opposite, by less.
    """
    if len(point) == 2:
        across = (point[0], 1 - point[1])
        down = (1 - point[0], point[1])
        corner = (1 - point[0], 1 - point[1])
        if across in values and down in values and corner in values:
            across, down, corner = (values[key][check.name] for key in (across, down, corner))
            spread = PLANE_SPREAD * (abs(across - corner) + abs(down - corner))
            return across + down - corner, max(PREDICTED_STEP_NS, spread), True
    if seed is not None:
        typical = seed.values[point][check.name]
        value = typical * seed.ratios[point]
        return value, max(PREDICTED_STEP_NS, SEED_SPREAD * abs(value - typical)), True
    if not values and delay:
        return FIRST_SHARES[check.kind] * delay, STEP_SHARE * delay, False
    if not values:
        return FIRST_GUESS_NS[check.kind], STEP_NS, False
    nearest = min(values, key=lambda other: sum(abs(a - b) for a, b in zip(point, other)))
    changes = [full_ramp(SLEWS[a]) - full_ramp(SLEWS[b]) for a, b in zip(point, nearest)]
    sign = -1 if check.kind in ("hold", "removal") else 1
    shift = sign * sum(share * change for share, change in zip(SLEW_SHARES, changes))
    step = STEP_NS / 2 + SLEW_STEP * max(abs(change) for change in changes)
    return values[nearest][check.name] + shift, step, False


# Transients

@dataclass
class Trial:
    """One cycle of a transient: its timing edge, window and outputs before and after."""
    name: str
    edge: float
    start: float
    end: float
    before: dict
    after: dict
    reference: tuple = None
    provides: tuple = None
    check: str = None


@dataclass
class Plan:
    sequence: Sequence
    trials: list = field(default_factory=list)


def prepare(cell, sequence, state, levels, clock):
    """Bring the flip-flop to a state, with the clear or a clean clock edge, and set the levels and the clock."""

    # Clear to 0, or load through a clock edge
    if sequence.state != state and state == 0 and cell.clear:
        sequence.set(state=0, **{cell.clear: cell.clear_level, cell.clock: clock, **levels})
        sequence.set(**{cell.clear: inactive(cell)})
        return
    if sequence.state != state:
        release = {cell.clear: inactive(cell)} if cell.clear else {}
        sequence.set(**{cell.clock: 0, **release, **cell.data_states(state)[0]})
        sequence.set(state=state, **{cell.clock: 1})
    sequence.set(**{cell.clock: clock, **levels})


def clear_first(cell, sequence, levels):
    """Clear the flip-flop and leave the clock low with the levels set."""
    sequence.set(state=0, **{cell.clear: cell.clear_level, cell.clock: 0, **levels})


def reference_key(check, slews):
    """The undisturbed event that a check's push-out counts from, or None."""
    constrained, related = slews if len(slews) == 2 else (slews[0], slews[0])
    levels = check.level_map
    if check.kind == "setup":
        moved = {**levels, check.pin: int(check.rising)}
        return ("clock", frozen(moved), check.start_state, related)
    if check.kind in ("hold", "recovery"):
        return ("clock", frozen(levels), check.start_state, related)
    if check.kind in ("high", "low"):
        return ("clock", frozen(levels), check.start_state, constrained)
    if check.kind == "clear":
        return ("clear", frozen(levels), check.start_state, constrained)
    return None


def reference_trial(cell, sequence, key, settle):
    kind, levels, state, slew = key
    levels = dict(levels)
    if kind == "clock":
        prepare(cell, sequence, state, levels, 0)
        pin, level = cell.clock, 1
        stored = cell.captured({**dict(sequence.levels), **levels})
    else:
        clock = levels.pop(cell.clock)
        prepare(cell, sequence, state, levels, clock)
        pin, level, stored = cell.clear, cell.clear_level, 0
    edge = sequence.time + GUARD_NS + full_ramp(slew) / 2
    start = sequence.time
    sequence.ramp_at(pin, level, slew, edge)
    end = edge + full_ramp(slew) / 2 + settle
    sequence.time = end
    sequence.state = stored
    if kind == "clear":
        sequence.set(**{cell.clear: inactive(cell)})
    label = f"reference {kind} {sequence_label(levels)} from {state}"
    before, after = expected_outputs(cell, {}, state), expected_outputs(cell, {}, stored)
    return Trial(label, edge, start, end, before, after, provides=key)


def sequence_label(levels):
    return " ".join(f"{pin}={level}" for pin, level in sorted(levels.items()))


def check_trial(cell, sequence, check, value, slews, settle, delays=None):
    """Place one check's edges at the candidate value and return its window."""
    constrained = full_ramp(slews[0])
    related = full_ramp(slews[1]) if len(slews) == 2 else constrained
    levels = check.level_map
    kind = check.kind
    if kind in ("setup", "hold"):
        prepare(cell, sequence, check.start_state, levels, 0)
    elif kind in ("recovery", "removal"):
        clear_first(cell, sequence, levels)
    elif kind == "high":
        prepare(cell, sequence, check.start_state, levels, 0)
    elif kind == "low":
        prepare(cell, sequence, check.start_state, levels, 1)
    else:
        side = dict(levels)
        clock = side.pop(cell.clock)
        prepare(cell, sequence, check.start_state, side, clock)
    now = sequence.time
    start = now

    # Constrained edge before (setup, recovery) or after (hold, removal) the clock
    if kind in ("setup", "recovery", "hold", "removal"):
        offset = -value if kind in ("setup", "recovery") else value
        edge = now + GUARD_NS + max(related / 2, constrained / 2 - offset)
        if kind in ("setup", "hold"):
            moved = int(check.rising)
        else:
            moved = inactive(cell)
        sequence.ramp_at(cell.clock, 1, slews[1], edge)
        sequence.ramp_at(check.pin, moved, slews[0], edge + offset)
        last = max(edge + related / 2, edge + offset + constrained / 2)
        timing_edge = edge
    else:
        first = now + GUARD_NS + constrained / 2
        sequence.pulse_at(check.pin, slews[0], first, value)
        last = first + value + constrained / 2
        timing_edge = first + value if kind == "low" else first

    # Once the undisturbed delays are known, watch only a little past the latest deadline
    end = last + settle
    known = (delays or {}).get(reference_key(check, slews))
    if known:
        end = min(end, max(last + GUARD_NS, timing_edge + WATCH_FACTOR * max(known.values()) + GUARD_NS))
    sequence.time = end
    sequence.state = None
    before, after = expected_outputs(cell, {}, check.start_state), expected_outputs(cell, {}, check.stored)
    return Trial(check.name, timing_edge, start, end, before, after, reference_key(check, slews))


def quick_settle(delay):
    """Wait after each quick step of a cycle, from the cell's clear delay where that is known."""
    if delay is None:
        return QUICK_SETTLE_NS
    return min(QUICK_SETTLE_NS, max(QUICK_FLOOR_NS, delay))


def plan_transient(cell, checks, candidates, slews, references, scale=1.0, delays=None, quick=QUICK_SETTLE_NS):
    """A transient with the needed references first and then one cycle for each candidate."""
    settle = SETTLE_NS * scale
    initial = {pin: 0 for pin in cell.inputs}
    initial[cell.clear] = cell.clear_level
    sequence = Sequence(initial, state=0, settle_scale=scale, quick_ns=quick)
    sequence.set(**{cell.clear: inactive(cell)})
    plan = Plan(sequence)
    for key in references:
        plan.trials.append(reference_trial(cell, sequence, key, settle))
    for check in checks:
        for index, value in enumerate(candidates.get(check.name, [])):
            trial = check_trial(cell, sequence, check, value, slews, settle, delays)
            trial.name, trial.check = f"{check.name}#{index}", check.name
            plan.trials.append(trial)
    sequence.wait(GUARD_NS)
    return plan


# Measurements

def crossing_time(waves, pin, rising, vdd, start, end):
    return waveform.crossing(waves.time, waves[f"v({net(pin)})"], 0.5 * vdd, rising, start, end)


def reference_delays(waves, trial, vdd):
    """Delay of each output that moves, from the edge's half swing to the output's."""
    found = {}
    measure.check_levels(waves, f"{trial.name}, before", trial.before, vdd, trial.start)
    measure.check_levels(waves, f"{trial.name}, after", trial.after, vdd, trial.end)
    for pin, before in trial.before.items():
        if trial.after[pin] == before:
            continue
        time = crossing_time(waves, pin, trial.after[pin] > before, vdd, trial.edge - 0.5, trial.end)
        if time is None:
            raise measure.MeasureError(f"{trial.name}: {pin} never passes half swing")
        found[pin] = time - trial.edge
    if not found:
        raise measure.MeasureError(f"{trial.name}: no output moves")
    return found


def samples(waves, pin, start, end):
    wave = waves[f"v({net(pin)})"]
    return [(time, value) for time, value in zip(waves.time, wave) if start <= time <= end]


def ratio_margin(allowed, found):
    """Margin of a figure that must stay within an allowed value: the log of their ratio, clipped."""
    return max(-CLIP, min(CLIP, math.log(allowed / max(found, allowed * SMALLEST))))


def trial_margin(waves, trial, delays, vdd):
    """The least margin of any output, from its push-out or its glitch against their limits."""
    measure.check_levels(waves, f"{trial.name}, before", trial.before, vdd, trial.start)
    worst = None
    for pin, before in trial.before.items():
        after = trial.after[pin]
        points = samples(waves, pin, trial.start, trial.end)
        if not points:
            raise measure.MeasureError(f"{trial.name}: no samples of {pin} in its window")
        if before == after:
            rail = before * vdd
            excursion = max(abs(value - rail) for _, value in points)
            margin = ratio_margin(GLITCH * vdd, excursion)

            # An output that ends off its rail has flipped, which no search line may pass through
            if abs(points[-1][1] - rail) > measure.SETTLED * vdd:
                margin = -CLIP
        else:
            if pin not in delays:
                raise measure.MeasureError(f"{trial.name}: the reference gives no delay of {pin}")
            margin = output_margin(waves, trial, pin, after > before, delays[pin], vdd, points)
        worst = margin if worst is None else min(worst, margin)
    return worst


def output_margin(waves, trial, pin, rising, delay, vdd, points):
    sign = 1 if rising else -1
    target = vdd if rising else 0.0
    time = crossing_time(waves, pin, rising, vdd, trial.start, trial.end)
    if time is None:
        return -CLIP
    margin = ratio_margin(PUSH_OUT, (time - trial.edge) / delay - 1)

    # Going the wrong way first, or back after the crossing, is a glitch
    start_rail = vdd - target
    dip = max(0.0, max(sign * (start_rail - value) for moment, value in points if moment <= time))
    retreat, best = 0.0, None
    for moment, value in points:
        if moment < time:
            continue
        best = value if best is None else (max(best, value) if rising else min(best, value))
        retreat = max(retreat, sign * (best - value))
    glitch = max(dip, retreat)
    if glitch > GLITCH * vdd:
        margin = min(margin, ratio_margin(GLITCH * vdd, glitch))
    if abs(points[-1][1] - target) > measure.SETTLED * vdd:
        margin = -CLIP
    return margin


def margins(waves, plan, vdd, delays=None):
    """Margins of every check trial, and the reference delays that they count from."""
    delays = dict(delays or {})
    for trial in plan.trials:
        if trial.provides:
            delays[trial.provides] = reference_delays(waves, trial, vdd)
    found = {}
    for trial in plan.trials:
        if trial.provides:
            continue
        reference = delays.get(trial.reference, {}) if trial.reference else {}
        if trial.reference and not reference:
            raise measure.MeasureError(f"{trial.name}: its reference was never simulated")
        found.setdefault(trial.check, []).append(trial_margin(waves, trial, reference, vdd))
    return found, delays
