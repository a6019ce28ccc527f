#----------------------------------------------------------------------
# test_dummies.py: dummy gate and diffusion check
#----------------------------------------------------------------------

import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from cases.dummy_faults import remove_first_dummy
from cases.dummy_layouts import LENGTH, PITCH, Device, write
from embrik.build import build
from embrik.checks import dummies
from embrik.description import load
from embrik.layout import mos

ROOT    = Path(__file__).parent.parent
CASES   = Path(__file__).parent / "cases"
PAIR    = CASES / "dummy_pair.yaml"
TSWITCH = ROOT / "cells" / "sky130" / "tswitch.yaml"
MATCHED = ["tg1_n", "tg1_p", "tg2_n", "tg2_p"]


def pair(tmp_path, **devices):
    """GDS of the matched pair, m1 an NMOS and m2 a PMOS unless replaced."""
    return write(tmp_path / "pair.gds", {"m1": Device(), "m2": Device(kind="pmos"), **devices})


def only(measurements, device):
    found = [measurement for measurement in measurements if measurement.device == device]
    assert len(found) == 1
    return found[0]


def description_with(tmp_path, **changes):
    data = yaml.safe_load(PAIR.read_text())
    data.update(changes)
    path = tmp_path / "changed.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def run(*arguments):
    command = [sys.executable, "-m", "embrik.checks.dummies", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


#----------------------------------------------------------------------
# Built tswitch
#----------------------------------------------------------------------

@pytest.fixture(scope="module")
def tswitch(tmp_path_factory):
    return build(TSWITCH, out_root=tmp_path_factory.mktemp("build")) / "tswitch.gds"


def test_tswitch_passes(tswitch, capsys):
    assert dummies.main([str(tswitch), str(TSWITCH)]) == 0
    output = capsys.readouterr().out
    assert output.rstrip().endswith("dummy check: PASS (4 devices)")
    assert "shunt" not in output
    for device in MATCHED:
        row = rf"^{device}\s+tswitch_{device}\s+\d+\s+4/4\s+2\.005\s+2\.005\s+pass$"
        assert re.search(row, output, re.MULTILINE), device


def test_tswitch_figures(tswitch):
    description = load(TSWITCH)
    measurements = dummies.check(tswitch, TSWITCH)
    assert [measurement.device for measurement in measurements] == MATCHED
    for measurement in measurements:
        assert measurement.cell == f"tswitch_{measurement.device}"
        assert measurement.active == description.device(measurement.device).fingers
        assert (measurement.left_dummies, measurement.right_dummies) == (4, 4)
        assert measurement.left == pytest.approx(2.005, abs=1e-9)
        assert measurement.right == pytest.approx(2.005, abs=1e-9)
        assert measurement.passed


def test_tswitch_inside_a_channel(tswitch, tmp_path):
    layout = db.Layout()
    layout.read(str(tswitch))
    channel = layout.create_cell("channel")
    cell = layout.cell("tswitch").cell_index()
    channel.insert(db.CellInstArray(cell, db.Trans(0, 0)))
    channel.insert(db.CellInstArray(cell, db.Trans(db.Trans.M90, 60000, 0)))
    path = tmp_path / "channel.gds"
    layout.write(str(path))

    measurements = dummies.check(path, TSWITCH)
    assert [measurement.device for measurement in measurements] == MATCHED
    assert all(measurement.passed for measurement in measurements)
    assert all(measurement.left == pytest.approx(2.005, abs=1e-9) for measurement in measurements)


def test_built_channel_passes(tmp_path):
    channel = ROOT / "cells" / "sky130" / "channel.yaml"
    gds = build(channel, out_root=tmp_path) / "channel.gds"
    measurements = dummies.check(gds, channel)
    assert [measurement.device for measurement in measurements] == MATCHED
    for measurement in measurements:
        assert measurement.left == pytest.approx(2.005, abs=1e-9)
        assert measurement.right == pytest.approx(2.005, abs=1e-9)
        assert measurement.passed


def test_tg1_n_against_gds_coordinates(tswitch):
    # four dummies of 0.15 um with 0.28 um regions, then the 0.285 um end region
    assert 4 * (0.28 + 0.15) + 0.285 == pytest.approx(2.005)

    layout = db.Layout()
    layout.read(str(tswitch))
    cell = layout.cell("tswitch_tg1_n")
    diff = db.Region(cell.begin_shapes_rec(layout.layer(65, 20))).merged()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(66, 20))).merged()
    assert diff.count() == 1
    island = diff.bbox()
    gates = sorted((gate.bbox() for gate in (poly & diff).each()), key=lambda box: box.left)
    assert len(gates) == 8 + 2 * 4
    assert all(gate.width() == 150 for gate in gates)
    left = (gates[4].left - island.left) * layout.dbu
    right = (island.right - gates[-5].right) * layout.dbu

    measurement = only(dummies.check(tswitch, TSWITCH), "tg1_n")
    assert left == pytest.approx(2.005, abs=1e-9)
    assert measurement.left == pytest.approx(left, abs=0.001)
    assert measurement.right == pytest.approx(right, abs=0.001)


#----------------------------------------------------------------------
# Planted fault in the built tswitch
#----------------------------------------------------------------------

@pytest.mark.parametrize("side", ["left", "right"])
def test_tswitch_without_first_dummy(tswitch, tmp_path, capsys, side):
    original = tswitch.read_bytes()
    faulty = tmp_path / "faulty.gds"
    removed = remove_first_dummy(tswitch, faulty, TSWITCH, "tg2_n", side)
    assert removed.width() == 150
    assert tswitch.read_bytes() == original

    fault = f"first dummy on the {side} at 0.860 um pitch, active pitch 0.430 um"
    assert dummies.main([str(faulty), str(TSWITCH)]) == 1
    output = capsys.readouterr().out
    assert "dummy check: FAIL" in output
    assert f"tg2_n in tswitch_tg2_n: {fault}" in output

    measurements = dummies.check(faulty, TSWITCH)
    faulty_device = only(measurements, "tg2_n")
    assert faulty_device.faults == [fault]
    assert (faulty_device.left, faulty_device.right) == (pytest.approx(2.005), pytest.approx(2.005))
    passed = [measurement.device for measurement in measurements if measurement.passed]
    assert passed == ["tg1_n", "tg1_p", "tg2_p"]

    assert dummies.main([str(tswitch), str(TSWITCH)]) == 0
    assert capsys.readouterr().out.rstrip().endswith("dummy check: PASS (4 devices)")


#----------------------------------------------------------------------
# Dummy diffusion limit
#----------------------------------------------------------------------

def test_pair_passes(tmp_path, capsys):
    assert dummies.main([str(pair(tmp_path)), str(PAIR)]) == 0
    output = capsys.readouterr().out
    assert re.search(r"^m1\s+pair_m1\s+2\s+2/2\s+2\.000\s+2\.000\s+pass$", output, re.MULTILINE)
    assert re.search(r"^m2\s+pair_m2\s+2\s+2/2\s+2\.000\s+2\.000\s+pass$", output, re.MULTILINE)
    assert output.rstrip().endswith("dummy check: PASS (2 devices)")


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("distance, passes", [(1.99, False), (2.00, True)])
def test_limit_on_each_side(tmp_path, capsys, side, distance, passes):
    gds = pair(tmp_path, m1=Device(**{side: distance}))
    assert dummies.main([str(gds), str(PAIR)]) == (0 if passes else 1)
    output = capsys.readouterr().out

    measurement = only(dummies.check(gds, PAIR), "m1")
    assert getattr(measurement, side) == pytest.approx(distance, abs=1e-9)
    assert measurement.passed == passes
    if passes:
        assert "dummy check: PASS" in output
    else:
        assert measurement.faults == [f"{side} diffusion 1.990 um is under 2.000 um"]
        assert "dummy check: FAIL" in output
        assert f"m1 in pair_m1: {side} diffusion 1.990 um is under 2.000 um" in output


@pytest.mark.parametrize("distance, passes", [(1.999, True), (1.998, False)])
def test_one_nanometre_for_rounding(tmp_path, distance, passes):
    measurement = only(dummies.check(pair(tmp_path, m2=Device(kind="pmos", right=distance)), PAIR), "m2")
    assert measurement.passed == passes


@pytest.mark.parametrize("left, right, failing", [
    (2.5, 1.9, "right"),
    (1.9, 2.5, "left"),
    (2.5, 2.1, None),
])
def test_unequal_sides(tmp_path, capsys, left, right, failing):
    gds = pair(tmp_path, m1=Device(left=left, right=right))
    assert dummies.main([str(gds), str(PAIR)]) == (1 if failing else 0)
    output = capsys.readouterr().out
    assert re.search(rf"^m1\s+pair_m1\s+2\s+2/2\s+{left:.3f}\s+{right:.3f}\s", output, re.MULTILINE)

    measurement = only(dummies.check(gds, PAIR), "m1")
    assert (measurement.left, measurement.right) == (pytest.approx(left), pytest.approx(right))
    if failing:
        assert measurement.faults == [f"{failing} diffusion 1.900 um is under 2.000 um"]
    else:
        assert measurement.passed


#----------------------------------------------------------------------
# Active and dummy gates
#----------------------------------------------------------------------

@pytest.mark.parametrize("side, counts", [("left", (0, 2)), ("right", (2, 0))])
def test_no_dummy_on_one_side(tmp_path, side, counts):
    measurement = only(dummies.check(pair(tmp_path, m1=Device(dummies=counts)), PAIR), "m1")
    assert (measurement.left_dummies, measurement.right_dummies) == counts
    assert measurement.left == pytest.approx(2.0) and measurement.right == pytest.approx(2.0)
    assert measurement.faults == [f"no dummy gate on the {side}"]


def test_source_tied_to_body_stays_active(tmp_path):
    # the tied source contacts butt the first active gate
    gds = pair(tmp_path, m1=Device(tied_source=True, contact_gap=0.0),
               m2=Device(kind="pmos", tied_source=True, contact_gap=0.0))
    for measurement in dummies.check(gds, PAIR):
        assert measurement.active == 2
        assert (measurement.left_dummies, measurement.right_dummies) == (2, 2)
        assert measurement.passed


def test_floating_dummy_counts_as_active(tmp_path):
    measurement = only(dummies.check(pair(tmp_path, m1=Device(floating=True)), PAIR), "m1")
    assert measurement.active == 3
    assert (measurement.left_dummies, measurement.right_dummies) == (0, 2)
    assert "no dummy gate on the left" in measurement.faults


def test_dummies_on_the_other_rail_are_active(tmp_path):
    measurement = only(dummies.check(pair(tmp_path, m1=Device(tie="ntap")), PAIR), "m1")
    assert measurement.active == 6
    assert "no dummy gate on the left" in measurement.faults
    assert "no dummy gate on the right" in measurement.faults


def test_no_active_gate_fails(tmp_path, capsys):
    gds = pair(tmp_path, m1=Device(fingers=0))
    assert dummies.main([str(gds), str(PAIR)]) == 1
    output = capsys.readouterr().out
    assert "m1 in pair_m1: no active gate" in output
    assert "PASS" not in output


def test_cell_named_for_a_longer_device(tmp_path):
    devices = yaml.safe_load(PAIR.read_text())["devices"]
    devices["x_m1"] = devices["m1"]
    description = description_with(tmp_path, devices=devices, matched=[["m1"]])
    gds = write(tmp_path / "pair.gds", {"m1": Device(), "x_m1": Device(left=1.0, dummies=(1, 2))})
    measurements = dummies.check(gds, description)
    assert [measurement.cell for measurement in measurements] == ["pair_m1"]
    assert measurements[0].passed


#----------------------------------------------------------------------
# First dummy pitch and length
#----------------------------------------------------------------------

@pytest.mark.parametrize("side, shift", [("left", (PITCH, 0.0)), ("right", (0.0, PITCH))])
def test_first_dummy_a_pitch_too_far(tmp_path, capsys, side, shift):
    gds = pair(tmp_path, m1=Device(shift=shift))
    assert dummies.main([str(gds), str(PAIR)]) == 1
    output = capsys.readouterr().out
    assert f"m1 in pair_m1: first dummy on the {side} at 0.860 um pitch, active pitch 0.430 um" in output

    measurement = only(dummies.check(gds, PAIR), "m1")
    assert (measurement.left_dummies, measurement.right_dummies) == (2, 2)
    assert measurement.left == pytest.approx(2.0) and measurement.right == pytest.approx(2.0)
    assert measurement.faults == [f"first dummy on the {side} at 0.860 um pitch, active pitch 0.430 um"]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("offset, fault", [
    (0.0,    None),
    (0.001,  None),
    (0.005,  "at 0.435 um pitch, active pitch 0.430 um"),
    (-0.005, "at 0.425 um pitch, active pitch 0.430 um"),
])
def test_first_dummy_pitch_limit(tmp_path, side, offset, fault):
    shift = (offset, 0.0) if side == "left" else (0.0, offset)
    measurement = only(dummies.check(pair(tmp_path, m1=Device(shift=shift)), PAIR), "m1")
    if fault:
        assert measurement.faults == [f"first dummy on the {side} {fault}"]
    else:
        assert measurement.passed


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("length, passes", [(0.30, False), (0.10, False), (0.152, False), (0.151, True)])
def test_first_dummy_length(tmp_path, capsys, side, length, passes):
    first_length = (length, LENGTH) if side == "left" else (LENGTH, length)
    gds = pair(tmp_path, m2=Device(kind="pmos", first_length=first_length))
    assert dummies.main([str(gds), str(PAIR)]) == (0 if passes else 1)
    output = capsys.readouterr().out

    measurement = only(dummies.check(gds, PAIR), "m2")
    if passes:
        assert measurement.passed
    else:
        fault = f"first dummy on the {side} is {length:.3f} um long, active gates 0.150 um"
        assert measurement.faults == [fault]
        assert f"m2 in pair_m2: {fault}" in output


def test_first_dummies_wrong_on_both_sides(tmp_path):
    gds = pair(tmp_path, m1=Device(shift=(PITCH, 0.0), first_length=(LENGTH, 0.30)))
    assert only(dummies.check(gds, PAIR), "m1").faults == [
        "first dummy on the left at 0.860 um pitch, active pitch 0.430 um",
        "first dummy on the right is 0.300 um long, active gates 0.150 um",
    ]


@pytest.mark.parametrize("device, faults", [
    # pitch from the first two dummies
    (Device(fingers=1),                              []),
    (Device(fingers=1, pitch=0.5),                   []),
    (Device(fingers=1, shift=(PITCH, 0.0)),          ["first dummy on the left at 0.860 um pitch, "
                                                      "active pitch 0.430 um"]),
    (Device(fingers=1, shift=(0.0, 0.1)),            ["first dummy on the right at 0.530 um pitch, "
                                                      "active pitch 0.430 um"]),

    # smallest contacted pitch of the kit, 0.15 + 0.17 + 2 * 0.055 um
    (Device(fingers=1, dummies=(1, 1)),              []),
    (Device(fingers=1, dummies=(1, 1), pitch=0.5),   ["first dummy on the left at 0.500 um pitch, "
                                                      "active pitch 0.430 um",
                                                      "first dummy on the right at 0.500 um pitch, "
                                                      "active pitch 0.430 um"]),

    # one side from the dummies, the other from the kit
    (Device(fingers=1, dummies=(2, 1), pitch=0.5),   ["first dummy on the right at 0.500 um pitch, "
                                                      "active pitch 0.430 um"]),
    (Device(fingers=1, dummies=(1, 2), pitch=0.5),   ["first dummy on the left at 0.500 um pitch, "
                                                      "active pitch 0.430 um"]),
])
def test_single_finger_pitch(tmp_path, device, faults):
    measurement = only(dummies.check(pair(tmp_path, m1=device), PAIR), "m1")
    assert measurement.active == 1
    assert measurement.faults == faults


@pytest.mark.parametrize("shift, faults", [
    ((0.0, 0.0),     []),
    ((-0.07, -0.07), ["first dummy on the left at 0.430 um pitch, active pitch 0.500 um",
                      "first dummy on the right at 0.430 um pitch, active pitch 0.500 um"]),
])
def test_pitch_from_the_active_gates(tmp_path, shift, faults):
    # At -0.07 um the first dummies sit at the kit's contacted pitch, which
    # does not count while two active gates give theirs.
    device = Device(fingers=3, pitch=0.5, shift=shift)
    measurement = only(dummies.check(pair(tmp_path, m1=device), PAIR), "m1")
    assert measurement.faults == faults


@pytest.mark.xfail(strict=True, reason="the check flattens only below the device cell, so a dummy tie "
                                       "drawn in the parent is not seen and the dummies count as active")
def test_dummies_tied_in_the_parent(tmp_path):
    measurement = only(dummies.check(pair(tmp_path, m1=Device(strap_in_parent=True)), PAIR), "m1")
    assert (measurement.left_dummies, measurement.right_dummies) == (2, 2)
    assert measurement.passed


#----------------------------------------------------------------------
# Inputs the check cannot run on
#----------------------------------------------------------------------

def test_missing_gds(tmp_path):
    result = run(tmp_path / "absent.gds", PAIR)
    assert result.returncode == 2
    assert "GDS file not found" in result.stderr
    assert "PASS" not in result.stdout


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(130).randbytes(4096))
    result = run(gds, PAIR)
    assert result.returncode == 2
    assert "not a readable GDS" in result.stderr
    assert "PASS" not in result.stdout


def test_missing_description(tmp_path):
    result = run(pair(tmp_path), tmp_path / "absent.yaml")
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert "PASS" not in result.stdout


def test_garbled_description(tmp_path):
    result = run(pair(tmp_path), CASES / "garbled.yaml")
    assert result.returncode == 2
    assert "garbled YAML" in result.stderr
    assert "PASS" not in result.stdout


def test_no_matched_group(tmp_path, capsys):
    data = yaml.safe_load(PAIR.read_text())
    del data["matched"]
    path = tmp_path / "unmatched.yaml"
    path.write_text(yaml.safe_dump(data))
    assert dummies.main([str(pair(tmp_path)), str(path)]) == 2
    assert "no matched group" in capsys.readouterr().err


def test_matched_device_not_in_gds(tmp_path, capsys):
    devices = yaml.safe_load(PAIR.read_text())["devices"]
    devices["m3"] = devices["m1"]
    description = description_with(tmp_path, devices=devices, matched=[["m1", "m2"], ["m3"]])
    assert dummies.main([str(pair(tmp_path)), str(description)]) == 2
    captured = capsys.readouterr()
    assert "device m3 not found in the GDS" in captured.err
    assert "PASS" not in captured.out


def test_horizontal_gates(tmp_path, capsys):
    assert dummies.main([str(pair(tmp_path, m1=Device(rotated=True))), str(PAIR)]) == 2
    assert "vertical gates only" in capsys.readouterr().err


def test_top_cell_choice(tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(pair(tmp_path)))
    layout.create_cell("spare")
    gds = tmp_path / "two_tops.gds"
    layout.write(str(gds))

    assert dummies.main([str(gds), str(PAIR)]) == 2
    assert "--top" in capsys.readouterr().err
    assert dummies.main([str(gds), str(PAIR), "--top", "bench"]) == 0
    assert dummies.main([str(gds), str(PAIR), "--top", "spare"]) == 2
    assert dummies.main([str(gds), str(PAIR), "--top", "absent"]) == 2
