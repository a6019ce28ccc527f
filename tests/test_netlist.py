#----------------------------------------------------------------------
# test_netlist.py: tswitch SPICE netlist
#----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from embrik.cells import tswitch
from embrik.description import load
from embrik.layout.mos import dummy_count
from embrik.views import spice

GOOD = Path(__file__).parent.parent / "cells" / "sky130" / "tswitch.yaml"

GATES = {"tg1_n": "T1", "tg1_p": "T1B", "shunt_n": "SH", "shunt_p": "SHB", "tg2_n": "T2", "tg2_p": "T2B"}
BODIES = {"nmos": "VSS", "pmos": "VDD"}


@pytest.fixture(scope="module")
def description():
    return load(GOOD)


@pytest.fixture(scope="module")
def text(description):
    return spice.render(tswitch.netlist(description), source=GOOD.as_posix())


def instance_lines(text, device):
    """Fields of each X line of a device: name, drain, gate, source, body, model."""
    return [line.split()[:6] for line in text.splitlines() if line.startswith(f"X{device}_")]


def test_no_multiplier(text):
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_ports(text):
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    assert header.split()[2:] == ["IN", "M", "OUT", "T1", "T1B", "SH", "SHB", "T2", "T2B", "VDD", "VSS"]


def test_one_line_per_finger(text, description):
    total = 0
    for name, size in description.devices.items():
        expected = size.fingers + 2 * dummy_count(description.kit, size.length)
        assert len(instance_lines(text, name)) == expected, name
        total += expected
    assert sum(line.startswith("X") for line in text.splitlines()) == total


def test_dummies_off(text, description):
    for name, size in description.devices.items():
        dummies = dummy_count(description.kit, size.length)
        lines = instance_lines(text, name)
        for line in lines[:dummies] + lines[dummies + size.fingers:]:
            _, drain, gate, source, body, _ = line
            assert drain == source, line
            assert gate == body == BODIES[size.kind], line


def test_active_gates(text, description):
    for name, size in description.devices.items():
        dummies = dummy_count(description.kit, size.length)
        for line in instance_lines(text, name)[dummies:dummies + size.fingers]:
            _, drain, gate, source, body, model = line
            assert gate == GATES[name], line
            assert drain != source, line
            assert body == BODIES[size.kind], line
            assert model == size.model, line


def test_render_refuses_multiplier(description):
    netlist = tswitch.netlist(description)
    netlist["instances"][0]["m"] = 2
    with pytest.raises(ValueError, match="m="):
        spice.render(netlist, source=GOOD.as_posix())
