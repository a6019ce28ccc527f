#----------------------------------------------------------------------
# test_rings.py: guard ring check on built and synthetic GDS
#----------------------------------------------------------------------

import random
import subprocess
import sys
from pathlib import Path

import pytest

from cases import ring_layouts as sketches
from embrik.build import build
from embrik.checks.rings import box_text, check, report

ROOT = Path(__file__).resolve().parent.parent
GOOD = ROOT / "cells" / "sky130" / "tswitch.yaml"
DEVICES = ["tg1_n", "tg1_p", "shunt_n", "shunt_p", "tg2_n", "tg2_p"]


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "embrik.checks.rings", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def faults(path):
    return [fault for device in check(path) for fault in device.faults]


@pytest.fixture(scope="module")
def tswitch(tmp_path_factory):
    return build(GOOD, out_root=tmp_path_factory.mktemp("build")) / "tswitch.gds"


#----------------------------------------------------------------------
# Built T-switch
#----------------------------------------------------------------------

def test_tswitch_passes(tswitch):
    devices = check(tswitch)
    assert len(devices) == 6
    assert sorted(device.cells[0] for device in devices) == sorted(f"tswitch_{name}" for name in DEVICES)
    for device in devices:
        assert device.faults == []
        nmos = device.cells[0].endswith("_n")
        assert device.kind == ("NMOS" if nmos else "PMOS")
        assert [ring.kind for ring in device.rings] == ["ptap" if nmos else "ntap"]

    lines = report(devices)
    assert lines[-1] == "ring check: PASS (6 devices)"
    assert all("closed=yes contacted=yes li=yes met1=yes" in line for line in lines[:-1])


def test_tswitch_from_command_line(tswitch):
    result = run(tswitch, "--top", "tswitch")
    assert result.returncode == 0, result.stderr
    assert "ring check: PASS (6 devices)" in result.stdout


def test_ring_gap_in_tswitch_names_the_device(tswitch, tmp_path):
    patched = sketches.cut_ring_side(tswitch, tmp_path / "gap.gds", "tswitch_tg2_n", "left")
    devices = check(patched)
    failing = [device for device in devices if device.faults]
    assert [device.cells for device in failing] == [["tswitch_tg2_n"]]
    assert failing[0].faults == ["no closed ring"]

    result = run(patched)
    assert result.returncode == 1
    assert any("ring check: FAIL" in line for line in result.stdout.splitlines())
    assert any("tswitch_tg2_n" in line and "no closed ring" in line for line in result.stdout.splitlines())


#----------------------------------------------------------------------
# Closure
#----------------------------------------------------------------------

@pytest.mark.parametrize("damage, expected", [
    ({},                  []),
    ({"gap": 0.005},      ["no closed ring"]),
    ({"missing": "left"}, ["no closed ring"]),
])
def test_ring_segment(tmp_path, damage, expected):
    path = sketches.ring_case(tmp_path / "ring.gds", "nmos", [dict(kind="ptap", **damage)])
    assert faults(path) == expected


def test_device_outside_its_ring(tmp_path):
    path = sketches.ring_case(tmp_path / "outside.gds", "nmos", [dict(kind="ptap")], shift=6.0)
    devices = check(path)
    assert len(devices) == 1
    assert devices[0].faults == ["no closed ring"]


def test_shared_wall_ring(tmp_path):
    devices = check(sketches.shared_wall_case(tmp_path / "shared.gds"))
    assert len(devices) == 2
    assert all(device.faults == [] for device in devices)
    assert all(device.rings[0].hole is not None for device in devices)


#----------------------------------------------------------------------
# Ring type
#----------------------------------------------------------------------

@pytest.mark.parametrize("device, ring", [("nmos", "ntap"), ("pmos", "ptap")])
def test_wrong_ring_type(tmp_path, device, ring):
    path = sketches.ring_case(tmp_path / "wrong.gds", device, [dict(kind=ring, well="ring")])
    found = faults(path)
    assert len(found) == 1 and found[0].startswith("wrong ring type")


@pytest.mark.parametrize("well, expected", [("filled", []), ("ring", ["ntap ring is not on the nwell of the device"])])
def test_ntap_ring_on_device_well(tmp_path, well, expected):
    path = sketches.ring_case(tmp_path / "well.gds", "pmos", [dict(kind="ntap", well=well)])
    assert faults(path) == expected


@pytest.mark.parametrize("order, expected", [
    (["ptap", "ntap"], []),
    (["ntap", "ptap"], ["wrong ring type, innermost ring is ntap, needs ptap"]),
])
def test_innermost_ring_decides(tmp_path, order, expected):
    rings = [dict(kind=kind, well="ring") for kind in order]
    devices = check(sketches.ring_case(tmp_path / "nested.gds", "nmos", rings))
    assert [ring.kind for ring in devices[0].rings] == order
    assert devices[0].faults == expected


#----------------------------------------------------------------------
# Clamp diodes
#----------------------------------------------------------------------

# Kind, inner ring, outer ring and ntap well. An ntap ring around n+
# diffusion has its nwell drawn as a ring only.
CLAMPS = {
    "nclamp": ("n+ clamp (VSS)", "ptap", "ntap", "ring"),
    "pclamp": ("p+ clamp (VDD)", "ntap", "ptap", "filled"),
}


@pytest.mark.parametrize("clamp", CLAMPS)
def test_clamp_with_own_ring_only(tmp_path, clamp):
    kind, inner, outer, well = CLAMPS[clamp]
    devices = check(sketches.ring_case(tmp_path / "clamp.gds", clamp, [dict(kind=inner, well=well)]))
    assert devices[0].kind == kind
    assert devices[0].faults == [f"missing second ring, needs {outer} around the {inner} ring"]


@pytest.mark.parametrize("clamp", CLAMPS)
def test_clamp_with_both_rings(tmp_path, clamp):
    kind, inner, outer, well = CLAMPS[clamp]
    rings = [dict(kind=inner, well=well), dict(kind=outer, well=well)]
    devices = check(sketches.ring_case(tmp_path / "clamp.gds", clamp, rings))
    assert devices[0].kind == kind
    assert [ring.kind for ring in devices[0].rings] == [inner, outer]
    assert devices[0].faults == []


@pytest.mark.parametrize("clamp", CLAMPS)
def test_clamp_with_second_ring_of_same_type(tmp_path, clamp):
    kind, inner, outer, well = CLAMPS[clamp]
    rings = [dict(kind=inner, well=well), dict(kind=inner, well=well)]
    found = faults(sketches.ring_case(tmp_path / "clamp.gds", clamp, rings))
    assert found == [f"wrong second ring type, {inner} around the innermost ring, needs {outer}"]


#----------------------------------------------------------------------
# Contacts and straps
#----------------------------------------------------------------------

@pytest.mark.parametrize("layer", ["li", "met1"])
def test_broken_strap(tmp_path, layer):
    path = sketches.ring_case(tmp_path / "strap.gds", "nmos", [dict(kind="ptap", broken={layer: "left"})])
    devices = check(path)
    assert devices[0].rings[0].closed
    found = devices[0].faults
    assert len(found) == 1 and found[0].endswith(f"not strapped in {layer}")


# The ring sides here are 2.4 um (left, right) and 3.0 um (top, bottom), so
# each needs two contacts of each kind.
@pytest.mark.parametrize("licons, expected", [(None, 0), (2, 0), (1, 4)])
def test_contact_density(tmp_path, licons, expected):
    path = sketches.ring_case(tmp_path / "sparse.gds", "nmos", [dict(kind="ptap", licons=licons)])
    found = faults(path)
    assert len(found) == expected
    assert all("1 licon" in fault and "needs 2" in fault for fault in found)


def test_stray_diff_fails(tmp_path):
    devices = check(sketches.stray_diff_case(tmp_path / "stray.gds"))
    assert [device.kind for device in devices] == ["NMOS", "bare diff"]
    assert devices[0].faults == []
    assert devices[1].faults == ["diff with no gate and no diode marker"]


def test_nmos_in_nwell_fails(tmp_path):
    path = sketches.ring_case(tmp_path / "in_well.gds", "nmos", [dict(kind="ntap", well="filled")])
    assert faults(path) == ["implant and nwell match no MOS type"]


def test_report_lists_open_ring(tmp_path):
    path = sketches.ring_case(tmp_path / "open.gds", "nmos", [dict(kind="ptap", missing="top")])
    lines = report(check(path))
    assert "ptap" in lines[0] and "closed=no" in lines[0]
    assert lines[1] == "ring check: FAIL (1 of 1 devices)"
    assert lines[2].endswith("no closed ring")


#----------------------------------------------------------------------
# Ring nets
#----------------------------------------------------------------------

# Ring boxes of ring_case, innermost first
BOXES = ["(-0.910, -1.110; 2.910, 2.110)", "(-2.820, -3.020; 4.820, 4.020)", "(-4.730, -4.930; 6.730, 5.930)"]


def test_tswitch_ring_nets(tswitch):
    for device in check(tswitch):
        assert [ring.names for ring in device.rings] == [["VSS" if device.kind == "NMOS" else "VDD"]]
    assert all("net=VSS" in line or "net=VDD" in line for line in report(check(tswitch))[:-1])


@pytest.mark.parametrize("device, ring, net", [("nmos", "ptap", "VSS"), ("pmos", "ntap", "VDD")])
def test_fixed_well_on_its_rail(tmp_path, device, ring, net):
    devices = check(sketches.ring_case(tmp_path / "rail.gds", device, [dict(kind=ring, labels=[net])]))
    assert devices[0].faults == []
    assert devices[0].rings[0].names == [net]
    assert f"net={net} closed=yes" in report(devices)[0]


@pytest.mark.parametrize("device, ring, net, rail", [("nmos", "ptap", "VDD", "VSS"), ("pmos", "ntap", "VSS", "VDD")])
def test_fixed_well_on_wrong_rail(tmp_path, device, ring, net, rail):
    path = sketches.ring_case(tmp_path / "rail.gds", device, [dict(kind=ring, labels=[net])])
    assert faults(path) == [f"{ring} ring {BOXES[0]} is on the wrong rail, {net} instead of {rail}"]


def test_fixed_nmos_ring_on_a_body_net(tmp_path):
    path = sketches.ring_case(tmp_path / "body.gds", "nmos", [dict(kind="ptap", labels=["BN1"])])
    assert faults(path) == [f"ptap ring {BOXES[0]} is on BN1, needs VSS"]


def test_unnamed_ring(tmp_path):
    devices = check(sketches.ring_case(tmp_path / "unnamed.gds", "nmos", [dict(kind="ptap", labels=[])]))
    assert devices[0].faults == [f"ptap ring {BOXES[0]} is on no named net"]
    assert "net=(unnamed)" in report(devices)[0]


@pytest.mark.parametrize("labels", [["VSS", "BN1"], ["BN1", "VSS"]])
def test_ring_with_two_names(tmp_path, labels):
    devices = check(sketches.ring_case(tmp_path / "two.gds", "nmos", [dict(kind="ptap", labels=labels)]))
    assert devices[0].faults == [f"ptap ring {BOXES[0]} joins several named nets (BN1, VSS)"]
    assert "net=(BN1|VSS)" in report(devices)[0]


@pytest.mark.parametrize("metal", ["met2", "met3", "met4"])
def test_label_up_a_via_stack(tmp_path, metal):
    devices = check(sketches.ring_case(tmp_path / "stack.gds", "nmos", [dict(kind="ptap", label_on=metal)]))
    assert devices[0].rings[0].names == ["VSS"]
    assert devices[0].faults == []


def test_label_on_metal_with_no_via_down(tmp_path):
    path = sketches.ring_case(tmp_path / "floating.gds", "nmos",
                              [dict(kind="ptap", label_on="met2", floating=True)])
    assert faults(path) == [f"ptap ring {BOXES[0]} is on no named net"]


@pytest.mark.parametrize("label_in", ["block", "top"])
def test_labels_of_a_placed_subcell(tmp_path, label_in):
    devices = check(sketches.placed_case(tmp_path / "placed.gds", label_in))
    assert len(devices) == 1 and devices[0].deep
    assert [ring.names for ring in devices[0].rings] == [["BN2"], ["VDD"], ["VSS"]]
    assert devices[0].faults == []


@pytest.mark.parametrize("clamp, rings, expected", [
    ("nclamp", [dict(kind="ptap", labels=["VDD"]), dict(kind="ntap", well="ring")],
     f"ptap ring {BOXES[0]} is on the wrong rail, VDD instead of VSS"),
    ("nclamp", [dict(kind="ptap"), dict(kind="ntap", well="ring", labels=["VSS"])],
     f"ntap ring {BOXES[1]} is on the wrong rail, VSS instead of VDD"),
    ("pclamp", [dict(kind="ntap", labels=["VSS"]), dict(kind="ptap")],
     f"ntap ring {BOXES[0]} is on the wrong rail, VSS instead of VDD"),
    ("pclamp", [dict(kind="ntap"), dict(kind="ptap", labels=["OUT"])],
     f"ptap ring {BOXES[1]} is on OUT, needs VSS"),
])
def test_clamp_rings_on_their_rails(tmp_path, clamp, rings, expected):
    assert faults(sketches.ring_case(tmp_path / "clamp.gds", clamp, rings)) == [expected]


#----------------------------------------------------------------------
# Switched wells
#----------------------------------------------------------------------

@pytest.mark.parametrize("net", ["BN1", "BN2", "OUT"])
def test_switched_nmos_passes(tmp_path, net):
    devices = check(sketches.ring_case(tmp_path / "nmos.gds", "nmos", sketches.switched_nmos(net), deep=True))
    assert devices[0].deep
    assert [(ring.kind, ring.net) for ring in devices[0].rings] == [("ptap", net), ("ntap", "VDD"), ("ptap", "VSS")]
    assert devices[0].faults == []
    lines = report(devices)
    assert lines[0].startswith("NMOS over deep n-well ring_case ")
    assert lines[-1] == "ring check: PASS (1 devices)"


@pytest.mark.parametrize("net", ["BP1", "BP2", "OUT"])
def test_switched_pmos_passes(tmp_path, net):
    devices = check(sketches.ring_case(tmp_path / "pmos.gds", "pmos", sketches.switched_pmos(net)))
    assert [(ring.kind, ring.net) for ring in devices[0].rings] == [("ntap", net), ("ptap", "VSS")]
    assert devices[0].faults == []


def test_body_switch_in_the_series_well(tmp_path):
    devices = check(sketches.shared_well_case(tmp_path / "shared.gds"))
    assert len(devices) == 2
    assert all(device.deep and device.faults == [] for device in devices)
    assert devices[0].rings[0].polygon == devices[1].rings[0].polygon


@pytest.mark.parametrize("device, rings, expected", [
    ("nmos", sketches.switched_nmos(deep=None, outer=None),
     f"body ring {BOXES[0]} on BN1 is not a guard, needs an ntap ring at VDD then a ptap ring at VSS around it"),
    ("pmos", sketches.switched_pmos(outer=None),
     f"body ring {BOXES[0]} on BP1 is not a guard, needs a ptap ring at VSS around it"),
])
def test_body_ring_alone_is_no_guard(tmp_path, device, rings, expected):
    path = sketches.ring_case(tmp_path / "alone.gds", device, rings, deep=device == "nmos")
    assert faults(path) == [expected]


def test_body_and_deep_rings_without_vss_ring(tmp_path):
    path = sketches.ring_case(tmp_path / "no_vss.gds", "nmos", sketches.switched_nmos(outer=None), deep=True)
    assert faults(path) == ["missing third ring, needs ptap around the ntap ring"]


def test_vss_ring_innermost_over_deep_nwell(tmp_path):
    path = sketches.ring_case(tmp_path / "vss.gds", "nmos", sketches.switched_nmos("VSS"), deep=True)
    assert faults(path) == [f"ptap ring {BOXES[0]} on VSS is innermost over deep n-well, "
                            f"needs the body ring of the p-well first"]


@pytest.mark.parametrize("device, changes, expected", [
    ("nmos", dict(body=dict(kind="ptap", labels=["VDD"])),
     f"ptap ring {BOXES[0]} is on the wrong rail, VDD instead of VSS"),
    ("nmos", dict(deep=dict(kind="ntap", well="ring", labels=["VSS"])),
     f"ntap ring {BOXES[1]} is on the wrong rail, VSS instead of VDD"),
    ("nmos", dict(deep=dict(kind="ntap", well="ring", labels=["BN1"])),
     f"ntap ring {BOXES[1]} is on BN1, needs VDD"),
    ("nmos", dict(outer=dict(kind="ptap", labels=["VDD"])),
     f"ptap ring {BOXES[2]} is on the wrong rail, VDD instead of VSS"),
    ("nmos", dict(outer=dict(kind="ptap", labels=["BN1"])),
     f"ptap ring {BOXES[2]} is on BN1, needs VSS"),
    ("pmos", dict(body=dict(kind="ntap", labels=["VSS"])),
     f"ntap ring {BOXES[0]} is on the wrong rail, VSS instead of VDD"),
    ("pmos", dict(outer=dict(kind="ptap", labels=["VDD"])),
     f"ptap ring {BOXES[1]} is on the wrong rail, VDD instead of VSS"),
])
def test_switched_well_ring_on_wrong_net(tmp_path, device, changes, expected):
    rings = sketches.switched_nmos(**changes) if device == "nmos" else sketches.switched_pmos(**changes)
    path = sketches.ring_case(tmp_path / "net.gds", device, rings, deep=device == "nmos")
    assert faults(path) == [expected]


@pytest.mark.parametrize("device, ring, labels, expected", [
    ("nmos", "body",  [],             f"ptap ring {BOXES[0]} is on no named net"),
    ("nmos", "deep",  [],             f"ntap ring {BOXES[1]} is on no named net"),
    ("nmos", "outer", [],             f"ptap ring {BOXES[2]} is on no named net"),
    ("nmos", "body",  ["BN1", "BN2"], f"ptap ring {BOXES[0]} joins several named nets (BN1, BN2)"),
    ("nmos", "body",  ["BN2", "BN1"], f"ptap ring {BOXES[0]} joins several named nets (BN1, BN2)"),
    ("nmos", "outer", ["VSS", "VDD"], f"ptap ring {BOXES[2]} joins several named nets (VDD, VSS)"),
    ("pmos", "body",  [],             f"ntap ring {BOXES[0]} is on no named net"),
    ("pmos", "outer", ["BP1", "VSS"], f"ptap ring {BOXES[1]} joins several named nets (BP1, VSS)"),
])
def test_switched_well_ring_without_one_name(tmp_path, device, ring, labels, expected):
    switched = sketches.switched_nmos if device == "nmos" else sketches.switched_pmos
    rings = switched()
    index = ["body", "deep", "outer"].index(ring) if device == "nmos" else ["body", "outer"].index(ring)
    rings[index] = dict(rings[index], labels=labels)
    path = sketches.ring_case(tmp_path / "names.gds", device, rings, deep=device == "nmos")
    assert faults(path) == [expected]


@pytest.mark.parametrize("device, ring, expected", [
    ("nmos", "body",  "wrong ring type, innermost ring is ntap, needs ptap"),
    ("nmos", "deep",  "wrong second ring type, ptap around the innermost ring, needs ntap"),
    ("nmos", "outer", "missing third ring, needs ptap around the ntap ring"),
    ("pmos", "body",  "wrong ring type, innermost ring is ptap, needs ntap"),
    ("pmos", "outer", f"body ring {BOXES[0]} on BP1 is not a guard, needs a ptap ring at VSS around it"),
])
def test_gap_in_switched_well_ring(tmp_path, device, ring, expected):
    switched = sketches.switched_nmos if device == "nmos" else sketches.switched_pmos
    devices = check(sketches.ring_case(tmp_path / "gap.gds", device, switched(gap=ring), deep=device == "nmos"))
    assert devices[0].faults == [expected]
    assert len(devices[0].open_rings) == 1


# The annulus of the second ring reaches 3.00 um beyond the device and its
# hole 2.23 um, so a deep n-well between the two is closed.
@pytest.mark.parametrize("margin, closed", [(2.615, True), (2.23, True), (2.22, False), (3.0, True), (3.01, False)])
def test_deep_nwell_closed_by_the_annulus(tmp_path, margin, closed):
    path = sketches.ring_case(tmp_path / "deep.gds", "nmos", sketches.switched_nmos(), deep=margin)
    expected = [] if closed else [f"ntap ring {BOXES[1]} is not on an nwell annulus closing the deep n-well "
                                  f"under the device"]
    assert faults(path) == expected


def test_deep_nwell_under_part_of_the_device(tmp_path):
    path = sketches.ring_case(tmp_path / "part.gds", "nmos", sketches.switched_nmos(),
                              deep=(1.0, -2.6, 4.6, 3.6))
    assert faults(path) == ["NMOS only partly over deep n-well",
                            f"ntap ring {BOXES[1]} is not on an nwell annulus closing the deep n-well "
                            f"under the device"]


#----------------------------------------------------------------------
# Built switched T-switch
#----------------------------------------------------------------------

SWITCHED = ROOT / "cells" / "sky130" / "tswitch_switched.yaml"


@pytest.fixture(scope="module")
def tswitch_switched(tmp_path_factory):
    return build(SWITCHED, out_root=tmp_path_factory.mktemp("switched")) / "tswitch_switched.gds"


def rings_of(devices, cell):
    """Ring nets, innermost first, of the devices in one cell."""
    found = {tuple(ring.net for ring in device.rings) for device in devices if device.cells == [cell]}
    assert len(found) == 1, found
    return list(found.pop())


def test_tswitch_switched_passes(tswitch_switched):
    result = run(tswitch_switched, "--description", SWITCHED)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines()[-1].startswith("ring check: PASS (")

    devices = check(tswitch_switched)
    assert rings_of(devices, "tswitch_switched_tg2_n") == ["BN2", "VDD", "VSS"]
    assert rings_of(devices, "tswitch_switched_tg2_p") == ["BP2", "VSS"]
    assert rings_of(devices, "tswitch_switched_dummy_n") == ["OUT", "VDD", "VSS"]
    assert rings_of(devices, "tswitch_switched_dummy_p") == ["OUT", "VSS"]
    assert rings_of(devices, "tswitch_switched_shunt_n") == ["VSS"]
    assert rings_of(devices, "tswitch_switched_shunt_p") == ["VDD"]


@pytest.mark.parametrize("cell, position, expected", [
    ("tg2_n", 0, "wrong ring type, innermost ring is ntap, needs ptap"),
    ("tg2_n", 1, "wrong second ring type, ptap around the innermost ring, needs ntap"),
    ("tg2_n", 2, "missing third ring, needs ptap around the ntap ring"),
    ("tg2_p", 0, "wrong ring type, innermost ring is ptap, needs ntap"),
    ("tg2_p", 1, "body ring {box} on BP2 is not a guard, needs a ptap ring at VSS around it"),
])
def test_gap_in_tswitch_switched_ring(tswitch_switched, tmp_path, cell, position, expected):
    cell = f"tswitch_switched_{cell}"
    rings = next(device for device in check(tswitch_switched) if device.cells == [cell]).rings
    patched = sketches.cut_ring_band(tswitch_switched, tmp_path / "gap.gds", rings[position].box)
    failing = [device for device in check(patched) if device.faults]
    assert failing and all(device.cells == [cell] for device in failing)
    assert all(device.faults == [expected.format(box=box_text(rings[0].box))] for device in failing)


#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

def test_fault_exits_one(tmp_path):
    path = sketches.ring_case(tmp_path / "wrong.gds", "nmos", [dict(kind="ntap", well="ring")])
    result = run(path)
    assert result.returncode == 1
    assert "ring check: FAIL" in result.stdout
    assert "wrong ring type" in result.stdout


def test_body_ring_alone_from_command_line(tmp_path):
    path = sketches.ring_case(tmp_path / "alone.gds", "pmos", sketches.switched_pmos(outer=None))
    result = run(path)
    assert result.returncode == 1
    assert "ring check: FAIL (1 of 1 devices)" in result.stdout
    assert "is not a guard" in result.stdout


def unable(result, words):
    assert result.returncode == 2
    assert "PASS" not in result.stdout + result.stderr
    assert "cannot run" in result.stderr and words in result.stderr


def test_missing_gds(tmp_path):
    unable(run(tmp_path / "absent.gds"), "GDS file not found")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    unable(run(path), "not a readable GDS")


def test_truncated_gds(tswitch, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(tswitch.read_bytes()[:300])
    unable(run(path), "not a readable GDS")


def test_gds_without_devices(tmp_path):
    unable(run(sketches.no_device_case(tmp_path / "bare.gds")), "no MOS or clamp diode")


def test_gds_without_cells(tmp_path):
    unable(run(sketches.no_cell_case(tmp_path / "empty.gds")), "no top cell")


def test_several_top_cells(tmp_path):
    path = sketches.two_tops_case(tmp_path / "two.gds")
    unable(run(path), "several top cells")
    assert run(path, "--top", "ring_case").returncode == 0


def test_unknown_top_cell(tswitch):
    unable(run(tswitch, "--top", "nocell"), "no cell nocell")


#----------------------------------------------------------------------
# Switches named by a description
#----------------------------------------------------------------------

AMUX4 = Path(__file__).resolve().parent.parent / "cells" / "sky130" / "amux4.yaml"


@pytest.fixture(scope="module")
def amux4(tmp_path_factory):
    return build(AMUX4, out_root=tmp_path_factory.mktemp("amux4")) / "amux4.gds"


def test_amux4_logic_is_listed_not_judged(amux4):
    result = run(amux4, "--description", str(AMUX4))
    assert result.returncode == 0, result.stdout
    verdict = result.stdout.splitlines()[-1]
    assert verdict.startswith("ring check: PASS (56 devices, ") and "logic devices not judged" in verdict


def test_amux4_without_description_judges_logic(amux4):
    devices = check(amux4)
    failing = [device for device in devices if device.faults]
    assert failing and all(any("_logic_" in cell for cell in device.cells) for device in failing)


def test_amux4_ring_gap_on_a_switch_half(amux4, tmp_path):
    patched = sketches.cut_ring_side(amux4, tmp_path / "gap.gds", "amux4_A0_tg2_n", "left")
    result = run(patched, "--description", str(AMUX4))
    assert result.returncode == 1
    assert any("amux4_A0_tg2_n" in line and "no closed ring" in line for line in result.stdout.splitlines())


def test_garbled_description_cannot_run(amux4, tmp_path):
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("cell: [amux4\n")
    result = run(amux4, "--description", str(garbled))
    assert result.returncode == 2
    assert "garbled YAML" in result.stderr
