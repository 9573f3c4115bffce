# Characterise the library and write its Liberty

import argparse
import os
import sys
import time
from pathlib import Path

from thresh import library
from thresh.characterize import cells, characterise, liberty, runner
from thresh.spice import KIT, models_folder


def cost(usage):
    return f"{usage.runs} runs, {usage.cpu_seconds:.1f} CPU s, {usage.simulated_ns:.1f} ns simulated"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the cells and write one Liberty library a corner.")
    parser.add_argument("--netlists", default="build/extracted", help="folder of the netlists from signoff extract")
    parser.add_argument("--lef", default="lef", help="folder of the cells' LEF, for their areas")
    parser.add_argument("--spec", default="signoff/thresh.limits.toml", help="specification with the corners")
    parser.add_argument("--out", default="build/lib", help="folder for the Liberty files")
    parser.add_argument("--work", default="build/characterize", help="folder for the run folders")
    parser.add_argument("--cells", nargs="+", default=library.CELLS)
    parser.add_argument("--corners", nargs="+", help="corner names, default every corner with a Liberty file")
    parser.add_argument("--workers", type=int, help="default: the cores this process may use")
    parser.add_argument("--log", help="file that keeps a copy of what the run prints, for the benchmark")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("characterize: PDK_ROOT is not set", file=sys.stderr)
        return 2
    if args.workers is not None and args.workers < 1:
        print("characterize: --workers must be at least 1", file=sys.stderr)
        return 2

    printed = []

    def say(line):
        print(line, flush=True)
        printed.append(line)

    start = time.monotonic()
    try:
        corners = characterise.liberty_corners(args.spec)
        if args.corners:
            unknown = set(args.corners) - {entry.corner.name for entry in corners}
            if unknown:
                raise characterise.CharacteriseError(f"no Liberty corner named {', '.join(sorted(unknown))}")
            corners = [entry for entry in corners if entry.corner.name in args.corners]
        characteriser = characterise.Characteriser(args.netlists, args.lef, models_folder(pdk_root), pdk_root,
                                                   args.work, args.workers)
        results = characteriser.characterise(args.cells, corners, report=say)

        # Write every library whole before reporting
        texts = {}
        for entry in corners:
            chosen = [results[(name, entry.corner.name)] for name in args.cells]
            texts[entry.library] = liberty.write(entry.library, entry.corner, chosen)
    except (characterise.CharacteriseError, cells.CellError, runner.RunError, ValueError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.lib").write_text(text)
        say(f"characterize: wrote {out / name}.lib")

    # Report runs, CPU time and simulated time for each cell, corner and kind of run
    total = runner.Usage()
    for (name, corner), result in results.items():
        total.add(result.usage)
        say(f"characterize: {name} at {corner}: {cost(result.usage)}")
        for kind, usage in sorted(result.kinds.items()):
            say(f"characterize: {name} at {corner}, {kind}: {cost(usage)}")
        for line in characterise.describe_sides(result):
            say(f"characterize:   {line}")
    say(f"characterize: {cost(total)}, {runner.elapsed(start):.0f} s wall time on {characteriser.workers} workers")
    if args.log:
        Path(args.log).write_text("\n".join(printed) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
