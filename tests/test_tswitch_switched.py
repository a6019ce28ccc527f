#----------------------------------------------------------------------
# test_tswitch_switched.py: switched-well T-switch and channel
#----------------------------------------------------------------------

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from embrik.build import build
from embrik.cells import channel_switched, tswitch_switched
from embrik.description import DescriptionError, load
from embrik.layout import wells
from embrik.layout.canvas import Box, nm

ROOT      = Path(__file__).parent.parent
CHOSEN    = ROOT / "cells" / "sky130" / "tswitch_switched.yaml"
CHANNEL   = ROOT / "cells" / "sky130" / "channel_switched.yaml"
NARROWEST = ROOT / "tests" / "cases" / "sizes" / "tswitch_switched_narrowest.yaml"


def variant(tmp_path, source, change):
    data = yaml.safe_load(source.read_text())
    change(data)
    path = tmp_path / source.name
    path.write_text(yaml.safe_dump(data))
    return path


@pytest.fixture(scope="module")
def chosen():
    return load(CHOSEN)


@pytest.fixture(scope="module")
def netlist(chosen):
    return tswitch_switched.netlist(chosen)


def named(netlist, prefix):
    return [instance for instance in netlist["instances"] if instance["name"].startswith(prefix + "_")]


def active(instances):
    return [instance for instance in instances if "_f" in instance["name"]]


#----------------------------------------------------------------------
# Netlist
#----------------------------------------------------------------------

@pytest.mark.parametrize("device, net_a, net_b, gate, body", [
    ("tg1_n", "IN", "M",   "T1",  "BN1"),
    ("tg1_p", "IN", "M",   "T1B", "BP1"),
    ("tg2_n", "M",  "OUT", "T2",  "BN2"),
    ("tg2_p", "M",  "OUT", "T2B", "BP2"),
])
def test_series_gates_in_their_wells(netlist, chosen, device, net_a, net_b, gate, body):
    fingers = active(named(netlist, device))
    assert len(fingers) == chosen.device(device).fingers
    for instance in named(netlist, device):
        drain, gate_net, source, bulk = instance["nodes"]
        assert bulk == body
        assert {drain, source} <= {net_a, net_b}
        assert gate_net == (gate if instance in fingers else body)


@pytest.mark.parametrize("switch, drain, gate, source, body", [
    ("node_bn1n", "BN1", "BC",  "IN",  "BN1"),
    ("node_bp1n", "BP1", "BC",  "IN",  "BN1"),
    ("node_bn1p", "BN1", "BCB", "IN",  "BP1"),
    ("node_bp1p", "BP1", "BCB", "IN",  "BP1"),
    ("node_bn2n", "BN2", "BC",  "M",   "BN2"),
    ("node_bp2p", "BP2", "BCB", "M",   "BP2"),
    ("rail_bn1",  "BN1", "BR",  "VSS", "VSS"),
    ("rail_bp2",  "BP2", "BRB", "VDD", "VDD"),
])
def test_body_switches(netlist, switch, drain, gate, source, body):
    fingers = active(named(netlist, switch))
    assert [instance["nodes"] for instance in fingers] == [[drain, gate, source, body]]


@pytest.mark.parametrize("device, gate", [("dummy_n", "T2B"), ("dummy_p", "T2")])
def test_dummies_on_out(netlist, device, gate):
    for instance in named(netlist, device):
        drain, gate_net, source, bulk = instance["nodes"]
        assert drain == source == bulk == "OUT"
        assert gate_net == (gate if "_f" in instance["name"] else "OUT")


def test_no_tg2_dummy_on_out(netlist):
    """TG2's even finger counts leave both of its ends on M."""
    for device in ("tg2_n", "tg2_p"):
        for instance in named(netlist, device):
            if "_d" in instance["name"]:
                assert "OUT" not in instance["nodes"]


def test_every_well_once(chosen):
    found = Counter(well for well, *_ in tswitch_switched.wells(chosen))
    assert set(found.values()) == {1}
    assert {"BN1", "BP1", "BN2", "BP2", "DUMMY_N", "DUMMY_P"} <= set(found)


def test_without_dummies(tmp_path):
    def drop(data):
        del data["devices"]["dummy_n"]
        del data["devices"]["dummy_p"]
    netlist = tswitch_switched.netlist(load(variant(tmp_path, CHOSEN, drop)))
    assert not named(netlist, "dummy_n") and not named(netlist, "dummy_p")


def test_channel_wraps_the_tswitch():
    netlist = channel_switched.netlist(load(CHANNEL))
    child = netlist["children"][0]
    assert child["ports"] == tswitch_switched.PORTS
    assert netlist["ports"] == tswitch_switched.PORTS
    switch = [instance for instance in netlist["instances"] if instance["name"] == "ts"]
    assert switch[0]["nodes"][0] == "X"


#----------------------------------------------------------------------
# Descriptions refused
#----------------------------------------------------------------------

def test_short_body_switch_is_refused(tmp_path):
    def shorten(data):
        data["devices"]["body_node_n"]["length"] = 0.495
    with pytest.raises(DescriptionError) as error:
        load(variant(tmp_path, CHOSEN, shorten))
    assert error.value.key == "devices.body_node_n.length"
    assert "0.5 um" in error.value.reason


def test_wrong_kind_is_refused(tmp_path):
    def swap(data):
        data["devices"]["tg2_n"]["device"] = "pfet_01v8"
    with pytest.raises(DescriptionError) as error:
        load(variant(tmp_path, CHOSEN, swap))
    assert error.value.key == "devices.tg2_n.device"


#----------------------------------------------------------------------
# Layout
#----------------------------------------------------------------------

def read(folder, name):
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    return layout, layout.cell(name)


def region(layout, top, kit, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


@pytest.fixture(scope="module", params=[NARROWEST, CHOSEN], ids=["narrowest", "chosen"])
def drawn(request, tmp_path_factory):
    description = load(request.param)
    folder = build(request.param, out_root=tmp_path_factory.mktemp("build"))
    layout, top = read(folder, description.name)
    return description, layout, top


def test_every_port_is_a_pin(drawn):
    description, layout, top = drawn
    kit = description.kit
    texts = set()
    for metal in ("met1", "met2", "met3"):
        shapes = top.shapes(layout.layer(*kit.layer(f"{metal}_label")))
        texts |= {shape.text_string for shape in shapes.each() if shape.is_text()}
    assert set(tswitch_switched.PORTS) <= texts
    assert set(tswitch_switched.BODY_LABELS) <= texts


def test_well_spacing(drawn):
    description, layout, top = drawn
    kit = description.kit
    deep = region(layout, top, kit, "dnwell")
    nwell = region(layout, top, kit, "nwell")
    assert deep.count() == 3
    assert deep.space_check(nm(kit.rule("dnwell.3"))).is_empty()

    # n-wells that no deep n-well lies under are on other nets
    others = nwell.not_interacting(deep)
    assert not others.is_empty()
    assert deep.separation_check(others, nm(kit.rule("nwell.7"))).is_empty()


def test_deep_nwell_under_its_annulus(drawn):
    description, layout, top = drawn
    kit = description.kit
    deep = region(layout, top, kit, "dnwell")
    nwell = region(layout, top, kit, "nwell")
    for polygon in deep.each():
        annulus = nwell.interacting(db.Region(polygon))
        assert annulus.count() == 1
        ring = list(annulus.each())[0]
        assert ring.holes() == 1

        # 0.40 um of n-well outside the deep n-well, 1.03 um over it inside
        outer, inner = ring.bbox(), db.Polygon(list(ring.each_point_hole(0))).bbox()
        box = polygon.bbox()
        assert box.left - outer.left == nm(kit.rule("nwell.5a"))
        assert inner.left - box.left == nm(kit.rule("nwell.6"))


def test_channel_labels_x(tmp_path):
    description = load(CHANNEL)
    layout, top = read(build(CHANNEL, out_root=tmp_path), description.name)
    shapes = top.shapes(layout.layer(*description.kit.layer("met2_label")))
    assert "X" in {shape.text_string for shape in shapes.each() if shape.is_text()}


#----------------------------------------------------------------------
# Spacing of blocks
#----------------------------------------------------------------------

def block(outline, deep=None, nwells=()):
    return wells.Block(name="case", cell=None, kind="case", body="VSS", outline=outline, dnwell=deep,
                       nwells=list(nwells))


@pytest.mark.parametrize("first_deep", [True, False])
def test_gap_holds_each_rule_in_both_orders(chosen, first_deep):
    kit = chosen.kit
    deep = block(Box(0, 0, 10, 10), deep=Box(1, 1, 9, 9))
    well = block(Box(0, 0, 10, 10), nwells=[Box(0.5, 0.5, 9.5, 9.5)])
    first, second = (deep, well) if first_deep else (well, deep)
    assert wells.gap(first, second, kit, 0.9) == pytest.approx(kit.rule("nwell.7") - 1.5, abs=0.006)
    assert wells.gap(deep, deep, kit, 0.9) == pytest.approx(kit.rule("dnwell.3") - 2.0, abs=0.006)
    assert wells.gap(well, well, kit, 0.9) == pytest.approx(0.9)


def test_gap_keeps_the_least(chosen):
    plain = block(Box(0, 0, 10, 10))
    assert wells.gap(plain, plain, chosen.kit, 0.9) == pytest.approx(0.9)
