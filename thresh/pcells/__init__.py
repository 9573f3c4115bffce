# PCells of the tc_sg13g2 library
from thresh.pcells.draw import (NMOS, PMOS, box, contact_activ, frame, label, mos, mos_row,  # noqa: F401
                                pin, poly_contact, tap_strip)
from thresh.pcells.library import LIBRARY_NAME, register  # noqa: F401
