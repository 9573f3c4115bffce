# Bench against the single-cell sweep

import re
import subprocess
from pathlib import Path

import pytest

from thresh.study import single_sweep
from thresh.study.single_sweep import Thresholds

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = {
    "schematic": ROOT / "cells" / "tc_schinv_1" / "tc_schinv_1.spice",
    "extracted": ROOT / "build" / "extracted" / "tc_schinv_1.spice",
}


def bench_thresholds(output, corner, vdd, temp):
    """Read tc_schinv_1's figures from the line that signoff sim prints for one point."""
    pattern = re.compile(r"^hysteresis (\S+) temp=(\S+) vdd=(\S+): (.*)$")
    for line in output.splitlines():
        match = pattern.match(line.strip())
        if not match or match[1] != corner or float(match[2]) != temp or float(match[3]) != vdd:
            continue
        figures = dict(item.partition("=")[::2] for item in match[4].split(", "))

        # Take the inverter's own voltages, because vth_pct and vtl_pct give every cell's range
        vth = 100 * float(figures["vth_v_inv"]) / vdd
        vtl = 100 * float(figures["vtl_v_inv"]) / vdd
        for name, value in (("vth_pct", vth), ("vtl_pct", vtl)):
            low, _, high = figures[name].partition("..")
            assert float(low) - 0.01 < value < float(high or low) + 0.01, line
        return Thresholds(vth_pct=vth, vtl_pct=vtl)
    raise AssertionError(f"no hysteresis line at {corner}, {vdd} V, {temp} C in:\n{output}")


# The ss point is where a fast ramp misread the thresholds most.
# The extracted netlist is the one that make extract writes with signoff extract.
@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
@pytest.mark.parametrize("corner, vdd, temp", [("tt", 1.2, 25), ("ss", 1.08, -40), ("sf", 1.08, -40)])
def test_bench_agrees_with_single_cell_sweep(tmp_path, netlist, corner, vdd, temp):
    command = [
        "signoff", "sim", "signoff/thresh.toml", "hysteresis", "--corner", corner,
        "--samples", "0", "--at", f"temp={temp}", "--at", f"vdd={vdd}", "--out", str(tmp_path / "signoff"),
    ]
    if netlist == "schematic":
        command.insert(4, "--schematic")
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)

    # A missed row exits 1 and still prints every figure, which is all this test reads
    assert result.returncode in (0, 1) and "Not a sign-off" in result.stdout, result.stdout + result.stderr
    bench = bench_thresholds(result.stdout, corner, vdd, temp)

    print(f"sweeping the {netlist} netlist alone at {corner}, {vdd} V, {temp} C")
    alone = single_sweep.sweep(NETLISTS[netlist], "tc_schinv_1", corner, vdd, temp)
    print(f"bench {bench}, single cell {alone}")

    assert single_sweep.disagreements(bench, alone) == []


# A schematic that states each device's fingers as drawn reads the extracted thresholds within
# 0.1 % of VDD. With one finger for a device drawn in two, V_TH read 0.75 % low.
@pytest.mark.parametrize("corner, vdd, temp", [("tt", 1.2, 25), ("sf", 1.08, -40)])
def test_schematic_agrees_with_extracted(corner, vdd, temp):
    print(f"sweeping the schematic and the extracted netlist at {corner}, {vdd} V, {temp} C")
    schematic = single_sweep.sweep(NETLISTS["schematic"], "tc_schinv_1", corner, vdd, temp)
    extracted = single_sweep.sweep(NETLISTS["extracted"], "tc_schinv_1", corner, vdd, temp)
    print(f"schematic {schematic}, extracted {extracted}")
    assert single_sweep.disagreements(schematic, extracted, tolerance_pct=0.1) == []
