"""PCellDeclarationHelper classes of the tc_sg13g2 KLayout library.

Each class wraps a drawing function of thresh.pcells.draw, so that a generator
and the KLayout editor draw the same shapes."""
import klayout.db as db

from thresh import tech as T
from thresh.pcells import draw

LIBRARY_NAME = "tc_sg13g2"


class _Cell(db.PCellDeclarationHelper):
    """Draws into a scratch cell, then copies its shapes (the draw functions take a Cell)."""

    def produce_impl(self):
        layout = self.layout
        scratch = layout.create_cell("_tc_scratch")
        try:
            self.draw(scratch)
            for li in layout.layer_indexes():
                self.cell.shapes(li).insert(scratch.shapes(li))
        finally:
            layout.delete_cell(scratch.cell_index())


class Mos(_Cell):
    """sg13_lv_nmos or sg13_lv_pmos: total W, L, fingers on shared diffusion, contacts on
    every source and drain; a PMOS gets pSD and NWell around it."""

    def __init__(self):
        super().__init__()
        self.param("device", self.TypeString, "Device", default=draw.NMOS,
                   choices=[(d, d) for d in draw.DEVICES])
        self.param("w", self.TypeDouble, "W (um, all fingers)", default=1.0)
        self.param("l", self.TypeDouble, "L (um)", default=T.L_MIN)
        self.param("nf", self.TypeInt, "Fingers", default=1)

    def display_text_impl(self):
        return f"{self.device} W={self.w} L={self.l} nf={self.nf}"

    def draw(self, cell):
        draw.mos(cell, self.device, self.w, self.l, int(self.nf))


class ActivContact(_Cell):
    """Contacts to Activ: an Activ rectangle with a contact array and Metal1."""

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "Width (um)", default=T.W_MIN)
        self.param("h", self.TypeDouble, "Height (um)", default=T.W_MIN)

    def display_text_impl(self):
        return f"Activ contact {self.w} x {self.h}"

    def draw(self, cell):
        draw.contact_activ(cell, 0, 0, self.w, self.h)


class PolyContact(_Cell):
    """A contact to GatPoly with its GatPoly square and Metal1."""

    def __init__(self):
        super().__init__()
        self.param("metal", self.TypeString, "Metal1 endcap", default="v",
                   choices=[("up and down", "v"), ("left and right", "h")])

    def display_text_impl(self):
        return "GatPoly contact"

    def draw(self, cell):
        draw.poly_contact(cell, 0, 0, self.metal)


class Tap(_Cell):
    """A tap strip: 'p' (substrate, with pSD) or 'n' (in NWell), with contacts and Metal1."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Kind", default="p", choices=[("substrate", "p"), ("NWell", "n")])
        self.param("length", self.TypeDouble, "Length (um)", default=0.96)

    def display_text_impl(self):
        return f"{self.kind}tap {self.length}"

    def draw(self, cell):
        if self.length < T.W_MIN:
            raise ValueError(f"tap length {self.length} um is under {T.W_MIN} um")
        draw.tap_strip(cell, 0, self.length, 0, self.kind)
        if self.kind == "n":
            draw.box(cell, "NWELL", -T.NW_E, -T.TAP_HALF - T.NW_E, self.length + T.NW_E, T.TAP_HALF + T.NW_E)


class Frame(_Cell):
    """The double-height frame: rails, taps, pSD, NWell band and prBoundary, with gaps in the
    VDD tap strip at the GatPoly crossings given as 'x0:x1' spans (um), comma separated."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=4)
        self.param("gaps", self.TypeString, "GatPoly crossings x0:x1,...", default="")

    def display_text_impl(self):
        return f"double-height frame {self.sites} sites"

    def draw(self, cell):
        gaps = []
        for part in filter(None, (p.strip() for p in self.gaps.split(","))):
            a, b = part.split(":")
            gaps.append((float(a), float(b)))
        draw.frame(cell, int(self.sites), gaps)


CLASSES = {"tc_mos": Mos, "tc_activ_contact": ActivContact, "tc_poly_contact": PolyContact,
           "tc_tap": Tap, "tc_frame": Frame}

_registered = None


def register():
    """Register the KLayout library tc_sg13g2 (once) and return it."""
    global _registered
    if _registered is None:
        lib = db.Library()
        lib.description = "thresh-capture PCells for IHP SG13G2"
        for name, cls in CLASSES.items():
            lib.layout().register_pcell(name, cls())
        lib.layout().dbu = T.DBU
        lib.register(LIBRARY_NAME)
        _registered = lib
    return _registered
