# Delay grid tests

import re
from pathlib import Path

import docutils.core
import docutils.nodes
import docutils.utils
import pytest

from thresh.characterize import grid

CASES = Path(__file__).parent / "cases"
BILINEAR = CASES / "grid_bilinear.lib"

# Grids that drop 0.3294 ns and one that keeps it, all keeping 0.0234 pF
DROPS_A = ((0.0186, 0.0966, 0.174, 0.6408, 2.5074), (0.001, 0.0234, 0.039, 0.0648, 0.3))
DROPS_B = ((0.0186, 0.0966, 0.174, 0.6408, 2.5074), (0.001, 0.0234, 0.108, 0.18, 0.3))
KEEPS = ((0.0186, 0.0966, 0.174, 0.3294, 2.5074), (0.001, 0.0234, 0.039, 0.0648, 0.3))

# cell_rise at 0.3294 ns and 0.0234 pF, raised by 10 ps
BUMP = ("0.27646194", "0.28646194")


def run(capsys, *arguments):
    status = grid.main([*map(str, arguments)])
    output = capsys.readouterr()
    print(output.err + output.out)
    return status, output.out, output.err


def variant(tmp_path, *changes, name="variant.lib"):
    """Copy of the case with each (old, new) replaced, where old must occur as often as given."""
    text = BILINEAR.read_text()
    for old, new, count in changes:
        assert text.count(old) == count, f"{old!r} occurs {text.count(old)} times in {BILINEAR.name}"
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def scored(lookups, grids):
    ranked = grid.rank(lookups, grids)
    for found in ranked:
        worst = found.delays.worst
        print(f"{found.slews} {found.loads}: score {found.value:.4f}, worst {worst.difference:+.4g} ps at "
              f"{worst.slew:g} ns, {worst.load:g} pF")
    return ranked


def test_bilinear_matches_hand_calculation():
    # Plane 1 + 2x + 3y on uneven indices
    first, second = (0.0, 1.0, 3.0), (0.0, 2.0)
    plane = [[1 + 2 * x + 3 * y for y in second] for x in first]
    for x, y, expected in ((2.0, 1.0, 8.0), (0.5, 0.5, 3.5), (3.0, 2.0, 13.0)):
        found = grid.bilinear(first, second, plane, x, y)
        print(f"plane at ({x}, {y}): {found}, by hand {expected}")
        assert found == pytest.approx(expected, abs=1e-12)

    # Product term, a quarter of the far corner at the middle
    corner = [[0.0, 0.0], [0.0, 4.0]]
    found = grid.bilinear((0.0, 2.0), (0.0, 2.0), corner, 1.0, 1.0)
    print(f"corner at the middle: {found}")
    assert found == pytest.approx(1.0)

    # Square of the slew, so the chord over 0 to 2 overshoots by 1 at the middle
    lookup = grid.Lookup("made-up.lib", "tc_made_up Y from A", "cell_rise", ((0.0, 0.0), (1.0, 1.0), (4.0, 4.0)))
    errors = grid.dropped(lookup, ((0.0, 2.0), (0.0, 1.0)), slews=(0.0, 1.0, 2.0), loads=(0.0, 1.0))
    for error in errors:
        print(f"square at {error.slew:g}, {error.load:g}: {error.interpolated:g} against {error.exact:g}, "
              f"{error.share:g} of {error.allowance:g} ps")
    assert [(error.slew, error.load) for error in errors] == [(1.0, 0.0), (1.0, 1.0)]
    assert all(error.difference == pytest.approx(1.0) and error.relative == pytest.approx(1.0) for error in errors)
    assert all(error.share == pytest.approx(2.0) and not error.within for error in errors)


def test_bilinear_tables_interpolate_exactly():
    lookups = grid.load(BILINEAR)
    ranked = grid.rank(lookups, grid.candidates())
    largest = max(abs(found.delays.largest.difference) for found in ranked)
    energy = max(abs(found.energies.largest.difference) for found in ranked)
    print(f"{len(lookups)} tables, {len(ranked)} grids, largest error {largest:.3g} ps, energy {energy:.3g} fJ")
    assert [lookup.name for lookup in lookups] == ["cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                                   "rise_power", "fall_power"]
    assert len(ranked) == 36 and largest < 1e-9 and energy < 1e-9
    assert all(found.delays.count == 4 * 24 and found.delays.outside == 0 for found in ranked)


def test_candidates_hold_the_kept_points():
    found = grid.candidates()
    print(f"{len(found)} candidates, first {found[0]}, last {found[-1]}")
    assert len(found) == 36 and len(set(found)) == 36
    assert found[0] == ((0.0186, 0.0966, 0.174, 0.3294, 2.5074), (0.001, 0.0234, 0.039, 0.0648, 0.3))
    assert found[1][1] == (0.001, 0.0234, 0.039, 0.108, 0.3)
    assert found[-1] == ((0.0186, 0.0966, 0.6408, 1.263, 2.5074), (0.001, 0.0234, 0.108, 0.18, 0.3))
    for slews, loads in found:
        assert len(slews) == len(loads) == 5
        assert {0.0186, 0.0966, 2.5074} <= set(slews) and {0.001, 0.0234, 0.3} <= set(loads)

    # Other sizes and kept points
    assert len(grid.candidates(size=6)) == 4 * 4
    assert len(grid.candidates(kept_slews=(0.0186, 0.0966, 0.174, 2.5074))) == 3 * 6
    with pytest.raises(ValueError, match="kept slew 0.1 is not a point"):
        grid.candidates(kept_slews=(0.0186, 0.1, 2.5074))
    with pytest.raises(ValueError, match="a grid of 2 slews cannot hold the 3 kept points"):
        grid.candidates(size=2)


@pytest.mark.parametrize("order", [(DROPS_A, KEEPS), (KEEPS, DROPS_A)], ids=["dropping first", "keeping first"])
def test_least_worst_error_is_chosen(tmp_path, order):
    lookups = grid.load(variant(tmp_path, (*BUMP, 1)))
    ranked = scored(lookups, order)
    chosen, other = ranked

    # Dropping the raised point misses it by the full 10 ps
    assert (other.slews, other.loads) == DROPS_A
    assert other.delays.worst.difference == pytest.approx(-10.0)
    assert other.value == pytest.approx(10.0 / (0.01 * 286.46194))

    # Keeping it carries part of the step to 0.6408 ns, and its 1 % there is 4.43 ps
    weight = (2.5074 - 0.6408) / (2.5074 - 0.3294)
    worst = chosen.delays.worst
    assert (chosen.slews, chosen.loads) == KEEPS
    assert (worst.slew, worst.load) == (0.6408, 0.0234)
    assert worst.difference == pytest.approx(10.0 * weight)
    assert chosen.value == pytest.approx(10.0 * weight / (0.01 * 443.09208))


@pytest.mark.parametrize("order", [(DROPS_A, DROPS_B), (DROPS_B, DROPS_A)], ids=["A first", "B first"])
def test_tie_goes_to_the_first(tmp_path, order):
    lookups = grid.load(variant(tmp_path, (*BUMP, 1)))
    ranked = scored(lookups, order)
    assert ranked[0].value == ranked[1].value
    assert [(found.slews, found.loads) for found in ranked] == list(order)


# Value in the case, one just inside the allowance and one just past it, and a grid that drops the point
ALLOWANCE = {
    "0.5 ps at 17.5 ps": ("rise_transition", "0.0174974", "0.0179874", "0.0180074",
                          ((0.0186, 0.0966, 0.3294, 1.263, 2.5074), (0.001, 0.0234, 0.039, 0.0648, 0.3))),
    "1 % at 1.54 ns": ("cell_rise", "1.54251", "1.55794", "1.55825",
                       ((0.0186, 0.0966, 0.174, 0.3294, 2.5074), (0.001, 0.0234, 0.039, 0.0648, 0.3))),
}


@pytest.mark.parametrize("table, old, inside, past, chosen", ALLOWANCE.values(), ids=list(ALLOWANCE))
def test_just_inside_and_just_past_the_allowance(tmp_path, table, old, inside, past, chosen):
    results = []
    for new in (inside, past):
        lookups = grid.load(variant(tmp_path, (old, new, 1)))
        worst = grid.score(lookups, chosen).delays.worst
        print(f"{table} {new}: {worst.difference:+.4g} ps, {worst.share:.4f} of {worst.allowance:.4g} ps")
        assert worst.lookup.name == table and worst.exact == pytest.approx(float(new) * 1000)
        results.append(worst)
    assert 0.97 < results[0].share < 1 < results[1].share < 1.03
    assert results[0].within and not results[1].within

    # Floor of 0.5 ps for the small value, 1 % for the large one
    if table == "rise_transition":
        assert results[0].allowance == 0.5
    else:
        assert results[0].allowance == pytest.approx(0.01 * float(inside) * 1000)


def test_verdict_counts_points_outside(tmp_path):
    lookups = grid.load(variant(tmp_path, (*BUMP, 1)))
    text = grid.report(["variant.lib"], lookups, grid.rank(lookups, [DROPS_A]))
    print(text)
    assert "and 1 of its 96 dropped delay and slew points are outside their allowance" in " ".join(text.split())
    assert "cell_rise at 0.3294 ns, 0.0234 pF" in text


def test_command_prints_and_writes_the_report(tmp_path, capsys):
    out_file = tmp_path / "grid.rst"
    status, out, err = run(capsys, BILINEAR, variant(tmp_path, (*BUMP, 1)), "--out", out_file)
    assert status == 0 and out_file.read_text() == out
    assert err.splitlines()[-1] == "grid: scoring 36 candidate grids"

    # One row for each candidate, least score first
    rows = [line for line in out.splitlines() if re.match(r"0\.0186, ", line)]
    scores = [float(re.split(r"\s{2,}", row)[2]) for row in rows]
    print(f"{len(rows)} rows, scores {scores[0]} to {scores[-1]}")
    assert len(rows) == 36 and scores == sorted(scores)

    # Chosen grid keeps the raised point and drops 0.174 ns, a third of the way to it
    share = 10.0 * (0.174 - 0.0966) / (0.3294 - 0.0966) / (0.01 * 193.3074)
    print(f"least score by hand {share:.4f}")
    assert scores[0] == round(share, 3)
    assert "    SLEWS = (0.0186, 0.0966, 0.3294, 0.6408, 2.5074)\n" in out
    assert "    LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.3)\n" in out
    assert "6 candidates share the least score, and the first of them is taken." in out
    bullets = [line for line in out.splitlines() if line.startswith("- ")]
    assert [line.split(":")[0] for line in bullets] == [
        "- worst against the allowance", "- largest delay or slew error in ps", "- largest delay or slew error in %",
        "- largest energy error in fJ", "- largest energy error in %"]
    assert all(" at " in line and ", tc_gridinv_1 Y from A" in line for line in bullets)


def test_report_is_clean_restructured_text(tmp_path):
    lookups = grid.load(variant(tmp_path, (*BUMP, 1)))
    text = grid.report(["variant.lib"], lookups, grid.rank(lookups, grid.candidates()))
    settings = {"report_level": docutils.utils.Reporter.WARNING_LEVEL, "halt_level": 5, "warning_stream": False}
    document = docutils.core.publish_doctree(text, settings_overrides=settings)
    problems = [node.astext() for node in document.findall(docutils.nodes.system_message)]
    print(f"{len(problems)} docutils messages")
    assert problems == []
    assert len(list(document.findall(docutils.nodes.table))) == 1
    assert len(list(document.findall(docutils.nodes.literal_block))) == 1
    assert len(list(document.findall(docutils.nodes.list_item))) == 5


def test_units_are_converted(tmp_path):
    # Write the case in ps and fF, which also makes its energy unit fJ
    text = BILINEAR.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";')
    text = text.replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);")
    scaled = tmp_path / "scaled.lib"
    scaled.write_text(re.sub(r"\d+\.\d+", lambda match: f"{float(match.group()) * 1000:.12g}", text))
    for original, converted in zip(grid.load(BILINEAR), grid.load(scaled)):
        print(f"{original.name}: {original.values[0][0]:.6g} against {converted.values[0][0]:.6g} {original.unit}")
        for row, other in zip(original.values, converted.values):
            assert other == pytest.approx(row, rel=1e-12)


TEMPLATE_SLEWS = '("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074")'
TEMPLATE_LOADS = '("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3")'
OTHER_SLEWS = '          index_1 ("0.0186, 0.0966, 0.175, 0.3294, 0.6408, 1.263, 2.5074");\n'


@pytest.mark.parametrize("changes, message", [
    ([("0.0966", "0.0967", 2)], "has no slew 0.0966 ns (0.0186, 0.0967, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns), "
                                "which every grid keeps"),
    ([("0.0234", "0.0235", 2)], "has no load 0.0234 pF"),
    ([("2.5074", "2.6", 2)], "has no slew 2.5074 ns"),
    ([("cell_fall (delay_7x7) {\n", "cell_fall (delay_7x7) {\n" + OTHER_SLEWS, 1)],
     "cell_fall of tc_gridinv_1 Y from A (combinational) is on the slews 0.0186, 0.0966, 0.175, 0.3294, 0.6408, "
     "1.263, 2.5074 ns, not on the grid's"),
    ([("0.18, 0.3\");\n  }\n  cell", "0.19, 0.3\");\n  }\n  cell", 1)],
     "rise_power of tc_gridinv_1 Y from A is on the loads 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.19, 0.3 pF"),
    ([("variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;",
       "variable_1 : total_output_net_capacitance;\n    variable_2 : input_transition_time;", 1)],
     "rise_power of tc_gridinv_1 Y from A is not indexed by input transition, then output load"),
], ids=["without 0.0966 ns", "without 0.0234 pF", "without 2.5074 ns", "delay table on other slews",
        "energy template on other loads", "energy template by load first"])
def test_library_off_the_grid_fails(tmp_path, capsys, changes, message):
    path = variant(tmp_path, *changes)
    out_file = tmp_path / "grid.rst"
    status, out, err = run(capsys, BILINEAR, path, "--out", out_file)
    assert status == 1 and out == "" and not out_file.exists()
    assert len(err.splitlines()) == 1
    assert err.startswith(f"grid: error: {path}:") and message in err


NO_DELAY = BILINEAR.read_text()
NO_DELAY = NO_DELAY[:NO_DELAY.index("      timing () {")] + NO_DELAY[NO_DELAY.index("      internal_power () {"):]


@pytest.mark.parametrize("content, message", [
    (None, "No such file or directory"),
    ("", "no group in the file"),
    ("  \n", "no group in the file"),
    (BILINEAR.read_text()[:2000], "is never closed"),
    (BILINEAR.read_text().replace("area : 29.0304;", "area 29.0304;"), "area is neither an attribute nor a group"),
    (b"\x89PNG\r\n\x1a\n\xff\xfe", "not a text file"),
    (BILINEAR.read_text().replace('  voltage_unit : "1V";\n', ""), "has no voltage_unit"),
    ("library (tc_empty) {\n  time_unit : \"1ns\";\n}\n", "has no capacitive_load_unit"),
    (NO_DELAY, "library tc_grid_typ_1p20V_25C has no delay or slew table"),
], ids=["missing", "empty", "blank", "truncated", "garbled", "binary", "no voltage unit", "no units",
        "no delay table"])
@pytest.mark.parametrize("side", ["first", "second"])
def test_unreadable_file_fails(tmp_path, capsys, content, message, side):
    path = tmp_path / "broken.lib"
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        path.write_text(content)
    arguments = [path, BILINEAR] if side == "first" else [BILINEAR, path]
    out_file = tmp_path / "grid.rst"
    status, out, err = run(capsys, *arguments, "--out", out_file)
    assert status == 1 and out == "" and not out_file.exists()
    assert len(err.splitlines()) == 1
    assert err.startswith(f"grid: error: {path}") and message in err
