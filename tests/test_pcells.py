# MOS and contact PCell tests
import klayout.db as db
import pytest

from thresh import tech
from thresh.pcells import NMOS, PMOS, contact_activ, mos, mos_row, poly_contact, register, tap_strip
from layout_helpers import fresh_cell, nm, region


def measure(cell):
    """Measure W, L and fingers from the gates (Activ and GatPoly)."""
    activ, poly, contacts = region(cell, tech.ACTIV), region(cell, tech.GATPOLY), region(cell, tech.CONT)
    gates = (activ & poly).merged()
    widths = sorted({gate.bbox().height() for gate in gates.each()})
    lengths = sorted({gate.bbox().width() for gate in gates.each()})
    return gates, widths, lengths, activ, poly, contacts


def check_device(cell, device, w, l, nf):
    gates, widths, lengths, activ, poly, contacts = measure(cell)
    print(f"{device} W={w} L={l} nf={nf}: {gates.count()} gates, W {widths}, L {lengths}, "
          f"{contacts.count()} contacts")
    assert gates.count() == nf
    assert widths == [nm(w / nf)]
    assert lengths == [nm(l)]

    # Check contacts on every source and drain column
    columns = (activ - poly).merged()
    assert columns.count() == nf + 1
    per_column = [(contacts & db.Region(column)).count() for column in columns.each()]
    expected = (nm(w / nf) - nm(2 * tech.CNT_C) - nm(tech.CNT_A)) // nm(tech.CNT_A + tech.CNT_B) + 1
    assert per_column == [expected] * (nf + 1)

    # Check contact size, enclosures and Metal1 (Cnt.a, Cnt.c, Cnt.f)
    for contact in contacts.each():
        bounds = contact.bbox()
        assert bounds.width() == bounds.height() == nm(tech.CNT_A)
    assert (contacts - activ.sized(-nm(tech.CNT_C))).is_empty()
    assert contacts.separation_check(poly, nm(tech.CNT_F)).is_empty()
    assert (contacts - region(cell, tech.METAL1)).is_empty()

    # Check end caps and end diffusion (Gat.c, Act.c)
    assert (gates.sized(0, nm(tech.GAT_C), 2) - poly).is_empty()
    assert (gates.sized(nm(tech.ACT_C), 0, 2) - activ).is_empty()

    # Check the PMOS implants
    if device == PMOS:
        assert (activ.sized(nm(tech.PSD_I)) - region(cell, tech.PSD)).is_empty()
        assert (activ.sized(nm(tech.NW_C)) - region(cell, tech.NWELL)).is_empty()


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("w,l,nf", [
    (tech.W_MIN, tech.L_MIN, 1),      # every minimum at once
    (1.0, tech.L_MIN, 1),
    (1.5, 0.13, 2),
    (2.0, 0.25, 4),
])
def test_mos_geometry(device, w, l, nf):
    layout, cell = fresh_cell()
    mos(cell, device, w, l, nf)
    check_device(cell, device, w, l, nf)


@pytest.mark.parametrize("w,l,nf,why", [
    (tech.W_MIN - tech.GRID, tech.L_MIN, 1, "W ="),
    (2 * tech.W_MIN - 2 * tech.GRID, tech.L_MIN, 2, "W ="),
    (1.0, tech.L_MIN - tech.GRID, 1, "L ="),
    (1.0, tech.L_MIN, 0, "fingers"),
    (1.0, 0.1325, 1, "grid"),
])
def test_mos_below_minimum_raises(w, l, nf, why):
    layout, cell = fresh_cell()
    with pytest.raises(ValueError, match=why):
        mos(cell, NMOS, w, l, nf)
    print(f"W={w} L={l} nf={nf} refused as it should be")


def test_unknown_device_raises():
    layout, cell = fresh_cell()
    with pytest.raises(ValueError, match="device"):
        mos(cell, "sg13_hv_nmos", 1.0, 0.45, 1)


@pytest.mark.parametrize("widths", [[1.0, 0.75, 0.75], [0.7, 0.95, 0.95]])
def test_row_of_unequal_gates(widths):
    layout, cell = fresh_cell()
    mos_row(cell, 0, 0, PMOS, widths, tech.L_MIN)
    gates, _, _, activ, poly, contacts = measure(cell)
    heights = sorted(gate.bbox().height() for gate in gates.each())
    print(f"row of {widths}: gates {heights}, {contacts.count()} contacts")
    assert heights == sorted(nm(w) for w in widths)

    # Check the Activ step against the narrower gate (Gat.d) and the contacts (Cnt.c)
    assert activ.separation_check(poly, nm(tech.GAT_D)).is_empty()
    assert (contacts - activ.sized(-nm(tech.CNT_C))).is_empty()



def test_row_pads_and_columns():
    layout, cell = fresh_cell()
    row = mos_row(cell, 1.0, 0, NMOS, [0.5, 0.5, 0.5], tech.L_MIN, sd=[tech.SD_END, tech.GAT_B, tech.SD_SHARED, 0.5],
                  skip_contacts=(1,))
    print("row keys", sorted(row), "columns", row["sd"])
    assert sorted(row) == ["activ", "cuts", "gates", "pads", "poly", "sd"]

    # Check the columns and gates, left to right from x
    edges = [edge for column in row["sd"] for edge in column]
    assert edges[0] == 1.0
    assert [round(b - a, 3) for a, b in row["sd"]] == [tech.SD_END, tech.GAT_B, tech.SD_SHARED, 0.5]
    assert [round(gate[0] - column[1], 3) for gate, column in zip(row["gates"], row["sd"])] == [0.0] * 3
    assert [round(gate[1] - gate[0], 3) for gate in row["gates"]] == [tech.L_MIN] * 3

    # Check each pad over its column's contacts (M1.c1), and none on the skipped column
    assert row["pads"][1] is None and row["cuts"][1] == []
    for index in (0, 2, 3):
        pad, cuts = row["pads"][index], row["cuts"][index]
        assert cuts
        assert pad == (min(cut[0] for cut in cuts), min(cut[1] for cut in cuts) - tech.M1_C1,
                       max(cut[2] for cut in cuts), max(cut[3] for cut in cuts) + tech.M1_C1)

    # Check that the wide end column keeps its contacts at the outer end
    assert max(cut[2] for cut in row["cuts"][3]) == pytest.approx(row["sd"][3][1] - tech.CNT_C)


@pytest.mark.parametrize("top", [False, True])
@pytest.mark.parametrize("widths", [[1.0, 0.5], [0.5, 1.0]])
def test_shared_column_contacted_where_both_gates_are(widths, top):
    layout, cell = fresh_cell()
    row = mos_row(cell, 0, 2.0, PMOS, widths, tech.L_MIN, top=top)
    bottoms = [2.0 - w if top else 2.0 for w in widths]
    low, high = max(bottoms), min(b + w for b, w in zip(bottoms, widths))
    shared = row["cuts"][1]
    print(f"widths {widths}, top {top}: shared contacts {shared}")
    assert shared
    assert min(cut[1] for cut in shared) >= low + tech.CNT_C - 1e-9
    assert max(cut[3] for cut in shared) <= high - tech.CNT_C + 1e-9


@pytest.mark.parametrize("arguments,why", [
    (dict(widths=[]), "at least one gate"),
    (dict(sd=[tech.SD_END, tech.SD_END]), "one width per"),
    (dict(sd=[tech.SD_END - tech.GRID, tech.SD_SHARED, tech.SD_END]), "end diffusion"),
    (dict(sd=[tech.SD_END, tech.SD_SHARED, tech.SD_END - tech.GRID]), "end diffusion"),
    (dict(sd=[tech.SD_END, tech.SD_SHARED - tech.GRID, tech.SD_END]), "shared diffusion"),
    (dict(sd=[tech.SD_END, tech.GAT_B - tech.GRID, tech.SD_END], skip_contacts=(1,)), "shared diffusion"),
    (dict(extension=(tech.GAT_C - tech.GRID, tech.GAT_C)), "end cap"),
    (dict(extension=[(tech.GAT_C, tech.GAT_C), (tech.GAT_C, tech.GAT_C - tech.GRID)]), "end cap"),
    (dict(windows=[(0.10, 0.20), None, None]), "no contact fits source/drain column 0"),
])
def test_row_past_its_limits_raises(arguments, why):
    layout, cell = fresh_cell()
    settings = dict(widths=[0.5, 0.5]) | arguments
    widths = settings.pop("widths")
    with pytest.raises(ValueError, match=why):
        mos_row(cell, 0, 0, NMOS, widths, tech.L_MIN, **settings)
    print(f"row {widths} with {settings} refused as it should be")


def test_row_at_its_limits():
    layout, cell = fresh_cell()
    sd = [tech.SD_END, tech.SD_SHARED, tech.GAT_B, tech.SD_END]
    row = mos_row(cell, 0, 0, NMOS, [0.5, 0.5, 0.5], tech.L_MIN, sd=sd, extension=(tech.GAT_C, tech.GAT_C),
                  skip_contacts=(2,))
    print("row at the least diffusions and end caps:", row["sd"])
    assert [len(cuts) > 0 for cuts in row["cuts"]] == [True, True, False, True]

def test_activ_contact_minimum_and_below():
    layout, cell = fresh_cell()
    contact_activ(cell, 0, 0, tech.W_MIN, tech.W_MIN)
    contacts, activ = region(cell, tech.CONT), region(cell, tech.ACTIV)
    assert contacts.count() == 1
    assert (contacts - activ.sized(-nm(tech.CNT_C))).is_empty()
    with pytest.raises(ValueError, match="under"):
        contact_activ(cell, 0, 0, tech.W_MIN - tech.GRID, tech.W_MIN)


def test_poly_contact():
    layout, cell = fresh_cell()
    poly_contact(cell, 0, 0)
    contacts, poly, metal1 = region(cell, tech.CONT), region(cell, tech.GATPOLY), region(cell, tech.METAL1)
    assert contacts.count() == 1
    assert (contacts - poly.sized(-nm(tech.CNT_D))).is_empty()

    # Check the Metal1 endcap on one axis (M1.c1)
    assert metal1.bbox().height() == nm(tech.CNT_A + 2 * tech.M1_C1)


def test_tap_strip_gaps():
    layout, cell = fresh_cell()
    kept = tap_strip(cell, 0, 3.84, 0, "n", gaps=[(1.0, 1.13), (3.60, 3.73)])
    print("tap pieces", kept)
    activ, poly = region(cell, tech.ACTIV), db.Region(db.Box(nm(1.0), -500, nm(1.13), 500))
    assert activ.separation_check(poly, nm(tech.GAT_D)).is_empty()
    assert (activ & poly).is_empty()

    # The piece right of 3.73 um plus Gat.d is too short for a contact, so it is left out.
    assert kept == [(0, 0.93), (1.2, 3.53)]
    assert region(cell, tech.PSD).is_empty()


def test_library_registers_pcells():
    library = register()
    assert db.Library.library_by_name("tc_sg13g2") is not None
    layout = db.Layout()
    layout.dbu = tech.DBU
    for name, params in [("tc_mos", {"device": PMOS, "w": 1.5, "nf": 2}),
                         ("tc_activ_contact", {"w": 0.5, "h": 0.5}),
                         ("tc_poly_contact", {}),
                         ("tc_tap", {"kind": "p", "length": 0.96}),
                         ("tc_frame", {"sites": 4, "gaps": "0.5:0.63"})]:
        cell = layout.create_cell(name, "tc_sg13g2", params)
        assert cell is not None and not cell.bbox().empty(), name
        print(f"{name}: {cell.dbbox()}")
    assert library is register()
