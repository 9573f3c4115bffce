# Sizing sweep tests

import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from thresh import library, tech
from thresh.study import sizing
from thresh.study.single_sweep import Thresholds
from thresh.study.sizing import AreaGoal, Bound, Candidate, Point, Result, SizingError, Specification

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
COLD_SF = Point("sf", -40.0, 1.08)
HOT_FF = Point("ff", 125.0, 1.32)
SAMPLES = [Point("tt", 25.0, 1.2, seed) for seed in (1001, 1002, 1003)]
TOLERANCE = 0.25
CORE = Candidate(library.CORE["Mn1"], library.CORE["Mn0"], library.CORE["Mp1"], library.CORE["Mp0"])
SITES = {"tc_schinv_1": 8, "tc_schdfrbp_1": 31, "tc_schsdfrbp_1": 35}
GOAL = AreaGoal("dfrbp_area_ratio", "tc_schdfrbp_1", 52.6176, 1.35)


@pytest.fixture(scope="module")
def drawn_core():
    """The sweep's sites for the chosen core, with the outline of every cell it drew."""
    outlines = {}
    draw = sizing.draw

    # Read each outline while its layout is still alive
    def keep_outline(name, candidate):
        layout, sites = draw(name, candidate)
        shapes = layout.cell(name).shapes(layout.layer(*tech.PRBOUNDARY))
        outlines[name] = db.Region(shapes).bbox().to_dtype(layout.dbu)
        return layout, sites

    print(f"drawing {', '.join(sizing.DRAWN)} with {CORE.label}")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(sizing, "draw", keep_outline)
        sites, reasons = sizing.cell_sites(CORE)
    return sites, reasons, outlines


def small_specification():
    """Two corner points, three samples and one bound of each kind."""
    corners = (COLD_SF, HOT_FF)
    bounds = [
        Bound("vth_max", "vth_pct", None, 65, corners),
        Bound("vtl_min", "vtl_pct", 35, None, corners),
        Bound("hyst_min", "hyst_pct", 15, None, corners),
        Bound("hyst_3sigma", "hyst_pct", 15, None, tuple(SAMPLES), "3sigma"),
    ]
    return Specification(list(corners), list(SAMPLES), bounds)


def values(cold_sf=(64.0, 36.0), hot_ff=(60.0, 44.0), samples=((61, 40), (62, 40), (63, 40))):
    found = {COLD_SF: Thresholds(*cold_sf), HOT_FF: Thresholds(*hot_ff)}
    found.update({point: Thresholds(*pair) for point, pair in zip(SAMPLES, samples)})
    return found


def test_specification_gives_45_points_and_100_samples():
    specification = sizing.read_specification(ROOT / "signoff" / "thresh.limits.toml")
    print(f"{len(specification.corners)} corner points, {len(specification.samples)} samples")
    assert len(specification.corners) == 45
    assert {point.process for point in specification.corners} == {"tt", "ss", "ff", "sf", "fs"}
    assert [point.seed for point in specification.samples] == list(range(1001, 1101))
    assert {(p.process, p.temp, p.vdd) for p in specification.samples} == {("tt", 25.0, 1.2)}
    rows = {bound.row: bound for bound in specification.bounds}
    assert rows["vth_max"].maximum == 65 and rows["vtl_min"].minimum == 35 and rows["hyst_min"].minimum == 15
    assert rows["hyst_3sigma"].statistic == "3sigma" and len(rows["vth_mc"].points) == 100


def test_row_keeps_to_its_corners():
    specification = sizing.read_specification(CASES / "spec_one_point.toml", first_seed=1)
    assert specification.corners == [COLD_SF]
    assert [point.seed for point in specification.samples] == [1, 2]


@pytest.mark.parametrize("case, message", [
    ("spec_garbled.toml", "not valid TOML"),
    ("spec_no_typical.toml", "no tt corner"),
    ("spec_no_bound.toml", "neither min nor max"),
    ("spec_bound_boolean.toml", "row vth_max has a bound that is not a number: True"),
    ("spec_bound_string.toml", "row vth_max has a bound that is not a number: '65'"),
    ("spec_missing.toml", "does not exist"),
])
def test_bad_specification_fails(case, message):
    print(f"reading {case}")
    with pytest.raises(SizingError, match=message):
        sizing.read_specification(CASES / case)


@pytest.mark.parametrize("bound, inside, outside", [
    (Bound("vth_max", "vth_pct", None, 65, ()), 64.99, 65.01),
    (Bound("vtl_min", "vtl_pct", 35, None, ()), 35.01, 34.99),
    (Bound("hyst_min", "hyst_pct", 15, None, ()), 15.01, 14.99),
    (Bound("vth_min", "vth_pct", 55, None, ()), 55.01, 54.99),
    (Bound("vtl_max", "vtl_pct", None, 45, ()), 44.99, 45.01),
])
def test_margin_changes_sign_just_past_each_bound(bound, inside, outside):
    print(f"{bound.row}: {inside} inside, {outside} outside")
    assert bound.margin(inside) == pytest.approx(0.01)
    assert bound.margin(outside) == pytest.approx(-0.01)


@pytest.mark.parametrize("cold_sf, hot_ff, where, other", [
    ((64.5, 36.0), (60.0, 44.0), "sf -40 C 1.08 V", "ff 125 C 1.32 V"),
    ((60.0, 44.0), (64.5, 36.0), "ff 125 C 1.32 V", "sf -40 C 1.08 V"),
])
def test_worst_point_is_found_in_either_order(cold_sf, hot_ff, where, other):
    judgements = {j.bound.row: j for j in sizing.judge(small_specification(), values(cold_sf, hot_ff))}
    print({row: (j.value, j.where) for row, j in judgements.items()})
    assert (judgements["vth_max"].value, judgements["vth_max"].where) == (64.5, where)
    assert (judgements["vtl_min"].value, judgements["vtl_min"].where) == (36.0, where)
    assert judgements["hyst_min"].value == pytest.approx(16.0) and judgements["hyst_min"].where == other


@pytest.mark.parametrize("greatest, expected", [(True, (63.0, "tt sample 1003")), (False, (60.0, "ff 125 C 1.32 V"))])
def test_extremes_cover_corners_and_samples(greatest, expected):
    found = values(cold_sf=(62.0, 38.0))
    assert sizing.extreme(small_specification(), found, "vth_pct", greatest) == expected


def test_three_sigma_matches_a_hand_calculation():
    # Hysteresis 21, 22 and 23: mean 22, sample sigma 1, so 22 - 3 = 19
    judgements = {j.bound.row: j for j in sizing.judge(small_specification(), values())}
    assert judgements["hyst_3sigma"].value == pytest.approx(19.0)
    assert sizing.three_sigma_low([23.0, 21.0, 22.0]) == pytest.approx(19.0)
    with pytest.raises(SizingError, match="two samples"):
        sizing.three_sigma_low([22.0])


def test_missing_point_fails_the_judgement():
    found = values()
    del found[HOT_FF]
    with pytest.raises(SizingError, match="no thresholds at 1 point"):
        sizing.judge(small_specification(), found)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_takes_the_largest_smallest_margin(order):
    specification = small_specification()
    thin = Result(Candidate(1.0, 0.5, 1.5, 0.75), SITES, values(cold_sf=(64.9, 36.0)))
    wide = Result(Candidate(1.2, 0.55, 1.5, 0.8), SITES, values(cold_sf=(64.0, 36.0)))
    results = [(thin, wide)[i] for i in order]
    assert sizing.best(results, specification) is wide


def test_best_passes_over_a_layout_that_does_not_fit_and_a_failed_sweep():
    specification = small_specification()
    unfit = Result(Candidate(1.2, 0.55, 1.5, 0.8), {"tc_schinv_1": None, "tc_schdfrbp_1": None,
                                                    "tc_schsdfrbp_1": None},
                   values(cold_sf=(63.0, 36.5)), ["layout of tc_schinv_1: too wide"])
    unrouted = Result(Candidate(1.2, 0.56, 1.5, 0.8), {"tc_schinv_1": 8, "tc_schdfrbp_1": None,
                                                       "tc_schsdfrbp_1": None},
                      values(cold_sf=(62.5, 37.0)), ["layout of tc_schdfrbp_1: nets m1 still share nodes"])
    partial = values(cold_sf=(62.0, 37.0))
    del partial[SAMPLES[0]]
    failed = Result(Candidate(1.3, 0.6, 1.5, 0.8), SITES, partial, ["tt sample 1001: missing crossing"])
    fits = Result(Candidate(1.0, 0.5, 1.5, 0.75), SITES, values(cold_sf=(64.9, 36.0)))
    assert sizing.best([unfit, unrouted, failed, fits], specification) is fits
    lines = sizing.table([unfit, unrouted, failed, fits], specification, GOAL)
    print("\n".join(lines))
    assert lines[1].split()[8:11] == ["-", "-", "-"] and lines[2].split()[8:12] == ["8", "-", "-", "-"]
    assert "failed: tt sample 1001: missing crossing" in lines[3]
    assert lines[4].split()[8:13] == ["8", "31", "35", "2.138", "over"]


def test_netlist_takes_the_candidate_widths(tmp_path):
    candidate = Candidate(1.2, 0.55, 1.6, 0.8)
    text = sizing.write_netlist(ROOT / sizing.SCHEMATIC, candidate, tmp_path / "c.spice").read_text()
    widths = dict(re.findall(r"^(XM\w+) .* w=(\S+) l=", text, re.MULTILINE))
    print(widths)
    assert widths == {"XMn1": "1.2u", "XMn2": "1.2u", "XMn0": "0.55u", "XMp1": "1.6u", "XMp2": "1.6u",
                      "XMp0": "0.8u", "XMn3": "0.74u", "XMp3": "1.12u", "XMn4": "0.74u", "XMp4": "1.12u"}
    assert len(re.findall(r"ng=2", text)) == 4


def test_netlist_without_mn0_fails(tmp_path):
    with pytest.raises(SizingError, match="no instance XMn0"):
        sizing.write_netlist(CASES / "cell_without_mn0.spice", Candidate(1, 0.5, 1.5, 0.75), tmp_path / "c.spice")


def test_sites_come_from_the_generators(drawn_core):
    sites, reasons, outlines = drawn_core
    print(f"sites {sites}, outlines {outlines}")
    assert reasons == {} and set(sites) == set(sizing.DRAWN) == set(SITES)
    for name, outline in outlines.items():
        assert (outline.left, outline.bottom) == (0, 0)
        assert outline.height() == pytest.approx(tech.CELL_HEIGHT)
        assert sites[name] == round(outline.width() / tech.SITE_WIDTH)
        assert sites[name] * tech.SITE_WIDTH == pytest.approx(outline.width())
    assert sites == SITES


def test_a_size_outside_the_range_is_refused_by_every_generator():
    sites, reasons = sizing.cell_sites(Candidate(3.0, 0.5, 1.5, 0.75))
    print(reasons)
    assert sites == {name: None for name in sizing.DRAWN}
    assert all("Mn1 = 3.0 um is outside" in reasons[name] for name in sizing.DRAWN)


def test_goal_is_read_from_the_specification():
    goal = sizing.read_goal(ROOT / "signoff" / "thresh.limits.toml")
    print(goal)
    assert goal == GOAL


@pytest.mark.parametrize("figure, within", [("just_inside", True), ("just_past", False)])
def test_ratio_just_inside_and_just_past_the_goal(drawn_core, figure, within):
    sites = drawn_core[0]["tc_schdfrbp_1"]
    goal = sizing.read_goal(CASES / "spec_area_goals.toml", figure)
    print(f"{figure}: {sites} sites, ratio {goal.ratio(sites):.5f} against {goal.maximum}")
    assert abs(goal.ratio(sites) - 1.35) < 2e-4
    assert goal.within(sites) is within
    row = Result(CORE, drawn_core[0], values())
    assert sizing.area_column(row, goal).split()[1] == ("within" if within else "over")


@pytest.mark.parametrize("figure, message", [
    ("dfrbp_area_ratio", "not CELL.area_um2 / NUMBER"),
    ("width_not_area", "not CELL.area_um2 / NUMBER"),
    ("by_zero", "not a positive area"),
    ("not_drawn", "names tc_schdfrbp_2, which the sweep does not draw"),
    ("no_max", "max = None, not a number"),
    ("twice", "2 goals have figure"),
    ("missing", r"no \[\[goal\]\] with figure = 'missing'"),
])
def test_bad_goal_fails(figure, message):
    print(f"reading goal {figure}")
    with pytest.raises(SizingError, match=message):
        sizing.read_goal(CASES / "spec_area_goals.toml", figure)


@pytest.mark.parametrize("case, message", [
    ("spec_area_goals.toml", r"has value 'tc_schdfrbp_1.area_um2 \* 52.6176'"),
    ("spec_one_point.toml", r"no \[\[goal\]\] with figure = 'dfrbp_area_ratio'"),
])
def test_command_fails_on_a_garbled_or_missing_goal(capsys, tmp_path, case, message):
    code = sizing.main(["--wn", "1.2", "--wn0", "0.54", "--wp", "1.5", "--wp0", "0.8",
                        "--spec", str(CASES / case), "--out", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and re.search(message, error)
    assert not (tmp_path / "candidate_1.spice").exists()


def test_command_refuses_bad_widths(capsys):
    with pytest.raises(SystemExit) as stop:
        sizing.main(["--wn", "1.2,x", "--wn0", "0.5", "--wp", "1.5", "--wp0", "0.8"])
    assert stop.value.code == 2
    assert "not a list of widths" in capsys.readouterr().err


def test_command_reports_a_missing_specification(capsys, tmp_path):
    code = sizing.main(["--wn", "1.2", "--wn0", "0.5", "--wp", "1.5", "--wp0", "0.8",
                        "--spec", str(tmp_path / "none.toml"), "--out", str(tmp_path)])
    assert code == 1
    assert "does not exist" in capsys.readouterr().err


def inverter_figures(log, vdd):
    """vth_pct and vtl_pct of tc_schinv_1 from the bench runner's log of one point."""
    figures = dict(re.findall(r"(?m)^(vt[hl]_v_inv) = (\S+)$", log))
    return 100 * float(figures["vth_v_inv"]) / vdd, 100 * float(figures["vtl_v_inv"]) / vdd


def test_sweep_agrees_with_the_bench(tmp_path, monkeypatch, drawn_core):
    # The sweep's DC figures against signoff's transient bench on the same schematic, at a corner
    # point and at mismatch samples 1 and 2, whose seeds the two runs share. The bench's ramp lags
    # the static threshold on both edges (V_TL by 0.08 % of VDD at sf, -40 C, 1.08 V), so the
    # tolerance is 0.25 %, far below a factor of 2 or a swapped edge.

    # Take the sites from the fixture, which has drawn the flip-flop already
    monkeypatch.setattr(sizing, "cell_sites", lambda candidate: drawn_core[:2])
    specification = sizing.read_specification(CASES / "spec_one_point.toml", first_seed=1)
    (result,) = sizing.evaluate([CORE], specification, ROOT / sizing.SCHEMATIC, tmp_path / "sizing", 3)
    assert result.failures == [] and result.sites == SITES

    runs = [
        (["--corner", "sf", "--samples", "0", "--at", "temp=-40", "--at", "vdd=1.08"], "sf_temp_-40.0_vdd_1.08", COLD_SF),
        (["--corner", "tt", "--samples", "2", "--at", "temp=25", "--at", "vdd=1.2"], None, None),
    ]
    for options, label, point in runs:
        command = ["signoff", "sim", "signoff/thresh.toml", "hysteresis", "--schematic", *options,
                   "--out", str(tmp_path / "signoff")]
        print("running", " ".join(command))
        output = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

        # A missed row exits 1 and still prints every figure, which is all this test reads
        assert output.returncode in (0, 1) and "Not a sign-off" in output.stdout, output.stdout + output.stderr
        # Read the inverter's own figures from each run's log, since the bench measures two cells
        runs_folder = tmp_path / "signoff" / "spec" / "hysteresis"
        if point is not None:
            bench = inverter_figures((runs_folder / label / "command.log").read_text(), 1.08)
            swept = result.values[point]
            print(f"{label}: bench {bench}, sweep {swept}")
            assert bench[0] == pytest.approx(swept.vth_pct, abs=TOLERANCE)
            assert bench[1] == pytest.approx(swept.vtl_pct, abs=TOLERANCE)
            continue

        for seed in (1, 2):
            bench = inverter_figures((runs_folder / f"tt_temp_25.0_vdd_1.2_sample_{seed}" / "command.log").read_text(), 1.2)
            swept = result.values[Point("tt", 25.0, 1.2, seed)]
            print(f"sample {seed}: bench {bench}, sweep {swept}")
            assert bench[0] == pytest.approx(swept.vth_pct, abs=TOLERANCE)
            assert bench[1] == pytest.approx(swept.vtl_pct, abs=TOLERANCE)
