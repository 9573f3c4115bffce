# ngspice test helpers
import stat

from thresh import spice


def fake_kit(root):
    """Write empty kit models under root, enough for the ngspice set-up to pass."""
    ngspice = root / spice.KIT / "libs.tech" / "ngspice"
    (ngspice / "osdi").mkdir(parents=True)
    for model in spice.OSDI_MODELS:
        (ngspice / "osdi" / model).write_text("")
    (ngspice / "models").mkdir()
    (ngspice / "models" / "cornerMOSlv.lib").write_text("")
    return root


def fake_ngspice(folder, logs, exit_code=0, name="fake_ngspice"):
    """A stand-in for ngspice that prints the given logs, one per call."""
    script = folder / name
    counter = folder / "calls"
    counter.write_text("0")
    cases = "\n".join(
        f"  {index}) cat <<'LOG'\n{log}LOG\n  ;;" for index, log in enumerate(logs, start=1)
    )
    script.write_text(
        "#!/bin/bash\n"
        f"n=$(( $(cat {counter}) + 1 )); echo $n > {counter}\n"
        f'case $n in\n{cases}\n  *) echo "no more logs";;\nesac\n'
        f"exit {exit_code}\n"
    )
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script), counter


# A failed run whose error lines come before more than ten lines of chatter
ERROR_LINES = ["Error: unknown subckt: xdut y a vdd vss tc_nokit_1", "Error on line 9 or its substitute:"]
CHATTER = [f"Note: chatter line {number}" for number in range(1, 13)]
