# Characterisation cost report

import io

import docutils.core
import docutils.utils
import pytest

from thresh.characterize import benchmark

LOG = """characterize: 16 constraint searches and 18 probe, capacitance and leakage runs on 2 workers
characterize: progress tc_schinv_1 at tt: 1 of 3 tasks, 40 runs, 10.2 CPU s so far
characterize: wrote build/lib/tc_sg13g2_typ_1p20V_25C.lib
characterize: tc_schinv_1 at tt: 51 runs, 12.0 CPU s, 300.0 ns simulated
characterize: tc_schinv_1 at tt, delay: 40 runs, 10.2 CPU s, 240.0 ns simulated
characterize: tc_schinv_1 at tt, capacitance: 8 runs, 1.1 CPU s, 40.0 ns simulated
characterize: tc_schinv_1 at tt, leakage: 3 runs, 0.7 CPU s, 20.0 ns simulated
characterize: tc_schdfrbp_1 at tt: 112 runs, 96.4 CPU s, 1834.2 ns simulated
characterize: tc_schdfrbp_1 at tt, delay: 49 runs, 40.3 CPU s, 700.1 ns simulated
characterize: tc_schdfrbp_1 at tt, constraint-data-D: 30 runs, 30.0 CPU s, 600.0 ns simulated
characterize: tc_schdfrbp_1 at tt, constraint-clear: 12 runs, 10.0 CPU s, 200.0 ns simulated
characterize: tc_schdfrbp_1 at tt, constraint-pulse: 6 runs, 5.1 CPU s, 100.0 ns simulated
characterize: tc_schdfrbp_1 at tt, clear-probe: 4 runs, 3.0 CPU s, 90.0 ns simulated
characterize: tc_schdfrbp_1 at tt, capacitance: 8 runs, 4.0 CPU s, 84.1 ns simulated
characterize: tc_schdfrbp_1 at tt, leakage: 3 runs, 4.0 CPU s, 60.0 ns simulated
characterize:   clock loads 1 with D
characterize: tc_schinv_1 at ss: 51 runs, 13.0 CPU s, 310.0 ns simulated
characterize: tc_schinv_1 at ss, delay: 40 runs, 11.0 CPU s, 250.0 ns simulated
characterize: tc_schinv_1 at ss, capacitance: 8 runs, 1.2 CPU s, 40.0 ns simulated
characterize: tc_schinv_1 at ss, leakage: 3 runs, 0.8 CPU s, 20.0 ns simulated
characterize: 214 runs, 121.4 CPU s, 2444.2 ns simulated, 95 s wall time on 2 workers
"""

TOTAL = "characterize: 214 runs, 121.4 CPU s, 2444.2 ns simulated, 95 s wall time on 2 workers\n"


def log_of(figures):
    """A log that adds up, with one delay line for each cell and corner, from their runs and CPU s."""
    lines = []
    for (name, corner), (runs, cpu) in figures.items():
        lines.append(f"characterize: {name} at {corner}: {runs} runs, {cpu:.1f} CPU s, 100.0 ns simulated")
        lines.append(f"characterize: {name} at {corner}, delay: {runs} runs, {cpu:.1f} CPU s, 100.0 ns simulated")
    runs = sum(runs for runs, _ in figures.values())
    cpu = sum(cpu for _, cpu in figures.values())
    lines.append(f"characterize: {runs} runs, {cpu:.1f} CPU s, {100.0 * len(figures):.1f} ns simulated, "
                 f"600 s wall time on 2 workers")
    return "\n".join(lines) + "\n"


def measured(inverter, flip_flop, scan):
    """Figures of the three measured cells at tt and ss, each a pair of CPU s."""
    figures = {}
    for name, pair in (("tc_schinv_1", inverter), ("tc_schdfrbp_1", flip_flop), ("tc_schsdfrbp_1", scan)):
        for corner, cpu in zip(("tt", "ss"), pair):
            figures[(name, corner)] = (10, cpu)
    return figures


def without(text, part):
    return "".join(line for line in text.splitlines(keepends=True) if part not in line)


def test_caps_of_the_plan():
    costs = benchmark.read(LOG)
    eight = benchmark.project(costs, "first release", benchmark.FIRST_RELEASE).caps()
    ten = benchmark.project(costs, "design", benchmark.DESIGN).caps()
    print(f"caps at 2 corners: {len(benchmark.FIRST_RELEASE)} cells {eight:.0f} CPU s, "
          f"{len(benchmark.DESIGN)} cells {ten:.0f} CPU s, stage {benchmark.STAGE_CPU_SECONDS} CPU s")
    assert (len(benchmark.FIRST_RELEASE), len(benchmark.DESIGN)) == (8, 10)
    assert eight == 2 * (3 * 15 + 2 * 100 + 3 * 200) == 1690
    assert ten == 2 * (3 * 15 + 3 * 100 + 4 * 200) == 2290
    assert benchmark.STAGE_CPU_SECONDS == 1800


def test_costs_by_cell_kind_and_corner():
    costs = benchmark.read(LOG)
    print(benchmark.cell_table(costs), benchmark.kind_table(costs), sep="\n\n")
    corners = costs.corners()
    assert corners["tt"].runs == 163 and corners["tt"].cpu_seconds == pytest.approx(108.4)
    assert corners["ss"].simulated_ns == pytest.approx(310.0)
    assert list(costs.kinds[("tc_schinv_1", "tt")]) == ["delay", "capacitance", "leakage"]
    assert costs.kinds[("tc_schdfrbp_1", "tt")]["constraint-data-D"] == benchmark.Cost(30, 30.0, 600.0)
    assert (costs.progress, costs.wall_seconds, costs.workers) == (1, 95, 2)


def test_kind_rate_in_ms_per_simulated_ns():
    table = benchmark.kind_table(benchmark.read(LOG))
    row = next(line for line in table.splitlines() if "constraint-pulse" in line)
    print(row)
    assert row.split()[-1] == "51.0"


@pytest.mark.parametrize("name", ["tc_schbuf_1", "tc_schdfsbp_1", "tc_schedfrbp_1"])
def test_cell_at_its_cap_is_inside_and_past_it_over(name):
    cap = benchmark.PLAN[name].cap
    lines = []
    for cpu in (cap, cap + 0.1):
        costs = benchmark.read(log_of({(name, "tt"): (10, cpu)}))
        lines.append(next(line for line in benchmark.verdicts(costs) if line.startswith(name)))
        row = benchmark.cell_table(costs).splitlines()[3]
        print(lines[-1], row, sep="\n")
        assert row.split()[-1] == ("inside" if cpu == cap else "over")
    assert f"{cap:.1f} CPU s, inside its cap of {cap:.0f} CPU s" in lines[0]
    assert f"{cap + 0.1:.1f} CPU s, over its cap" in lines[1]


def test_transients_at_the_budget_inside_and_past():
    lines = []
    for runs in (benchmark.BUDGET_RUNS, benchmark.BUDGET_RUNS + 1):
        figures = {("tc_schinv_1", "tt"): (runs - 100, 10.0), ("tc_schdfrbp_1", "tt"): (100, 80.0)}
        lines.append(benchmark.verdicts(benchmark.read(log_of(figures)))[0])
    print("\n".join(lines))
    assert lines[0] == f"tt: {benchmark.BUDGET_RUNS} transients, inside the budget of {benchmark.BUDGET_RUNS}"
    assert lines[1].startswith(f"tt: {benchmark.BUDGET_RUNS + 1} transients, over")


def test_projection_by_hand():
    costs = benchmark.read(log_of(measured((12.0, 13.0), (90.0, 95.0), (180.0, 190.0))))
    eight, ten = benchmark.projections(costs)
    lines = benchmark.projection_lines([eight, ten])
    print(benchmark.projection_table([eight, ten]), *lines, sep="\n")
    assert eight.cpu_seconds(benchmark.ONE_INPUT) == pytest.approx(3 * 12.0 + 3 * 13.0) == 75.0
    assert eight.cpu_seconds(benchmark.FLIP_FLOP, "ss") == pytest.approx(2 * 95.0)
    assert eight.cpu_seconds() == pytest.approx(75.0 + 2 * 185.0 + 3 * 370.0) == 1555.0
    assert ten.cpu_seconds() == pytest.approx(75.0 + 3 * 185.0 + 4 * 370.0) == 2110.0
    assert lines == [
        "first release, 8 cells: 1555.0 CPU s at tt and ss, 13.0 min on 2 cores, inside the caps' 1690 CPU s",
        "first release, 8 cells: inside the stage's 1800 CPU s, 15 min on 2 cores",
        "design, 10 cells: 2110.0 CPU s at tt and ss, 17.6 min on 2 cores, inside the caps' 2290 CPU s",
    ]


def test_projection_at_the_stage_budget():
    lines = []
    for ss in (127.5, 127.6):
        costs = benchmark.read(log_of(measured((15.0, 15.0), (127.5, ss), (200.0, 200.0))))
        eight = benchmark.projections(costs)[0]
        lines += benchmark.projection_lines([eight])
        print(f"flip-flop at {ss} CPU s gives the first release {eight.cpu_seconds():.1f} CPU s")
    print("\n".join(lines))
    assert lines[0].startswith("first release, 8 cells: 1800.0 CPU s")
    assert lines[0].endswith("over the caps' 1690 CPU s")
    assert lines[1].startswith("first release, 8 cells: inside the stage's 1800 CPU s")
    assert lines[2].startswith("first release, 8 cells: 1800.2 CPU s")
    assert lines[3].startswith("first release, 8 cells: over the stage's 1800 CPU s")


def test_projection_at_one_corner_is_not_set_against_the_stage():
    figures = {key: value for key, value in measured((12.0, 13.0), (90.0, 95.0), (180.0, 190.0)).items()
               if key[1] == "tt"}
    lines = benchmark.projection_lines(benchmark.projections(benchmark.read(log_of(figures))))
    print("\n".join(lines))
    assert lines[0].endswith("756.0 CPU s at tt, 6.3 min on 2 cores, inside the caps' 845 CPU s")
    assert "not comparable with the stage's 1800 CPU s, which count 2 corners" in lines[1]


def test_projection_without_a_class():
    costs = benchmark.read(log_of({("tc_schinv_1", "tt"): (10, 12.0), ("tc_schinv_1", "ss"): (10, 13.0)}))
    found = benchmark.projections(costs)
    table = benchmark.projection_table(found)
    lines = benchmark.projection_lines(found)
    print(table, *lines, sep="\n")
    assert found[0].cpu_seconds(benchmark.ONE_INPUT) == pytest.approx(75.0)
    assert found[0].cpu_seconds() is None and found[1].cpu_seconds() is None
    assert "first release, 8 cells: not projected, because the flip-flop class has no measurement of " \
           "tc_schdfrbp_1 at tt and ss" in lines
    assert "design, 10 cells: not projected, because the second-pin flip-flop class has no measurement of " \
           "tc_schsdfrbp_1 at tt and ss" in lines
    assert not any("CPU s at" in line for line in lines)
    assert [line.split()[-1] for line in table.splitlines() if "all classes" in line] == ["none", "none"]


@pytest.mark.parametrize("buffer_first", [True, False], ids=["buffer first", "buffer last"])
@pytest.mark.parametrize("buffer", [(14.0, 15.0), (10.0, 11.0)], ids=["buffer dearer", "buffer cheaper"])
def test_projection_takes_the_measured_cell_of_the_class(buffer_first, buffer):
    inverter = {("tc_schinv_1", "tt"): (10, 12.0), ("tc_schinv_1", "ss"): (10, 13.0)}
    extra = {("tc_schbuf_1", "tt"): (10, buffer[0]), ("tc_schbuf_1", "ss"): (10, buffer[1])}
    figures = {**extra, **inverter} if buffer_first else {**inverter, **extra}
    eight = benchmark.projections(benchmark.read(log_of(figures)))[0]
    print(f"buffer at {buffer}, one-input class of the first release {eight.cpu_seconds(benchmark.ONE_INPUT):.1f}")
    assert eight.cpu_seconds(benchmark.ONE_INPUT, "tt") == pytest.approx(3 * 12.0)
    assert eight.cpu_seconds(benchmark.ONE_INPUT) == pytest.approx(75.0)


def test_rounding_within_the_printed_tenths_is_accepted():
    costs = benchmark.read(LOG.replace("delay: 40 runs, 10.2 CPU s", "delay: 40 runs, 10.3 CPU s", 1))
    print(f"tc_schinv_1 at tt read with kinds {costs.kinds[('tc_schinv_1', 'tt')]}")
    assert costs.cells[("tc_schinv_1", "tt")].cpu_seconds == 12.0


@pytest.mark.parametrize("garble, message", [
    (lambda log: log.replace("12.0 CPU s, 300.0", "12 CPU s, 300.0"), "line 4: cannot read the cost line"),
    (lambda log: log.replace("CPU s so far", "CPU s in all"), "line 2: cannot read the cost line"),
    (lambda log: log.replace(TOTAL, TOTAL.replace(" on 2 workers", ""), 1), "line 21: cannot read"),
    (lambda log: without(log, "tc_schinv_1 at ss:"), "tc_schinv_1 at ss has kind lines but no cell line"),
    (lambda log: without(log, "tc_schinv_1 at ss,"), "line 17: tc_schinv_1 at ss has no kind lines"),
    (lambda log: log.replace("tt, delay: 40 runs", "tt, delay: 41 runs"), "kinds add up to 52"),
    (lambda log: log.replace("tt, delay: 40 runs, 10.2", "tt, delay: 40 runs, 10.5"), "kinds add up to 12.3"),
    (lambda log: log.replace("240.0 ns", "250.0 ns", 1), "but its kinds add up to 310.0"),
    (lambda log: log.replace("214 runs", "215 runs"), "line 21: the run has 215 runs, but its cells add up to 214"),
    (lambda log: log.replace("121.4 CPU s", "131.4 CPU s"), "cells add up to 121.4"),
    (lambda log: log.replace("2444.2 ns", "2454.2 ns"), "cells add up to 2444.2"),
    (lambda log: log.replace("tc_schinv_1 at ss:", "tc_schinv_1 at tt:"), "line 17: tc_schinv_1 at tt is reported"),
    (lambda log: log.replace("tt, capacitance: 8 runs, 1.1", "tt, leakage: 8 runs, 1.1"), "leakage is reported twice"),
    (lambda log: log.replace("tc_schinv_1", "tc_schnand2_1"), "line 4: tc_schnand2_1 is not in the plan"),
    (lambda log: log.replace("tt, capacitance: 8 runs, 1.1", "tt, pins: 8 runs, 1.1"), "pins is not a kind of run"),
    (lambda log: without(log, "wall time"), "0 lines give the run's totals"),
    (lambda log: log + TOTAL, "2 lines give the run's totals"),
], ids=["cost line", "progress line", "total line", "kind without cell", "cell without kinds", "kind runs",
        "kind CPU s", "kind ns", "total runs", "total CPU s", "total ns", "cell twice", "kind twice",
        "unknown cell", "unknown kind", "no total", "two totals"])
def test_garbled_log_fails(garble, message):
    with pytest.raises(benchmark.BenchmarkError, match=message) as error:
        benchmark.read(garble(LOG))
    print(error.value)


def test_log_without_cells_fails():
    with pytest.raises(benchmark.BenchmarkError, match="no line gives a cell") as error:
        benchmark.read("characterize: 0 runs, 0.0 CPU s, 0.0 ns simulated, 1 s wall time on 2 workers\n")
    print(error.value)


def test_command_names_a_missing_log(tmp_path, capsys):
    assert benchmark.main([str(tmp_path / "none.log")]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "none.log does not exist" in message


@pytest.mark.parametrize("text", ["", "\n  \n"], ids=["empty", "blank"])
def test_command_refuses_an_empty_log(tmp_path, capsys, text):
    log = tmp_path / "characterize.log"
    log.write_text(text)
    assert benchmark.main([str(log)]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "characterize.log is empty" in message


def test_command_names_the_file_and_line_of_a_garbled_log(tmp_path, capsys):
    log = tmp_path / "characterize.log"
    log.write_text(LOG.replace("13.0 CPU s, 310.0", "13.0 CPU s,310.0"))
    assert benchmark.main([str(log), "--out", str(tmp_path / "benchmark.rst")]) == 1
    message = capsys.readouterr().err
    print(message)
    assert f"{log}, line 17: cannot read the cost line" in message
    assert not (tmp_path / "benchmark.rst").exists()


def test_command_writes_its_report(tmp_path, capsys):
    log = tmp_path / "characterize.log"
    over = LOG.replace("96.4 CPU s, 1834.2", "100.1 CPU s, 1834.2").replace("4.0 CPU s, 84.1", "7.7 CPU s, 84.1")
    log.write_text(over.replace("121.4 CPU s", "125.1 CPU s"))
    assert benchmark.main([str(log), "--out", str(tmp_path / "benchmark.rst")]) == 0
    text = (tmp_path / "benchmark.rst").read_text()
    assert capsys.readouterr().out == text
    print(text)
    assert "tc_schdfrbp_1  tt      112         1834.2        100.1  100        over" in text
    assert "tc_schdfrbp_1 at tt: 100.1 CPU s, over its cap of 100 CPU s for the flip-flop class" in text
    assert "second-pin flip-flop class has no measurement of tc_schsdfrbp_1" in text
    assert "wall time: 1.6 min on 2 workers" in text
    assert text.splitlines()[-1] == "214 transients, 125.1 CPU s and 2444.2 ns simulated in all, 95 s wall time"

    # Convert the report as docutils would, so that a misaligned table shows as a warning
    stream = io.StringIO()
    settings = {"report_level": docutils.utils.Reporter.WARNING_LEVEL, "halt_level": 5, "warning_stream": stream}
    docutils.core.publish_string(text, writer_name="html", settings_overrides=settings)
    print(f"docutils warnings: {stream.getvalue()!r}")
    assert stream.getvalue() == ""
