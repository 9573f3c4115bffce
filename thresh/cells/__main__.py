"""python -m thresh.cells [--out build/gds] [CELL ...]: write flat GDS of the cells."""
import argparse
import pathlib
import sys

from thresh import library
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
        opt = __import__("klayout.db", fromlist=["db"]).SaveLayoutOptions()
        opt.write_context_info = False
        layout.write(str(path), opt)
        box = cell.dbbox()
        print(f"wrote {path}: {name}, {cell.bbox().width() * layout.dbu:.2f} x "
              f"{7.56:.2f} um outline, bbox {box}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
