# Flat GDS of the library cells
import argparse
import pathlib
import sys

import klayout.db as db

from thresh import library, tech
from thresh.cells import GENERATORS


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m thresh.cells",
        description="python -m thresh.cells [--out build/gds] [CELL ...]: write flat GDS of the cells.",
    )
    parser.add_argument("--out", default="build/gds", help="output folder (default build/gds)")
    parser.add_argument("cells", nargs="*", help=f"cells to write (default: {' '.join(library.CELLS)})")
    arguments = parser.parse_args(argv)

    names = arguments.cells or library.CELLS
    unknown = [name for name in names if name not in GENERATORS]
    if unknown:
        parser.error(f"no generator for {', '.join(unknown)}")

    folder = pathlib.Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        layout, cell = GENERATORS[name]()

        # Write without KLayout's context records
        path = folder / f"{name}.gds"
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(str(path), options)

        # Report the outline
        outline = db.Region(cell.shapes(layout.layer(*tech.PRBOUNDARY))).bbox()
        w, h = outline.width() * layout.dbu, outline.height() * layout.dbu
        print(f"wrote {path}: {name}, {w:.2f} x {h:.2f} um ({round(w / tech.SITE_WIDTH)} sites)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
