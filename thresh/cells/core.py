"""The six-transistor Schmitt core in the lower half of a double-height cell.

Coordinates are um, from X0, the left end of the core's PMOS diffusion. The core takes
STRAP_LEFT of width left of X0 (Mp0's VSS strap) and WIDTH right of it.

  PMOS (y 2.20..), one diffusion of 5 fingers (Wp0, then Wp/2 four times):
      VSS |n3 Mp0| n2 |A Mp2b| n3 |A Mp2a| n2 |A Mp1a| VDD |A Mp1b| n2
  NMOS (y 0.60..), four fingers of Wn/2, then Mn0 on its own diffusion:
      n1 |A Mn2b| n3 |A Mn2a| n1 |A Mn1a| VSS |A Mn1b| n1      n1' |n3 Mn0| VDD
  The NMOS band takes no gate over about 0.96 um (pSD.j to the VSS tap's pSD, NW.d to the
  NWell), so Mn1 and Mn2 are two fingers each.
  GatPoly: the n3 column (Mp0) crosses the VDD tap at the left, into the upper half; the A
  gates meet in a bar over the PMOS and one under the NMOS, and the last A column crosses
  the VDD tap at the right.
  Metal1: n2 joins over the PMOS (around n3) and under it (around VDD); n1 under the NMOS
  (around n3) and over it (around VSS); one n3 wire between the rows takes both drains and
  both feedback gates. Mp0's VSS goes down a strap left of everything, Mn0's VDD up a strap
  right of everything. Mn0's source n1' joins n1 through mn0_n1_link() alone.
"""
from thresh import tech as T
from thresh.pcells import NMOS, PMOS, box, mos_row, poly_contact

# Vertical plan of the lower half, um
PMOS_Y = 2.20                # PMOS Activ bottom (NW.c: >= 2.06)
PMOS_WINDOW = (2.31, 2.90)   # PMOS contacts, clear of the n2 wire below
A_BAR = (3.03, 3.16)         # GatPoly bar joining the A gates over the PMOS
N2_TOP = (3.16, 3.32)        # Metal1 n2 wire over the PMOS (M1.e to the VDD rail)
N2_LOW = (1.92, 2.08)        # Metal1 n2 wire under the PMOS
VSS_JOG = (1.91, 2.07)       # Metal1 jog of Mp0's VSS strap
N3_MID = (1.55, 1.71)        # Metal1 n3 wire between the rows, and the n3 gate contacts
NMOS_Y = 0.60                # NMOS Activ bottom (pSD.j: >= 0.48)
NMOS_BAR = (0.23, 0.36)      # GatPoly bar joining the A gates under the NMOS (Gat.d both sides)
N1_LOW = (0.44, 0.60)        # Metal1 n1 wire under the NMOS contacts (M1.e to the VSS rail)
N1_TOP = (1.06, 1.22)        # Metal1 n1 wire over the NMOS contacts
N3_NWIN = (0.83, 1.03)       # contacts of the NMOS n3 drain, clear of the n1 wire below
VSS_NWIN = (0.67, 0.83)      # contacts of the NMOS VSS source, clear of the n1 wire above

STRAP_LEFT = 0.36            # width the core needs left of X0
WIDTH = 3.48                 # width the core needs right of X0


def schmitt_core(cell, x0, sizes, l=None):
    """Draw the core with its PMOS diffusion starting at x0. sizes: library.CORE.

    Returns a dict: 'n3_col' and 'a_col' (x spans of the GatPoly columns that leave the core
    upwards from y 'top'), 'n3_label' (a point on n3's Metal1), and the mos_row dicts
    'pmos', 'nstack', 'mn0' (mn0_n1_link uses them)."""
    l = l or T.L_MIN
    wp, wp0, wn, wn0 = sizes["Mp1"], sizes["Mp0"], sizes["Mn1"], sizes["Mn0"]
    if abs(sizes["Mp2"] - wp) > 1e-9 or abs(sizes["Mn2"] - wn) > 1e-9:
        raise ValueError("the core's layout needs Mp1 = Mp2 and Mn1 = Mn2")
    wpf, wnf = round(wp / 2, 3), round(wn / 2, 3)
    ptop = PMOS_Y + max(wpf, wp0)
    if ptop > T.PMOS_Y[0][1] + 1e-9:
        raise ValueError(f"PMOS fingers of {max(wpf, wp0)} um do not fit the PMOS band")
    if NMOS_Y + max(wnf, wn0) > T.NMOS_Y[0][1] + 1e-9:
        raise ValueError(f"NMOS fingers of {max(wnf, wn0)} um do not fit the NMOS band")
    # --- PMOS: VSS |n3 Mp0| n2 |A| n3 |A| n2 |A| VDD |A| n2
    p = mos_row(cell, x0, PMOS_Y, PMOS, [wp0, wpf, wpf, wpf, wpf], l,
                ext=[(T.GAT_C, T.GAT_C)] + [(T.GAT_C, A_BAR[1] - PMOS_Y - wpf)] * 4,
                windows=[PMOS_WINDOW] * 6)
    g = p["gates"]
    box(cell, "GATPOLY", g[1][0], A_BAR[0], g[4][1], A_BAR[1])
    # --- NMOS stack under PMOS gates 0..3: n1 |A| n3 |A| n1 |A| VSS |A| n1
    nx = g[0][0] - T.SD_END
    n = mos_row(cell, nx, NMOS_Y, NMOS, [wnf] * 4, l,
                ext=[(NMOS_Y - NMOS_BAR[0], T.GAT_C)] * 4,
                windows=[None, N3_NWIN, None, VSS_NWIN, None])
    ng = n["gates"]
    ntop = NMOS_Y + wnf
    box(cell, "GATPOLY", ng[0][0], NMOS_BAR[0], ng[3][1], NMOS_BAR[1])
    for i in (1, 2, 3):                       # A gates run on from the NMOS up into the PMOS
        box(cell, "GATPOLY", ng[i][0], ntop, ng[i][1], PMOS_Y)
    # --- Mn0: n1' |n3| VDD, right of the stack
    mx = n["activ"][2] + T.ACT_B
    m0 = mos_row(cell, mx, NMOS_Y, NMOS, [wn0], l, ext=[(T.GAT_C, N3_MID[1] + 0.07 - NMOS_Y - wn0)])
    # --- n3: one wire between the rows
    cy = sum(N3_MID) / 2
    mp0 = poly_contact(cell, (g[0][0] + g[0][1]) / 2, cy, metal="h")       # Mp0's gate
    box(cell, "GATPOLY", g[0][0], cy - T.POLY_PAD / 2, g[0][1], PMOS_Y)
    mg = m0["gates"][0]
    mcx = mg[1] - T.POLY_PAD / 2 - 0.06                                      # Mn0's gate, pad kept off its VDD strap
    mn0g = poly_contact(cell, mcx, cy, metal="h")
    box(cell, "GATPOLY", mcx, cy - T.POLY_PAD / 2, mg[1], cy + T.POLY_PAD / 2)
    box(cell, "METAL1", mp0[0], N3_MID[0], mn0g[2], N3_MID[1])
    nd, pd = n["m1"][1], p["m1"][2]                                          # the two n3 drains
    box(cell, "METAL1", nd[0], nd[1], nd[2], N3_MID[1])
    box(cell, "METAL1", pd[0], N3_MID[0], pd[2], pd[3])
    # --- n2: columns 1 and 3 over the PMOS, 3 and 5 under it
    c1, c3, c5 = p["m1"][1], p["m1"][3], p["m1"][5]
    box(cell, "METAL1", c1[0], N2_TOP[0], c3[2], N2_TOP[1])
    for c in (c1, c3):
        box(cell, "METAL1", c[0], c[1], c[2], N2_TOP[1])
    box(cell, "METAL1", c3[0], N2_LOW[0], c5[2], N2_LOW[1])
    for c in (c3, c5):
        box(cell, "METAL1", c[0], N2_LOW[0], c[2], c[3])
    # --- n1: stack columns 0 and 2 under the NMOS contacts, 2 and 4 over them
    k0, k2, k4 = n["m1"][0], n["m1"][2], n["m1"][4]
    box(cell, "METAL1", k0[0], N1_LOW[0], k2[2], N1_LOW[1])
    for c in (k0, k2):
        box(cell, "METAL1", c[0], N1_LOW[0], c[2], c[3])
    box(cell, "METAL1", k2[0], N1_TOP[0], k4[2], N1_TOP[1])
    for c in (k2, k4):
        box(cell, "METAL1", c[0], c[1], c[2], N1_TOP[1])
    # --- power
    vdd = p["m1"][4]
    box(cell, "METAL1", vdd[0], vdd[1], vdd[2], T.ROW_HEIGHT)               # Mp1 source up to VDD
    nvss = n["m1"][3]
    box(cell, "METAL1", nvss[0], 0.0, nvss[2], nvss[3])                      # Mn1 source down to VSS
    pvss = p["m1"][0]                                                        # Mp0 drain: down, left, down to VSS
    sx1 = n["m1"][0][0] - T.M1_B
    sx0 = sx1 - T.M1_A
    box(cell, "METAL1", pvss[0], VSS_JOG[0], pvss[2], pvss[3])
    box(cell, "METAL1", sx0, VSS_JOG[0], pvss[2], VSS_JOG[1])
    box(cell, "METAL1", sx0, 0.0, sx1, VSS_JOG[1])
    mvdd = m0["m1"][1]                                                       # Mn0 drain up to VDD
    box(cell, "METAL1", mvdd[0], mvdd[1], mvdd[2], T.ROW_HEIGHT)
    # Mn0's source pad, big enough (M1.d) to stand alone when the link is cut
    ms = m0["m1"][0]
    box(cell, "METAL1", ms[0] - 0.07, ms[1] - 0.10, ms[2], ms[3] + 0.04)
    return {
        "n3_col": g[0], "a_col": g[4], "top": ptop, "x0": x0,
        "n3_label": ((pd[2] + nd[0]) / 2 + 0.25, cy),
        "mn0": m0, "nstack": n, "pmos": p,
    }


def mn0_n1_link(cell, core):
    """The Mn0-to-n1 connection: Mn0's source n1' to the stack's last n1 column, a short
    Metal1 wire across the Activ gap. A planted fault removes this call."""
    ms = core["mn0"]["m1"][0]
    k4 = core["nstack"]["m1"][4]
    box(cell, "METAL1", k4[0], ms[1], ms[2], ms[3])
