# Unbuffered input check tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

from thresh.block import unbuffered

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BUS = CASES / "capture16_bus.v"
ESCAPED = CASES / "capture16_escaped.v"

# How the capture flop of channel 3 takes its pin in either form of the ports
PIN_3 = {BUS: ".D(pin[3])", ESCAPED: ".D(\\pin[3] )"}


def command(argv, capsys):
    capsys.readouterr()
    code = unbuffered.main([str(argument) for argument in argv])
    output = capsys.readouterr()
    print(output.err + output.out)
    return code, output.out, output.err


def variant(tmp_path, source, *changes):
    """Write a copy of a case netlist with each text replaced once."""
    text = source.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not once in {source.name}"
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def lines_of(out):
    return {line.split()[0]: line for line in out.splitlines()}


def add(text):
    """Insert text before endmodule."""
    return ("endmodule", text + "\nendmodule")


@pytest.mark.parametrize("netlist, cell", [(BUS, "tc_schsdfrbp_1"), (ESCAPED, "tc_schdfrbp_1")])
def test_good_netlist_passes_in_either_form_of_the_ports(capsys, netlist, cell):
    code, out, err = command([netlist], capsys)
    assert code == 0
    lines = lines_of(out)
    assert list(lines) == list(unbuffered.PORTS)
    assert lines["pin[3]"].split() == ["pin[3]", "ok", "net", "pin[3]", "loads", "channel[3].capture/D", f"({cell})"]
    assert lines["rst_n"].split() == ["rst_n", "ok", "net", "rst_n", "loads", "reset_schmitt/A", "(tc_schinv_1)"]
    assert "every one of the 17 ports drives exactly one Schmitt input" in err


@pytest.mark.parametrize("netlist", [BUS, ESCAPED])
def test_buffer_between_pin_3_and_its_flop_fails(capsys, tmp_path, netlist):
    path = variant(tmp_path, netlist, (PIN_3[netlist], ".D(buffered3)"),
                   add(f" wire buffered3;\n sg13g2_buf_1 input4 ({PIN_3[netlist].replace('.D', '.A')},\n"
                       "    .X(buffered3));"))
    code, out, err = command([path], capsys)
    assert code == 1
    lines = lines_of(out)
    assert "loads input4/A (sg13g2_buf_1)  (not the Schmitt input D of a tc_ cell)" in lines["pin[3]"]
    assert [port for port, line in lines.items() if " fail " in line] == ["pin[3]"]
    assert "1 of 17 ports fail: pin[3]" in err


def test_second_load_on_rst_n_fails(capsys, tmp_path):
    path = variant(tmp_path, BUS, add(" wire spare_y;\n sg13g2_inv_1 spare (.Y(spare_y),\n    .A(rst_n));"))
    code, out, err = command([path], capsys)
    assert code == 1
    line = lines_of(out)["rst_n"]
    assert "loads reset_schmitt/A (tc_schinv_1), spare/A (sg13g2_inv_1)" in line
    assert "(2 loads, where exactly one is allowed)" in line
    assert "1 of 17 ports fail: rst_n" in err


def test_output_port_on_rst_n_through_an_assign_is_a_second_load(capsys, tmp_path):
    path = variant(tmp_path, BUS, add(" assign irq = rst_n;"))
    code, out, _ = command([path], capsys)
    assert code == 1
    line = lines_of(out)["rst_n"]
    assert "net rst_n = irq" in line
    assert "loads reset_schmitt/A (tc_schinv_1), port output irq  (2 loads" in line


def test_renamed_net_through_an_assign_still_passes(capsys, tmp_path):
    path = variant(tmp_path, BUS, (".D(pin[6])", ".D(noisy6)"), add(" wire noisy6;\n assign noisy6 = pin[6];"))
    code, out, _ = command([path], capsys)
    assert code == 0
    assert "net pin[6] = noisy6" in lines_of(out)["pin[6]"]


def test_missing_port_fails(capsys, tmp_path):
    path = variant(tmp_path, ESCAPED, ("    \\pin[7] ,\n", ""), (" input \\pin[7] ;", " wire \\pin[7] ;"))
    code, out, err = command([path], capsys)
    assert code == 1
    assert lines_of(out)["pin[7]"].split() == ["pin[7]", "fail", "no", "such", "port"]
    assert "1 of 17 ports fail: pin[7]" in err


def test_port_without_load_fails(capsys, tmp_path):
    path = variant(tmp_path, BUS, (".D(pin[5])", ".D(scan_in)"))
    code, out, _ = command([path], capsys)
    assert code == 1
    assert lines_of(out)["pin[5]"].endswith("loads none  (no load)")


@pytest.mark.parametrize("changes, port", [
    # A scan flop's SCD is not behind the Schmitt core
    (((".D(pin[4])", ".D(captured3)"), (".SCD(captured3)", ".SCD(pin[4])")), "pin[4]"),
    # rst_n must reach an A, not a capture flop's D
    (((".A(rst_n)", ".A(scan_in)"), (".D(pin[0])", ".D(rst_n)")), "rst_n"),
])
def test_wrong_pin_of_a_tc_cell_fails(capsys, tmp_path, changes, port):
    code, out, _ = command([variant(tmp_path, BUS, *changes)], capsys)
    assert code == 1
    assert "(not the Schmitt input" in lines_of(out)[port]


def test_schmitt_inputs_include_the_coming_cells():
    coming = {"tc_schdfsbp_1": "D", "tc_schdfbbp_1": "D", "tc_schedfrbp_1": "D", "tc_schbuf_1": "A",
              "tc_schinv_4": "A", "tc_schdfrbp_2": "D", "tc_schsdfrbp_2": "D"}
    print(unbuffered.SCHMITT_INPUTS)
    assert coming.items() <= unbuffered.SCHMITT_INPUTS.items()
    assert len(unbuffered.PORTS) == 17


@pytest.mark.parametrize("netlist, message", [
    (CASES / "capture16_truncated.v", "yosys could not read it"),
    (CASES / "nothing.v", "no such file"),
])
def test_unreadable_netlist_fails(capsys, netlist, message):
    code, out, err = command([netlist], capsys)
    assert code == 1
    assert out == ""
    assert message in err


@pytest.mark.parametrize("text, message", [
    (" assign irq = level[0] | level[1];", "$or is not a cell instance"),
    (" sg13g2_inv_1 spare (rst_n, irq);", "spare is connected by position"),
    (" sg13g2_inv_1 spare (.A(rst_nn),\n    .Y(irq));", "could not read it"),
    ("endmodule\nmodule spare (a);\n input a;", "holds 2 modules"),
])
def test_construct_outside_a_flat_netlist_fails(capsys, tmp_path, text, message):
    code, _, err = command([variant(tmp_path, BUS, add(text))], capsys)
    assert code == 1
    assert message in err


def test_missing_yosys_fails(capsys, monkeypatch):
    monkeypatch.setenv("PATH", "")
    code, _, err = command([BUS], capsys)
    assert code == 1
    assert "yosys is not on PATH" in err


def test_command_line():
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    for netlist, expected in ((BUS, 0), (CASES / "nothing.v", 1)):
        result = subprocess.run([sys.executable, "-m", "thresh.block.unbuffered", str(netlist)],
                                capture_output=True, text=True, env=environment)
        print(result.stderr)
        assert result.returncode == expected


# Final netlist of capture16 from block/flow.sh, copied from build/block/results
FINAL = Path(__file__).parent / "fixtures" / "capture16_6_final.v"


def test_final_netlist_of_the_flow_passes(capsys):
    code, out, err = command([FINAL], capsys)
    assert code == 0
    lines = lines_of(out)
    assert list(lines) == list(unbuffered.PORTS)
    assert lines["rst_n"].split()[-2:] == ["reset_input/A", "(tc_schinv_1)"]


def test_final_netlist_with_a_port_buffer_fails(capsys, tmp_path):
    text = FINAL.read_text()
    old = ".D(pin[3])"
    assert text.count(old) == 1
    buffered = text.replace(old, ".D(pin3_buffered)").replace(
        "endmodule", " wire pin3_buffered;\n sg13g2_buf_1 input_buffer (.A(pin[3]),\n    .X(pin3_buffered));\nendmodule")
    path = tmp_path / "buffered.v"
    path.write_text(buffered)
    code, out, err = command([path], capsys)
    assert code == 1
    assert lines_of(out)["pin[3]"].split()[1] == "fail"
