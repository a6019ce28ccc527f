#----------------------------------------------------------------------
# test_channel.py: channel netlist and series resistor value
#----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from embrik import description as description_module
from embrik.cells import channel
from embrik.views import spice

GOOD = Path(__file__).resolve().parent.parent / "cells" / "sky130" / "channel.yaml"


@pytest.fixture(scope="module")
def text():
    description = description_module.load(GOOD)
    return spice.render(channel.netlist(description), source="channel.yaml")


def lines_of(text, circuit):
    body = text.split(f".subckt {circuit} ")[1].split(f".ends {circuit}")[0]
    return [line.split() for line in body.splitlines() if line.startswith("X")]


# top level
def test_channel_devices(text):
    lines = lines_of(text, "channel")
    clamps_n = [line for line in lines if "sky130_fd_pr__diode_pw2nd_05v5" in line]
    clamps_p = [line for line in lines if "sky130_fd_pr__diode_pd2nw_05v5" in line]
    assert len(clamps_n) == 2 and len(clamps_p) == 2
    assert all(line[1:3] == ["VSS", "IN"] for line in clamps_n)
    assert all(line[1:3] == ["IN", "VDD"] for line in clamps_p)
    assert all("area=20" in line and "perim=24" in line for line in clamps_n + clamps_p)

    resistor = [line for line in lines if line[0] == "Xseries_r"]
    assert resistor == [["Xseries_r", "IN", "X", "VSS", "sky130_fd_pr__res_xhigh_po_5p73", "l=0.8"]]

    switch = [line for line in lines if line[0] == "Xts"]
    assert switch[0][1:] == ["X", "M", "OUT", "T1", "T1B", "SH", "SHB", "T2", "T2B", "VDD", "VSS",
                             "channel_tswitch"]


def test_no_multiplier(text):
    assert not re.search(r"\bm\s*=", text)


def test_tswitch_defined_before_use(text):
    assert text.index(".subckt channel_tswitch ") < text.index(".subckt channel ")


# series resistor against the kit model
def test_series_resistor_at_tt(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = tmp_path / "resistor.sp"
    deck.write_text("\n".join([
        "* series resistor at tt",
        f".lib {library} tt",
        ".temp 27",
        "Va a 0 0.01",
        "X1 a 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=0.8",
        ".control", "op", "let ohms = 0.01 / abs(i(Va))", 'echo "ohms = $&ohms"', ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    figure = float(re.search(r"^ohms = (\S+)", result.stdout, re.MULTILINE).group(1))

    # body 2000 * (0.8 - 0.0592) / (5.73 - 0.056), heads 2 * 188.2 / (5.73 - 0.056 + 1.41)
    hand = 2000 * (0.8 - 0.0592) / 5.674 + 2 * 188.2 / 7.084
    assert figure == pytest.approx(hand, rel=0.02)
    assert figure < 365
