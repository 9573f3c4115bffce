# ngspice set-up and logs for the kit

import re
from pathlib import Path

KIT = "ihp-sg13g2"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SpiceSetupError(RuntimeError):
    pass


def models_folder(pdk_root):
    return Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models"


def write_spiceinit(folder, pdk_root):
    """Load the kit's compiled models and keep ngspice on one thread."""
    osdi = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in OSDI_MODELS:
        path = osdi / model
        if not path.is_file():
            raise SpiceSetupError(f"kit model {path} is missing")
        lines.append(f"osdi {path}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def error_lines(log):
    return [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]


def failure_detail(log):
    """The first five error lines of an ngspice log, or its last ten lines when none says error."""
    return "\n".join(error_lines(log)[:5] or log.splitlines()[-10:])
