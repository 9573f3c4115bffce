# Flip-flop layout tests
import klayout.db as db
import pytest

from thresh import tech
from thresh.cells import schdfrbp, schsdfrbp
from layout_helpers import check_pins_and_labels, labels, nm, region
from test_schinv_layout import PHASES, tracks_reaching

# Signal pins of each flip-flop's generator
SIGNALS = {
    schdfrbp: ("Q", "Q_N", "CLK", "D", "RESET_B"),
    schsdfrbp: ("Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE"),
}


@pytest.fixture(scope="module", params=list(SIGNALS), ids=lambda generator: generator.NAME)
def built(request):
    generator = request.param
    print(f"drawing {generator.NAME} with its router")
    layout, cell = generator.build()
    yield generator, layout, cell


def test_outline(built):
    generator, layout, cell = built
    boundary = region(cell, tech.PRBOUNDARY)
    w = boundary.bbox().width() * layout.dbu
    print(f"{generator.NAME}: {w:.2f} um = {w / tech.SITE_WIDTH:.0f} sites")
    assert boundary.count() == 1 and boundary.bbox().left == 0 and boundary.bbox().bottom == 0
    assert boundary.bbox().height() == nm(tech.CELL_HEIGHT)
    assert boundary.bbox().width() == nm(generator.SITES * tech.SITE_WIDTH)


def test_pins_and_labels(built):
    generator, layout, cell = built
    check_pins_and_labels(cell, (*SIGNALS[generator], "VDD", "VSS"))


@pytest.mark.parametrize("phase", PHASES)
def test_pin_access_every_phase(built, phase):
    generator, layout, cell = built
    pins, found = region(cell, tech.METAL1_PIN), labels(cell)
    width = generator.SITES * tech.SITE_WIDTH
    for name in SIGNALS[generator]:
        pin = pins.interacting(db.Region(db.Box(found[name][0], found[name][0]).enlarged(1)))
        xs = tracks_reaching(pin, width, phase)
        print(f"phase {phase}: {name} reached by tracks at {[x / 1000 for x in xs]}")
        assert len(xs) >= 2, f"{name} has {len(xs)} Metal2 tracks in phase {phase}"


def test_nothing_but_power_crosses_the_vdd_rail(built):
    """Signals cross the middle rail in GatPoly only (design review, R1)."""
    generator, layout, cell = built
    metal1 = region(cell, tech.METAL1)
    rail = metal1.interacting(db.Region(db.Box(0, nm(tech.ROW_HEIGHT) - 1, 1, nm(tech.ROW_HEIGHT) + 1)))
    assert rail.count() == 1
    found = labels(cell)
    for name in (*SIGNALS[generator], "n3"):
        point = found[name][0]
        assert rail.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty(), name


def test_metal_clear_of_the_sides(built):
    """Only the rails reach the cell's sides, so that cells abut."""
    generator, layout, cell = built
    w = nm(generator.SITES * tech.SITE_WIDTH)
    metal1 = region(cell, tech.METAL1)
    rails = db.Region()
    for yc in (0.0, tech.ROW_HEIGHT, tech.CELL_HEIGHT):
        rails.insert(db.Box(-1000, nm(yc - tech.RAIL_HALF), w + 1000, nm(yc + tech.RAIL_HALF)))
    inner = db.Region(db.Box(nm(tech.M1_B / 2), -1000, w - nm(tech.M1_B / 2), nm(tech.CELL_HEIGHT) + 1000))
    outside = (metal1 - rails) - inner
    print(f"{outside.count()} Metal1 shapes off the rails within {tech.M1_B / 2} um of a side")
    assert outside.is_empty()


def test_two_builds_are_equal(built):
    print("drawing the cell again, to check that the router is deterministic")
    generator, layout, cell = built
    again_layout, again = generator.build()
    for layer in (tech.ACTIV, tech.GATPOLY, tech.CONT, tech.METAL1):
        difference = region(cell, layer) ^ region(again, layer)
        assert difference.is_empty(), layer
