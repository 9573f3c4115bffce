# KLayout library tc_sg13g2
import klayout.db as db

from thresh import tech
from thresh.pcells import draw

LIBRARY_NAME = "tc_sg13g2"


class _Cell(db.PCellDeclarationHelper):
    """Wrap a drawing function of thresh.pcells.draw."""

    def produce_impl(self):
        # The drawing functions take a Cell, so draw into a scratch cell and copy its shapes.
        layout = self.layout
        scratch = layout.create_cell("_tc_scratch")
        try:
            self.draw(scratch)
            for index in layout.layer_indexes():
                self.cell.shapes(index).insert(scratch.shapes(index))
        finally:
            layout.delete_cell(scratch.cell_index())


class Mos(_Cell):
    """Draw sg13_lv_nmos or sg13_lv_pmos, a PMOS with its own pSD and NWell."""

    def __init__(self):
        super().__init__()
        self.param("device", self.TypeString, "Device", default=draw.NMOS,
                   choices=[(d, d) for d in draw.DEVICES])
        self.param("w", self.TypeDouble, "W (um, all fingers)", default=1.0)
        self.param("l", self.TypeDouble, "L (um)", default=tech.L_MIN)
        self.param("nf", self.TypeInt, "Fingers", default=1)

    def display_text_impl(self):
        return f"{self.device} W={self.w} L={self.l} nf={self.nf}"

    def draw(self, cell):
        draw.mos(cell, self.device, self.w, self.l, int(self.nf))


class ActivContact(_Cell):
    """Draw an Activ rectangle with contacts and Metal1."""

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "Width (um)", default=tech.W_MIN)
        self.param("h", self.TypeDouble, "Height (um)", default=tech.W_MIN)

    def display_text_impl(self):
        return f"Activ contact {self.w} x {self.h}"

    def draw(self, cell):
        draw.contact_activ(cell, 0, 0, self.w, self.h)


class PolyContact(_Cell):
    """Draw a GatPoly contact with its pad and Metal1."""

    def __init__(self):
        super().__init__()
        self.param("metal", self.TypeString, "Metal1 endcap", default="v",
                   choices=[("up and down", "v"), ("left and right", "h")])

    def display_text_impl(self):
        return "GatPoly contact"

    def draw(self, cell):
        draw.poly_contact(cell, 0, 0, self.metal)


class Tap(_Cell):
    """Draw a substrate tap ("p") or an NWell tap ("n")."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Kind", default="p", choices=[("substrate", "p"), ("NWell", "n")])
        self.param("length", self.TypeDouble, "Length (um)", default=0.96)

    def display_text_impl(self):
        return f"{self.kind}tap {self.length}"

    def draw(self, cell):
        if self.length < tech.W_MIN:
            raise ValueError(f"tap length {self.length} um is under {tech.W_MIN} um")
        draw.tap_strip(cell, 0, self.length, 0, self.kind)

        # Enclose an NWell tap in its own NWell (NW.e)
        if self.kind == "n":
            draw.box(cell, "NWELL", -tech.NW_E, -tech.TAP_HALF - tech.NW_E, self.length + tech.NW_E, tech.TAP_HALF + tech.NW_E)


class Frame(_Cell):
    """Draw the double-height frame."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=4)
        self.param("gaps", self.TypeString, "GatPoly crossings x0:x1,...", default="")

    def display_text_impl(self):
        return f"double-height frame {self.sites} sites"

    def draw(self, cell):
        # Read the GatPoly crossings as comma-separated x0:x1 spans in um
        gaps = []
        for part in filter(None, (item.strip() for item in self.gaps.split(","))):
            a, b = part.split(":")
            gaps.append((float(a), float(b)))
        draw.frame(cell, int(self.sites), gaps)


CLASSES = {"tc_mos": Mos, "tc_activ_contact": ActivContact, "tc_poly_contact": PolyContact,
           "tc_tap": Tap, "tc_frame": Frame}

_registered = None


def register():
    """Register the library once and return it."""
    global _registered
    if _registered is None:
        library = db.Library()
        library.description = "thresh-capture PCells for IHP SG13G2"
        for name, declaration in CLASSES.items():
            library.layout().register_pcell(name, declaration())
        library.layout().dbu = tech.DBU
        library.register(LIBRARY_NAME)
        _registered = library
    return _registered
