# Picture of the routed block

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from thresh import tech

# Marker layer for the tc_ cells, unused by the kit
MARKER = (1000, 0)

# Layers drawn, bottom first: (layer, frame colour, fill colour, dither pattern, frame width)
LAYERS = [
    (tech.PRBOUNDARY, 0x606060, 0x202020, 1, 1),
    (tech.METAL1, 0x3060C0, 0x3060C0, 5, 1),
    (tech.METAL2, 0x909090, 0x909090, 5, 1),
    (MARKER, 0xFFA000, 0xFFA000, 2, 2),
]


def write_picture(gds, png, size=900):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    # Mark every tc_ instance in the top cell
    marker = layout.layer(*MARKER)
    count = 0
    for instance in top.each_inst():
        if instance.cell.name.startswith("tc_"):
            top.shapes(marker).insert(instance.bbox())
            count += 1
    if count == 0:
        raise ValueError(f"{gds}: no tc_ instance in {top.name}")

    # Draw the chosen layers only
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), frame, fill, dither, width in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.frame_color, props.fill_color = frame, fill
        props.dither_pattern, props.width = dither, width
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#000000")
    view.zoom_fit()
    view.save_image(str(png), size, size)
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PNG of a routed block with its tc_ cells marked.")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"picture: {args.gds} does not exist", file=sys.stderr)
        return 1
    try:
        count = write_picture(args.gds, args.png)
    except (ValueError, RuntimeError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture: wrote {args.png} with {count} tc_ cells marked")
    return 0


if __name__ == "__main__":
    sys.exit(main())
