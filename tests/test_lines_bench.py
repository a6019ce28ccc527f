#----------------------------------------------------------------------
# test_lines_bench.py: RC line charge benches on behavioural stand-ins
#----------------------------------------------------------------------

import math
import re

import pytest

from benchrun import CASES, ROOT, run

STUDY  = ROOT / "studies" / "channel_sizing" / "benches"
FIXED  = STUDY / "lines_fixed.sp"
PAIRED = STUDY / "lines_paired.sp"
LINES  = CASES / "lines"
VDD    = 1.8
LOAD   = 10e-12
KICK   = 27.78e-15
LEVELS = (0, 50, 100)
EDGES  = ("close", "open")
FIGURE = re.compile(r"^(\w+?)_(close|open)_level(\d+)_(fc|ns|v)$")
EVERY  = sorted((edge, level) for edge in EDGES for level in LEVELS)

# one full swing across the kick capacitor, shared with the load
KICK_FC  = KICK * VDD * LOAD / (LOAD + KICK) * 1e15
QUIET_FC = 0.5

# stand-in kit figures
SQUARE     = 2000
WIDTH      = 0.35 - 0.056
MIM        = 2e-15
TEN_NINETY = math.log(9)

BENCHES = pytest.mark.parametrize("bench", [FIXED, PAIRED], ids=["fixed", "paired"])


def edited(source, target, old, new):
    text = source.read_text()
    assert text.count(old) == 1, old
    target.write_text(text.replace(old, new))
    return target


def with_parameters(source, target, **values):
    text = source.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^(\.param {name} +)= .*$", rf"\g<1>= {value}", text,
                              flags=re.MULTILINE)
        assert count == 1, name
    target.write_text(text)
    return target


def per_edge(result, kind):
    read = {}
    for name, value in result.printed:
        match = FIGURE.match(name)
        if match and match.group(1) == kind:
            read[match.group(2), int(match.group(3))] = value
    return read


def resistance(length):
    return SQUARE * length / WIDTH


#----------------------------------------------------------------------
# Known kicks
#----------------------------------------------------------------------

# lines_fixed ties T2D to T2 and T2BD to T2B, so every line kicks in both
@BENCHES
@pytest.mark.parametrize("case", ["t2_kick.sp", "t2b_kick.sp", "t2d_kick.sp", "t2bd_kick.sp"])
def test_kick_from_each_tg2_line(tmp_path, bench, case):
    result = run(tmp_path, bench, LINES / case)
    assert result.returncode == 0, result.stderr
    read = per_edge(result, "charge")
    assert sorted(read) == EVERY
    for key, charge in read.items():
        assert charge == pytest.approx(KICK_FC, rel=0.02), key
    assert result.figures["charge_fc"] == pytest.approx(KICK_FC, rel=0.02)


# 27.78 fF reads 49.87 fC and 28.00 fF 50.26 fC
@BENCHES
@pytest.mark.parametrize("kick, below", [(27.78e-15, True), (28.00e-15, False)])
def test_just_either_side_of_the_row(tmp_path, bench, kick, below):
    stand_in = edited(LINES / "t2_kick.sp", tmp_path / "t2_kick.sp", "27.78f", f"{kick * 1e15:.2f}f")
    result = run(tmp_path, bench, stand_in)
    assert result.returncode == 0, result.stderr
    hand = kick * VDD * LOAD / (LOAD + kick) * 1e15
    assert result.figures["charge_fc"] == pytest.approx(hand, rel=0.01)
    assert (result.figures["charge_fc"] < 50) == below


# levels.sp kicks fully at level 0, by half at level 100 and not at level 50
@BENCHES
@pytest.mark.parametrize("low, high", [("1.0", "0.5"), ("0.5", "1.0")])
def test_worst_level_in_either_order(tmp_path, bench, low, high):
    stand_in = edited(LINES / "levels.sp", tmp_path / "levels.sp",
                      "? 1.0 : (V(IN) > 0.75 * V(VDD) ? 0.5 :",
                      f"? {low} : (V(IN) > 0.75 * V(VDD) ? {high} :")
    result = run(tmp_path, bench, stand_in)
    assert result.returncode == 0, result.stderr
    read = per_edge(result, "charge")
    for edge in EDGES:
        assert read[edge, 0] == pytest.approx(KICK_FC * float(low), rel=0.02)
        assert read[edge, 50] < QUIET_FC
        assert read[edge, 100] == pytest.approx(KICK_FC * float(high), rel=0.02)
    assert result.figures["charge_fc"] == pytest.approx(KICK_FC, rel=0.02)


#----------------------------------------------------------------------
# TG2 ramps
#----------------------------------------------------------------------

# The stand-in leaves the lines unloaded, so each is its resistor into its MIM
@pytest.mark.parametrize("length, side, side_b", [(25, 20, 24), (40, 15, 18)])
def test_fixed_ramps_follow_resistor_and_capacitor(tmp_path, length, side, side_b):
    bench = with_parameters(FIXED, tmp_path / "lines_ramps.sp", r_t2=length, c_t2=side, c_t2b=side_b)
    result = run(tmp_path, bench, LINES / "quiet.sp")
    assert result.returncode == 0, result.stderr
    hand_t2 = TEN_NINETY * resistance(length) * MIM * side * side * 1e9
    hand_t2b = TEN_NINETY * resistance(length) * MIM * side_b * side_b * 1e9
    for line, hand in (("ramp_t2", hand_t2), ("ramp_t2b", hand_t2b)):
        read = per_edge(result, line)
        assert sorted(read) == EVERY
        for key, ramp in read.items():
            assert ramp == pytest.approx(hand, rel=0.05), (line, key)


# gates.sp loads each line in proportion to its gate width and drives M
# with both pairs' departures from antiphase, which stays near zero
# only while each dummy's line tracks its device's line.
def test_paired_lines_track(tmp_path):
    bench = with_parameters(PAIRED, tmp_path / "lines_pairs.sp", r_n=100, r_p=65)
    result = run(tmp_path, bench, LINES / "gates.sp")
    assert result.returncode == 0, result.stderr
    hand_t2 = TEN_NINETY * resistance(100) * 98e-15 * 1e9
    hand_t2b = TEN_NINETY * resistance(65) * 154e-15 * 1e9
    for line, hand in (("ramp_t2", hand_t2), ("ramp_t2b", hand_t2b)):
        read = per_edge(result, line)
        assert sorted(read) == EVERY
        for key, ramp in read.items():
            assert ramp == pytest.approx(hand, rel=0.05), (line, key)
    lows, highs = per_edge(result, "m_low"), per_edge(result, "m_high")
    assert sorted(lows) == sorted(highs) == EVERY
    for key in EVERY:
        assert lows[key] > -0.02, key
        assert highs[key] < 0.02, key


#----------------------------------------------------------------------
# M and the TG1 share
#----------------------------------------------------------------------

@BENCHES
def test_m_dip_in_closing_edge(tmp_path, bench):
    result = run(tmp_path, bench, LINES / "dip.sp")
    assert result.returncode == 0, result.stderr
    lows, highs = per_edge(result, "m_low"), per_edge(result, "m_high")
    assert sorted(lows) == sorted(highs) == EVERY
    for level in LEVELS:
        held = VDD * level / 100
        assert lows["close", level] == pytest.approx(held - 0.4, abs=0.01)
        assert highs["close", level] == pytest.approx(held, abs=0.01)
        assert lows["open", level] == pytest.approx(held, abs=0.01)
        assert highs["open", level] == pytest.approx(held, abs=0.01)


# T1 moves only inside the TG1 share and T2 only outside it
@BENCHES
@pytest.mark.parametrize("case, inside", [("t1_kick.sp", True), ("t2_kick.sp", False)])
def test_tg1_share(tmp_path, bench, case, inside):
    result = run(tmp_path, bench, LINES / case)
    assert result.returncode == 0, result.stderr
    read = per_edge(result, "tg1")
    assert sorted(read) == EVERY
    for key, share in read.items():
        if inside:
            assert share == pytest.approx(KICK_FC, rel=0.02), key
        else:
            assert share < QUIET_FC, key
    assert result.figures["charge_fc"] == pytest.approx(KICK_FC, rel=0.02)


# The stage requests are read from each run, so a shorter stage keeps
# the TG1 share on TG1's own edge
@BENCHES
def test_tg1_share_follows_stage(tmp_path, bench):
    shorter = with_parameters(bench, tmp_path / "lines_stage.sp", stage="900n")
    result = run(tmp_path, shorter, LINES / "t1_kick.sp")
    assert result.returncode == 0, result.stderr
    for key, share in per_edge(result, "tg1").items():
        assert share == pytest.approx(KICK_FC, rel=0.02), key


#----------------------------------------------------------------------
# Broken stand-ins
#----------------------------------------------------------------------

@BENCHES
@pytest.mark.parametrize("case", ["wrong_ports.sp", "garbled.sp"])
def test_broken_stand_in_fails(tmp_path, bench, case):
    result = run(tmp_path, bench, LINES / case)
    assert result.returncode != 0
    assert "charge_fc" not in result.figures


# T2 never falls on opening, so no opening ramp can be read and the run
# must fail rather than print the closing edge's ramp again
@BENCHES
def test_stuck_line_gives_no_opening_ramp(tmp_path, bench):
    result = run(tmp_path, bench, LINES / "stuck_t2.sp")
    assert result.returncode != 0
    assert "charge_fc" not in result.figures
    assert any("lacks a ramp" in line for line in result.errors())
