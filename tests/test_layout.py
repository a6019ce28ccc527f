#----------------------------------------------------------------------
# test_layout.py: tswitch GDS dummies and guard rings
#----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest
import yaml

from embrik.build import build
from embrik.description import DescriptionError, load
from embrik.kits import load_kit
from embrik.layout import mos
from embrik.layout.canvas import Canvas, LayoutError

GOOD = Path(__file__).parent.parent / "cells" / "sky130" / "tswitch.yaml"
DEVICES = ["tg1_n", "tg1_p", "shunt_n", "shunt_p", "tg2_n", "tg2_p"]


@pytest.fixture(scope="module")
def description():
    return load(GOOD)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = build(GOOD, out_root=tmp_path_factory.mktemp("build"))
    layout = db.Layout()
    layout.read(str(folder / "tswitch.gds"))
    return layout


def shapes(layout, kit, device, name):
    cell = layout.cell(f"tswitch_{device}")
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def encloses(polygon, region):
    return any((region - db.Region(hole)).is_empty() for hole in holes(polygon))


def covers(outer, inner):
    return (inner - outer).is_empty()


#----------------------------------------------------------------------
# Dummy diffusion
#----------------------------------------------------------------------

def outer_diffusion(layout, kit, device, fingers):
    """Diffusion left and right of the outermost active gates, in um."""
    diff = shapes(layout, kit, device, "diff")
    assert diff.count() == 1
    gates = sorted((shapes(layout, kit, device, "poly") & diff).each(), key=lambda gate: gate.bbox().left)

    # middle gates of the row are active
    dummies, odd = divmod(len(gates) - fingers, 2)
    assert dummies >= 1 and odd == 0
    active = gates[dummies:dummies + fingers]

    left = active[0].bbox().left - diff.bbox().left
    right = diff.bbox().right - active[-1].bbox().right
    return left * layout.dbu, right * layout.dbu


def test_dummy_diffusion_worked_out(layout, description):
    kit = description.kit
    assert mos.dummy_count(kit, 0.15) == 4
    assert mos.regions(kit, 0.15) == pytest.approx((0.285, 0.28))

    expected = 4 * (0.28 + 0.15) + 0.285
    assert expected == pytest.approx(2.005)
    assert mos.dummy_diffusion(kit, 0.15, 4) == pytest.approx(expected)
    for side in outer_diffusion(layout, kit, "tg1_n", description.device("tg1_n").fingers):
        assert side == pytest.approx(expected, abs=0.001)


@pytest.mark.parametrize("length", [0.15, 0.5, 1.0])
def test_dummy_count_is_the_least(length):
    kit = load_kit("sky130")
    count = mos.dummy_count(kit, length)
    assert mos.dummy_diffusion(kit, length, count) >= 2.0
    assert mos.dummy_diffusion(kit, length, count - 1) < 2.0


@pytest.mark.parametrize("device", DEVICES)
def test_dummy_diffusion_in_gds(layout, description, device):
    kit = description.kit
    size = description.device(device)
    expected = mos.dummy_diffusion(kit, size.length, mos.dummy_count(kit, size.length))
    for side in outer_diffusion(layout, kit, device, size.fingers):
        assert side >= 2.0
        assert side == pytest.approx(expected, abs=0.001)


#----------------------------------------------------------------------
# Guard rings
#----------------------------------------------------------------------

@pytest.mark.parametrize("device", DEVICES)
def test_ring_closed_around_diff(layout, description, device):
    kit = description.kit
    diff = shapes(layout, kit, device, "diff")

    tap = shapes(layout, kit, device, "tap")
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 1
    assert encloses(ring, diff)

    met1 = shapes(layout, kit, device, "met1")
    assert any(encloses(polygon, diff) for polygon in met1.each())


@pytest.mark.parametrize("device", DEVICES)
def test_ring_kind(layout, description, device):
    kit = description.kit
    tap = shapes(layout, kit, device, "tap")
    psdm = shapes(layout, kit, device, "psdm")
    nsdm = shapes(layout, kit, device, "nsdm")
    nwell = shapes(layout, kit, device, "nwell")

    if description.device(device).kind == "nmos":
        assert covers(psdm, tap)
        assert (tap & nsdm).is_empty()
        assert (tap & nwell).is_empty()
    else:
        assert covers(nsdm, tap)
        assert covers(nwell, tap)
        assert (tap & psdm).is_empty()


#----------------------------------------------------------------------
# Generator minimum width
#----------------------------------------------------------------------

def test_finger_under_minimum_width():
    kit = load_kit("sky130")
    target = db.Layout()
    canvas = Canvas(target, target.create_cell("narrow"), kit)
    with pytest.raises(LayoutError, match="finger width"):
        mos.draw(canvas, "nmos", mos.minimum_width(kit) - kit.grid, 0.15, 2)


def test_narrow_description_builds_nothing(tmp_path):
    # the kit minimum of 0.42 um is under the generator's minimum
    data = yaml.safe_load(GOOD.read_text())
    data["devices"]["shunt_n"]["width"] = 0.42
    path = tmp_path / "narrow.yaml"
    path.write_text(yaml.safe_dump(data))

    out_root = tmp_path / "build"
    with pytest.raises(DescriptionError, match=r"devices.shunt_n.width: 0.42 um is under .* \(two met2 straps"):
        build(path, out_root=out_root)
    assert not out_root.exists() or not any(out_root.iterdir())
