# Timing options against the tight ones

import os

import pytest

from thresh.characterize import deck, measure, solver
from thresh.characterize.sequence import Event

from conftest import ROOT


def events(*figures):
    """Probe-like results of one event whose outputs take the given (pin, delay, slew)."""
    event = Event("clock 1", "CLK", True, 0.0, 0.03, 2.0, {}, {})
    return [(event, {pin: measure.Transition(delay, slew, True) for pin, delay, slew in figures}, 0.0)]


def test_difference_just_inside_and_past_its_allowance():
    small = solver.differences("cell", "tt", (0.0186, 0.001), events(("Q", 0.030, 0.040)),
                               events(("Q", 0.030 + 0.99 * solver.FLOOR_NS, 0.040 + 1.01 * solver.FLOOR_NS)))
    large = solver.differences("cell", "tt", (2.5074, 0.3), events(("Q", 1.0, 2.0)),
                               events(("Q", 1.0 + 0.99 * solver.SHARE, 2.0 * (1 + 1.01 * solver.SHARE))))
    for difference in small + large:
        print(f"{difference.where}: {difference.share:.3f} of its allowance")
    assert [difference.share < 1 for difference in small] == [True, False]
    assert [difference.share < 1 for difference in large] == [True, False]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_share_in_either_order(order):
    found = solver.differences("cell", "tt", (0.0186, 0.001), events(("Q", 0.2, 0.04), ("Q_N", 0.3, 0.05)),
                               events(("Q", 0.2002, 0.0401), ("Q_N", 0.3025, 0.0500)))[::order]
    largest = solver.worst(found)
    print(f"worst: {largest.where}, {largest.share:.2f}")
    assert (largest.pin, largest.figure) == ("Q_N", "delay")


def test_runs_of_other_events_or_outputs_fail():
    with pytest.raises(solver.SolverError, match="different outputs"):
        solver.differences("cell", "tt", (0.0186, 0.001), events(("Q", 0.2, 0.04)), events(("Q_N", 0.2, 0.04)))
    clear = [(Event("clear", "RESET_B", False, 0.0, 0.03, 2.0, {}, {}), {}, 0.0)]
    with pytest.raises(solver.SolverError, match="different events"):
        solver.differences("cell", "tt", (0.0186, 0.001), events(("Q", 0.2, 0.04)), clear)
    with pytest.raises(solver.SolverError, match="no delays"):
        solver.worst([])


def test_summary_lists_each_miss():
    found = solver.differences("cell", "tt", (0.0186, 0.001), events(("Q", 0.2, 0.04)),
                               events(("Q", 0.2, 0.0410)))
    lines, passed = solver.summary(found)
    print("\n".join(lines))
    assert not passed and sum(line.startswith("- outside") for line in lines) == 1


def test_short_check_takes_the_corners_and_the_middle():
    assert solver.grid_points("ends") == [(0, 0), (0, 4), (2, 2), (4, 0), (4, 4)]
    assert len(solver.grid_points("grid")) == 25


def test_unknown_cell_is_refused(capsys):
    assert solver.main(["--cells", "tc_nokit_1"]) == 2
    assert "no cell named tc_nokit_1" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert solver.main(["--netlists", str(tmp_path), "--work", str(tmp_path / "work"), "--cells", "tc_schinv_1"]) == 1
    assert "run make extract" in capsys.readouterr().err


# The timing options keep every delay and slew of the corners and middle of the grid within
# their allowance of the tight options', at both corners, on the extracted cells
def test_timing_options_hold_the_tight_figures(tmp_path):
    netlists = ROOT / "build" / "extracted"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit's root"
    for name in ("tc_schinv_1", "tc_schdfrbp_1"):
        assert (netlists / f"{name}.spice").is_file(), f"{name} has no extracted netlist; run make extract"
    assert deck.OPTIONS != deck.TIGHT_OPTIONS
    out = tmp_path / "solver.rst"
    status = solver.main(["--netlists", str(netlists), "--work", str(tmp_path / "work"), "--points", "ends",
                          "--out", str(out)])
    print(out.read_text())
    assert status == 0
