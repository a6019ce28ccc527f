#----------------------------------------------------------------------
# test_sizes.py: size cases, refusals, grid and routes
#----------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from embrik import build as build_module
from embrik.build import build
from embrik.cells import BUILDERS
from embrik.description import DescriptionError, load
from embrik.kits import load_kit
from embrik.layout import diode, front_end, mos, resistor, ring
from embrik.layout.canvas import Box, Canvas, LayoutError
from embrik.layout.router import Pin, Router

ROOT    = Path(__file__).resolve().parent.parent
SIZES   = ROOT / "tests" / "cases" / "sizes"
REFUSED = SIZES / "refused"
TSWITCH = ROOT / "cells" / "sky130" / "tswitch.yaml"
CHANNEL = ROOT / "cells" / "sky130" / "channel.yaml"
AMUX4   = ROOT / "cells" / "sky130" / "amux4.yaml"

sys.path.insert(0, str(ROOT / "benches"))
import sizes as size_bench  # noqa: E402

# refused case, key, reason
REFUSALS = [
    ("amux4_odd_fingers",        "devices.tg1_n.fingers",   "7 is odd"),
    ("channel_missing_clamp",    "devices.clamp_p",         "missing"),
    ("channel_resistor_fingers", "devices.series_r.fingers", "over the 1"),
    ("channel_resistor_width",   "devices.series_r.width",  "not one of the res_xhigh_po widths"),
    ("channel_short_diode",      "devices.clamp_n.length",  "under the sky130 minimum of 0.29 um"),
    ("channel_short_resistor",   "devices.series_r.length", "under the sky130 minimum of 0.51 um"),
    ("tswitch_bad_name",         "name",                    "cannot name a cell"),
    ("tswitch_extra_device",     "devices.tg3_n",           "unknown device"),
    ("tswitch_over_longest",     "devices.shunt_n.length",  "over the sky130 maximum of 100 um"),
    ("tswitch_over_widest",      "devices.tg1_p.width",     "over the sky130 maximum of 100 um"),
    ("tswitch_under_generator",  "devices.tg2_n.width",     "under the sky130 minimum of 0.84 um"),
    ("tswitch_wrong_kind",       "devices.tg1_n.device",    "is of kind pmos, cell tswitch needs kind nmos"),
]


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def changed(tmp_path, source, name, edit):
    """A copy of a description with edit applied to its data."""
    data = yaml.safe_load(source.read_text())
    edit(data)
    path = tmp_path / f"{name}.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def on_grid(layout, cell, grid=5):
    """Every vertex of every shape below cell lies on the grid, in dbu."""
    for index in layout.layer_indexes():
        for polygon in db.Region(cell.begin_shapes_rec(index)).each():
            for point in polygon.each_point_hull():
                if point.x % grid or point.y % grid:
                    return False
    return True


def label_nets(path):
    """Net names of a built GDS, where a name joins every label on one net."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    kit = load_kit("sky130")
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*kit.layer(name)), name)
              for name in ("li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")}
    for name in ("li", "met1", "met2", "met3", "met4"):
        extractor.connect(layers[name])
    for lower, upper in (("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"),
                         ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4")):
        extractor.connect(layers[lower], layers[upper])
    for metal in ("met1", "met2"):
        text = extractor.make_text_layer(layout.layer(*kit.layer(f"{metal}_label")), f"{metal}_text")
        extractor.connect(layers[metal], text)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    return sorted(net.name for net in circuit.each_net() if net.name)


#----------------------------------------------------------------------
# Refused sizes
#----------------------------------------------------------------------

@pytest.mark.parametrize("name, key, reason", REFUSALS, ids=[refusal[0] for refusal in REFUSALS])
def test_refusal_names_file_and_key(name, key, reason, tmp_path):
    path = REFUSED / f"{name}.yaml"
    with pytest.raises(DescriptionError) as caught:
        build(path, out_root=tmp_path / "build")
    assert caught.value.key == key
    assert str(caught.value).startswith(f"{path}: {key}: ")
    assert reason in caught.value.reason
    assert not (tmp_path / "build").exists()


def test_refusal_is_one_line(tmp_path):
    path = REFUSED / "amux4_odd_fingers.yaml"
    result = subprocess.run([sys.executable, "-m", "embrik", "build", str(path)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.splitlines() == [f"error: {path}: devices.tg1_n.fingers: 7 is odd, "
                                          "the common-centroid row splits it into two equal halves"]
    assert "Traceback" not in result.stdout + result.stderr
    assert not (tmp_path / "build").exists()


# a generator fault is still one line that names the file
def test_generator_fault_is_one_line(monkeypatch, capsys, tmp_path):
    def broken(description):
        raise RuntimeError("planted")
    monkeypatch.setattr(BUILDERS["tswitch"], "layout", broken)
    monkeypatch.chdir(tmp_path)
    assert build_module.main([str(TSWITCH)]) == 1
    error = capsys.readouterr().err
    assert error == f"error: {TSWITCH}: (build): embrik fault, RuntimeError: planted\n"
    assert not (tmp_path / "build").exists()


def test_generator_refusal_names_the_device(monkeypatch, tmp_path):
    def refuse(canvas, kind, width, length, fingers):
        raise LayoutError("planted refusal")
    monkeypatch.setattr(mos, "draw", refuse)
    with pytest.raises(DescriptionError) as caught:
        build(TSWITCH, out_root=tmp_path / "build")
    assert caught.value.key == "devices.tg1_n"
    assert "planted refusal" in caught.value.reason


#----------------------------------------------------------------------
# Each limit, just inside and just past
#----------------------------------------------------------------------

def set_device(device, key, value):
    def edit(data):
        data["devices"][device][key] = value
    return edit


# description, device, key, inside, past
EDGES = [
    (TSWITCH, "tg1_n",    "width",   0.84,  0.835),
    (TSWITCH, "tg1_n",    "width",   100.0, 100.005),
    (TSWITCH, "tg1_p",    "length",  0.15,  0.145),
    (TSWITCH, "tg1_p",    "length",  100.0, 100.005),
    (CHANNEL, "clamp_n",  "width",   0.29,  0.285),
    (CHANNEL, "clamp_p",  "length",  0.29,  0.285),
    (CHANNEL, "series_r", "length",  0.51,  0.505),
    (CHANNEL, "series_r", "fingers", 1,     2),
    (AMUX4,   "tg2_p",    "fingers", 2,     3),
]


@pytest.mark.parametrize("source, device, key, inside, past", EDGES,
                         ids=[f"{edge[0].stem}-{edge[1]}-{edge[2]}-{edge[3]}" for edge in EDGES])
def test_limit_edges(source, device, key, inside, past, tmp_path):
    good = changed(tmp_path, source, "inside", set_device(device, key, inside))
    assert getattr(load(good).device(device), key) == inside

    bad = changed(tmp_path, source, "past", set_device(device, key, past))
    with pytest.raises(DescriptionError) as caught:
        load(bad)
    assert caught.value.key == f"devices.{device}.{key}"


#----------------------------------------------------------------------
# Names
#----------------------------------------------------------------------

def test_two_sizes_side_by_side(tmp_path):
    out_root = tmp_path / "build"
    first = build(TSWITCH, out_root=out_root)
    second = build(SIZES / "tswitch_narrowest.yaml", out_root=out_root)
    assert first != second
    assert (first / "tswitch.gds").is_file() and (second / "tswitch_narrowest.gds").is_file()
    assert ".subckt tswitch_narrowest " in (second / "tswitch_narrowest.spice").read_text()

    # no cell name is shared between the two layouts
    names = []
    for path in (first / "tswitch.gds", second / "tswitch_narrowest.gds"):
        layout = db.Layout()
        layout.read(str(path))
        names.append({cell.name for cell in layout.each_cell()})
    assert not names[0] & names[1]


def test_name_key(tmp_path):
    def rename(data):
        data["name"] = "tswitch_b"
    folder = build(changed(tmp_path, TSWITCH, "other_stem", rename), out_root=tmp_path / "build")
    assert folder.name == "tswitch_b"
    assert (folder / "tswitch_b.spice").read_text().count(".subckt tswitch_b ") == 1


def test_stem_that_cannot_name_a_cell(tmp_path):
    path = tmp_path / "tswitch.v2.yaml"
    path.write_text(TSWITCH.read_text())
    with pytest.raises(DescriptionError, match=r": \(file\): file stem 'tswitch.v2' cannot name a cell"):
        load(path)


#----------------------------------------------------------------------
# Grid
#----------------------------------------------------------------------

def new_canvas(kit, name="cell"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, Canvas(layout, layout.create_cell(name), kit)


def test_off_grid_box_is_refused(kit):
    _, canvas = new_canvas(kit)
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        canvas.box("met1", Box(0, 0, 1.0025, 1.0))


# widths that are odd multiples of the grid put centres on half the grid
@pytest.mark.parametrize("width, length, fingers", [(0.845, 0.15, 1), (2.005, 0.155, 3), (3.335, 0.175, 2),
                                                    (0.845, 1.005, 5)])
def test_mos_on_grid(kit, width, length, fingers):
    layout, canvas = new_canvas(kit)
    mos.draw(canvas, "nmos", width, length, fingers)
    assert on_grid(layout, canvas.cell)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_on_grid(kit, kind):
    layout, canvas = new_canvas(kit)
    ring.draw(canvas, Box(0.005, 0.015, 3.335, 2.005), kind)
    assert on_grid(layout, canvas.cell)


@pytest.mark.parametrize("width, length, fingers", [(0.29, 0.29, 1), (10.005, 2.005, 3), (0.845, 0.295, 2)])
def test_diode_on_grid(kit, width, length, fingers):
    layout, canvas = new_canvas(kit)
    diode.draw(canvas, "ndiode", width, length, fingers)
    assert on_grid(layout, canvas.cell)


@pytest.mark.parametrize("width", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_resistor_on_grid(kit, width):
    layout, canvas = new_canvas(kit)
    resistor.draw(canvas, width, 0.515)
    assert on_grid(layout, canvas.cell)


def test_front_end_on_grid(kit, tmp_path):
    path = SIZES / "channel_wide_clamps.yaml"
    layout = db.Layout()
    layout.dbu = 0.001
    front = front_end.draw(layout, kit, "odd", load(path))
    assert on_grid(layout, front.cell)


#----------------------------------------------------------------------
# Routes at every resistor width
#----------------------------------------------------------------------

CHANNEL_PORTS = sorted(["IN", "M", "OUT", "T1", "T1B", "SH", "SHB", "T2", "T2B", "VDD", "VSS"])


@pytest.mark.parametrize("width", ["0p35", "0p69", "1p41", "2p85", "5p73"])
def test_channel_nets_apart(width, tmp_path):
    folder = build(SIZES / f"channel_res_{width}.yaml", out_root=tmp_path)
    assert label_nets(folder / f"channel_res_{width}.gds") == CHANNEL_PORTS


def test_amux4_nets_apart(tmp_path):
    folder = build(SIZES / "amux4_odd_grid.yaml", out_root=tmp_path)
    assert label_nets(folder / "amux4_odd_grid.gds") == sorted(
        ["IN0", "IN1", "IN2", "IN3", "OUT", "S0", "S1", "EN", "VDD", "VSS", "X0", "X1", "X2", "X3"])


# a planted short must show as one net of two labels
def test_label_nets_sees_a_short(tmp_path):
    folder = build(SIZES / "channel_res_1p41.yaml", out_root=tmp_path)
    path = folder / "channel_res_1p41.gds"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    labels = {}
    for shape in top.shapes(layout.layer(69, 5)).each():
        labels[shape.text.string] = (shape.text.x, shape.text.y)
    (x0, y0), (x1, y1) = labels["IN"], labels["M"]
    top.shapes(layout.layer(69, 20)).insert(db.Box(min(x0, x1) - 200, y0 - 200, max(x0, x1) + 200, y0 + 200))
    top.shapes(layout.layer(69, 20)).insert(db.Box(x1 - 200, min(y0, y1) - 200, x1 + 200, max(y0, y1) + 200))
    layout.write(str(path))
    assert "IN,M" in label_nets(path) or "M,IN" in label_nets(path)


#----------------------------------------------------------------------
# Size cases and their bench
#----------------------------------------------------------------------

def test_every_case_is_signed_off():
    config = tomllib.loads((ROOT / "signoff" / "sizes_sky130.toml").read_text())
    stems = sorted(path.stem for path in SIZES.glob("*.yaml"))
    assert len(stems) >= 12
    assert sorted(config["library"]["cells"]) == stems
    assert [load(SIZES / f"{stem}.yaml").name for stem in stems] == stems


# A stand-in switch of 1 kohm closed and 1 Gohm open carries 10 uA and
# 10 pA over 10 mV, so the bench must print a ratio of 1e6.
STAND_IN = """
.subckt standin IN M OUT T1 T1B SH SHB T2 T2B VDD VSS
Sw IN OUT T1 0 switch
Rm M 0 1k
.model switch sw vt={vt} vh=0.01 ron=1k roff=1g
.ends standin
"""


@pytest.mark.parametrize("vt, expected", [(0.9, 1e6), (5.0, 1.0)], ids=["switches", "never closes"])
def test_bench_ratio_against_hand(tmp_path, vt, expected):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = size_bench.deck([("standin", "tswitch")]).replace(".end\n", STAND_IN.format(vt=vt) + ".end\n")
    (tmp_path / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    ratio = float(re.search(r"^on_off_ratio = (\S+)", result.stdout, re.MULTILINE).group(1))
    ron = float(re.search(r"^ron_standin_ohm = (\S+)", result.stdout, re.MULTILINE).group(1))
    assert ratio == pytest.approx(expected, rel=0.01)
    assert ron == pytest.approx(1e3 if expected > 1 else 1e9, rel=0.01)


def test_bench_refuses_an_unknown_cell(tmp_path, monkeypatch):
    (tmp_path / "odd.yaml").write_text((ROOT / "tests" / "cases" / "dummy_pair.yaml").read_text())
    monkeypatch.setattr(size_bench, "CASES", tmp_path)
    with pytest.raises(DescriptionError, match="no port map for cell pair"):
        size_bench.cases()


def test_bench_refuses_garbled_and_empty(tmp_path, monkeypatch):
    monkeypatch.setattr(size_bench, "CASES", tmp_path)
    with pytest.raises(DescriptionError, match="no size case"):
        size_bench.cases()
    (tmp_path / "garbled.yaml").write_text("cell: [tswitch\n")
    with pytest.raises(DescriptionError, match="garbled YAML"):
        size_bench.cases()


#----------------------------------------------------------------------
# Router pin order
#----------------------------------------------------------------------

# A wide landing added before or after a narrow one must leave the
# narrow one its only track.
@pytest.mark.parametrize("wide_first", [True, False])
def test_narrow_pin_keeps_its_track(kit, wide_first):
    router = Router(kit, Box(0, 0, 10, 10))
    wide = [Pin("wide", Box(0.6, 3.0, 6.0, 3.4), "wide pin"), Pin("wide", Box(8.6, 8.6, 9.0, 9.0))]
    narrow = [Pin("narrow", Box(2.2, 3.6, 2.6, 4.0), "narrow pin"), Pin("narrow", Box(2.2, 8.6, 2.6, 9.0))]
    for name, pins in ([("wide", wide), ("narrow", narrow)] if wide_first else [("narrow", narrow), ("wide", wide)]):
        router.add_net(name, pins)
    router.route()
    assert any(access.x == pytest.approx(2.4) for access in router.nets["narrow"].access)
