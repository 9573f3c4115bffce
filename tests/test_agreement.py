# Liberty agreement tests

import re
from pathlib import Path

import docutils.core
import docutils.nodes
import docutils.utils
import pytest

from thresh.characterize import agreement

CASES = Path(__file__).parent / "cases"
COMMITTED = CASES / "agreement_committed.lib"
GRID_7X7 = CASES / "agreement_grid_7x7.lib"
GRID_5X5 = CASES / "agreement_grid_5x5.lib"
TYPICAL = Path(__file__).parents[1] / "lib" / "tc_sg13g2_typ_1p20V_25C.lib"


def run(capsys, *arguments):
    status = agreement.main([*map(str, arguments)])
    output = capsys.readouterr()
    print(output.err + output.out)
    return status, output.out, output.err


def variant(tmp_path, *changes, source=COMMITTED, name="built.lib"):
    """Copy of a case with each (old, new) replaced once, where old must occur exactly once."""
    text = source.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times in {source.name}"
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def compared(committed, built):
    result = agreement.compare(agreement.load(committed), agreement.load(built))
    for row in result.rows.values():
        largest = row.largest
        shown = f"{largest.difference:.4g} {row.quantity.unit} at {largest.where}" if largest else "none"
        print(f"{row.quantity.name}: {len(row.points)} compared, {row.not_compared} not, largest {shown}")
    for point in result.outside:
        print(f"outside: {point.where}")
    for text in result.missing:
        print(f"missing: {text}")
    return result


def table_rows(text):
    """Cells of each body row of the printed table, by quantity."""
    rows = {}
    for line in text.splitlines():
        parts = re.split(r"\s{2,}", line.strip())
        if len(parts) == 8 and parts[0] != "quantity" and not set(parts[0]) <= {"="}:
            rows[parts[0]] = parts[1:]
    return rows


def test_case_against_itself_agrees(tmp_path, capsys):
    out_file = tmp_path / "agreement.rst"
    status, out, _ = run(capsys, COMMITTED, COMMITTED, "--out", out_file)
    assert status == 0
    assert out_file.read_text() == out
    rows = table_rows(out)
    assert list(rows) == [quantity.name for quantity in agreement.QUANTITIES]
    for name, row in rows.items():
        assert row[1] == "0" and row[2].startswith("0 ") and row[3] == "0 %" and row[6] == "within", name
    assert rows["delay"][0] == "45" and rows["constraint"][0] == "26"
    assert "All 128 compared points are within their limits" in out


def test_committed_typical_liberty_against_itself_agrees():
    result = compared(TYPICAL, TYPICAL)
    assert result.passed and result.not_compared == 0
    assert all(row.points for row in result.rows.values())
    assert all(point.difference == 0 for row in result.rows.values() for point in row.points)


def test_report_is_clean_restructured_text(tmp_path):
    built = variant(tmp_path, ('"0.0200, 0.2172', '"0.0210, 0.2172'),
                    ('timing_type : clear;', 'timing_type : preset;'))
    text = agreement.report(compared(COMMITTED, built))
    settings = {"report_level": docutils.utils.Reporter.WARNING_LEVEL, "halt_level": 5,
                "warning_stream": False}
    document = docutils.core.publish_doctree(text, settings_overrides=settings)
    problems = [node.astext() for node in document.findall(docutils.nodes.system_message)]
    print(f"{len(problems)} docutils messages")
    assert problems == []
    assert len(list(document.findall(docutils.nodes.table))) == 1
    assert len(list(document.findall(docutils.nodes.list_item))) == 3


# Committed text, a value just inside its limit and one just past it
LIMITS = {
    "delay of 20 ps, by 0.5 ps": ("delay", '"0.0200, 0.2172', '"0.02049, 0.2172', '"0.02051, 0.2172'),
    "delay of 1 ns, by 1 %": ("delay", '1.0522, 1.0000"', '1.0522, 1.0099"', '1.0522, 1.0101"'),
    "slew of 1.2 ns, by 1 %": ("slew", '"0.0183, 0.1660, 1.2088"', '"0.0183, 0.1660, 1.2208"',
                               '"0.0183, 0.1660, 1.2210"'),
    "energy of 25 fJ": ("internal energy", "0.0250,", "0.025249,", "0.025251,"),
    "capacitance of 4 fF": ("capacitance", "capacitance : 0.0040;", "capacitance : 0.0040399;",
                            "capacitance : 0.0040401;"),
    "leakage of state A": ("leakage", "value : 270;", "value : 272.69;", "value : 272.71;"),
    "cell leakage": ("leakage", "cell_leakage_power : 628;", "cell_leakage_power : 634.27;",
                     "cell_leakage_power : 634.29;"),
    "setup by 20 ps": ("constraint", '"0.2500, 0.0888"', '"0.2699, 0.0888"', '"0.2701, 0.0888"'),
    "hold by 20 ps, downwards": ("constraint", '"-0.4817, -0.4405"', '"-0.4817, -0.4604"',
                                 '"-0.4817, -0.4606"'),
}


@pytest.mark.parametrize("quantity, old, inside, past", LIMITS.values(), ids=list(LIMITS))
def test_just_inside_and_just_past_the_limit(tmp_path, capsys, quantity, old, inside, past):
    status, out, _ = run(capsys, COMMITTED, variant(tmp_path, (old, inside)))
    assert status == 0 and table_rows(out)[quantity][-1] == "within"
    assert not table_rows(out)[quantity][2].startswith("0 ")
    status, out, _ = run(capsys, COMMITTED, variant(tmp_path, (old, past)))
    assert status == 1 and table_rows(out)[quantity][-1] == "outside"
    assert out.count("\n- ") == 1 and "more than its" in out


def test_exact_limit_is_within(tmp_path):
    result = compared(COMMITTED, variant(tmp_path, ('"0.0200, 0.2172', '"0.0205, 0.2172')))
    point = result.rows["delay"].largest
    assert point.difference == pytest.approx(0.5) and point.within and result.passed


def test_committed_zero_takes_the_absolute_limit(tmp_path, capsys):
    # An energy has no absolute floor, so only an equal value agrees with a committed zero
    committed = variant(tmp_path, ("0.0250,", "0,"), name="committed.lib")
    assert compared(committed, committed).passed
    result = compared(committed, variant(tmp_path, ("0.0250,", "0.00001,"), name="built.lib"))
    point = result.rows["internal energy"].largest
    assert not result.passed and point.committed == 0 and point.difference == pytest.approx(0.01)
    assert agreement.relative_text(point) == "n/a"

    # A constraint keeps its absolute limit at zero
    committed = variant(tmp_path, ('"0.2500, 0.0888"', '"0, 0.0888"'), name="committed.lib")
    assert compared(committed, variant(tmp_path, ('"0.2500, 0.0888"', '"0.0199, 0.0888"'))).passed
    status, out, _ = run(capsys, committed, variant(tmp_path, ('"0.2500, 0.0888"', '"-0.0201, 0.0888"')))
    assert status == 1 and table_rows(out)["constraint"][3] == "n/a"


# Minimum pulse width of CLK comes first of the constraints in the file, that of RESET_B last
FIRST = ('values ("0.1969, 0.7209");', 'values ("{}, 0.7209");')
LAST = ('values ("0.1356, 0.7933");', 'values ("0.1356, {}");')


@pytest.mark.parametrize("first, last, expected", [
    ("0.2069", "0.7983", "tc_schdfrbp_1 CLK from CLK (min_pulse_width), rise_constraint at 0.0186 ns"),
    ("0.2019", "0.8033", "tc_schdfrbp_1 RESET_B from RESET_B (min_pulse_width), fall_constraint at 1.263 ns"),
    ("0.2019", "0.7983", "tc_schdfrbp_1 CLK from CLK (min_pulse_width), rise_constraint at 0.0186 ns"),
], ids=["larger first", "larger last", "equal, first taken"])
def test_largest_difference_is_picked(tmp_path, first, last, expected):
    built = variant(tmp_path, (FIRST[0], FIRST[1].format(first)), (LAST[0], LAST[1].format(last)))
    result = compared(COMMITTED, built)
    points = result.rows["constraint"].points
    print(f"first {points[0].difference!r} ps, last {points[-1].difference!r} ps")
    assert (points[0].difference == points[-1].difference) == (first == "0.2019" and last == "0.7983")
    largest = result.rows["constraint"].largest
    assert largest.where == expected and result.passed
    assert table_rows(agreement.report(result))["constraint"][4] == expected


def test_failures_are_listed_in_file_order(tmp_path, capsys):
    built = variant(tmp_path, ('"0.0200, 0.2172', '"0.0210, 0.2172'), ('1.0522, 1.0000"', '1.0522, 1.0200"'),
                    ('"0.2500, 0.0888"', '"0.3000, 0.0888"'))
    status, out, _ = run(capsys, COMMITTED, built)
    lines = [line for line in out.splitlines() if line.startswith("- ")]
    assert status == 1 and len(lines) == 3
    assert "cell_rise at 0.0186 ns, 0.001 pF differs by 1 ps" in lines[0]
    assert "cell_rise at 2.5074 ns, 0.3 pF differs by 20 ps" in lines[1]
    assert "setup_rising), rise_constraint at 0.0186 ns, 0.0186 ns differs by 50 ps" in lines[2]
    assert "3 of 128 compared points are outside their limits" in out


def test_points_of_one_grid_are_not_compared():
    result = compared(GRID_7X7, GRID_5X5)

    # Delay grids share their four corners, constraint indices their first point
    assert len(result.rows["delay"].points) == 4
    assert result.rows["delay"].not_compared == 49 + 25 - 2 * 4
    assert [point.where.split(" at ")[1] for point in result.rows["delay"].points] == [
        "0.0186 ns, 0.001 pF", "0.0186 ns, 0.3 pF", "2.5074 ns, 0.001 pF", "2.5074 ns, 0.3 pF"]
    assert len(result.rows["constraint"].points) == 2
    assert result.rows["constraint"].not_compared == (4 + 4 - 2) + (2 + 2 - 2)
    assert result.passed and not result.missing


def test_points_of_one_grid_appear_in_the_report(capsys):
    status, out, _ = run(capsys, GRID_7X7, GRID_5X5)
    rows = table_rows(out)
    assert status == 0 and rows["delay"][:2] == ["4", "66"] and rows["constraint"][:2] == ["2", "8"]
    assert "74 points were not compared" in out


@pytest.mark.parametrize("changes, expected", [
    ([('when : "CLK&!D";', 'when : "CLK&D";')],
     ["timing group of tc_schdfrbp_1 Q from RESET_B (clear when CLK&!D) is in {committed} only",
      "timing group of tc_schdfrbp_1 Q from RESET_B (clear when CLK&D) is in {built} only"]),
    ([("      rise_capacitance : 0.0041;\n", "")],
     ["rise_capacitance of tc_schinv_1 A is in {committed} only"]),
    ([('        related_pin : "RESET_B";\n        timing_type : min_pulse_width;\n',
       '        related_pin : "RESET_B";\n        timing_type : min_pulse_width;\n'
       '        rise_constraint (width_2) {\n          values ("0.1, 0.2");\n        }\n')],
     ["rise_constraint of tc_schdfrbp_1 RESET_B from RESET_B (min_pulse_width) is in {built} only"]),
], ids=["timing group with a new when", "capacitance", "constraint table"])
def test_missing_group_or_table_fails(tmp_path, capsys, changes, expected):
    built = variant(tmp_path, *changes)
    status, out, _ = run(capsys, COMMITTED, built)
    lines = [line[2:] for line in out.splitlines() if line.startswith("- ")]
    assert status == 1
    assert lines == [text.format(committed=COMMITTED, built=built) for text in expected]
    assert f"{len(expected)} groups or tables are in one file only" in out


def test_missing_cell_fails(tmp_path, capsys):
    text = COMMITTED.read_text()
    built = tmp_path / "built.lib"
    built.write_text(text[:text.index("  cell (tc_schdfrbp_1)")] + "}\n")
    out_file = tmp_path / "agreement.rst"
    status, out, err = run(capsys, COMMITTED, built, "--out", out_file)
    assert status == 1 and out == "" and not out_file.exists()
    assert err.splitlines()[-1] == (f"agreement: error: {built}: library tc_agreement_typ_1p20V_25C has no cell "
                                    f"tc_schdfrbp_1, which {COMMITTED} has")


@pytest.mark.parametrize("content, message", [
    (None, "No such file or directory"),
    ("", "no group in the file"),
    ("  \n", "no group in the file"),
    (COMMITTED.read_text()[:2000], "is never closed"),
    (COMMITTED.read_text().replace("cell_leakage_power : 250;", "cell_leakage_power 250;"),
     "cell_leakage_power is neither an attribute nor a group"),
    (b"\x89PNG\r\n\x1a\n\xff\xfe", "not a text file"),
    ("library (tc_empty) {\n  time_unit : \"1ns\";\n}\n", "library tc_empty has no cell"),
], ids=["missing", "empty", "blank", "truncated", "garbled", "binary", "no cell"])
@pytest.mark.parametrize("side", ["committed", "built"])
def test_unreadable_file_fails(tmp_path, capsys, content, message, side):
    path = tmp_path / f"{side}.lib"
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        path.write_text(content)
    arguments = [path, COMMITTED] if side == "committed" else [COMMITTED, path]
    out_file = tmp_path / "agreement.rst"
    status, out, err = run(capsys, *arguments, "--out", out_file)
    last = err.splitlines()[-1]
    assert status == 1 and out == "" and not out_file.exists()
    assert last.startswith(f"agreement: error: {path}") and message in last


def test_report_is_written_when_points_are_outside(tmp_path, capsys):
    out_file = tmp_path / "agreement.rst"
    status, out, _ = run(capsys, COMMITTED, variant(tmp_path, ("0.0250,", "0.0260,")), "--out", out_file)
    assert status == 1 and out_file.read_text() == out
    assert table_rows(out)["internal energy"][2:4] == ["1 fJ", "4 %"]


def test_units_are_converted(tmp_path):
    # Write the built file in ps and fF, which also makes its energy unit fJ
    text = COMMITTED.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";')
    text = text.replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);")
    built = tmp_path / "built.lib"
    built.write_text(re.sub(r"-?\d+\.\d+", lambda match: f"{float(match.group()) * 1000:.6g}", text))
    result = compared(COMMITTED, built)
    assert result.passed and result.compared == 128 and result.not_compared == 0
    for row in result.rows.values():
        assert row.largest.difference == pytest.approx(0, abs=1e-9), row.quantity.name
