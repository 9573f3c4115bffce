# Stand-in Liberty for the block flow

import argparse
import re
import sys
from pathlib import Path

from thresh import library

GENERATOR = "thresh.views.standin_lib"
LIBRARY_NAME = "tc_sg13g2_standin"

HEADER = """/* Stand-in Liberty written by {generator} from the committed LEF and the
   functions in thresh/library.py. It gives pins, functions and areas and no timing
   arcs, capacitances or power, so that the block flow can place and route the tc_
   cells before the characteriser exists. Timing of the block read with it means
   nothing. It is written into build/ only and is never committed. */
"""

LIBRARY_HEAD = """library ({name}) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (standin) {{
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }}
  default_operating_conditions : standin;
"""


class StandinError(RuntimeError):
    pass


def read_lef(path):
    """Size and signal pin directions of the one macro in a cell's LEF."""
    text = Path(path).read_text()
    macros = re.findall(r"^MACRO (\S+)$", text, re.MULTILINE)
    if len(macros) != 1:
        raise StandinError(f"{path}: expected one MACRO, found {len(macros)}")
    size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;$", text, re.MULTILINE)
    if not size:
        raise StandinError(f"{path}: no SIZE line")
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.MULTILINE | re.DOTALL):
        direction = re.search(r"DIRECTION (\w+) ;", body)
        use = re.search(r"USE (\w+) ;", body)
        if not direction or not use:
            raise StandinError(f"{path}: pin {name} has no DIRECTION or USE")
        if use.group(1) == "SIGNAL":
            pins[name] = direction.group(1).lower()
    if not pins:
        raise StandinError(f"{path}: no signal pins")
    return macros[0], float(size.group(1)) * float(size.group(2)), pins


def cell_group(name, area, pins):
    logic = library.FUNCTIONS.get(name)
    if logic is None:
        raise StandinError(f"{name} has no entry in thresh.library.FUNCTIONS")
    outputs = logic["outputs"]
    missing = {pin for pin, direction in pins.items() if direction == "output"} ^ set(outputs)
    if missing:
        raise StandinError(f"{name}: outputs in the LEF and in FUNCTIONS differ ({', '.join(sorted(missing))})")

    lines = [f"  cell ({name}) {{", f"    area : {area:.4f};", "    dont_use : true;"]
    if "ff" in logic:
        lines.append('    ff (IQ, IQN) {')
        lines += [f'      {key} : "{value}";' for key, value in logic["ff"].items()]
        lines.append("    }")
    for pin, direction in pins.items():
        lines.append(f"    pin ({pin}) {{")
        lines.append(f"      direction : {direction};")
        if pin == logic.get("clock"):
            lines.append("      clock : true;")
        if direction == "output":
            lines.append(f'      function : "{outputs[pin]}";')
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines)


def write(lefs, out):
    groups = [cell_group(*read_lef(path)) for path in lefs]
    text = HEADER.format(generator=GENERATOR) + LIBRARY_HEAD.format(name=LIBRARY_NAME)
    text += "\n".join(groups) + "\n}\n"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the block flow's stand-in Liberty from the cells' LEF.")
    parser.add_argument("--lef", nargs="+", required=True, help="one LEF file per cell")
    parser.add_argument("--out", required=True, help="Liberty file to write, under build/")
    args = parser.parse_args(argv)

    # Keep the stand-in away from the committed views
    if not Path(args.out).resolve().is_relative_to(Path("build").resolve()):
        print(f"standin_lib: {args.out} is outside build/; the stand-in is never written elsewhere", file=sys.stderr)
        return 2
    try:
        count = write(args.lef, args.out)
    except (StandinError, OSError) as error:
        print(f"standin_lib: {error}", file=sys.stderr)
        return 1
    print(f"standin_lib: {count} cells written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
