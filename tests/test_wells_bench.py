#----------------------------------------------------------------------
# test_wells_bench.py: study's well settling on amux4 stand-ins
#----------------------------------------------------------------------

import math

import pytest

from benchrun import CASES, ROOT, run

BENCH = ROOT / "studies" / "channel_sizing" / "benches" / "wells.sp"
STAND_INS = CASES / "wells"

# A 1 us well that starts 0.9 V from its node, the others at 0.5 us: the
# switches close 0.5 ns after the EN edge.
EXPECTED = {delay: 900 * math.exp(-(delay * 1e-6 - 0.5e-9) / 1e-6) for delay in (1, 2, 3, 4, 6)}


@pytest.mark.parametrize("stand_in", ["settling.sp", "settling_tg2.sp"])
def test_slowest_well_sets_the_offset(tmp_path, stand_in):
    result = run(tmp_path, BENCH, STAND_INS / stand_in)
    assert result.returncode == 0, result.stdout[-2000:]
    for delay, millivolts in EXPECTED.items():
        assert result.figures[f"wells_offset_{delay}us_mv"] == pytest.approx(millivolts, rel=0.01)


@pytest.mark.parametrize("stand_in, message", [
    ("nowell.sp", "not in the netlist"),
    ("offset.sp", "false operating point"),
])
def test_broken_stand_ins_stop_the_run(tmp_path, stand_in, message):
    result = run(tmp_path, BENCH, STAND_INS / stand_in)
    assert result.returncode != 0
    assert any(message in line for line in result.errors())
    assert not [name for name in result.figures if name.startswith("wells_offset")]
