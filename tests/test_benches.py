# Static and noisy_edge bench tests

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from thresh import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2
NGSPICE = shutil.which("ngspice")


def run_deck(folder, bench, cells, models=False):
    """Run a bench deck at 1.2 V with the given cell files, as signoff would, and return the log."""
    if NGSPICE is None:
        pytest.fail("ngspice is not on the path")
    title, *body = (ROOT / "benches" / bench).read_text().splitlines()
    header = [f".param vdd={VDD}"]
    if models:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            pytest.fail("PDK_ROOT is not set, so the kit's models cannot be loaded")
        spice.write_spiceinit(folder, pdk_root)
        header.insert(0, f".lib {spice.models_folder(pdk_root) / 'cornerMOSlv.lib'} mos_tt")
    header += [f".include {path}" for path in cells]
    deck = folder / bench
    deck.write_text("\n".join([title, *header, *body]) + "\n")
    result = subprocess.run([NGSPICE, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return result.returncode, log


def run_bench(folder, bench, cells, models=False):
    """The figures of a bench run that must succeed."""
    returncode, log = run_deck(folder, bench, cells, models)
    assert returncode == 0 and not spice.error_lines(log), spice.failure_detail(log)
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log):
        figures.setdefault(name, []).append(float(value))
    return figures


# Flip-flop inputs in each slot of the static bench, from its state table
RESET_B = [0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1]
CLOCK = [0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 0, 0, 1, 1]
DATA = [0, 1, 1, 0, 0, 0, 1, 1, 0, 0, 1, 0, 0, 1]

# The scan flip-flop's eight further slots, with SCE high and D = !SCD
SCAN_RESET_B = RESET_B + [1, 1, 1, 1, 1, 1, 0, 0]
SCAN_CLOCK = CLOCK + [0, 1, 1, 0, 1, 1, 1, 0]
SCAN_SCD = [1 - bit for bit in DATA] + [1, 1, 0, 0, 0, 1, 1, 1]
SCAN_SCE = [0] * 14 + [1] * 8


def slot_current(slot):
    """The stand-in flip-flop's current in a slot of the static bench."""
    return 1 + DATA[slot] + 2 * CLOCK[slot] + 4 * RESET_B[slot]


def scan_slot_current(slot):
    """The stand-in scan flip-flop's current in a slot of the static bench."""
    scd, sce = SCAN_SCD[slot], SCAN_SCE[slot]
    return 1 + (1 - scd) + 2 * SCAN_CLOCK[slot] + 4 * SCAN_RESET_B[slot] + 8 * sce + 16 * scd


def test_static_reads_each_slot_in_nanoamps(tmp_path):
    print("running the static bench on stand-ins that draw a known current in each state")
    figures = run_bench(tmp_path, "static.sp", [CASES / "static_state_cells.spice"])
    currents = figures["idd_na"]
    print(currents)
    expected = [1, 2] + [slot_current(slot) for slot in range(14)] + [scan_slot_current(slot) for slot in range(22)]
    assert currents == pytest.approx(expected, rel=1e-3)


def test_static_sees_the_reset_fight(tmp_path):
    print("running the static bench on a flip-flop whose core drives the master directly")
    cells = [ROOT / "cells" / name / f"{name}.spice" for name in ("tc_schinv_1", "tc_schsdfrbp_1")]
    cells.append(CASES / "static_fight_dfrbp.spice")
    currents = run_bench(tmp_path, "static.sp", cells, models=True)["idd_na"]
    flip_flop = currents[2:16]
    print(flip_flop)
    assert flip_flop[1] > 1000, "RESET_B low with D high must draw microamps in this flip-flop"
    assert max(flip_flop[:1] + flip_flop[2:]) < 5


def test_noisy_edge_counts_inside_each_window(tmp_path):
    print("running the noisy_edge bench on outputs that switch at set times")
    edges = run_bench(tmp_path, "noisy_edge.sp", [CASES / "noisy_edge_timed_cells.spice"])["edges"]
    print(edges)
    assert edges == [1, 0, 1, 3, 1, 1]


def crossings(start, stop):
    """Crossings of VDD/2 by the bench's input between two times, on a 10 ps grid."""
    time = np.arange(0, 10.2e-6, 1e-11)
    ramp = np.interp(time, [0, 200e-9, 4.2e-6, 5.2e-6, 9.2e-6], [0, 0, VDD, VDD, 0])
    signal = ramp + 0.05 * VDD * np.sin(2 * math.pi * 13.1e6 * time)
    above = signal > VDD / 2
    changes = time[1:][above[1:] != above[:-1]]
    return int(np.count_nonzero((changes >= start) & (changes < stop)))


def test_noisy_edge_counts_every_crossing_of_a_comparator(tmp_path):
    print("running the noisy_edge bench on comparators with no hysteresis")
    edges = run_bench(tmp_path, "noisy_edge.sp", [CASES / "noisy_edge_comparator_cells.spice"])["edges"]
    expected = [crossings(100e-9, 5.2e-6), crossings(5.2e-6, 10.2e-6)]
    print(edges, expected)
    assert expected[0] > 1 and expected[1] > 1
    assert edges == expected * 3


@pytest.mark.parametrize("bench", ["static.sp", "noisy_edge.sp"])
def test_missing_cell_fails_the_run(tmp_path, bench):
    print(f"running {bench} without a flip-flop, which must end in an ngspice error")
    cells = tmp_path / "only_inverter.spice"
    cells.write_text((CASES / "static_state_cells.spice").read_text().split(".subckt tc_schdfrbp_1")[0])
    returncode, log = run_deck(tmp_path, bench, [cells])
    print(spice.failure_detail(log))
    assert returncode != 0 or spice.error_lines(log)
