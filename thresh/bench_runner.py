# Bench runner with step retries

import argparse
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

from thresh.spice import KIT, SpiceSetupError, error_lines, failure_detail, write_spiceinit

# A retry shrinks the maximum time step, so the input still moves by less than
# one bench step each time.
STEP_SCALES = (1.0, 0.85, 0.7, 0.55)
RETRIED = "Timestep too small"

MEASURE = re.compile(r"^\s*\.meas(?:ure)?\s+tran\s+(\w+)", re.IGNORECASE | re.MULTILINE)
RESULT = re.compile(r"^(\w+)\s*=\s*(\S+)")


class BenchError(RuntimeError):
    pass


def environment_paths(environment):
    """Header, netlist and run folder that signoff hands to a bench command."""
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = environment.get(name)
        if not value:
            raise BenchError(f"{name} is not set; run this bench through signoff")
        paths[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise BenchError(f"{name} names a missing file: {paths[name]}")
    if not paths["SIGNOFF_DIR"].is_dir():
        raise BenchError(f"SIGNOFF_DIR names a missing folder: {paths['SIGNOFF_DIR']}")
    return paths


def read_template(path):
    """The bench deck, less its .end, and the names of its measures."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"bench deck {path} does not exist")
    text = path.read_text()
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{path}: the first line must be a title comment")
    if "retry_scale" not in text:
        raise BenchError(f"{path}: the .tran maximum step must use the parameter retry_scale")
    measures = MEASURE.findall(text)
    if not measures:
        raise BenchError(f"{path}: no .meas tran line, so the bench would print nothing")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return lines[0], body, measures


def write_deck(title, body, header, netlist, scale):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".param retry_scale = {scale}",
        *body,
        ".end",
        "",
    ])


def read_results(log, measures):
    """Every value of each measure from an ngspice log, in order; a missing or garbled one fails.

    A deck may give several cells' figures one name (vth_pct once for each cell), so a
    name must be printed as many times as the deck has measures of that name.
    """
    wanted = Counter(measures)
    values = []
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if match and match.group(1).lower() in wanted:
            try:
                number = float(match.group(2))
            except ValueError:
                raise BenchError(f"garbled value in ngspice output: {line.strip()!r}") from None
            if number != number or abs(number) == float("inf"):
                raise BenchError(f"nan or inf in ngspice output: {line.strip()!r}")
            values.append((match.group(1).lower(), number))
    printed = Counter(name for name, _ in values)
    missing = [name for name in wanted if printed[name] == 0]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    uneven = [f"{name} ({printed[name]} of {count})" for name, count in wanted.items() if printed[name] != count]
    if uneven:
        raise BenchError(f"ngspice printed a measure other than once for each .meas line: {', '.join(uneven)}")
    return values


def run(template, environment=None, ngspice="ngspice"):
    """Run the bench, retrying a stopped transient at a smaller step, and return its figures."""
    environment = dict(os.environ if environment is None else environment)
    paths = environment_paths(environment)
    pdk_root = environment.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    title, body, measures = read_template(template)
    measures = [name.lower() for name in measures]
    folder = paths["SIGNOFF_DIR"]
    try:
        write_spiceinit(folder, pdk_root)
    except SpiceSetupError as error:
        raise BenchError(str(error)) from None
    environment.update(PDK=KIT, OMP_NUM_THREADS="1")

    for attempt, scale in enumerate(STEP_SCALES, start=1):
        deck = folder / f"bench_{attempt}.sp"
        deck.write_text(write_deck(title, body, paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], scale))
        print(f"bench: attempt {attempt}, maximum step scaled by {scale}", flush=True)
        try:
            result = subprocess.run(
                [ngspice, "-b", deck.name], cwd=folder, env=environment,
                capture_output=True, text=True,
            )
        except FileNotFoundError:
            raise BenchError(f"{ngspice} is not on the path") from None
        log = result.stdout + result.stderr
        (folder / f"bench_{attempt}.log").write_text(log)

        # Retry only the known stop of the transient while the core switches
        if RETRIED in log:
            print(f"bench: attempt {attempt} stopped ({RETRIED.lower()})", flush=True)
            continue
        if result.returncode != 0 or error_lines(log):
            detail = failure_detail(log)
            raise BenchError(f"ngspice failed (exit {result.returncode}) on {deck}:\n{detail}")
        return attempt, read_results(log, measures)

    raise BenchError(f"every one of {len(STEP_SCALES)} attempts stopped with '{RETRIED}'")


def worst_per_name(values, directions):
    """One value for each name: the greatest or least of those printed, as directions give.

    signoff's statistic rows take one value a sample, so a mismatch sample of a bench that
    measures several cells reports the worst cell.
    """
    grouped = {}
    for name, value in values:
        grouped.setdefault(name, []).append(value)
    picked = []
    for name, found in grouped.items():
        if len(found) == 1:
            picked.append((name, found[0]))
            continue
        direction = directions.get(name)
        if direction is None:
            raise BenchError(f"{name} was printed {len(found)} times in a mismatch sample and "
                             f"--worst gives no direction for it")
        picked.append((name, max(found) if direction == "max" else min(found)))
    return picked


def directions_argument(text):
    """NAME=max|min pairs, comma separated."""
    directions = {}
    for item in filter(None, (part.strip() for part in text.split(","))):
        name, _, direction = item.partition("=")
        if not name or direction not in ("max", "min"):
            raise argparse.ArgumentTypeError(f"not NAME=max or NAME=min: {item!r}")
        directions[name.lower()] = direction
    return directions


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench deck under signoff, retrying a stopped transient")
    parser.add_argument("deck", help="bench deck whose .tran maximum step uses retry_scale")
    parser.add_argument("--worst", type=directions_argument, default={},
                        help="in a mismatch sample, print one value of each NAME: its max or min (NAME=max,...)")
    arguments = parser.parse_args(argv)
    try:
        attempt, values = run(arguments.deck)
        if os.environ.get("SIGNOFF_SEED"):
            values = worst_per_name(values, arguments.worst)
    except BenchError as error:
        print(f"bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
