"""tc_schinv_1 as generated: outline, pins and labels, pin access in every Metal2 phase,
clearances at the sides, and the GDS that `python -m thresh.cells` writes."""
import klayout.db as db
import pytest

from thresh import tech as T
from thresh.cells import schinv
from thresh.cells.__main__ import main
from layout_helpers import nm, region

TRACK_PITCH = 0.42
PHASES = [round(0.06 * i, 2) for i in range(7)]
LANDING = (0.21, 0.29)


@pytest.fixture(scope="module")
def built():
    layout, cell = schinv.build()
    yield layout, cell


def labels(cell):
    li = cell.layout().find_layer(*T.METAL1_TEXT)
    out = {}
    for s in cell.shapes(li).each():
        if s.is_text():
            out.setdefault(s.text.string, []).append(db.Point(s.text.x, s.text.y))
    return out


def test_outline(built):
    layout, cell = built
    bnd = region(cell, T.PRBOUNDARY)
    w = bnd.bbox().width() * layout.dbu
    print(f"tc_schinv_1: {w:.2f} um = {w / T.SITE_WIDTH:.0f} sites by {bnd.bbox().height() * layout.dbu:.2f} um")
    assert bnd.count() == 1 and bnd.bbox().left == 0 and bnd.bbox().bottom == 0
    assert bnd.bbox().height() == nm(T.CELL_HEIGHT)
    assert bnd.bbox().width() == nm(schinv.SITES * T.SITE_WIDTH)
    assert cell.name == "tc_schinv_1" and layout.dbu == pytest.approx(0.001)


def test_pins_and_labels(built):
    layout, cell = built
    lab = labels(cell)
    print("labels", {k: len(v) for k, v in lab.items()})
    assert set(lab) == {"A", "Y", "VDD", "VSS", "n3"}
    pins, m1 = region(cell, T.METAL1_PIN), region(cell, T.METAL1)
    assert (pins - m1).is_empty()
    for name in ("A", "Y", "VDD", "VSS"):
        for p in lab[name]:
            assert pins.interacting(db.Region(db.Box(p, p).enlarged(1))).count() == 1, name
    # n3: on Metal1, with no pin shape
    (p3,) = lab["n3"]
    probe = db.Region(db.Box(p3, p3).enlarged(1))
    assert not m1.interacting(probe).is_empty()
    assert pins.interacting(probe).is_empty()


def signal_pin_shapes(cell):
    pins, lab = region(cell, T.METAL1_PIN), labels(cell)
    return {name: pins.interacting(db.Region(db.Box(lab[name][0], lab[name][0]).enlarged(1)))
            for name in ("A", "Y")}


def tracks_reaching(pin, width, phase):
    """x of the Metal2 tracks (pitch 0.42, shifted by phase) whose Via1 landing fits in pin."""
    hw, hh = nm(LANDING[0] / 2), nm(LANDING[1])
    found = []
    k = 0
    while True:
        x = nm(k * TRACK_PITCH + phase)
        if x > nm(width):
            break
        for poly in pin.each():
            b = poly.bbox()
            if b.left <= x - hw and x + hw <= b.right and b.height() >= hh:
                if (db.Region(db.Box(x - hw, b.bottom, x + hw, b.bottom + hh)) - pin).is_empty():
                    found.append(x)
                    break
        k += 1
    return found


@pytest.mark.parametrize("phase", PHASES)
def test_pin_access_every_phase(built, phase):
    layout, cell = built
    width = schinv.SITES * T.SITE_WIDTH
    for name, pin in signal_pin_shapes(cell).items():
        xs = tracks_reaching(pin, width, phase)
        print(f"phase {phase}: {name} reached by tracks at {[x / 1000 for x in xs]}")
        assert len(xs) >= 2, f"{name} has {len(xs)} Metal2 tracks in phase {phase}"


def test_device_shapes_clear_of_the_sides(built):
    """Half a spacing rule from the left and right sides; only rails, taps, pSD and NWell reach them."""
    layout, cell = built
    w = nm(schinv.SITES * T.SITE_WIDTH)
    taps = db.Region()
    for yc in (0.0, T.ROW_HEIGHT, T.CELL_HEIGHT):
        taps.insert(db.Box(-1000, nm(yc - T.RAIL_HALF), w + 1000, nm(yc + T.RAIL_HALF)))
    inner = db.Region(db.Box(0, -1000, w, nm(T.CELL_HEIGHT) + 1000))
    for lay, space in ((T.ACTIV, T.ACT_B), (T.GATPOLY, T.GAT_B), (T.CONT, T.CNT_B), (T.METAL1, T.M1_B)):
        shapes = region(cell, lay) - taps
        keep_in = inner.sized(-nm(space / 2), 0, 2)
        out = shapes - keep_in
        print(f"{lay}: {shapes.count()} shapes off the rails, {out.count()} too near a side")
        assert out.is_empty(), f"{lay} within {space / 2} um of a side: {out}"
    # tap contacts too
    cont = region(cell, T.CONT)
    assert (cont - inner.sized(-nm(T.CNT_B / 2), 0, 2)).is_empty()
    # no inner Metal1 wire ends on a side: all Metal1 at the sides is rail
    m1 = region(cell, T.METAL1)
    sides = db.Region(db.Box(-1, -1000, 1, 9000)) + db.Region(db.Box(w - 1, -1000, w + 1, 9000))
    rails = region(cell, T.METAL1).interacting(sides)
    assert (m1 & sides - taps).is_empty()
    assert rails.count() == 3


def test_nothing_but_power_crosses_the_vdd_rail(built):
    """Metal1 over the middle rail's band belongs to the rail or VDD straps (R1: signals cross in GatPoly)."""
    layout, cell = built
    m1 = region(cell, T.METAL1)
    rail = m1.interacting(db.Region(db.Box(0, nm(T.ROW_HEIGHT) - 1, 1, nm(T.ROW_HEIGHT) + 1)))
    assert rail.count() == 1
    lab = labels(cell)
    for name in ("A", "Y", "n3"):
        p = lab[name][0]
        assert rail.interacting(db.Region(db.Box(p, p).enlarged(1))).is_empty(), name


def test_entry_point_writes_flat_gds(tmp_path, capsys):
    assert main(["--out", str(tmp_path), "tc_schinv_1"]) == 0
    out = capsys.readouterr().out
    print(out)
    path = tmp_path / "tc_schinv_1.gds"
    assert str(path) in out
    ly = db.Layout()
    ly.read(str(path))
    assert [c.name for c in ly.top_cells()] == ["tc_schinv_1"]
    assert ly.cells() == 1
    assert ly.dbu == pytest.approx(0.001)
