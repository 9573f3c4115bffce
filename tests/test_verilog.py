# Verilog model tests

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
        groups = sum(len(liberty_reader.timings(pin)) for pin in liberty_reader.pins(cell).values())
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
    groups = sum(len(liberty_reader.timings(pin)) for pin in liberty_reader.pins(cell).values())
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


def test_constraints_are_listed_in_the_header(tmp_path):
    path = edited(tmp_path, "pin (D) { direction : input; capacitance : 0.002; }",
                  'pin (D) { direction : input; capacitance : 0.002;\n'
                  '      timing () { related_pin : "CLK"; timing_type : setup_rising; }\n'
                  '      timing () { related_pin : "CLK"; timing_type : hold_rising; }\n    }')
    text = (write(tmp_path, lib=path, cells=["tc_schdfrbp_1"]) / "tc_schdfrbp_1.v").read_text()
    assert "//   setup_rising of D from CLK\n//   hold_rising of D from CLK\n" in text
    assert "$setup" not in text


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
