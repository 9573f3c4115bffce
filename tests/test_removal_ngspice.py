# Removal of the scan flip-flop's reset through D, on the extracted cell

import os

import pytest

from thresh.characterize import characterise, deck, runner, tasks, waveform
from thresh.characterize.sequence import Sequence, full_ramp
from thresh.spice import models_folder
from thresh.views import liberty_reader

from conftest import ROOT

CELL = "tc_schsdfrbp_1"
LOAD = 0.001
EDGE_NS = 6.0
WATCH_NS = 4.0

# A bench that loads the 1 must see it: RESET_B this much before the Liberty's removal
EARLY_NS = 1.0


def liberty_corner(name):
    entry = next(entry for entry in characterise.liberty_corners(ROOT / "signoff" / "thresh.limits.toml")
                 if entry.corner.name == name)
    return entry.corner, ROOT / "lib" / f"{entry.library}.lib"


def removal(path, slew):
    """The committed removal_rising of RESET_B against CLK at one slew on both pins, ns."""
    library = liberty_reader.read(path)
    pin = liberty_reader.pin(liberty_reader.cell(library, CELL), "RESET_B")
    timing = next(timing for timing in liberty_reader.timings(pin) if timing.value("timing_type") == "removal_rising")
    table = liberty_reader.table(library, timing, "rise_constraint")
    return table.values[table.index_1.index(slew)][table.index_2.index(slew)]


def release(tmp_path, corner, slew, offset):
    """Clear with CLK low and D = 1, SCE = SCD = 0, then CLK rises and RESET_B rises offset ns from it."""
    netlists = ROOT / "build" / "extracted"
    assert (netlists / f"{CELL}.spice").is_file(), f"{CELL} has no extracted netlist; run make extract"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must name the kit's root"
    characteriser = characterise.Characteriser(netlists, ROOT / "lef", models_folder(pdk_root), pdk_root, tmp_path)
    cell = characteriser.describe(CELL)

    # Cleared, data through D
    sequence = Sequence({pin: 0 for pin in cell.inputs}, state=0)
    sequence.set(D=1)
    sequence.ramp_at("CLK", 1, slew, EDGE_NS)
    sequence.ramp_at("RESET_B", 1, slew, EDGE_NS + offset)
    sequence.time = EDGE_NS + full_ramp(slew) + WATCH_NS
    text = deck.write(cell, characteriser.netlist(CELL), characteriser.models, corner, sequence, LOAD, tasks.TIMING_STEP_NS,
                      f"{CELL} removal through D at {corner.name}")
    runner.run_ngspice(tmp_path, text, pdk_root)
    waves = waveform.read(tmp_path / deck.WAVES)

    # The bench places the half swings as asked
    half = corner.vdd / 2
    clock = waveform.crossing(waves.time, waves["v(clk)"], half, True, 0.0)
    reset = waveform.crossing(waves.time, waves["v(reset_b)"], half, True, 0.0)
    assert reset - clock == pytest.approx(offset, abs=1e-4)
    after = [value for time, value in zip(waves.time, waves["v(q)"]) if time >= min(clock, reset)]
    return max(after), after[-1]


# ss with the slowest ramps on both pins and tt with the fastest, and a control with RESET_B early
@pytest.mark.parametrize("corner, slew, early", [("ss", 2.5074, False), ("tt", 0.0186, False), ("ss", 2.5074, True)])
def test_release_at_the_liberty_removal_keeps_q_cleared(tmp_path, corner, slew, early):
    corner, path = liberty_corner(corner)
    value = removal(path, slew)
    offset = value - EARLY_NS if early else value
    peak, last = release(tmp_path, corner, slew, offset)
    print(f"{CELL} at {corner.name}, {slew} ns on CLK and RESET_B, RESET_B {offset * 1e3:.1f} ps from CLK "
          f"(Liberty removal {value * 1e3:.1f} ps): Q peaks at {peak:.3f} V and ends at {last:.3f} V")
    if early:
        assert last > 0.9 * corner.vdd, "the bench never loads the 1 through D"
    else:
        assert peak < 0.1 * corner.vdd, "Q leaves the cleared state at the Liberty's removal"
