# Schmitt core size range tests
import itertools

import klayout.db as db
import pytest

from thresh import library, tech
from thresh.cells import core, schinv
from thresh.views import access, lef
from layout_helpers import fresh_cell, nm, region


def core_sizes(wn, wn0, wp, wp0):
    return {"Mn1": wn, "Mn2": wn, "Mn0": wn0, "Mp1": wp, "Mp2": wp, "Mp0": wp0}


# Every corner of the range, and the sweep's first candidate
CORNERS = [core_sizes(*widths) for widths in itertools.product(
    *(core.SIZE_RANGE[name] for name in ("Mn1", "Mn0", "Mp1", "Mp0")))]
CANDIDATE = core_sizes(1.2, 0.55, 1.5, 0.8)
SIZES = CORNERS + [CANDIDATE]


def size_id(sizes):
    return "Wn{Mn1}-Wn0_{Mn0}-Wp{Mp1}-Wp0_{Mp0}".format(**sizes)


def draw(sizes):
    layout, cell = fresh_cell(schinv.NAME)
    schinv.draw_schinv(cell, sizes)
    return layout, cell


@pytest.fixture(scope="module", params=SIZES, ids=size_id)
def drawn(request):
    layout, cell = draw(request.param)
    yield request.param, layout, cell


@pytest.fixture(scope="module")
def reference():
    layout, cell = draw(library.CORE)
    yield layout, cell


def gate_widths(cell, y0, y1):
    """Widths of the gates whose Activ lies between y0 and y1, um."""
    gates = (region(cell, tech.ACTIV) & region(cell, tech.GATPOLY)).merged()
    band = db.Region(db.Box(-1000, nm(y0), nm(10), nm(y1)))
    return sorted(round(gate.bbox().height() * tech.DBU, 3) for gate in gates.inside(band).each())


def test_outline_stays_eight_sites(drawn):
    sizes, layout, cell = drawn
    outline = region(cell, tech.PRBOUNDARY).bbox()
    print(f"{size_id(sizes)}: {outline.width() * tech.DBU:.2f} by {outline.height() * tech.DBU:.2f} um")
    assert outline == db.Box(0, 0, nm(8 * tech.SITE_WIDTH), nm(tech.CELL_HEIGHT))
    assert cell.bbox().left >= -nm(tech.NWELL_OVERHANG)
    assert cell.bbox().right <= nm(8 * tech.SITE_WIDTH + tech.NWELL_OVERHANG)


def test_no_metal2_or_via1(drawn):
    sizes, layout, cell = drawn
    print(f"{size_id(sizes)}: looking for Metal2 and Via1")
    for layer in (tech.METAL2, tech.VIA1):
        assert region(cell, layer).is_empty(), f"{size_id(sizes)} has shapes on {layer}"


def test_gates_have_the_requested_widths(drawn):
    sizes, layout, cell = drawn
    nmos = gate_widths(cell, 0, tech.NWELL_Y[0])
    pmos = gate_widths(cell, tech.NWELL_Y[0], tech.ROW_HEIGHT)
    print(f"{size_id(sizes)}: NMOS gates {nmos}, PMOS gates {pmos}")
    assert nmos == sorted([sizes["Mn0"]] + [round(sizes["Mn1"] / 2, 3)] * 4)
    assert pmos == sorted([sizes["Mp0"]] + [round(sizes["Mp1"] / 2, 3)] * 4)


def test_activ_stays_in_its_bands(drawn):
    sizes, layout, cell = drawn
    activ = region(cell, tech.ACTIV)
    taps = db.Region()
    for yc in (0.0, tech.ROW_HEIGHT, tech.CELL_HEIGHT):
        taps.insert(db.Box(-1000, nm(yc - tech.TAP_HALF), nm(10), nm(yc + tech.TAP_HALF)))
    bands = db.Region()
    for y0, y1 in tech.NMOS_Y + tech.PMOS_Y:
        bands.insert(db.Box(-1000, nm(y0), nm(10), nm(y1)))
    outside = activ - taps - bands
    print(f"{size_id(sizes)}: {outside.count()} pieces of Activ outside the bands")
    assert outside.is_empty()


@pytest.mark.parametrize("layer, space", [
    (tech.ACTIV, tech.ACT_B), (tech.GATPOLY, tech.GAT_B), (tech.CONT, tech.CNT_B), (tech.METAL1, tech.M1_B),
], ids=["Activ", "GatPoly", "Cont", "Metal1"])
def test_spacing(drawn, layer, space):
    sizes, layout, cell = drawn
    errors = region(cell, layer).space_check(nm(space))
    print(f"{size_id(sizes)} {layer}: {errors.count()} spaces under {space} um")
    assert errors.is_empty()


def test_enclosures(drawn):
    sizes, layout, cell = drawn
    activ, poly, contacts = region(cell, tech.ACTIV), region(cell, tech.GATPOLY), region(cell, tech.CONT)
    print(f"{size_id(sizes)}: checking {contacts.count()} contacts and the gates' GatPoly")

    # Check GatPoly clear of Activ beside the gates (Gat.d) and its end caps (Gat.c)
    assert activ.separation_check(poly, nm(tech.GAT_D)).is_empty()
    gates = (activ & poly).merged()
    assert (gates.sized(0, nm(tech.GAT_C), 2) - poly).is_empty()

    # Check contacts in Activ (Cnt.c) or GatPoly (Cnt.d), and under Metal1
    on_activ = contacts & activ
    assert (on_activ - activ.sized(-nm(tech.CNT_C))).is_empty()
    assert ((contacts - on_activ) - poly.sized(-nm(tech.CNT_D))).is_empty()
    assert (contacts - region(cell, tech.METAL1)).is_empty()
    assert on_activ.separation_check(poly, nm(tech.CNT_F)).is_empty()


def test_upper_half_and_pins_do_not_move(drawn, reference):
    sizes, layout, cell = drawn
    print(f"{size_id(sizes)}: comparing the upper half with library.CORE's")
    upper = db.Region(db.Box(-1000, nm(tech.ROW_HEIGHT + tech.RAIL_HALF), nm(10), nm(tech.CELL_HEIGHT)))
    for layer in (tech.METAL1, tech.METAL1_PIN, tech.ACTIV, tech.CONT):
        moved = (region(cell, layer) & upper) ^ (region(reference[1], layer) & upper)
        assert moved.is_empty(), f"{size_id(sizes)}: {layer} moved in the upper half"


def test_pins_reach_two_tracks_in_every_phase(drawn, tmp_path):
    sizes, layout, cell = drawn
    gds = tmp_path / "gds"
    gds.mkdir()
    layout.write(str(gds / f"{schinv.NAME}.gds"))
    written = lef.write_views(gds, tmp_path / "lef", [schinv.NAME])
    accesses = access.file_access(written[0])
    for item in accesses:
        print(f"{size_id(sizes)} {item.pin}: {item.counts}")
    assert [item.pin for item in accesses] == ["A", "Y"]
    assert access.failures(accesses) == []


def test_n3_label_on_metal1(drawn):
    sizes, layout, cell = drawn
    index = layout.find_layer(*tech.METAL1_TEXT)
    points = [shape.text.position() for shape in cell.shapes(index).each()
              if shape.is_text() and shape.text.string == "n3"]
    print(f"{size_id(sizes)}: n3 labelled at {points}")
    assert len(points) == 1
    probe = db.Region(db.Box(points[0], points[0]).enlarged(1))
    assert not region(cell, tech.METAL1).interacting(probe).is_empty()
    assert region(cell, tech.METAL1_PIN).interacting(probe).is_empty()


def test_odd_steps_inside_the_range_draw():
    drawn_count = 0
    for wn in (1.0, 1.01, 1.15, 1.29, 1.4):
        for wn0 in (0.45, 0.61, 0.75):
            for wp in (1.4, 1.53, 1.77, 1.9):
                for wp0 in (0.7, 0.73, 0.95, 1.0):
                    draw(core_sizes(wn, wn0, wp, wp0))
                    drawn_count += 1
    print(f"drew {drawn_count} sizes")


# Refused sizes

@pytest.mark.parametrize("change, message", [
    ({"Mn1": 0.99, "Mn2": 0.99}, "Mn1 = 0.99 um is outside 1.0 to 1.4 um"),
    ({"Mn1": 1.41, "Mn2": 1.41}, "Mn1 = 1.41 um is outside"),
    ({"Mn0": 0.44}, "Mn0 = 0.44 um is outside 0.45 to 0.75 um"),
    ({"Mn0": 0.76}, "Mn0 = 0.76 um is outside"),
    ({"Mp1": 1.39, "Mp2": 1.39}, "Mp1 = 1.39 um is outside 1.4 to 1.9 um"),
    ({"Mp1": 1.91, "Mp2": 1.91}, "Mp1 = 1.91 um is outside"),
    ({"Mp0": 0.69}, "Mp0 = 0.69 um is outside 0.7 to 1.0 um"),
    ({"Mp0": 1.01}, "Mp0 = 1.01 um is outside"),
    ({"Mn1": 1.205, "Mn2": 1.205}, "Mn1 = 1.205 um is not a multiple of 0.01 um, so its two fingers"),
    ({"Mp1": 1.555, "Mp2": 1.555}, "Mp1 = 1.555 um is not a multiple of 0.01 um"),
    ({"Mn0": 0.555}, "Mn0 = 0.555 um is not a multiple of 0.01 um"),
    ({"Mp0": 0.8025}, "Mp0 = 0.8025 um is not a multiple of 0.01 um"),
    ({"Mn2": 1.1}, "needs Mn2 = Mn1"),
    ({"Mp2": 1.6}, "needs Mp2 = Mp1"),
])
def test_sizes_off_the_range_or_grid_are_refused(change, message):
    sizes = dict(CANDIDATE, **change)
    layout, cell = fresh_cell(schinv.NAME)
    with pytest.raises(ValueError, match=message) as caught:
        schinv.draw_schinv(cell, sizes)
    print(f"{change}: {caught.value}")


def test_library_core_is_in_range():
    print(f"library.CORE: {library.CORE}")
    core.check_sizes(library.CORE)
