# Bench runner tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

from ngspice_helpers import CHATTER, ERROR_LINES, fake_kit, fake_ngspice
from thresh import bench_runner
from thresh.bench_runner import BenchError

ROOT = Path(__file__).resolve().parents[1]

DECK = """* test bench
.param slope = 100
vin a 0 pwl(0 0 1 1)
.tran 1u 1 0 {retry_scale*0.002/slope}
.meas tran vth_pct find v(a) at=0.5
.meas tran vtl_pct find v(a) at=0.4
.end
"""

GOOD_LOG = "vth_pct             =  6.08190e+01\nvtl_pct             =  3.97131e+01\n"
STOPPED_LOG = 'doAnalyses: TRAN:  Timestep too small; time = 0.0102, timestep = 2.5e-17: trouble with node "xinv.n2"\n'


@pytest.fixture
def setup(tmp_path):
    """A run folder, header, netlist, kit models and deck, as signoff would hand them over."""
    run = tmp_path / "run"
    run.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tc_schinv_1 Y A VDD VSS\n.ends\n")
    fake_kit(tmp_path / "pdk")
    deck = tmp_path / "bench.sp"
    deck.write_text(DECK)
    environment = {
        "PATH": os.environ["PATH"],
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(run),
        "PDK_ROOT": str(tmp_path / "pdk"),
    }
    return tmp_path, deck, environment


def test_first_attempt_gives_figures(setup):
    print("running a bench whose first attempt succeeds")
    folder, deck, environment = setup
    ngspice, calls = fake_ngspice(folder, [GOOD_LOG])
    attempt, values = bench_runner.run(deck, environment, ngspice)
    print(attempt, values)
    assert attempt == 1
    assert values == [("vth_pct", pytest.approx(60.819)), ("vtl_pct", pytest.approx(39.7131))]
    written = (Path(environment["SIGNOFF_DIR"]) / "bench_1.sp").read_text()
    assert written.startswith("* test bench\n.include ")
    assert ".param retry_scale = 1.0" in written
    assert environment["SIGNOFF_NETLIST"] in written
    assert written.rstrip().endswith(".end")
    assert written.count(".end\n") == 1


def test_stopped_transient_is_rerun_at_a_smaller_step(setup):
    print("running a bench whose first two attempts stop")
    folder, deck, environment = setup
    ngspice, calls = fake_ngspice(folder, [STOPPED_LOG, STOPPED_LOG, GOOD_LOG])
    attempt, values = bench_runner.run(deck, environment, ngspice)
    print(attempt, values)
    assert attempt == 3
    assert calls.read_text().strip() == "3"
    third = (Path(environment["SIGNOFF_DIR"]) / "bench_3.sp").read_text()
    assert f".param retry_scale = {bench_runner.STEP_SCALES[2]}" in third
    assert all(scale <= 1.0 for scale in bench_runner.STEP_SCALES)


def test_every_attempt_stopped_fails(setup):
    print("running a bench whose every attempt stops")
    folder, deck, environment = setup
    ngspice, calls = fake_ngspice(folder, [STOPPED_LOG] * len(bench_runner.STEP_SCALES))
    with pytest.raises(BenchError, match="every one of"):
        bench_runner.run(deck, environment, ngspice)
    assert calls.read_text().strip() == str(len(bench_runner.STEP_SCALES))


def test_other_error_is_not_retried(setup):
    print("running a bench that fails with another error")
    folder, deck, environment = setup
    ngspice, calls = fake_ngspice(folder, ["Error: unknown subckt: tc_nokit_1\n", GOOD_LOG])
    with pytest.raises(BenchError, match="ngspice failed"):
        bench_runner.run(deck, environment, ngspice)
    assert calls.read_text().strip() == "1"


def test_nonzero_exit_fails(setup):
    print("running a bench whose ngspice exits with 1")
    folder, deck, environment = setup
    ngspice, calls = fake_ngspice(folder, [GOOD_LOG], exit_code=1)
    with pytest.raises(BenchError, match="exit 1"):
        bench_runner.run(deck, environment, ngspice)


@pytest.mark.parametrize("lines, detail", [
    (ERROR_LINES + CHATTER, ERROR_LINES),
    (CHATTER, CHATTER[-10:]),
], ids=["error-lines", "tail"])
def test_failure_quotes_the_log(setup, lines, detail):
    print("running a bench that fails, to read which log lines the error quotes")
    folder, deck, environment = setup
    ngspice, calls = fake_ngspice(folder, ["\n".join(lines) + "\n"], exit_code=1)
    with pytest.raises(BenchError) as caught:
        bench_runner.run(deck, environment, ngspice)
    print(caught.value)
    written = Path(environment["SIGNOFF_DIR"]) / "bench_1.sp"
    assert str(caught.value) == f"ngspice failed (exit 1) on {written}:\n" + "\n".join(detail)


@pytest.mark.parametrize("log, message", [
    ("vth_pct             =  6.08190e+01\n", "no value for vtl_pct"),
    ("vth_pct = 6.0x1\nvtl_pct = 39.7\n", "garbled"),
    ("vth_pct = nan\nvtl_pct = 39.7\n", "nan or inf"),
])
def test_bad_figures_fail(setup, log, message):
    print(f"running a bench whose output gives: {message}")
    folder, deck, environment = setup
    ngspice, calls = fake_ngspice(folder, [log])
    with pytest.raises(BenchError, match=message):
        bench_runner.run(deck, environment, ngspice)


TWO_CELLS = DECK.replace(".end\n", ".meas tran vth_pct find v(a) at=0.6\n.end\n")


def test_one_name_for_two_cells_gives_both_values(setup):
    print("running a bench that prints vth_pct once for each of two cells")
    folder, deck, environment = setup
    deck.write_text(TWO_CELLS)
    log = GOOD_LOG + "vth_pct             =  6.21000e+01\n"
    ngspice, calls = fake_ngspice(folder, [log])
    attempt, values = bench_runner.run(deck, environment, ngspice)
    print(values)
    assert [name for name, _ in values] == ["vth_pct", "vtl_pct", "vth_pct"]
    assert values[2][1] == pytest.approx(62.1)


@pytest.mark.parametrize("log, message", [
    (GOOD_LOG, r"vth_pct \(1 of 2\)"),
    (GOOD_LOG + "vth_pct = 62.1\nvth_pct = 63.0\n", r"vth_pct \(3 of 2\)"),
], ids=["one-short", "one-over"])
def test_uneven_count_for_two_cells_fails(setup, log, message):
    print(f"running a two-cell bench whose output gives {message}")
    folder, deck, environment = setup
    deck.write_text(TWO_CELLS)
    ngspice, calls = fake_ngspice(folder, [log])
    with pytest.raises(BenchError, match=message):
        bench_runner.run(deck, environment, ngspice)


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_signoff_variable_fails(setup, name):
    print(f"running a bench without {name}")
    folder, deck, environment = setup
    del environment[name]
    with pytest.raises(BenchError, match=name):
        bench_runner.run(deck, environment, "true")


def test_missing_netlist_file_fails(setup):
    print("running a bench whose netlist is gone")
    folder, deck, environment = setup
    Path(environment["SIGNOFF_NETLIST"]).unlink()
    with pytest.raises(BenchError, match="missing file"):
        bench_runner.run(deck, environment, "true")


def test_missing_kit_model_fails(setup):
    print("running a bench with a kit model missing")
    folder, deck, environment = setup
    environment["PDK_ROOT"] = str(folder / "nokit")
    with pytest.raises(BenchError, match="kit model"):
        bench_runner.run(deck, environment, "true")


@pytest.mark.parametrize("text, message", [
    (DECK.replace("* test bench\n", ""), "title"),
    (DECK.replace("retry_scale*", ""), "retry_scale"),
    ("* empty bench\n.tran 1u 1 0 {retry_scale*1u}\n.end\n", "no .meas"),
])
def test_bad_deck_fails(setup, text, message):
    print(f"reading a deck that lacks its {message}")
    folder, deck, environment = setup
    deck.write_text(text)
    with pytest.raises(BenchError, match=message):
        bench_runner.run(deck, environment, "true")


def test_missing_deck_fails(setup):
    print("reading a deck that does not exist")
    folder, deck, environment = setup
    with pytest.raises(BenchError, match="does not exist"):
        bench_runner.run(folder / "nothing.sp", environment, "true")


def test_command_line_error_is_one_line(setup):
    print("running the command line without signoff's variables")
    folder, deck, environment = setup
    del environment["SIGNOFF_DIR"]
    result = subprocess.run(
        [sys.executable, "-m", "thresh.bench_runner", str(deck)],
        capture_output=True, text=True, cwd=ROOT, env=dict(environment, PYTHONPATH=str(ROOT)),
    )
    print(result.stderr)
    assert result.returncode == 1
    assert result.stderr.startswith("bench: error: SIGNOFF_DIR")
    assert "Traceback" not in result.stderr


@pytest.mark.parametrize("values, expected", [
    ([("vth_pct", 61.0), ("vth_pct", 62.0), ("hyst_pct", 20.0), ("hyst_pct", 19.0)],
     [("vth_pct", 62.0), ("hyst_pct", 19.0)]),
    ([("vth_pct", 62.0), ("vth_pct", 61.0), ("hyst_pct", 19.0), ("hyst_pct", 20.0)],
     [("vth_pct", 62.0), ("hyst_pct", 19.0)]),
], ids=["worst-last", "worst-first"])
def test_sample_keeps_the_worst_cell(values, expected):
    print("picking the worst cell's figures of a mismatch sample")
    assert bench_runner.worst_per_name(values, {"vth_pct": "max", "hyst_pct": "min"}) == expected


def test_sample_without_a_direction_fails():
    print("picking a figure printed twice that has no direction")
    with pytest.raises(BenchError, match="no direction"):
        bench_runner.worst_per_name([("vtl_pct", 40.0), ("vtl_pct", 39.0)], {"vth_pct": "max"})


@pytest.mark.parametrize("text", ["vth_pct", "vth_pct=most", "=max"])
def test_garbled_direction_is_refused(text):
    print(f"reading --worst {text!r}")
    with pytest.raises(Exception):
        bench_runner.directions_argument(text)


@pytest.mark.parametrize("seed, printed", [("", 2), ("7", 1)], ids=["corner-point", "sample"])
def test_command_line_prints_every_cell_except_in_a_sample(setup, seed, printed):
    print(f"running the command line with SIGNOFF_SEED={seed!r}")
    folder, deck, environment = setup
    deck.write_text(TWO_CELLS)
    ngspice, calls = fake_ngspice(folder, [GOOD_LOG + "vth_pct             =  6.21000e+01\n"])
    environment = dict(environment, SIGNOFF_SEED=seed, PATH=f"{Path(ngspice).parent}:{environment['PATH']}")
    Path(ngspice).rename(Path(ngspice).parent / "ngspice")
    result = subprocess.run(
        [sys.executable, "-m", "thresh.bench_runner", str(deck), "--worst", "vth_pct=max"],
        capture_output=True, text=True, cwd=ROOT, env=dict(environment, PYTHONPATH=str(ROOT)),
    )
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.count("vth_pct = ") == printed
    if printed == 1:
        assert "vth_pct = 62.1" in result.stdout
