# Schmitt scan D flip-flop tc_schsdfrbp_1
import klayout.db as db

from thresh import library, tech
from thresh.cells import schdfrbp
from thresh.cells.router import METAL1, POLY
from thresh.cells.schdfrbp import (LINE_FOOT, LOWER_N, LOWER_NMOS_Y, SMALL, UPPER_CHANNEL, UPPER_N, UPPER_NMOS_TOP,
                                   UPPER_P, UPPER_PMOS_Y, FlipFlop)
from thresh.pcells import PMOS, box

NAME = "tc_schsdfrbp_1"
SITES = 35
SHIFT = 1.92                 # the latches, clock inverters and outputs of tc_schdfrbp_1 move right by 4 sites

# The SCE inverter in the lower half, under the scan gate's lines
SCE_PMOS_Y = tech.PMOS_Y[0][0]   # at the bottom of the band, under the SCD contact
SCE_JOG_Y = (1.55, 1.85)     # GatPoly from the PMOS gate to the NMOS gate, which keeps Act.b from Mn0

# Feet of the scan gate's lines in the lower half, um
# SCD ends over the SCE inverter's PMOS, which it passes closer than Gat.d, and sce_n over the CLK contact.
LINE_FEET = {"SCE": SCE_JOG_Y[0], "SCD": 2.90, "sce_n": 1.05, "RESET_B": LINE_FOOT}
CLK_CONTACT = (5.05, 0.70)   # right of the SCE inverter's NMOS, whose gate would cut the CLK GatPoly

# Pins, as (x0, y0); each is PIN_LENGTH by PIN_HEIGHT
PINS = {
    "D": (1.88, 4.255),
    "RESET_B": (5.48, 2.60),
    "CLK": (4.95, 0.555),
    "Q": (13.74 + SHIFT, schdfrbp.PIN_ROW_Y),
    "Q_N": (11.49 + SHIFT, schdfrbp.PIN_ROW_Y),
    "SCD": (4.25, 2.95),
    "SCE": (3.84, 1.555),
}

# Signal nets in routing order, longest first
ROUTED = ["m2", "RESET_B", "db", "sce_n", "n4", "n6", "p1", "SCE", "SCD", "m1", "s1", "s2", "clkn", "clkp", "q1",
          "Q", "Q_N"]


class ScanFlipFlop(FlipFlop):
    """tc_schdfrbp_1 with the input NAND replaced by the scan gate, which shares the master's diffusions."""

    sites = SITES
    shift = SHIFT
    pins = PINS
    routed = ROUTED
    crossings = {}
    clk_contact = CLK_CONTACT

    def __init__(self, cell, sizes=None):
        super().__init__(cell, sizes)
        l = library.GATE_LENGTH

        # Scan gate columns, leftwards from the VDD column that its PMOS shares with the master
        reset = self.master_x + tech.SD_END - tech.SD_SHARED - l
        pitch = l + tech.SD_SHARED
        self.scan_gates = {"RESET_B": reset, "sce_n": reset - pitch, "SCD": reset - 2 * pitch,
                          "SCE": reset - 3 * pitch, "n4": reset - 4 * pitch}

    def extra_gaps(self):
        return [self.column(self.scan_gates[net]) for net in LINE_FEET]

    def input_stage(self):
        """n4 = !n3 over the core."""
        x = self.schmitt["n3_col"][0] - tech.SD_END
        self.drawing.row(x, widths=[1.12], gates=[None], nodes=["n4", "VDD"], **UPPER_P)
        self.drawing.row(x, widths=[0.74], gates=[None], nodes=["n4", "VSS"], **UPPER_N)
        self.n3_line()

    def master_rows(self):
        """The scan gate on the left end of the master's diffusions.

        PMOS: db |n4| p1 |SCE| VDD |SCD| p1 |sce_n| db |RESET_B| VDD, then the master.
        NMOS: n6 |sce_n| n5 |n4| VSS |SCE| n7 |SCD| n6 |RESET_B| db, then the master.
        """
        drawing, l = self.drawing, library.GATE_LENGTH
        gates = self.scan_gates
        column = self.column

        # PMOS, its VDD column shared with the master's
        names = ["n4", "SCE", "SCD", "sce_n", "RESET_B"]
        sd = [tech.SD_END] + [tech.SD_SHARED] * 5 + [schdfrbp.OPEN, schdfrbp.GAP, tech.SD_END]
        self.scan_p = drawing.row(gates["n4"] - tech.SD_END,
                                 widths=[SMALL] * 6 + [schdfrbp.ON_GAP, schdfrbp.ON_GAP],
                                 gates=names + ["m2", "clkn", "clkp"],
                                 nodes=["db", "p1", "VDD", "p1", "db", "VDD", None, "m1", "db"], sd=sd, **UPPER_P)

        # NMOS, its gates under the PMOS's except sce_n, its db column shared with the master's
        sce_n_x = gates["n4"] - tech.GAT_B - l
        m5_gap = self.reset_x - (self.keeper_m2_x + l)
        sd = [tech.SD_END, tech.GAT_B, tech.SD_SHARED, gates["SCD"] - gates["SCE"] - l,
              gates["RESET_B"] - gates["SCD"] - l, self.master_clkn_x - gates["RESET_B"] - l,
              schdfrbp.GAP, schdfrbp.OPEN, m5_gap, tech.SD_SHARED, schdfrbp.M2_NET_DRAIN]
        self.scan_n = drawing.row(sce_n_x - tech.SD_END,
                                 widths=[SMALL] * 5 + [schdfrbp.ON_GAP, schdfrbp.ON_GAP, SMALL, SMALL,
                                                       schdfrbp.CLOCK_N],
                                 gates=["sce_n", "n4", "SCE", "SCD", "RESET_B", "clkn", "clkp", "m2", "RESET_B", "m1"],
                                 nodes=["n6", None, "VSS", None, "n6", "db", "m1", None, None, "VSS", "m2"],
                                 sd=sd, **UPPER_N)

        # Lines from the lower half through both rows, sce_n through the PMOS only
        top = UPPER_NMOS_TOP + tech.GAT_C
        stub_top = UPPER_PMOS_Y + SMALL + tech.GAT_C + schdfrbp.STUB
        for net, foot in LINE_FEET.items():
            drawing.line(net, column(gates[net]), foot, stub_top if net == "sce_n" else top)
        drawing.line("n4", column(gates["n4"]), *UPPER_CHANNEL)
        drawing.stub("sce_n", column(sce_n_x), UPPER_NMOS_TOP - SMALL - tech.GAT_C, -1)

        def master(row):
            return {key: row[key][5:] for key in ("gates", "sd", "pads", "poly")}

        return master(self.scan_n), master(self.scan_p)

    def master_tracks(self, master_n, master_p):
        # The scan gate's NMOS db column is the master's, so only the PMOS needs a track
        self.fixed_tracks(self.scan_p["pads"][4], master_p)

    def lower_half(self):
        super().lower_half()
        self.sce_inverter()

    def sce_inverter(self):
        """sce_n = !SCE under the scan gate's lines, its NMOS right of Mn0."""
        cell, drawing, l = self.cell, self.drawing, library.GATE_LENGTH
        sce_x = self.scan_gates["SCE"]
        pmos = drawing.row(sce_x - tech.SD_END, y=SCE_PMOS_Y, device=PMOS, widths=[SMALL], gates=["SCE"],
                           nodes=["VDD", "sce_n"], half="lower")
        nmos_x = self.schmitt["mn0"]["activ"][2] + tech.ACT_B
        drawing.row(nmos_x, widths=[SMALL], gates=["SCE"], nodes=["VSS", "sce_n"], **LOWER_N)

        # Join the two gates under the PMOS
        nmos_gate = (nmos_x + tech.SD_END, nmos_x + tech.SD_END + l)
        for rect in ((sce_x, SCE_JOG_Y[0], nmos_gate[1], SCE_JOG_Y[1]),
                     (nmos_gate[0], LOWER_NMOS_Y, nmos_gate[1], SCE_JOG_Y[1])):
            drawing.own(POLY, box(cell, "GATPOLY", *rect), "SCE", terminal=True)

        # Widen Mn0's VDD strap to the PMOS's, which would otherwise pass it closer than M1.b
        wall = self.schmitt["mn0"]["pads"][1]
        strap = pmos["pads"][0]
        drawing.own(METAL1, box(cell, "METAL1", wall[2], strap[1], strap[0], tech.ROW_HEIGHT), "VDD")


def draw_schsdfrbp(cell, sizes=None):
    return ScanFlipFlop(cell, sizes).draw()


def build(layout=None):
    layout = layout or db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(NAME)
    draw_schsdfrbp(cell)
    return layout, cell
