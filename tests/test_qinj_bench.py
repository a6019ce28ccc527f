#----------------------------------------------------------------------
# test_qinj_bench.py: qinj bench on behavioural amux4 stand-ins
#----------------------------------------------------------------------

import re

import pytest

from benchrun import BENCHES, CASES, run

BENCH    = BENCHES / "qinj.sp"
QINJ     = CASES / "qinj"
VDD      = 1.8
LOAD     = 10e-12
KICK     = 27.78e-15
LEVELS   = (0, 50, 100)
EDGE     = re.compile(r"^charge_(\w+)_level(\d+)_fc$")
MIDDLE   = re.compile(r"^m_(low|high)_(\w+)_level(\d+)_v$")
WALK     = 24
ALL      = 27
PULSES   = ["en_pulse_from0", "en_rise_from0_after_pulse", "s0_pulse_from0_en1"]
CLOSING  = ("en_rise_from0", "en_rise_from1", "en_rise_from3", "en_rise_from2")
FIRST_10 = ["en_rise_from0", "s0_rise_from0_en1", "s1_rise_from1_en1", "s0_fall_from3_en1",
            "s1_fall_from2_en1", "s1_rise_from0_en1", "s0_rise_from2_en1", "s1_fall_from3_en1",
            "s0_fall_from1_en1", "en_fall_from0"]

# one full swing across the kick capacitor, shared with the load
KICK_FC  = KICK * VDD * LOAD / (LOAD + KICK) * 1e15
QUIET_FC = 0.5


def edited(source, target, swaps):
    lines = source.read_text().splitlines()
    for old, new in swaps:
        assert lines.count(old) == 1, old
        lines[lines.index(old)] = new
    target.write_text("\n".join(lines) + "\n")
    return target


# CI runs the bench as it stands, over its first ten slots. The walk
# takes 24, and make characterise runs all 27 with the pulse slots.
def full(tmp_path, slots=WALK):
    return edited(BENCH, tmp_path / "qinj_full.sp", [("set slots = 10", f"set slots = {slots}")])


def lengthened(tmp_path, slot_us):
    return edited(BENCH, tmp_path / "qinj_long.sp", [
        (".param slot = 1.25u", f".param slot = {slot_us:g}u"),
        ("set slot = 1.25e-6",  f"set slot = {slot_us:g}e-6"),
    ])


def with_delays(tmp_path, case, *swaps):
    text = (QINJ / case).read_text()
    for old, new in swaps:
        assert old in text, old
        text = text.replace(old, new)
    stand_in = tmp_path / case
    stand_in.write_text(text)
    return stand_in


def edges(result):
    read = {}
    for name, value in result.printed:
        match = EDGE.match(name)
        if match:
            read[match.group(1), int(match.group(2))] = value
    return read


def middles(result):
    read = {}
    for name, value in result.printed:
        match = MIDDLE.match(name)
        if match:
            read[match.group(1), match.group(2), int(match.group(3))] = value
    return read


def assert_middles(result, side, expected):
    read = {key[1:]: value for key, value in middles(result).items() if key[0] == side}
    assert set(read) == set(edges(result))
    for (edge, level), value in read.items():
        target = expected.get((edge, level), level / 100 * VDD)
        assert value == pytest.approx(target, rel=0.01, abs=1e-3), (side, edge, level)


def assert_kicked(read, prefix, count):
    kicked = [key for key in read if key[0].startswith(prefix)]
    assert len(kicked) == count * len(LEVELS)
    for key, charge in read.items():
        if key in kicked:
            assert charge == pytest.approx(KICK_FC, rel=0.02), key
        else:
            assert charge < QUIET_FC, key


#----------------------------------------------------------------------
# Known kicks
#----------------------------------------------------------------------

@pytest.mark.parametrize("case", ["en_kick.sp", "en_inverted.sp"])
def test_en_kick_of_either_sign(tmp_path, case):
    result = run(tmp_path, full(tmp_path), QINJ / case)
    assert result.returncode == 0, result.stderr
    assert_kicked(edges(result), "en_", 8)
    assert result.figures["charge_fc"] == pytest.approx(KICK_FC, rel=0.02)


def test_s1_kick_lands_on_s1_edges(tmp_path):
    result = run(tmp_path, full(tmp_path), QINJ / "s1_kick.sp")
    assert result.returncode == 0, result.stderr
    read = edges(result)
    assert_kicked(read, "s1_", 8)
    assert read["s1_rise_from1_en1", 50] == pytest.approx(KICK_FC, rel=0.02)
    assert read["s1_fall_from2_en0", 100] == pytest.approx(KICK_FC, rel=0.02)


def test_ci_form_reads_first_ten_slots(tmp_path):
    result = run(tmp_path, BENCH, QINJ / "en_kick.sp")
    assert result.returncode == 0, result.stderr
    read = edges(result)
    assert sorted(read) == sorted((edge, level) for edge in FIRST_10 for level in LEVELS)
    assert_kicked(read, "en_", 2)
    assert result.figures["charge_fc"] == pytest.approx(KICK_FC, rel=0.02)


# The first ten slots change the address only with EN high, and open
# and close channel 0 only.
@pytest.mark.xfail(strict=True, reason="qinj.sp as run in CI (set slots = 10) reads no "
                   "select edge with EN low and no EN edge away from address 0")
def test_ci_form_reads_en_low_edges(tmp_path):
    result = run(tmp_path, BENCH, QINJ / "s0_kick_en_low.sp")
    assert result.figures["charge_fc"] == pytest.approx(KICK_FC, rel=0.02)


#----------------------------------------------------------------------
# Pulse slots after the walk
#----------------------------------------------------------------------

@pytest.mark.parametrize("case, prefix, count", [
    ("en_kick.sp", "en_", 10),
    ("s0_kick.sp", "s0_", 9),
])
def test_full_form_reads_pulse_slots(tmp_path, case, prefix, count):
    result = run(tmp_path, full(tmp_path, ALL), QINJ / case)
    assert result.returncode == 0, result.stderr
    read = edges(result)
    assert len(read) == ALL * len(LEVELS)
    assert {edge for edge, _ in read} >= set(FIRST_10 + PULSES)
    assert_kicked(read, prefix, count)
    assert result.figures["charge_fc"] == pytest.approx(KICK_FC, rel=0.02)


# held.sp kicks only once a line has stayed high for 20 ns, so the two
# short pulses kick only when their width is raised past it.
@pytest.mark.parametrize("width", [None, "30n"])
def test_pulse_widths_follow_parameters(tmp_path, width):
    bench = full(tmp_path, ALL)
    if width:
        bench = edited(bench, bench, [(".param during = 14n", f".param during = {width}"),
                                      (".param pulse  = 10n", f".param pulse  = {width}")])
    result = run(tmp_path, bench, QINJ / "held.sp")
    assert result.returncode == 0, result.stderr
    read = edges(result)
    for level in LEVELS:
        for edge in ("en_pulse_from0", "s0_pulse_from0_en1"):
            if width:
                assert read[edge, level] == pytest.approx(KICK_FC, rel=0.02), (edge, level)
            else:
                assert read[edge, level] < QUIET_FC, (edge, level)
        assert read["en_rise_from0_after_pulse", level] == pytest.approx(KICK_FC, rel=0.02)


#----------------------------------------------------------------------
# M extremes
#----------------------------------------------------------------------

def test_m_dip_and_rise_land_in_their_slots(tmp_path):
    result = run(tmp_path, BENCH, QINJ / "m_dip.sp")
    assert result.returncode == 0, result.stderr
    assert_middles(result, "low",  {("s1_fall_from2_en1", level): -0.25 for level in LEVELS})
    assert_middles(result, "high", {("s1_fall_from3_en1", level): 2.05 for level in LEVELS})


# m1 dips in slot 4, and m3 either in slot 6 or later in slot 4.
@pytest.mark.parametrize("m1_dip, m3_dip", [(-0.2, -0.4), (-0.4, -0.2)])
@pytest.mark.parametrize("m3_edge", ["s1_rise_from0_en1", "s0_fall_from3_en1"])
def test_lowest_dip_is_read(tmp_path, m1_dip, m3_dip, m3_edge):
    swaps = [("-0.2 - V(x1)", f"{m1_dip} - V(x1)"), ("-0.4 - V(x3)", f"{m3_dip} - V(x3)")]
    if m3_edge == "s0_fall_from3_en1":
        swaps.append(("6.7u 0  6.71u 1  6.8u 1  6.81u 0", "4.5u 0  4.51u 1  4.6u 1  4.61u 0"))
    result = run(tmp_path, BENCH, with_delays(tmp_path, "m_dips.sp", *swaps))
    assert result.returncode == 0, result.stderr

    expected = {}
    for level in LEVELS:
        expected["s0_fall_from3_en1", level] = m1_dip
        expected[m3_edge, level] = min(expected.get((m3_edge, level), 0), m3_dip)
    assert_middles(result, "low", expected)
    assert_middles(result, "high", {})


#----------------------------------------------------------------------
# Window after the last sequencer line
#----------------------------------------------------------------------

# A kick 1.4 us after EN lies within 1 us of a line at 600 ns but not of
# one at 300 ns. Slots of 2 us leave room for a kick at 1.7 us.
@pytest.mark.parametrize("line_ns, kick_us, counted", [
    (600, 1.4, True),
    (600, 1.7, False),
    (300, 1.4, False),
])
def test_window_follows_last_line(tmp_path, line_ns, kick_us, counted):
    stand_in = with_delays(tmp_path, "window.sp", ("td=600n", f"td={line_ns}n"),
                           ("td=1.4u", f"td={kick_us:g}u"))
    result = run(tmp_path, lengthened(tmp_path, 2), stand_in)
    assert result.returncode == 0, result.stderr

    read = edges(result)
    if counted:
        assert_kicked(read, "en_", 2)
    else:
        assert max(read.values()) < QUIET_FC


# The edge sits 100 ns into a 1.25 us slot, so a line later than 150 ns
# pushes the window past the slot end.
@pytest.mark.parametrize("line_ns, fits", [(400, False), (100, True)])
def test_late_line_overruns_slot(tmp_path, line_ns, fits):
    stand_in = with_delays(tmp_path, "late_line.sp", ("td=400n", f"td={line_ns}n"))
    result = run(tmp_path, BENCH, stand_in)
    overruns = [line for line in result.errors() if line.startswith("error: slot")]
    if fits:
        assert result.returncode == 0, result.stderr
        assert overruns == []
        assert "charge_fc" in result.figures
    else:
        assert result.returncode != 0
        assert overruns
        assert "charge_fc" not in result.figures


#----------------------------------------------------------------------
# Precharge
#----------------------------------------------------------------------

def test_precharge_recovers_drained_out(tmp_path):
    result = run(tmp_path, full(tmp_path), QINJ / "drained.sp")
    assert result.returncode == 0, result.stderr
    read = edges(result)
    for level in LEVELS:
        assert read["en_rise_from0", level] < QUIET_FC
    for level in (50, 100):
        drained = read["en_fall_from0", level]
        assert drained > 0.5 * level / 100 * VDD * LOAD * 1e15
        for edge in CLOSING:
            assert read[edge, level] < 0.01 * drained, edge


# A 1 ohm switch into 10 pF rings under trapezoidal integration and
# opens on part of the recovered step.
def test_precharge_leaves_no_residue(tmp_path):
    result = run(tmp_path, full(tmp_path), QINJ / "drained.sp")
    read = edges(result)
    for level in LEVELS:
        for edge in CLOSING:
            assert read[edge, level] < QUIET_FC, (edge, level)


#----------------------------------------------------------------------
# Broken stand-ins
#----------------------------------------------------------------------

def test_missing_port_fails(tmp_path):
    result = run(tmp_path, BENCH, QINJ / "wrong_ports.sp")
    assert result.returncode != 0
    assert "charge_fc" not in result.figures


def test_missing_m_node_fails(tmp_path):
    result = run(tmp_path, BENCH, QINJ / "no_m.sp")
    assert result.returncode != 0
    assert any("m3" in line for line in result.errors())
    assert "charge_fc" not in result.figures


def test_offset_node_stops_the_run(tmp_path):
    result = run(tmp_path, BENCH, QINJ / "offset.sp")
    assert result.returncode != 0
    assert result.errors()
    assert "charge_fc" not in result.figures


# x0 sits 0.98 ohm times the pull from in0 at the operating point, and
# the pull stops at 10 ns, so the 1 mA bound on a bypass decides alone
@pytest.mark.parametrize("milliamps, passes", [(0.9, True), (1.1, False)])
def test_bypass_current_just_past_its_bound(tmp_path, milliamps, passes):
    stand_in = with_delays(tmp_path, "pulled.sp", ("PWL(0 1m 10n 1m 11n 0)",
                                                   f"PWL(0 {milliamps:g}m 10n {milliamps:g}m 11n 0)"))
    result = run(tmp_path, BENCH, stand_in)
    assert (result.returncode == 0) == passes, result.stdout[-2000:]
    assert ("charge_fc" in result.figures) == passes
    if passes:
        assert result.figures["charge_fc"] == pytest.approx(KICK_FC, rel=0.05)


# A run is stopped once X passes -0.3 V or 2.3 V, and the next solver
# tried. The pulse ends 1 us before its slot does, so a dip that stays
# inside the rails leaves nothing behind.
@pytest.mark.parametrize("amps, stopped, passes", [
    (0.28,  False, True),
    (0.32,  True,  False),
    (-0.48, False, False),
    (-0.52, True,  False),
])
def test_run_stops_where_x_leaves_the_rails(tmp_path, amps, stopped, passes):
    stand_in = with_delays(tmp_path, "dipped.sp", ("2.01u 0.32 2.2u 0.32", f"2.01u {amps:g} 2.2u {amps:g}"))
    result = run(tmp_path, BENCH, stand_in)
    assert ("stopped at" in result.stdout) == stopped, result.stdout[-2000:]
    assert (result.returncode == 0) == passes, result.stdout[-2000:]
    if stopped:
        times = [float(value) for value in re.findall(r"stopped at (\S+) s", result.stdout)]
        assert times and all(2.0e-6 < value < 2.21e-6 for value in times), times


# The stand-in draws 1 uA from VDD while S0 is high, so each slot's end
# reads the state that its edge left
def test_supply_at_each_slot_end(tmp_path):
    stand_in = with_delays(tmp_path, "held.sp", (".ends amux4", "Bdd     vdd    vss  I = 1u * V(s0) / V(vdd)\n.ends amux4"))
    result = run(tmp_path, BENCH, stand_in)
    assert result.returncode == 0, result.stderr
    s0_after = [0, 1, 1, 0, 0, 0, 1, 1, 0, 0]
    for level in LEVELS:
        for edge, high in zip(FIRST_10, s0_after):
            read = result.figures[f"slot_idd_{edge}_level{level}_na"]
            assert read == pytest.approx(1000 * high, abs=0.01), (edge, level)
