# ngspice decks around an extracted cell

from pathlib import Path

WAVES = "waves.txt"

# Gear integration avoids the trapezoidal rule's ringing on sharp edges. The truncation
# error is held to fF-scale charge, because at ngspice's default trtol and chgtol and a
# 10 ps step a 13.6 ps output edge of tc_schinv_1 read 16.7 ps. TIGHT_OPTIONS is the setting
# that python -m thresh.characterize.solver compares OPTIONS with.
OPTIONS = ".option method=gear trtol=0.5 chgtol=1e-16"
TIGHT_OPTIONS = ".option method=gear trtol=0.15 chgtol=1e-16"

# A transient that only brings static states about, whose node voltages seed an operating
# point, takes ngspice's own trtol. With its own chgtol as well, the operating point of one
# state of tc_schsdfrbp_1 fell into the other latch state.
STATE_OPTIONS = ".option method=gear chgtol=1e-15"


def net(pin):
    return pin.lower()


def source_name(pin):
    return f"v{net(pin)}"


def columns(cell, inner=()):
    """Vectors written back: every input and output, the supply current, each input's current and inner nets."""
    vectors = [f"v({net(pin)})" for pin in cell.inputs + list(cell.outputs)]
    vectors.append("i(vvdd)")
    vectors += [f"i({source_name(pin)})" for pin in cell.inputs]
    vectors += [f"v(xdut.{name})" for name in inner]
    return vectors


def inner_nets(netlist, name):
    """Nets of a cell's subcircuit that are not its ports, from its device and capacitor lines."""
    found, ports, inside = [], None, False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports, inside = set(fields[2:]), True
            continue
        if keyword == ".ends":
            inside = False
        if not inside or keyword[0] not in "xcr":
            continue
        terminals = fields[1:5] if keyword[0] == "x" else fields[1:3]
        found += [terminal for terminal in terminals if terminal not in ports and terminal not in found]
    if ports is None:
        raise ValueError(f"{netlist}: no .subckt line for {name}")
    return found


def header(corner, models, netlist, title, options=OPTIONS):
    return [
        f"* {title}",
        f".lib {Path(models) / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".include {Path(netlist).resolve()}",
        options,
    ]


def write(cell, netlist, models, corner, sequence, load_pf, max_step_ns, title, inner=(), options=OPTIONS):
    """Deck text for one transient of one cell."""
    vdd = corner.vdd
    nets = [net(port) for port in cell.ports]
    lines = header(corner, models, netlist, title, options) + [
        f"xdut {' '.join(nets)} {cell.name}",
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
    ]

    # Drive the inputs and load the outputs
    for pin in cell.inputs:
        lines.append(f"{source_name(pin)} {net(pin)} 0 {sequence.pwl(pin, vdd)}")
    for pin in cell.outputs:
        lines.append(f"cload_{net(pin)} {net(pin)} 0 {load_pf:.6g}p")

    # Run and write every time point
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        f"tran 1p {sequence.stop:.9g}n 0 {max_step_ns:.6g}n",
        f"wrdata {WAVES} {' '.join(columns(cell, inner))}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def state_name(index):
    return f"state{index}"


def branches(cell, index):
    """Source currents that an operating-point deck prints for one state."""
    prefix = f"v.x{index}."
    return [f"{prefix}vvdd#branch"] + [f"{prefix}{source_name(pin)}#branch" for pin in cell.inputs]


def output_nodes(cell, index):
    """Output voltages that an operating-point deck prints for one state."""
    return [f"v(x{index}.{net(pin)})" for pin in cell.outputs]


def write_operating_point(cell, netlist, models, corner, states, title):
    """Deck that solves every static state at once, each in its own copy of the cell.

    Each state is a (levels, node voltages) pair, and the voltages become nodesets so
    that every latch settles on the side that the transient left it.
    """
    vdd = corner.vdd
    nets = [net(port) for port in cell.ports]
    lines = header(corner, models, netlist, title)
    prints = []
    for index, (levels, nodes) in enumerate(states):
        lines += [f".subckt {state_name(index)}", f"xdut {' '.join(nets)} {cell.name}",
                  f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
        lines += [f"{source_name(pin)} {net(pin)} 0 {levels[pin] * vdd:g}" for pin in cell.inputs]
        lines += [".ends", f"x{index} {state_name(index)}"]
        lines += [f".nodeset v(x{index}.{node})={voltage:.6g}" for node, voltage in nodes.items()]
        prints += [f"print {name}" for name in branches(cell, index) + output_nodes(cell, index)]
    lines += [".control", "set numdgt=10", "op", *prints, "quit", ".endc", ".end", ""]
    return "\n".join(lines)
