"""Device geometry of the tc_sg13g2 MOS PCell at each minimum, and just below it."""
import klayout.db as db
import pytest

from thresh import tech as T
from thresh.pcells import NMOS, PMOS, contact_activ, mos, poly_contact, register, tap_strip
from layout_helpers import fresh_cell, nm, region


def measure(cell):
    """W, L and finger count from the drawing: gates are Activ & GatPoly."""
    act, poly, cont = region(cell, T.ACTIV), region(cell, T.GATPOLY), region(cell, T.CONT)
    gates = (act & poly).merged()
    ws = sorted({g.bbox().height() for g in gates.each()})
    ls = sorted({g.bbox().width() for g in gates.each()})
    return gates, ws, ls, act, poly, cont


def check_device(cell, device, w, l, nf):
    gates, ws, ls, act, poly, cont = measure(cell)
    print(f"{device} W={w} L={l} nf={nf}: {gates.count()} gates, W {ws}, L {ls}, {cont.count()} contacts")
    assert gates.count() == nf
    assert ws == [nm(w / nf)]
    assert ls == [nm(l)]
    # every source/drain column between and beside the gates carries contacts
    sd = (act - poly).merged()
    assert sd.count() == nf + 1
    per_column = [(cont & db.Region(col)).count() for col in sd.each()]
    expected = (nm(w / nf) - nm(2 * T.CNT_C) - nm(T.CNT_A)) // nm(T.CNT_A + T.CNT_B) + 1
    assert per_column == [expected] * (nf + 1)
    # contacts: Cnt.a squares, Cnt.c inside Activ, Cnt.f from the gates, Metal1 over them
    for c in cont.each():
        b = c.bbox()
        assert b.width() == b.height() == nm(T.CNT_A)
    assert (cont - act.sized(-nm(T.CNT_C))).is_empty()
    assert cont.separation_check(poly, nm(T.CNT_F)).is_empty()
    assert (cont - region(cell, T.METAL1)).is_empty()
    # end caps (Gat.c) and end diffusion (Act.c)
    assert (gates.sized(0, nm(T.GAT_C), 2) - poly).is_empty()
    assert (gates.sized(nm(T.ACT_C), 0, 2) - act).is_empty()
    if device == PMOS:
        assert (act.sized(nm(T.PSD_I)) - region(cell, T.PSD)).is_empty()
        assert (act.sized(nm(T.NW_C)) - region(cell, T.NWELL)).is_empty()


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("w,l,nf", [
    (T.W_MIN, T.L_MIN, 1),      # every minimum at once
    (1.0, T.L_MIN, 1),
    (1.5, 0.13, 2),
    (2.0, 0.25, 4),
])
def test_mos_geometry(device, w, l, nf):
    ly, cell = fresh_cell()
    mos(cell, device, w, l, nf)
    check_device(cell, device, w, l, nf)


@pytest.mark.parametrize("w,l,nf,why", [
    (T.W_MIN - T.GRID, T.L_MIN, 1, "W ="),
    (2 * T.W_MIN - 2 * T.GRID, T.L_MIN, 2, "W ="),
    (1.0, T.L_MIN - T.GRID, 1, "L ="),
    (1.0, T.L_MIN, 0, "fingers"),
    (1.0, 0.1325, 1, "grid"),
])
def test_mos_below_minimum_raises(w, l, nf, why):
    ly, cell = fresh_cell()
    with pytest.raises(ValueError, match=why):
        mos(cell, NMOS, w, l, nf)
    print(f"W={w} L={l} nf={nf} refused as it should be")


def test_unknown_device_raises():
    ly, cell = fresh_cell()
    with pytest.raises(ValueError, match="device"):
        mos(cell, "sg13_hv_nmos", 1.0, 0.45, 1)


def test_activ_contact_minimum_and_below():
    ly, cell = fresh_cell()
    contact_activ(cell, 0, 0, T.W_MIN, T.W_MIN)
    cont, act = region(cell, T.CONT), region(cell, T.ACTIV)
    assert cont.count() == 1
    assert (cont - act.sized(-nm(T.CNT_C))).is_empty()
    with pytest.raises(ValueError, match="under"):
        contact_activ(cell, 0, 0, T.W_MIN - T.GRID, T.W_MIN)


def test_poly_contact():
    ly, cell = fresh_cell()
    poly_contact(cell, 0, 0)
    cont, poly, m1 = region(cell, T.CONT), region(cell, T.GATPOLY), region(cell, T.METAL1)
    assert cont.count() == 1
    assert (cont - poly.sized(-nm(T.CNT_D))).is_empty()
    # Metal1 endcap on one axis (M1.c1)
    assert m1.bbox().height() == nm(T.CNT_A + 2 * T.M1_C1)


def test_tap_strip_gaps():
    ly, cell = fresh_cell()
    kept = tap_strip(cell, 0, 3.84, 0, "n", gaps=[(1.0, 1.13), (3.60, 3.73)])
    print("tap pieces", kept)
    act, poly = region(cell, T.ACTIV), db.Region(db.Box(nm(1.0), -500, nm(1.13), 500))
    assert act.separation_check(poly, nm(T.GAT_D)).is_empty()
    assert (act & poly).is_empty()
    # the piece right of 3.73 + Gat.d is too short for a contact and is left out
    assert kept == [(0, 0.93), (1.2, 3.53)]
    assert region(cell, T.PSD).is_empty()


def test_library_registers_pcells():
    lib = register()
    assert db.Library.library_by_name("tc_sg13g2") is not None
    ly = db.Layout()
    ly.dbu = T.DBU
    for name, params in [("tc_mos", {"device": PMOS, "w": 1.5, "nf": 2}),
                         ("tc_activ_contact", {"w": 0.5, "h": 0.5}),
                         ("tc_poly_contact", {}),
                         ("tc_tap", {"kind": "p", "length": 0.96}),
                         ("tc_frame", {"sites": 4, "gaps": "0.5:0.63"})]:
        cell = ly.create_cell(name, "tc_sg13g2", params)
        assert cell is not None and not cell.bbox().empty(), name
        print(f"{name}: {cell.dbbox()}")
    assert lib is register()
