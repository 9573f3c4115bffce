# Schmitt inverter tc_schinv_1
import klayout.db as db

from thresh import library, tech
from thresh.cells import core
from thresh.pcells import NMOS, PMOS, box, frame, label, mos_row, pin, poly_contact

NAME = "tc_schinv_1"
SITES = 8                    # the core alone takes 0.36 + 3.48 = 3.84 um
X0 = core.STRAP_LEFT         # core origin in the cell

UP_PMOS_Y = 4.30
UP_NMOS_Y = 6.30
N4_CY = 5.86                 # n4 contact on the n4 gate, between the upper rows
A_CY = 4.40                  # A contact on the A column
A_PIN_Y = (4.255, 4.545)
Y_PIN_Y = (5.70, 5.99)
Y_END = 0.55                 # Y's end diffusion, longer to keep Y clear of the n4 contact

# A horizontal signal pin holds a Via1 landing (0.21 um) at two Metal2 tracks (0.42 um pitch)
# in each of the 7 phases only when it is at least 0.21 + 2 * 0.42 = 1.05 um long.
PIN_LENGTH = 1.05
A_PIN_LENGTH = 1.30           # spans the A contact, which sits 0.70 um from its left end
A_PIN_OFFSET = 0.70


def draw_schinv(cell, sizes=None, inverter=None, l=None):
    sizes = sizes or library.CORE
    inverter = inverter or library.INV_1
    l = l or library.GATE_LENGTH

    # Draw the core and the frame
    schmitt = core.schmitt_core(cell, X0, sizes, l)
    core.mn0_n1_link(cell, schmitt)
    a_x0, a_x1 = schmitt["a_col"]
    n3_x0, n3_x1 = schmitt["n3_col"]
    width = frame(cell, SITES, gaps=[(a_x0, a_x1), (n3_x0, n3_x1)])
    if X0 + core.WIDTH > width + 1e-9:
        raise ValueError("the core does not fit the cell")

    # Draw the upper inverters: n4 |n3 Mp3/Mn3| VDD/VSS |n4 Mp4/Mn4| Y
    # Their n3 gate lines up with the core's n3 column.
    upper_x = n3_x0 - tech.SD_END
    pmos_width, nmos_width = inverter["p"], inverter["n"]
    upper_pmos = mos_row(cell, upper_x, UP_PMOS_Y, PMOS, [pmos_width, pmos_width], l,
                         sd=[tech.SD_END, tech.SD_SHARED, Y_END],
                         extension=[(tech.GAT_C, tech.GAT_C), (tech.GAT_C, N4_CY - UP_PMOS_Y - pmos_width)])
    upper_nmos = mos_row(cell, upper_x, UP_NMOS_Y, NMOS, [nmos_width, nmos_width], l,
                         sd=[tech.SD_END, tech.SD_SHARED, Y_END],
                         extension=[(tech.GAT_C, tech.GAT_C), (UP_NMOS_Y - N4_CY, tech.GAT_C)])

    # Carry n3 up through the VDD tap
    box(cell, "GATPOLY", n3_x0, schmitt["top"], n3_x1, UP_NMOS_Y + nmos_width + tech.GAT_C)

    # Join the n4 drains to the n4 gate
    pmos_n4, nmos_n4 = upper_pmos["pads"][0], upper_nmos["pads"][0]
    box(cell, "METAL1", pmos_n4[0], pmos_n4[1], pmos_n4[2], nmos_n4[3])
    n4_gate = upper_pmos["gates"][1]
    n4_contact = poly_contact(cell, (n4_gate[0] + n4_gate[1]) / 2, N4_CY, metal="v")
    box(cell, "METAL1", pmos_n4[0], N4_CY - tech.CNT_A / 2, n4_contact[2], N4_CY + tech.CNT_A / 2)

    # Strap the sources to the rails
    pmos_vdd, nmos_vss = upper_pmos["pads"][1], upper_nmos["pads"][1]
    box(cell, "METAL1", pmos_vdd[0], tech.ROW_HEIGHT, pmos_vdd[2], pmos_vdd[3])
    box(cell, "METAL1", nmos_vss[0], nmos_vss[1], nmos_vss[2], tech.CELL_HEIGHT)

    # Join the Y drains and run the pin right
    pmos_y_drain, nmos_y_drain = upper_pmos["pads"][2], upper_nmos["pads"][2]
    box(cell, "METAL1", pmos_y_drain[0], pmos_y_drain[1], pmos_y_drain[2], nmos_y_drain[3])
    pin(cell, "Y", pmos_y_drain[0], Y_PIN_Y[0], pmos_y_drain[0] + PIN_LENGTH, Y_PIN_Y[1])

    # Bring the last A column up to the A pin
    box(cell, "GATPOLY", a_x0, core.A_BAR[1], a_x1, A_CY)
    a_x = (a_x0 + a_x1) / 2
    poly_contact(cell, a_x, A_CY, metal=None)
    pin(cell, "A", a_x - A_PIN_OFFSET, A_PIN_Y[0], a_x - A_PIN_OFFSET + A_PIN_LENGTH, A_PIN_Y[1])

    # Label n3 without a pin shape
    label(cell, "n3", *schmitt["n3_label"])
    return width


def build(layout=None):
    layout = layout or db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(NAME)
    draw_schinv(cell)
    return layout, cell
