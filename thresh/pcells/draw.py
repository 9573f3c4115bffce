# PCell drawing functions
import math

import klayout.db as db

from thresh import tech

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DEVICES = (NMOS, PMOS)


def layer(cell, name):
    return cell.layout().layer(*getattr(tech, name))


def box(cell, name, x0, y0, x1, y1):
    """Insert one rectangle on a tech layer, in um, snapped to the grid."""
    if x1 < x0:
        x0, x1 = x1, x0
    if y1 < y0:
        y0, y1 = y1, y0
    rectangle = db.Box(tech.nm(_snap(x0)), tech.nm(_snap(y0)), tech.nm(_snap(x1)), tech.nm(_snap(y1)))
    cell.shapes(layer(cell, name)).insert(rectangle)
    return (x0, y0, x1, y1)


def label(cell, text, x, y, name="METAL1_TEXT"):
    shape = db.Text(text, db.Trans(db.Point(tech.nm(_snap(x)), tech.nm(_snap(y)))))
    cell.shapes(layer(cell, name)).insert(shape)


def pin(cell, text, x0, y0, x1, y1, label_at=None):
    """Draw a Metal1 pin on 8/0 and 8/2 with its label on 8/25."""
    box(cell, "METAL1", x0, y0, x1, y1)
    box(cell, "METAL1_PIN", x0, y0, x1, y1)
    label_x, label_y = label_at or ((x0 + x1) / 2, (y0 + y1) / 2)
    label(cell, text, label_x, label_y)


def _snap(value):
    return round(round(value / tech.GRID) * tech.GRID, 3)


def _check_grid(what, value):
    if not tech.on_grid(value):
        raise ValueError(f"{what} = {value} um is off the {tech.GRID} um grid")


def contact_boxes(x0, x1, y0, y1, pitch=tech.CNT_A + tech.CNT_B):
    """Centre an array of contacts in a window that has its enclosures taken off."""
    columns = int(math.floor((x1 - x0 - tech.CNT_A) / pitch + 1e-9)) + 1
    rows = int(math.floor((y1 - y0 - tech.CNT_A) / pitch + 1e-9)) + 1
    if x1 - x0 < tech.CNT_A - 1e-9 or y1 - y0 < tech.CNT_A - 1e-9:
        return []

    start_x = _snap(x0 + (x1 - x0 - (columns - 1) * pitch - tech.CNT_A) / 2)
    start_y = _snap(y0 + (y1 - y0 - (rows - 1) * pitch - tech.CNT_A) / 2)
    return [(start_x + i * pitch, start_y + j * pitch,
             start_x + i * pitch + tech.CNT_A, start_y + j * pitch + tech.CNT_A)
            for i in range(columns) for j in range(rows)]


def contact_activ(cell, x0, y0, x1, y1, activ=True, metal=True, window=None):
    """Contact an Activ rectangle, with Metal1 over the contacts."""
    if x1 - x0 < tech.W_MIN - 1e-9 or y1 - y0 < tech.W_MIN - 1e-9:
        raise ValueError(f"Activ contact area {x1 - x0:.3f} x {y1 - y0:.3f} um is under "
                         f"{tech.W_MIN} um (Cnt.a + 2 Cnt.c) on a side")
    if activ:
        box(cell, "ACTIV", x0, y0, x1, y1)

    # Place the contacts
    window_y0, window_y1 = y0 + tech.CNT_C, y1 - tech.CNT_C
    if window:
        window_y0, window_y1 = max(window_y0, window[0]), min(window_y1, window[1])
    cuts = contact_boxes(x0 + tech.CNT_C, x1 - tech.CNT_C, window_y0, window_y1)
    if not cuts:
        raise ValueError("no contact fits the Activ contact window")
    for cut in cuts:
        box(cell, "CONT", *cut)

    # Cover the contacts in Metal1
    pad = _cover_contacts(cell, cuts) if metal else None
    return cuts, pad


def poly_contact(cell, cx, cy, metal="v"):
    """Contact GatPoly at (cx, cy) and return the Metal1 box."""
    half_cut = tech.CNT_A / 2
    half_pad = tech.POLY_PAD / 2
    box(cell, "GATPOLY", cx - half_pad, cy - half_pad, cx + half_pad, cy + half_pad)
    box(cell, "CONT", cx - half_cut, cy - half_cut, cx + half_cut, cy + half_cut)

    # Put the Metal1 endcap (M1.c1) up and down ("v") or left and right ("h")
    if metal == "v":
        pad = (cx - half_cut, cy - half_cut - tech.M1_C1, cx + half_cut, cy + half_cut + tech.M1_C1)
    elif metal == "h":
        pad = (cx - half_cut - tech.M1_C1, cy - half_cut, cx + half_cut + tech.M1_C1, cy + half_cut)
    else:
        return None
    box(cell, "METAL1", *pad)
    return pad


def check_mos(device, w, l, nf):
    if device not in DEVICES:
        raise ValueError(f"device {device!r} is none of {DEVICES}")
    if not isinstance(nf, int) or nf < 1:
        raise ValueError(f"fingers = {nf}: at least 1 finger")
    if l < tech.L_MIN - 1e-9:
        raise ValueError(f"L = {l} um is under the minimum gate length {tech.L_MIN} um (Gat.a)")
    if w < tech.W_MIN - 1e-9:
        raise ValueError(f"W = {w} um per finger is under {tech.W_MIN} um "
                         f"(a contact on every source and drain: Cnt.a + 2 Cnt.c)")
    _check_grid("W", w)
    _check_grid("L", l)


def _check_row(device, widths, l, sd, extension, skip_contacts):
    """Check a row's gates, diffusions and end caps, and return its diffusion widths and end caps in full."""
    gate_count = len(widths)
    if gate_count < 1:
        raise ValueError("a MOS row needs at least one gate")
    for w in widths:
        check_mos(device, w, l, 1)

    # Check the source and drain widths
    if sd is None:
        sd = [tech.SD_END] + [tech.SD_SHARED] * (gate_count - 1) + [tech.SD_END]
    if len(sd) != gate_count + 1:
        raise ValueError("sd needs one width per source/drain column")
    if sd[0] < tech.SD_END - 1e-9 or sd[-1] < tech.SD_END - 1e-9:
        raise ValueError(f"end diffusion under {tech.SD_END} um (Cnt.c + Cnt.a + Cnt.f)")
    # A shared column without contacts needs only the GatPoly spacing
    for i, width in enumerate(sd[1:-1], start=1):
        least = tech.GAT_B if i in skip_contacts else tech.SD_SHARED
        if width < least - 1e-9:
            raise ValueError(f"shared diffusion {width} um under {least} um"
                             + ("" if i in skip_contacts else " (2 Cnt.f + Cnt.a)"))

    # Check the GatPoly end caps
    if isinstance(extension[0], (tuple, list)):
        extensions = list(extension)
    else:
        extensions = [tuple(extension)] * gate_count
    for bottom_top in extensions:
        if min(bottom_top) < tech.GAT_C - 1e-9:
            raise ValueError(f"GatPoly end cap {min(bottom_top)} um is under {tech.GAT_C} um (Gat.c)")
    return sd, extensions


def _row_columns(x, sd, l):
    """Place the source/drain columns and the gates between them, left to right from x."""
    columns, gates = [], []
    cursor = x
    for i, width in enumerate(sd):
        columns.append((cursor, cursor + width))
        cursor += width
        if i < len(sd) - 1:
            gates.append((cursor, cursor + l))
            cursor += l
    return columns, gates


def _row_activ(cell, columns, gates, widths, bottoms):
    """Draw the Activ of a row at each gate's width and return it as one region."""
    # Where a gate is wider than its neighbour, the step in the shared column is kept Gat.d
    # from the narrower gate, whose GatPoly runs on past the lower Activ edge.
    gate_count = len(widths)
    activ_region = db.Region()
    for i, w in enumerate(widths):
        left, right = columns[i][0], columns[i + 1][1]
        if i > 0 and widths[i - 1] < w - 1e-9:
            left = gates[i - 1][1] + tech.GAT_D
        if i < gate_count - 1 and widths[i + 1] < w - 1e-9:
            right = gates[i + 1][0] - tech.GAT_D
        activ_region.insert(db.Box(tech.nm(left), tech.nm(bottoms[i]), tech.nm(right), tech.nm(bottoms[i] + w)))
    activ_region.merge()
    cell.shapes(layer(cell, "ACTIV")).insert(activ_region)
    return activ_region


def _contact_column(cell, index, column, widths, bottoms, window=None):
    """Contact one source/drain column of a row and return its Metal1 pad and contacts."""
    gate_count = len(widths)
    c0, c1 = column

    # A shared column between unequal gates is contacted only where both are
    neighbours = [j for j in (index - 1, index) if 0 <= j < gate_count]
    low = max(bottoms[j] for j in neighbours)
    high = min(bottoms[j] + widths[j] for j in neighbours)

    # Keep Cnt.f from the gates and Cnt.c from the Activ ends
    cut_x0 = c0 + (tech.CNT_F if index > 0 else tech.CNT_C)
    cut_x1 = c1 - (tech.CNT_F if index < gate_count else tech.CNT_C)

    # An end column wider than needed keeps its contacts at the outer end.
    if index == 0:
        cut_x1 = min(cut_x1, cut_x0 + tech.CNT_A)
    if index == gate_count:
        cut_x0 = max(cut_x0, cut_x1 - tech.CNT_A)

    # Place the contacts
    cut_y0, cut_y1 = low + tech.CNT_C, high - tech.CNT_C
    if window:
        cut_y0, cut_y1 = max(cut_y0, window[0]), min(cut_y1, window[1])
    cuts = contact_boxes(cut_x0, cut_x1, cut_y0, cut_y1)
    if not cuts:
        raise ValueError(f"no contact fits source/drain column {index}")
    for cut in cuts:
        box(cell, "CONT", *cut)
    return _cover_contacts(cell, cuts), cuts


def _cover_contacts(cell, cuts):
    """Draw the Metal1 pad over a group of contacts, with the M1.c1 endcap above and below."""
    pad = (min(cut[0] for cut in cuts), min(cut[1] for cut in cuts) - tech.M1_C1,
           max(cut[2] for cut in cuts), max(cut[3] for cut in cuts) + tech.M1_C1)
    box(cell, "METAL1", *pad)
    return pad


def mos_row(cell, x, y, device, widths, l, sd=None, extension=(tech.GAT_C, tech.GAT_C), windows=None,
            implants=False, skip_contacts=(), top=False):
    """Draw vertical gates on one diffusion, left to right from x, with the Activ bottom (or top) at y."""
    sd, extensions = _check_row(device, widths, l, sd, extension, skip_contacts)
    windows = windows or [None] * len(sd)
    columns, gates = _row_columns(x, sd, l)

    # Put each device's Activ on the common bottom, or under the common top
    bottoms = [round(y - w, 3) if top else y for w in widths]
    activ_region = _row_activ(cell, columns, gates, widths, bottoms)

    # Draw the gates
    poly_boxes = []
    for i, (g0, g1) in enumerate(gates):
        poly_bottom, poly_top = bottoms[i] - extensions[i][0], bottoms[i] + widths[i] + extensions[i][1]
        poly_boxes.append(box(cell, "GATPOLY", g0, poly_bottom, g1, poly_top))

    # Contact each column but the skipped ones
    pads, cuts = [], []
    for i, column in enumerate(columns):
        if i in skip_contacts:
            pads.append(None)
            cuts.append([])
            continue
        pad, column_cuts = _contact_column(cell, i, column, widths, bottoms, windows[i])
        pads.append(pad)
        cuts.append(column_cuts)

    # Add pSD and NWell around a standalone PMOS
    bounds = activ_region.bbox()
    activ = (bounds.left * tech.DBU, bounds.bottom * tech.DBU, bounds.right * tech.DBU, bounds.top * tech.DBU)
    if implants and device == PMOS:
        box(cell, "PSD", activ[0] - tech.PSD_I, activ[1] - tech.PSD_I,
            activ[2] + tech.PSD_I, activ[3] + tech.PSD_I)
        box(cell, "NWELL", activ[0] - tech.NW_C, activ[1] - tech.NW_C,
            activ[2] + tech.NW_C, activ[3] + tech.NW_C)

    return {"gates": gates, "sd": columns, "pads": pads, "cuts": cuts, "activ": activ, "poly": poly_boxes}


def mos(cell, device, w, l, nf=1, x=0.0, y=0.0, implants=True):
    """Draw one device of nf fingers, W in total, on shared diffusion."""
    if not isinstance(nf, int) or nf < 1:
        raise ValueError(f"fingers = {nf}: at least 1 finger")
    finger_width = w / nf
    if not tech.on_grid(finger_width):
        raise ValueError(f"W = {w} um over {nf} fingers gives {finger_width} um a finger, off the {tech.GRID} um grid")
    check_mos(device, finger_width, l, nf)
    return mos_row(cell, x, y, device, [finger_width] * nf, l, implants=implants)


def tap_strip(cell, x0, x1, yc, kind, gaps=(), half=tech.TAP_HALF, metal=True):
    """Draw a tap strip centred on yc and return the Activ pieces kept."""
    if kind not in ("p", "n"):
        raise ValueError("a tap is 'p' (substrate, pSD) or 'n' (NWell)")
    if 2 * half < tech.W_MIN - 1e-9:
        raise ValueError(f"tap height {2 * half} um is under {tech.W_MIN} um (Cnt.a + 2 Cnt.c)")

    # Cut gaps at the GatPoly crossings, keeping Gat.d from each
    pieces = [(x0, x1)]
    for ga, gb in sorted(gaps):
        cut_a, cut_b = _snap(ga - tech.GAT_D), _snap(gb + tech.GAT_D)
        remaining = []
        for a, b in pieces:
            if cut_b <= a or cut_a >= b:
                remaining.append((a, b))
                continue
            if cut_a > a:
                remaining.append((a, cut_a))
            if cut_b < b:
                remaining.append((cut_b, b))
        pieces = remaining

    # Draw the pieces, leaving out any too short for a contact
    kept = []
    for a, b in pieces:
        if b - a < tech.W_MIN - 1e-9 or (b - a) * 2 * half < tech.ACT_D - 1e-9:
            continue
        box(cell, "ACTIV", a, yc - half, b, yc + half)

        # Space the contacts at the site pitch
        cuts = contact_boxes(a + tech.CNT_C, b - tech.CNT_C, yc - half + tech.CNT_C, yc + half - tech.CNT_C,
                             pitch=max(tech.CNT_A + tech.CNT_B, tech.SITE_WIDTH))
        for cut in cuts:
            box(cell, "CONT", *cut)
        if metal:
            box(cell, "METAL1", a, yc - tech.CNT_A / 2 - tech.M1_C1, b, yc + tech.CNT_A / 2 + tech.M1_C1)
        kept.append((a, b))

    # Cover a substrate tap in pSD
    if kind == "p" and kept:
        box(cell, "PSD", x0 - tech.PSD_OVERHANG, yc - half - tech.PSD_C1,
            x1 + tech.PSD_OVERHANG, yc + half + tech.PSD_C1)
    return kept


def frame(cell, sites, gaps=(), pins=True):
    """Draw the double-height frame of a cell and return its width in um."""
    if not isinstance(sites, int) or sites < 1:
        raise ValueError(f"sites = {sites}: at least 1 site")
    width = round(sites * tech.SITE_WIDTH, 3)
    if width < tech.W_MIN:
        raise ValueError("frame narrower than a tap")
    for ga, gb in gaps:
        if ga < tech.GAT_B / 2 - 1e-9 or gb > width - tech.GAT_B / 2 + 1e-9:
            raise ValueError(f"GatPoly crossing {ga}..{gb} is within Gat.b/2 of the cell side")
    height = tech.CELL_HEIGHT

    # Draw the rails
    for yc, net in ((0.0, "VSS"), (tech.ROW_HEIGHT, "VDD"), (height, "VSS")):
        y0, y1 = yc - tech.RAIL_HALF, yc + tech.RAIL_HALF
        if pins:
            pin(cell, net, 0, y0, width, y1)
        else:
            box(cell, "METAL1", 0, y0, width, y1)

    # Draw the taps under the rails
    # The VDD tap has a gap at each GatPoly crossing, where signals pass between the halves.
    tap_strip(cell, 0, width, 0.0, "p", metal=False)
    tap_strip(cell, 0, width, height, "p", metal=False)
    tap_strip(cell, 0, width, tech.ROW_HEIGHT, "n", gaps=gaps, metal=False)

    # Draw the implants and the outline
    for y0, y1 in tech.PMOS_PSD_Y:
        box(cell, "PSD", -tech.PSD_OVERHANG, y0, width + tech.PSD_OVERHANG, y1)
    box(cell, "NWELL", -tech.NWELL_OVERHANG, tech.NWELL_Y[0], width + tech.NWELL_OVERHANG, tech.NWELL_Y[1])
    box(cell, "PRBOUNDARY", 0, 0, width, height)
    return width
