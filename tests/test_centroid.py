#----------------------------------------------------------------------
# test_centroid.py: common-centroid row placer
#----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from embrik.description import DeviceSize
from embrik.kits import load_kit
from embrik.layout import centroid
from embrik.layout.centroid import PlacementError
from embrik.layout.mos import DUMMY_DIFFUSION

ROOT    = Path(__file__).parent.parent
LETTERS = "ABCDEFGH"
GAPS    = {"nmos": 0.63, "pmos": 1.27}


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def size(kind="nmos", fingers=8, width=5.0, length=0.15, name="tg1_n"):
    device = "nfet_01v8" if kind == "nmos" else "pfet_01v8"
    return DeviceSize(name=name, device=device, model=f"sky130_fd_pr__{device}", kind=kind,
                      width=width, length=length, fingers=fingers)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def row_of(kit, count, kind="nmos", name="tg1n"):
    layout = new_layout()
    sizes = {group: size(kind) for group in LETTERS[:count]}
    return layout, centroid.draw_row(layout, kit, name, sizes, GAPS[kind])


def box_of(bbox, dbu):
    return (bbox.left * dbu, bbox.bottom * dbu, bbox.right * dbu, bbox.top * dbu)


#----------------------------------------------------------------------
# Order
#----------------------------------------------------------------------

@pytest.mark.parametrize("groups, expected", [
    ("A",        "AA"),
    ("AB",       "ABBA"),
    ("ABCD",     "ABCDDCBA"),
    ("ABCDEFGH", "ABCDEFGHHGFEDCBA"),
])
def test_order(groups, expected):
    sequence = centroid.order(list(groups))
    assert "".join(group for group, _ in sequence) == expected
    half = len(groups)
    assert [index for _, index in sequence] == [0] * half + [1] * half


@pytest.mark.parametrize("groups, cause", [
    ([],                 "no groups"),
    (["A", "B", "A"],    "group A appears more than once"),
    (list("ABCDEFGHI"),  "9 groups cannot be placed, the limit is 8"),
])
def test_order_refused(groups, cause):
    with pytest.raises(PlacementError, match=cause):
        centroid.order(groups)


#----------------------------------------------------------------------
# Halves
#----------------------------------------------------------------------

def test_halve_keeps_width_and_length():
    half = centroid.halve(size(fingers=8))
    assert (half.width, half.length, half.fingers, half.name) == (5.0, 0.15, 4, "tg1_n")


@pytest.mark.parametrize("fingers, cause", [(7, "7 fingers is an odd count"), (1, "1 finger cannot be split")])
def test_halve_refused(kit, fingers, cause):
    with pytest.raises(PlacementError, match=f"tg2_p: {cause}"):
        centroid.halve(size("pmos", fingers=fingers, name="tg2_p"))

    # the row fails before any cell is drawn
    layout = new_layout()
    sizes = {"A": size(), "B": size(fingers=fingers, name="tg2_p")}
    with pytest.raises(PlacementError, match="tg2_p"):
        centroid.draw_row(layout, kit, "tg1n", sizes, 0.63)
    assert layout.cells() == 0


#----------------------------------------------------------------------
# Placement
#----------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("count", [2, 4, 8])
def test_centroids_on_row_centre(kit, kind, count):
    _, row = row_of(kit, count, kind)
    centres, middle = centroid.centroids(row)
    assert list(centres) == list(LETTERS[:count])
    for group, x in centres.items():
        assert x == pytest.approx(middle, abs=kit.grid), group


def test_row_geometry(kit):
    layout, row = row_of(kit, 4)
    assert [half.cell.name for half in row.placed] == [f"tg1n_{group}{index}" for group, index
                                                      in centroid.order("ABCD")]

    outlines = [half.outline for half in row.placed]
    assert {round(outline.y0, 3) for outline in outlines} == {0.0}
    assert {round(outline.width, 3) for outline in outlines} == {round(row.slot, 3)}
    assert outlines[0].x0 == pytest.approx(0.0, abs=1e-9)
    for left, right in zip(outlines, outlines[1:]):
        assert right.x0 - left.x1 == pytest.approx(0.63, abs=1e-9)
    assert all(kit.on_grid(half.x) and kit.on_grid(half.y) for half in row.placed)

    # the tap ring of each inserted instance lands on the ring box
    parent = layout.create_cell("amux4_tg1n")
    for instance in row.instances:
        parent.insert(instance)
    tap = layout.layer(*kit.layer("tap"))
    for half, instance in zip(row.placed, parent.each_inst()):
        assert box_of(instance.bbox_per_layer(tap), layout.dbu) == pytest.approx(
            (half.ring.x0, half.ring.y0, half.ring.x1, half.ring.y1), abs=1e-9)
        strap = half.switch.mos.gate_strap.moved(half.x, half.y)
        assert (half.gate_strap.x0, half.gate_strap.y1) == pytest.approx((strap.x0, strap.y1), abs=1e-9)


@pytest.mark.parametrize("fingers", [(8, 4), (4, 8)])
def test_unequal_fingers_share_the_centroid(kit, fingers):
    layout = new_layout()
    sizes = {"A": size(fingers=fingers[0]), "B": size(fingers=fingers[1])}
    row = centroid.draw_row(layout, kit, "tg1n", sizes, 0.63)

    assert row.slot == pytest.approx(max(half.switch.outline.width for half in row.placed))
    for half in row.placed:
        assert len(half.switch.mos.gates) == sizes[half.group].fingers // 2
    centres, middle = centroid.centroids(row)
    assert centres["A"] == pytest.approx(middle, abs=kit.grid)
    assert centres["B"] == pytest.approx(middle, abs=kit.grid)


@pytest.mark.parametrize("kinds", [("nmos", "pmos"), ("pmos", "nmos")])
def test_mixed_kinds_refused(kit, kinds):
    sizes = {"A": size(kinds[0]), "B": size(kinds[1])}
    with pytest.raises(PlacementError, match="one device kind"):
        centroid.draw_row(new_layout(), kit, "tg1", sizes, 1.27)


@pytest.mark.parametrize("kind, gap", [("nmos", -0.63), ("nmos", 0.30), ("pmos", 0.0), ("pmos", 1.0),
                                       ("nmos", 0.6301)])
def test_gap_refused(kit, kind, gap):
    with pytest.raises(PlacementError, match=f"gap {gap} um"):
        centroid.draw_row(new_layout(), kit, "tg1", {"A": size(kind)}, gap)


def test_abutted_nmos_rings(kit):
    row = centroid.draw_row(new_layout(), kit, "tg1n", {"A": size(), "B": size()}, 0.0)
    assert row.placed[1].outline.x0 == pytest.approx(row.placed[0].outline.x1, abs=1e-9)


def test_cell_name_taken(kit):
    layout = new_layout()
    layout.create_cell("tg1n_B1")
    with pytest.raises(PlacementError, match="tg1n_B1 is already in the layout"):
        centroid.draw_row(layout, kit, "tg1n", {"A": size(), "B": size()}, 0.63)


#----------------------------------------------------------------------
# Dummies
#----------------------------------------------------------------------

def write_row(tmp_path, kit, kind):
    layout, row = row_of(kit, 4, kind, name=f"tg1{kind[0]}")
    parent = layout.create_cell("amux4")
    for instance in row.instances:
        parent.insert(instance)
    path = tmp_path / f"{kind}.gds"
    layout.write(str(path))

    # the row's cells live only as long as their layout
    return path, layout, row


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_dummy_diffusion_in_gds(tmp_path, kit, kind):
    path, _, row = write_row(tmp_path, kit, kind)
    layout = db.Layout()
    layout.read(str(path))
    diff_layer = layout.layer(*kit.layer("diff"))
    poly_layer = layout.layer(*kit.layer("poly"))

    for half in row.placed:
        cell = layout.cell(half.cell.name)
        diff = db.Region(cell.begin_shapes_rec(diff_layer)).merged()
        poly = db.Region(cell.begin_shapes_rec(poly_layer)).merged()
        assert diff.count() == 1
        island = diff.bbox()
        gates = sorted((gate.bbox() for gate in (poly & diff).each()), key=lambda box: box.left)

        # outermost active gates from the drawn geometry
        first, last = half.switch.mos.gates[0], half.switch.mos.gates[-1]
        lefts = [round(gate.left * layout.dbu, 3) for gate in gates]
        assert round(first.x0, 3) in lefts and round(last.x0, 3) in lefts
        assert any(gate.right * layout.dbu <= first.x0 + 1e-9 for gate in gates)
        assert any(gate.left * layout.dbu >= last.x1 - 1e-9 for gate in gates)
        assert first.x0 - island.left * layout.dbu >= DUMMY_DIFFUSION
        assert island.right * layout.dbu - last.x1 >= DUMMY_DIFFUSION


def test_dummy_check_on_the_row(tmp_path, kit):
    path, _, row = write_row(tmp_path, kit, "nmos")
    halves = [f"{half.group}{half.half}" for half in row.placed]
    description = {
        "cell": "row", "kit": "sky130", "supply": 1.8,
        "devices": {half: {"device": "nfet_01v8", "width": 5.0, "length": 0.15, "fingers": 4} for half in halves},
        "matched": [halves],
    }
    yaml_path = tmp_path / "row.yaml"
    yaml_path.write_text(yaml.safe_dump(description))

    command = [sys.executable, "-m", "embrik.checks.dummies", str(path), str(yaml_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.rstrip().endswith("dummy check: PASS (8 devices)")
