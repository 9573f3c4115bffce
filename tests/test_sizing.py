# Sizing sweep tests

import re
import subprocess
from pathlib import Path

import pytest

from thresh import library
from thresh.study import sizing
from thresh.study.single_sweep import Thresholds
from thresh.study.sizing import Bound, Candidate, Point, Result, SizingError, Specification

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
COLD_SF = Point("sf", -40.0, 1.08)
HOT_FF = Point("ff", 125.0, 1.32)
SAMPLES = [Point("tt", 25.0, 1.2, seed) for seed in (1001, 1002, 1003)]
TOLERANCE = 0.25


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
    thin = Result(Candidate(1.0, 0.5, 1.5, 0.75), 8, values(cold_sf=(64.9, 36.0)))
    wide = Result(Candidate(1.2, 0.55, 1.5, 0.8), 8, values(cold_sf=(64.0, 36.0)))
    results = [(thin, wide)[i] for i in order]
    assert sizing.best(results, specification) is wide


def test_best_passes_over_a_layout_that_does_not_fit_and_a_failed_sweep():
    specification = small_specification()
    unfit = Result(Candidate(1.2, 0.55, 1.5, 0.8), None, values(cold_sf=(63.0, 36.5)), ["layout: too wide"])
    partial = values(cold_sf=(62.0, 37.0))
    del partial[SAMPLES[0]]
    failed = Result(Candidate(1.3, 0.6, 1.5, 0.8), 8, partial, ["tt sample 1001: missing crossing"])
    fits = Result(Candidate(1.0, 0.5, 1.5, 0.75), 8, values(cold_sf=(64.9, 36.0)))
    assert sizing.best([unfit, failed, fits], specification) is fits
    lines = sizing.table([unfit, failed, fits], specification)
    print("\n".join(lines))
    assert "failed: tt sample 1001: missing crossing" in lines[2]
    assert lines[3].split()[8] == "8"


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


def test_sites_come_from_the_generator():
    sites, reason = sizing.cell_sites(Candidate(**{"wn": library.CORE["Mn1"], "wn0": library.CORE["Mn0"],
                                                   "wp": library.CORE["Mp1"], "wp0": library.CORE["Mp0"]}))
    assert (sites, reason) == (8, "")
    sites, reason = sizing.cell_sites(Candidate(3.0, 0.5, 1.5, 0.75))
    print(reason)
    assert sites is None and "Mn1 = 3.0 um is outside" in reason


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


def test_sweep_agrees_with_the_bench(tmp_path):
    # The sweep's DC figures against signoff's transient bench on the same schematic, at a corner
    # point and at mismatch samples 1 and 2, whose seeds the two runs share. The bench's ramp lags
    # the static threshold on both edges (V_TL by 0.08 % of VDD at sf, -40 C, 1.08 V), so the
    # tolerance is 0.25 %, far below a factor of 2 or a swapped edge.
    specification = sizing.read_specification(CASES / "spec_one_point.toml", first_seed=1)
    core = Candidate(library.CORE["Mn1"], library.CORE["Mn0"], library.CORE["Mp1"], library.CORE["Mp0"])
    (result,) = sizing.evaluate([core], specification, ROOT / sizing.SCHEMATIC, tmp_path / "sizing", 3)
    assert result.failures == []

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
