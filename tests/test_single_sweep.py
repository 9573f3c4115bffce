# Single-cell sweep tests

import os
from pathlib import Path

import pytest

from ngspice_helpers import CHATTER, ERROR_LINES, fake_kit, fake_ngspice
from thresh.study import single_sweep
from thresh.study.single_sweep import SweepError, Thresholds

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def load(name):
    print(f"reading {name}")
    return single_sweep.read_sweep((CASES / name).read_text(), name)


def test_thresholds_follow_sweep_direction():
    result = single_sweep.thresholds_from_sweeps(load("sweep_up.txt"), load("sweep_down.txt"), VDD)
    assert result.vth_pct == pytest.approx(62.5)
    assert result.vtl_pct == pytest.approx(37.5)
    assert result.hyst_pct == pytest.approx(25.0)


def test_reversed_pair_is_reported_as_swept():
    # V_TH comes from the up sweep even when it lies below V_TL
    result = single_sweep.thresholds_from_sweeps(load("sweep_up_low.txt"), load("sweep_down_high.txt"), VDD)
    assert result.vth_pct == pytest.approx(37.5)
    assert result.vtl_pct == pytest.approx(62.5)
    assert result.hyst_pct == pytest.approx(-25.0)


def test_swapped_sweeps_raise():
    with pytest.raises(SweepError, match="missing crossing"):
        single_sweep.thresholds_from_sweeps(load("sweep_down.txt"), load("sweep_up.txt"), VDD)


@pytest.mark.parametrize("up, down, message", [
    ("sweep_up_no_crossing.txt", "sweep_down.txt", "never falls through 0.6 V over inputs 0 to 1.2 V"),
    ("sweep_up.txt", "sweep_down_no_crossing.txt", "never rises through 0.6 V over inputs 1.2 to 0 V"),
], ids=["fall", "rise"])
def test_missing_crossing_names_edge_and_level(up, down, message):
    with pytest.raises(SweepError) as caught:
        single_sweep.thresholds_from_sweeps(load(up), load(down), VDD)
    print(caught.value)
    assert str(caught.value) == f"missing crossing: the node {message}"


def test_bad_edge_raises():
    with pytest.raises(ValueError) as caught:
        single_sweep.crossing(load("sweep_up.txt"), VDD / 2, "up")
    print(caught.value)
    assert str(caught.value) == "edge must be 'fall' or 'rise', not 'up'"


def test_crossing_at_last_point_counts():
    up = load("sweep_up.txt")
    print("cutting the up sweep at 0.8 V, then at 0.7 V")
    assert single_sweep.crossing(up[:9], VDD / 2, "fall") == pytest.approx(0.75)
    with pytest.raises(SweepError, match="missing crossing"):
        single_sweep.crossing(up[:8], VDD / 2, "fall")


@pytest.mark.parametrize("name, message", [
    ("sweep_garbled.txt", "not a number"),
    ("sweep_truncated.txt", "expected 3 columns"),
    ("sweep_no_header.txt", "unexpected header"),
])
def test_garbled_output_raises(name, message):
    with pytest.raises(SweepError, match=message):
        load(name)


def test_empty_output_raises():
    with pytest.raises(SweepError, match="empty"):
        single_sweep.read_sweep("", "empty run")


def test_disagreement_just_past_tolerance():
    reference = Thresholds(vth_pct=60.0, vtl_pct=40.0)
    assert single_sweep.disagreements(reference, Thresholds(60.49, 39.51)) == []
    assert len(single_sweep.disagreements(reference, Thresholds(60.51, 40.0))) == 1
    assert len(single_sweep.disagreements(reference, Thresholds(60.0, 39.49))) == 1
    assert len(single_sweep.disagreements(Thresholds(60.51, 39.49), reference)) == 2


def test_missing_netlist_raises(tmp_path):
    missing = tmp_path / "build" / "extracted" / "tc_schinv_1.spice"
    with pytest.raises(FileNotFoundError, match="signoff extract"):
        single_sweep.sweep(missing)


def test_cell_without_input_pin_raises():
    with pytest.raises(SweepError, match="lacks port"):
        single_sweep.sweep(CASES / "cell_without_a.spice")


def test_unknown_cell_raises():
    with pytest.raises(SweepError, match="no .subckt line for cell tc_nothing"):
        single_sweep.sweep(CASES / "cell_without_a.spice", cell="tc_nothing")


def test_unknown_process_raises():
    with pytest.raises(SweepError, match="process 'typical'"):
        single_sweep.sweep(CASES / "cell_broken.spice", process="typical")


def test_ngspice_failure_raises():
    print("running ngspice on a cell with a broken device line")
    with pytest.raises(SweepError, match="ngspice"):
        single_sweep.sweep(CASES / "cell_broken.spice")


def test_missing_kit_models_raise(monkeypatch, tmp_path):
    print("sweeping with PDK_ROOT pointing at no kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SweepError, match="no kit models"):
        single_sweep.sweep(CASES / "cell_broken.spice")


def test_disagreement_just_past_a_tenth_of_a_percent():
    reference = Thresholds(vth_pct=61.5, vtl_pct=39.7)
    assert single_sweep.disagreements(reference, Thresholds(61.59, 39.61), tolerance_pct=0.1) == []
    assert len(single_sweep.disagreements(reference, Thresholds(61.61, 39.7), tolerance_pct=0.1)) == 1
    assert len(single_sweep.disagreements(Thresholds(61.5, 39.59), reference, tolerance_pct=0.1)) == 1


def test_seed_selects_the_mismatch_models():
    ports = ["Y", "A", "VDD", "VSS"]
    plain = single_sweep.write_deck("c.spice", "tc_schinv_1", ports, "sf", 1.08, -40, "n3", 10, "models")
    drawn = single_sweep.write_deck("c.spice", "tc_schinv_1", ports, "tt", 1.2, 25, "n3", 10, "models", seed=1001)
    print(drawn.splitlines()[1:3])
    assert ".lib models/cornerMOSlv.lib mos_sf\n" in plain and "seed" not in plain
    assert ".lib models/cornerMOSlv.lib mos_tt_mismatch\n.option seed=1001\n" in drawn


@pytest.mark.parametrize("seed", [0, -3, 1.5, "7", True])
def test_bad_seed_raises(seed):
    netlist = Path(__file__).resolve().parents[1] / "cells" / "tc_schinv_1" / "tc_schinv_1.spice"
    with pytest.raises(SweepError, match="positive whole number"):
        single_sweep.sweep(netlist, seed=seed)


@pytest.mark.parametrize("lines, detail", [
    (ERROR_LINES + CHATTER, ERROR_LINES),
    (CHATTER, CHATTER[-10:]),
], ids=["error-lines", "tail"])
def test_ngspice_failure_quotes_the_log(monkeypatch, tmp_path, lines, detail):
    print("sweeping through a fake ngspice that fails, to read which log lines the error quotes")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk")))
    fake_ngspice(tmp_path, ["\n".join(lines) + "\n"], exit_code=1, name="ngspice")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    netlist = CASES / "cell_broken.spice"
    with pytest.raises(SweepError) as caught:
        single_sweep.sweep(netlist)
    print(caught.value)
    assert str(caught.value) == f"ngspice failed on {netlist} (exit 1):\n" + "\n".join(detail)
