# Input sequences for one transient

from dataclasses import dataclass

# Slew thresholds of the library, as fractions of the swing
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Unmeasured edges are quick ramps, each followed by a fixed wait
QUICK_RAMP_NS = 0.05
QUICK_SETTLE_NS = 1.0
START_NS = 0.2


def full_ramp(slew_ns):
    """Time of a straight ramp from rail to rail whose 20 to 80 % time is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


@dataclass
class Event:
    label: str
    pin: str
    rising: bool
    start: float
    ramp: float
    end: float
    levels_before: dict
    levels_after: dict
    state_before: int = None
    state_after: int = None

    @property
    def middle(self):
        return self.start + self.ramp / 2


class Sequence:
    """Piecewise-linear input levels in ns, built one step at a time."""

    def __init__(self, initial, state=None, settle_scale=1.0, quick_ns=QUICK_SETTLE_NS):
        self.quick_ns = quick_ns
        self.levels = {pin: int(level) for pin, level in initial.items()}
        self.points = {pin: [(0.0, level)] for pin, level in self.levels.items()}
        self.time = START_NS
        self.events = []
        self.slots = []
        self.state = state
        self.settle_scale = settle_scale

    def _ramp(self, pin, level, ramp):
        if pin not in self.levels:
            raise KeyError(f"sequence has no pin {pin}")
        if self.points[pin][-1][0] > self.time:
            raise ValueError(f"{pin} moves at {self.time:.4f} ns, before its previous point")
        if self.points[pin][-1] != (self.time, self.levels[pin]):
            self.points[pin].append((self.time, self.levels[pin]))
        self.points[pin].append((self.time + ramp, level))
        self.levels[pin] = level

    def set(self, state=None, settle_ns=None, **changes):
        """Move the pins that differ with quick ramps, then wait; a step that changes nothing takes no time."""
        moved = {pin: int(level) for pin, level in changes.items() if self.levels[pin] != int(level)}
        for pin, level in moved.items():
            self._ramp(pin, level, QUICK_RAMP_NS)
        if moved:
            wait = self.quick_ns if settle_ns is None else settle_ns
            self.time += QUICK_RAMP_NS + wait * self.settle_scale
        if state is not None:
            self.state = state
        return bool(moved)

    def measure(self, label, pin, level, slew_ns, settle_ns, state=None):
        """Ramp one pin at the given slew and keep the window for measurement."""
        level = int(level)
        if self.levels[pin] == level:
            raise ValueError(f"{label}: {pin} is already at {level}")
        ramp = full_ramp(slew_ns)
        before = dict(self.levels)
        self._ramp(pin, level, ramp)
        end = self.time + ramp + settle_ns * self.settle_scale
        event = Event(label, pin, bool(level), self.time, ramp, end, before, dict(self.levels),
                      self.state, self.state if state is None else state)
        if state is not None:
            self.state = state
        self.events.append(event)
        self.time = end
        return event

    def ramp_at(self, pin, level, slew_ns, middle):
        """Ramp one pin at the given slew so that it passes half swing at an absolute time."""
        ramp = full_ramp(slew_ns)
        start = middle - ramp / 2
        self._place(pin, [(start, self.levels[pin]), (start + ramp, int(level))])

    def pulse_at(self, pin, slew_ns, middle, width):
        """Move one pin away and back, half swing to half swing over width ns.

        A pulse narrower than its ramp never reaches the far rail: both edges keep their
        slope and meet at the peak, so the half-swing times still lie width apart.
        """
        ramp = full_ramp(slew_ns)
        if width <= 0:
            raise ValueError(f"pulse on {pin} of {width:.4f} ns is not positive")
        home = self.levels[pin]
        away = 1 - home
        start = middle - ramp / 2
        if width >= ramp:
            points = [(start, home), (start + ramp, away), (start + width, away), (start + width + ramp, home)]
        else:
            peak = home + (away - home) * (width + ramp) / (2 * ramp)
            points = [(start, home), (middle + width / 2, peak), (middle + width + ramp / 2, home)]
        self._place(pin, points)

    def _place(self, pin, points):
        if pin not in self.levels:
            raise KeyError(f"sequence has no pin {pin}")
        last = self.points[pin][-1][0]
        if points[0][0] < last:
            raise ValueError(f"{pin} moves at {points[0][0]:.4f} ns, before its previous point at {last:.4f} ns")
        self.points[pin] += points
        self.levels[pin] = int(round(points[-1][1]))

    def wait(self, duration_ns):
        self.time += duration_ns

    @property
    def stop(self):
        return self.time

    def pwl(self, pin, vdd):
        """An ngspice pwl list in seconds and volts."""
        pairs = " ".join(f"{time * 1e-9:.9g} {level * vdd:.6g}" for time, level in self.points[pin])
        return f"pwl({pairs})"
