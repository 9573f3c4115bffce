# Metal2 track access to LEF pins

import argparse
import math
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

DATABASE_MICRONS = 1000
SITE_WIDTH = 480
CELL_HEIGHT = 7560
SITES_FILE = "tc_sites.lef"

# Metal2 track pitch of the platform, dbu
TRACK_PITCH = 420

# Metal1 under a Via1 cut (0.19 um) with its 0.01 and 0.05 um enclosures
LANDING_WIDTH = 210
LANDING_HEIGHT = 290

# Cells step by whole sites, so the track grid lands on one of a few phases
PHASE_STEP = math.gcd(SITE_WIDTH, TRACK_PITCH)
PHASE_COUNT = TRACK_PITCH // PHASE_STEP

MINIMUM_TRACKS = 2
POWER_NAMES = ("VDD", "VSS")
POWER_USES = ("POWER", "GROUND")


class AccessError(Exception):
    """A LEF that cannot be checked for pin access."""


class LefReadError(AccessError):
    """The LEF file is missing or does not parse."""


class NoCellLefError(AccessError):
    """A LEF folder holds no cell LEF."""


@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = "SIGNAL"
    ports: list = field(default_factory=list)

    def rects(self, layer="Metal1"):
        return [rect for port in self.ports for rect_layer, rect in port if rect_layer == layer]

    def layers(self):
        return {rect_layer for port in self.ports for rect_layer, _ in port}

    @property
    def is_signal(self):
        return self.name not in POWER_NAMES and self.use not in POWER_USES


@dataclass
class LefMacro:
    name: str
    size: tuple = (0, 0)
    site: str = ""
    symmetry: tuple = ()
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


class TokenStream:
    def __init__(self, text, source):
        self.source = source
        self.tokens = []
        for number, line in enumerate(text.splitlines(), 1):
            for token in line.split("#", 1)[0].split():
                self.tokens.append((token, number))
        self.position = 0

    def fail(self, message):
        if self.position < len(self.tokens):
            line = self.tokens[self.position][1]
        else:
            line = "end of file"
        raise LefReadError(f"{self.source}: line {line}: {message}")

    def peek(self):
        if self.position >= len(self.tokens):
            return None
        return self.tokens[self.position][0]

    def take(self):
        if self.position >= len(self.tokens):
            self.fail("unexpected end of file")
        token = self.tokens[self.position][0]
        self.position += 1
        return token

    def expect(self, wanted):
        token = self.take()
        if token != wanted:
            self.position -= 1
            self.fail(f"expected {wanted}, found {token}")

    def statement(self):
        words = []
        while True:
            token = self.take()
            if token == ";":
                return words
            words.append(token)

    def number(self, token):
        try:
            value = Decimal(token) * DATABASE_MICRONS
        except InvalidOperation:
            self.position -= 1
            self.fail(f"expected a number, found {token}")
        if value != value.to_integral_value():
            self.fail(f"{token} is off the {1 / DATABASE_MICRONS} um database grid")
        return int(value)


def parse_geometry(stream, end_name):
    """Read LAYER and RECT statements up to END; return (layer, rect) pairs."""
    shapes = []
    layer = None
    while True:
        token = stream.peek()
        if token == "END":
            stream.take()
            if end_name:
                stream.expect(end_name)
            return shapes
        words = stream.statement()
        if not words:
            stream.fail("empty statement")
        if words[0] == "LAYER" and len(words) >= 2:
            layer = words[1]
        elif words[0] == "RECT":
            if layer is None:
                stream.fail("RECT before LAYER")
            values = [stream.number(word) for word in words[1:]]
            if len(values) != 4:
                stream.fail("RECT needs four coordinates")
            left, bottom, right, top = values
            shapes.append((layer, (min(left, right), min(bottom, top), max(left, right), max(bottom, top))))
        elif words[0] in ("POLYGON", "PATH", "VIA"):
            stream.fail(f"{words[0]} is not supported, only RECT")


def parse_pin(stream, name):
    pin = LefPin(name)
    while True:
        token = stream.peek()
        if token == "END":
            stream.take()
            stream.expect(name)
            return pin
        if token == "PORT":
            stream.take()
            pin.ports.append(parse_geometry(stream, None))
            continue
        words = stream.statement()
        if words and words[0] == "DIRECTION":
            pin.direction = " ".join(words[1:])
        elif words and words[0] == "USE":
            pin.use = " ".join(words[1:])


def parse_macro(stream, name):
    macro = LefMacro(name)
    while True:
        token = stream.peek()
        if token is None:
            stream.fail(f"MACRO {name} has no END")
        if token == "END":
            stream.take()
            stream.expect(name)
            return macro
        if token == "PIN":
            stream.take()
            pin_name = stream.take()
            if pin_name in macro.pins:
                stream.fail(f"pin {pin_name} appears twice")
            macro.pins[pin_name] = parse_pin(stream, pin_name)
            continue
        if token == "OBS":
            stream.take()
            macro.obstructions = parse_geometry(stream, None)
            continue
        words = stream.statement()
        if not words:
            stream.fail("empty statement")
        if words[0] == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                stream.fail("SIZE needs W BY H")
            macro.size = (stream.number(words[1]), stream.number(words[3]))
        elif words[0] == "SITE" and len(words) >= 2:
            macro.site = words[1]
        elif words[0] == "SYMMETRY":
            macro.symmetry = tuple(words[1:])


def skip_block(stream, name):
    while True:
        token = stream.take()
        if token == "END" and stream.peek() == name:
            stream.take()
            return


def read_lef(path):
    """Parse the macros of a LEF file into a dict by name."""
    path = Path(path)
    if not path.is_file():
        raise LefReadError(f"{path}: no such LEF file")
    try:
        text = path.read_text(encoding="ascii")
    except (UnicodeDecodeError, OSError) as error:
        raise LefReadError(f"{path}: not a readable LEF text file ({error})") from None

    stream = TokenStream(text, path)
    macros = {}
    ended = False
    while stream.peek() is not None:
        token = stream.take()
        if token in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "MANUFACTURINGGRID"):
            stream.statement()
        elif token in ("UNITS", "PROPERTYDEFINITIONS"):
            skip_block(stream, token)
        elif token == "SITE":
            skip_block(stream, stream.take())
        elif token == "MACRO":
            name = stream.take()
            macros[name] = parse_macro(stream, name)
        elif token == "END" and stream.peek() == "LIBRARY":
            stream.take()
            ended = True
            break
        else:
            stream.position -= 1
            stream.fail(f"unexpected {token}")
    if not ended:
        stream.fail("no END LIBRARY")
    return macros


def landing_fits(rects, x):
    """Tell whether a Via1 landing centred on track x fits inside the union of rects."""
    left = x - LANDING_WIDTH // 2
    right = left + LANDING_WIDTH
    nearby = [rect for rect in rects if rect[0] < right and rect[2] > left]
    levels = sorted({rect[1] for rect in nearby} | {rect[3] for rect in nearby})

    # Walk up the strip, slab by slab
    run = 0
    for bottom, top in zip(levels, levels[1:]):
        spans = sorted((rect[0], rect[2]) for rect in nearby if rect[1] <= bottom and rect[3] >= top)
        reach = left
        for span_left, span_right in spans:
            if span_left > reach:
                break
            reach = max(reach, span_right)
        if reach >= right:
            run += top - bottom
            if run >= LANDING_HEIGHT:
                return True
        else:
            run = 0
    return False


def reaching_tracks(rects, phase):
    """Return the x of every track of the given phase that reaches the pin."""
    if not rects:
        return []
    low = min(rect[0] for rect in rects) + LANDING_WIDTH // 2
    high = max(rect[2] for rect in rects) - LANDING_WIDTH // 2
    offset = phase * PHASE_STEP
    first = offset - (offset - low) // TRACK_PITCH * TRACK_PITCH
    return [x for x in range(first, high + 1, TRACK_PITCH) if landing_fits(rects, x)]


def phase_counts(rects):
    return [len(reaching_tracks(rects, phase)) for phase in range(PHASE_COUNT)]


@dataclass
class PinAccess:
    cell: str
    pin: str
    counts: list

    @property
    def worst_phase(self):
        return min(range(len(self.counts)), key=lambda phase: (self.counts[phase], phase))

    @property
    def worst(self):
        return self.counts[self.worst_phase]


def macro_access(macro):
    """Count reaching tracks per phase for each signal pin of a macro."""
    return [
        PinAccess(macro.name, pin.name, phase_counts(pin.rects()))
        for pin in sorted(macro.pins.values(), key=lambda pin: pin.name)
        if pin.is_signal
    ]


def file_access(path):
    macros = read_lef(path)
    if not macros:
        raise LefReadError(f"{path}: no MACRO")
    return [access for name in sorted(macros) for access in macro_access(macros[name])]


def cell_lefs(folder):
    """List the cell LEFs of a folder, leaving out the site LEF."""
    folder = Path(folder)
    paths = sorted(path for path in folder.glob("*.lef") if path.name != SITES_FILE)
    if not paths:
        raise NoCellLefError(f"{folder}: no cell LEF (only {SITES_FILE} or nothing)")
    return paths


def failures(accesses, minimum=MINIMUM_TRACKS):
    return [access for access in accesses if access.worst < minimum]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m thresh.views.access", description="Count Metal2 tracks reaching each signal pin."
    )
    parser.add_argument("lefs", nargs="+", metavar="LEF", help="cell LEF files or folders")
    arguments = parser.parse_args(argv)

    try:
        paths = []
        for name in arguments.lefs:
            paths += cell_lefs(name) if Path(name).is_dir() else [Path(name)]
        accesses = [access for path in paths for access in file_access(path)]
    except AccessError as error:
        print(f"access: error: {error}", file=sys.stderr)
        return 1

    phases = " ".join(f"p{phase}" for phase in range(PHASE_COUNT))
    print(f"{'cell':<18} {'pin':<8} {phases}  worst")
    for access in accesses:
        counts = " ".join(f"{count:>2}" for count in access.counts)
        print(f"{access.cell:<18} {access.pin:<8} {counts}  {access.worst} (p{access.worst_phase})")
    missed = failures(accesses)
    for access in missed:
        print(
            f"{access.cell} {access.pin}: {access.worst} tracks in phase {access.worst_phase},"
            f" at least {MINIMUM_TRACKS} needed",
            file=sys.stderr,
        )
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
