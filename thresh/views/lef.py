# LEF abstracts from cell layouts

import argparse
import os
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from thresh import tech

GENERATOR = "thresh.views.lef"
SITE_NAME = "tc_DoubleSite"
SITES_FILE = "tc_sites.lef"

# Header values as in the kit's technology LEF
LEF_VERSION = "5.7"
DATABASE_MICRONS = 1000

SITE_WIDTH = round(tech.SITE_WIDTH * DATABASE_MICRONS)
CELL_HEIGHT = round(tech.CELL_HEIGHT * DATABASE_MICRONS)
METAL1_LEF_NAME = "Metal1"

POWER_USE = {"VDD": "POWER", "VSS": "GROUND"}

# Antenna figures in the kit's form, um2 to four decimals
ANTENNA_MODEL = "OXIDE1"
AREA_DIGITS = 4
AREA_STEP = DATABASE_MICRONS ** 2 // 10 ** AREA_DIGITS

# Rail centre lines, dbu, that each power pin must cover across the cell
RAIL_CENTRES = {"VDD": (CELL_HEIGHT // 2,), "VSS": (0, CELL_HEIGHT)}
RAIL_BAND = 5

INPUT = "INPUT"
OUTPUT = "OUTPUT"
INOUT = "INOUT"

# Signal pins in the port order of each schematic, which follows the kit's
# (outputs first). VDD and VSS come last, and lvs compares this order.
PIN_DIRECTIONS = {
    "tc_schinv_1": {"Y": OUTPUT, "A": INPUT},
    "tc_schinv_4": {"Y": OUTPUT, "A": INPUT},
    "tc_schbuf_1": {"X": OUTPUT, "A": INPUT},
    "tc_schdfrbp_1": {"Q": OUTPUT, "Q_N": OUTPUT, "CLK": INPUT, "D": INPUT, "RESET_B": INPUT},
    "tc_schdfrbp_2": {"Q": OUTPUT, "Q_N": OUTPUT, "CLK": INPUT, "D": INPUT, "RESET_B": INPUT},
    "tc_schdfsbp_1": {"Q": OUTPUT, "Q_N": OUTPUT, "CLK": INPUT, "D": INPUT, "SET_B": INPUT},
    "tc_schdfbbp_1": {
        "Q": OUTPUT, "Q_N": OUTPUT, "CLK": INPUT, "D": INPUT, "RESET_B": INPUT, "SET_B": INPUT,
    },
    "tc_schedfrbp_1": {
        "Q": OUTPUT, "Q_N": OUTPUT, "CLK": INPUT, "D": INPUT, "DE": INPUT, "RESET_B": INPUT,
    },
    "tc_schsdfrbp_1": {
        "Q": OUTPUT, "Q_N": OUTPUT, "CLK": INPUT, "D": INPUT, "RESET_B": INPUT,
        "SCD": INPUT, "SCE": INPUT,
    },
    "tc_schsdfrbp_2": {
        "Q": OUTPUT, "Q_N": OUTPUT, "CLK": INPUT, "D": INPUT, "RESET_B": INPUT,
        "SCD": INPUT, "SCE": INPUT,
    },
}


class LefError(Exception):
    """A cell layout that cannot be turned into a LEF abstract."""


class LayoutReadError(LefError):
    """The GDS file is missing, unreadable or lacks the cell."""


class OutlineError(LefError):
    """The prBoundary is missing or off the site grid."""


class PinError(LefError):
    """Pin labels, pin shapes or directions are inconsistent."""


class ForbiddenLayerError(LefError):
    """The cell contains Metal2 or Via1."""


class AntennaError(LefError):
    """A signal pin's net lacks the gate or diffusion that its direction needs."""


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    ports: list = field(default_factory=list)
    gate_area: int = 0
    diffusion_area: int = 0


@dataclass
class Abstract:
    name: str
    source: str
    width: int
    height: int
    pins: list
    obstructions: list


def microns(value):
    """Format an integer dbu value as microns with three decimals."""
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), DATABASE_MICRONS)
    return f"{sign}{whole}.{fraction:03d}"


def point_text(point):
    return f"({microns(point.x)}, {microns(point.y)})"


def box_text(box):
    return f"({microns(box.left)}, {microns(box.bottom)}; {microns(box.right)}, {microns(box.top)})"


def square_microns(area):
    """Format an area in dbu2 as um2 with four decimals, halves rounded up."""
    steps, remainder = divmod(area, AREA_STEP)
    if 2 * remainder >= AREA_STEP:
        steps += 1
    whole, fraction = divmod(steps, 10 ** AREA_DIGITS)
    return f"{whole}.{fraction:0{AREA_DIGITS}d}"


def shows(area):
    """Tell whether an area in dbu2 is written as more than zero."""
    return 2 * area >= AREA_STEP


def read_layout(gds_path, cell_name):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise LayoutReadError(f"{gds_path}: no such GDS file")

    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        message = str(error).split(" in Layout.read")[0]
        raise LayoutReadError(f"{gds_path}: not a readable GDS stream ({message})") from None

    cell = layout.cell(cell_name)
    if cell is None:
        names = sorted(c.name for c in layout.each_cell())
        raise LayoutReadError(f"{gds_path}: no cell named {cell_name} (cells: {', '.join(names) or 'none'})")
    if abs(layout.dbu - tech.DBU) > 1e-9:
        raise LayoutReadError(f"{gds_path}: database unit {layout.dbu} um, expected {tech.DBU} um")
    return layout, cell


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def layer_texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    texts = db.Texts(cell.begin_shapes_rec(index))
    return sorted(texts.each(), key=lambda text: (text.string, text.x, text.y))


def rectangles(region):
    """Cut a Manhattan region into rectangles, horizontal slabs merged upward."""
    region = region.merged()
    if region.is_empty():
        return []

    # Collect slab boundaries
    levels = set()
    for edge in region.edges().each():
        if edge.dx() != 0 and edge.dy() != 0:
            raise LefError(f"Metal1 edge {edge} is not Manhattan")
        levels.update((edge.p1.y, edge.p2.y))
    levels = sorted(levels)
    frame = region.bbox()

    # Slice and stack equal spans
    finished = []
    open_rects = {}
    for bottom, top in zip(levels, levels[1:]):
        slab = region & db.Region(db.Box(frame.left, bottom, frame.right, top))
        spans = {(p.bbox().left, p.bbox().right) for p in slab.each()}
        still_open = {}
        for span in spans:
            if span in open_rects:
                still_open[span] = open_rects.pop(span)
            else:
                still_open[span] = bottom
        for (left, right), start in open_rects.items():
            finished.append(db.Box(left, start, right, bottom))
        open_rects = still_open
    for (left, right), start in open_rects.items():
        finished.append(db.Box(left, start, right, levels[-1]))

    return sorted(finished, key=lambda box: (box.bottom, box.left, box.top, box.right))


def check_layers(layout, cell):
    forbidden = {tech.METAL2[0]: "Metal2", tech.VIA1[0]: "Via1"}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in forbidden:
            continue
        count = 0
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            count += 1
            shapes.next()
        if count:
            raise ForbiddenLayerError(
                f"{cell.name}: {count} shapes on {forbidden[info.layer]} ({info.layer}/{info.datatype});"
                " cells must contain no Metal2 or Via1"
            )


def check_outline(layout, cell):
    boundary = layer_region(layout, cell, tech.PRBOUNDARY)
    if boundary.is_empty():
        raise OutlineError(f"{cell.name}: no prBoundary ({tech.PRBOUNDARY[0]}/{tech.PRBOUNDARY[1]})")

    frame = boundary.bbox()
    if frame.left != 0 or frame.bottom != 0:
        raise OutlineError(f"{cell.name}: prBoundary starts at {point_text(frame.p1)}, not at the origin")
    if frame.width() % SITE_WIDTH:
        raise OutlineError(
            f"{cell.name}: width {microns(frame.width())} um is not a whole number"
            f" of {microns(SITE_WIDTH)} um sites"
        )
    if frame.height() != CELL_HEIGHT:
        raise OutlineError(
            f"{cell.name}: height {microns(frame.height())} um, expected {microns(CELL_HEIGHT)} um"
        )
    return frame


def net_areas(layout, cell, probes):
    """Return (gate, diffusion) areas in dbu2 on the net of each probe point on Metal1."""
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metal = netlist.make_polygon_layer(layout.layer(*tech.METAL1), "metal1")
    contact = netlist.make_polygon_layer(layout.layer(*tech.CONT), "cont")
    poly = netlist.make_polygon_layer(layout.layer(*tech.GATPOLY), "gatpoly")
    activ = netlist.make_polygon_layer(layout.layer(*tech.ACTIV), "activ")

    # Split Activ into gates and source/drain regions
    gate = poly & activ
    diffusion = activ - poly
    netlist.register(gate, "gate")
    netlist.register(diffusion, "diffusion")

    # Connect Metal1 through Cont to GatPoly and diffusion
    for layer in (metal, contact, poly, gate, diffusion):
        netlist.connect(layer)
    netlist.connect(metal, contact)
    netlist.connect(contact, poly)
    netlist.connect(contact, diffusion)
    netlist.connect(poly, gate)
    netlist.extract_netlist()

    areas = {}
    for name, point in probes.items():
        net = netlist.probe_net(metal, point)
        if net is None:
            raise LefError(f"{cell.name}: no net found on Metal1 at {point_text(point)} for pin {name}")
        areas[name] = (
            netlist.shapes_of_net(net, gate, True).merged().area(),
            netlist.shapes_of_net(net, diffusion, True).merged().area(),
        )
    return areas


def check_antenna(cell_name, pin):
    """Refuse a pin without the figure its direction needs, so that no zero is written."""
    gate, diffusion = shows(pin.gate_area), shows(pin.diffusion_area)
    if pin.direction == INPUT and not gate:
        raise AntennaError(
            f"{cell_name}: input pin {pin.name} reaches no gate (GatPoly over Activ) through Metal1, Cont"
            f" and GatPoly, so it has no ANTENNAGATEAREA"
        )
    if pin.direction == OUTPUT and not diffusion:
        raise AntennaError(
            f"{cell_name}: output pin {pin.name} reaches no source or drain (Activ outside GatPoly) through"
            f" Metal1 and Cont, so it has no ANTENNADIFFAREA"
        )
    if pin.direction == INOUT and not (gate or diffusion):
        raise AntennaError(f"{cell_name}: pin {pin.name} reaches neither a gate nor a source or drain")


def resolve_directions(cell_name, directions):
    if directions is None:
        if cell_name not in PIN_DIRECTIONS:
            raise PinError(f"{cell_name}: no pin directions known for this cell")
        directions = PIN_DIRECTIONS[cell_name]
    for name, direction in directions.items():
        if name in POWER_USE:
            raise PinError(f"{cell_name}: {name} is a power pin and takes no signal direction")
        if direction not in (INPUT, OUTPUT, INOUT):
            raise PinError(f"{cell_name}: pin {name} has direction {direction!r}")
    return dict(directions)


def extract(gds_path, cell_name, directions=None):
    """Read CELL from a flat GDS and return its abstract."""
    directions = resolve_directions(cell_name, directions)
    layout, cell = read_layout(gds_path, cell_name)
    check_layers(layout, cell)
    frame = check_outline(layout, cell)

    # Gather metal, pin shapes and labels
    metal = layer_region(layout, cell, tech.METAL1).merged()
    pieces = sorted(metal.each(), key=lambda poly: (poly.bbox().bottom, poly.bbox().left, str(poly)))
    piece_regions = [db.Region(piece) for piece in pieces]
    pin_shapes = list(layer_region(layout, cell, tech.METAL1_PIN).merged().each())
    labels = layer_texts(layout, cell, tech.METAL1_TEXT)
    pin_names = set(directions) | set(POWER_USE)

    # Assign labelled metal to pins
    owner = {}
    pin_pieces = {}
    for label in labels:
        name = label.string
        position = label.position()
        under = [shape for shape in pin_shapes if shape.inside(position)]
        if not under:
            if name in pin_names:
                raise PinError(
                    f"{cell_name}: label {name} at {point_text(position)} is not over a Metal1 pin shape"
                    f" ({tech.METAL1_PIN[0]}/{tech.METAL1_PIN[1]})"
                )
            continue
        if name not in pin_names:
            raise PinError(
                f"{cell_name}: pin label {name} at {point_text(position)} has no direction"
                f" (known pins: {', '.join(sorted(pin_names))})"
            )

        under_region = db.Region()
        for shape in under:
            under_region.insert(shape)
        touched = [i for i, region in enumerate(piece_regions) if not region.overlapping(under_region).is_empty()]
        if not touched:
            raise PinError(f"{cell_name}: pin shape under label {name} at {point_text(position)} has no Metal1 under it")

        for i in touched:
            if owner.get(i, name) != name:
                raise PinError(
                    f"{cell_name}: Metal1 at {box_text(pieces[i].bbox())} carries labels {owner[i]} and {name}"
                )
            owner[i] = name
            pin_pieces.setdefault(name, set()).add(i)

    # Check required and duplicate pins
    for name in sorted(POWER_USE):
        if name not in pin_pieces:
            raise PinError(f"{cell_name}: required pin {name} has no label over a Metal1 pin shape")
    for name in directions:
        if name not in pin_pieces:
            raise PinError(f"{cell_name}: pin {name} has no label over a Metal1 pin shape")
        if len(pin_pieces[name]) > 1:
            places = ", ".join(box_text(pieces[i].bbox()) for i in sorted(pin_pieces[name]))
            raise PinError(f"{cell_name}: signal pin {name} is labelled on separate Metal1 pieces at {places}")

    # Check that power pins cover their rails
    for name, centres in RAIL_CENTRES.items():
        power = db.Region()
        for i in pin_pieces[name]:
            power.insert(pieces[i])
        for centre in centres:
            band = db.Region(db.Box(0, centre - RAIL_BAND, frame.right, centre + RAIL_BAND))
            if not (band - power).is_empty():
                raise PinError(
                    f"{cell_name}: {name} does not cover its rail at y = {microns(centre)} um across the cell"
                )

    # Build pins and obstructions
    pins = []
    order = [*directions, *POWER_USE]
    for name in sorted(pin_pieces, key=order.index):
        if name in POWER_USE:
            direction, use = INOUT, POWER_USE[name]
        else:
            direction, use = directions[name], "SIGNAL"
        ports = sorted(
            (rectangles(piece_regions[i]) for i in pin_pieces[name]),
            key=lambda rects: (rects[0].bottom, rects[0].left),
        )
        pins.append(Pin(name, direction, use, ports))

    # Measure the gates and diffusion on each signal pin's net
    signals = [pin for pin in pins if pin.use == "SIGNAL"]
    areas = net_areas(layout, cell, {pin.name: pin.ports[0][0].center() for pin in signals})
    for pin in signals:
        pin.gate_area, pin.diffusion_area = areas[pin.name]
        check_antenna(cell_name, pin)

    free = db.Region()
    for i, piece in enumerate(pieces):
        if i not in owner:
            free.insert(piece)
    obstructions = rectangles(free)

    return Abstract(cell_name, Path(gds_path).name, frame.width(), frame.height(), pins, obstructions)


def header_lines(source=None):
    comment = f"# Written by {GENERATOR}"
    if source:
        comment += f" from {source}"
    return [
        comment,
        f"VERSION {LEF_VERSION} ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        f"  DATABASE MICRONS {DATABASE_MICRONS} ;",
        "END UNITS",
        "",
    ]


def rect_line(box, indent):
    return (
        f"{indent}RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"
    )


def antenna_lines(pin):
    """Write the antenna figures that the pin has, in the kit's order."""
    lines = []
    if pin.use != "SIGNAL":
        return lines
    if shows(pin.diffusion_area):
        lines.append(f"    ANTENNADIFFAREA {square_microns(pin.diffusion_area)} LAYER {METAL1_LEF_NAME} ;")
    if shows(pin.gate_area):
        lines.append(f"    ANTENNAMODEL {ANTENNA_MODEL} ;")
        lines.append(f"      ANTENNAGATEAREA {square_microns(pin.gate_area)} LAYER {METAL1_LEF_NAME} ;")
    return lines


def format_cell(abstract):
    lines = header_lines(abstract.source)
    lines += [
        f"MACRO {abstract.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {abstract.name} 0 0 ;",
        f"  SIZE {microns(abstract.width)} BY {microns(abstract.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]
    for pin in abstract.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines += antenna_lines(pin)
        for port in pin.ports:
            lines += ["    PORT", f"      LAYER {METAL1_LEF_NAME} ;"]
            lines += [rect_line(box, "        ") for box in port]
            lines.append("    END")
        lines.append(f"  END {pin.name}")
    if abstract.obstructions:
        lines += ["  OBS", f"    LAYER {METAL1_LEF_NAME} ;"]
        lines += [rect_line(box, "      ") for box in abstract.obstructions]
        lines.append("  END")
    lines += [f"END {abstract.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def format_sites():
    lines = header_lines()
    lines += [
        f"SITE {SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {microns(SITE_WIDTH)} BY {microns(CELL_HEIGHT)} ;",
        f"END {SITE_NAME}",
        "",
        "END LIBRARY",
        "",
    ]
    return "\n".join(lines)


def write_atomic(path, text):
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", newline="\n") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def write_views(gds_dir, out_dir, cells, directions=None):
    """Write CELL.lef for each cell and the site LEF; return the paths written."""
    gds_dir = Path(gds_dir)
    out_dir = Path(out_dir)

    # Build every text before writing any file
    outputs = {}
    for name in cells:
        abstract = extract(gds_dir / f"{name}.gds", name, None if directions is None else directions.get(name))
        outputs[out_dir / f"{name}.lef"] = (format_cell(abstract), abstract)
    outputs[out_dir / SITES_FILE] = (format_sites(), None)

    out_dir.mkdir(parents=True, exist_ok=True)
    for path, (text, abstract) in outputs.items():
        write_atomic(path, text)
        if abstract is None:
            print(f"wrote {path} (site {SITE_NAME})")
        else:
            rect_count = sum(len(port) for pin in abstract.pins for port in pin.ports)
            print(
                f"wrote {path} ({microns(abstract.width)} x {microns(abstract.height)} um,"
                f" {len(abstract.pins)} pins, {rect_count} pin rects, {len(abstract.obstructions)} OBS rects)"
            )
    return list(outputs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}", description="Write LEF abstracts of cells.")
    parser.add_argument("--gds", default="build/gds", help="folder holding CELL.gds (default build/gds)")
    parser.add_argument("--out", default="build/lef", help="folder for CELL.lef and tc_sites.lef (default build/lef)")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to write (default: every library cell)")
    arguments = parser.parse_args(argv)

    cells = arguments.cells
    if not cells:
        from thresh.library import CELLS

        cells = list(CELLS)

    try:
        write_views(arguments.gds, arguments.out, cells)
    except (LefError, OSError) as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
