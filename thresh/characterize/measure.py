# Delay, slew, energy and charge of one event

from dataclasses import dataclass

from thresh.characterize import waveform
from thresh.characterize.deck import net, source_name
from thresh.characterize.sequence import SLEW_HIGH, SLEW_LOW

DELAY_LEVEL = 0.5

# An output must be this close to its rail when the window ends
SETTLED = 0.02


class MeasureError(RuntimeError):
    pass


class NotSettled(MeasureError):
    pass


@dataclass
class Transition:
    delay: float
    slew: float
    rising: bool


def input_middle(waves, event, vdd):
    wave = waves[f"v({net(event.pin)})"]
    time = waveform.crossing(waves.time, wave, DELAY_LEVEL * vdd, event.rising, event.start, event.end)
    if time is None:
        raise MeasureError(f"{event.label}: input {event.pin} never crosses {DELAY_LEVEL * vdd:.3g} V")
    return time


def transition(waves, event, pin, rising, vdd):
    """Delay from the input's 50 % to the output's 50 %, and the output's 20 to 80 % slew."""
    wave = waves[f"v({net(pin)})"]
    start = input_middle(waves, event, vdd)
    found = {}
    for share in (SLEW_LOW, DELAY_LEVEL, SLEW_HIGH):
        found[share] = waveform.crossing(waves.time, wave, share * vdd, rising, event.start, event.end)
    missing = [f"{share:.0%}" for share, time in found.items() if time is None]
    if missing:
        direction = "rise" if rising else "fall"
        raise MeasureError(
            f"{event.label}: {pin} does not {direction} through {', '.join(missing)} of VDD "
            f"between {event.start:.4f} and {event.end:.4f} ns")
    first, last = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
    return Transition(delay=found[DELAY_LEVEL] - start, slew=found[last] - found[first], rising=rising)


def check_levels(waves, label, expected, vdd, time):
    """Every output at its expected rail at the given time."""
    for pin, level in expected.items():
        value = waves.at(f"v({net(pin)})", time)
        if abs(value - level * vdd) > SETTLED * vdd:
            raise NotSettled(
                f"{label}: {pin} is at {value:.4g} V at {time:.4f} ns, "
                f"more than {SETTLED:.0%} of VDD from {level * vdd:.4g} V")


def supply_power(waves, vdd):
    """Power drawn from VDD at each time point, in W."""
    return [-vdd * current for current in waves["i(vvdd)"]]


def energy(waves, event, vdd, load_pf, outputs, leakage_w):
    """Internal energy in pJ: supply energy over the window less leakage and the charge put on the loads.

    Leakage is the cell's static power from its operating points. The supply power just before
    an event is no measure of it, because the step before the event is still settling there:
    2 uW against 0.6 nW of leakage 0.5 ns after a quick step of tc_schdfrbp_1 at ss.
    """
    power = supply_power(waves, vdd)
    total = waveform.integral(waves.time, power, event.start, event.end) * 1e3
    leakage = leakage_w * (event.end - event.start) * 1e3
    charged = 0.0
    for pin in outputs:
        swing = waves.at(f"v({net(pin)})", event.end) - waves.at(f"v({net(pin)})", event.start)
        if swing > 0:
            charged += load_pf * vdd * swing
    return total - leakage - charged


def charge(waves, event):
    """Charge in pC that the driving source moves into the pin over the window."""
    current = [-value for value in waves[f"i({source_name(event.pin)})"]]
    return waveform.integral(waves.time, current, event.start, event.end) * 1e-9 * 1e12


def static_power(waves, cell, vdd, start, stop):
    """Mean power in W that every source gives over [start, stop]: VDD and each input at its level."""
    power = supply_power(waves, vdd)
    for pin in cell.inputs:
        voltage, current = waves[f"v({net(pin)})"], waves[f"i({source_name(pin)})"]
        power = [total - level * flow for total, level, flow in zip(power, voltage, current)]
    return waveform.integral(waves.time, power, start, stop) / (stop - start)


def printed_values(log, names):
    """Values that ngspice printed as 'name = value', one for each wanted name."""
    wanted = set(names)
    found = {}
    for line in log.splitlines():
        fields = line.split("=")
        if len(fields) != 2 or fields[0].strip() not in wanted:
            continue
        name = fields[0].strip()
        try:
            found[name] = float(fields[1])
        except ValueError:
            raise MeasureError(f"garbled value in ngspice output: {line.strip()!r}") from None
        if found[name] != found[name] or abs(found[name]) == float("inf"):
            raise MeasureError(f"nan or inf in ngspice output: {line.strip()!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def leakage_pw(cell, vdd, levels, currents):
    """Power in pW that VDD and the inputs give a cell held in one state, from their branch currents."""
    supply, *inputs = currents
    power = -vdd * supply
    for pin, current in zip(cell.inputs, inputs):
        power -= levels[pin] * vdd * current
    return power * 1e12
