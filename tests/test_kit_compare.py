# Kit comparison tests

import os
import shutil
from pathlib import Path

import pytest

from thresh.study import kit_compare

CASES = Path(__file__).parent / "cases"
OURS = CASES / "liberty_compact.lib"
KIT_FOLDER = CASES / "kit_compare"
KIT_CASE = KIT_FOLDER / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_NAME = "sg13g2_stdcell_typ_1p20V_25C.lib"


def run(capsys, *arguments):
    status = kit_compare.main([*map(str, arguments)])
    output = capsys.readouterr()
    print(output.err + output.out)
    return status, output.out, output.err


def table_rows(text):
    """Cells of each body row of the printed table, by figure."""
    rows = {}
    for line in text.splitlines():
        parts = line.split("  ")
        parts = [part.strip() for part in parts if part.strip()]
        if len(parts) == 5 and parts[0] not in ("figure",) and not set(parts[0]) <= {"="}:
            rows[parts[0]] = parts[1:]
    return rows


def test_ours_beside_the_kit(capsys):
    status, out, _ = run(capsys, OURS, "--kit-folder", KIT_FOLDER)
    assert status == 0
    rows = table_rows(out)
    # Ours is in ns, pF and pW, the kit's stand-in in ps, fF and nW
    assert rows["CLK to Q rise"] == ["ps", "300", "400", "0.750"]
    assert rows["CLK to Q fall"] == ["ps", "400", "250", "1.600"]
    assert rows["capacitance of CLK"] == ["fF", "5", "2.5", "2.000"]
    assert rows["capacitance of D"] == ["fF", "2", "4", "0.500"]
    assert rows["capacitance of RESET_B"] == ["fF", "4", "4", "1.000"]
    assert rows["mean leakage"] == ["pW", "500", "800", "0.625"]
    assert rows["area"] == ["um2", "112.49", "52.618", "2.138"]
    assert out.startswith("tc_schdfrbp_1 beside sg13g2_dfrbp_1, 1.2 V and 25 C\n")


def test_kit_beside_ours(tmp_path, capsys):
    # Swap the files, so that every ratio is inverted and the units convert the other way
    folder = tmp_path / "kit"
    folder.mkdir()
    shutil.copy(OURS, folder / KIT_NAME)
    status, out, _ = run(capsys, KIT_CASE, "--kit-folder", folder, "--cell", "sg13g2_dfrbp_1",
                         "--kit-cell", "tc_schdfrbp_1")
    assert status == 0
    rows = table_rows(out)
    assert rows["CLK to Q rise"] == ["ps", "400", "300", "1.333"]
    assert rows["CLK to Q fall"] == ["ps", "250", "400", "0.625"]
    assert rows["capacitance of D"] == ["fF", "4", "2", "2.000"]
    assert rows["mean leakage"] == ["pW", "800", "500", "1.600"]
    assert rows["area"] == ["um2", "52.618", "112.49", "0.468"]


def test_real_kit_file_is_found():
    root = Path(os.environ.get("PDK_ROOT", "/nokit"))
    folder = root / kit_compare.KIT_FOLDER
    if not folder.is_dir():
        pytest.fail(f"{folder} is not on this machine")
    assert kit_compare.kit_file(folder, 1.2, 25).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert kit_compare.kit_file(folder, 1.08, 125).name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert kit_compare.kit_file(folder, 1.32, -40).name == "sg13g2_stdcell_fast_1p32V_m40C.lib"


def edited(tmp_path, old, new, source=OURS):
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source.name}"
    path = tmp_path / f"edited_{source.name}"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("arguments, message", [
    (["--cell", "tc_nokit_1"], "has no cell tc_nokit_1"),
    (["--kit-cell", "sg13g2_nokit_1"], "has no cell sg13g2_nokit_1"),
    (["--cell", "tc_schinv_1"], "has no pin Q"),
], ids=["our cell", "kit cell", "pin"])
def test_missing_cell_or_pin_fails(capsys, arguments, message):
    status, out, err = run(capsys, OURS, "--kit-folder", KIT_FOLDER, *arguments)
    assert status == 1 and message in err and out == ""


def test_missing_pin_capacitance_fails(tmp_path, capsys):
    path = edited(tmp_path, "pin (D) { direction : input; capacitance : 0.002; }", "pin (D) { direction : input; }")
    status, _, err = run(capsys, path, "--kit-folder", KIT_FOLDER)
    assert status == 1 and "pin (D) has no capacitance" in err


def test_missing_table_fails(tmp_path, capsys):
    text = OURS.read_text()
    start = text.index("cell (tc_schdfrbp_1)")
    cut_from = text.index("        cell_fall (delay_3x3) {", start)
    cut_to = text.index("        fall_transition", cut_from)
    path = tmp_path / "no_cell_fall.lib"
    path.write_text(text[:cut_from] + text[cut_to:])
    status, _, err = run(capsys, path, "--kit-folder", KIT_FOLDER)
    assert status == 1 and "has no cell_fall tables" in err


def test_table_starting_elsewhere_fails(tmp_path, capsys):
    path = edited(tmp_path, 'index_2 ("0.001, 0.0234, 0.039");', 'index_2 ("0.002, 0.0234, 0.039");')
    status, _, err = run(capsys, path, "--kit-folder", KIT_FOLDER)
    assert status == 1 and "no point 0.001 in index_2" in err


def test_corner_without_a_kit_file_fails(tmp_path, capsys):
    path = edited(tmp_path, "nom_voltage : 1.2;", "nom_voltage : 1.5;")
    status, _, err = run(capsys, path, "--kit-folder", KIT_FOLDER)
    assert status == 1 and "no kit Liberty files for 1.5 V and 25 C" in err


def test_missing_kit_folder_fails(tmp_path, capsys):
    status, _, err = run(capsys, OURS, "--kit-folder", tmp_path / "nokit")
    assert status == 1 and "no such folder" in err
