"""python -m thresh.cells [--out build/gds] [CELL ...]: write flat GDS of the cells."""
import argparse
import pathlib
import sys

import klayout.db as db

from thresh import library, tech
from thresh.cells import GENERATORS


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m thresh.cells", description=__doc__)
    ap.add_argument("--out", default="build/gds", help="output folder (default build/gds)")
    ap.add_argument("cells", nargs="*", help=f"cells to write (default: {' '.join(library.CELLS)})")
    args = ap.parse_args(argv)
    names = args.cells or library.CELLS
    unknown = [n for n in names if n not in GENERATORS]
    if unknown:
        ap.error(f"no generator for {', '.join(unknown)}")
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        layout, cell = GENERATORS[name]()
        path = out / f"{name}.gds"
        opt = db.SaveLayoutOptions()
        opt.write_context_info = False
        layout.write(str(path), opt)
        outline = db.Region(cell.shapes(layout.layer(*tech.PRBOUNDARY))).bbox()
        w, h = outline.width() * layout.dbu, outline.height() * layout.dbu
        print(f"wrote {path}: {name}, {w:.2f} x {h:.2f} um ({round(w / tech.SITE_WIDTH)} sites)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
