#----------------------------------------------------------------------
# test_description.py: cell description error cases
#----------------------------------------------------------------------

from pathlib import Path

import pytest
import yaml

from embrik.build import build
from embrik.description import DescriptionError, load

TESTS = Path(__file__).parent
CASES = TESTS / "cases"
GOOD = TESTS.parent / "cells" / "sky130" / "tswitch.yaml"

# case file, key, reason
FAULTS = [
    ("garbled.yaml",        "line 11",               "garbled YAML"),
    ("unknown_key.yaml",    "devices.tg1_n.m",       "unknown key"),
    ("missing_key.yaml",    "devices.tg1_n.length",  "missing key"),
    ("unknown_kit.yaml",    "kit",                   "unknown kit"),
    ("off_grid.yaml",       "devices.tg1_n.width",   "off the sky130 grid"),
    ("under_minimum.yaml",  "devices.tg1_n.length",  "under the sky130 minimum"),
    ("missing_device.yaml", "devices.tg1_n.device",  "not a sky130 device"),
    ("resistor_width.yaml", "devices.series_r.width", "not one of the res_xhigh_po widths"),
    ("matched_unknown.yaml", "matched[1]",           "names tg3_p"),
]


def variant(tmp_path, device, key, value):
    data = yaml.safe_load(GOOD.read_text())
    data["devices"][device][key] = value
    path = tmp_path / f"{device}_{key}_{str(value).replace('.', 'p')}.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def left_empty(folder):
    return not folder.exists() or not any(folder.iterdir())


#----------------------------------------------------------------------
# Case files
#----------------------------------------------------------------------

@pytest.mark.parametrize("name, key, reason", FAULTS, ids=[fault[0] for fault in FAULTS])
def test_case_fails_to_load(name, key, reason):
    path = CASES / name
    with pytest.raises(DescriptionError) as caught:
        load(path)

    message = str(caught.value)
    assert str(path) in message
    assert f": {key}: " in message
    assert reason in message
    assert caught.value.key == key


@pytest.mark.parametrize("name", [fault[0] for fault in FAULTS])
def test_case_builds_nothing(name, tmp_path):
    out_root = tmp_path / "build"
    with pytest.raises(DescriptionError):
        build(CASES / name, out_root=out_root)
    assert left_empty(out_root)


def test_unknown_kit_names_the_kit():
    with pytest.raises(DescriptionError, match="nokit"):
        load(CASES / "unknown_kit.yaml")


# a file that is not UTF-8 at all
def test_garbled_bytes(tmp_path):
    path = tmp_path / "garbled_bytes.yaml"
    path.write_bytes(GOOD.read_bytes().replace(b"tg1_p:", b"tg1_\xff\xfe:"))
    with pytest.raises(DescriptionError) as caught:
        load(path)
    assert str(path) in str(caught.value)


#----------------------------------------------------------------------
# Good and missing files
#----------------------------------------------------------------------

def test_good_description_loads():
    description = load(GOOD)
    assert description.cell == "tswitch"
    assert description.kit.name == "sky130"
    assert set(description.devices) == {"tg1_n", "tg1_p", "shunt_n", "shunt_p", "tg2_n", "tg2_p"}
    assert description.device("tg1_n").fingers == 8


def test_missing_file(tmp_path):
    path = tmp_path / "absent.yaml"
    with pytest.raises(DescriptionError) as caught:
        load(path)
    assert str(path) in str(caught.value)
    assert "cannot read" in str(caught.value)


#----------------------------------------------------------------------
# Just past each limit
#----------------------------------------------------------------------

# The least MOS width is the generator's 0.84 um, over the kit's 0.42 um
@pytest.mark.parametrize("key, value", [("width", 0.84), ("length", 0.15)])
def test_size_at_minimum_loads(tmp_path, key, value):
    description = load(variant(tmp_path, "tg1_n", key, value))
    assert getattr(description.device("tg1_n"), key) == value


@pytest.mark.parametrize("key, value", [("width", 0.835), ("length", 0.145)])
def test_size_under_minimum_fails(tmp_path, key, value):
    path = variant(tmp_path, "tg1_n", key, value)
    with pytest.raises(DescriptionError, match=f"devices.tg1_n.{key}: {value} um is under"):
        load(path)

    out_root = tmp_path / "build"
    with pytest.raises(DescriptionError):
        build(path, out_root=out_root)
    assert left_empty(out_root)
