# Block flow start tests

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TYP = "tc_sg13g2_typ_1p20V_25C"
SLOW = "tc_sg13g2_slow_1p08V_125C"


def checkout(tmp_path, libraries):
    """Lay out a checkout with the flow script, a stale build and the given Liberty texts."""
    (tmp_path / "block").mkdir()
    shutil.copy(ROOT / "block" / "flow.sh", tmp_path / "block" / "flow.sh")
    (tmp_path / "build" / "block").mkdir(parents=True)
    (tmp_path / "build" / "block" / "stale").write_text("left from the last run\n")
    (tmp_path / "lib").mkdir()
    for name, text in libraries.items():
        (tmp_path / "lib" / f"{name}.lib").write_text(text)
    return tmp_path


def start(tree, flow_home):
    """Run the flow script with a flow folder that holds no flow, so nothing past the checks can run."""
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    if flow_home:
        environment["FLOW_HOME"] = str(tree / "noflow")
    result = subprocess.run(["bash", str(tree / "block" / "flow.sh")], env=environment,
                            capture_output=True, text=True, timeout=30)
    print(result.stdout + result.stderr)
    return result


def liberty(name):
    return f"library ({name}) {{\n  time_unit : \"1ns\";\n}}\n"


GOOD = {TYP: liberty(TYP), SLOW: liberty(SLOW)}


@pytest.mark.parametrize("libraries, message", [
    ({SLOW: liberty(SLOW)}, f"lib/{TYP}.lib is missing or empty"),
    ({TYP: liberty(TYP)}, f"lib/{SLOW}.lib is missing or empty"),
    ({}, f"lib/{TYP}.lib is missing or empty"),
    ({TYP: "", SLOW: liberty(SLOW)}, f"lib/{TYP}.lib is missing or empty"),
    ({TYP: liberty(TYP), SLOW: ""}, f"lib/{SLOW}.lib is missing or empty"),
    ({TYP: "garbled\n", SLOW: liberty(SLOW)}, f"lib/{TYP}.lib holds no group library ({TYP})"),
    ({TYP: liberty(TYP), SLOW: liberty(TYP)}, f"lib/{SLOW}.lib holds no group library ({SLOW})"),
], ids=["no_typ", "no_slow", "neither", "empty_typ", "empty_slow", "garbled_typ", "typ_as_slow"])
def test_flow_refuses_to_start_without_its_liberty(tmp_path, libraries, message):
    print(f"starting the flow with lib/ holding {sorted(libraries) or 'nothing'}")
    tree = checkout(tmp_path, libraries)
    result = start(tree, flow_home=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert "running OpenROAD-flow-scripts" not in result.stdout
    assert (tree / "build" / "block" / "stale").exists(), "the refused flow emptied build/block"


def test_flow_refuses_a_liberty_folder(tmp_path):
    print(f"starting the flow with a folder in place of lib/{SLOW}.lib")
    tree = checkout(tmp_path, {TYP: liberty(TYP)})
    (tree / "lib" / f"{SLOW}.lib").mkdir()
    result = start(tree, flow_home=True)
    assert result.returncode != 0
    assert f"lib/{SLOW}.lib is missing or empty" in result.stderr


def test_flow_passes_the_liberty_check_with_both_corners(tmp_path):
    print("starting the flow with both corners and no FLOW_HOME, which must stop it next")
    tree = checkout(tmp_path, GOOD)
    result = start(tree, flow_home=False)
    assert result.returncode != 0
    assert f"flow: found lib/{TYP}.lib" in result.stdout
    assert f"flow: found lib/{SLOW}.lib" in result.stdout
    assert "FLOW_HOME" in result.stderr
    assert "missing or empty" not in result.stderr
