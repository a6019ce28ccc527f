#----------------------------------------------------------------------
# test_router.py: grid router nets, blockages and failures
#----------------------------------------------------------------------

import klayout.db as db
import pytest

from embrik.kits import load_kit
from embrik.layout.canvas import Box, Canvas
from embrik.layout.router import Pin, Router, RoutingError


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def pad(net, x, y, name=""):
    return Pin(net=net, box=Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2), name=name)


def drawn(kit, router):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    router.draw(Canvas(layout, cell, kit))
    return layout, cell


def metal(layout, cell, kit, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


# two-pin net
def test_two_pin_net(kit):
    router = Router(kit, Box(0, 0, 10, 10))
    router.add_net("a", [pad("a", 0.8, 0.8), pad("a", 8.0, 7.2)])
    router.route()
    layout, cell = drawn(kit, router)

    # one connected piece from via2 to via2 over met3, via3 and met4
    met3 = metal(layout, cell, kit, "met3")
    met4 = metal(layout, cell, kit, "met4")
    via3 = metal(layout, cell, kit, "via3")
    assert met3.count() == 2 and met4.count() == 1
    assert via3.count() == 2
    assert (via3 - met3).is_empty() and (via3 - met4).is_empty()


# a net around a blocked track
def test_net_around_a_blockage(kit):
    router = Router(kit, Box(0, 0, 10, 10))
    wall = Box(3.0, -1.0, 3.4, 6.5)
    router.block("met3", wall)
    router.block("met4", wall)
    router.add_net("a", [pad("a", 0.8, 0.8), pad("a", 8.0, 0.8)])
    router.route()
    layout, cell = drawn(kit, router)
    for name in ("met3", "met4"):
        shapes = metal(layout, cell, kit, name)
        assert shapes.separation_check(db.Region(wall.dbox()), 300).count() == 0
        assert (shapes & db.Region(wall.dbox())).is_empty()

    # the detour passes above the wall
    top = max(polygon.bbox().top for polygon in metal(layout, cell, kit, "met4").each())
    assert top * 0.001 > 6.5


# unroutable net
def test_unroutable_net_names_the_net(kit):
    router = Router(kit, Box(0, 0, 10, 10))
    router.block("met3", Box(3.0, -1.0, 3.4, 11.0))
    router.block("met4", Box(3.0, -1.0, 3.4, 11.0))
    router.add_net("trapped", [pad("trapped", 0.8, 0.8), pad("trapped", 8.0, 0.8)])
    with pytest.raises(RoutingError, match="net trapped cannot be routed"):
        router.route()


# pins and nets that cannot be used
def test_pin_without_a_track(kit):
    router = Router(kit, Box(0, 0, 10, 10))
    router.add_net("narrow", [Pin("narrow", Box(1.0, 1.0, 1.2, 1.4), "p0"), pad("narrow", 8.0, 0.8)])
    with pytest.raises(RoutingError, match="net narrow: pin p0 has no free track"):
        router.route()


def test_single_pin_net(kit):
    router = Router(kit, Box(0, 0, 10, 10))
    with pytest.raises(RoutingError, match="net lonely has 1 pin"):
        router.add_net("lonely", [pad("lonely", 0.8, 0.8)])


# nets kept apart
def test_crossing_nets_stay_apart(kit):
    router = Router(kit, Box(0, 0, 12, 12))
    router.add_net("a", [pad("a", 0.8, 5.6), pad("a", 10.4, 5.6)])
    router.add_net("b", [pad("b", 5.6, 0.8), pad("b", 5.6, 10.4)])
    router.add_net("c", [pad("c", 2.4, 2.4), pad("c", 9.6, 9.6), pad("c", 2.4, 9.6)])
    router.route()
    layout = db.Layout()
    layout.dbu = 0.001
    regions = {}
    for name, net in router.nets.items():
        cell = layout.create_cell(name)
        single = Router(kit, Box(0, 0, 12, 12))
        single.nets = {name: net}
        single.draw(Canvas(layout, cell, kit))
        regions[name] = {layer: db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(layer)))).merged()
                         for layer in ("met3", "met4")}
    names = sorted(regions)
    for first in names:
        for second in names:
            if first < second:
                for layer in ("met3", "met4"):
                    gap = regions[first][layer].separation_check(regions[second][layer], 300)
                    assert gap.count() == 0, (first, second, layer)
                    assert (regions[first][layer] & regions[second][layer]).is_empty()
