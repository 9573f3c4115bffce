# Schmitt D flip-flop tc_schdfrbp_1
import klayout.db as db

from thresh import library, tech
from thresh.cells import core
from thresh.cells.router import METAL1, POLY, WIDE_SPACE, Router, RoutingError
from thresh.pcells import NMOS, PMOS, box, frame, label, mos_row, pin, poly_contact

NAME = "tc_schdfrbp_1"
SITES = 31
X0 = core.STRAP_LEFT

# Heights, um
UPPER_PMOS_Y = 4.26          # upper PMOS bottom, at the edge of the band (NW.c)
UPPER_NMOS_TOP = 7.08        # upper NMOS top, 0.30 from the tap's pSD (pSD.j)
LOWER_NMOS_Y = 0.48          # lower NMOS bottom, 0.30 from the tap's pSD (pSD.j)
LOWER_PMOS_TOP = 3.30        # lower PMOS top, at the edge of the band (NW.c)
STUB = 1.20                  # GatPoly run into the channel from a gate of one device, most of its height
D_CONTACT_Y = 4.40           # D contact on the core's input column, as in tc_schinv_1
PIN_HEIGHT = 0.29
PIN_LENGTH = 1.05            # a Via1 landing at two Metal2 tracks in each of the 7 phases
CLOCK_N, CLOCK_P = 0.52, 0.78  # clock inverter widths

# Columns, um (left edges of the gates). Master and slave lie side by side in the upper
# half, each with its latch node (m1, s1) between its clock lines. Their clock and reset
# lines run down into the lower half, where the clock inverters drive them.
GAP = 1.00                   # latch node between the clock lines: a GatPoly link and three tracks
OPEN = 0.40                  # a node without contacts beside a gate of one device
M2_NET_DRAIN = 0.50          # master inverter's m2 drain column, its contact kept clear of net m1's contact on the gate
ON_GAP = 0.36                # devices on the clock lines, narrow to leave room for the tracks
MASTER_X = 3.83              # master's left diffusion edge
MASTER_CLKN_X = MASTER_X + tech.SD_END + 0.13 + OPEN
SLAVE_CLKN_X = 9.39
NAND_X = 12.07               # slave NAND's RESET_B gate; its s1 gate follows
NAND_VDD = 0.45
CLOCKS_X = 7.15              # first clock inverter, lower half
Q_DRAIN = 0.46               # Q inverter's drain column, its contact kept clear of the q1 contact on its gate
Q_VSS_WINDOW = (0.55, 1.05)  # Q inverter's VSS contacts, low enough for the q1 wire over them
PIN_ROW_Y = 1.78             # bottom of the output pins in the lower channel, over the RESET_B and q1 wires
DB_TOP_Y = (6.32, 6.48)      # db along the top of the upper channel
DB_TRACK_Y = 5.30            # db and m2 across the master
M2_NET_TRACK_Y = 5.75
LINK_TO_PAD = 0.31           # from a latch node's contact to its GatPoly link's contact (Cnt.e to the Activ)
LINE_FOOT = 1.40             # where a line from the upper half ends in the lower channel
LINK_FOOT = 1.05             # a line that also links its net's NMOS and PMOS drains below
CLK_CONTACT = (4.00, 0.70)   # CLK pin's GatPoly contact, right of Mn0
CLK_BAR_Y = (0.22, 0.41)     # CLK GatPoly under the line feet, Gat.d from the VSS tap and the NMOS

# GatPoly crossings of the VDD tap for the nets of both halves, clear of PMOS in both
CROSSINGS = {"RESET_B": 3.63}
CROSSING_Y = (1.60, 5.65)    # from the lower channel to the upper one

# Pins, as (x0, y0); each is PIN_LENGTH by PIN_HEIGHT
PINS = {
    "D": (2.45, 4.255),
    "RESET_B": (2.40, 5.75),
    "CLK": (3.85, 0.555),
    "Q": (13.74, PIN_ROW_Y),
    "Q_N": (11.49, PIN_ROW_Y),
}

# Signal nets in routing order, longest first
ROUTED = ["m2", "RESET_B", "db", "m1", "s1", "s2", "clkn", "clkp", "q1", "n4", "Q", "Q_N"]

POWER = ("VDD", "VSS")
RAIL_Y = {"VDD": tech.ROW_HEIGHT}

SMALL = 0.42                 # keeper, NAND and input-stage devices
UPPER_P = dict(y=UPPER_PMOS_Y, device=PMOS, half="upper")
UPPER_N = dict(y=UPPER_NMOS_TOP, device=NMOS, top=True, half="upper")
LOWER_P = dict(y=LOWER_PMOS_TOP, device=PMOS, top=True, half="lower")
LOWER_N = dict(y=LOWER_NMOS_Y, device=NMOS, half="lower")
UPPER_CHANNEL = (UPPER_PMOS_Y, UPPER_NMOS_TOP)
LOWER_CHANNEL = (LOWER_NMOS_Y, LOWER_PMOS_TOP)


class Drawing:
    """The cell being drawn, with the net of every shape that is known to belong to one."""

    def __init__(self, cell, width, pins=None):
        self.cell = cell
        self.width = width
        self.pins = pins or PINS
        self.owned = []
        self.terminals = []
        self.joined = []

    def own(self, layer, rect, net, terminal=False):
        self.owned.append((layer, tuple(rect), net))
        if terminal:
            self.terminals.append((net, layer, tuple(rect)))

    def row(self, x, y, device, widths, gates, nodes, half, sd=None, top=False, windows=None):
        """A diffusion of gates, with its sources and drains strapped to a rail or offered to the router."""
        # A column whose node is None is drawn without contacts (an internal node of a stack)
        skip = [i for i, net in enumerate(nodes) if net is None]
        if sd is None:
            sd = [tech.SD_END] + [tech.SD_SHARED] * (len(widths) - 1) + [tech.SD_END]
        drawn = mos_row(self.cell, x, y, device, widths, library.GATE_LENGTH, sd=sd, skip_contacts=skip, top=top,
                        windows=windows)
        rail_below = (half == "upper") == (device == PMOS)
        for net, pad in zip(nodes, drawn["pads"]):
            if net is None:
                continue
            if net in POWER:
                rail = RAIL_Y.get(net, 0.0 if half == "lower" else tech.CELL_HEIGHT)
                strap = (pad[0], rail, pad[2], pad[3]) if rail_below else (pad[0], pad[1], pad[2], rail)
                box(self.cell, "METAL1", *strap)
                self.own(METAL1, strap, net)
            else:
                self.own(METAL1, pad, net, terminal=True)
        for net, poly in zip(gates, drawn["poly"]):
            if net is not None:
                self.own(POLY, poly, net)
        return drawn

    def line(self, net, gate, y0, y1):
        """A GatPoly line on a gate column, shared by the devices it crosses."""
        rect = box(self.cell, "GATPOLY", gate[0], y0, gate[1], y1)
        self.own(POLY, rect, net, terminal=True)
        return rect

    def stub(self, net, gate, edge, towards):
        """A GatPoly run from a single gate into the channel."""
        rect = box(self.cell, "GATPOLY", gate[0], edge, gate[1], edge + towards * STUB)
        self.own(POLY, rect, net, terminal=True)

    def link(self, net, p_pad, n_pad):
        """Join the PMOS and NMOS contacts of a latch node by GatPoly under the channel's tracks."""
        x = round((p_pad[0] + p_pad[2]) / 2, 3)
        ends = (round(p_pad[3] + LINK_TO_PAD, 3), round(n_pad[1] - LINK_TO_PAD, 3))
        half = tech.POLY_PAD / 2
        pieces = [tuple(p_pad), tuple(n_pad)]
        for y, pad in zip(ends, (p_pad, n_pad)):
            poly_contact(self.cell, x, y, metal=None)
            square = box(self.cell, "METAL1", x - half, y - half, x + half, y + half)
            self.own(METAL1, square, net, terminal=True)
            pieces.append(tuple(square))
            stub = box(self.cell, "METAL1", pad[0], min(y, pad[1]), pad[2], max(y, pad[3]))
            self.own(METAL1, stub, net)
            self.own(POLY, (x - half, y - half, x + half, y + half), net)
        rect = box(self.cell, "GATPOLY", x - tech.GAT_A / 2, ends[0], x + tech.GAT_A / 2, ends[1])
        self.own(POLY, rect, net)
        self.joined.append((net, pieces))

    def pin(self, net):
        x0, y0 = self.pins[net]
        rect = (x0, y0, x0 + PIN_LENGTH, y0 + PIN_HEIGHT)
        pin(self.cell, net, *rect)
        self.own(METAL1, rect, net, terminal=True)


def _rectangles(region):
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            bounds = piece.bbox()
            yield (bounds.left * tech.DBU, bounds.bottom * tech.DBU, bounds.right * tech.DBU, bounds.top * tech.DBU)


def build_router(drawing):
    """A router loaded with every shape of the cell, each owned by its net where that is known."""
    cell, layout = drawing.cell, drawing.cell.layout()
    router = Router(drawing.width, tech.CELL_HEIGHT)
    for rect in _rectangles(db.Region(cell.shapes(layout.layer(*tech.ACTIV))).merged()):
        router.diffusion(rect)
    for rect in _rectangles(db.Region(cell.shapes(layout.layer(*tech.CONT)))):
        router.cut(rect)

    for layer, name in ((METAL1, tech.METAL1), (POLY, tech.GATPOLY)):
        owned = [(db.Box(*(tech.nm(round(v / tech.GRID) * tech.GRID) for v in rect)), net)
                 for rect_layer, rect, net in drawing.owned if rect_layer == layer]
        for polygon in db.Region(cell.shapes(layout.layer(*name))).merged().each():
            nets = {net for shape, net in owned if polygon.bbox().overlaps(shape) and
                    not (db.Region(polygon) & db.Region(shape)).is_empty()}
            if len(nets) > 1:
                raise RoutingError(f"{', '.join(sorted(nets))} touch on {name} before routing")
            owner = nets.pop() if nets else None
            for rect in _rectangles(db.Region(polygon)):
                wide = rect[2] - rect[0] > 1.0 and rect[3] - rect[1] > 0.3
                router.obstacle(layer, rect, owner, WIDE_SPACE if layer == METAL1 and wide else None)
    # Make one terminal of the shapes that a fixed link already joins
    groups = {}
    for net, layer, rect in drawing.terminals:
        groups.setdefault(net, []).append([(layer, rect)])
    for net, pieces in drawing.joined:
        joined = [group for group in groups[net] if any(rect in pieces for _, rect in group)]
        groups[net] = [group for group in groups[net] if group not in joined] + [sum(joined, [])]
    router.terminals.update(groups)
    return router


class FlipFlop:
    """The floorplan of tc_schdfrbp_1, drawn in steps that a variant may replace."""

    sites = SITES
    shift = 0.0              # x shift of the latches, clock inverters and outputs
    pins = PINS
    routed = ROUTED
    crossings = CROSSINGS
    clk_contact = CLK_CONTACT

    def __init__(self, cell, sizes=None):
        self.cell = cell
        self.sizes = sizes or library.CORE
        l = library.GATE_LENGTH

        # Columns of the latches and the lines that reach the lower half
        self.master_x = MASTER_X + self.shift
        self.master_clkn_x = MASTER_CLKN_X + self.shift
        self.slave_clkn_x = SLAVE_CLKN_X + self.shift
        self.nand_x = NAND_X + self.shift
        self.clocks_x = CLOCKS_X + self.shift
        self.master_p_x = self.master_clkn_x + l + GAP
        self.keeper_m2_x = self.master_p_x + l + OPEN
        self.reset_x = self.master_p_x + l + tech.SD_END + tech.ACT_B + tech.SD_END
        self.inverter_x = self.reset_x + l + tech.SD_SHARED
        self.slave_p_x = self.slave_clkn_x + l + GAP
        self.nand_s1_x = self.nand_x + l + NAND_VDD
        self.down = {"clkn": [self.master_clkn_x, self.slave_clkn_x], "clkp": [self.master_p_x, self.slave_p_x],
                     "RESET_B": [self.reset_x, self.nand_x], "s1": [self.nand_s1_x]}

    @staticmethod
    def column(x):
        return (x, x + library.GATE_LENGTH)

    def extra_gaps(self):
        """Tap gaps of a variant's own lines."""
        return []

    def draw(self):
        cell, l = self.cell, library.GATE_LENGTH
        column = self.column

        # Draw the core, then the frame with a tap gap at every GatPoly crossing
        schmitt = core.schmitt_core(cell, X0, self.sizes, l)
        core.mn0_n1_link(cell, schmitt)
        self.schmitt = schmitt
        n3_col, d_col = schmitt["n3_col"], schmitt["a_col"]
        crossings = {net: column(x - l / 2) for net, x in self.crossings.items()}
        lines = [column(x) for xs in self.down.values() for x in xs]
        width = frame(cell, self.sites, gaps=[n3_col, d_col, *lines, *crossings.values(), *self.extra_gaps()])
        drawing = Drawing(cell, width, self.pins)
        drawing.own(METAL1, (0, -tech.RAIL_HALF, width, tech.RAIL_HALF), "VSS")
        drawing.own(METAL1, (0, tech.CELL_HEIGHT - tech.RAIL_HALF, width, tech.CELL_HEIGHT + tech.RAIL_HALF), "VSS")
        drawing.own(METAL1, (0, tech.ROW_HEIGHT - tech.RAIL_HALF, width, tech.ROW_HEIGHT + tech.RAIL_HALF), "VDD")
        self.drawing = drawing

        self.input_stage()
        self.d_input()
        master_n, master_p = self.master()
        self.master_tracks(master_n, master_p)
        self.slave()
        self.lower_half()

        # Nets that cross between the halves
        for net, columns in crossings.items():
            drawing.line(net, columns, *CROSSING_Y)

        # Pins and the n3 label, D's pin having come with its column
        for net in self.pins:
            if net != "D":
                drawing.pin(net)
        label(cell, "n3", *schmitt["n3_label"])

        # Route every signal net
        router = build_router(drawing)
        failures = router.route(self.routed)
        if failures:
            raise RoutingError("; ".join(failures))
        router.draw(cell)
        return width

    def input_stage(self):
        """Input stage over the core: n4 = !n3, db = NAND(n4, RESET_B)."""
        cell, drawing, schmitt = self.cell, self.drawing, self.schmitt
        n3_col = schmitt["n3_col"]
        x = n3_col[0] - tech.SD_END
        self.stage_p = drawing.row(x, widths=[1.12, SMALL, SMALL], gates=[None, "n4", "RESET_B"],
                                   nodes=["n4", "VDD", "db", "VDD"], **UPPER_P)
        self.stage_n = drawing.row(x, widths=[0.74, SMALL, SMALL], gates=[None, "n4", "RESET_B"],
                                   nodes=["n4", "VSS", None, "db"], **UPPER_N)
        self.n3_line()
        for net, gate in (("n4", self.stage_p["gates"][1]), ("RESET_B", self.stage_p["gates"][2])):
            drawing.line(net, gate, *UPPER_CHANNEL)

    def n3_line(self):
        n3_col = self.schmitt["n3_col"]
        n3_top = UPPER_NMOS_TOP + tech.GAT_C
        box(self.cell, "GATPOLY", n3_col[0], self.schmitt["top"], n3_col[1], n3_top)
        self.drawing.own(POLY, (n3_col[0], self.schmitt["top"], n3_col[1], n3_top), "n3")

    def d_input(self):
        """D column up to its pin."""
        cell, drawing = self.cell, self.drawing
        d_col = self.schmitt["a_col"]
        box(cell, "GATPOLY", d_col[0], core.A_BAR[1], d_col[1], D_CONTACT_Y)
        drawing.own(POLY, (d_col[0], core.A_BAR[1], d_col[1], D_CONTACT_Y), "D")
        d_x = (d_col[0] + d_col[1]) / 2
        poly_contact(cell, d_x, D_CONTACT_Y, metal=None)
        drawing.own(POLY, (d_x - tech.POLY_PAD / 2, D_CONTACT_Y - tech.POLY_PAD / 2,
                           d_x + tech.POLY_PAD / 2, D_CONTACT_Y + tech.POLY_PAD / 2), "D")
        drawing.pin("D")

    def master_rows(self):
        """The master's diffusions: its transmission gate and keeper on the clock lines."""
        drawing, l = self.drawing, library.GATE_LENGTH
        m5_gap = self.reset_x - (self.keeper_m2_x + l)
        master_n = drawing.row(self.master_clkn_x - tech.SD_END, widths=[ON_GAP, ON_GAP, SMALL, SMALL, CLOCK_N],
                               gates=["clkn", "clkp", "m2", "RESET_B", "m1"],
                               nodes=["db", "m1", None, None, "VSS", "m2"],
                               sd=[tech.SD_END, GAP, OPEN, m5_gap, tech.SD_SHARED, M2_NET_DRAIN], **UPPER_N)
        master_p = drawing.row(self.master_x, widths=[SMALL, ON_GAP, ON_GAP], gates=["m2", "clkn", "clkp"],
                               nodes=["VDD", None, "m1", "db"], sd=[tech.SD_END, OPEN, GAP, tech.SD_END], **UPPER_P)
        return master_n, master_p

    def master(self):
        """Master in the upper half: TG and keeper on the clock lines, then the keeper stack and m2 = !m1."""
        cell, drawing, l = self.cell, self.drawing, library.GATE_LENGTH
        column = self.column
        master_n, master_p = self.master_rows()
        drawing.link("m1", master_p["pads"][2], master_n["pads"][1])
        drawing.row(self.reset_x - tech.SD_END, widths=[SMALL, CLOCK_P], gates=["RESET_B", "m1"],
                    nodes=["m1", "VDD", "m2"], sd=[tech.SD_END, tech.SD_SHARED, M2_NET_DRAIN], **UPPER_P)
        drawing.line("m1", column(self.inverter_x), *UPPER_CHANNEL)
        drawing.stub("m2", column(self.master_clkn_x - l - OPEN), UPPER_PMOS_Y + SMALL + tech.GAT_C, 1)
        drawing.stub("m2", column(self.keeper_m2_x), UPPER_NMOS_TOP - SMALL - tech.GAT_C, -1)
        return master_n, master_p

    def fixed_tracks(self, db_pad, master_p):
        """Lay db and m2 across the master on fixed tracks, db below m2."""
        # db leaves through its PMOS contact right of the clkp line and m2 reaches the keeper's PMOS
        # left of the clkn line.
        cell, drawing, l = self.cell, self.drawing, library.GATE_LENGTH
        m2_end = self.reset_x + 2 * l + tech.SD_SHARED + M2_NET_DRAIN
        for net, x0, x1, y in (("db", db_pad[0], master_p["pads"][3][2], DB_TRACK_Y),
                               ("m2", self.master_clkn_x - l - OPEN, m2_end, M2_NET_TRACK_Y)):
            rect = box(cell, "METAL1", x0, y - 0.08, x1, y + 0.08)
            drawing.own(METAL1, rect, net, terminal=True)

    def master_tracks(self, master_n, master_p):
        cell, drawing = self.cell, self.drawing
        self.fixed_tracks(self.stage_p["pads"][2], master_p)

        # Join the two NMOS db contacts along the top of the channel. The router takes db's PMOS
        # contacts under the latch's nets, so that db does not cross m2 at the master's clock lines.
        start, end = self.stage_n["pads"][-1], master_n["pads"][0]
        for pad in (start, end):
            rect = box(cell, "METAL1", pad[0], DB_TOP_Y[0], pad[2], pad[3])
            drawing.own(METAL1, rect, "db")
        rect = box(cell, "METAL1", start[0], DB_TOP_Y[0], end[2], DB_TOP_Y[1])
        drawing.own(METAL1, rect, "db")
        drawing.terminals = [t for t in drawing.terminals if not (t[0] == "db" and t[2] == end)]

    def slave(self):
        """Slave in the upper half, right of the master, and its NAND."""
        cell, drawing, l = self.cell, self.drawing, library.GATE_LENGTH
        column = self.column

        # Transmission gate and keeper on the slave's clock lines
        slave_n = drawing.row(self.slave_clkn_x - l - OPEN - tech.SD_END, widths=[SMALL, ON_GAP, ON_GAP],
                              gates=["s2", "clkn", "clkp"], nodes=["VSS", None, "s1", "m2"],
                              sd=[tech.SD_END, OPEN, GAP, tech.SD_END], **UPPER_N)
        slave_p = drawing.row(self.slave_clkn_x - tech.SD_END, widths=[ON_GAP, ON_GAP, SMALL],
                              gates=["clkn", "clkp", "s2"], nodes=["m2", "s1", None, "VDD"],
                              sd=[tech.SD_END, GAP, OPEN, tech.SD_END], **UPPER_P)
        drawing.link("s1", slave_p["pads"][1], slave_n["pads"][2])
        drawing.stub("s2", column(self.slave_clkn_x - l - OPEN), UPPER_NMOS_TOP - SMALL - tech.GAT_C, -1)
        drawing.stub("s2", column(self.slave_p_x + l + OPEN), UPPER_PMOS_Y + SMALL + tech.GAT_C, 1)

        # Slave NAND: s2 = NAND(s1, RESET_B)
        drawing.row(self.nand_x - tech.SD_END, widths=[SMALL, SMALL], gates=["RESET_B", "s1"],
                    nodes=["s2", "VDD", "s2"], sd=[tech.SD_END, NAND_VDD, tech.SD_END], **UPPER_P)
        drawing.row(self.nand_x - tech.SD_END, widths=[SMALL, SMALL], gates=["RESET_B", "s1"],
                    nodes=["VSS", None, "s2"], sd=[tech.SD_END, NAND_VDD, tech.SD_END], **UPPER_N)

    def lower_half(self):
        """Lines down from the upper half, the clock inverters and the outputs."""
        cell, drawing, l = self.cell, self.drawing, library.GATE_LENGTH
        column = self.column

        # Lines from the upper half down into the lower channel
        # They are connected in the lower channel only, except the s1 line, which the slave reaches
        # above. The tap gap splits a line's grid nodes in two, so the upper part is drawn apart.
        # The slave's clkn line runs on down as the gate of the second clock inverter.
        feet = {self.master_clkn_x: LINK_FOOT, self.slave_p_x: LINK_FOOT, self.slave_clkn_x: LOWER_NMOS_Y - tech.GAT_C}
        for net, xs in self.down.items():
            for x in xs:
                drawing.line(net, column(x), feet.get(x, LINE_FOOT), tech.ROW_HEIGHT)
                rect = box(cell, "GATPOLY", x, tech.ROW_HEIGHT, x + l, UPPER_NMOS_TOP)
                drawing.own(POLY, rect, net, terminal=net == "s1")

        # Clock inverters, each with its supply contact on its left: clkn = !CLK, clkp = !clkn
        for x, net, out in ((self.clocks_x, "CLK", "clkn"), (self.slave_clkn_x - tech.SD_END, "clkn", "clkp")):
            drawing.row(x, widths=[CLOCK_P], gates=[net], nodes=["VDD", out], **LOWER_P)
            clock = drawing.row(x, widths=[CLOCK_N], gates=[net], nodes=["VSS", out], **LOWER_N)
            if net == "CLK":
                clk_gate = clock["gates"][0]
                drawing.line(net, clk_gate, *LOWER_CHANNEL)

        # Bring CLK from its pin to the first clock inverter's gate in GatPoly under the NMOS, because
        # the channel over it is full with clkn, clkp and RESET_B
        x, y = self.clk_contact
        half = tech.POLY_PAD / 2
        poly_contact(cell, x, y, metal=None)
        for rect in ((x - half, CLK_BAR_Y[0], x + half, y + half), (x - half, CLK_BAR_Y[0], clk_gate[1], CLK_BAR_Y[1]),
                     (clk_gate[0], CLK_BAR_Y[0], clk_gate[1], LOWER_NMOS_Y)):
            drawing.own(POLY, box(cell, "GATPOLY", *rect), "CLK")

        # Q_N and q1 inverters, the first on the NAND's s1 line
        # Q_N takes the left end, so that q1 reaches the Q inverter on the right without a crossing.
        outputs_p = drawing.row(self.nand_s1_x - tech.SD_END, widths=[1.12, 1.12], gates=["s1", "s1"],
                                nodes=["Q_N", "VDD", "q1"], **LOWER_P)
        outputs = drawing.row(self.nand_s1_x - tech.SD_END, widths=[0.74, 0.74], gates=["s1", "s1"],
                              nodes=["Q_N", "VSS", "q1"], **LOWER_N)
        drawing.line("s1", outputs["gates"][1], *LOWER_CHANNEL)
        drawing.line("s1", column(self.nand_s1_x), LOWER_NMOS_Y, LINE_FOOT)

        # Q inverter at the right end of the lower half
        q_x = outputs_p["activ"][2] + tech.ACT_B
        drawing.row(q_x, widths=[1.12], gates=["q1"], nodes=["VDD", "Q"], sd=[tech.SD_END, Q_DRAIN], **LOWER_P)
        q_n = drawing.row(q_x, widths=[0.74], gates=["q1"], nodes=["VSS", "Q"],
                          sd=[tech.SD_END, Q_DRAIN], windows=[Q_VSS_WINDOW, None], **LOWER_N)
        drawing.line("q1", q_n["gates"][0], *LOWER_CHANNEL)


def draw_schdfrbp(cell, sizes=None):
    return FlipFlop(cell, sizes).draw()


def build(layout=None):
    layout = layout or db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(NAME)
    draw_schdfrbp(cell)
    return layout, cell
