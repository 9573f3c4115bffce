# capture16 testbench tests

import operator
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
RTL = ROOT / "block" / "rtl" / "capture16.v"
TESTBENCH = ROOT / "block" / "tb" / "capture16_tb.v"
CELLS = sorted((ROOT / "verilog").glob("*.v"))
SUMMARY = re.compile(
    r"^capture16_tb: edges driven (\d+), counted (\d+), "
    r"window cases (\d+) \(old (\d+), new (\d+)\), errors (\d+)$",
    re.MULTILINE,
)


def tool(name):
    """The path of a simulator tool, which must be on the path."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the path, so the capture16 testbench cannot run")
    return path


def run_testbench(folder, rtl=RTL, seed=None, scan_channels=None):
    """Compile the testbench against an RTL file, run it, and return its status, output and summary."""
    if not rtl.is_file():
        pytest.fail(f"capture16 RTL file {rtl} is missing")

    # Compile
    image = folder / "capture16_tb.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", "capture16_tb", "-o", str(image)]
    if scan_channels is not None:
        command.append(f"-Pcapture16_tb.SCAN_CHANNELS={scan_channels}")
    command += [str(TESTBENCH), str(rtl), *map(str, CELLS)]
    print(f"compiling the testbench against {rtl}")
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, f"iverilog failed:\n{compiled.stdout}{compiled.stderr}"

    # Run
    command = [tool("vvp"), "-n", str(image)]
    if seed is not None:
        command.append(f"+seed={seed}")
    print("running the simulation", *command[3:])
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    (folder / "capture16_tb.log").write_text(output)

    summary = SUMMARY.search(output)
    print(summary.group(0) if summary else "no summary line")
    return result.returncode, output, summary


def figures(summary):
    """The summary line's numbers by name."""
    names = ["driven", "counted", "window", "old", "new", "errors"]
    return dict(zip(names, map(int, summary.groups())))


def lines(output):
    return [line.strip() for line in output.splitlines()]


def assert_passed(returncode, output, summary, window_cases):
    assert summary, f"no summary line in:\n{output}"
    numbers = figures(summary)
    assert returncode == 0, output
    assert "PASS" in lines(output) and "FAIL" not in lines(output)
    assert numbers["errors"] == 0
    assert numbers["driven"] > 0 and numbers["counted"] == numbers["driven"]
    assert numbers["window"] == window_cases
    assert numbers["old"] == numbers["new"] == window_cases // 2


def test_block_passes(tmp_path):
    print("running the testbench with its default seed")
    assert_passed(*run_testbench(tmp_path), window_cases=4)


def test_block_passes_with_another_seed(tmp_path):
    print("running the testbench with seed 7")
    returncode, output, summary = run_testbench(tmp_path, seed=7)
    assert_passed(returncode, output, summary, window_cases=4)
    assert "capture16_tb: seed 7," in output


def test_block_without_scan_channels_passes_scan_in(tmp_path):
    print("running the testbench with no scan channel, so scan_out follows scan_in")
    returncode, output, summary = run_testbench(tmp_path, scan_channels=0)
    assert_passed(returncode, output, summary, window_cases=2)
    assert "scan chain of 0 flops" in output


def broken_copy(folder, patch):
    """A copy of the RTL with a deliberate bug from tests/faults applied."""
    copy = folder / "copy"
    (copy / "block" / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "block" / "rtl" / RTL.name)
    applied = subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch} does not apply: {applied.stderr}"
    return copy / "block" / "rtl" / RTL.name


@pytest.mark.parametrize(
    "patch, failure, counted",
    [
        ("capture16_unsampled_edges.patch", "rose", operator.gt),
        ("capture16_unsticky_event.patch", "fell without a clear", operator.eq),
        ("capture16_clear_wins.patch", "lost an edge to a clear", operator.lt),
    ],
)
def test_broken_block_fails(tmp_path, patch, failure, counted):
    print(f"running the testbench against the RTL with {patch}")
    returncode, output, summary = run_testbench(tmp_path, rtl=broken_copy(tmp_path, patch))
    assert returncode != 0
    assert "FAIL" in lines(output) and "PASS" not in lines(output)
    assert summary, f"no summary line in:\n{output}"
    numbers = figures(summary)
    assert numbers["errors"] > 0
    assert counted(numbers["counted"], numbers["driven"])
    assert failure in output


def test_missing_rtl_fails_clearly(tmp_path):
    print("running the testbench against an RTL file that does not exist")
    missing = tmp_path / "capture16.v"
    with pytest.raises(pytest.fail.Exception, match="capture16 RTL file .* is missing"):
        run_testbench(tmp_path, rtl=missing)


def test_make_block_sim_names_a_missing_rtl(tmp_path):
    print("running make block-sim with BLOCK_RTL pointing at a missing file")
    missing = tmp_path / "capture16.v"
    result = subprocess.run(
        ["make", "--no-print-directory", "-C", str(ROOT), "block-sim", f"BLOCK_RTL={missing}"],
        capture_output=True,
        text=True,
    )
    print(result.stderr.strip())
    assert result.returncode != 0
    assert str(missing) in result.stderr
