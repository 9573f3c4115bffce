# Specification reader

import tomllib
from dataclasses import dataclass
from pathlib import Path

from thresh.study.single_sweep import PROCESSES

SPECIFICATION = Path("signoff/thresh.limits.toml")


class SpecificationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def read(path=SPECIFICATION):
    """The specification's TOML and its corners by name."""
    path = Path(path)
    if not path.is_file():
        raise SpecificationError(f"specification {path} does not exist")
    try:
        text = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecificationError(f"{path}: not valid TOML ({error})") from None

    # Read the corners
    corners = {}
    for entry in text.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]), float(entry["vdd"]))
        except (KeyError, TypeError, ValueError):
            raise SpecificationError(f"{path}: corner {entry!r} lacks a name, process, temp or vdd") from None
        if corner.process not in PROCESSES:
            raise SpecificationError(f"{path}: corner {corner.name} has unknown process {corner.process!r}")
        corners[corner.name] = corner
    if not corners:
        raise SpecificationError(f"{path}: no [[corner]]")
    return text, corners
