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
from embrik.checks.rings import check, report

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
# Command line
#----------------------------------------------------------------------

def test_fault_exits_one(tmp_path):
    path = sketches.ring_case(tmp_path / "wrong.gds", "nmos", [dict(kind="ntap", well="ring")])
    result = run(path)
    assert result.returncode == 1
    assert "ring check: FAIL" in result.stdout
    assert "wrong ring type" in result.stdout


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
