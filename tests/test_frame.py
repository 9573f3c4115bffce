"""The double-height frame: rails, taps, NWell band, pSD and prBoundary."""
import klayout.db as db
import pytest

from thresh import tech as T
from thresh.pcells import frame
from layout_helpers import fresh_cell, nm, region


@pytest.fixture(scope="module")
def framed():
    ly, cell = fresh_cell()
    width = frame(cell, 5, gaps=[(1.0, 1.13)])
    yield cell, width
    del ly


def boxes(r):
    return sorted((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in r.each()))


def test_rails(framed):
    cell, width = framed
    assert width == pytest.approx(2.40)
    w = nm(width)
    m1 = boxes(region(cell, T.METAL1))
    print("rails", m1)
    assert m1 == [(0, -220, w, 220), (0, 3560, w, 4000), (0, 7340, w, 7780)]
    assert boxes(region(cell, T.METAL1_PIN)) == m1


def test_nwell_band_and_boundary(framed):
    cell, width = framed
    w = nm(width)
    assert boxes(region(cell, T.NWELL)) == [(-240, 1750, w + 240, 5810)]
    assert boxes(region(cell, T.PRBOUNDARY)) == [(0, 0, w, 7560)]


def test_taps(framed):
    cell, width = framed
    w = nm(width)
    act = region(cell, T.ACTIV)
    pieces = boxes(act)
    print("tap Activ", pieces)
    assert (0, -150, w, 150) in pieces and (0, 7410, w, 7710) in pieces
    # the VDD tap has a gap with Gat.d around the GatPoly crossing at 1.0..1.13
    vdd = [p for p in pieces if p[1] == 3630]
    assert vdd == [(0, 3630, 930, 3930), (1200, 3630, w, 3930)]
    # substrate taps under pSD, the NWell tap without it
    psd = region(cell, T.PSD)
    assert (db.Region(db.Box(0, -150, w, 150)) - psd).is_empty()
    assert (db.Region(db.Box(0, 3630, w, 3930)) & psd).is_empty()
    assert (db.Region(db.Box(0, 3630, w, 3930)) - region(cell, T.NWELL).sized(-nm(T.NW_E))).is_empty()
    # every tap piece has contacts under Metal1
    cont = region(cell, T.CONT)
    for p in act.each():
        assert not (cont & db.Region(p)).is_empty()
    assert (cont - region(cell, T.METAL1)).is_empty()


def test_frame_refuses_bad_sizes():
    ly, cell = fresh_cell()
    with pytest.raises(ValueError):
        frame(cell, 0)
    with pytest.raises(ValueError, match="side"):
        frame(cell, 2, gaps=[(0.02, 0.15)])
