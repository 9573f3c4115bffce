# Characteriser tests without ngspice

import pytest

from thresh.characterize import cells, characterise, deck, liberty, logic, measure, runner, tasks, waveform
from thresh.characterize.sequence import Event, Sequence, full_ramp
from thresh.study.specification import Corner
from thresh.views import liberty_reader

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
TT = Corner("tt", "tt", 25.0, 1.2)


def waves(columns):
    return waveform.Waveforms(columns, "test waves")


def ramp_event(pin="A", rising=True, start=1.0, ramp=0.1, end=3.0):
    return Event("test", pin, rising, start, ramp, end, {}, {})


# Liberty functions

@pytest.mark.parametrize("text, levels, expected", [
    ("!A", {"A": 1}, False),
    ("(SCE&SCD)|(!SCE&D)", {"SCE": 1, "SCD": 0, "D": 1}, False),
    ("(SCE&SCD)|(!SCE&D)", {"SCE": 0, "SCD": 0, "D": 1}, True),
    ("A'*B + C", {"A": 0, "B": 1, "C": 0}, True),
    ("A^B", {"A": 1, "B": 1}, False),
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, False),
])
def test_functions_evaluate(text, levels, expected):
    print(f"{text} at {levels}")
    assert logic.value(text, levels) is expected


@pytest.mark.parametrize("text", ["A &", "(A|B", "A ~ B", "A$B", "", "A B"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_condition_follows_pin_order():
    assert logic.condition({"D": 0, "CLK": 1, "SCE": 1}, ["CLK", "D", "RESET_B", "SCE"]) == "CLK&!D&SCE"


# Crossings and integrals

def test_crossing_just_past_a_threshold():
    times = [0.0, 1.0, 2.0]
    level = 0.96
    reached = waveform.crossing(times, [0.0, level + 1e-9, level + 1e-9], level, True, 0.0)
    short = waveform.crossing(times, [0.0, level - 1e-9, level - 1e-9], level, True, 0.0)
    print(f"just past {level}: {reached}; just short: {short}")
    assert reached == pytest.approx(1.0)
    assert short is None


def test_crossing_takes_the_edge_asked_for():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert waveform.crossing(times, values, 0.5, True, 0.0) == pytest.approx(0.5)
    assert waveform.crossing(times, values, 0.5, False, 0.0) == pytest.approx(1.5)
    assert waveform.crossing(times, values, 0.5, True, 1.0) == pytest.approx(2.5)
    assert waveform.crossing(times, values, 0.5, True, 1.0, 2.4) is None


def test_integral_interpolates_its_ends():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, 2.0]
    assert waveform.integral(times, values, 0.5, 1.5) == pytest.approx(0.75 + 1.0)
    with pytest.raises(waveform.WaveformError):
        waveform.integral(times, values, 1.0, 3.0)


@pytest.mark.parametrize("name, text, message", [
    ("empty.txt", "", "empty"),
    ("header.txt", "v(a) time\n0 0\n", "does not start with time"),
    ("short.txt", " time v(a)\n0 0\n1\n", "1 columns where the header has 2"),
    ("number.txt", " time v(a)\n0 0\n1e-9 x\n", "not a number"),
    ("nan.txt", " time v(a)\n0 0\n1e-9 nan\n", "nan or inf"),
    ("backwards.txt", " time v(a)\n2e-9 0\n1e-9 1\n", "backwards"),
])
def test_garbled_waveforms_fail(tmp_path, name, text, message):
    path = tmp_path / name
    path.write_text(text)
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read(path)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(waveform.WaveformError, match="wrote no waveforms"):
        waveform.read(tmp_path / "waves.txt")


def test_waveforms_read_back_in_ns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) i(vvdd)\n 0 0 0\n 1e-9 1.2 -1e-6\n")
    read = waveform.read(path)
    assert read.time == [0.0, 1.0]
    assert read.at("v(a)", 0.5) == pytest.approx(0.6)


# Delay, slew and energy on made-up waves

def linear_waves(output_rising=True):
    """An input ramp from 1.0 to 1.1 ns and an output ramp from 1.2 to 1.7 ns at 1.2 V."""
    times = [0.0, 1.0, 1.1, 1.2, 1.7, 3.0]
    ramp_in = [0.0, 0.0, 1.2, 1.2, 1.2, 1.2]
    ramp_out = [0.0, 0.0, 0.0, 0.0, 1.2, 1.2]
    if not output_rising:
        ramp_out = [1.2 - value for value in ramp_out]
    return waves({"time": times, "v(a)": ramp_in, "v(y)": ramp_out, "i(vvdd)": [0.0] * 6})


@pytest.mark.parametrize("rising", [True, False])
def test_delay_and_slew_by_hand(rising):
    found = measure.transition(linear_waves(rising), ramp_event(), "Y", rising, 1.2)
    print(f"output {'rise' if rising else 'fall'}: delay {found.delay:.4f} ns, slew {found.slew:.4f} ns")
    assert found.delay == pytest.approx(1.45 - 1.05)
    assert found.slew == pytest.approx(0.3)


def test_output_moving_the_wrong_way_fails():
    with pytest.raises(measure.MeasureError, match="does not fall"):
        measure.transition(linear_waves(True), ramp_event(), "Y", False, 1.2)


def test_unsettled_output_is_caught():
    read = linear_waves(True)
    with pytest.raises(measure.NotSettled, match="more than 2% of VDD"):
        measure.check_levels(read, "test", {"Y": 1}, 1.2, 1.45)
    measure.check_levels(read, "test", {"Y": 1}, 1.2, 2.0)


def test_energy_by_hand():
    # Leakage of 1 uW throughout, a triangle of 2 mA over 0.1 ns and a 10 fF load charged to VDD
    times = [0.0, 0.9, 1.0, 1.05, 1.1, 1.2, 3.0]
    current = [-1e-6 / 1.2, -1e-6 / 1.2, -1e-6 / 1.2, -2e-3 - 1e-6 / 1.2, -1e-6 / 1.2, -1e-6 / 1.2, -1e-6 / 1.2]
    output = [0.0, 0.0, 0.0, 0.6, 1.2, 1.2, 1.2]
    read = waves({"time": times, "i(vvdd)": current, "v(y)": output})
    found = measure.energy(read, ramp_event(end=3.0), 1.2, 0.01, ["Y"], 1e-6)
    pulse = 1.2 * 2e-3 * 0.1 / 2 * 1e3
    load = 0.01 * 1.2 * 1.2
    print(f"energy {found:.6f} pJ against a pulse of {pulse:.6f} pJ less the load's {load:.6f} pJ")
    assert found == pytest.approx(pulse - load, rel=1e-6)


def test_charge_by_hand():
    times = [0.0, 1.0, 1.1, 3.0]
    current = [0.0, -12e-6, 0.0, 0.0]
    read = waves({"time": times, "i(va)": current})
    found = measure.charge(read, ramp_event())
    assert found == pytest.approx(12e-6 * 0.05e-9 * 1e12)


def test_printed_values():
    log = "v.x0.vvdd#branch = -1.5e-10\nv.x0.va#branch = 2e-12\nother = 3\n"
    found = measure.printed_values(log, ["v.x0.vvdd#branch", "v.x0.va#branch"])
    assert found["v.x0.vvdd#branch"] == -1.5e-10


@pytest.mark.parametrize("log, message", [
    ("v.x0.vvdd#branch = -1.5e-10\n", "printed no value for v.x0.va#branch"),
    ("v.x0.vvdd#branch = -1.5e-10\nv.x0.va#branch = many\n", "garbled"),
    ("v.x0.vvdd#branch = nan\nv.x0.va#branch = 0\n", "nan or inf"),
])
def test_missing_or_garbled_print_fails(log, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.printed_values(log, ["v.x0.vvdd#branch", "v.x0.va#branch"])


def test_leakage_counts_every_source():
    inverter = cells.Cell("tc_schinv_1", ["Y", "A", "VDD", "VSS"], ["A"], {"Y": "!A"})
    held_high = measure.leakage_pw(inverter, 1.2, {"A": 1}, [-100e-12, -50e-12])
    held_low = measure.leakage_pw(inverter, 1.2, {"A": 0}, [-100e-12, -50e-12])
    assert held_high == pytest.approx(180.0)
    assert held_low == pytest.approx(120.0)


# Sequences

def test_ramp_is_its_slew_over_the_middle_share():
    assert full_ramp(0.0186) == pytest.approx(0.031)


def test_sequence_ramps_and_waits():
    sequence = Sequence({"A": 0, "B": 1})
    assert not sequence.set(A=0)
    event = sequence.measure("rise", "A", 1, 0.06, 1.0)
    sequence.set(B=0)
    assert event.start == pytest.approx(0.2)
    assert event.end == pytest.approx(0.2 + 0.1 + 1.0)
    assert sequence.points["A"] == [(0.0, 0), (0.2, 0), (pytest.approx(0.3), 1)]
    assert sequence.pwl("B", 1.2) == "pwl(0 1.2 1.3e-09 1.2 1.35e-09 0)"
    with pytest.raises(ValueError, match="already at 1"):
        sequence.measure("again", "A", 1, 0.06, 1.0)


# Side states

@pytest.mark.parametrize("candidates, expected", [
    ([("first", 0.30), ("second", 0.31)], "second"),
    ([("second", 0.31), ("first", 0.30)], "second"),
    ([("first", 0.30), ("second", 0.30)], "first"),
])
def test_slowest_in_both_orders(candidates, expected):
    assert tasks.slowest(candidates)[0] == expected


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        tasks.slowest([])


def scan_flop():
    return cells.describe("tc_schsdfrbp_1", CASES / "characterize_scan_ports.spice", ROOT / "lef" / "tc_schsdfrbp_1.lef")


def test_scan_flop_as_the_characteriser_reads_it():
    flop = scan_flop()
    print(f"clock {flop.clock}, data {flop.data}, clear {flop.clear} at {flop.clear_level}")
    assert (flop.clock, flop.data, flop.clear, flop.clear_level) == ("CLK", ["D", "SCD", "SCE"], "RESET_B", 0)
    assert flop.data_states(1) == [{"D": 0, "SCD": 1, "SCE": 1}, {"D": 1, "SCD": 0, "SCE": 0},
                                   {"D": 1, "SCD": 1, "SCE": 0}, {"D": 1, "SCD": 1, "SCE": 1}]
    assert len(tasks.clear_sides(flop)) == 16
    assert len(tasks.static_states(flop)) == 16 + 2 * 16


def clear_probe(flop, delays):
    """Probe results in which each side state gives Q and Q_N the given delays."""
    found = []
    for side, (q_delay, q_n_delay) in zip(tasks.clear_sides(flop), delays):
        event = Event("clear", "RESET_B", False, 0, 0, 0, {**side, "RESET_B": 1}, {**side, "RESET_B": 0}, 1, 0)
        found.append((event, {"Q": measure.Transition(q_delay, 0.1, False),
                              "Q_N": measure.Transition(q_n_delay, 0.1, True)}, 0.0))
    return found


@pytest.mark.parametrize("reverse", [False, True])
def test_each_output_takes_its_own_slowest_clear(reverse):
    flop = scan_flop()
    delays = [(0.30, 0.40)] * 16
    delays[3] = (0.35, 0.40)
    delays[12] = (0.30, 0.45)
    probes = clear_probe(flop, delays)
    if reverse:
        probes.reverse()
    chosen = characterise.choose_sides(flop, {"clear_probe": probes})["clear"]
    print(f"Q cleared slowest at {chosen['Q']}, Q_N at {chosen['Q_N']}")
    assert chosen["Q"] == tasks.clear_sides(flop)[3]
    assert chosen["Q_N"] == tasks.clear_sides(flop)[12]


def test_garbled_netlist_ports_fail(tmp_path):
    netlist = tmp_path / "tc_schsdfrbp_1.spice"
    netlist.write_text(".subckt tc_schsdfrbp_1 Q Q_N CLK D SCD RESET_B SCE VDD VSS\n.ends\n")
    with pytest.raises(cells.CellError, match="expected Q Q_N CLK D RESET_B SCD SCE VDD VSS"):
        cells.describe("tc_schsdfrbp_1", netlist, ROOT / "lef" / "tc_schsdfrbp_1.lef")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(cells.CellError, match="run make extract"):
        cells.describe("tc_schinv_1", tmp_path / "tc_schinv_1.spice", ROOT / "lef" / "tc_schinv_1.lef")


def test_cell_unknown_to_the_library_fails(tmp_path):
    with pytest.raises(cells.CellError, match="no entry"):
        cells.describe("tc_nokit_1", tmp_path / "x.spice", ROOT / "lef" / "tc_schinv_1.lef")


def test_inner_nets_leave_out_the_ports():
    found = deck.inner_nets(CASES / "characterize_switch_inverter.spice", "tc_schinv_1")
    assert found == ["n1"]


# Corners

def test_corners_with_a_liberty_file():
    found = characterise.liberty_corners(ROOT / "signoff" / "thresh.limits.toml")
    assert [(entry.corner.name, entry.library) for entry in found] == [
        ("tt", "tc_sg13g2_typ_1p20V_25C"), ("ss", "tc_sg13g2_slow_1p08V_125C")]


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n', "no corner names a Liberty file"),
    ('[[corner]]\nname = "tt"\nlib = ["a.lib"]\n', "lacks a name"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\nlib = ["a.lib", "b.lib"]\n', "exactly one"),
    ("[[corner]\n", "not valid TOML"),
    ('[[corner]]\nname = "tt"\nprocess = "nokit"\nvdd = 1.2\ntemp = 25\nlib = ["a.lib"]\n', "unknown process"),
])
def test_garbled_specification_fails(tmp_path, text, message):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.liberty_corners(path)


# Liberty

def inverter_result():
    inverter = cells.Cell("tc_schinv_1", ["Y", "A", "VDD", "VSS"], ["A"], {"Y": "!A"}, area=29.0304)
    result = characterise.CellResult(inverter, TT, capacitance={"A": (0.010, 0.009)},
                                     leakage={"!A": 200.0, "A": 300.0})
    arc = characterise.Arc("Y", "A", "combinational", "negative_unate")
    rows, columns = len(tasks.SLEWS), len(tasks.LOADS)
    for name in liberty.TABLE_ORDER:
        arc.tables[name] = [[0.1 + row + column / 10 for column in range(columns)] for row in range(rows)]
    for name in liberty.POWER_ORDER:
        arc.power[name] = [[0.02] * columns for _ in range(rows)]
    result.arcs.append(arc)
    return result


def test_liberty_reads_back(tmp_path):
    path = tmp_path / "tc_sg13g2_typ_1p20V_25C.lib"
    path.write_text(liberty.write("tc_sg13g2_typ_1p20V_25C", TT, [inverter_result()]))
    library = liberty_reader.read(path)
    cell = liberty_reader.cell(library, "tc_schinv_1")
    timing = liberty_reader.timings(liberty_reader.pin(cell, "Y"))[0]
    table = liberty_reader.table(library, timing, "cell_fall")
    print(f"cell_fall row 2: {table.values[2]}")
    assert table.values[2][3] == pytest.approx(2.4)
    assert cell.value("cell_leakage_power") == "250"
    assert f"{len(tasks.SLEWS)} x {len(tasks.LOADS)} of the kit's 7 x 7" in path.read_text()


def test_liberty_refuses_a_hole_in_a_table():
    result = inverter_result()
    result.arcs[0].tables["cell_rise"][3][4] = None
    with pytest.raises(ValueError, match="unmeasured points"):
        liberty.write("tc_sg13g2_typ_1p20V_25C", TT, [result])


def test_sides_are_reported():
    flop = scan_flop()
    result = characterise.CellResult(flop, TT)
    result.choices = characterise.choose_sides(flop, {"clear_probe": clear_probe(flop, [(0.3, 0.3)] * 16)})
    lines = characterise.describe_sides(result)
    print("\n".join(lines))
    assert lines[0] == "clock loads 1 with !D&SCD&SCE"
    assert lines[2] == "clear of Q timed at !CLK&!D&!SCD&!SCE"


def test_unplanned_flop_entries_fail(monkeypatch, tmp_path):
    from thresh import library
    netlist = tmp_path / "tc_schdfrbp_1.spice"
    netlist.write_text(".subckt tc_schdfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n")
    entry = dict(library.FUNCTIONS["tc_schdfrbp_1"])
    entry["ff"] = {**entry["ff"], "preset": "!SET_B"}
    monkeypatch.setitem(library.FUNCTIONS, "tc_schdfrbp_1", entry)
    with pytest.raises(cells.CellError, match="does not plan runs for preset"):
        cells.describe("tc_schdfrbp_1", netlist, ROOT / "lef" / "tc_schdfrbp_1.lef")


@pytest.mark.parametrize("share", [measure.SLEW_LOW, measure.DELAY_LEVEL, measure.SLEW_HIGH])
@pytest.mark.parametrize("rising", [True, False])
def test_output_just_past_and_short_of_each_threshold(share, rising):
    vdd, step = 1.2, 1e-6
    level = share * vdd
    final = measure.SLEW_HIGH if rising else measure.SLEW_LOW

    def stopping_at(top):
        start = 0.0 if rising else vdd
        return waves({"time": [0.0, 1.0, 1.1, 1.2, 1.7, 3.0], "v(a)": [0.0, 0.0, 1.2, 1.2, 1.2, 1.2],
                      "v(y)": [start, start, start, start, top, top], "i(vvdd)": [0.0] * 6})

    # Stop just past the threshold
    past = stopping_at(level + step if rising else level - step)
    if share == final:
        found = measure.transition(past, ramp_event(), "Y", rising, vdd)
        print(f"{'rise' if rising else 'fall'} just past {share:.0%}: slew {found.slew:.6f} ns")
    else:
        with pytest.raises(measure.MeasureError):
            measure.transition(past, ramp_event(), "Y", rising, vdd)

    # Stop just short of it
    short = stopping_at(level - step if rising else level + step)
    with pytest.raises(measure.MeasureError, match=f"through .*{share:.0%}"):
        measure.transition(short, ramp_event(), "Y", rising, vdd)


# Waits of the delay runs

def transition(delay, slew, rising=True):
    return measure.Transition(delay, slew, rising)


def test_settle_after_a_fast_ramp_by_hand():
    wait = tasks.settle_after([transition(0.30, 0.10), transition(0.25, 0.20)], ramp=0.04)
    latest = max(0.30 - 0.02 + tasks.TAIL_SLEWS * 0.10, 0.25 - 0.02 + tasks.TAIL_SLEWS * 0.20)
    print(f"wait {wait:.4f} ns for a latest output at {latest:.4f} ns after the ramp")
    assert wait == pytest.approx(tasks.SETTLE_MARGIN * latest + tasks.SETTLE_FLOOR_NS)


def test_settle_after_a_slow_ramp_counts_the_tail_from_its_end():
    wait = tasks.settle_after([transition(0.8, 0.3)], ramp=4.0)
    assert wait == pytest.approx(tasks.SETTLE_MARGIN * tasks.TAIL_SLEWS * 0.3 + tasks.SETTLE_FLOOR_NS)


def row_history(*points):
    return [(load, {"clock 1": {"Q": transition(delay, slew), "Q_N": transition(delay - 0.05, slew, False)}})
            for load, delay, slew in points]


def test_third_load_follows_the_line_of_the_two_before():
    history = row_history((0.001, 0.25, 0.04), (0.0234, 0.31, 0.16))
    wait = tasks.predicted_settles(history, 0.039, 0.0186)["clock 1"]
    share = (0.039 - 0.0234) / (0.0234 - 0.001)
    delay, slew = 0.31 + share * 0.06, 0.16 + share * 0.12
    expected = tasks.SETTLE_MARGIN * (delay - 0.0155 + tasks.TAIL_SLEWS * slew) + tasks.SETTLE_FLOOR_NS
    print(f"predicted wait {wait:.4f} ns, by hand {expected:.4f} ns")
    assert wait == pytest.approx(expected)


def test_second_load_grows_at_the_weakest_drive():
    history = row_history((0.001, 0.25, 0.04))
    wait = tasks.predicted_settles(history, 0.0234, 0.0186)["clock 1"]
    growth = tasks.WEAKEST_DRIVE_NS_PER_PF * (0.0234 - 0.001)
    expected = tasks.SETTLE_MARGIN * (0.25 + growth / 2 - 0.0155 + tasks.TAIL_SLEWS * (0.04 + growth)) \
        + tasks.SETTLE_FLOOR_NS
    assert wait == pytest.approx(expected)
    assert tasks.predicted_settles([], 0.001, 0.0186) == {}


@pytest.mark.parametrize("points, load, message", [
    (((0.001, 0.25, 0.04), (0.0234, 0.31, 0.16)), 0.0234, "do not rise"),
    (((0.0234, 0.31, 0.16), (0.001, 0.25, 0.04)), 0.039, "do not rise"),
])
def test_loads_out_of_order_fail(points, load, message):
    with pytest.raises(ValueError, match=message):
        tasks.predicted_settles(row_history(*points), load, 0.0186)


def test_runs_that_moved_different_outputs_fail():
    history = row_history((0.001, 0.25, 0.04), (0.0234, 0.31, 0.16))
    del history[0][1]["clock 1"]["Q_N"]
    with pytest.raises(ValueError, match="moved different outputs"):
        tasks.predicted_settles(history, 0.039, 0.0186)


@pytest.mark.parametrize("candidates, expected", [
    ([("first", 0.30), ("second", 0.30 + tasks.SIDE_TIE_NS * 0.9)], "first"),
    ([("first", 0.30), ("second", 0.30 + tasks.SIDE_TIE_NS * 1.1)], "second"),
    ([("second", 0.30 + tasks.SIDE_TIE_NS * 1.1), ("first", 0.30)], "second"),
])
def test_slowest_takes_the_first_within_its_tie(candidates, expected):
    assert tasks.slowest(candidates)[0] == expected


# Waits sized from the cell's own figures

def searched_result(values):
    result = characterise.CellResult(scan_flop(), TT)
    result.searched = {"data-D": values}
    return result


@pytest.mark.parametrize("order", [1, -1])
def test_delay_quick_settle_takes_the_slowest_setup_or_recovery_at_a_fast_edge(order):
    values = {(0, 0): {"setup-D-rise-D0-1": 0.25, "hold-D-rise-D0-0": 0.9},
              (0, 1): {"setup-D-rise-D0-1": 0.31, "recovery-RESET_B-rise-D1-1": 0.2},
              (1, 1): {"setup-D-rise-D0-1": 0.7}}
    result = searched_result(dict(list(values.items())[::order]))
    assert characterise.quick_settle(result) == pytest.approx(0.31 + characterise.QUICK_MARGIN_NS)


def test_delay_quick_settle_without_a_setup_fails():
    with pytest.raises(characterise.CharacteriseError, match="no setup or recovery"):
        characterise.quick_settle(searched_result({(0, 0): {"hold-D-rise-D0-0": 0.1}}))


def probe_result(corner, delays):
    flop = scan_flop()
    result = characterise.CellResult(flop, corner)
    result.probes["clear_probe"] = clear_probe(flop, delays)
    return result


def test_seed_ratio_by_hand():
    slow = Corner("ss", "ss", 125.0, 1.08)
    typical = probe_result(TT, [(0.30, 0.40)] * 16)
    other = probe_result(slow, [(0.45, 0.64)] * 16)
    typical.searched["data-D"] = {(0, 0): {"setup": 0.25}}
    task = characterise.ConstraintTask(typical.cell, slow, constraints_group(typical.cell))
    seed = characterise.seed_of(task, typical, other)
    print(f"ratio {seed.ratios[(0, 0)]:.4f}")
    assert seed.ratios[(0, 0)] == pytest.approx((0.45 / 0.30 + 0.64 / 0.40) / 2)
    assert characterise.clear_delay(typical) == pytest.approx(0.35)
    assert characterise.clear_delay(characterise.CellResult(typical.cell, TT)) is None


def test_seed_from_probes_of_other_events_fails():
    slow = Corner("ss", "ss", 125.0, 1.08)
    typical = probe_result(TT, [(0.30, 0.40)] * 16)
    other = probe_result(slow, [(0.45, 0.64)] * 16)
    del other.probes["clear_probe"][0][1]["Q_N"]
    typical.searched["data-D"] = {(0, 0): {"setup": 0.25}}
    task = characterise.ConstraintTask(typical.cell, slow, constraints_group(typical.cell))
    with pytest.raises(characterise.CharacteriseError, match="different events"):
        characterise.seed_of(task, typical, other)


def constraints_group(cell):
    from thresh.characterize import constraints
    return next(group for group in constraints.groups(cell) if group.name == "data-D")


# Pool and progress

def test_pool_runs_each_task_after_what_it_needs():
    order = []
    first, second, third = ["first"], ["second"], ["third"]
    results = runner.run_all([third, second, first], lambda task: order.append(task[0]) or task[0], 2,
                             needs=lambda task: {"third": [second], "second": [first]}.get(task[0], []),
                             finished=lambda task, result: order.append(f"{result} done"))
    print(order)
    assert results == ["third", "second", "first"]
    assert order.index("first done") < order.index("second") < order.index("second done") < order.index("third")


def test_pool_refuses_a_circle_and_a_stranger():
    first, second = ["first"], ["second"]
    with pytest.raises(ValueError, match="circle"):
        runner.run_all([first, second], lambda task: task, 1, needs=lambda task: [second] if task is first else [first])
    with pytest.raises(ValueError, match="not in the list"):
        runner.run_all([first], lambda task: task, 1, needs=lambda task: [second])


def test_progress_counts_tasks_runs_and_seconds():
    lines = []
    progress = runner.Progress(lines.append, {("tc_schinv_1", "tt"): 2})
    progress.finish(("tc_schinv_1", "tt"), runner.Usage(3, 1.25, 10.0))
    progress.finish(("tc_schinv_1", "tt"), runner.Usage(1, 0.5, 2.0))
    print("\n".join(lines))
    assert lines[-1] == "characterize: progress tc_schinv_1 at tt: 2 of 2 tasks, 4 runs, 1.8 CPU s so far"


def test_mean_leakage_in_watts_and_its_absence():
    result = characterise.CellResult(scan_flop(), TT)
    result.leakage = {"!CLK": 500.0, "CLK": 700.0}
    assert characterise.mean_leakage(result) == pytest.approx(600e-12)
    with pytest.raises(characterise.CharacteriseError, match="no leakage"):
        characterise.mean_leakage(characterise.CellResult(scan_flop(), TT))
