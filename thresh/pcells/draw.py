"""Drawing functions of the tc_sg13g2 PCells.

Each function draws into a klayout.db.Cell (flat) in um, with the cell's own
layout for layer numbers, so that the cell generators call them directly and
the PCell classes in thresh.pcells.library wrap them. A size below a rule
minimum raises ValueError.
"""
import math

import klayout.db as db

from thresh import tech as T

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DEVICES = (NMOS, PMOS)


def layer(cell, name):
    return cell.layout().layer(*getattr(T, name))


def box(cell, name, x0, y0, x1, y1):
    """Insert one rectangle on layer `name` (a tech.py layer name), um, snapped to the grid."""
    if x1 < x0:
        x0, x1 = x1, x0
    if y1 < y0:
        y0, y1 = y1, y0
    b = db.Box(T.nm(_snap(x0)), T.nm(_snap(y0)), T.nm(_snap(x1)), T.nm(_snap(y1)))
    cell.shapes(layer(cell, name)).insert(b)
    return (x0, y0, x1, y1)


def label(cell, text, x, y, name="METAL1_TEXT"):
    t = db.Text(text, db.Trans(db.Point(T.nm(_snap(x)), T.nm(_snap(y)))))
    cell.shapes(layer(cell, name)).insert(t)


def pin(cell, text, x0, y0, x1, y1, label_at=None):
    """A Metal1 pin: the shape on 8/0 and 8/2, and its name on 8/25 over it."""
    box(cell, "METAL1", x0, y0, x1, y1)
    box(cell, "METAL1_PIN", x0, y0, x1, y1)
    lx, ly = label_at or ((x0 + x1) / 2, (y0 + y1) / 2)
    label(cell, text, lx, ly)


def _snap(v):
    return round(round(v / T.GRID) * T.GRID, 3)


def _check_grid(what, value):
    if not T.on_grid(value):
        raise ValueError(f"{what} = {value} um is off the {T.GRID} um grid")


def contact_boxes(x0, x1, y0, y1, pitch=T.CNT_A + T.CNT_B):
    """Contacts (Cnt.a squares at Cnt.b) centred in the window x0..x1, y0..y1: a list of boxes.

    The window is where a contact may lie, enclosures already taken off."""
    nx = int(math.floor((x1 - x0 - T.CNT_A) / pitch + 1e-9)) + 1
    ny = int(math.floor((y1 - y0 - T.CNT_A) / pitch + 1e-9)) + 1
    if x1 - x0 < T.CNT_A - 1e-9 or y1 - y0 < T.CNT_A - 1e-9:
        return []
    sx = _snap(x0 + (x1 - x0 - (nx - 1) * pitch - T.CNT_A) / 2)
    sy = _snap(y0 + (y1 - y0 - (ny - 1) * pitch - T.CNT_A) / 2)
    return [(sx + i * pitch, sy + j * pitch, sx + i * pitch + T.CNT_A, sy + j * pitch + T.CNT_A)
            for i in range(nx) for j in range(ny)]


def contact_activ(cell, x0, y0, x1, y1, activ=True, metal=True, window=None):
    """Contacts to Activ in the Activ rectangle x0..x1, y0..y1 (Cnt.c), with Metal1 over them.

    window=(ylo, yhi) narrows where contacts go. Metal1 covers the contacts with the
    Metal1 endcap (M1.c1) at the top and bottom. Returns (contacts, metal1 box)."""
    if x1 - x0 < T.W_MIN - 1e-9 or y1 - y0 < T.W_MIN - 1e-9:
        raise ValueError(f"Activ contact area {x1 - x0:.3f} x {y1 - y0:.3f} um is under "
                         f"{T.W_MIN} um (Cnt.a + 2 Cnt.c) on a side")
    if activ:
        box(cell, "ACTIV", x0, y0, x1, y1)
    wy0, wy1 = y0 + T.CNT_C, y1 - T.CNT_C
    if window:
        wy0, wy1 = max(wy0, window[0]), min(wy1, window[1])
    cuts = contact_boxes(x0 + T.CNT_C, x1 - T.CNT_C, wy0, wy1)
    if not cuts:
        raise ValueError("no contact fits the Activ contact window")
    for c in cuts:
        box(cell, "CONT", *c)
    m1 = None
    if metal:
        m1 = (min(c[0] for c in cuts), min(c[1] for c in cuts) - T.M1_C1,
              max(c[2] for c in cuts), max(c[3] for c in cuts) + T.M1_C1)
        box(cell, "METAL1", *m1)
    return cuts, m1


def poly_contact(cell, cx, cy, metal="v"):
    """A contact to GatPoly centred on (cx, cy): a POLY_PAD square of GatPoly (Cnt.d), the
    contact and Metal1 with the endcap (M1.c1) up and down (metal='v') or left and right ('h').
    Returns the Metal1 box."""
    h = T.CNT_A / 2
    p = T.POLY_PAD / 2
    box(cell, "GATPOLY", cx - p, cy - p, cx + p, cy + p)
    box(cell, "CONT", cx - h, cy - h, cx + h, cy + h)
    if metal == "v":
        m1 = (cx - h, cy - h - T.M1_C1, cx + h, cy + h + T.M1_C1)
    elif metal == "h":
        m1 = (cx - h - T.M1_C1, cy - h, cx + h + T.M1_C1, cy + h)
    else:
        return None
    box(cell, "METAL1", *m1)
    return m1


def check_mos(device, w, l, nf):
    if device not in DEVICES:
        raise ValueError(f"device {device!r} is none of {DEVICES}")
    if not isinstance(nf, int) or nf < 1:
        raise ValueError(f"fingers = {nf}: at least 1 finger")
    if l < T.L_MIN - 1e-9:
        raise ValueError(f"L = {l} um is under the minimum gate length {T.L_MIN} um (Gat.a)")
    if w < T.W_MIN - 1e-9:
        raise ValueError(f"W = {w} um per finger is under {T.W_MIN} um "
                         f"(a contact on every source and drain: Cnt.a + 2 Cnt.c)")
    _check_grid("W", w)
    _check_grid("L", l)


def mos_row(cell, x, y, device, widths, l, sd=None, ext=(T.GAT_C, T.GAT_C), windows=None,
            implants=False, skip_contacts=()):
    """A row of gates on one diffusion, gates vertical, left to right from x; Activ bottom at y.

    widths: each gate's channel width (Activ height under it), l: gate length.
    sd: the width of each source/drain column (len(widths) + 1), by default SD_END at the
    ends and SD_SHARED between gates; each gets contacts and Metal1 (Act.c, Cnt.f, Cnt.c).
    ext: GatPoly past the Activ at the (bottom, top), at least Gat.c; a sequence of such
    pairs gives each gate its own. windows: per column (ylo, yhi) for its contacts or None.
    implants: draw pSD and NWell around a PMOS (for a standalone device).
    Returns a dict with 'gates' [(x0, x1)], 'sd' [(x0, x1)], 'm1' [box], 'cuts' [[box]],
    'activ' (x0, y0, x1, y1), 'poly' [box]."""
    n = len(widths)
    if n < 1:
        raise ValueError("a MOS row needs at least one gate")
    for w in widths:
        check_mos(device, w, l, 1)
    if sd is None:
        sd = [T.SD_END] + [T.SD_SHARED] * (n - 1) + [T.SD_END]
    if len(sd) != n + 1:
        raise ValueError("sd needs one width per source/drain column")
    if sd[0] < T.SD_END - 1e-9 or sd[-1] < T.SD_END - 1e-9:
        raise ValueError(f"end diffusion under {T.SD_END} um (Cnt.c + Cnt.a + Cnt.f)")
    if any(s < T.SD_SHARED - 1e-9 for s in sd[1:-1]):
        raise ValueError(f"shared diffusion under {T.SD_SHARED} um (2 Cnt.f + Cnt.a)")
    exts = list(ext) if isinstance(ext[0], (tuple, list)) else [tuple(ext)] * n
    for e in exts:
        if min(e) < T.GAT_C - 1e-9:
            raise ValueError(f"GatPoly end cap {min(e)} um is under {T.GAT_C} um (Gat.c)")
    windows = windows or [None] * (n + 1)
    cols, gates = [], []
    xx = x
    for i in range(n + 1):
        cols.append((xx, xx + sd[i]))
        xx += sd[i]
        if i < n:
            gates.append((xx, xx + l))
            xx += l
    # Activ: each gate with its two columns, at that gate's width
    act = db.Region()
    for i, w in enumerate(widths):
        act.insert(db.Box(T.nm(cols[i][0]), T.nm(y), T.nm(cols[i + 1][1]), T.nm(y + w)))
    act.merge()
    cell.shapes(layer(cell, "ACTIV")).insert(act)
    polys = []
    for i, (g0, g1) in enumerate(gates):
        polys.append(box(cell, "GATPOLY", g0, y - exts[i][0], g1, y + widths[i] + exts[i][1]))
    m1s, cuts = [], []
    for i, (c0, c1) in enumerate(cols):
        if i in skip_contacts:
            m1s.append(None)
            cuts.append([])
            continue
        h = max(widths[j] for j in (i - 1, i) if 0 <= j < n)
        # Cnt.f from the gates beside it, Cnt.c from the Activ ends
        cx0 = c0 + (T.CNT_F if i > 0 else T.CNT_C)
        cx1 = c1 - (T.CNT_F if i < n else T.CNT_C)
        # an end column wider than needed keeps its contacts at the outer end
        if i == 0 and n > 0:
            cx1 = min(cx1, cx0 + T.CNT_A)
        if i == n:
            cx0 = max(cx0, cx1 - T.CNT_A)
        wy0, wy1 = y + T.CNT_C, y + h - T.CNT_C
        if windows[i]:
            wy0, wy1 = max(wy0, windows[i][0]), min(wy1, windows[i][1])
        cs = contact_boxes(cx0, cx1, wy0, wy1)
        if not cs:
            raise ValueError(f"no contact fits source/drain column {i}")
        for c in cs:
            box(cell, "CONT", *c)
        m1 = (min(c[0] for c in cs), min(c[1] for c in cs) - T.M1_C1,
              max(c[2] for c in cs), max(c[3] for c in cs) + T.M1_C1)
        box(cell, "METAL1", *m1)
        m1s.append(m1)
        cuts.append(cs)
    ab = act.bbox()
    activ = (ab.left * T.DBU, ab.bottom * T.DBU, ab.right * T.DBU, ab.top * T.DBU)
    if implants and device == PMOS:
        box(cell, "PSD", activ[0] - T.PSD_I, activ[1] - T.PSD_I, activ[2] + T.PSD_I, activ[3] + T.PSD_I)
        box(cell, "NWELL", activ[0] - T.NW_C, activ[1] - T.NW_C, activ[2] + T.NW_C, activ[3] + T.NW_C)
    return {"gates": gates, "sd": cols, "m1": m1s, "cuts": cuts, "activ": activ, "poly": polys}


def mos(cell, device, w, l, nf=1, x=0.0, y=0.0, implants=True):
    """One device of nf fingers sharing diffusion: W total (w / nf a finger), L, contacts on
    every source and drain. Returns mos_row's dict."""
    if not isinstance(nf, int) or nf < 1:
        raise ValueError(f"fingers = {nf}: at least 1 finger")
    wf = w / nf
    if not T.on_grid(wf):
        raise ValueError(f"W = {w} um over {nf} fingers gives {wf} um a finger, off the {T.GRID} um grid")
    check_mos(device, wf, l, nf)
    return mos_row(cell, x, y, device, [wf] * nf, l, implants=implants)


def tap_strip(cell, x0, x1, yc, kind, gaps=(), half=T.TAP_HALF, metal=True):
    """A tap strip: Activ x0..x1 of 2*half height centred on yc, contacts, Metal1 over them,
    and pSD for a substrate tap (kind 'p'). gaps: (xa, xb) spans of GatPoly that crosses the
    strip; the Activ keeps Gat.d from each, and a piece too short for a contact is left out.
    Returns the Activ pieces."""
    if kind not in ("p", "n"):
        raise ValueError("a tap is 'p' (substrate, pSD) or 'n' (NWell)")
    if 2 * half < T.W_MIN - 1e-9:
        raise ValueError(f"tap height {2 * half} um is under {T.W_MIN} um (Cnt.a + 2 Cnt.c)")
    pieces = [(x0, x1)]
    for ga, gb in sorted(gaps):
        cut_a, cut_b = _snap(ga - T.GAT_D), _snap(gb + T.GAT_D)
        nxt = []
        for a, b in pieces:
            if cut_b <= a or cut_a >= b:
                nxt.append((a, b))
                continue
            if cut_a > a:
                nxt.append((a, cut_a))
            if cut_b < b:
                nxt.append((cut_b, b))
        pieces = nxt
    kept = []
    for a, b in pieces:
        if b - a < T.W_MIN - 1e-9 or (b - a) * 2 * half < T.ACT_D - 1e-9:
            continue
        box(cell, "ACTIV", a, yc - half, b, yc + half)
        cuts = contact_boxes(a + T.CNT_C, b - T.CNT_C, yc - half + T.CNT_C, yc + half - T.CNT_C,
                             pitch=max(T.CNT_A + T.CNT_B, 0.48 - 0.0))
        for c in cuts:
            box(cell, "CONT", *c)
        if metal:
            box(cell, "METAL1", a, yc - T.CNT_A / 2 - T.M1_C1, b, yc + T.CNT_A / 2 + T.M1_C1)
        kept.append((a, b))
    if kind == "p" and kept:
        box(cell, "PSD", x0 - T.PSD_OVERHANG, yc - half - T.PSD_C1, x1 + T.PSD_OVERHANG, yc + half + T.PSD_C1)
    return kept


def frame(cell, sites, gaps=(), pins=True):
    """The double-height frame of a cell `sites` wide: Metal1 rails (VSS at y = 0 and 7.56,
    VDD at 3.78), tap strips under them (pSD under VSS, n+ in the NWell under VDD, with gaps
    where GatPoly crosses at the x spans `gaps`), pSD over both PMOS bands, the NWell band and
    the prBoundary. pins: rail pins and labels. Returns the width in um."""
    if not isinstance(sites, int) or sites < 1:
        raise ValueError(f"sites = {sites}: at least 1 site")
    width = round(sites * T.SITE_WIDTH, 3)
    if width < T.W_MIN:
        raise ValueError("frame narrower than a tap")
    for ga, gb in gaps:
        if ga < T.GAT_B / 2 - 1e-9 or gb > width - T.GAT_B / 2 + 1e-9:
            raise ValueError(f"GatPoly crossing {ga}..{gb} is within Gat.b/2 of the cell side")
    h = T.CELL_HEIGHT
    for yc, net in ((0.0, "VSS"), (T.ROW_HEIGHT, "VDD"), (h, "VSS")):
        y0, y1 = yc - T.RAIL_HALF, yc + T.RAIL_HALF
        if pins:
            pin(cell, net, 0, y0, width, y1)
        else:
            box(cell, "METAL1", 0, y0, width, y1)
    tap_strip(cell, 0, width, 0.0, "p", metal=False)
    tap_strip(cell, 0, width, h, "p", metal=False)
    tap_strip(cell, 0, width, T.ROW_HEIGHT, "n", gaps=gaps, metal=False)
    for y0, y1 in T.PMOS_PSD_Y:
        box(cell, "PSD", -T.PSD_OVERHANG, y0, width + T.PSD_OVERHANG, y1)
    box(cell, "NWELL", -T.NWELL_OVERHANG, T.NWELL_Y[0], width + T.NWELL_OVERHANG, T.NWELL_Y[1])
    box(cell, "PRBOUNDARY", 0, 0, width, h)
    return width
