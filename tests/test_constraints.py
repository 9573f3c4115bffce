# Constraint searches, plans and margins without ngspice

import math

import pytest

from thresh.characterize import cells, characterise, constraints, liberty, measure, waveform
from thresh.characterize import search as searches
from thresh.characterize.characterise import CellResult
from thresh.study.specification import Corner
from thresh.views import liberty_reader

from conftest import ROOT

TT = Corner("tt", "tt", 25.0, 1.2)


def flop(name="tc_schdfrbp_1"):
    return cells.describe(name, ROOT / "cells" / name / f"{name}.spice", ROOT / "lef" / f"{name}.lef")


def boundary_search(boundary, start, step, floor=None, limit=searches.MAX_SIMULATIONS, slope=200.0):
    """A search against a margin that crosses zero at the boundary, 5 ps a unit as a log margin would."""
    search = searches.Search("check", start, step, floor)

    def simulate(candidates):
        return {name: [max(-searches.CLIP, min(searches.CLIP, slope * (value - boundary))) for value in values]
                for name, values in candidates.items()}

    return search, searches.run_searches([search], simulate, limit)


# Searches

def test_search_finds_a_boundary_from_a_far_start():
    search, found = boundary_search(0.2573, start=0.1, step=0.1)
    print(f"found {found['check']:.5f} ns after {search.simulations} simulations")
    assert search.simulations <= searches.MAX_SIMULATIONS
    assert 0.2573 <= found["check"] <= 0.2573 + searches.WIDEST_NS


def test_search_returns_the_passing_end():
    search, found = boundary_search(-0.0359, start=0.0, step=0.1)
    low, high = search.bracket()
    print(f"bracket {low} to {high}, value {found['check']}")
    assert found["check"] == high[0]
    assert high[1] >= 0 > low[1]


def test_search_of_a_saturated_margin():
    search = searches.Search("check", 0.0, 0.1)

    def simulate(candidates):
        return {name: [0.009 if value >= -0.1173 else -0.09 for value in values] for name, values in candidates.items()}

    found = searches.run_searches([search], simulate)
    print(f"found {found['check']:.5f} ns after {search.simulations} simulations: {search.points}")
    assert -0.1173 <= found["check"] <= -0.1173 + searches.WIDEST_NS


def test_search_with_a_slow_failing_side_and_an_abrupt_pass():
    boundary = -0.0087

    def margin(value):
        if value >= boundary:
            return searches.CLIP
        return max(-searches.CLIP, (value - boundary) / 0.06)

    search = searches.Search("check", 0.0, 0.1)
    found = searches.run_searches([search], lambda candidates: {
        name: [margin(value) for value in values] for name, values in candidates.items()})
    print(f"found {found['check'] * 1e3:.2f} ps after {search.simulations} simulations")
    assert boundary <= found["check"] <= boundary + searches.WIDEST_NS


def test_search_without_a_bracket_at_its_cap_fails():
    search = searches.Search("check", 0.0, 0.01)

    def simulate(candidates):
        return {name: [-0.02 for _ in values] for name, values in candidates.items()}

    with pytest.raises(searches.SearchError, match="no bracket after 6 simulations"):
        searches.run_searches([search], simulate)
    print(f"stopped after {search.simulations} simulations at {search.points[-1][0]:.3f} ns")
    assert search.simulations == searches.MAX_SIMULATIONS


def test_search_stops_at_its_cap_with_a_wide_bracket():
    with pytest.raises(searches.SearchError, match="still wider"):
        boundary_search(0.25, start=0.0, step=0.1, limit=2)


def test_search_just_inside_its_widest_bracket():
    search = searches.Search("check", 0.0, 0.1)
    search.record([(0.0, -0.001), (searches.WIDEST_NS, 0.001)])
    assert search.result() == searches.WIDEST_NS
    wider = searches.Search("check", 0.0, 0.1)
    wider.record([(0.0, -0.001), (searches.WIDEST_NS * 1.01, 0.001)])
    with pytest.raises(searches.SearchError, match="still wider"):
        wider.result()


def test_search_that_fails_above_a_pass_is_not_monotonic():
    search = searches.Search("check", 0.0, 0.1)
    with pytest.raises(searches.SearchError, match="not monotonic"):
        search.record([(0.0, 0.002), (0.1, -0.001)])


def test_search_takes_a_near_inversion_as_noise():
    search = searches.Search("check", 0.0, 0.1)
    search.record([(-0.0156, 0.2), (-0.0104, -0.1), (0.0, 0.3)])
    print(f"bracket {search.bracket()}")
    assert search.bracket() == ((-0.0104, -0.1), (0.0, 0.3))
    alone = searches.Search("check", 0.0, 0.1)
    alone.record([(-0.0156, 0.2), (-0.0104, -0.1)])
    assert alone.bracket() is None
    assert min(alone.candidates()) > -0.0104


def test_predicted_start_tries_a_pair_about_it():
    search = searches.Search("check", 0.3, 0.01, predicted=True)
    assert search.candidates() == [pytest.approx(0.29), pytest.approx(0.31)]
    ladder = searches.Search("check", 0.3, 0.01)
    assert ladder.candidates() == [pytest.approx(0.29), 0.3, pytest.approx(0.31)]


def test_bracket_just_over_its_widest_is_not_done():
    search = searches.Search("check", 0.0, 0.1)
    search.record([(0.0, -0.5), (searches.WIDEST_NS + 2 * searches.ROUNDING_NS, 0.5)])
    assert not search.done
    rounded = searches.Search("check", 0.0, 0.1)
    rounded.record([(0.1, -0.5), (0.1 + searches.WIDEST_NS, 0.5)])
    print(f"bracket of {(0.1 + searches.WIDEST_NS) - 0.1!r} ns is done: {rounded.done}")
    assert rounded.done


@pytest.mark.parametrize("width, count", [(2 * searches.WIDEST_NS, 1), (2 * searches.WIDEST_NS * 1.01, 2)])
def test_bracket_takes_its_root_alone_only_where_that_closes_it(width, count):
    search = searches.Search("check", 0.0, 0.1)
    search.record([(0.0, -1.0), (width, 1.0)])
    found = search.candidates()
    print(f"bracket of {width * 1e3:.1f} ps: candidates {found}")
    assert len(found) == count
    if count == 1:
        assert width - searches.WIDEST_NS - 1e-12 <= found[0] <= searches.WIDEST_NS + 1e-12


def test_bracket_without_a_line_is_cut_evenly():
    search = searches.Search("check", 0.0, 0.1)
    search.record([(0.0, -searches.CLIP), (0.46, searches.CLIP)])
    found = search.candidates()
    print(f"cuts of a clipped bracket: {found}")
    steps = [b - a for a, b in zip([0.0] + found, found + [0.46])]
    assert len(found) >= 2 and max(steps) == pytest.approx(min(steps))
    assert (0.46 / (len(found) + 1)) ** 1 <= 0.46 / 2


@pytest.mark.parametrize("failing", [True, False])
def test_unbracketed_search_follows_its_line_past_the_nearest_point(failing):
    sign = -1 if failing else 1
    search = searches.Search("check", 0.3, 0.01, predicted=True)
    search.record([(0.29, sign * 1.0), (0.31, sign * 0.5)] if failing else [(0.29, 0.5), (0.31, 1.0)])
    found = search.candidates()
    print(f"{'failing' if failing else 'passing'} pair: next {found}")
    if failing:
        assert min(found) > 0.31 and min(found) < 0.33 < max(found)
    else:
        assert max(found) < 0.29 and min(found) < 0.27 < max(found)


def test_flat_margins_on_one_side_fan_out_instead_of_drawing_a_line():
    search = searches.Search("check", -0.17, 0.014, predicted=True)
    search.record([(-0.184, 1.78 - searches.FLAT * 0.9), (-0.156, 1.78)])
    flat = search.candidates()
    steep = searches.Search("check", -0.17, 0.014, predicted=True)
    steep.record([(-0.184, 1.78 - searches.FLAT * 1.1), (-0.156, 1.78)])
    print(f"flat pair: {flat}; steeper pair: {steep.candidates()}")
    assert len(flat) == 3 and len(steep.candidates()) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_check_below_its_rival_stops_early(order):
    boundaries = {"lesser": 0.20, "greater": 0.35}
    found = [searches.Search(name, 0.25, 0.06) for name in boundaries][::order]

    def simulate(candidates):
        return {name: [max(-searches.CLIP, min(searches.CLIP, 200.0 * (value - boundaries[name]))) for value in values]
                for name, values in candidates.items()}

    values = searches.run_searches(found, simulate, rivals={"lesser": ["greater"], "greater": ["lesser"]})
    counts = {search.name: search.simulations for search in found}
    print(f"values {values}, transients {counts}")
    assert boundaries["greater"] <= values["greater"] <= boundaries["greater"] + searches.WIDEST_NS
    assert boundaries["lesser"] <= values["lesser"] < values["greater"]
    assert counts["lesser"] < counts["greater"]


def test_rivals_share_a_table():
    groups = {group.name: group for group in constraints.groups(flop("tc_schsdfrbp_1"))}
    found = constraints.rivals(groups["data-SCE"])
    print(found)
    assert all(len(names) == 1 for names in found.values())
    assert constraints.rivals(groups["data-D"]) == {check.name: [] for check in groups["data-D"].checks}


def test_last_transient_cuts_a_wide_bracket_evenly():
    search = searches.Search("check", 0.0, 0.1)
    search.record([(-0.0441, -0.47), (0.0451, 4.93)])
    found = search.candidates(last=True)
    cuts = sorted([-0.0441, 0.0451] + found)
    print(f"last candidates {found}")
    assert max(b - a for a, b in zip(cuts, cuts[1:])) <= searches.WIDEST_NS
    assert len(found) <= searches.LAST_CUTS


def test_search_refuses_a_margin_that_is_not_a_number():
    search = searches.Search("check", 0.0, 0.1)
    with pytest.raises(searches.SearchError, match="not a number"):
        search.record([(0.0, math.nan)])


def test_missing_margin_stops_the_searches():
    search = searches.Search("check", 0.0, 0.1)
    with pytest.raises(searches.SearchError, match="no margin"):
        searches.run_searches([search], lambda candidates: {"check": [0.0]})


def test_pulse_search_never_tries_a_width_below_its_floor():
    search, found = boundary_search(0.02, start=0.1, step=0.1, floor=constraints.NARROWEST_NS)
    tried = [value for value, _ in search.points]
    print(f"tried {tried}")
    assert min(tried) >= constraints.NARROWEST_NS
    assert 0.02 <= found["check"] <= 0.02 + searches.WIDEST_NS


def test_pulse_that_passes_at_its_floor_fails():
    with pytest.raises(searches.SearchError, match="passes at the least value"):
        boundary_search(-1.0, start=0.1, step=0.1, floor=constraints.NARROWEST_NS)


# Starts

def test_first_point_starts_from_the_guess():
    check = constraints.groups(flop())[0].checks[0]
    assert constraints.start(check, (0, 0), {}) == (constraints.FIRST_GUESS_NS[check.kind], constraints.STEP_NS, False)


def test_last_point_starts_from_the_corner_of_the_other_three():
    check = constraints.groups(flop())[0].checks[0]
    values = {(0, 0): {check.name: 0.25}, (0, 1): {check.name: 0.09}, (1, 1): {check.name: 0.70}}
    value, step, predicted = constraints.start(check, (1, 0), values)
    print(f"start {value:.3f} ns, step {step:.3f} ns")
    assert value == pytest.approx(0.70 + 0.25 - 0.09)
    assert predicted and step == pytest.approx(constraints.PLANE_SPREAD * (0.61 + 0.16))


def test_plane_spread_never_falls_below_the_predicted_step():
    check = constraints.groups(flop())[0].checks[0]
    values = {(0, 0): {check.name: 0.25}, (0, 1): {check.name: 0.25}, (1, 1): {check.name: 0.25}}
    assert constraints.start(check, (1, 0), values)[1] == constraints.PREDICTED_STEP_NS


def test_first_point_starts_from_shares_of_the_clear_delay():
    for check in constraints.groups(flop())[0].checks:
        value, step, predicted = constraints.start(check, (0, 0), {}, delay=0.4)
        print(f"{check.name}: {value:.3f} ns, step {step:.3f} ns")
        assert value == pytest.approx(constraints.FIRST_SHARES[check.kind] * 0.4)
        assert step == pytest.approx(constraints.STEP_SHARE * 0.4) and not predicted


@pytest.mark.parametrize("typical, ratio", [(0.25, 1.6), (-0.05, 1.6), (0.25, 0.8)])
def test_seeded_corner_scales_the_typical_value(typical, ratio):
    check = constraints.groups(flop())[0].checks[0]
    seed = constraints.Seed({(0, 0): {check.name: typical}}, {(0, 0): ratio})
    value, step, predicted = constraints.start(check, (0, 0), {}, seed, delay=0.4)
    print(f"typical {typical} ns at ratio {ratio}: start {value:.4f} ns, step {step:.4f} ns")
    assert value == pytest.approx(typical * ratio)
    assert step == pytest.approx(max(constraints.PREDICTED_STEP_NS,
                                     constraints.SEED_SPREAD * abs(typical * (ratio - 1))))
    assert predicted


def test_seed_spread_just_past_the_predicted_step():
    check = constraints.groups(flop())[0].checks[0]
    moved = constraints.PREDICTED_STEP_NS / constraints.SEED_SPREAD
    for share, expected in ((0.99, constraints.PREDICTED_STEP_NS), (1.01, 1.01 * constraints.PREDICTED_STEP_NS)):
        seed = constraints.Seed({(0, 0): {check.name: 1.0}}, {(0, 0): 1.0 + share * moved})
        step = constraints.start(check, (0, 0), {}, seed)[1]
        print(f"moved {share} of the spread's floor: step {step:.5f} ns")
        assert step == pytest.approx(expected)


@pytest.mark.parametrize("delay, expected", [
    (None, constraints.QUICK_SETTLE_NS),
    (constraints.QUICK_FLOOR_NS - 0.001, constraints.QUICK_FLOOR_NS),
    (constraints.QUICK_FLOOR_NS + 0.001, constraints.QUICK_FLOOR_NS + 0.001),
    (constraints.QUICK_SETTLE_NS - 0.001, constraints.QUICK_SETTLE_NS - 0.001),
    (constraints.QUICK_SETTLE_NS + 0.001, constraints.QUICK_SETTLE_NS),
])
def test_quick_settle_follows_the_clear_delay_within_its_bounds(delay, expected):
    assert constraints.quick_settle(delay) == pytest.approx(expected)


def test_cycles_wait_the_quick_settle_after_each_quick_step():
    cell = flop()
    check = next(check for check in constraints.groups(cell)[0].checks if check.kind == "setup" and not check.rising)
    short = constraints.plan_transient(cell, [check], {check.name: [0.25]}, (0.0186, 0.0186), [], quick=0.35)
    long = constraints.plan_transient(cell, [check], {check.name: [0.25]}, (0.0186, 0.0186), [], quick=0.6)
    print(f"transient of {short.sequence.stop:.3f} ns at 0.35 ns a step, {long.sequence.stop:.3f} ns at 0.6")

    # Release the clear, then load a one with the data, the clock's rise and its fall with D high
    assert long.sequence.stop - short.sequence.stop == pytest.approx(4 * 0.25)


# Plans

def test_plain_flop_checks():
    found = {group.name: [(check.kind, check.pin, check.rising, check.start_state, check.stored)
                          for check in group.checks] for group in constraints.groups(flop())}
    print(found)
    assert found["data-D"] == [("setup", "D", True, 0, 1), ("hold", "D", True, 1, 0),
                               ("setup", "D", False, 1, 0), ("hold", "D", False, 0, 1)]
    assert found["clear"] == [("recovery", "RESET_B", True, 0, 1), ("removal", "RESET_B", True, 0, 0)]
    assert sorted(kind for kind, *_ in found["pulse"]) == ["clear", "clear", "high", "high", "low", "low"]


def test_select_pin_stores_either_level():
    groups = {group.name: group for group in constraints.groups(flop("tc_schsdfrbp_1"))}
    setups = [(check.rising, check.stored, check.level_map) for check in groups["data-SCE"].checks
              if check.kind == "setup"]
    print(setups)
    assert len(setups) == 4
    for rising, stored, levels in setups:
        assert levels["D"] != levels["SCD"]
        assert stored == (levels["SCD"] if rising else levels["D"])
    assert len(groups["data-D"].checks) == 4


def test_scan_clear_checks_take_every_state_that_loads_a_one():
    cell = flop("tc_schsdfrbp_1")
    clear = next(group for group in constraints.groups(cell) if group.name == "clear")
    found = {kind: [check.level_map for check in clear.checks if check.kind == kind] for kind in ("recovery", "removal")}
    print(found)
    for states in found.values():
        assert len(states) == 4 and all(cell.captured(levels) == 1 for levels in states)
        assert {"D": 1, "SCD": 0, "SCE": 0} in states and {"D": 0, "SCD": 1, "SCE": 1} in states
    assert all(len(names) == 3 for names in constraints.rivals(clear).values())


@pytest.mark.parametrize("through_d, scan", [(-0.65, -0.70), (-0.70, -0.65)])
def test_removal_table_takes_the_greater_state(through_d, scan):
    clear = next(group for group in constraints.groups(flop("tc_schsdfrbp_1")) if group.name == "clear")
    values = {}
    for point in clear.points:
        found = {check.name: -0.9 for check in clear.checks}
        for check in clear.checks:
            if check.kind == "removal" and check.level_map == {"D": 1, "SCD": 0, "SCE": 0}:
                found[check.name] = through_d
            elif check.kind == "removal" and check.level_map == {"D": 0, "SCD": 1, "SCE": 1}:
                found[check.name] = scan
        values[point] = found
    tables = characterise.constraint_tables(clear, values)
    key = ("RESET_B", "CLK", "removal_rising", "rise_constraint")
    print(f"{key}: {tables[key]}")
    assert tables[key] == [[-0.65, -0.65], [-0.65, -0.65]]


def test_combinational_cell_has_no_constraints():
    name = "tc_schinv_1"
    cell = cells.describe(name, ROOT / "cells" / name / f"{name}.spice", ROOT / "lef" / f"{name}.lef")
    assert constraints.groups(cell) == []


def test_setup_cycle_places_data_before_the_clock():
    cell = flop()
    group = constraints.groups(cell)[0]
    check = group.checks[0]
    plan = constraints.plan_transient(cell, group.checks, {check.name: [0.25]}, (0.0186, 1.263), [])
    trial = plan.trials[0]
    data = plan.sequence.points["D"]
    clock = plan.sequence.points["CLK"]
    data_middle = next((a[0] + b[0]) / 2 for a, b in zip(data, data[1:]) if a[1] == 0 and b[1] == 1)
    clock_middle = [(a[0] + b[0]) / 2 for a, b in zip(clock, clock[1:]) if a[1] == 0 and b[1] == 1][-1]
    print(f"D at {data_middle:.4f} ns, CLK at {clock_middle:.4f} ns, timing edge {trial.edge:.4f} ns")
    assert clock_middle - data_middle == pytest.approx(0.25)
    assert trial.edge == pytest.approx(clock_middle)


def test_state_zero_comes_from_the_clear_and_one_from_the_clock():
    cell = flop()
    group = constraints.groups(cell)[0]
    setup_rise = next(check for check in group.checks if check.kind == "setup" and check.rising)
    setup_fall = next(check for check in group.checks if check.kind == "setup" and not check.rising)
    for check, clears, clock_edges in ((setup_rise, 1, 2), (setup_fall, 0, 4)):
        plan = constraints.plan_transient(cell, group.checks, {check.name: [0.25, 0.3]}, (0.0186, 0.0186), [])
        reset = [level for _, level in plan.sequence.points["RESET_B"]]
        clock = [level for _, level in plan.sequence.points["CLK"]]
        falls = sum(1 for a, b in zip(reset, reset[1:]) if a == 1 and b == 0)
        rises = sum(1 for a, b in zip(clock, clock[1:]) if a == 0 and b == 1)
        print(f"{check.name}: RESET_B falls {falls} times, CLK rises {rises} times")
        assert (falls, rises) == (clears, clock_edges)


def test_narrow_pulse_keeps_its_half_swing_width():
    cell = flop()
    sequence = constraints.Sequence({pin: 0 for pin in cell.inputs})
    sequence.pulse_at("CLK", 1.263, 2.0, 0.5)
    points = sequence.points["CLK"][1:]
    times = [time for time, _ in points]
    levels = [level for _, level in points]
    first = waveform.crossing(times, levels, 0.5, True, 0.0)
    second = waveform.crossing(times, levels, 0.5, False, 0.0)
    print(f"half swing at {first:.4f} and {second:.4f} ns, peak {max(levels):.3f}")
    assert first == pytest.approx(2.0)
    assert second - first == pytest.approx(0.5)
    assert max(levels) < 1


# Margins

def cycle(edge=1.0, delay=0.2, late=0.0, back=0.0, end=3.0):
    """Waves of one cycle in which Q rises at the edge plus delay plus late, and may come back."""
    times = [0.0, 0.5, edge + delay + late - 0.02, edge + delay + late + 0.02, 2.0, 2.1, 2.2, end]
    rise = [0.0, 0.0, 0.0, 1.2, 1.2, 1.2 - back, 1.2, 1.2]
    trial = constraints.Trial("setup", edge, 0.5, end, {"Q": 0}, {"Q": 1})
    return waveform.Waveforms({"time": times, "v(q)": rise}, "test waves"), trial


def test_margin_just_inside_and_past_the_push_out():
    allowed = constraints.PUSH_OUT * 0.2
    inside = constraints.trial_margin(*cycle(late=allowed * 0.9), {"Q": 0.2}, 1.2)
    past = constraints.trial_margin(*cycle(late=allowed * 1.1), {"Q": 0.2}, 1.2)
    print(f"margins {inside * 1e3:.3f} and {past * 1e3:.3f} ps")
    assert inside > 0 > past


def test_margin_of_a_glitch_just_past_its_limit():
    small = constraints.trial_margin(*cycle(back=0.9 * constraints.GLITCH * 1.2), {"Q": 0.2}, 1.2)
    large = constraints.trial_margin(*cycle(back=1.1 * constraints.GLITCH * 1.2), {"Q": 0.2}, 1.2)
    print(f"margins {small * 1e3:.3f} and {large * 1e3:.3f} ps")
    assert small > 0 > large


def test_margin_of_an_output_that_never_moves_fails():
    waves = waveform.Waveforms({"time": [0.0, 3.0], "v(q)": [0.0, 0.0]}, "test waves")
    trial = constraints.Trial("setup", 1.0, 0.5, 3.0, {"Q": 0}, {"Q": 1})
    assert constraints.trial_margin(waves, trial, {"Q": 0.2}, 1.2) < 0


def test_margin_of_a_missing_column_fails():
    waves, trial = cycle()
    trial.before["Q_N"], trial.after["Q_N"] = 1, 0
    with pytest.raises(waveform.WaveformError, match="no column v\\(q_n\\)"):
        constraints.trial_margin(waves, trial, {"Q": 0.2, "Q_N": 0.2}, 1.2)


def test_margin_without_a_reference_delay_fails():
    with pytest.raises(measure.MeasureError, match="gives no delay"):
        constraints.trial_margin(*cycle(), {}, 1.2)


def test_output_that_flips_takes_the_clipped_margin():
    times = [0.0, 0.5, 1.2, 1.3, 3.0]
    held = waveform.Waveforms({"time": times, "v(q)": [1.2, 1.2, 1.2, 0.0, 0.0], "v(q_n)": [0.0] * 5}, "test waves")
    trial = constraints.Trial("removal", 1.0, 0.5, 3.0, {"Q": 1, "Q_N": 0}, {"Q": 1, "Q_N": 0})
    margin = constraints.trial_margin(held, trial, {}, 1.2)
    print(f"margin of a flipped output: {margin}")
    assert margin == -searches.CLIP


def test_check_that_starts_off_its_rail_fails():
    waves, trial = cycle()
    trial.before["Q"], trial.after["Q"] = 1, 0
    with pytest.raises(measure.NotSettled):
        constraints.trial_margin(waves, trial, {"Q": 0.2}, 1.2)


# Tables and Liberty

def group_values(first, second):
    cell = flop("tc_schsdfrbp_1")
    group = next(group for group in constraints.groups(cell) if group.name == "data-SCE")
    rises = [check for check in group.checks if check.kind == "setup" and check.rising]
    values = {}
    for point in group.points:
        found = {check.name: 0.1 for check in group.checks}
        found[rises[0].name], found[rises[1].name] = first, second
        values[point] = found
    return group, constraint_key(rises[0]), values


def constraint_key(check):
    return check.key


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_table_takes_the_greatest_case(first, second):
    group, key, values = group_values(first, second)
    tables = characterise.constraint_tables(group, values)
    print(f"{key}: {tables[key]}")
    assert tables[key] == [[0.3, 0.3], [0.3, 0.3]]


def test_liberty_carries_the_constraints(tmp_path):
    cell = flop()
    result = CellResult(cell, TT)
    result.constraints = {
        ("D", "CLK", "setup_rising", "rise_constraint"): [[0.25, 0.09], [0.53, 0.36]],
        ("D", "CLK", "setup_rising", "fall_constraint"): [[0.26, 0.23], [0.71, 0.55]],
        ("CLK", "CLK", "min_pulse_width", "rise_constraint"): [0.19, 0.72],
    }
    lines = liberty.constraint_groups(result, "D") + liberty.constraint_groups(result, "CLK")
    text = "\n".join(lines)
    print(text)
    assert text.count("timing () {") == 2
    assert 'values ("0.19, 0.72");' in text
    assert '"0.25, 0.09", \\\n' in text
    assert liberty.constraint_groups(result, "RESET_B") == []
