#----------------------------------------------------------------------
# test_qinj_channel_bench.py: qinj_channel bench on behavioural stand-ins
#----------------------------------------------------------------------

import math
import re

import pytest

from benchrun import CASES, ROOT, run

BENCH  = ROOT / "studies" / "channel_sizing" / "benches" / "qinj_channel.sp"
QINJ   = CASES / "qinj_channel"
VDD    = 1.8
LOAD   = 10e-12
KICK   = 27.78e-15
LEVELS = (0, 50, 100)
EDGE   = re.compile(r"^charge_(close|open)_level(\d+)_fc$")

# one full swing across the kick capacitor, shared with the load
KICK_FC  = KICK * VDD * LOAD / (LOAD + KICK) * 1e15
QUIET_FC = 0.5


def edited(source, target, old, new):
    text = source.read_text()
    assert text.count(old) == 1, old
    target.write_text(text.replace(old, new))
    return target


def edges(result):
    read = {}
    for name, value in result.printed:
        match = EDGE.match(name)
        if match:
            read[match.group(1), int(match.group(2))] = value
    return read


#----------------------------------------------------------------------
# Known kicks
#----------------------------------------------------------------------

# T2 rises on closing and T2B falls, so the two kick OUT in opposite senses
@pytest.mark.parametrize("case", ["t2_kick.sp", "t2b_kick.sp"])
def test_kick_of_either_sign(tmp_path, case):
    result = run(tmp_path, BENCH, QINJ / case)
    assert result.returncode == 0, result.stderr
    read = edges(result)
    assert sorted(read) == sorted((edge, level) for edge in ("close", "open") for level in LEVELS)
    for key, charge in read.items():
        assert charge == pytest.approx(KICK_FC, rel=0.02), key
    assert result.figures["charge_fc"] == pytest.approx(KICK_FC, rel=0.02)


# 27.78 fF reads 49.87 fC and 28.00 fF 50.26 fC
@pytest.mark.parametrize("kick, below", [(27.78e-15, True), (28.00e-15, False)])
def test_just_either_side_of_the_row(tmp_path, kick, below):
    stand_in = edited(QINJ / "t2_kick.sp", tmp_path / "t2_kick.sp", "27.78f", f"{kick * 1e15:.2f}f")
    result = run(tmp_path, BENCH, stand_in)
    assert result.returncode == 0, result.stderr
    hand = kick * VDD * LOAD / (LOAD + kick) * 1e15
    assert result.figures["charge_fc"] == pytest.approx(hand, rel=0.01)
    assert (result.figures["charge_fc"] < 50) == below


# Through 1 kohm to IN, a kick across Ck from a ramp of T seconds peaks
# at Ck VDD / T R (1 - exp(-T / tau)), with tau = R (Cl + Ck). T1 rises
# on closing in 50 ns and falls on opening in 10 ns, and T1B the other
# way round, so the worst edge is the opening one for T1 and the
# closing one for T1B.
def peak_fc(ramp):
    tau = 1e3 * (LOAD + KICK)
    return KICK * VDD / ramp * 1e3 * (1 - math.exp(-ramp / tau)) * LOAD * 1e15


@pytest.mark.parametrize("line, worst", [("T1", "open"), ("T1B", "close")])
def test_worst_edge_in_either_order(tmp_path, line, worst):
    bench = tmp_path / "qinj_ramps.sp"
    bench.write_text(BENCH.read_text())
    for old, new in ((".param t1_close  = 36.4n", ".param t1_close  = 40n"),
                     (".param t1b_close = 7.2n",  ".param t1b_close = 8n"),
                     (".param t1_open   = 9.8n",  ".param t1_open   = 8n"),
                     (".param t1b_open  = 18.1n", ".param t1b_open  = 40n")):
        edited(bench, bench, old, new)
    stand_in = edited(QINJ / "leaky_kick.sp", tmp_path / "leaky_kick.sp", "Ckick   T1     OUT",
                      f"Ckick   {line:<6} OUT")
    result = run(tmp_path, bench, stand_in)
    assert result.returncode == 0, result.stderr
    read = edges(result)

    slow, fast = peak_fc(50e-9), peak_fc(10e-9)
    assert fast > 3 * slow
    for level in LEVELS:
        assert read[worst, level] == pytest.approx(fast, rel=0.02)
        assert read[{"open": "close", "close": "open"}[worst], level] == pytest.approx(slow, rel=0.02)
    assert result.figures["charge_fc"] == pytest.approx(fast, rel=0.02)


#----------------------------------------------------------------------
# Window after the last line
#----------------------------------------------------------------------

# BC finishes last on closing. A kick 900 ns behind it lies inside the
# window, and one 2 us behind it starts after the window has closed.
@pytest.mark.parametrize("delay, counted", [("900n", True), ("2u", False)])
def test_window_follows_last_line(tmp_path, delay, counted):
    stand_in = edited(QINJ / "window.sp", tmp_path / "window.sp", "td=900n", f"td={delay}")
    result = run(tmp_path, BENCH, stand_in)
    assert result.returncode == 0, result.stderr
    read = edges(result)
    for level in LEVELS:
        if counted:
            assert read["close", level] == pytest.approx(KICK_FC, rel=0.02)
        else:
            assert read["close", level] < QUIET_FC


# Body rises of 1.4 us end the opening edge's window at 9.75 us, and of
# 1.5 us push the closing edge's window past the opening edge at 5 us.
@pytest.mark.parametrize("rise, fits", [("1.4u", True), ("1.5u", False)])
def test_slow_line_overruns_window(tmp_path, rise, fits):
    bench = edited(BENCH, tmp_path / "qinj_slow.sp", ".param body_rise = 590n",
                   f".param body_rise = {rise}")
    result = run(tmp_path, bench, QINJ / "t2_kick.sp")
    overruns = [line for line in result.errors() if "too late for its window" in line]
    if fits:
        assert result.returncode == 0, result.stderr
        assert overruns == []
        assert result.figures["charge_fc"] == pytest.approx(KICK_FC, rel=0.02)
    else:
        assert result.returncode != 0
        assert any(line.startswith("error: the close edge") for line in overruns)
        assert "charge_fc" not in result.figures


#----------------------------------------------------------------------
# Precharge
#----------------------------------------------------------------------

# Without the precharge, closing onto IN at VDD would move OUT by 1.8 V
def test_precharged_out_closes_quietly(tmp_path):
    result = run(tmp_path, BENCH, QINJ / "closing.sp")
    assert result.returncode == 0, result.stderr
    for key, charge in edges(result).items():
        assert charge < QUIET_FC, key


#----------------------------------------------------------------------
# Broken stand-ins
#----------------------------------------------------------------------

def test_missing_port_fails(tmp_path):
    result = run(tmp_path, BENCH, QINJ / "wrong_ports.sp")
    assert result.returncode != 0
    assert "charge_fc" not in result.figures


def test_resistor_node_off_by_one_volt_fails(tmp_path):
    result = run(tmp_path, BENCH, QINJ / "offset.sp")
    assert result.returncode != 0
    assert result.errors()
    assert "charge_fc" not in result.figures
