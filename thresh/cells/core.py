"""The six-transistor Schmitt core in the lower half of a double-height cell.

Coordinates are um, from X0, the left end of the core's PMOS diffusion. The core takes
3.00 um of width from X0 and needs 0.36 um left of X0 for Mn0's VDD strap.

  PMOS (y 2.20..2.95), one diffusion, 5 fingers of Wp/2, Wp/2, Wp/2, Wp/2, Wp0:
      n2 |A Mp1b| VDD |A Mp1a| n2 |A Mp2a| n3 |A Mp2b| n2 |n3 Mp0| VSS
  NMOS (y 0.40..1.40):
      VDD |n3 Mn0| n1'      n3 |A Mn2| n1 |A Mn1| VSS
  n2 joins below the PMOS (c0-c2, under VDD) and above it (c2-c4, over n3).
  Mn0's VDD comes down a Metal1 strap left of everything; Mp0's VSS goes down at the right.
  Mn0's source n1' joins n1 by mn0_n1_link(), a Metal1 wire along the bottom.
  A: the four PMOS A gates meet in a GatPoly bar over the PMOS, whose first column
  crosses the VDD tap to the upper half. n3: Mp0's gate column crosses the VDD tap too.
"""
from thresh import tech as T
from thresh.pcells import NMOS, PMOS, box, mos_row, poly_contact

# Vertical plan of the lower half, um
PMOS_Y = 2.20              # PMOS Activ bottom (NW.c: >= 2.06)
PMOS_WINDOW = (2.31, 2.90)  # PMOS contacts, clear of the n2 wire below
A_BAR = (3.03, 3.16)       # GatPoly bar joining the A gates over the PMOS
N2_TOP = (3.16, 3.32)      # Metal1 n2 wire over the PMOS (M1.e to the VDD rail)
N2_LOW = (1.92, 2.08)      # Metal1 n2 wire under the PMOS
N3_MID = (1.56, 1.72)      # Metal1 n3 wire between NMOS and PMOS
NMOS_Y = 0.40              # Mn1/Mn2 Activ bottom (Gat.c + Gat.d over the VSS tap)
MN0_Y = 0.50               # Mn0 Activ bottom
N1_LINK = (0.44, 0.60)     # Metal1 n1 wire along the bottom (M1.e to the VSS rail)
MN0_GATE_CY = 1.22         # Mn0's n3 contact, Cnt.e over its Activ
MP0_GATE_CY = 1.64         # Mp0's n3 contact, in the n3 wire

STRAP_LEFT = 0.36          # width the core needs left of X0
WIDTH = 3.00               # width the core takes right of X0


def schmitt_core(cell, x0, sizes, l=None):
    """Draw the core with its PMOS diffusion starting at x0. sizes: library.CORE.

    Returns a dict: 'a_col' and 'n3_col' (x spans of the GatPoly columns that leave the
    core upwards, at 'top' y), 'n3_label' (a point on n3's Metal1), 'mn0' and 'nstack'
    (mos_row dicts) for mn0_n1_link."""
    l = l or T.L_MIN
    wp, wp0 = sizes["Mp1"], sizes["Mp0"]
    if abs(sizes["Mp2"] - wp) > 1e-9 or abs(sizes["Mn2"] - sizes["Mn1"]) > 1e-9:
        raise ValueError("the core's layout needs Mp1 = Mp2 and Mn1 = Mn2")
    wpf = round(wp / 2, 3)
    pw = max(wpf, wp0)
    if PMOS_Y + pw > T.PMOS_Y[0][1] + 1e-9:
        raise ValueError(f"PMOS fingers of {pw} um do not fit the PMOS band")
    # --- PMOS: n2 |A| VDD |A| n2 |A| n3 |A| n2 |n3| VSS
    p = mos_row(cell, x0, PMOS_Y, PMOS, [wpf, wpf, wpf, wpf, wp0], l,
                ext=[(T.GAT_C, A_BAR[1] - PMOS_Y - wpf)] * 4 + [(T.GAT_C, T.GAT_C)],
                windows=[PMOS_WINDOW] * 6)
    g = p["gates"]
    ptop = PMOS_Y + pw
    # A bar over the PMOS
    box(cell, "GATPOLY", g[0][0], A_BAR[0], g[3][1], A_BAR[1])
    # --- NMOS stack: n3 |A Mn2| n1 |A Mn1| VSS under PMOS gates 2 and 3
    wn = sizes["Mn1"]
    if NMOS_Y + wn > T.NMOS_Y[0][1] + 1e-9:
        raise ValueError(f"Mn1/Mn2 of {wn} um do not fit the NMOS band")
    nx = g[2][0] - T.SD_END
    top_m1 = N3_MID[0] - T.M1_B - T.M1_C1   # highest contact top under the n3 wire
    n = mos_row(cell, nx, NMOS_Y, NMOS, [wn, wn], l,
                windows=[(N1_LINK[1] + T.M1_B + T.M1_C1, top_m1), None, (NMOS_Y, 1.28)])
    ntop = NMOS_Y + wn
    # A gates run on from the PMOS down into the NMOS
    for i in (2, 3):
        box(cell, "GATPOLY", g[i][0], ntop, g[i][1], PMOS_Y)
    # --- Mn0: VDD |n3| n1', left of the stack
    wn0 = sizes["Mn0"]
    m0 = mos_row(cell, x0, MN0_Y, NMOS, [wn0], l, ext=[(T.GAT_C, MN0_GATE_CY - MN0_Y - wn0)])
    if m0["activ"][2] > n["activ"][0] - T.ACT_B + 1e-9:
        raise ValueError("Mn0 is closer than Act.b to the NMOS stack")
    # Mn0's gate: contact to n3, and the n3 wire to the stack's n3 drain
    mg = m0["gates"][0]
    m1 = poly_contact(cell, (mg[0] + mg[1]) / 2, MN0_GATE_CY, metal="h")
    n3d = n["m1"][0]
    box(cell, "METAL1", m1[0], m1[1], n3d[2], m1[3])
    # n3 drain of the stack up to the n3 wire, the PMOS n3 drain down to it
    box(cell, "METAL1", n3d[0], n3d[1], n3d[2], N3_MID[1])
    p3 = p["m1"][3]
    box(cell, "METAL1", p3[0], N3_MID[0], p3[2], p3[3])
    # Mp0's gate: contact in the n3 wire, pad kept Gat.b from gate 3
    pad_left = g[3][1] + T.GAT_B + 0.005
    cx = pad_left + T.POLY_PAD / 2
    mp0 = poly_contact(cell, cx, MP0_GATE_CY, metal="v")
    box(cell, "GATPOLY", g[4][0], MP0_GATE_CY - T.POLY_PAD / 2, g[4][1], PMOS_Y)
    box(cell, "METAL1", n3d[0], N3_MID[0], mp0[2], N3_MID[1])
    # --- n2: columns 0 and 2 joined under the PMOS, 2 and 4 over it
    c0, c2, c4 = p["m1"][0], p["m1"][2], p["m1"][4]
    box(cell, "METAL1", c0[0], N2_LOW[0], c2[2], N2_LOW[1])
    for c in (c0, c2):
        box(cell, "METAL1", c[0], N2_LOW[0], c[2], c[3])
    box(cell, "METAL1", c2[0], N2_TOP[0], c4[2], N2_TOP[1])
    for c in (c2, c4):
        box(cell, "METAL1", c[0], c[1], c[2], N2_TOP[1])
    # --- power
    vdd = p["m1"][1]
    box(cell, "METAL1", vdd[0], vdd[1], vdd[2], T.ROW_HEIGHT)          # Mp1 source up to VDD
    vss = p["m1"][5]
    box(cell, "METAL1", vss[0], 0.0, vss[2], vss[3])                     # Mp0 drain down to VSS
    nvss = n["m1"][2]
    box(cell, "METAL1", nvss[0], 0.0, nvss[2], nvss[3])                  # Mn1 source down to VSS
    mvdd = m0["m1"][0]
    sx1 = p["m1"][0][0] - T.M1_B                                         # strap keeps M1.b from the n2 column
    sx0 = sx1 - T.M1_A
    box(cell, "METAL1", sx0, mvdd[1], sx1, T.ROW_HEIGHT)                 # VDD strap down to Mn0
    box(cell, "METAL1", sx0, mvdd[1], mvdd[2], mvdd[3])
    # Mn0's source pad (big enough for M1.d on its own)
    ms = m0["m1"][1]
    box(cell, "METAL1", ms[0], N1_LINK[0], ms[2] + 0.06, ms[3])
    return {
        "a_col": g[0], "n3_col": g[4], "top": ptop, "x0": x0,
        "n3_label": ((n3d[2] + mp0[0]) / 2, sum(N3_MID) / 2),
        "mn0": m0, "nstack": n, "pmos": p,
    }


def mn0_n1_link(cell, core):
    """The Mn0-to-n1 connection: Mn0's source n1' to the stack's n1 (between Mn1 and Mn2),
    a Metal1 wire along the bottom of the NMOS. A planted fault removes this call."""
    ms = core["mn0"]["m1"][1]
    n1 = core["nstack"]["m1"][1]
    box(cell, "METAL1", ms[0], N1_LINK[0], n1[2], N1_LINK[1])
    box(cell, "METAL1", n1[0], N1_LINK[0], n1[2], n1[3])
