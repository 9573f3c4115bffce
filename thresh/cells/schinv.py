"""tc_schinv_1: the Schmitt core in the lower half, two inverters (sized as sg13g2_inv_1)
in the upper half, n3 -> n4 -> Y.

Upper half, over the core's left part (x from X0):
  PMOS (y 4.30..):  n4 |n3 Mp3| VDD |n4 Mp4| Y
  NMOS (y 6.30..):  n4 |n3 Mn3| VSS |n4 Mn4| Y
The n3 column is Mp0's gate, carried on through the VDD tap. The A column comes up from
the core at the right to the A pin; the Y pin runs right from the Y drains.
"""
import klayout.db as db

from thresh import library
from thresh import tech as T
from thresh.cells import core as C
from thresh.pcells import NMOS, PMOS, box, frame, label, mos_row, pin, poly_contact

NAME = "tc_schinv_1"
SITES = 8
X0 = C.STRAP_LEFT            # core origin in the cell

UP_PMOS_Y = 4.30
UP_NMOS_Y = 6.30
N4_CY = 5.86                 # n4 contact on the n4 gate, between the upper rows
A_CY = 4.40                  # A contact on the A column
A_PIN_Y = (4.255, 4.545)
Y_PIN_Y = (5.70, 5.99)
Y_END = 0.55                 # Y's end diffusion, longer to keep Y clear of the n4 contact
# Horizontal signal pins: a Via1 landing (0.21 um) fits at two Metal2 tracks (0.42 um pitch)
# in each of the 7 phases when the pin is at least 0.21 + 2 * 0.42 = 1.05 um long.
PIN_LENGTH = 1.05


def draw_schinv(cell, sizes=None, inv=None, l=None):
    sizes = sizes or library.CORE
    inv = inv or library.INV_1
    l = l or library.GATE_LENGTH
    core = C.schmitt_core(cell, X0, sizes, l)
    C.mn0_n1_link(cell, core)
    a0, a1 = core["a_col"]
    n0, n1 = core["n3_col"]
    width = frame(cell, SITES, gaps=[(a0, a1), (n0, n1)])
    if X0 + C.WIDTH > width + 1e-9:
        raise ValueError("the core does not fit the cell")
    # --- upper inverters; n3 gate column aligned with the core's n3 column
    ux = n0 - T.SD_END
    wp, wn = inv["p"], inv["n"]
    pu = mos_row(cell, ux, UP_PMOS_Y, PMOS, [wp, wp], l, sd=[T.SD_END, T.SD_SHARED, Y_END],
                 ext=[(T.GAT_C, T.GAT_C), (T.GAT_C, N4_CY - UP_PMOS_Y - wp)])
    nu = mos_row(cell, ux, UP_NMOS_Y, NMOS, [wn, wn], l, sd=[T.SD_END, T.SD_SHARED, Y_END],
                 ext=[(T.GAT_C, T.GAT_C), (UP_NMOS_Y - N4_CY, T.GAT_C)])
    # n3 column from the core's Mp0 up through the VDD tap, Mp3 and Mn3
    box(cell, "GATPOLY", n0, core["top"], n1, UP_NMOS_Y + wn + T.GAT_C)
    # n4: drains joined, to the n4 gate
    pn4, nn4 = pu["m1"][0], nu["m1"][0]
    box(cell, "METAL1", pn4[0], pn4[1], pn4[2], nn4[3])
    g4 = pu["gates"][1]
    m4 = poly_contact(cell, (g4[0] + g4[1]) / 2, N4_CY, metal="v")
    box(cell, "METAL1", pn4[0], N4_CY - T.CNT_A / 2, m4[2], N4_CY + T.CNT_A / 2)
    # power
    pv, nv = pu["m1"][1], nu["m1"][1]
    box(cell, "METAL1", pv[0], T.ROW_HEIGHT, pv[2], pv[3])
    box(cell, "METAL1", nv[0], nv[1], nv[2], T.CELL_HEIGHT)
    # Y: drains joined, pin running right
    py, ny = pu["m1"][2], nu["m1"][2]
    box(cell, "METAL1", py[0], py[1], py[2], ny[3])
    pin(cell, "Y", py[0], Y_PIN_Y[0], py[0] + PIN_LENGTH, Y_PIN_Y[1])
    # A: the core's last A column up to its contact and the pin
    box(cell, "GATPOLY", a0, C.A_BAR[1], a1, A_CY)
    ac = (a0 + a1) / 2
    poly_contact(cell, ac, A_CY, metal=None)
    pin(cell, "A", ac - 0.70, A_PIN_Y[0], ac - 0.70 + max(PIN_LENGTH, 1.30), A_PIN_Y[1])
    # n3 probe label (no pin shape)
    label(cell, "n3", *core["n3_label"])
    return width


def build(layout=None):
    layout = layout or db.Layout()
    layout.dbu = T.DBU
    cell = layout.create_cell(NAME)
    draw_schinv(cell)
    return layout, cell
