#----------------------------------------------------------------------
# test_ron_staircase.py: checks on ron.sp's two Ron staircases
#----------------------------------------------------------------------

import pytest

from benchrun import BENCHES, CASES, run

BENCH = BENCHES / "ron.sp"
RON   = CASES / "ron"
FLAT  = [1000, 1500, 1990, 1200]


def with_text(tmp_path, case, old, new):
    text = (RON / case).read_text()
    assert text.count(old) == 1, old
    stand_in = tmp_path / case
    stand_in.write_text(text.replace(old, new))
    return stand_in


def channels(result):
    return [result.figures.get(f"ron_channel{channel}_ohm") for channel in range(4)]


#----------------------------------------------------------------------
# Bounds on each reading
#----------------------------------------------------------------------

# sh_0 off its rail by the same amount whichever channel is closed
@pytest.mark.parametrize("volts, passes", [(0.09, True), (0.11, False)])
def test_gate_line_just_past_its_bound(tmp_path, volts, passes):
    stand_in = with_text(tmp_path, "flat.sp", "Bsh_0   sh_0   0  V = ", f"Bsh_0   sh_0   0  V = {volts:g} + ")
    result = run(tmp_path, BENCH, stand_in)
    assert (result.returncode == 0) == passes, result.stdout[-2000:]
    if passes:
        assert channels(result) == pytest.approx(FLAT, rel=1e-3)
    else:
        assert "ron_ohm" not in result.figures
        assert any("gate lines stray" in line for line in result.errors())


def test_missing_gate_lines_fail(tmp_path):
    result = run(tmp_path, BENCH, RON / "unlined.sp")
    assert result.returncode != 0
    assert "ron_ohm" not in result.figures
    assert "error: the gate lines of channel 0 cannot be read" in result.stdout


# x0 leaves in0 by 90 or 110 mV once the bypass has fallen away
@pytest.mark.parametrize("millivolts, passes", [(90, True), (110, False)])
def test_resistor_drop_just_past_its_bound(tmp_path, millivolts, passes):
    stand_in = with_text(tmp_path, "offset.sp", "200n 90m)", f"200n {millivolts}m)")
    result = run(tmp_path, BENCH, stand_in)
    assert (result.returncode == 0) == passes, result.stdout[-2000:]
    if passes:
        assert channels(result) == pytest.approx(FLAT, rel=1e-3)
    else:
        assert any("a series resistor carries" in line for line in result.errors())


# x0 hangs on 1 Mohm, so the bypass carries nearly all of the pull, which
# stops at 10 ns
@pytest.mark.parametrize("milliamps, passes", [(9, True), (11, False)])
def test_bypass_current_just_past_its_bound(tmp_path, milliamps, passes):
    stand_in = with_text(tmp_path, "pulled.sp", "PWL(0 1m 10n 1m 11n 0)",
                         f"PWL(0 {milliamps:g}m 10n {milliamps:g}m 11n 0)")
    result = run(tmp_path, BENCH, stand_in)
    assert (result.returncode == 0) == passes, result.stdout[-2000:]
    if passes:
        assert channels(result) == pytest.approx(FLAT, rel=1e-3)
    else:
        assert "error: no solver holds every bypass of channel 0 under 10 mA at level 0" in result.stdout


#----------------------------------------------------------------------
# Settling and the two staircases
#----------------------------------------------------------------------

# Channel 0's conductance follows its input through 1 us, so each 18 mV
# step still moves the reading between 3 and 5 us into its dwell. The
# gain of 1.0 moves it by about 0.09 % at level 0, and 1.2 by 0.11 %.
@pytest.mark.parametrize("gain, passes", [(1.0, True), (1.2, False)])
def test_settling_just_past_its_bound(tmp_path, gain, passes):
    stand_in = with_text(tmp_path, "lagging.sp", "(1 + 1.0 * V(lag))", f"(1 + {gain:g} * V(lag))")
    result = run(tmp_path, BENCH, stand_in)
    assert (result.returncode == 0) == passes, result.stdout[-2000:]
    if passes:
        assert result.figures["ron_channel0_ohm"] == pytest.approx(1000, rel=1e-3)
    else:
        assert any("still settles by" in line for line in result.errors())


# The latch on in0 sets near 1.1 V on the climb and clears near 0.8 V on
# the descent, so between them the two staircases read channel 0 apart,
# by about 0.9 % with 0.021 and 1.1 % with 0.026.
@pytest.mark.parametrize("share, passes", [(0.021, True), (0.026, False)])
def test_staircases_apart_just_past_their_bound(tmp_path, share, passes):
    stand_in = with_text(tmp_path, "latched.sp", "(1 + 0.021 * V(q) / 1.8)", f"(1 + {share:g} * V(q) / 1.8)")
    result = run(tmp_path, BENCH, stand_in)
    assert (result.returncode == 0) == passes, result.stdout[-2000:]
    if passes:
        assert channels(result)[1:] == pytest.approx(FLAT[1:], rel=1e-3)
    else:
        assert any("the two staircases of channel 0 differ by" in line for line in result.errors())
