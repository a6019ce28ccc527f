#----------------------------------------------------------------------
# test_qinj_edge_bench.py: qinj_edge bench on behavioural amux4 stand-ins
#----------------------------------------------------------------------

import re

import pytest

from benchrun import BENCHES, CASES, run

BENCH  = BENCHES / "qinj_edge.sp"
EDGE   = CASES / "qinj_edge"
VDD    = 1.8
LEVEL  = 0.5 * VDD
LOAD   = 10e-12
KICK   = 27.78e-15
HALF   = 13.89e-15
QUIET  = 0.5


# one full swing across a kick capacitor, shared with the load and the others
def shared(kick, *others):
    return kick * VDD * LOAD / (LOAD + kick + sum(others)) * 1e15


KICK_FC = shared(KICK)


def bench(tmp_path, **values):
    text = BENCH.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^(\.param {name}\s+= ).*$", rf"\g<1>{value}", text, flags=re.MULTILINE)
        assert count == 1, name
    deck = tmp_path / "qinj_edge.sp"
    deck.write_text(text)
    return deck


def edited(tmp_path, source, *swaps):
    text = source.read_text()
    for old, new in swaps:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    target = tmp_path / source.name
    target.write_text(text)
    return target


# m0 follows OUT in the stand-ins that show a sign, so M's extremes give
# OUT's rise and fall from the level, in fC on the load
def rise(result, level=LEVEL):
    return (result.figures["m_high_v"] - level) * LOAD * 1e15


def fall(result, level=LEVEL):
    return (level - result.figures["m_low_v"]) * LOAD * 1e15


def assert_failed(result, start=""):
    assert result.returncode != 0, result.stdout[-2000:]
    assert any(line.startswith(f"error: {start}") for line in result.errors()), result.stdout[-2000:]
    assert "charge_fc" not in result.figures


#----------------------------------------------------------------------
# Known kicks
#----------------------------------------------------------------------

def test_en_falling_reads_known_kick(tmp_path):
    result = run(tmp_path, BENCH, EDGE / "en_open.sp")
    assert result.returncode == 0, result.stdout[-2000:]
    assert result.figures["qinj_edge_form"] == 1
    assert result.figures["charge_fc"] == pytest.approx(KICK_FC, rel=0.02)
    assert fall(result) == pytest.approx(KICK_FC, rel=0.02)
    assert rise(result) < QUIET


# en_close.sp closes its switch 300 ns after EN, so the kick at 50 ns
# lands on an open channel either way
@pytest.mark.parametrize("enabled, rising", [(0, True), (1, False)])
def test_kick_of_either_sign(tmp_path, enabled, rising):
    result = run(tmp_path, bench(tmp_path, enabled=enabled), EDGE / "en_close.sp")
    assert result.returncode == 0, result.stdout[-2000:]
    kick, other = (rise(result), fall(result)) if rising else (fall(result), rise(result))
    assert result.figures["charge_fc"] == pytest.approx(KICK_FC, rel=0.02)
    assert kick == pytest.approx(KICK_FC, rel=0.02)
    assert other < 0.2 * KICK_FC


# OUT rises on t1_0 and returns, then falls on t2b_0 and returns
@pytest.mark.parametrize("up, down", [(KICK, HALF), (HALF, KICK)])
def test_largest_excursion_in_either_order(tmp_path, up, down):
    stand_in = edited(tmp_path, EDGE / "two_kicks.sp",
                      ("t1_0   out  27.78f", f"t1_0   out  {up * 1e15:g}f"),
                      ("t2b_0  out  13.89f", f"t2b_0  out  {down * 1e15:g}f"))
    result = run(tmp_path, BENCH, stand_in)
    assert result.returncode == 0, result.stdout[-2000:]
    assert rise(result) == pytest.approx(shared(up, down), rel=0.02)
    assert fall(result) == pytest.approx(shared(down, up), rel=0.02)
    assert result.figures["charge_fc"] == pytest.approx(max(shared(up, down), shared(down, up)), rel=0.02)


def test_level_sets_every_input(tmp_path):
    result = run(tmp_path, bench(tmp_path, level=0.25), EDGE / "en_open.sp")
    assert result.returncode == 0, result.stdout[-2000:]
    assert result.figures["m_high_v"] == pytest.approx(0.25 * VDD, abs=1e-4)
    assert fall(result, 0.25 * VDD) == pytest.approx(KICK_FC, rel=0.02)


# Each form reads the same kick, the Gear form with steps of 2 ns
def test_gear_form_reads_the_same_kick(tmp_path):
    deck = edited(tmp_path, BENCH, ("foreach form 1 2", "foreach form 2"))
    result = run(tmp_path, deck, EDGE / "en_open.sp")
    assert result.returncode == 0, result.stdout[-2000:]
    assert result.figures["qinj_edge_form"] == 2
    assert result.figures["charge_fc"] == pytest.approx(KICK_FC, rel=0.02)


def test_supply_reads_through_trapezoidal_ringing(tmp_path):
    result = run(tmp_path, BENCH, EDGE / "ringing.sp")
    assert result.returncode == 0, result.stdout[-2000:]
    assert result.figures["qinj_edge_form"] == 1
    assert result.figures["end_idd_na"] == pytest.approx(1000, rel=0.01)


#----------------------------------------------------------------------
# Select lines
#----------------------------------------------------------------------

# selects.sp kicks 27.78 fF after S0 and 13.89 fF after S1, and draws
# 1 uA from VDD for S0 high, 2 uA for S1 and 4 uA for EN
@pytest.mark.parametrize("address, enabled, toggle, kick, rising, end_na", [
    (1, 1, 0, KICK, False, 4000),
    (2, 0, 1, HALF, False, 0),
    (0, 1, 1, HALF, True,  6000),
])
def test_address_and_toggle_move_their_lines(tmp_path, address, enabled, toggle, kick, rising, end_na):
    deck = bench(tmp_path, address=address, enabled=enabled, toggle=toggle)
    result = run(tmp_path, deck, EDGE / "selects.sp")
    assert result.returncode == 0, result.stdout[-2000:]
    expected = shared(kick, KICK + HALF - kick)
    kicked, other = (rise(result), fall(result)) if rising else (fall(result), rise(result))
    assert result.figures["charge_fc"] == pytest.approx(expected, rel=0.02)
    assert kicked == pytest.approx(expected, rel=0.02)
    assert other < QUIET
    assert result.figures["end_idd_na"] == pytest.approx(end_na, abs=0.01)


# With EN low throughout, an address change leaves every sequencer idle
# and the window runs from the edge
@pytest.mark.parametrize("enabled", [0, 1])
def test_idle_lines_pass_only_with_en_low(tmp_path, enabled):
    result = run(tmp_path, bench(tmp_path, enabled=enabled, toggle=0), EDGE / "quiet.sp")
    if enabled:
        assert_failed(result, "no sequencer line moved")
    else:
        assert result.returncode == 0, result.stdout[-2000:]
        assert result.figures["charge_fc"] == pytest.approx(KICK_FC, rel=0.02)


#----------------------------------------------------------------------
# Readiness and window
#----------------------------------------------------------------------

# OUT closes to x0 through an offset, against a 1 mV limit at the edge
@pytest.mark.parametrize("offset, passes", [("0.9m", True), ("1.1m", False)])
def test_readiness_just_past_its_limit(tmp_path, offset, passes):
    stand_in = edited(tmp_path, EDGE / "offset_out.sp", ("tap  0.9m", f"tap  {offset}"))
    result = run(tmp_path, BENCH, stand_in)
    if passes:
        assert result.returncode == 0, result.stdout[-2000:]
        assert result.figures["charge_fc"] == pytest.approx(KICK_FC, rel=0.02)
    else:
        assert_failed(result, "OUT stands")


# EN falls at 12.1 us and the run ends 12 us later, so t2_3 leaves
# exactly 1 us of window at a delay of 11 us
@pytest.mark.parametrize("delay, passes", [("10.98u", True), ("11.02u", False)])
def test_window_just_past_its_limit(tmp_path, delay, passes):
    stand_in = edited(tmp_path, EDGE / "late_line.sp", ("td=11u", f"td={delay}"))
    result = run(tmp_path, BENCH, stand_in)
    if passes:
        assert result.returncode == 0, result.stdout[-2000:]
        assert result.figures["charge_fc"] == pytest.approx(KICK_FC, rel=0.02)
    else:
        assert_failed(result, "a line switches")


#----------------------------------------------------------------------
# Broken stand-ins
#----------------------------------------------------------------------

@pytest.mark.parametrize("case", ["no_x0.sp", "x_offset.sp"])
def test_x_out_of_place_fails(tmp_path, case):
    assert_failed(run(tmp_path, BENCH, EDGE / case))


def test_missing_m_node_fails(tmp_path):
    result = run(tmp_path, BENCH, EDGE / "no_m.sp")
    assert_failed(result, "amux4 has no node m3")


def test_missing_sequencer_line_fails(tmp_path):
    stand_in = edited(tmp_path, EDGE / "en_open.sp", ("Rt2b_3  t2b_3  0    1\n", ""))
    result = run(tmp_path, BENCH, stand_in)
    assert_failed(result, "amux4 has no node t2b_3")
