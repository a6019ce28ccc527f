#----------------------------------------------------------------------
# test_series_body.py: series resistor body past its voltage limit
#----------------------------------------------------------------------

import math
import os
import re
from pathlib import Path

import pytest

from benchrun import run_at_tt
from embrik.cells import channel
from embrik.description import load

ROOT        = Path(__file__).resolve().parent.parent
DESCRIPTION = ROOT / "cells" / "sky130" / "amux4_switched.yaml"
MODELS      = "sky130A/libs.tech/combined/continuous/models_resistors.spice"
FITTED      = ("bp2", "bq2", "bp22", "bp23")


def kit_parameters():
    text = (Path(os.environ["PDK_ROOT"]) / MODELS).read_text()
    start = text.index(".subckt  sky130_fd_pr__res_xhigh_po ")
    block = text[start:text.index(".ends", start)]
    read = {name: float(value) for name, value in re.findall(r"\b(\w+) = (-?[\d.]+(?:e-?\d+)?)\b", block)
            if name in FITTED}
    assert set(read) == set(FITTED), read
    return read


def hand_limit(width, length, fitted):
    """Body voltage at which the kit's body resistance reaches zero, substrate at r1."""
    effective = length - 0.0592
    scale = (1 + fitted["bp22"] / width + fitted["bp23"] * min(0.2, effective - 0.5)
             * math.log(effective / width)) / effective
    ratio = (1 - fitted["bp2"]) / -fitted["bp2"]
    return math.sqrt(ratio ** 2 - 1) / (fitted["bq2"] * scale)


def test_body_turns_negative_at_the_hand_figure(tmp_path):
    series = load(DESCRIPTION).device("series_r")
    result = run_at_tt(tmp_path, "body", "series resistor body swept across its voltage limit", [
        f"Xr a b b {channel.resistor_model(series)} l={series.length}",
        "Ra a 0 1g",
        "Vbody xr.x0.t1 xr.x0.t2 0",
        "Rb b 0 1g",
        ".control",
        "dc Vbody 5 9 0.005",
        "let current = -i(Vbody)",
        "let sign = current lt 0",
        "meas dc limit when sign=0.5 rise=1",
        "echo \"limit_v = $&limit\"",
        ".endc",
    ])
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "limit_v" in result.figures, result.stdout[-2000:]
    hand = hand_limit(series.width, series.length, kit_parameters())
    print(f"series body: negative past {result.figures['limit_v']:.3f} V, hand {hand:.3f} V")
    assert result.figures["limit_v"] == pytest.approx(hand, rel=0.02)


def test_hand_limit_grows_with_length():
    fitted = kit_parameters()
    assert hand_limit(5.73, 0.8, fitted) == pytest.approx(7.03, abs=0.02)
    assert hand_limit(5.73, 1.6, fitted) > 1.8 * hand_limit(5.73, 0.8, fitted)
