# Characteriser runs on a switch inverter whose figures are known by hand

import math
import os
import shutil

import pytest

from thresh.characterize import __main__ as command
from thresh.characterize import characterise, deck, runner, tasks
from thresh.characterize.sequence import full_ramp
from thresh.spice import models_folder
from thresh.study.specification import Corner

from conftest import ROOT
from ngspice_helpers import fake_ngspice

CASES = ROOT / "tests" / "cases"
TT = Corner("tt", "tt", 25.0, 1.2)

# Values of the switch inverter in tests/cases
INNER_FARAD = 10e-15
INPUT_FARAD = 5e-15
LEAK_OHM = 1e9
SWITCH_OHM = 10e3
SWITCH_ON = 0.3

@pytest.fixture
def characteriser(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copy(CASES / "characterize_switch_inverter.spice", netlists / "tc_schinv_1.spice")
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must name the kit's root"
    return characterise.Characteriser(netlists, ROOT / "lef", models_folder(pdk_root), pdk_root,
                                      tmp_path / "work", workers=1)


def run(characteriser, kind, *point):
    task = tasks.Task(kind, characteriser.describe("tc_schinv_1"), TT, *point)
    print(f"running {task.name}")
    found, usage = characteriser.run(task)
    print(f"  {usage.runs} runs, {usage.cpu_seconds:.2f} CPU s: {found}")
    return found


# The hand values hold at the tight solver options. At the timing options the switch's abrupt
# turn-on reads the fall delay 2.1 % short, a listed miss, while the extracted cells stay
# within their allowance of the tight options in tests/test_solver.py.
@pytest.mark.parametrize("options", [
    deck.TIGHT_OPTIONS,
    pytest.param(deck.OPTIONS, marks=pytest.mark.xfail(strict=True, reason="listed miss: switch stand-in at the "
                                                                           "timing options, see signoff/pending")),
])
def test_rise_and_fall_by_hand(characteriser, options):
    characteriser.options = options
    slew, load = tasks.SLEWS[1], tasks.LOADS[1]
    found = {event.label: (transitions["Y"], energy)
             for event, transitions, energy in run(characteriser, "delay", slew, load, (1, 1))}

    # The output switch closes when A has moved a quarter of the swing past its middle
    tau = SWITCH_OHM * load * 1e-12 * 1e9
    delay = full_ramp(slew) * (0.5 - SWITCH_ON / 1.2) + tau * math.log(2)
    rise, rise_energy = found["A fall"]
    fall, fall_energy = found["A rise"]
    print(f"hand: delay {delay:.4f} ns, slew {tau * math.log(4):.4f} ns, energy {INNER_FARAD * 1.44 * 1e12:.5f} pJ")
    assert rise.rising and not fall.rising
    assert rise.delay == pytest.approx(delay, rel=0.02)
    assert fall.delay == pytest.approx(delay, rel=0.02)
    assert rise.slew == pytest.approx(tau * math.log(4), rel=0.02)

    # Only the output rise charges the inner node from VDD
    assert rise_energy == pytest.approx(INNER_FARAD * 1.2 ** 2 * 1e12, rel=0.02)
    assert abs(fall_energy) < 0.02 * INNER_FARAD * 1.2 ** 2 * 1e12


def test_capacitance_by_hand(characteriser):
    found = run(characteriser, "capacitance")
    assert found[("A", "rise")] == pytest.approx(INPUT_FARAD * 1e12, rel=0.01)
    assert found[("A", "fall")] == pytest.approx(INPUT_FARAD * 1e12, rel=0.01)


def test_leakage_by_hand(characteriser):
    found = run(characteriser, "leakage")
    assert set(found) == {"!A", "A"}
    for value in found.values():
        assert value == pytest.approx(1.2 ** 2 / LEAK_OHM * 1e12, rel=0.01)


def test_ngspice_error_stops_the_run(characteriser, tmp_path):
    netlist = characteriser.netlist("tc_schinv_1")
    netlist.write_text(netlist.read_text().replace("S1 VDD Y VDD A pullup", "S1 VDD Y VDD A nokit_switch"))
    with pytest.raises(characterise.CharacteriseError, match="ngspice failed") as error:
        run(characteriser, "capacitance")
    print(error.value)


def test_failing_ngspice_is_named(characteriser, tmp_path):
    script, _ = fake_ngspice(tmp_path, ["Error: no such vector\n"], exit_code=1)
    characteriser.ngspice = script
    with pytest.raises(characterise.CharacteriseError, match="exit 1"):
        run(characteriser, "capacitance")


def test_missing_ngspice_is_named(characteriser, tmp_path):
    characteriser.ngspice = str(tmp_path / "no_ngspice")
    with pytest.raises(characterise.CharacteriseError, match="cannot start"):
        run(characteriser, "capacitance")


def test_command_names_a_missing_netlist(tmp_path, capsys):
    status = command.main(["--netlists", str(tmp_path), "--cells", "tc_schinv_1", "--out", str(tmp_path / "lib"),
                           "--work", str(tmp_path / "work")])
    assert status == 1
    assert "does not exist; run make extract" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_command_refuses_an_unknown_corner(tmp_path, capsys):
    status = command.main(["--corners", "ff", "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")])
    assert status == 1
    assert "no Liberty corner named ff" in capsys.readouterr().err


def test_workers_follow_the_affinity():
    assert runner.workers() == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("level, fails", [(1.2, False), (0.0, True)])
def test_operating_point_in_the_other_state_fails(characteriser, tmp_path, level, fails):
    log = f"v.x0.vvdd#branch = -1e-10\nv.x0.va#branch = 0\nv(x0.y) = {level}\n"
    characteriser.ngspice, _ = fake_ngspice(tmp_path, [log])
    task = tasks.Task("leakage", characteriser.describe("tc_schinv_1"), TT)
    states = [("!A", {"A": 0}, {"y": 1.2}, {"Y": 1})]
    usage = runner.Usage()
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="holds Y at 0 V, not at its level 1") as error:
            characteriser.operating_batch(task, states, tmp_path / "op", usage)
        print(error.value)
    else:
        found = characteriser.operating_batch(task, states, tmp_path / "op", usage)
        print(found)
        assert found["!A"] == pytest.approx(120.0)
