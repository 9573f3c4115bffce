# Unbuffered Schmitt inputs

import argparse
import json
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

# Schmitt input of each cell
SCHMITT_INPUTS = {
    "tc_schinv_1": "A",
    "tc_schinv_4": "A",
    "tc_schbuf_1": "A",
    "tc_schdfrbp_1": "D",
    "tc_schdfrbp_2": "D",
    "tc_schsdfrbp_1": "D",
    "tc_schsdfrbp_2": "D",
    "tc_schdfsbp_1": "D",
    "tc_schdfbbp_1": "D",
    "tc_schedfrbp_1": "D",
}

# Ports of capture16 that must drive one Schmitt input, and the pin each must reach
PORTS = {**{f"pin[{index}]": "D" for index in range(16)}, "rst_n": "A"}


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Load:
    instance: str
    pin: str
    cell: str

    @property
    def text(self):
        if self.cell.startswith("port"):
            return f"{self.cell} {self.instance}"
        return f"{self.instance}/{self.pin} ({self.cell})"


@dataclass(frozen=True)
class Result:
    port: str
    net: str
    loads: tuple
    problem: str

    @property
    def line(self):
        status = "fail" if self.problem else "ok"
        if not self.net:
            return f"{self.port:<8} {status:<5} {self.problem}"
        loads = ", ".join(load.text for load in self.loads) or "none"
        problem = f"  ({self.problem})" if self.problem else ""
        return f"{self.port:<8} {status:<5} net {self.net:<10} loads {loads}{problem}"


def read_netlist(path):
    """Return the name and Yosys JSON of the one module in a flat gate-level netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    if '"' in str(path):
        raise NetlistError(f"{path}: a quote in the path cannot be passed to yosys")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise NetlistError("yosys is not on PATH, so the netlist cannot be read")

    # Refuse undeclared nets, so that a misspelt net fails instead of becoming a new wire
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "netlist.json"
        script = f'read_verilog -noautowire "{path}"; write_json "{output}"'
        result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True)
        if result.returncode != 0:
            lines = (result.stderr + result.stdout).strip().splitlines() or ["no message"]
            raise NetlistError(f"{path}: yosys could not read it: {lines[-1]}")
        modules = json.loads(output.read_text())["modules"]
    if len(modules) != 1:
        raise NetlistError(f"{path}: holds {len(modules)} modules, where a flat netlist has one")
    ((name, module),) = modules.items()

    # Refuse logic that Yosys built from expressions and instances connected by position
    for instance, cell in module["cells"].items():
        where = cell["attributes"].get("src", f"{path}: {instance}")
        if cell["type"].startswith("$"):
            raise NetlistError(f"{where}: {cell['type']} is not a cell instance, "
                               "so the file is not a gate-level netlist")
        if any(pin.startswith("$") for pin in cell["connections"]):
            raise NetlistError(f"{where}: {instance} is connected by position, not by pin name")
    return name, module


def bit_names(name, entry):
    """Name each bit of a port or net, in the order of its bits."""
    width = len(entry["bits"])
    if width == 1 and "offset" not in entry and not entry.get("upto"):
        return [name]
    offset = entry.get("offset", 0)
    indices = range(offset, offset + width)
    if entry.get("upto"):
        indices = reversed(indices)
    return [f"{name}[{index}]" for index in indices]


def find_port(module, port):
    """Return the direction, bit and declared name of a port, escaped (\\pin[3]) or a bus bit (pin[3])."""
    found = []
    for name, entry in module["ports"].items():
        for bit_name, bit in zip(bit_names(name, entry), entry["bits"]):
            if bit_name == port:
                found.append((entry["direction"], bit, name))
    if not found:
        raise NetlistError("no such port")
    if len(found) > 1:
        raise NetlistError("declared both as an escaped name and as a bus bit")
    return found[0]


def loads_of(module, bit, port_entry):
    """List every cell pin and every other port on a bit."""
    loads = []
    for instance, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            for position, connected in enumerate(bits):
                if connected == bit:
                    loads.append(Load(instance, pin if len(bits) == 1 else f"{pin}[{position}]", cell["type"]))
    for name, entry in module["ports"].items():
        for bit_name, connected in zip(bit_names(name, entry), entry["bits"]):
            if connected == bit and (name, bit_name) != port_entry:
                loads.append(Load(bit_name, "", f"port {entry['direction']}"))
    return loads


def check(module, port, pin):
    """Judge one port, which must drive exactly one load, the Schmitt input pin of a tc_ cell."""
    try:
        direction, bit, declared = find_port(module, port)
    except NetlistError as error:
        return Result(port, "", (), str(error))
    names = [bit_name for name, entry in module["netnames"].items() if not entry.get("hide_name")
             for bit_name, connected in zip(bit_names(name, entry), entry["bits"]) if connected == bit]
    net = " = ".join(sorted(names, key=lambda found: found != port))
    loads = tuple(loads_of(module, bit, (declared, port)))
    if direction != "input":
        problem = f"an {direction} port, where an input is required"
    elif not loads:
        problem = "no load"
    elif len(loads) > 1:
        problem = f"{len(loads)} loads, where exactly one is allowed"
    elif SCHMITT_INPUTS.get(loads[0].cell) != loads[0].pin or loads[0].pin != pin:
        problem = f"not the Schmitt input {pin} of a tc_ cell"
    else:
        problem = ""
    return Result(port, net, loads, problem)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m thresh.block.unbuffered",
        description="Check that the noisy inputs of capture16 reach their Schmitt inputs with no cell in between.",
    )
    parser.add_argument("netlist", help="final netlist of the flow (write_verilog output)")
    arguments = parser.parse_args(argv)

    try:
        name, module = read_netlist(arguments.netlist)
    except NetlistError as error:
        print(f"unbuffered: error: {error}", file=sys.stderr)
        return 1
    print(f"unbuffered: {arguments.netlist}: module {name}, {len(module['cells'])} instances, "
          f"checking {len(PORTS)} ports", file=sys.stderr, flush=True)

    # Check every port, so that one report lists every fault
    results = [check(module, port, pin) for port, pin in PORTS.items()]
    for result in results:
        print(result.line)
    failed = [result.port for result in results if result.problem]
    if failed:
        print(f"unbuffered: error: {len(failed)} of {len(results)} ports fail: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"unbuffered: every one of the {len(results)} ports drives exactly one Schmitt input", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
