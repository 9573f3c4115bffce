# Single-cell threshold sweep

import argparse
import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from thresh import spice

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PORTS = ("Y", "A", "VDD", "VSS")
POINTS = 2000

# Sweep only the bench's span, 25 % to 75 % of VDD, so that each step is 0.025 % of VDD.
# Outside that span a working core has one state, so each sweep starts from a unique one.
SPAN = (0.25, 0.75)


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Thresholds:
    vth_pct: float
    vtl_pct: float

    @property
    def hyst_pct(self):
        return self.vth_pct - self.vtl_pct


def find_subckt(text, cell=None):
    """Return the name and port list of the cell's .subckt line."""
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        if cell is None or fields[1] == cell:
            ports = [port for port in fields[2:] if "=" not in port]
            return fields[1], ports
    wanted = f"cell {cell}" if cell else "any cell"
    raise SweepError(f"no .subckt line for {wanted}")


def instance_line(name, ports):
    """Connect the cell's ports by name to the testbench nets."""
    nets = {"Y": "y", "A": "a", "VDD": "vdd", "VSS": "vss"}
    by_upper = {port.upper(): port for port in ports}
    missing = [port for port in PORTS if port not in by_upper]
    if missing:
        raise SweepError(f"{name} lacks port(s) {' '.join(missing)}; has {' '.join(ports)}")
    extra = [port for port in ports if port.upper() not in nets]
    if extra:
        raise SweepError(f"{name} has port(s) {' '.join(extra)} that a single-input sweep cannot drive")
    return "xdut " + " ".join(nets[port.upper()] for port in ports) + f" {name}"


def write_deck(netlist, name, ports, process, vdd, temp, net, points, models, seed=None):
    # A .dc sweep is safe here only because the cell is alone. Where ngspice re-solves the
    # operating point at the flip, the input is past the cell's own threshold and only one state exists.
    low, high = SPAN[0] * vdd, SPAN[1] * vdd
    step = (high - low) / points
    section = f"mos_{process}" if seed is None else f"mos_{process}_mismatch"
    mismatch = [] if seed is None else [f".option seed={seed}"]
    return "\n".join([
        f"* single-cell sweep of {name}",
        f".lib {models}/cornerMOSlv.lib {section}",
        *mismatch,
        f".include {netlist}",
        f".temp {temp}",
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vin a 0 0",
        instance_line(name, ports),
        "cload y 0 2f",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"dc vin {low} {high} {step}",
        f"wrdata up.txt v(a) v(xdut.{net})",
        f"dc vin {high} {low} {-step}",
        f"wrdata down.txt v(a) v(xdut.{net})",
        ".endc",
        ".end",
        "",
    ])


def read_sweep(text, source="sweep"):
    """Parse ngspice wrdata output into (input, node) pairs in sweep order."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SweepError(f"{source}: empty sweep output")

    header = lines[0].split()
    if len(header) != 3 or not header[1].startswith("v(") or not header[2].startswith("v("):
        raise SweepError(f"{source}: unexpected header {lines[0].strip()!r}")

    points = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise SweepError(f"{source}, line {number}: expected 3 columns, got {line.strip()!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{source}, line {number}: not a number in {line.strip()!r}") from None
        if any(value != value or abs(value) == float("inf") for value in values):
            raise SweepError(f"{source}, line {number}: nan or inf in {line.strip()!r}")
        points.append((values[1], values[2]))

    if len(points) < 2:
        raise SweepError(f"{source}: fewer than two sweep points")
    return points


def crossing(points, level, edge):
    """Input voltage at the first crossing of level in sweep order, interpolated."""
    if edge not in ("fall", "rise"):
        raise ValueError(f"edge must be 'fall' or 'rise', not {edge!r}")
    for (input0, node0), (input1, node1) in zip(points, points[1:]):
        if edge == "fall":
            crossed = node0 > level >= node1
        else:
            crossed = node0 < level <= node1
        if crossed:
            return input0 + (input1 - input0) * (level - node0) / (node1 - node0)
    raise SweepError(
        f"missing crossing: the node never {edge}s through {level:.4g} V "
        f"over inputs {points[0][0]:.4g} to {points[-1][0]:.4g} V"
    )


def thresholds_from_sweeps(up, down, vdd):
    """V_TH from the node falling on the up sweep, V_TL from it rising on the down sweep."""
    vth = crossing(up, vdd / 2, "fall")
    vtl = crossing(down, vdd / 2, "rise")
    return Thresholds(vth_pct=100 * vth / vdd, vtl_pct=100 * vtl / vdd)


def disagreements(reference, other, tolerance_pct=0.5):
    """Threshold pairs that differ by more than tolerance_pct of VDD."""
    found = []
    for label in ("vth_pct", "vtl_pct"):
        first, second = getattr(reference, label), getattr(other, label)
        if abs(first - second) > tolerance_pct:
            found.append(f"{label}: {first:.3f} against {second:.3f} (tolerance {tolerance_pct})")
    return found


def sweep(netlist, cell=None, process="tt", vdd=1.2, temp=25.0, net="n3", points=POINTS, seed=None):
    """Sweep one cell up and then down alone in ngspice and return its thresholds.

    With a seed, the kit's mismatch models draw one sample from it.
    """
    # Check the inputs
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"netlist {netlist} does not exist (for an extracted cell, run signoff extract first)")
    if process not in PROCESSES:
        raise SweepError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    if seed is not None and (not isinstance(seed, int) or isinstance(seed, bool) or seed < 1):
        raise SweepError(f"seed {seed!r} is not a positive whole number")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set")
    models = spice.models_folder(pdk_root)
    if not (models / "cornerMOSlv.lib").is_file():
        raise SweepError(f"no kit models at {models}")

    name, ports = find_subckt(netlist.read_text(), cell)

    # Write the deck into its own run folder
    with tempfile.TemporaryDirectory(prefix="single_sweep_") as folder:
        run = Path(folder)
        try:
            spice.write_spiceinit(run, pdk_root)
        except spice.SpiceSetupError as error:
            raise SweepError(str(error)) from None
        deck = write_deck(netlist.resolve(), name, ports, process, vdd, temp, net, points, models, seed)
        (run / "sweep.sp").write_text(deck)

        # Run ngspice on one thread
        environment = dict(os.environ, PDK=spice.KIT, OMP_NUM_THREADS="1")
        result = subprocess.run(
            ["ngspice", "-b", "sweep.sp"], cwd=run, env=environment,
            capture_output=True, text=True,
        )
        log = result.stdout + result.stderr
        if result.returncode != 0 or spice.error_lines(log):
            detail = spice.failure_detail(log)
            raise SweepError(f"ngspice failed on {netlist} (exit {result.returncode}):\n{detail}")

        # Read both sweeps
        outputs = {}
        for direction in ("up", "down"):
            path = run / f"{direction}.txt"
            if not path.is_file():
                raise SweepError(f"ngspice wrote no {direction} sweep for {netlist}")
            outputs[direction] = read_sweep(path.read_text(), f"{direction} sweep of {name}")

    return thresholds_from_sweeps(outputs["up"], outputs["down"], vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Thresholds of one Schmitt-input cell from a DC sweep")
    parser.add_argument("netlist")
    parser.add_argument("--cell")
    parser.add_argument("--process", default="tt", choices=PROCESSES)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=25.0)
    parser.add_argument("--seed", type=int, help="draw one mismatch sample from this seed")
    arguments = parser.parse_args(argv)

    # Sweep and report
    result = sweep(arguments.netlist, arguments.cell, arguments.process, arguments.vdd, arguments.temp,
                   seed=arguments.seed)
    print(f"vth_pct = {result.vth_pct:.3f}")
    print(f"vtl_pct = {result.vtl_pct:.3f}")
    print(f"hyst_pct = {result.hyst_pct:.3f}")


if __name__ == "__main__":
    main()
