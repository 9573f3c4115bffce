# Cell router tests

import klayout.db as db
import pytest

from thresh import tech
from thresh.cells.router import CONTACT, METAL1, POLY, Router, RoutingError


def nm(value):
    return tech.nm(round(value / tech.GRID) * tech.GRID)


def region(rects):
    result = db.Region()
    for rect in rects:
        result.insert(db.Box(*(nm(v) for v in rect)))
    return result.merged()


def two_nets(width=3.0):
    """Two nets, each with a contact pad at either end of a plain area."""
    router = Router(width, 2.0)
    router.terminal("a", METAL1, (0.30, 0.30, 0.60, 0.60))
    router.terminal("a", METAL1, (width - 0.60, 1.40, width - 0.30, 1.70))
    router.terminal("b", METAL1, (0.30, 1.40, 0.60, 1.70))
    router.terminal("b", METAL1, (width - 0.60, 0.30, width - 0.30, 0.60))
    return router


def test_crossing_nets_are_routed_apart():
    print("routing two nets whose pads sit at opposite corners, so that they must cross")
    router = two_nets()
    failures = router.route(["a", "b"])
    print(failures)
    assert failures == []

    # Check the spacing between the nets on each layer
    for layer, space in ((METAL1, tech.M1_B), (POLY, tech.GAT_B)):
        first, second = (router._wiring(net, layer) for net in ("a", "b"))
        assert first.separation_check(second, nm(space)).is_empty()

    # Check that one of them crossed in GatPoly
    assert any(not router._wiring(net, POLY).is_empty() for net in ("a", "b"))


def test_metal_route_joins_its_pads():
    print("routing one net across an empty area")
    router = Router(3.0, 2.0)
    pads = [(0.30, 0.30, 0.60, 0.60), (2.40, 1.40, 2.70, 1.70)]
    for pad in pads:
        router.terminal("a", METAL1, pad)
    assert router.route(["a"]) == []
    wiring = (router._wiring("a", METAL1) + region(pads)).merged()
    assert wiring.count() == 1


def test_pad_walled_in_by_another_net_fails():
    print("routing a net whose pad is surrounded by another net's metal and by diffusion")
    router = Router(3.0, 2.0)
    router.terminal("a", METAL1, (1.35, 0.85, 1.65, 1.15))
    router.terminal("a", METAL1, (0.30, 0.30, 0.60, 0.60))
    router.obstacle(METAL1, (0.90, 0.40, 2.10, 1.60), "wall")
    router.diffusion((0.90, 0.40, 2.10, 1.60))
    with pytest.raises(RoutingError):
        failures = router.route(["a"])
        if failures:
            raise RoutingError("; ".join(failures))


def test_net_with_one_terminal_fails():
    print("routing a net with a single terminal")
    router = Router(3.0, 2.0)
    router.terminal("a", METAL1, (0.30, 0.30, 0.60, 0.60))
    failures = router.route(["a"])
    print(failures)
    assert failures and "terminal" in failures[0]


def test_nets_that_must_cross_in_metal_report_where():
    print("routing two crossing nets over diffusion, where no GatPoly or contact may go")
    router = two_nets()
    router.diffusion((0.0, 0.0, 3.0, 2.0))
    failures = router.route(["a", "b"])
    print(failures)
    assert failures and all("shares" in failure for failure in failures)


def test_terminal_beyond_a_line_is_reached_through_it():
    print("routing a net whose nearest pad lies past a wall that only one of its GatPoly lines crosses")
    router = Router(4.0, 2.0)
    router.terminal("a", METAL1, (0.30, 0.20, 0.60, 0.50))
    router.terminal("a", METAL1, (0.30, 1.50, 0.60, 1.80))
    router.terminal("a", POLY, (3.40, 0.20, 3.53, 1.80))
    router.obstacle(METAL1, (0.0, 0.90, 4.0, 1.10), "wall")
    router.diffusion((0.0, 0.90, 4.0, 1.10))
    failures = router.route(["a"])
    print(failures)
    assert failures == []

    # Check that the upper pad joins the line above the wall and the lower pad below it
    contacts = [xy for layer, xy in router.routed["a"] if layer == CONTACT]
    print(f"contacts at {contacts}")
    assert any(y > 1.10 for _, y in contacts) and any(y < 0.90 for _, y in contacts)
