# Schmitt core layout
from thresh import tech
from thresh.pcells import NMOS, PMOS, box, mos_row, poly_contact

# Heights in the lower half, um
# They hold for every size in SIZE_RANGE, so a new size moves no wire.
PMOS_Y = 2.30                # PMOS Activ bottom, the highest that keeps a 1.0 um Mp0 in the band (pSD.i)
PMOS_WINDOW = (2.42, 2.93)   # PMOS contacts, clear of the n2 wires below and above
A_BAR = (3.32, 3.45)         # GatPoly bar joining the A gates, Gat.d over a 0.95 um finger
N2_TOP = (3.16, 3.32)        # Metal1 n2 wire over the PMOS (M1.e to the VDD rail)
N2_LOW = (2.03, 2.19)        # Metal1 n2 wire under the PMOS
VSS_JOG = (2.03, 2.19)       # Metal1 jog of Mp0's VSS strap
N3_MID = (1.69, 1.85)        # Metal1 n3 wire between the rows, and the n3 gate contacts
NMOS_Y = 0.56                # NMOS Activ bottom (pSD.j: >= 0.48)
NMOS_BAR = (0.23, 0.36)      # GatPoly bar joining the A gates under the NMOS (Gat.d both sides)
N1_LOW = (0.44, 0.60)        # Metal1 n1 wire under the NMOS contacts (M1.e to the VSS rail)
N1_TOP = (1.06, 1.22)        # Metal1 n1 wire over the NMOS contacts
N3_NWIN = (0.83, 1.03)       # contacts of the NMOS n3 drain, clear of the n1 wire below
VSS_NWIN = (0.67, 0.83)      # contacts of the NMOS VSS source, clear of the n1 wire above

# Widths the core is drawn for, um (Mn2 = Mn1 and Mp2 = Mp1, in two fingers each)
# The heights above are set for this range. An NMOS finger under 0.50 um leaves the n3 drain
# no contact above N1_LOW, and one over 0.70 um brings its end cap within Gat.b of the n3
# contacts. A_BAR allows PMOS fingers up to 0.95 um, and the PMOS band allows Mp0 up to 1.0 um.
SIZE_RANGE = {"Mn1": (1.0, 1.4), "Mn0": (0.45, 0.75), "Mp1": (1.4, 1.9), "Mp0": (0.7, 1.0)}
SIZE_STEP = 0.01             # puts each half of Mn1 and Mp1 on the 5 nm grid

# The core is placed from x0, the left end of its PMOS diffusion. Mp0's VSS strap takes
# STRAP_LEFT to the left of x0, and everything else lies within WIDTH to the right of it.
STRAP_LEFT = 0.36
WIDTH = 3.48


def check_sizes(sizes):
    """Refuse core widths off the range or the step the layout is drawn for."""
    twins = {"Mn1": "Mn2", "Mp1": "Mp2"}
    for name, twin in twins.items():
        if abs(sizes[twin] - sizes[name]) > 1e-9:
            raise ValueError(f"the core's layout needs {twin} = {name}, not {sizes[twin]} and {sizes[name]} um")
    for name, (low, high) in SIZE_RANGE.items():
        width = sizes[name]
        if abs(width / SIZE_STEP - round(width / SIZE_STEP)) > 1e-6:
            reason = f", so its two fingers would be off the {tech.GRID} um grid" if name in twins else ""
            raise ValueError(f"{name} = {width} um is not a multiple of {SIZE_STEP} um{reason}")
        if not low - 1e-9 <= width <= high + 1e-9:
            raise ValueError(f"{name} = {width} um is outside {low} to {high} um, "
                             f"the range the core's layout is drawn for")


def schmitt_core(cell, x0, sizes, l=None):
    """Draw the core with its PMOS diffusion starting at x0."""
    l = l or tech.L_MIN
    check_sizes(sizes)
    input_pmos_width, mp0_width = sizes["Mp1"], sizes["Mp0"]
    input_nmos_width, mn0_width = sizes["Mn1"], sizes["Mn0"]
    pmos_finger, nmos_finger = round(input_pmos_width / 2, 3), round(input_nmos_width / 2, 3)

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
    nmos_drain, pmos_drain = nmos["pads"][1], pmos["pads"][2]
    box(cell, "METAL1", nmos_drain[0], nmos_drain[1], nmos_drain[2], N3_MID[1])
    box(cell, "METAL1", pmos_drain[0], N3_MID[0], pmos_drain[2], pmos_drain[3])

    # Join n2 over and under the PMOS
    pmos_columns = pmos["pads"]
    box(cell, "METAL1", pmos_columns[1][0], N2_TOP[0], pmos_columns[3][2], N2_TOP[1])
    for column in (pmos_columns[1], pmos_columns[3]):
        box(cell, "METAL1", column[0], column[1], column[2], N2_TOP[1])
    box(cell, "METAL1", pmos_columns[3][0], N2_LOW[0], pmos_columns[5][2], N2_LOW[1])
    for column in (pmos_columns[3], pmos_columns[5]):
        box(cell, "METAL1", column[0], N2_LOW[0], column[2], column[3])

    # Join n1 under and over the NMOS
    nmos_columns = nmos["pads"]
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
    mn0_drain = mn0["pads"][1]
    box(cell, "METAL1", mn0_drain[0], mn0_drain[1], mn0_drain[2], tech.ROW_HEIGHT)

    # Mn0's source pad is large enough to meet M1.d without the link to n1.
    mn0_source = mn0["pads"][0]
    box(cell, "METAL1", mn0_source[0] - 0.07, mn0_source[1] - 0.10, mn0_source[2], mn0_source[3] + 0.04)

    # The n3 column (Mp0's gate) leaves the core upwards from "top", and the last A column from A_BAR.
    return {
        "n3_col": pmos_gates[0], "a_col": pmos_gates[4], "top": PMOS_Y + mp0_width, "x0": x0,
        "n3_label": ((pmos_drain[2] + nmos_drain[0]) / 2 + 0.25, n3_y),
        "mn0": mn0, "nstack": nmos, "pmos": pmos,
    }


def mn0_n1_link(cell, core):
    """Join Mn0's source n1' to the stack's last n1 column."""
    # This short Metal1 wire across the Activ gap is the only connection of n1' to n1.
    mn0_source = core["mn0"]["pads"][0]
    last_n1 = core["nstack"]["pads"][4]
    box(cell, "METAL1", last_n1[0], mn0_source[1], mn0_source[2], mn0_source[3])
