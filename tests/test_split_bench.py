#----------------------------------------------------------------------
# test_split_bench.py: study's Ron split on amux4 stand-ins
#----------------------------------------------------------------------

import pytest

from benchrun import CASES, ROOT, run

BENCH = ROOT / "studies" / "channel_sizing" / "benches" / "split.sp"
STAND_INS = CASES / "split"


def test_rising_stand_in_peaks_at_vdd(tmp_path):
    # hand figures at VDD, 10 mV across: M0 sits 8.7 mV above OUT, so TG2
    # reads 1000 + 1000 * 1.7987 ohm beside 300 and 100 ohm
    result = run(tmp_path, BENCH, STAND_INS / "rising.sp")
    assert result.returncode == 0, result.stdout[-2000:]
    figures = result.figures
    assert figures["split_level"] == pytest.approx(1.0)
    assert figures["split_resistor_ohm"] == pytest.approx(300, rel=1e-3)
    assert figures["split_tg1_ohm"] == pytest.approx(100, rel=1e-3)
    assert figures["split_tg2_ohm"] == pytest.approx(2798.7, rel=1e-3)
    assert figures["split_total_ohm"] == pytest.approx(3198.7, rel=1e-3)


def test_falling_stand_in_peaks_at_zero(tmp_path):
    # TG1 reads 1000 + 1000 * 1.8 ohm at an input of 0, so the first level
    # is the worst
    result = run(tmp_path, BENCH, STAND_INS / "falling.sp")
    assert result.returncode == 0, result.stdout[-2000:]
    figures = result.figures
    assert figures["split_level"] == pytest.approx(0.0)
    assert figures["split_tg1_ohm"] == pytest.approx(2800, rel=2e-3)
    assert figures["split_tg2_ohm"] == pytest.approx(200, rel=1e-3)
    assert figures["split_total_ohm"] == pytest.approx(3300, rel=2e-3)


@pytest.mark.parametrize("stand_in, message", [
    ("nomid.sp", "node m0"),
    ("offset.sp", "false operating point"),
])
def test_broken_stand_ins_stop_the_run(tmp_path, stand_in, message):
    result = run(tmp_path, BENCH, STAND_INS / stand_in)
    assert result.returncode != 0
    assert any(message in line for line in result.errors())
    assert "split_total_ohm" not in result.figures
