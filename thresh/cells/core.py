# Schmitt core layout
from thresh import tech
from thresh.pcells import NMOS, PMOS, box, mos_row, poly_contact

# Heights in the lower half, um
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

# The core is placed from x0, the left end of its PMOS diffusion. Mp0's VSS strap takes
# STRAP_LEFT to the left of x0, and everything else lies within WIDTH to the right of it.
STRAP_LEFT = 0.36
WIDTH = 3.48


def schmitt_core(cell, x0, sizes, l=None):
    """Draw the core with its PMOS diffusion starting at x0."""
    l = l or tech.L_MIN
    input_pmos_width, mp0_width = sizes["Mp1"], sizes["Mp0"]
    input_nmos_width, mn0_width = sizes["Mn1"], sizes["Mn0"]
    if abs(sizes["Mp2"] - input_pmos_width) > 1e-9 or abs(sizes["Mn2"] - input_nmos_width) > 1e-9:
        raise ValueError("the core's layout needs Mp1 = Mp2 and Mn1 = Mn2")

    # Check that the fingers fit their bands
    pmos_finger, nmos_finger = round(input_pmos_width / 2, 3), round(input_nmos_width / 2, 3)
    pmos_top = PMOS_Y + max(pmos_finger, mp0_width)
    if pmos_top > tech.PMOS_Y[0][1] + 1e-9:
        raise ValueError(f"PMOS fingers of {max(pmos_finger, mp0_width)} um do not fit the PMOS band")
    if NMOS_Y + max(nmos_finger, mn0_width) > tech.NMOS_Y[0][1] + 1e-9:
        raise ValueError(f"NMOS fingers of {max(nmos_finger, mn0_width)} um do not fit the NMOS band")

    # Draw the PMOS row: VSS |n3 Mp0| n2 |A| n3 |A| n2 |A| VDD |A| n2
    pmos = mos_row(cell, x0, PMOS_Y, PMOS, [mp0_width] + [pmos_finger] * 4, l,
                   extension=[(tech.GAT_C, tech.GAT_C)] + [(tech.GAT_C, A_BAR[1] - PMOS_Y - pmos_finger)] * 4,
                   windows=[PMOS_WINDOW] * 6)
    pmos_gates = pmos["gates"]
    box(cell, "GATPOLY", pmos_gates[1][0], A_BAR[0], pmos_gates[4][1], A_BAR[1])

    # Draw the NMOS stack: n1 |A| n3 |A| n1 |A| VSS |A| n1
    # The NMOS band holds no gate wider than about 0.96 um (pSD.j to the VSS tap's pSD, NW.d to
    # the NWell), so Mn1 and Mn2 take two fingers each, under PMOS gates 0 to 3.
    nmos_x = pmos_gates[0][0] - tech.SD_END
    nmos = mos_row(cell, nmos_x, NMOS_Y, NMOS, [nmos_finger] * 4, l,
                   extension=[(NMOS_Y - NMOS_BAR[0], tech.GAT_C)] * 4,
                   windows=[None, N3_NWIN, None, VSS_NWIN, None])
    nmos_gates = nmos["gates"]
    nmos_top = NMOS_Y + nmos_finger
    box(cell, "GATPOLY", nmos_gates[0][0], NMOS_BAR[0], nmos_gates[3][1], NMOS_BAR[1])

    # Run the A gates up into the PMOS
    for i in (1, 2, 3):
        box(cell, "GATPOLY", nmos_gates[i][0], nmos_top, nmos_gates[i][1], PMOS_Y)

    # Draw Mn0 right of the stack: n1' |n3| VDD
    mn0_x = nmos["activ"][2] + tech.ACT_B
    mn0 = mos_row(cell, mn0_x, NMOS_Y, NMOS, [mn0_width], l,
                  extension=[(tech.GAT_C, N3_MID[1] + 0.07 - NMOS_Y - mn0_width)])

    # Contact the n3 gates of Mp0 and Mn0
    n3_y = sum(N3_MID) / 2
    mp0_contact = poly_contact(cell, (pmos_gates[0][0] + pmos_gates[0][1]) / 2, n3_y, metal="h")
    box(cell, "GATPOLY", pmos_gates[0][0], n3_y - tech.POLY_PAD / 2, pmos_gates[0][1], PMOS_Y)
    mn0_gate = mn0["gates"][0]
    # Mn0's contact pad ends 0.06 um short of the gate's right edge to keep it off the VDD strap.
    mn0_contact_x = mn0_gate[1] - tech.POLY_PAD / 2 - 0.06
    mn0_contact = poly_contact(cell, mn0_contact_x, n3_y, metal="h")
    box(cell, "GATPOLY", mn0_contact_x, n3_y - tech.POLY_PAD / 2, mn0_gate[1], n3_y + tech.POLY_PAD / 2)

    # Join n3 between the rows
    box(cell, "METAL1", mp0_contact[0], N3_MID[0], mn0_contact[2], N3_MID[1])
    nmos_drain, pmos_drain = nmos["m1"][1], pmos["m1"][2]
    box(cell, "METAL1", nmos_drain[0], nmos_drain[1], nmos_drain[2], N3_MID[1])
    box(cell, "METAL1", pmos_drain[0], N3_MID[0], pmos_drain[2], pmos_drain[3])

    # Join n2 over and under the PMOS
    pmos_columns = pmos["m1"]
    box(cell, "METAL1", pmos_columns[1][0], N2_TOP[0], pmos_columns[3][2], N2_TOP[1])
    for column in (pmos_columns[1], pmos_columns[3]):
        box(cell, "METAL1", column[0], column[1], column[2], N2_TOP[1])
    box(cell, "METAL1", pmos_columns[3][0], N2_LOW[0], pmos_columns[5][2], N2_LOW[1])
    for column in (pmos_columns[3], pmos_columns[5]):
        box(cell, "METAL1", column[0], N2_LOW[0], column[2], column[3])

    # Join n1 under and over the NMOS
    nmos_columns = nmos["m1"]
    box(cell, "METAL1", nmos_columns[0][0], N1_LOW[0], nmos_columns[2][2], N1_LOW[1])
    for column in (nmos_columns[0], nmos_columns[2]):
        box(cell, "METAL1", column[0], N1_LOW[0], column[2], column[3])
    box(cell, "METAL1", nmos_columns[2][0], N1_TOP[0], nmos_columns[4][2], N1_TOP[1])
    for column in (nmos_columns[2], nmos_columns[4]):
        box(cell, "METAL1", column[0], column[1], column[2], N1_TOP[1])

    # Strap the input sources to the rails
    mp1_source = pmos_columns[4]
    box(cell, "METAL1", mp1_source[0], mp1_source[1], mp1_source[2], tech.ROW_HEIGHT)
    mn1_source = nmos_columns[3]
    box(cell, "METAL1", mn1_source[0], 0.0, mn1_source[2], mn1_source[3])

    # Strap Mp0's drain down, left of everything, to VSS
    mp0_drain = pmos_columns[0]
    strap_x1 = nmos_columns[0][0] - tech.M1_B
    strap_x0 = strap_x1 - tech.M1_A
    box(cell, "METAL1", mp0_drain[0], VSS_JOG[0], mp0_drain[2], mp0_drain[3])
    box(cell, "METAL1", strap_x0, VSS_JOG[0], mp0_drain[2], VSS_JOG[1])
    box(cell, "METAL1", strap_x0, 0.0, strap_x1, VSS_JOG[1])

    # Strap Mn0's drain up to VDD
    mn0_drain = mn0["m1"][1]
    box(cell, "METAL1", mn0_drain[0], mn0_drain[1], mn0_drain[2], tech.ROW_HEIGHT)

    # Mn0's source pad is large enough to meet M1.d without the link to n1.
    mn0_source = mn0["m1"][0]
    box(cell, "METAL1", mn0_source[0] - 0.07, mn0_source[1] - 0.10, mn0_source[2], mn0_source[3] + 0.04)

    # The n3 column (Mp0's gate) and the last A column leave the core upwards from "top".
    return {
        "n3_col": pmos_gates[0], "a_col": pmos_gates[4], "top": pmos_top, "x0": x0,
        "n3_label": ((pmos_drain[2] + nmos_drain[0]) / 2 + 0.25, n3_y),
        "mn0": mn0, "nstack": nmos, "pmos": pmos,
    }


def mn0_n1_link(cell, core):
    """Join Mn0's source n1' to the stack's last n1 column."""
    # This short Metal1 wire across the Activ gap is the only connection of n1' to n1.
    mn0_source = core["mn0"]["m1"][0]
    last_n1 = core["nstack"]["m1"][4]
    box(cell, "METAL1", last_n1[0], mn0_source[1], mn0_source[2], mn0_source[3])
