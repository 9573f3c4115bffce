# Window table tests

import csv
import re
from pathlib import Path

import pytest

from thresh.study import window_table
from thresh.study.window_table import Point, Run, WindowError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FIXTURE = Path(__file__).parent / "fixtures" / "values_hysteresis_schematic_tt_2_samples.csv"
TWO_CELLS = Path(__file__).parent / "fixtures" / "values_hysteresis_schematic_tt_two_cells.csv"
SPECIFICATION = ROOT / "signoff" / "thresh.limits.toml"
COLD = Point("ss", "ss", -40.0, 1.08)
HOT = Point("tt", "tt", 125.0, 1.32)
TYPICAL_COLD = Point("tt", "tt", -40.0, 1.08)
TYPICAL_HOT = Point("tt", "tt", 125.0, 1.2)


@pytest.fixture(scope="module")
def specification():
    return window_table.read_specification(SPECIFICATION)


def run_of(corners, samples=None):
    return Run(Path("memory.csv"), "schematic", corners, samples or {}, "sch.")


def figures(vth=60.0, vtl=40.0, hyst=20.0):
    return {"vth": vth, "vtl": vtl, "hyst": hyst}


def write_values(path, where, values):
    lines = ["row,where,value,unit,netlist"]
    for row, figure in window_table.CORNER_ROWS.items():
        lines += [f"{row},{where},{value},% of VDD,schematic" for value in values[figure]]
    path.write_text("\n".join(lines) + "\n")
    return path


def command(argv, capsys):
    capsys.readouterr()
    code = window_table.main([*argv, "--spec", str(SPECIFICATION)])
    output = capsys.readouterr()
    print(output.err)
    return code, output.out, output.err


def test_specification_gives_the_five_bounds(specification):
    bounds = {row: (bound.figure, bound.limit, bound.upper) for row, bound in specification.bounds.items()}
    print(bounds)
    assert bounds == {"vth_max": ("vth", 65, True), "vth_min": ("vth", 55, False), "vtl_min": ("vtl", 35, False),
                      "vtl_max": ("vtl", 45, True), "hyst_min": ("hyst", 15, False)}
    assert list(specification.corners) == ["tt", "ss", "ff", "sf", "fs"]


def test_fixture_figures_match_the_file(specification):
    run = window_table.read_values(FIXTURE, specification)
    assert (run.netlist, run.label, len(run.corners)) == ("schematic", "sch.", 9)
    assert [point.label for point in run.corners][:4] == [
        "tt -40 C 1.08 V", "tt -40 C 1.2 V", "tt -40 C 1.32 V", "tt 25 C 1.08 V"]

    # Check every value of the window rows against the run
    with open(FIXTURE, newline="") as stream:
        records = [record for record in csv.DictReader(stream) if record["row"] in window_table.ROWS]
    print(f"checking {len(records)} values of {FIXTURE.name}")
    assert len(records) == 51
    for record in records:
        point, seed = window_table.parse_where(record["where"], specification, "fixture")
        found = run.corners[point] if seed is None else run.samples[point][seed]
        assert found[window_table.ROWS[record["row"]]] == float(record["value"])

    # Place the unmarked samples at the typical corner
    assert list(run.samples) == [Point("tt", "tt", 25.0, 1.2)]
    assert run.samples[Point("tt", "tt", 25.0, 1.2)][2] == {"vth": 61.9614, "vtl": 39.6685, "hyst": 22.2929}


def test_fixture_report(capsys):
    code, out, err = command([str(FIXTURE)], capsys)
    assert code == 0
    assert "schematic, 9 corner points, 2 samples" in err
    lines = out.splitlines()
    assert lines[:2] == ["Corner points", "-------------"]
    assert "tt      -40       1.08     62.27  38.46  23.81" in lines
    assert "sch.  hyst_min  at least 15  16.89  tt 125 C 1.32 V  1.89" in lines
    assert "Every corner point lies inside the window." in lines
    assert lines[-3:] == [
        "miss vth 0 of 2, worst 61.96 at sample 2 (tt 25 C 1.2 V, sch.)",
        "miss vtl 0 of 2, worst 39.67 at sample 2 (tt 25 C 1.2 V, sch.)",
        "miss hyst 0 of 2, worst 20.11 at sample 1 (tt 25 C 1.2 V, sch.)",
    ]


@pytest.mark.parametrize("row, figure, inside, outside", [
    ("vth_max", "vth", 64.99, 65.01),
    ("vth_min", "vth", 55.01, 54.99),
    ("vtl_min", "vtl", 35.01, 34.99),
    ("vtl_max", "vtl", 44.99, 45.01),
    ("hyst_min", "hyst", 15.01, 14.99),
])
def test_point_just_past_a_bound_is_a_miss(specification, row, figure, inside, outside):
    print(f"{row}: {inside} inside, {outside} outside")
    inner = window_table.misses(run_of({HOT: figures(**{figure: inside})}), specification.bounds)
    assert inner == []
    (miss,) = window_table.misses(run_of({HOT: figures(**{figure: outside})}), specification.bounds)
    assert (miss.bound.row, miss.value, miss.point) == (row, outside, HOT)
    assert miss.margin == pytest.approx(-0.01)

    # List the miss under the window table
    lines = window_table.miss_lines([run_of({HOT: figures(**{figure: outside})})], specification.bounds)
    print("\n".join(lines))
    assert lines[0] == "Corner points outside the window:"
    assert f"tt 125 C 1.32 V  {outside:.2f}  -0.01" in lines[5]


@pytest.mark.parametrize("cold, hot, where", [
    (figures(64.5, 36.0, 28.5), figures(60.0, 41.0, 19.0), {"vth_max": COLD, "vtl_min": COLD, "hyst_min": HOT}),
    (figures(60.0, 41.0, 19.0), figures(64.5, 36.0, 28.5), {"vth_max": HOT, "vtl_min": HOT, "hyst_min": COLD}),
])
def test_worst_point_is_found_in_either_order(specification, cold, hot, where):
    run = run_of({COLD: cold, HOT: hot})
    for row, point in where.items():
        found = window_table.worst(run, specification.bounds[row])
        print(f"{row}: {found.value} at {found.point.label}")
        assert found.point == point
    assert window_table.worst(run, specification.bounds["vth_max"]).value == 64.5
    assert window_table.worst(run, specification.bounds["vth_min"]).value == 60.0


@pytest.mark.parametrize("first, second, seed", [((66.0, 64.0), (65.5, 64.5), 1), ((65.5, 64.5), (66.0, 64.0), 2)])
def test_worst_sample_is_found_in_either_order(specification, first, second, seed):
    samples = {HOT: {1: figures(first[0], 40.0, first[0] - 40.0), 2: figures(second[0], 40.0, second[0] - 40.0)},
               COLD: {1: figures(first[1], 40.0, 20.0), 2: figures(second[1], 40.0, 20.0)}}
    found = {item.figure: item for item in window_table.outside(run_of({HOT: figures()}, samples), specification.bounds)}
    print(found["vth"])
    assert (found["vth"].count, found["vth"].total) == (2, 4)
    assert (found["vth"].value, found["vth"].point, found["vth"].seed) == (66.0, HOT, seed)


def test_spread_matches_a_hand_calculation(specification):
    # V_TH 65.5, 67 and 64: mean 65.5, squares 0 + 2.25 + 2.25 over n - 1 = 2, so sigma 1.5
    run = window_table.read_values(CASES / "values_ss_cold_three_samples.csv", specification)
    found = window_table.spread([figures["vth"] for figures in run.samples[COLD].values()])
    assert (found.count, found.mean, found.least, found.greatest) == (3, 65.5, 64.0, 67.0)
    assert found.sigma == pytest.approx(1.5)

    # V_TL 36, 34 and 35: mean 35, sigma 1
    found = window_table.spread([figures["vtl"] for figures in run.samples[COLD].values()])
    assert (found.mean, found.sigma) == (pytest.approx(35.0), pytest.approx(1.0))
    with pytest.raises(WindowError, match="at least two samples"):
        window_table.spread([65.5])


def test_samples_outside_the_window(capsys):
    code, out, _ = command([str(CASES / "values_ss_cold_three_samples.csv")], capsys)
    print(out)
    assert code == 0
    lines = out.splitlines()
    assert "ss -40 C 1.08 V  V_TH        sch.  3        65.50  1.50   64.00  67.00" in lines
    assert "sch.  V_TH        at most 65   2 of 3   67.00  ss -40 C 1.08 V  2" in lines

    # A sample on the bound is inside it
    assert lines[-3:] == [
        "miss vth 2 of 3, worst 67.00 at sample 2 (ss -40 C 1.08 V, sch.)",
        "miss vtl 1 of 3, worst 34.00 at sample 2 (ss -40 C 1.08 V, sch.)",
        "miss hyst 0 of 3, worst 29.00 at sample 3 (ss -40 C 1.08 V, sch.)",
    ]


@pytest.mark.parametrize("first, second, labels", [
    (FIXTURE, CASES / "values_layout_two_points.csv", ("sch.", "ext.")),
    (CASES / "values_layout_two_points.csv", FIXTURE, ("ext.", "sch.")),
])
def test_compare_columns_follow_the_command_line(capsys, first, second, labels):
    code, out, _ = command([str(first), "--compare", str(second)], capsys)
    print(out)
    assert code == 0
    lines = out.splitlines()
    one, two = labels
    assert re.split(r"\s{2,}", lines[4])[3:] == [f"V_TH {one}", f"V_TH {two}", f"V_TL {one}", f"V_TL {two}",
                                         f"hyst {one}", f"hyst {two}"]
    cold = {"sch.": ("62.27", "38.46", "23.81"), "ext.": ("63.00", "38.25", "24.75")}
    assert lines[6].split() == ["tt", "-40", "1.08", cold[one][0], cold[two][0], cold[one][1], cold[two][1],
                                cold[one][2], cold[two][2]]

    # Mark the points that only the fixture has
    found = {"sch.": ("61.79", "38.74", "23.05"), "ext.": ("n/a", "n/a", "n/a")}
    assert lines[7].split() == ["tt", "-40", "1.20", found[one][0], found[two][0], found[one][1], found[two][1],
                                found[one][2], found[two][2]]


def test_two_runs_of_one_netlist_are_numbered(capsys):
    code, out, _ = command([str(FIXTURE), "--compare", str(FIXTURE)], capsys)
    assert code == 0
    assert re.split(r"\s{2,}", out.splitlines()[4])[3:5] == ["V_TH sch. 1", "V_TH sch. 2"]


@pytest.mark.parametrize("case, message", [
    ("values_empty.csv", "is empty"),
    ("values_header_only.csv", "no corner point"),
    ("values_without_unit.csv", "lacks column unit"),
    ("values_garbled_number.csv", "values_garbled_number.csv:4: '39.7l' is not a number"),
    ("values_garbled_where.csv", "cannot read the point 'tt temp=25 vdd=1.2 sample'"),
    ("values_short_line.csv", "values_short_line.csv:5: expected 5 fields"),
    ("values_without_vtl.csv", "tt 25 C 1.2 V lacks V_TL"),
    ("values_sample_without_hyst.csv", "tt 25 C 1.2 V sample 2 lacks hysteresis"),
    ("values_unknown_corner.csv", "corner 'slow_hot' is not in the specification"),
    ("values_cload_condition.csv", "'tt cload=5' changes cload, which the window tables do not follow"),
    ("values_rows_disagree.csv", "vth_min is 61.79 but vth_max is 60.79"),
    ("values_missing.csv", "does not exist"),
])
def test_bad_values_fail(capsys, case, message):
    print(f"reading {case}")
    code, out, err = command([str(CASES / case)], capsys)
    assert code == 1 and out == ""
    assert message in err


def test_bad_comparison_fails(capsys):
    code, out, err = command([str(FIXTURE), "--compare", str(CASES / "values_garbled_number.csv")], capsys)
    assert code == 1 and out == ""
    assert "is not a number" in err


def test_two_cell_fixture_keeps_every_value(specification):
    run = window_table.read_values(TWO_CELLS, specification)
    assert (run.netlist, len(run.corners), run.several) == ("schematic", 9, True)

    # Compare three points with the values in the file, where both cells agree on V_TH at tt 125 C 1.2 V
    expected = {
        TYPICAL_COLD: ({"vth": (62.2321, 62.2378), "vtl": (37.8646, 38.0555), "hyst": (24.1766, 24.3732)},
                       {"vth": 62.2378, "vtl": 37.8646, "hyst": 24.1766}),
        TYPICAL_HOT: ({"vth": (58.8473,), "vtl": (40.7922, 40.7933), "hyst": (18.054, 18.0551)},
                      {"vth": 58.8473, "vtl": 40.7922, "hyst": 18.054}),
        HOT: ({"vth": (58.0953, 58.1818), "vtl": (40.8501, 40.8521), "hyst": (17.2452, 17.3297)},
              {"vth": 58.1818, "vtl": 40.8501, "hyst": 17.2452}),
    }
    for point, (readings, table) in expected.items():
        print(f"{point.label}: {run.readings[point]}, table {run.corners[point]}")
        assert run.readings[point] == readings
        assert run.corners[point] == table

    # Find every value of the file in the run
    with open(TWO_CELLS, newline="") as stream:
        records = list(csv.DictReader(stream))
    print(f"checking {len(records)} values of {TWO_CELLS.name}")
    assert len(records) == 88
    for record in records:
        point, _ = window_table.parse_where(record["where"], specification, "fixture")
        assert float(record["value"]) in run.values(point, window_table.ROWS[record["row"]])


def test_two_cell_fixture_window(specification, capsys):
    run = window_table.read_values(TWO_CELLS, specification)
    found = {row: window_table.worst(run, bound) for row, bound in specification.bounds.items()}
    print({row: (item.value, item.point.label) for row, item in found.items()})
    assert {row: (item.value, item.point) for row, item in found.items()} == {
        "vth_max": (62.2378, TYPICAL_COLD), "vth_min": (58.0953, HOT), "vtl_min": (37.8646, TYPICAL_COLD),
        "vtl_max": (40.8521, HOT), "hyst_min": (17.2452, HOT)}

    # Let vth_max and vth_min take different values of one point
    assert window_table.nearest(run, HOT, specification.bounds["vth_max"]) == 58.1818
    assert window_table.nearest(run, HOT, specification.bounds["vth_min"]) == 58.0953

    code, out, err = command([str(TWO_CELLS)], capsys)
    assert code == 0
    assert "9 corner points, 0 samples, several values a figure, worst shown" in err
    lines = out.splitlines()
    assert lines[3].startswith("The values.csv of signoff holds the values of every cell")
    assert "tt      125       1.32     58.18  40.85  17.25" in lines
    assert "sch.  vth_max   at most 65   62.24  tt -40 C 1.08 V  2.76" in lines
    assert "sch.  vth_min   at least 55  58.10  tt 125 C 1.32 V  3.10" in lines
    assert "sch.  hyst_min  at least 15  17.25  tt 125 C 1.32 V  2.25" in lines


@pytest.mark.parametrize("reverse", [False, True])
def test_two_values_give_the_worst_in_either_order(specification, tmp_path, reverse):
    values = {"vth": [54.5, 65.5], "vtl": [38.0, 39.5], "hyst": [22.5, 21.0]}
    if reverse:
        values = {figure: pair[::-1] for figure, pair in values.items()}
    print(f"values {values}")
    path = write_values(tmp_path / "values.csv", "tt temp=125 vdd=1.32", values)
    run = window_table.read_values(path, specification)
    assert run.corners[HOT] == {"vth": 65.5, "vtl": 38.0, "hyst": 21.0}

    # Miss both V_TH bounds at the one point
    found = {row: window_table.worst(run, bound).value for row, bound in specification.bounds.items()}
    assert found == {"vth_max": 65.5, "vth_min": 54.5, "vtl_min": 38.0, "vtl_max": 39.5, "hyst_min": 21.0}
    misses = window_table.misses(run, specification.bounds)
    assert [(miss.bound.row, miss.value) for miss in misses] == [("vth_max", 65.5), ("vth_min", 54.5)]


def test_samples_take_their_worst_value(capsys):
    # Each sample's worst value is that of values_ss_cold_three_samples.csv, so the figures must match
    code, out, err = command([str(CASES / "values_ss_cold_two_cells.csv")], capsys)
    print(out)
    assert code == 0
    assert "1 corner point, 3 samples, several values a figure" in err
    lines = out.splitlines()
    assert "Each sample enters the statistics with its worst value, as in the corner" in lines
    assert "Each sample is judged by its worst value." in lines
    assert "ss -40 C 1.08 V  V_TH        sch.  3        65.50  1.50   64.00  67.00" in lines
    assert "ss -40 C 1.08 V  V_TL        sch.  3        35.00  1.00   34.00  36.00" in lines
    assert "sch.  V_TH        at most 65   2 of 3   67.00  ss -40 C 1.08 V  2" in lines
    assert lines[-3:] == [
        "miss vth 2 of 3, worst 67.00 at sample 2 (ss -40 C 1.08 V, sch.)",
        "miss vtl 1 of 3, worst 34.00 at sample 2 (ss -40 C 1.08 V, sch.)",
        "miss hyst 0 of 3, worst 29.00 at sample 3 (ss -40 C 1.08 V, sch.)",
    ]


def test_compare_one_cell_with_two_cells(capsys):
    code, out, _ = command([str(FIXTURE), "--compare", str(TWO_CELLS)], capsys)
    print(out)
    assert code == 0
    lines = out.splitlines()
    (cold,) = [line for line in lines if line.startswith("tt      -40       1.08")]
    assert cold.split()[3:] == ["62.27", "62.24", "38.46", "37.86", "23.81", "24.18"]
    assert "sch. 2  vth_min   at least 55  58.10  tt 125 C 1.32 V  3.10" in lines

    # Leave the notes out where every point has one value
    code, out, _ = command([str(FIXTURE)], capsys)
    assert code == 0 and "worst value" not in out


@pytest.mark.parametrize("case, message", [
    ("values_two_cells_rows_disagree.csv", "tt 125 C 1.32 V: vth_min is 58.1818 but vth_max is 58.0953 and 58.1818"),
    ("values_two_cells_repeat.csv", "values_two_cells_repeat.csv:3: row vth_max repeats 58.8473 for this point"),
    ("values_two_cells_garbled_number.csv", "values_two_cells_garbled_number.csv:3: '58.O953' is not a number"),
    ("values_two_cells_without_hyst.csv", "tt 125 C 1.32 V lacks hysteresis"),
])
def test_bad_two_cell_values_fail(capsys, case, message):
    print(f"reading {case}")
    code, out, err = command([str(CASES / case)], capsys)
    assert code == 1 and out == ""
    assert message in err


@pytest.mark.parametrize("case, message", [
    ("spec_window_no_max.toml", "row vth_max has no numeric max"),
    ("spec_no_bound.toml", "no row vth_max"),
    ("spec_garbled.toml", "not valid TOML"),
    ("spec_missing.toml", "does not exist"),
])
def test_bad_specification_fails(case, message):
    print(f"reading {case}")
    with pytest.raises(WindowError, match=message):
        window_table.read_specification(CASES / case)
