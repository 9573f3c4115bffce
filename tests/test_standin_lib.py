# Stand-in Liberty tests
import shutil
import subprocess
from pathlib import Path

import pytest

from thresh.views import standin_lib

ROOT = Path(__file__).resolve().parents[1]
LEFS = [ROOT / "lef" / f"{name}.lef" for name in ("tc_schinv_1", "tc_schdfrbp_1")]


def written(tmp_path, lefs=LEFS):
    out = tmp_path / "build" / "standin.lib"
    standin_lib.write(lefs, out)
    return out.read_text()


def test_area_is_the_lef_size(tmp_path):
    print("writing the stand-in for tc_schinv_1 and tc_schdfrbp_1")
    text = written(tmp_path)
    # 8 sites of 0.48 um by 7.56 um, and 31 sites
    assert "cell (tc_schinv_1) {\n    area : 29.0304;" in text
    assert "cell (tc_schdfrbp_1) {\n    area : 112.4928;" in text


def test_functions_and_flop_group(tmp_path):
    text = written(tmp_path)
    assert 'function : "!A";' in text
    assert 'next_state : "D";' in text and 'clear : "!RESET_B";' in text
    assert "clock : true;" in text
    assert text.count("dont_use : true;") == 2
    assert "timing ()" not in text


def test_header_says_what_it_is(tmp_path):
    text = written(tmp_path)
    assert text.startswith("/* Stand-in Liberty written by thresh.views.standin_lib")
    assert "never committed" in text


def test_opensta_reads_it(tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA (sta) is not on the path")
    written(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {tmp_path / 'build' / 'standin.lib'}\n"
                      "puts [get_full_name [get_lib_cells tc_sg13g2_standin/tc_schdfrbp_1]]\nexit\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0 and "tc_schdfrbp_1" in result.stdout
    assert "Error" not in result.stdout + result.stderr


def test_two_macros_fail(tmp_path):
    lef = tmp_path / "two.lef"
    text = LEFS[0].read_text()
    lef.write_text(text + text.replace("MACRO tc_schinv_1", "MACRO tc_schinv_2"))
    with pytest.raises(standin_lib.StandinError, match="expected one MACRO, found 2"):
        standin_lib.read_lef(lef)


def test_missing_size_fails(tmp_path):
    lef = tmp_path / "nosize.lef"
    lef.write_text("\n".join(line for line in LEFS[0].read_text().splitlines() if "SIZE" not in line))
    with pytest.raises(standin_lib.StandinError, match="no SIZE"):
        standin_lib.read_lef(lef)


def test_cell_without_a_function_fails(tmp_path):
    lef = tmp_path / "nokit.lef"
    lef.write_text(LEFS[0].read_text().replace("tc_schinv_1", "tc_nokit_1"))
    with pytest.raises(standin_lib.StandinError, match="tc_nokit_1 has no entry"):
        written(tmp_path, [lef])


def test_outputs_that_differ_fail(tmp_path):
    lef = tmp_path / "renamed.lef"
    lef.write_text(LEFS[0].read_text().replace("PIN Y", "PIN Z").replace("END Y", "END Z"))
    with pytest.raises(standin_lib.StandinError, match="outputs in the LEF and in FUNCTIONS differ"):
        written(tmp_path, [lef])


def test_missing_lef_fails(tmp_path, capsys):
    status = standin_lib.main(["--lef", str(tmp_path / "absent.lef"), "--out", "build/standin_test.lib"])
    print(capsys.readouterr().err)
    assert status == 1


def test_out_of_build_is_refused(tmp_path, capsys):
    status = standin_lib.main(["--lef", str(LEFS[0]), "--out", str(tmp_path / "lib" / "x.lib")])
    assert status == 2
    assert "outside build/" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()
