# Placement table tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

from thresh.block import placement

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PLACED = CASES / "capture16_placed.def"

# Bottom to top, then left to right
ORDER = ["``reset_schmitt``", "``channel[0].capture``", "``channel[1].capture``", "``channel[2].capture``"]


def command(argv, capsys):
    capsys.readouterr()
    code = placement.main([str(argument) for argument in argv])
    output = capsys.readouterr()
    print(output.err + output.out)
    return code, output.out, output.err


def variant(tmp_path, source, *changes):
    """Write a copy of a case DEF with each text replaced once."""
    text = source.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not once in {source.name}"
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def reversed_components(tmp_path):
    """Write the placed case with its COMPONENTS in the opposite order."""
    lines = PLACED.read_text().splitlines()
    first = lines.index("COMPONENTS 7 ;") + 1
    last = lines.index("END COMPONENTS")
    lines[first:last] = reversed(lines[first:last])
    path = tmp_path / "capture16_reversed.def"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_placed_def_gives_the_table(capsys):
    code, out, err = command([PLACED], capsys)
    assert code == 0
    lines = out.splitlines()
    assert lines[1].split() == ["instance", "cell", "x,", "um", "y,", "um", "row", "pair", "orientation"]
    assert lines[3].split() == ["``reset_schmitt``", "tc_schinv_1", "5.280", "7.560", "0", "N"]
    assert lines[5].split() == ["``channel[1].capture``", "tc_schsdfrbp_1", "5.280", "15.120", "1", "FS"]
    assert lines[6].split() == ["``channel[2].capture``", "tc_schdfrbp_1", "24.960", "15.120", "1", "FS"]
    assert "placement: 4 tc_ instances" in err

    # Count each cell below the table
    counts = [line.split() for line in lines[lines.index("") + 1:] if not line.startswith("=")]
    assert counts == [["cell", "instances"], ["tc_schdfrbp_1", "2"], ["tc_schinv_1", "1"], ["tc_schsdfrbp_1", "1"]]


@pytest.mark.parametrize("reverse", [False, True])
def test_order_does_not_follow_the_file(capsys, tmp_path, reverse):
    path = reversed_components(tmp_path) if reverse else PLACED
    code, out, _ = command([path], capsys)
    assert code == 0
    instances = [line.split()[0] for line in out.splitlines() if line.startswith("``")]
    assert instances == ORDER


def test_rst_file_holds_the_printed_tables(capsys, tmp_path):
    output = tmp_path / "placement.rst"
    code, out, _ = command([PLACED, "--rst", output], capsys)
    assert code == 0
    header, blank, *tables = output.read_text().splitlines(keepends=True)
    assert header == f".. Written by python -m thresh.block.placement from {PLACED.name}\n"
    assert blank == "\n" and "".join(tables) == out


def test_cell_on_an_odd_row_fails(capsys):
    code, out, err = command([CASES / "capture16_odd_row.def"], capsys)
    assert code == 1
    assert out == ""
    errors = [line for line in err.splitlines() if "error" in line]
    assert len(errors) == 1
    assert "reset_schmitt (tc_schinv_1) starts on row 1" in errors[0]


@pytest.mark.parametrize("changes, message", [
    ([("( 24960 15120 ) FS", "( 24960 18900 ) FS")], "channel[2].capture (tc_schdfrbp_1) starts on row 3"),
    ([("( 24960 15120 ) FS", "( 24960 26460 ) FS")], "channel[2].capture (tc_schdfrbp_1) starts on row 5"),
    ([("( 24960 15120 ) FS", "( 24960 16120 ) FS")], "at y = 16.120 um does not start on a CoreSite row"),
    ([("( 24960 15120 ) FS", "( 24960 30240 ) FS")], "at y = 30.240 um does not start on a CoreSite row"),
    ([("ROW ROW_5 CoreSite 5280 26460 FS DO 103 BY 1 STEP 480 0 ;\n", ""),
      ("( 24960 15120 ) FS", "( 24960 22680 ) N")], "starts on row 4, which has no CoreSite row above it"),
    ([("( 24960 15120 ) FS", "( 64960 15120 ) FS")], "lies outside DIEAREA"),
    ([("( 24960 15120 ) FS", "( 24960 15120 ) E")], "is turned to E"),
    ([("+ PLACED ( 24960 15120 ) FS", "+ UNPLACED")], "is UNPLACED, not PLACED or FIXED"),
])
def test_misplaced_cell_fails(capsys, tmp_path, changes, message):
    code, out, err = command([variant(tmp_path, PLACED, *changes)], capsys)
    assert code == 1
    assert out == ""
    assert message in err


def test_every_misplaced_cell_is_reported(capsys, tmp_path):
    path = variant(tmp_path, PLACED, ("( 34560 7560 ) N", "( 34560 11340 ) FS"),
                   ("( 5280 7560 ) N", "( 5280 11340 ) N"))
    code, _, err = command([path], capsys)
    assert code == 1
    assert [line.split()[3] for line in err.splitlines() if "starts on row 1" in line] == [
        "reset_schmitt", "channel[0].capture"]


def test_kit_cell_on_an_odd_row_is_not_checked(capsys):
    code, out, _ = command([PLACED], capsys)
    assert code == 0
    assert "input1" not in out and "sg13g2" not in out


@pytest.mark.parametrize("changes, message", [
    ([("COMPONENTS 7 ;", "COMPONENTS 6 ;")], "COMPONENTS gives 6 entries"),
    ([("+ PLACED ( 5280 7560 ) N", "+ PLACED ( 5280 ) N")], "is not a point"),
    ([("( 34560 7560 ) N", "( 34560 7.56 ) N")], "'7.56' where an integer is expected"),
    ([("DESIGN capture16 ;", "DESIGN capture16 ;\nFLOORPLAN capture16 ;")], "unexpected statement 'FLOORPLAN"),
    ([("UNITS DISTANCE MICRONS 1000 ;\n", "")], "no UNITS DISTANCE MICRONS"),
    ([("END DESIGN", "")], "ends before END DESIGN"),
])
def test_garbled_def_fails(capsys, tmp_path, changes, message):
    code, out, err = command([variant(tmp_path, PLACED, *changes)], capsys)
    assert code == 1
    assert out == ""
    assert message in err


def test_rows_of_another_site_fail(capsys, tmp_path):
    path = tmp_path / "capture16_nokit.def"
    path.write_text(PLACED.read_text().replace(" CoreSite ", " nokitSite "))
    code, _, err = command([path], capsys)
    assert code == 1
    assert "no ROW of the kit's site CoreSite" in err


@pytest.mark.parametrize("path, message", [
    (CASES / "capture16_truncated.def", "ends before END DESIGN"),
    (CASES / "capture16_kit_only.def", "no tc_ instance among 2 components"),
    (CASES / "nothing.def", "no such file"),
])
def test_unusable_def_fails(capsys, path, message):
    code, out, err = command([path], capsys)
    assert code == 1
    assert out == ""
    assert message in err


def test_command_line():
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    for path, expected in ((PLACED, 0), (CASES / "capture16_odd_row.def", 1)):
        result = subprocess.run([sys.executable, "-m", "thresh.block.placement", str(path)],
                                capture_output=True, text=True, env=environment)
        print(result.stderr)
        assert result.returncode == expected
