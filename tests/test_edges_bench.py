#----------------------------------------------------------------------
# test_edges_bench.py: study's TG2 edge times on amux4 stand-ins
#----------------------------------------------------------------------

import pytest

from benchrun import CASES, ROOT, run

BENCH = ROOT / "studies" / "channel_sizing" / "benches" / "edges.sp"
STAND_INS = CASES / "edges"


def test_linear_ramps_read_80_percent_of_their_length(tmp_path):
    # 10 to 90 % of a linear ramp is 0.8 of its length, and rise and fall
    # are unequal in both directions so that a swapped edge shows
    result = run(tmp_path, BENCH, STAND_INS / "ramps.sp")
    assert result.returncode == 0, result.stdout[-2000:]
    figures = result.figures
    assert figures["edges_close_t2_rise_ns"] == pytest.approx(160, rel=0.02)
    assert figures["edges_close_t2b_fall_ns"] == pytest.approx(80, rel=0.02)
    assert figures["edges_open_t2_fall_ns"] == pytest.approx(80, rel=0.02)
    assert figures["edges_open_t2b_rise_ns"] == pytest.approx(160, rel=0.02)


@pytest.mark.parametrize("stand_in, message", [
    ("stuck.sp", "not high"),
    ("offset.sp", "false operating point"),
])
def test_broken_stand_ins_stop_the_run(tmp_path, stand_in, message):
    result = run(tmp_path, BENCH, STAND_INS / stand_in)
    assert result.returncode != 0
    assert any(message in line for line in result.errors())
    assert not [name for name in result.figures if name.startswith("edges_")]
