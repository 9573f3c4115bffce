# Waveforms read back from ngspice

import math
from pathlib import Path


class WaveformError(RuntimeError):
    pass


# Times this close to the run's ends, in ns, are taken as the ends
EDGE_TOLERANCE = 1e-6


class Waveforms:
    """Columns of one wrdata file, with time in ns."""

    def __init__(self, columns, source="waveforms"):
        self.columns = columns
        self.source = source
        self.time = columns["time"]

    def __getitem__(self, name):
        if name not in self.columns:
            raise WaveformError(f"{self.source}: no column {name}; has {', '.join(self.columns)}")
        return self.columns[name]

    def at(self, name, time):
        """Linear interpolation of a column at a time inside the run."""
        values = self[name]
        times = self.time
        if times[0] - EDGE_TOLERANCE <= time < times[0]:
            time = times[0]
        if times[-1] < time <= times[-1] + EDGE_TOLERANCE:
            time = times[-1]
        if not times[0] <= time <= times[-1]:
            raise WaveformError(f"{self.source}: {time:.4f} ns is outside the run ({times[0]:.4f} to {times[-1]:.4f} ns)")
        low, high = 0, len(times) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if times[middle] <= time:
                low = middle
            else:
                high = middle
        if times[high] == times[low]:
            return values[high]
        share = (time - times[low]) / (times[high] - times[low])
        return values[low] + share * (values[high] - values[low])


def read(path):
    """Parse a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: ngspice wrote no waveforms")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: header {lines[0].strip()!r} does not start with time")
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise WaveformError(f"{path}: repeated column in header {lines[0].strip()!r}")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}, line {number}: {len(fields)} columns where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}, line {number}: nan or inf in {line.strip()!r}")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    columns["time"] = [time * 1e9 for time in columns["time"]]
    if any(later < earlier for earlier, later in zip(columns["time"], columns["time"][1:])):
        raise WaveformError(f"{path}: time goes backwards")
    return Waveforms(columns, str(path))


def crossing(times, values, level, rising, start, stop=None):
    """First time in [start, stop] at which values pass level in the given direction, interpolated.

    A crossing needs the signal on one side of the level before it and at or past the
    level after it, so a wave that stops just short of the level has none.
    """
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        if stop is not None and times[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        passed = before < level <= after if rising else before > level >= after
        if not passed:
            continue
        time = times[index - 1] + (times[index] - times[index - 1]) * (level - before) / (after - before)
        if time < start or (stop is not None and time > stop):
            continue
        return time
    return None


def integral(times, values, start, stop):
    """Trapezoidal integral of values over [start, stop] in ns, ends interpolated."""
    if stop <= start:
        raise WaveformError(f"integral over an empty window ({start:.4f} to {stop:.4f} ns)")
    if times[-1] < stop <= times[-1] + EDGE_TOLERANCE:
        stop = times[-1]
    if start < times[0] or stop > times[-1]:
        raise WaveformError(f"window {start:.4f} to {stop:.4f} ns lies outside the run ({times[0]:.4f} to {times[-1]:.4f} ns)")
    waves = Waveforms({"time": times, "y": values})
    points = [(start, waves.at("y", start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, waves.at("y", stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
