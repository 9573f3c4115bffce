# Double-height frame tests
import klayout.db as db
import pytest

from thresh import tech
from thresh.pcells import frame
from layout_helpers import fresh_cell, nm, region


@pytest.fixture(scope="module")
def framed():
    layout, cell = fresh_cell()
    width = frame(cell, 5, gaps=[(1.0, 1.13)])
    yield cell, width
    del layout


def boxes(shapes):
    bounds = (polygon.bbox() for polygon in shapes.each())
    return sorted((box.left, box.bottom, box.right, box.top) for box in bounds)


def test_rails(framed):
    cell, width = framed
    assert width == pytest.approx(2.40)
    w = nm(width)
    metal1 = boxes(region(cell, tech.METAL1))
    print("rails", metal1)
    assert metal1 == [(0, -220, w, 220), (0, 3560, w, 4000), (0, 7340, w, 7780)]
    assert boxes(region(cell, tech.METAL1_PIN)) == metal1


def test_nwell_band_and_boundary(framed):
    cell, width = framed
    w = nm(width)
    assert boxes(region(cell, tech.NWELL)) == [(-240, 1750, w + 240, 5810)]
    assert boxes(region(cell, tech.PRBOUNDARY)) == [(0, 0, w, 7560)]


def test_taps(framed):
    cell, width = framed
    w = nm(width)
    activ = region(cell, tech.ACTIV)
    pieces = boxes(activ)
    print("tap Activ", pieces)
    assert (0, -150, w, 150) in pieces and (0, 7410, w, 7710) in pieces

    # Check the VDD tap's gap, Gat.d from the crossing
    vdd = [piece for piece in pieces if piece[1] == 3630]
    assert vdd == [(0, 3630, 930, 3930), (1200, 3630, w, 3930)]

    # Check pSD over the substrate taps only
    psd = region(cell, tech.PSD)
    assert (db.Region(db.Box(0, -150, w, 150)) - psd).is_empty()
    assert (db.Region(db.Box(0, 3630, w, 3930)) & psd).is_empty()
    assert (db.Region(db.Box(0, 3630, w, 3930)) - region(cell, tech.NWELL).sized(-nm(tech.NW_E))).is_empty()

    # Check contacts under Metal1 on every piece
    contacts = region(cell, tech.CONT)
    for piece in activ.each():
        assert not (contacts & db.Region(piece)).is_empty()
    assert (contacts - region(cell, tech.METAL1)).is_empty()


def test_frame_refuses_bad_sizes():
    layout, cell = fresh_cell()
    with pytest.raises(ValueError):
        frame(cell, 0)
    with pytest.raises(ValueError, match="side"):
        frame(cell, 2, gaps=[(0.02, 0.15)])
