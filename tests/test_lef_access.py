# Metal2 track access tests

import subprocess
import sys
from pathlib import Path

import pytest

from thresh.views import access

ROOT = Path(__file__).resolve().parents[1]
LEF_DIR = ROOT / "lef"

TALL = 1000


def pin_lef(pins, name="tc_probe_1", width=2880):
    """Write a minimal cell LEF with the given signal pins, rects in dbu."""
    lines = ["VERSION 5.7 ;", "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", f"MACRO {name}"]
    lines.append(f"  SIZE {width / 1000:.3f} BY 7.560 ;")
    for pin, rects in pins.items():
        lines += [f"  PIN {pin}", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {' '.join(f'{value / 1000:.3f}' for value in rect)} ;" for rect in rects]
        lines += ["    END", f"  END {pin}"]
    lines += [
        "  PIN VSS", "    USE GROUND ;", "    PORT", "      LAYER Metal1 ;",
        "        RECT 0.000 -0.220 0.300 0.220 ;", "    END", "  END VSS",
        f"END {name}", "END LIBRARY", "",
    ]
    return "\n".join(lines)


# Track counting

def test_phases():
    print(f"{access.PHASE_COUNT} phases {access.PHASE_STEP} dbu apart")
    assert access.PHASE_STEP == 60
    assert access.PHASE_COUNT == 7


def test_pin_just_wide_enough():
    counts = access.phase_counts([(0, 0, 1005, TALL)])
    print(f"1.005 um wide: {counts}")
    assert min(counts) == 2


def test_pin_one_grid_step_narrower():
    counts = access.phase_counts([(0, 0, 1000, TALL)])
    print(f"1.000 um wide: {counts}")
    assert counts[1] == 1
    assert min(counts) == 1


def test_landing_height_limit():
    tall = access.phase_counts([(0, 0, 1200, 290)])
    short = access.phase_counts([(0, 0, 1200, 285)])
    print(f"0.290 um tall: {tall}, 0.285 um tall: {short}")
    assert min(tall) == 2
    assert short == [0] * access.PHASE_COUNT


def test_landing_width_limit():
    print("0.210 and 0.205 um wide bars under a track at x = 0")
    assert access.landing_fits([(-105, 0, 105, TALL)], 0)
    assert not access.landing_fits([(-105, 0, 100, TALL)], 0)
    assert not access.landing_fits([(-100, 0, 105, TALL)], 0)


def test_l_shaped_pin():
    # The landing at the corner straddles both rects, so only their union holds it
    rects = [(0, 0, 1200, 200), (0, 200, 300, 1000)]
    counts = access.phase_counts(rects)
    print(f"L of a 0.20 um tall arm and a 0.30 um wide arm: {counts}")
    assert counts == [0, 0, 1, 1, 0, 0, 0]
    assert access.reaching_tracks(rects, 2) == [120]
    assert access.reaching_tracks(rects, 3) == [180]


def test_l_with_wide_arms():
    rects = [(0, 0, 1500, 400), (0, 400, 400, 2000)]
    counts = access.phase_counts(rects)
    print(f"L of two wide arms: {counts}")
    assert min(counts) >= 2


def test_split_rects_count_as_union():
    whole = access.phase_counts([(0, 0, 1005, TALL)])
    split = access.phase_counts([(0, 0, 500, TALL), (500, 0, 1005, 150), (500, 150, 1005, TALL)])
    print(f"whole {whole}, split {split}")
    assert whole == split


def test_gap_between_rects_blocks_landing():
    print("two bars 5 nm apart")
    assert not access.landing_fits([(-105, 0, 0, TALL), (5, 0, 105, TALL)], 0)
    assert access.landing_fits([(-105, 0, 0, TALL), (0, 0, 105, TALL)], 0)


@pytest.mark.parametrize("counts, phase", [([2, 2, 2, 2, 2, 2, 0], 6), ([0, 2, 2, 2, 2, 2, 2], 0), ([3, 1, 2, 2, 2, 2, 1], 1)])
def test_worst_phase(counts, phase):
    item = access.PinAccess("tc_probe_1", "A", counts)
    print(f"{counts}: worst {item.worst} in phase {item.worst_phase}")
    assert item.worst_phase == phase
    assert item.worst == min(counts)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_failures_in_either_order(tmp_path, order):
    pins = {"A": [(0, 1000, 1005, 2000)], "B": [(1200, 3000, 2200, 4000)]}
    path = tmp_path / "probe.lef"
    path.write_text(pin_lef({name: pins[name] for name in order}))
    accesses = access.file_access(path)
    print([(item.pin, item.counts) for item in accesses])
    assert [item.pin for item in access.failures(accesses)] == ["B"]


# LEF reading

def test_read_power_pins_are_not_signals(tmp_path):
    path = tmp_path / "probe.lef"
    path.write_text(pin_lef({"A": [(0, 1000, 1005, 2000)]}))
    macro = access.read_lef(path)["tc_probe_1"]
    print(f"pins {sorted(macro.pins)}")
    assert macro.size == (2880, 7560)
    assert [item.pin for item in access.macro_access(macro)] == ["A"]


def test_missing_lef(tmp_path):
    print("missing LEF")
    with pytest.raises(access.LefReadError, match="no such LEF file"):
        access.file_access(tmp_path / "nothing.lef")


@pytest.mark.parametrize(
    "text, pattern",
    [
        ("\x00\x01\x02 binary", "unexpected"),
        ("GDSII garbage here ;", "unexpected GDSII"),
        (pin_lef({"A": [(0, 0, 1005, 1000)]}).replace("END LIBRARY", ""), "no END LIBRARY"),
        (pin_lef({"A": [(0, 0, 1005, 1000)]}).replace("RECT 0.000 0.000 1.005 1.000", "RECT 0.000 0.000 1.005"), "four coordinates"),
        (pin_lef({"A": [(0, 0, 1005, 1000)]}).replace("RECT 0.000 0.000 1.005 1.000", "RECT 0.000 0.000 one 1.000"), "expected a number"),
        (pin_lef({"A": [(0, 0, 1005, 1000)]}).split("  END A")[0], "unexpected end of file"),
        ("VERSION 5.7 ;\nEND LIBRARY\n", "no MACRO"),
    ],
    ids=["binary", "not-lef", "no-end", "short-rect", "bad-number", "truncated", "empty"],
)
def test_garbled_lef(tmp_path, text, pattern):
    path = tmp_path / "garbled.lef"
    path.write_text(text)
    with pytest.raises(access.LefReadError, match=pattern) as caught:
        access.file_access(path)
    print(f"  {caught.value}")


def test_non_ascii_lef(tmp_path):
    path = tmp_path / "garbled.lef"
    path.write_bytes(b"\xff\xfe\x00MACRO")
    with pytest.raises(access.LefReadError, match="not a readable LEF"):
        access.file_access(path)


def test_folder_without_cell_lef(tmp_path):
    print("folder holding only tc_sites.lef")
    (tmp_path / "tc_sites.lef").write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(access.NoCellLefError):
        access.cell_lefs(tmp_path)


def test_cli_reports_failure(tmp_path):
    path = tmp_path / "probe.lef"
    path.write_text(pin_lef({"A": [(0, 1000, 1000, 2000)]}))
    result = subprocess.run(
        [sys.executable, "-m", "thresh.views.access", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60
    )
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "tc_probe_1 A: 1 tracks in phase 1, at least 2 needed" in result.stderr


def test_table_columns_line_up(capsys):
    path = LEF_DIR / "tc_schinv_1.lef"
    assert access.main([str(path)]) == 0
    header, *rows = capsys.readouterr().out.splitlines()
    print("\n".join([header, *rows]))
    phases = [f"p{phase}" for phase in range(access.PHASE_COUNT)]
    assert header.split() == ["cell", "pin", *phases, "worst"]

    # Check the cell and pin column widths
    pin_start, phase_start = header.index("pin"), header.index("p0")
    assert (pin_start, phase_start) == (19, 28)

    # Check each row against its own pin's counts
    expected = access.file_access(path)
    assert len(rows) == len(expected)
    for row, item in zip(rows, expected):
        assert row[:pin_start] == item.cell.ljust(pin_start)
        assert row[pin_start:phase_start] == item.pin.ljust(phase_start - pin_start)
        for label, count in zip(phases, item.counts):
            end = header.index(label) + len(label)
            assert row[end - 2:end] == str(count).rjust(2), f"{item.pin} {label}"
        assert row[header.index("worst"):] == f"{item.worst} (p{item.worst_phase})"


# Committed LEFs

def test_committed_pins_reach_two_tracks_in_every_phase():
    paths = access.cell_lefs(LEF_DIR)
    missed = []
    for path in paths:
        accesses = access.file_access(path)
        for item in accesses:
            print(f"{path.name} {item.pin}: {item.counts}")
        missed += access.failures(accesses)
    assert not missed, [f"{item.cell} {item.pin} {item.counts}" for item in missed]


def test_committed_lefs_hold_metal1_only():
    for path in access.cell_lefs(LEF_DIR):
        for macro in access.read_lef(path).values():
            layers = {layer for pin in macro.pins.values() for layer in pin.layers()}
            layers |= {layer for layer, _ in macro.obstructions}
            print(f"{path.name}: {sorted(layers)}")
            assert layers == {"Metal1"}


def test_committed_pin_order_follows_schematic():
    for path in access.cell_lefs(LEF_DIR):
        for name, macro in access.read_lef(path).items():
            schematic = ROOT / "cells" / name / f"{name}.spice"
            subckt = next(
                line.split() for line in schematic.read_text().splitlines()
                if line.lower().startswith(".subckt")
            )
            print(f"{name}: LEF {list(macro.pins)}, schematic {subckt[2:]}")
            assert list(macro.pins) == subckt[2:]
