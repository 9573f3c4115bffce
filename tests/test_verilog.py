# Verilog model tests

import os
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from thresh.views import liberty_reader, verilog
from thresh.views.verilog import VerilogError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COMPACT = CASES / "liberty_compact.lib"
KIT_LAYOUT = CASES / "liberty_kit_layout.lib"
SCHEMATICS = ROOT / "cells"
CELLS = ["tc_schinv_1", "tc_schdfrbp_1"]

HEADER_ROW = re.compile(r"^//   (?P<source>\w+) -> (?P<output>\w+)\s+(?P<type>\w+)\s+(?P<when>\S+)\s+"
                        r"(?P<rise>cell_rise|cell_fall)\s+(?P<fall>cell_rise|cell_fall)$")
SPECIFY_LINE = re.compile(r"^\t\t(?:if \(.*\) )?\((?:(?:posedge|negedge) )?(?P<source>\w+) => "
                          r"\(?(?P<output>\w+).*\) = \((?P<rise>[-\d.e]+), (?P<fall>[-\d.e]+)\);$")


def write(tmp_path, lib=COMPACT, cells=CELLS, schematics=SCHEMATICS):
    out = tmp_path / "verilog"
    print(f"writing models of {', '.join(cells)} from {lib.name}")
    verilog.write(lib, out, cells, schematics)
    return out


def edited(tmp_path, old, new, source=COMPACT, count=1):
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source.name}"
    path = tmp_path / f"edited_{source.name}"
    path.write_text(text.replace(old, new, count))
    return path


def subckt_ports(cell):
    """Signal ports of the schematic, read here apart from the writer."""
    for line in (SCHEMATICS / cell / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return [word for word in words[2:] if word not in ("VDD", "VSS")]
    raise AssertionError(f"no .subckt line for {cell}")


def named_entries(model_text):
    """(source, output, timing_type, rise table, fall table) of each header row, and the specify delays."""
    rows = [HEADER_ROW.match(line) for line in model_text.splitlines()]
    rows = [match.groupdict() for match in rows if match]
    delays = [SPECIFY_LINE.match(line) for line in model_text.splitlines()]
    delays = [match.groupdict() for match in delays if match]
    return rows, delays


def liberty_entry(library, cell, row, kind):
    """Entry of a table at 0.0966 ns and 0.0234 pF, in ns, found here from the raw indices."""
    units = liberty_reader.units(library)
    pin = liberty_reader.pin(cell, row["output"])
    timings = [timing for timing in liberty_reader.timings(pin)
               if timing.value("related_pin") == row["source"]
               and timing.value("timing_type", "combinational") == row["type"]]
    assert len(timings) == 1
    table = liberty_reader.table(library, timings[0], kind)
    transitions = [round(value * units.time / 1e-9, 9) for value in table.index_1]
    loads = [round(value * units.capacitance / 1e-12, 9) for value in table.index_2]
    return table.values[transitions.index(0.0966)][loads.index(0.0234)] * units.time / 1e-9


# Ports and function

@pytest.mark.parametrize("cell", CELLS)
def test_ports_follow_the_schematic(tmp_path, cell):
    text = (write(tmp_path) / f"{cell}.v").read_text()
    ports = subckt_ports(cell)
    print(f"{cell}: schematic order {ports}")
    assert f"module {cell} ({', '.join(ports)});" in text
    declared = re.findall(r"^\t(?:input|output) (\w+);$", text, re.MULTILINE)
    assert declared == ports


def test_port_order_moves_with_the_schematic(tmp_path):
    folder = tmp_path / "cells" / "tc_schdfrbp_1"
    folder.mkdir(parents=True)
    folder.joinpath("tc_schdfrbp_1.spice").write_text(
        "* reordered\n.subckt tc_schdfrbp_1 Q_N Q RESET_B D\n+ CLK VDD VSS\n.ends\n")
    text = (write(tmp_path, cells=["tc_schdfrbp_1"], schematics=tmp_path / "cells") / "tc_schdfrbp_1.v").read_text()
    assert "module tc_schdfrbp_1 (Q_N, Q, RESET_B, D, CLK);" in text


def test_schematic_without_a_pin_fails(tmp_path):
    folder = tmp_path / "cells" / "tc_schinv_1"
    folder.mkdir(parents=True)
    folder.joinpath("tc_schinv_1.spice").write_text(".subckt tc_schinv_1 Y VDD VSS\n.ends\n")
    with pytest.raises(VerilogError, match=r"Liberty only: A; schematic only: none"):
        write(tmp_path, cells=["tc_schinv_1"], schematics=tmp_path / "cells")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(VerilogError, match="tc_schinv_1.spice"):
        write(tmp_path, cells=["tc_schinv_1"], schematics=tmp_path / "nokit")


def test_inverter_function(tmp_path):
    text = (write(tmp_path) / "tc_schinv_1.v").read_text()
    assert "\tassign Y = ~A;" in text


def test_flop_keeps_its_state_in_reg_state(tmp_path):
    text = (write(tmp_path) / "tc_schdfrbp_1.v").read_text()
    print(text)
    assert "\treg state;" in text
    assert "\talways @(posedge CLK or negedge RESET_B)\n\t\tif (~RESET_B)\n\t\t\tstate <= 1'b0;\n" \
           "\t\telse\n\t\t\tstate <= D;" in text
    assert "\tassign Q = state;" in text and "\tassign Q_N = ~state;" in text


def test_set_and_reset_follow_clear_preset_var(tmp_path):
    ports = ["Q", "Q_N", "CLK", "D", "RESET_B", "SET_B"]
    for first, second, winner in (("L", "H", "~RESET_B"), ("H", "L", "~SET_B")):
        path = edited(tmp_path, 'clear : "!RESET_B"; }',
                      f'clear : "!RESET_B"; preset : "!SET_B"; clear_preset_var1 : {first}; '
                      f'clear_preset_var2 : {second}; }}\n    pin (SET_B) {{ direction : input; capacitance : 0.004; }}')
        library = liberty_reader.read(path)
        cell = liberty_reader.cell(library, "tc_schdfrbp_1")
        text = verilog.module_text(library, cell, liberty_reader.units(library), ports, path.name)
        print(f"clear_preset_var1 {first}: first test is {winner}")
        assert "always @(posedge CLK or negedge RESET_B or negedge SET_B)" in text or \
               "always @(posedge CLK or negedge SET_B or negedge RESET_B)" in text
        assert f"\t\tif ({winner})" in text


def test_set_and_reset_without_clear_preset_var_fail(tmp_path):
    path = edited(tmp_path, 'clear : "!RESET_B"; }',
                  'clear : "!RESET_B"; preset : "!SET_B"; }\n    pin (SET_B) { direction : input; capacitance : 0.004; }')
    library = liberty_reader.read(path)
    cell = liberty_reader.cell(library, "tc_schdfrbp_1")
    with pytest.raises(VerilogError, match="clear_preset_var1"):
        verilog.module_text(library, cell, liberty_reader.units(library),
                            ["Q", "Q_N", "CLK", "D", "RESET_B", "SET_B"], path.name)


# Expressions

@pytest.mark.parametrize("liberty, expected", [
    ("!A", "~A"),
    ("A'", "~A"),
    ("(SCE&SCD)|(!SCE&D)", "(SCE & SCD) | (~SCE & D)"),
    ("(SCE*SCD)+(!SCE*D)", "(SCE & SCD) | (~SCE & D)"),
    ("A ^ B & C", "(A ^ B) & C"),
    ("A & B ^ C", "A & (B ^ C)"),
    ("A + B * C'", "A | (B & ~C)"),
    ("!(A | B)", "~(A | B)"),
    ("A & 1", "A & 1'b1"),
])
def test_liberty_operators(liberty, expected):
    text = verilog.Expression(liberty, "case").verilog({name: name for name in ("A", "B", "C", "D", "SCD", "SCE")})
    print(f"{liberty!r} -> {text!r}")
    assert text == expected


@pytest.mark.parametrize("function, message", [
    ("~A", "uses '~', which is not one of the operators"),
    ("A % A", "uses '%', which is not one of the operators"),
    ("A A", "a space as AND is not translated"),
    ("(A", "has a '(' without its ')'"),
    ("A)", "has a ')' without its '('"),
    ("A &", "ends where a term is needed"),
    ("B", "names B, which is not a pin here"),
])
def test_unknown_operator_fails(tmp_path, function, message):
    path = edited(tmp_path, 'function : "!A";', f'function : "{function}";')
    with pytest.raises(VerilogError) as error:
        write(tmp_path, lib=path, cells=["tc_schinv_1"])
    print(error.value)
    text = path.read_text()
    line = text.count("\n", 0, text.index(f'function : "{function}";')) + 1
    assert message in str(error.value)
    assert str(error.value).startswith(f"{path}:{line}: function of pin (Y)")


# Specify delays

@pytest.mark.parametrize("source", [COMPACT, KIT_LAYOUT], ids=["compact", "kit layout"])
def test_specify_delays_are_the_named_entries(tmp_path, source):
    out = write(tmp_path, lib=source)
    library = liberty_reader.read(source)
    for cell_name in CELLS:
        text = (out / f"{cell_name}.v").read_text()
        rows, delays = named_entries(text)
        print(f"{cell_name}: {len(rows)} named entries, {len(delays)} module paths")
        cell = liberty_reader.cell(library, cell_name)
        groups = sum(1 for pin in liberty_reader.pins(cell).values() for timing in liberty_reader.timings(pin)
                     if timing.value("timing_type", "combinational") not in liberty_reader.CONSTRAINT_TYPES)
        assert len(rows) == len(delays) == groups
        for row, written in zip(rows, delays):
            assert (written["source"], written["output"]) == (row["source"], row["output"])
            assert float(written["rise"]) == pytest.approx(liberty_entry(library, cell, row, row["rise"]), rel=1e-12)
            assert float(written["fall"]) == pytest.approx(liberty_entry(library, cell, row, row["fall"]), rel=1e-12)


@pytest.mark.parametrize("cell_name", ["tc_schinv_1", "tc_schdfrbp_1", "tc_schsdfrbp_1"])
def test_committed_models_carry_the_committed_entries(cell_name):
    source = ROOT / "lib" / "tc_sg13g2_typ_1p20V_25C.lib"
    library = liberty_reader.read(source)
    rows, delays = named_entries((ROOT / "verilog" / f"{cell_name}.v").read_text())
    cell = liberty_reader.cell(library, cell_name)
    groups = sum(1 for pin in liberty_reader.pins(cell).values() for timing in liberty_reader.timings(pin)
                 if timing.value("timing_type", "combinational") not in liberty_reader.CONSTRAINT_TYPES)
    print(f"{cell_name}: {len(delays)} module paths against {groups} timing groups in {source.name}")
    assert len(rows) == len(delays) == groups
    for row, written in zip(rows, delays):
        assert float(written["rise"]) == pytest.approx(liberty_entry(library, cell, row, row["rise"]), rel=1e-12)
        assert float(written["fall"]) == pytest.approx(liberty_entry(library, cell, row, row["fall"]), rel=1e-12)


def test_slots_of_clear_and_preset_arcs(tmp_path):
    text = (write(tmp_path) / "tc_schdfrbp_1.v").read_text()
    # 0.5 + 0.01 + 0.001 is cell_fall of the clear arc, 0.8 + 0.011 cell_rise of the preset arc
    assert "\t\t(negedge RESET_B => (Q : 1'b0)) = (0.511, 0.511);" in text
    assert "\t\t(negedge RESET_B => (Q_N : 1'b1)) = (0.811, 0.811);" in text
    assert "\t\t(posedge CLK => (Q : D)) = (0.311, 0.411);" in text


def test_delays_convert_from_ps(tmp_path):
    text = COMPACT.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"').replace("(1, pf)", "(1, ff)")
    text = text.replace('"0.0186, 0.0966, 0.174"', '"18.6, 96.6, 174"').replace('"0.001, 0.0234, 0.039"',
                                                                                 '"1, 23.4, 39"')
    path = tmp_path / "picoseconds.lib"
    path.write_text(text)
    model = (write(tmp_path, lib=path, cells=["tc_schinv_1"]) / "tc_schinv_1.v").read_text()
    print(model)
    # Entries are read as ps here, so 0.111 ps is 0.000111 ns
    assert "\t\t(A => Y) = (0.000111, 0.000211);" in model


def test_header_names_generator_source_and_entries(tmp_path, monkeypatch):
    # Run from the checkout, as make does, so that the header gives the path inside it
    monkeypatch.chdir(ROOT)
    text = (write(tmp_path) / "tc_schdfrbp_1.v").read_text()
    assert text.startswith("// tc_schdfrbp_1 flip-flop model\n")
    assert "// Written by thresh.views.verilog from tests/cases/liberty_compact.lib\n" in text
    assert "at input transition 0.0966 ns and load 0.0234 pF" in text
    assert "\n`timescale 1ns/1ps\n`celldefine\nmodule tc_schdfrbp_1" in text
    assert text.endswith("endmodule\n`endcelldefine\n")


@pytest.mark.parametrize("old, new, message", [
    ('index_1 ("0.0186, 0.0966, 0.174");', 'index_1 ("0.0186, 0.097, 0.174");', "no point 0.0966 in index_1"),
    ('index_2 ("0.001, 0.0234, 0.039");', 'index_2 ("0.001, 0.0235, 0.039");', "no point 0.0234 in index_2"),
], ids=["transition", "load"])
def test_library_without_the_named_point_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(VerilogError) as error:
        write(tmp_path, lib=path)
    print(error.value)
    assert message in str(error.value) and "each specify delay is the entry at 0.0966 ns" in str(error.value)


def test_untranslated_timing_type_fails(tmp_path):
    path = edited(tmp_path, "timing_type : rising_edge;", "timing_type : three_state_enable;")
    with pytest.raises(VerilogError, match="timing_type three_state_enable of pin Q is not written"):
        write(tmp_path, lib=path)


def test_minimum_period_is_listed_in_the_header(tmp_path):
    path = edited(tmp_path, "pin (CLK) { direction : input; capacitance : 0.005; clock : true; }",
                  'pin (CLK) { direction : input; capacitance : 0.005; clock : true;\n'
                  '      timing () { related_pin : "CLK"; timing_type : minimum_period;\n'
                  '        rise_constraint (scalar) { values ("1.5"); } }\n    }')
    text = (write(tmp_path, lib=path, cells=["tc_schdfrbp_1"]) / "tc_schdfrbp_1.v").read_text()
    print(text[:text.index("`timescale")])
    assert "// The constraint groups below are not written as timing checks:\n//\n" \
           "//   minimum_period of CLK from CLK\n" in text
    assert "$period" not in text and "notifier" not in text


def test_command_line(tmp_path, capsys):
    status = verilog.main(["--lib", str(COMPACT), "--out", str(tmp_path / "out"), *CELLS])
    output = capsys.readouterr()
    print(output.out)
    assert status == 0 and output.out.count("wrote ") == 2


def test_command_line_refuses_a_garbled_library(tmp_path, capsys):
    path = edited(tmp_path, "  area : 29.0304;", "  area : 29.0304")
    status = verilog.main(["--lib", str(path), "--out", str(tmp_path / "out")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and f"{path}:" in error and "has no ';'" in error
    assert not (tmp_path / "out").exists()


# Simulation

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the path")
    return path


def test_models_compile_with_specify(tmp_path):
    out = write(tmp_path)
    for model in sorted(out.glob("*.v")):
        result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-gspecify", "-o", str(tmp_path / "model.vvp"),
                                 str(model)], capture_output=True, text=True)
        print(f"{model.name}: {result.returncode} {result.stderr.strip()}")
        assert result.returncode == 0 and result.stderr == ""


def test_block_testbench_passes_with_written_models(tmp_path):
    out = write(tmp_path)
    cells = [out / "tc_schinv_1.v", out / "tc_schdfrbp_1.v", ROOT / "verilog" / "tc_schsdfrbp_1.v"]
    image = tmp_path / "capture16_tb.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", "capture16_tb", "-o", str(image),
               str(ROOT / "block" / "tb" / "capture16_tb.v"), str(ROOT / "block" / "rtl" / "capture16.v"),
               *map(str, cells)]
    print("compiling the block testbench with the written models")
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    print("running it")
    result = subprocess.run([tool("vvp"), "-n", str(image), "+seed=1"], capture_output=True, text=True, timeout=120)
    lines = [line.strip() for line in (result.stdout + result.stderr).splitlines()]
    print(next((line for line in lines if line.startswith("capture16_tb: edges")), "no summary line"))
    assert result.returncode == 0 and "PASS" in lines and "FAIL" not in lines


def test_shared_path_takes_each_when(tmp_path):
    clear_arc = ('related_pin : "RESET_B";\n        timing_sense : positive_unate;\n'
                 '        timing_type : clear;\n')
    path = edited(tmp_path, clear_arc, clear_arc.replace("timing_type : clear;\n",
                                                         'timing_type : clear;\n        when : "CLK&D";\n'))
    text = path.read_text()
    start = text.index("      timing () {\n        related_pin : \"RESET_B\";")
    end = text.index("\n      }\n", start) + len("\n      }\n")
    second = text[start:end].replace('when : "CLK&D";', 'when : "!CLK&D";').replace("0.5", "0.9")
    path.write_text(text[:end] + second + text[end:])
    model = (write(tmp_path, lib=path, cells=["tc_schdfrbp_1"]) / "tc_schdfrbp_1.v").read_text()
    print(model)
    assert "\t\tif (CLK & D) (negedge RESET_B => (Q : 1'b0)) = (0.511, 0.511);" in model
    assert "\t\tif (~CLK & D) (negedge RESET_B => (Q : 1'b0)) = (0.911, 0.911);" in model

    # Drop one of the two conditions
    path.write_text(path.read_text().replace('        when : "!CLK&D";\n', "", 1))
    with pytest.raises(VerilogError, match="comes from several timing groups, and this one has no when"):
        write(tmp_path, lib=path, cells=["tc_schdfrbp_1"])


# Timing checks

CONSTRAINTS = CASES / "liberty_constraints.lib"
FLOPS = ["tc_schdfrbp_1", "tc_schsdfrbp_1"]
NOTIFIER_BENCH = CASES / "notifier_tb.v"

# Share of the way from 0.0186 to 1.263 ns at 0.0966 ns, the point of every check limit
SHARE = (0.0966 - 0.0186) / (1.263 - 0.0186)
CHECK_LINE = re.compile(r"^\t\t\$(?P<task>\w+)\((?P<arguments>.*)\);$", re.MULTILINE)


def by_hand(first, second, third, fourth):
    """Bilinear value of a 2 by 2 table ("first, second", "third, fourth") at 0.0966 ns on both indices."""
    return (first * (1 - SHARE) * (1 - SHARE) + second * (1 - SHARE) * SHARE
            + third * SHARE * (1 - SHARE) + fourth * SHARE * SHARE)


def checks_of(text):
    """(task, arguments) of every timing check line of a model."""
    return [(match["task"], [item.strip() for item in match["arguments"].split(",")])
            for match in CHECK_LINE.finditer(text)]


def write_flop(tmp_path, lib=CONSTRAINTS, cell="tc_schdfrbp_1"):
    return (write(tmp_path, lib=lib, cells=[cell]) / f"{cell}.v").read_text()


def test_checks_of_the_flip_flop(tmp_path):
    text = write_flop(tmp_path)
    checks = checks_of(text)
    print("\n".join(f"${task}({', '.join(arguments)})" for task, arguments in checks))
    assert [(task, arguments[0] if task == "width" else arguments[:2]) for task, arguments in checks] == [
        ("setuphold", ["posedge CLK", "posedge D"]),
        ("setuphold", ["posedge CLK", "negedge D"]),
        ("recrem", ["posedge RESET_B", "posedge CLK"]),
        ("width", "posedge CLK"),
        ("width", "negedge CLK"),
        ("width", "negedge RESET_B"),
    ]
    assert [arguments[2] for task, arguments in checks if task == "width"] == ["0", "0", "0"]
    assert all(arguments[-1] == "notifier" for _, arguments in checks)
    assert "\treg notifier;\n" in text

    # Limits against hand interpolations of the case's tables
    expected = [
        [by_hand(0.15, 0.12, 0.45, 0.4), by_hand(-0.06, 0.03, -0.19, -0.1)],
        [by_hand(0.18, 0.14, 0.52, 0.47), by_hand(-0.04, 0.07, -0.25, -0.12)],
        [by_hand(0.12, 0.05, 0.41, 0.32), by_hand(-0.1, -0.04, -0.38, -0.3)],
        [0.14 + SHARE * (2.2 - 0.14)],
        [0.13 + SHARE * (2.09 - 0.13)],
        [0.11 + SHARE * (2.08 - 0.11)],
    ]
    for (task, arguments), limits in zip(checks, expected):
        start = 1 if task == "width" else 2
        written = [float(item) for item in arguments[start:start + len(limits)]]
        print(f"${task} {arguments[1]}: written {written}, by hand {limits}")
        assert written == pytest.approx(limits, rel=1e-10)
    assert by_hand(-0.06, 0.03, -0.19, -0.1) < 0 and by_hand(-0.1, -0.04, -0.38, -0.3) < 0


def test_setup_of_d_against_a_hand_interpolation(tmp_path):
    text = write_flop(tmp_path)
    # values ("0.15, 0.12", "0.45, 0.4") and ("-0.06, 0.03", "-0.19, -0.1") at 0.0966 ns
    setup = 0.15 * 0.937319190 ** 2 + (0.12 + 0.45) * 0.937319190 * 0.062680810 + 0.4 * 0.062680810 ** 2
    hold = -0.06 * 0.937319190 ** 2 + (0.03 - 0.19) * 0.937319190 * 0.062680810 - 0.1 * 0.062680810 ** 2
    line = next(line for line in text.splitlines() if "$setuphold(posedge CLK, posedge D," in line)
    print(f"{line.strip()}; by hand {setup:.6f} and {hold:.6f}")
    arguments = line.split(",")
    assert float(arguments[2]) == pytest.approx(setup, abs=1e-8)
    assert float(arguments[3]) == pytest.approx(hold, abs=1e-8)
    assert 0.12 < setup < 0.45 and -0.19 < hold < 0.03


def test_checks_of_the_scan_flip_flop(tmp_path):
    text = write_flop(tmp_path, cell="tc_schsdfrbp_1")
    checks = checks_of(text)
    print("\n".join(f"${task}({', '.join(arguments)})" for task, arguments in checks))
    assert [arguments[1] for task, arguments in checks if task == "setuphold"] == [
        "posedge D", "negedge D", "posedge SCD", "negedge SCD", "posedge SCE", "negedge SCE"]
    limits = {arguments[1]: [float(item) for item in arguments[2:4]] for task, arguments in checks
              if task == "setuphold"}
    assert limits["posedge SCE"] == pytest.approx([by_hand(0.25, 0.21, 0.55, 0.5), by_hand(-0.09, 0.02, -0.22, -0.13)],
                                                  rel=1e-10)
    assert [task for task, _ in checks][-4:] == ["recrem", "width", "width", "width"]


def test_limits_convert_from_ps(tmp_path):
    text = CONSTRAINTS.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    text = text.replace('"0.0186, 0.0966, 0.174"', '"18.6, 96.6, 174"').replace('"0.0186, 1.263"', '"18.6, 1263"')
    text = text.replace('values ("0.15, 0.12", "0.45, 0.4")', 'values ("150, 120", "450, 400")', 1)
    path = tmp_path / "picoseconds.lib"
    path.write_text(text)
    checks = checks_of(write_flop(tmp_path, lib=path))
    print(f"setup of D rise from ps: {checks[0][1][2]} ns")
    assert float(checks[0][1][2]) == pytest.approx(by_hand(0.15, 0.12, 0.45, 0.4), rel=1e-10)
    # The hold table is still in the numbers of the ns case, so it reads as thousandths of those ns
    assert float(checks[0][1][3]) == pytest.approx(by_hand(-0.06, 0.03, -0.19, -0.1) / 1000, rel=1e-10)


def test_header_names_the_table_of_each_limit(tmp_path):
    text = write_flop(tmp_path)
    print(text[:text.index("`timescale")])
    assert "constraint group at constrained and related pin transition 0.0966 ns." in text
    assert re.search(r"^//   posedge D at posedge CLK +hold +hold_rising +rise_constraint$", text, re.MULTILINE)
    assert re.search(r"^//   negedge RESET_B +width +min_pulse_width +fall_constraint$", text, re.MULTILINE)
    assert "TC_VIOLATION_KEEPS_STATE" in text.split("`timescale")[0]


def test_violation_block_keeps_the_clear(tmp_path):
    text = write_flop(tmp_path)
    assert ("`ifndef SYNTHESIS\n`ifndef TC_VIOLATION_KEEPS_STATE\n\t// Lose the state on a timing violation\n"
            "\talways @(notifier)\n\t\tif (~RESET_B)\n\t\t\tstate <= 1'b0;\n\t\telse\n\t\t\tstate <= 1'bx;\n"
            "`endif\n`endif\n") in text


def without(text, fragment):
    """Text with the timing group that holds fragment taken out."""
    position = text.index(fragment)
    start = text.rindex("      timing () {", 0, position)
    end = text.index("\n      }\n", position) + len("\n      }\n")
    return text[:start] + text[end:]


def test_missing_groups_write_no_check(tmp_path):
    text = CONSTRAINTS.read_text()
    first_cell = text.index("cell (tc_schsdfrbp_1)")
    head, tail = text[:first_cell], text[first_cell:]

    # No pulse width on RESET_B
    path = tmp_path / "no_reset_width.lib"
    path.write_text(without(head, 'related_pin : "RESET_B";\n        timing_type : min_pulse_width;') + tail)
    checks = checks_of(write_flop(tmp_path, lib=path))
    print(f"without the RESET_B width: {[task + ' ' + arguments[0] for task, arguments in checks]}")
    assert ("width", ["negedge RESET_B"]) not in [(task, arguments[:1]) for task, arguments in checks]
    assert len(checks) == 5

    # No hold on D, so setup is checked alone
    path = tmp_path / "no_hold.lib"
    path.write_text(without(head, "timing_type : hold_rising;") + tail)
    checks = checks_of(write_flop(tmp_path, lib=path))
    print(f"without the hold of D: {checks[:2]}")
    assert checks[0] == ("setup", ["posedge D", "posedge CLK", checks[0][1][2], "notifier"])
    assert float(checks[0][1][2]) == pytest.approx(by_hand(0.15, 0.12, 0.45, 0.4), rel=1e-10)
    assert checks[1][0] == "setup" and checks[1][1][0] == "negedge D"
    assert "setuphold" not in [task for task, _ in checks]

    assert_read_by_tools(tmp_path / "verilog" / "tc_schdfrbp_1.v", tmp_path)

    # No removal, so recovery is checked alone
    path = tmp_path / "no_removal.lib"
    path.write_text(without(head, "timing_type : removal_rising;") + tail)
    checks = checks_of(write_flop(tmp_path, lib=path))
    assert ("recovery", ["posedge RESET_B", "posedge CLK"]) in [(task, arguments[:2]) for task, arguments in checks]
    assert_read_by_tools(tmp_path / "verilog" / "tc_schdfrbp_1.v", tmp_path)


def test_library_without_constraints_writes_no_notifier(tmp_path):
    text = CONSTRAINTS.read_text()
    while "timing_type : setup_rising;" in text or "_constraint (" in text:
        marker = next(item for item in ("constraint_2x2)", "width_2)") if f"_constraint ({item}" in text)
        text = without(text, f"_constraint ({marker}")
    path = tmp_path / "no_constraints.lib"
    path.write_text(text)
    model = write_flop(tmp_path, lib=path)
    print(model[model.index("\treg state;"):])
    assert "notifier" not in model and "$" not in model.split("`timescale")[1]
    assert "`ifndef" not in model and "timing check" not in model


def test_committed_liberty_writes_the_committed_models(tmp_path, monkeypatch):
    # Run from the checkout, as make verilog does, so that the header names lib/
    monkeypatch.chdir(ROOT)
    out = tmp_path / "verilog"
    print("writing every model from the committed typical Liberty")
    verilog.write(Path("lib/tc_sg13g2_typ_1p20V_25C.lib"), out)
    for model in sorted((ROOT / "verilog").glob("*.v")):
        assert (out / model.name).read_bytes() == model.read_bytes(), f"{model.name} differs"


def edited_constraints(tmp_path, old, new, count=1):
    return edited(tmp_path, old, new, source=CONSTRAINTS, count=count)


@pytest.mark.parametrize("hold, passes", [("-0.0999", True), ("-0.1", False), ("-0.1001", False)],
                         ids=["window just open", "no window", "just past"])
def test_setup_and_hold_must_leave_a_window(tmp_path, hold, passes):
    path = edited_constraints(tmp_path, 'values ("0.15, 0.12", "0.45, 0.4")', 'values ("0.1, 0.1", "0.1, 0.1")')
    path.write_text(path.read_text().replace('values ("-0.06, 0.03", "-0.19, -0.1")',
                                             f'values ("{hold}, {hold}", "{hold}, {hold}")', 1))
    print(f"setup 0.1 ns and hold {hold} ns")
    if passes:
        assert checks_of(write_flop(tmp_path, lib=path))[0][1][2:4] == ["0.1", hold]
        return
    with pytest.raises(VerilogError) as error:
        write_flop(tmp_path, lib=path)
    print(error.value)
    assert "of posedge D at posedge CLK leave no window, because their sum is not positive" in str(error.value)


@pytest.mark.parametrize("hold, passes", [("0", True), ("-0.001", False)], ids=["zero", "just negative"])
def test_lone_hold_takes_no_negative_limit(tmp_path, hold, passes):
    text = without(CONSTRAINTS.read_text(), "timing_type : setup_rising;")
    for values in ('values ("-0.06, 0.03", "-0.19, -0.1")', 'values ("-0.04, 0.07", "-0.25, -0.12")'):
        text = text.replace(values, f'values ("{hold}, {hold}", "{hold}, {hold}")', 1)
    path = tmp_path / "lone_hold.lib"
    path.write_text(text)
    print(f"hold of D rise {hold} ns without a setup group")
    if passes:
        assert checks_of(write_flop(tmp_path, lib=path))[0] == ("hold", ["posedge CLK", "posedge D", "0", "notifier"])
        return
    with pytest.raises(VerilogError, match=r"hold of posedge D at posedge CLK is -0.001 ns, and a negative limit "
                                           r"is written only in \$setuphold beside a setup limit"):
        write_flop(tmp_path, lib=path)


@pytest.mark.parametrize("width, passes", [("0.001", True), ("0", False), ("-0.001", False)],
                         ids=["just positive", "zero", "negative"])
def test_pulse_width_must_be_positive(tmp_path, width, passes):
    path = edited_constraints(tmp_path, 'values ("0.11, 2.08")', f'values ("{width}, {width}")')
    print(f"RESET_B low width {width} ns")
    if passes:
        assert ("width", ["negedge RESET_B", width, "0", "notifier"]) in checks_of(write_flop(tmp_path, lib=path))
        return
    with pytest.raises(VerilogError, match="a pulse width must be positive"):
        write_flop(tmp_path, lib=path)


@pytest.mark.parametrize("old, new, message", [
    ('values ("0.15, 0.12", "0.45, 0.4")', 'values ("0.15, 0.12", "0.45")', "row 2 of rise_constraint has 1 values"),
    ('values ("0.15, 0.12", "0.45, 0.4")', 'values ("0.15, 0.12", "0.45, O.4")', "'O.4', which is not a number"),
    ('fall_constraint (width_2) { values', 'fall_constraint (width_9) { values', "template width_9"),
    ('timing_type : setup_rising;\n        rise_constraint (constraint_2x2) { index_1 ("0.0186, 1.263"); '
     'index_2 ("0.0186, 1.263"); values ("0.15, 0.12", "0.45, 0.4"); }\n'
     '        fall_constraint (constraint_2x2) { index_1 ("0.0186, 1.263"); index_2 ("0.0186, 1.263"); '
     'values ("0.18, 0.14", "0.52, 0.47"); }\n',
     "timing_type : setup_rising;\n", "has no rise_constraint or fall_constraint"),
    ('index_1 ("0.0186, 1.263"); index_2', 'index_1 ("0.0967, 1.263"); index_2',
     "does not reach 0.0966 in index_1 (0.0967, 1.263)"),
], ids=["short row", "not a number", "unknown template", "no table", "point outside the index"])
def test_garbled_constraint_table_fails(tmp_path, capsys, old, new, message):
    path = edited_constraints(tmp_path, old, new)
    status = verilog.main(["--lib", str(path), "--out", str(tmp_path / "out")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and f"{path}:" in error and message in error
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("old, new, message", [
    ('timing_type : setup_rising;', 'timing_type : setup_rising;\n        when : "RESET_B";',
     "has a when, which is not translated"),
    ('timing_type : setup_rising;', 'timing_type : setup_falling;', "times negedge CLK, but the ff group is clocked "
                                                                    "on posedge CLK"),
    ('related_pin : "CLK";\n        timing_type : recovery_rising;\n        rise_constraint',
     'related_pin : "CLK";\n        timing_type : recovery_rising;\n        fall_constraint',
     "times the negedge of RESET_B, which asserts it"),
    ('timing_type : hold_rising;', 'timing_type : removal_rising;', "lies on a pin that is no clear or preset"),
    ('related_pin : "RESET_B";\n        timing_type : min_pulse_width;',
     'related_pin : "CLK";\n        timing_type : min_pulse_width;', "must be related to its own pin"),
    ('timing_type : recovery_rising;', 'timing_type : removal_rising;', "is given twice"),
], ids=["when", "other clock edge", "recovery on the asserting edge", "removal on data", "width of another pin",
        "group twice"])
def test_check_that_disagrees_with_the_flop_fails(tmp_path, old, new, message):
    path = edited_constraints(tmp_path, old, new)
    with pytest.raises(VerilogError) as error:
        write_flop(tmp_path, lib=path)
    print(error.value)
    assert message in str(error.value) and str(error.value).startswith(f"{path}:")


def test_constraint_on_a_cell_without_flop_fails(tmp_path):
    path = edited(tmp_path, "pin (A) { direction : input; capacitance : 0.003; }",
                  'pin (A) { direction : input; capacitance : 0.003;\n'
                  '      timing () { related_pin : "A"; timing_type : min_pulse_width;\n'
                  '        rise_constraint (scalar) { values ("0.2"); } }\n    }')
    with pytest.raises(VerilogError, match="lies in tc_schinv_1, which has no ff group"):
        write(tmp_path, lib=path, cells=["tc_schinv_1"])


# Simulation of the checks

def assert_read_by_tools(model, folder):
    """Compile a model with iverilog -g2005 and read it with yosys, neither with a complaint."""
    result = subprocess.run([tool("iverilog"), "-g2005", "-Wall", "-o", str(folder / "model.vvp"), str(model)],
                            capture_output=True, text=True)
    print(f"iverilog -g2005 {model.name}: {result.returncode} {result.stderr.strip()}")
    assert result.returncode == 0 and result.stderr == ""
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_verilog {model}; proc; check -assert"],
                            capture_output=True, text=True)
    print(f"yosys {model.name}: {result.returncode} {result.stderr.strip()}")
    assert result.returncode == 0, result.stdout + result.stderr


def test_models_with_checks_are_read_by_iverilog_and_yosys(tmp_path):
    out = write(tmp_path, lib=CONSTRAINTS, cells=FLOPS)
    for model in sorted(out.glob("*.v")) + sorted((ROOT / "verilog").glob("*.v")):
        assert_read_by_tools(model, tmp_path)


def test_iverilog_ignores_the_checks(tmp_path):
    out = write(tmp_path, lib=CONSTRAINTS, cells=["tc_schdfrbp_1"])
    result = subprocess.run([tool("iverilog"), "-g2005", "-gspecify", "-o", str(tmp_path / "model.vvp"),
                             str(out / "tc_schdfrbp_1.v")], capture_output=True, text=True)
    notices = [line for line in result.stderr.splitlines() if "Timing checks are not supported" in line]
    print(f"iverilog -gspecify: {len(notices)} notices, for example {notices[:1]}")
    assert result.returncode == 0 and len(notices) == 6


def run_notifier_bench(tmp_path, defines=()):
    model = write(tmp_path, lib=CONSTRAINTS, cells=["tc_schdfrbp_1"]) / "tc_schdfrbp_1.v"
    image = tmp_path / "notifier_tb.vvp"
    command = [tool("iverilog"), "-g2005", "-gspecify", *[f"-D{name}" for name in defines], "-s", "notifier_tb",
               "-o", str(image), str(NOTIFIER_BENCH), str(model)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^notifier_tb: (.+): (.+)$", result.stdout, re.MULTILINE))
    print("\n".join(f"{key}: {value}" for key, value in found.items()))
    return found


def test_setup_violation_gives_x_in_plain_use(tmp_path):
    found = run_notifier_bench(tmp_path)
    # Icarus Verilog performs no timing check, so the bench toggles the notifier as a simulator that does would
    assert found["clean edge"] == "notifier x q 1"
    assert found["setup violation"] == "notifier x q 0"
    assert found["notifier toggled"] == "notifier 0 q x"
    assert found["toggled under clear"] == "notifier 1 q 0"
    assert found["clean edge after"] == "notifier 1 q 1"


def test_setup_violation_keeps_the_state_for_the_block_testbench(tmp_path):
    found = run_notifier_bench(tmp_path, defines=["TC_VIOLATION_KEEPS_STATE"])
    assert found["setup violation"] == "notifier x q 0"
    assert found["notifier toggled"] == "notifier 0 q 0"
    assert found["toggled under clear"] == "notifier 1 q 0"
    assert found["clean edge after"] == "notifier 1 q 1"


def block_command(tmp_path, cells, preprocess=False, models_first=False):
    sources = [ROOT / "block" / "tb" / "capture16_tb.v", ROOT / "block" / "rtl" / "capture16.v"]
    sources = cells + sources if models_first else sources + cells
    output = ["-E", "-o", str(tmp_path / "preprocessed.v")] if preprocess else \
        ["-o", str(tmp_path / "capture16_tb.vvp")]
    return [tool("iverilog"), "-g2012", "-Wall", "-s", "capture16_tb", *output, *map(str, sources)]


def test_block_testbench_defines_keep_state_for_the_models(tmp_path):
    out = write(tmp_path, lib=CONSTRAINTS, cells=FLOPS)
    cells = [ROOT / "verilog" / "tc_schinv_1.v", out / "tc_schdfrbp_1.v", out / "tc_schsdfrbp_1.v"]
    for models_first, blocks in ((False, 0), (True, 2)):
        order = "models first" if models_first else "testbench first, as make block-sim has it"
        result = subprocess.run(block_command(tmp_path, cells, preprocess=True, models_first=models_first),
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        text = (tmp_path / "preprocessed.v").read_text()
        print(f"{order}: {text.count('always @(notifier)')} violation blocks")
        assert text.count("module tc_schdfrbp_1") == text.count("module tc_schsdfrbp_1") == 1
        assert text.count("reg notifier;") == 2 and text.count("always @(notifier)") == blocks


def test_block_testbench_passes_with_models_that_carry_checks(tmp_path):
    out = write(tmp_path, lib=CONSTRAINTS, cells=FLOPS)
    cells = [ROOT / "verilog" / "tc_schinv_1.v", out / "tc_schdfrbp_1.v", out / "tc_schsdfrbp_1.v"]
    print("compiling the block testbench with models that carry checks")
    compiled = subprocess.run(block_command(tmp_path, cells), capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    print("running it")
    result = subprocess.run([tool("vvp"), "-n", str(tmp_path / "capture16_tb.vvp"), "+seed=1"], capture_output=True,
                            text=True, timeout=120)
    lines = [line.strip() for line in (result.stdout + result.stderr).splitlines()]
    print(next((line for line in lines if line.startswith("capture16_tb: edges")), "no summary line"))
    assert result.returncode == 0 and "PASS" in lines and "FAIL" not in lines


# Unknown levels against the kit's models

KIT_FOLDER = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"
KIT_FILES = ("sg13g2_stdcell.v", "sg13g2_udp.v")
KIT_FLOPS = {"tc_schdfrbp_1": "sg13g2_dfrbp_1", "tc_schsdfrbp_1": "sg13g2_sdfrbp_1"}
TYPICAL = ROOT / "lib" / "tc_sg13g2_typ_1p20V_25C.lib"

# Scan pins stay in functional mode unless a case drives them
SCAN_HELD = {"SCE": "0", "SCD": "0"}


def kit_files(pdk_root):
    """The kit's cell and UDP files, or a failure that names what is missing."""
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the kit's Verilog models cannot be found")
    folder = Path(pdk_root) / KIT_FOLDER
    missing = [name for name in KIT_FILES if not (folder / name).is_file()]
    if missing:
        pytest.fail(f"{folder}: no {', '.join(missing)}, so the models cannot be compared with the kit's")
    return [folder / name for name in KIT_FILES]


def kit_module(files, name):
    if not any(re.search(rf"^\s*module\s+{name}\b", path.read_text(), re.MULTILINE) for path in files):
        pytest.fail(f"the kit's models ({', '.join(str(path) for path in files)}) have no module {name}")
    return name


def written_flops(tmp_path):
    """{cell: (model, inputs, outputs)} of every flip-flop that the generator writes from the typical Liberty."""
    library = liberty_reader.read(TYPICAL)
    names = [name for name, group in liberty_reader.cells(library).items() if group.children("ff")]
    out = tmp_path / "verilog"
    verilog.write(TYPICAL, out, schematics=SCHEMATICS)
    found = {}
    for name in names:
        model = out / f"{name}.v"
        text = model.read_text()
        found[name] = (model, re.findall(r"^\tinput (\w+);$", text, re.MULTILINE),
                       re.findall(r"^\toutput (\w+);$", text, re.MULTILINE))
    print(f"flip-flops written from {TYPICAL.name}: {', '.join(found)}")
    assert found, f"{TYPICAL.name} has no flip-flop"
    return found


def step_bench(instances, inputs, outputs, steps):
    """Testbench that sets one input a step and prints the outputs of every instance after each step."""
    wires = [f"{prefix}_{pin}" for _, prefix in instances for pin in outputs]
    lines = ["`timescale 1ns/1ps", "module x_tb;", f"\treg {', '.join(inputs)};", f"\twire {', '.join(wires)};"]
    for module, prefix in instances:
        links = [f".{pin}({prefix}_{pin})" for pin in outputs] + [f".{pin}({pin})" for pin in inputs]
        lines.append(f"\t{module} {prefix} ({', '.join(links)});")
    formats = " ".join(f"{prefix} %b" for _, prefix in instances)
    levels = ", ".join("{" + ", ".join(f"{prefix}_{pin}" for pin in outputs) + "}" for _, prefix in instances)
    lines.append("\tinitial begin")
    for number, (pin, level) in enumerate(steps):
        lines.append(f"\t\t#1 {pin} = 1'b{level};")
        lines.append(f'\t\t#1 $display("x_tb: step {number} {formats}", {levels});')
    lines += ["\t\t$finish;", "\tend", "endmodule", ""]
    return "\n".join(lines)


def run_steps(tmp_path, name, sources, instances, inputs, outputs, steps):
    """Output levels of each instance after each step, from one Icarus run."""
    bench = tmp_path / f"{name}_tb.v"
    bench.write_text(step_bench(instances, inputs, outputs, steps))
    image = tmp_path / f"{name}_tb.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-s", "x_tb", "-o", str(image), str(bench),
                               *map(str, sources)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    pattern = "".join(rf" {prefix} ([01xz]+)" for _, prefix in instances)
    rows = re.findall(rf"^x_tb: step \d+{pattern}$", result.stdout, re.MULTILINE)
    assert len(rows) == len(steps), f"{len(rows)} of {len(steps)} steps printed:\n{result.stdout}"
    return [(row,) if isinstance(row, str) else row for row in rows]


def run_beside_the_kit(tmp_path, cell, model, inputs, outputs, steps):
    """(kit levels, our levels) of the outputs after each step, from one Icarus run of both models."""
    files = kit_files(os.environ.get("PDK_ROOT"))
    kit = kit_module(files, KIT_FLOPS.get(cell) or pytest.fail(f"{cell} has no matching kit flip-flop in KIT_FLOPS"))
    return run_steps(tmp_path, f"x_{cell}", [model, *files], [(kit, "kit"), (cell, "ours")], inputs, outputs, steps)


def fault(kit, ours):
    """Where our outputs give a level that the kit's do not, or None."""
    for kit_level, our_level in zip(kit, ours):
        if our_level == "z":
            return "floating"
        if kit_level in "xz" and our_level in "01":
            return "more optimistic"
        if kit_level in "01" and our_level in "01" and kit_level != our_level:
            return "other level"
    return None


def x_cases(inputs):
    """{case: (steps, our Q at the last step)}, each case starting from a clear."""
    held = [("RESET_B", "0")] + [(pin, SCAN_HELD[pin]) for pin in inputs if pin in SCAN_HELD]
    start = held + [("CLK", "0"), ("D", "0"), ("RESET_B", "1")]
    one = start + [("D", "1"), ("CLK", "1"), ("CLK", "0")]
    cases = {
        "RESET_B 1 to x with Q 1": (one + [("RESET_B", "x")], "x"),
        "RESET_B 1 to z with Q 1": (one + [("RESET_B", "z")], "x"),
        "CLK 0 to x with D 1 and Q 0": (start + [("D", "1"), ("CLK", "x")], "x"),
        "CLK 0 to x and x to 1 with D 1 and Q 0": (start + [("D", "1"), ("CLK", "x"), ("CLK", "1")], "x"),
        "CLK x to 1 with D 1 and Q 0, cleared while CLK was x":
            (held + [("CLK", "x"), ("D", "1"), ("RESET_B", "1"), ("CLK", "1")], "x"),
        "CLK 1 to x with D 1 and Q 0": (start + [("CLK", "1"), ("D", "1"), ("CLK", "x")], "x"),
        "CLK 1 to x and x to 0 with D 1 and Q 0": (start + [("CLK", "1"), ("D", "1"), ("CLK", "x"), ("CLK", "0")], "x"),
        "CLK 0 to x and x to 1 with D 0 and Q 0": (start + [("CLK", "x"), ("CLK", "1")], "0"),
    }
    if "SCE" in inputs:
        cases["SCE x with D 1 and SCD 0 at a rising edge"] = (start + [("D", "1"), ("SCE", "x"), ("CLK", "1")], "x")
        cases["SCE x with D 0 and SCD 1 at a rising edge, Q 1"] = \
            (one + [("D", "0"), ("SCD", "1"), ("SCE", "x"), ("CLK", "1")], "x")
        cases["CLK 0 to x with SCE 1, SCD 1 and Q 0"] = (start + [("SCE", "1"), ("SCD", "1"), ("CLK", "x")], "x")
    return cases


def test_unknown_levels_are_never_more_optimistic_than_the_kit(tmp_path):
    failures = []
    for cell, (model, inputs, outputs) in written_flops(tmp_path).items():
        cases = x_cases(inputs)
        steps = [step for case_steps, _ in cases.values() for step in case_steps]
        rows = iter(run_beside_the_kit(tmp_path, cell, model, inputs, outputs, steps))
        print(f"{cell} beside {KIT_FLOPS[cell]}, outputs {' '.join(outputs)}")
        for case, (case_steps, wanted) in cases.items():
            levels = [next(rows) for _ in case_steps]
            found = [(number, fault(*row)) for number, row in enumerate(levels) if fault(*row)]
            kit, ours = levels[-1]
            verdict = ", ".join(f"{what} at step {number + 1}" for number, what in found) or "no more optimistic"
            if ours[0] != wanted:
                verdict += f", Q {ours[0]} where {wanted} is wanted"
            print(f"  {case}: kit {kit}, ours {ours}: {verdict}")
            if found or ours[0] != wanted:
                failures.append(f"{cell}: {case}: {verdict}")
    assert not failures, "\n".join(failures)


def random_walk(inputs, count, seed):
    """Steps that set one input at a time, mostly to 0 or 1."""
    draw = random.Random(seed)
    held = [(pin, SCAN_HELD[pin]) for pin in inputs if pin in SCAN_HELD]
    steps = held + [("RESET_B", "0"), ("CLK", "0"), ("D", "0"), ("RESET_B", "1")]
    while len(steps) < count:
        pin = draw.choice(inputs)
        steps.append((pin, draw.choices("01xz", weights=(40, 40, 15, 5))[0]))
    return steps


def test_random_walk_is_never_more_optimistic_than_the_kit(tmp_path):
    failures = []
    for cell, (model, inputs, outputs) in written_flops(tmp_path).items():
        steps = random_walk(inputs, 3000, seed=15)
        rows = run_beside_the_kit(tmp_path, cell, model, inputs, outputs, steps)
        found = [number for number, row in enumerate(rows) if fault(*row)]
        pessimistic = sum(kit[0] in "01" and ours[0] not in "01" for kit, ours in rows)
        print(f"{cell} beside {KIT_FLOPS[cell]}: {len(steps)} steps, {len(found)} where ours is more optimistic or "
              f"at the other level, {pessimistic} where ours has Q at x and the kit a level")
        for number in found[:5]:
            history = ", ".join(f"{pin}={level}" for pin, level in steps[max(0, number - 5):number + 1])
            kit, ours = rows[number]
            failures.append(f"{cell} step {number}: {fault(kit, ours)}, kit {kit} ours {ours} after {history}")
    assert not failures, "\n".join(failures)


def test_missing_kit_models_fail(tmp_path):
    for root in (None, "", str(tmp_path / "nokit")):
        with pytest.raises(pytest.fail.Exception) as error:
            kit_files(root)
        print(error.value)
    folder = tmp_path / "nokit" / KIT_FOLDER
    folder.mkdir(parents=True)
    (folder / "sg13g2_stdcell.v").write_text("module sg13g2_inv_1 (Y, A);\nendmodule\n")
    with pytest.raises(pytest.fail.Exception, match="no sg13g2_udp.v"):
        kit_files(str(tmp_path / "nokit"))
    (folder / "sg13g2_udp.v").write_text("")
    files = kit_files(str(tmp_path / "nokit"))
    with pytest.raises(pytest.fail.Exception, match="have no module sg13g2_dfrbp_1"):
        kit_module(files, "sg13g2_dfrbp_1")
    assert kit_module(files, "sg13g2_inv_1") == "sg13g2_inv_1"


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="iverilog is not on the path"):
        tool("iverilog")


def variant_model(tmp_path, ff_text, ports, extra_pins=""):
    """Model of the compact case's flip-flop with another ff group, written to a file."""
    path = edited(tmp_path, 'ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }',
                  ff_text + extra_pins)
    library = liberty_reader.read(path)
    cell = liberty_reader.cell(library, "tc_schdfrbp_1")
    model = tmp_path / "tc_schdfrbp_1.v"
    model.write_text(verilog.module_text(library, cell, liberty_reader.units(library), ports, path.name))
    return model


@pytest.mark.parametrize("first, second, winner", [("L", "H", "0"), ("H", "L", "1")],
                         ids=["clear wins", "preset wins"])
def test_clear_and_preset_at_x(tmp_path, first, second, winner):
    ports = ["Q", "Q_N", "CLK", "D", "RESET_B", "SET_B"]
    ff = (f'ff (IQ, IQN) {{ clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; preset : "!SET_B"; '
          f'clear_preset_var1 : {first}; clear_preset_var2 : {second}; }}')
    model = variant_model(tmp_path, ff, ports, "\n    pin (SET_B) { direction : input; capacitance : 0.004; }")
    loser = "1" if winner == "0" else "0"
    winner_pin, loser_pin = ("RESET_B", "SET_B") if winner == "0" else ("SET_B", "RESET_B")
    idle = [("CLK", "0"), ("D", "0"), ("RESET_B", "1"), ("SET_B", "1")]
    cases = {
        "both asserted": (idle + [("RESET_B", "0"), ("SET_B", "0")], winner),
        f"{winner_pin} asserted, {loser_pin} x": (idle + [(winner_pin, "0"), (loser_pin, "x")], winner),
        f"{loser_pin} asserted, {winner_pin} x": (idle + [(loser_pin, "0"), (winner_pin, "x")], "x"),
        f"{loser_pin} x with Q {loser}": (idle + [(loser_pin, "0"), (loser_pin, "1"), (loser_pin, "x")], loser),
        f"{loser_pin} x with Q {winner}": (idle + [(winner_pin, "0"), (winner_pin, "1"), (loser_pin, "x")], "x"),
        f"{winner_pin} z with Q {winner}": (idle + [(winner_pin, "0"), (winner_pin, "1"), (winner_pin, "z")], winner),
    }
    steps = [step for case_steps, _ in cases.values() for step in case_steps]
    rows = iter(run_steps(tmp_path, "set_reset", [model], [("tc_schdfrbp_1", "ours")], ports[2:], ports[:2], steps))
    print(f"clear_preset_var1 {first}, clear_preset_var2 {second}")
    found = {}
    for case, (case_steps, wanted) in cases.items():
        found[case] = [next(rows) for _ in case_steps][-1][0]
        print(f"  {case}: Q Q_N {found[case]}, Q {wanted} wanted")
    assert {case: levels[0] for case, levels in found.items()} == {case: wanted for case, (_, wanted) in cases.items()}


def test_falling_edge_flop_at_x(tmp_path):
    ports = ["Q", "Q_N", "CLK", "D", "RESET_B"]
    model = variant_model(tmp_path, 'ff (IQ, IQN) { clocked_on : "!CLK"; next_state : "D"; clear : "!RESET_B"; }',
                          ports)
    text = model.read_text()
    assert "\talways @(negedge CLK or negedge RESET_B)" in text
    start = [("CLK", "1"), ("D", "0"), ("RESET_B", "0"), ("RESET_B", "1"), ("D", "1")]
    cases = {
        "CLK 1 to 0 with D 1": (start + [("CLK", "0")], "1"),
        "CLK 0 to 1 with D 1 and Q 0":
            ([("CLK", "0"), ("D", "0"), ("RESET_B", "0"), ("RESET_B", "1"), ("D", "1"), ("CLK", "1")], "0"),
        "CLK 1 to x with D 1 and Q 0": (start + [("CLK", "x")], "x"),
        "CLK x to 1 with D 1 and Q 0, cleared while CLK was x":
            ([("RESET_B", "0"), ("CLK", "x"), ("D", "1"), ("RESET_B", "1"), ("CLK", "1")], "x"),
        "CLK 1 to x with D 0 and Q 0": (start + [("D", "0"), ("CLK", "x")], "0"),
        "D z at a falling edge": (start + [("D", "z"), ("CLK", "0")], "x"),
    }
    steps = [step for case_steps, _ in cases.values() for step in case_steps]
    rows = iter(run_steps(tmp_path, "falling", [model], [("tc_schdfrbp_1", "ours")], ports[2:], ports[:2], steps))
    found = {}
    for case, (case_steps, wanted) in cases.items():
        found[case] = [next(rows) for _ in case_steps][-1][0]
        print(f"  {case}: Q Q_N {found[case]}, Q {wanted} wanted")
    assert {case: levels[0] for case, levels in found.items()} == {case: wanted for case, (_, wanted) in cases.items()}
