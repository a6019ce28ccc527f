#----------------------------------------------------------------------
# test_ronmm_bench.py: ronmm bench on behavioural amux4 stand-ins
#----------------------------------------------------------------------

import pytest

from benchrun import BENCHES, CASES, run

BENCH = BENCHES / "ronmm.sp"
RONMM = CASES / "ronmm"


def channels(figures):
    return [figures[f"ron_channel{index}_mid_ohm"] for index in range(4)]


@pytest.mark.parametrize("case, ohms, delta", [
    ("spread.sp",    [1000, 1100, 950, 1020], 150),
    ("reordered.sp", [1020, 950, 1100, 1000], 150),
    ("equal.sp",     [1000, 1000, 1000, 1000], 0),
])
def test_channels_and_spread(tmp_path, case, ohms, delta):
    result = run(tmp_path, BENCH, RONMM / case)
    assert result.returncode == 0, result.stderr
    assert channels(result.figures) == pytest.approx(ohms, rel=1e-3)
    assert result.figures["ron_delta_ohm"] == pytest.approx(delta, rel=1e-3, abs=1e-3)


# 1000 + 1000 * 0.9 ohm only if the inputs sit at VDD/2
def test_inputs_sit_at_half_supply(tmp_path):
    result = run(tmp_path, BENCH, RONMM / "level.sp")
    assert result.returncode == 0, result.stderr
    assert channels(result.figures) == pytest.approx([1900] * 4, rel=1e-3)


#----------------------------------------------------------------------
# Broken stand-ins
#----------------------------------------------------------------------

def test_missing_port_fails(tmp_path):
    result = run(tmp_path, BENCH, RONMM / "wrong_ports.sp")
    assert result.returncode != 0
    assert result.printed == []


def test_open_channel_is_not_read(tmp_path):
    result = run(tmp_path, BENCH, RONMM / "open.sp")
    assert result.returncode != 0
    assert "ron_channel2_mid_ohm" not in result.figures
    assert "ron_delta_ohm" not in result.figures


def test_offset_node_stops_the_run(tmp_path):
    result = run(tmp_path, BENCH, RONMM / "offset.sp")
    assert result.returncode != 0
    assert result.errors()
    assert "ron_delta_ohm" not in result.figures
