# tc_schinv_1 layout tests
import klayout.db as db
import pytest

from thresh import tech
from thresh.cells import schinv
from thresh.cells.__main__ import main
from layout_helpers import check_pins_and_labels, labels, nm, region

TRACK_PITCH = 0.42
PHASES = [round(0.06 * i, 2) for i in range(7)]
LANDING = (0.21, 0.29)


@pytest.fixture(scope="module")
def built():
    layout, cell = schinv.build()
    yield layout, cell


def test_outline(built):
    layout, cell = built
    boundary = region(cell, tech.PRBOUNDARY)
    w = boundary.bbox().width() * layout.dbu
    print(f"tc_schinv_1: {w:.2f} um = {w / tech.SITE_WIDTH:.0f} sites "
          f"by {boundary.bbox().height() * layout.dbu:.2f} um")
    assert boundary.count() == 1 and boundary.bbox().left == 0 and boundary.bbox().bottom == 0
    assert boundary.bbox().height() == nm(tech.CELL_HEIGHT)
    assert boundary.bbox().width() == nm(schinv.SITES * tech.SITE_WIDTH)
    assert cell.name == "tc_schinv_1" and layout.dbu == pytest.approx(0.001)


def test_pins_and_labels(built):
    layout, cell = built
    check_pins_and_labels(cell, ("A", "Y", "VDD", "VSS"))


def signal_pin_shapes(cell):
    pins, found = region(cell, tech.METAL1_PIN), labels(cell)
    return {name: pins.interacting(db.Region(db.Box(found[name][0], found[name][0]).enlarged(1)))
            for name in ("A", "Y")}


def tracks_reaching(pin, width, phase):
    """Find the x of each Metal2 track whose Via1 landing fits in the pin."""
    half_width, height = nm(LANDING[0] / 2), nm(LANDING[1])
    found = []
    track = 0
    while True:
        x = nm(track * TRACK_PITCH + phase)
        if x > nm(width):
            break
        for polygon in pin.each():
            bounds = polygon.bbox()
            if bounds.left <= x - half_width and x + half_width <= bounds.right and bounds.height() >= height:
                landing = db.Region(db.Box(x - half_width, bounds.bottom, x + half_width, bounds.bottom + height))
                if (landing - pin).is_empty():
                    found.append(x)
                    break
        track += 1
    return found


@pytest.mark.parametrize("phase", PHASES)
def test_pin_access_every_phase(built, phase):
    layout, cell = built
    width = schinv.SITES * tech.SITE_WIDTH
    for name, pin in signal_pin_shapes(cell).items():
        xs = tracks_reaching(pin, width, phase)
        print(f"phase {phase}: {name} reached by tracks at {[x / 1000 for x in xs]}")
        assert len(xs) >= 2, f"{name} has {len(xs)} Metal2 tracks in phase {phase}"


def test_device_shapes_clear_of_the_sides(built):
    """Only rails, taps, pSD and NWell come within half a spacing rule of the sides."""
    layout, cell = built
    w = nm(schinv.SITES * tech.SITE_WIDTH)
    taps = db.Region()
    for yc in (0.0, tech.ROW_HEIGHT, tech.CELL_HEIGHT):
        taps.insert(db.Box(-1000, nm(yc - tech.RAIL_HALF), w + 1000, nm(yc + tech.RAIL_HALF)))
    inner = db.Region(db.Box(0, -1000, w, nm(tech.CELL_HEIGHT) + 1000))
    for layer, space in ((tech.ACTIV, tech.ACT_B), (tech.GATPOLY, tech.GAT_B), (tech.CONT, tech.CNT_B),
                         (tech.METAL1, tech.M1_B)):
        shapes = region(cell, layer) - taps
        keep_in = inner.sized(-nm(space / 2), 0, 2)
        outside = shapes - keep_in
        print(f"{layer}: {shapes.count()} shapes off the rails, {outside.count()} too near a side")
        assert outside.is_empty(), f"{layer} within {space / 2} um of a side: {outside}"

    # Check the tap contacts too
    contacts = region(cell, tech.CONT)
    assert (contacts - inner.sized(-nm(tech.CNT_B / 2), 0, 2)).is_empty()

    # Check that all Metal1 at the sides is rail
    metal1 = region(cell, tech.METAL1)
    sides = db.Region(db.Box(-1, -1000, 1, 9000)) + db.Region(db.Box(w - 1, -1000, w + 1, 9000))
    rails = region(cell, tech.METAL1).interacting(sides)
    assert (metal1 & sides - taps).is_empty()
    assert rails.count() == 3


def test_nothing_but_power_crosses_the_vdd_rail(built):
    """Signals cross the middle rail in GatPoly only (design review, R1)."""
    layout, cell = built
    metal1 = region(cell, tech.METAL1)
    rail = metal1.interacting(db.Region(db.Box(0, nm(tech.ROW_HEIGHT) - 1, 1, nm(tech.ROW_HEIGHT) + 1)))
    assert rail.count() == 1
    found = labels(cell)
    for name in ("A", "Y", "n3"):
        point = found[name][0]
        assert rail.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty(), name


def test_entry_point_writes_flat_gds(tmp_path, capsys):
    assert main(["--out", str(tmp_path), "tc_schinv_1"]) == 0
    out = capsys.readouterr().out
    print(out)
    path = tmp_path / "tc_schinv_1.gds"
    assert str(path) in out
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == ["tc_schinv_1"]
    assert layout.cells() == 1
    assert layout.dbu == pytest.approx(0.001)
