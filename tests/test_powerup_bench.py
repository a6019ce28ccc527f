#----------------------------------------------------------------------
# test_powerup_bench.py: study's power-up bench on amux4 stand-ins
#----------------------------------------------------------------------

import pytest

from benchrun import CASES, ROOT, run

BENCH     = ROOT / "studies" / "channel_sizing" / "benches" / "powerup.sp"
STAND_INS = CASES / "powerup"
CASE      = ("enlow", "enhigh")
STAGES    = ("sh", "shb", "t1", "t1b", "t2", "t2b", "brb", "br", "bc", "bcb")
HIGH      = ("sh", "t1b", "t2b", "br", "bcb")

# a line that follows the 10 us ramp is within 2 % from 9.8 us, and a
# 1 us stage edge 0.98 us after it starts
FOLLOWS   = 9.8
CLOSING   = {"sh": 12.98, "shb": 12.98, "t1": 13.98, "t1b": 13.98, "t2": 14.98,
             "t2b": 14.98, "brb": 15.98, "br": 15.98, "bc": 16.98, "bcb": 16.98}


def edited(tmp_path, case, *swaps):
    text = (STAND_INS / case).read_text()
    for old, new in swaps:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    stand_in = tmp_path / case
    stand_in.write_text(text)
    return stand_in


def settle(figures, line, case):
    return figures[f"settle_{line}_{case}_us"]


#----------------------------------------------------------------------
# Settle times
#----------------------------------------------------------------------

def test_ordered_stand_in_passes_with_known_settle_times(tmp_path):
    result = run(tmp_path, BENCH, STAND_INS / "settled.sp")
    assert result.returncode == 0, result.stdout[-2000:]
    assert result.errors() == []
    figures = result.figures

    for case in CASE:
        for channel in range(4):
            for stage in STAGES:
                line = f"{stage}_{channel}"
                if case == "enhigh" and channel == 0:
                    expected = CLOSING[stage]
                elif stage in HIGH:
                    expected = FOLLOWS
                else:
                    expected = 0
                assert settle(figures, line, case) == pytest.approx(expected, rel=0.1, abs=0.01), (line, case)

    assert figures["settle_enlow_us"] == pytest.approx(FOLLOWS, rel=0.1)
    assert figures["settle_enhigh_us"] == pytest.approx(CLOSING["bc"], rel=0.1)
    assert figures["conducts_enlow"] == 0
    assert figures["conducts_enhigh"] == 0
    assert "conducts_enlow_first_us" not in figures
    assert "conducts_enhigh_first_us" not in figures


def test_out_follows_in0_only_with_en_high(tmp_path):
    figures = run(tmp_path, BENCH, STAND_INS / "settled.sp").figures
    assert figures["out_enhigh_v"] == pytest.approx(0.2 * 1.8, abs=0.002)
    assert abs(figures["out_offset_enhigh_mv"]) < 1
    assert abs(figures["out_enlow_v"]) < 0.001


# SH_1 is early in the scan and BCB_3 last, so the largest must be
# picked whichever of the two is later
@pytest.mark.parametrize("sh_start, bcb_start, last", [
    ("17u", "19u", "bcb_3"),
    ("19u", "17u", "sh_1"),
])
def test_latest_line_sets_the_largest(tmp_path, sh_start, bcb_start, last):
    stand_in = edited(tmp_path, "late.sp",
                      ("sh_1   0 V = V(vdd) * min(1, max(0, (time - 17u)",
                       f"sh_1   0 V = V(vdd) * min(1, max(0, (time - {sh_start})"),
                      ("bcb_3  0 V = V(vdd) * min(1, max(0, (time - 19u)",
                       f"bcb_3  0 V = V(vdd) * min(1, max(0, (time - {bcb_start})"))
    result = run(tmp_path, BENCH, stand_in)
    assert result.returncode == 0, result.stdout[-2000:]
    figures = result.figures

    for case in CASE:
        assert settle(figures, "sh_1", case) == pytest.approx(float(sh_start[:-1]) + 0.98, rel=0.1)
        assert settle(figures, "bcb_3", case) == pytest.approx(float(bcb_start[:-1]) + 0.98, rel=0.1)
        assert settle(figures, "sh_1", case) != pytest.approx(settle(figures, "bcb_3", case), rel=0.05)
        assert figures[f"settle_{case}_us"] == settle(figures, last, case)
        assert figures[f"settle_{case}_us"] == pytest.approx(19.98, rel=0.1)
        assert f"note: with {case} line {last} settles last" in result.stdout


def test_line_still_moving_at_the_end_fails(tmp_path):
    stand_in = edited(tmp_path, "late.sp", ("(time - 19u) / 1u", "(time - 26u) / 1u"))
    result = run(tmp_path, BENCH, stand_in)
    assert result.returncode != 0
    assert any("bcb_3 still moves" in line for line in result.errors())


#----------------------------------------------------------------------
# Conduction
#----------------------------------------------------------------------

def test_channel_2_closing_with_en_low_fails(tmp_path):
    result = run(tmp_path, BENCH, STAND_INS / "glitch.sp")
    assert result.returncode != 0
    figures = result.figures
    assert figures["conducts_enlow"] == 1
    assert figures["conducts_enlow_first_us"] == pytest.approx(3.0, rel=0.02)
    assert figures["overlap_ch2_enlow_pct"] == pytest.approx(50, rel=0.02)
    assert 3.0 <= figures["overlap_ch2_enlow_us"] <= 4.0
    for channel in (0, 1, 3):
        assert figures[f"overlap_ch{channel}_enlow_pct"] < 0
    assert figures["conducts_enhigh"] == 0
    assert any("channel 2 conducts" in line for line in result.errors())


def test_channel_0_closing_under_its_shunt_fails(tmp_path):
    # TG2 is on from 13.5 us and the shunt is off only from 14.5 us
    result = run(tmp_path, BENCH, STAND_INS / "shunt_on.sp")
    assert result.returncode != 0
    figures = result.figures
    assert figures["conducts_enlow"] == 0
    assert figures["conducts_enhigh"] == 1
    assert figures["conducts_enhigh_first_us"] == pytest.approx(13.5, rel=0.02)
    assert 13.5 <= figures["overlap_ch0_enhigh_us"] <= 14.5
    assert any("channel 0 conducts" in line for line in result.errors())


def test_channel_0_may_conduct_with_its_shunt_off(tmp_path):
    figures = run(tmp_path, BENCH, STAND_INS / "settled.sp").figures
    assert figures["overlap_ch0_enhigh_pct"] < 0


#----------------------------------------------------------------------
# Broken stand-ins
#----------------------------------------------------------------------

def test_missing_line_fails(tmp_path):
    result = run(tmp_path, BENCH, STAND_INS / "missing_line.sp")
    assert result.returncode != 0
    assert any("bc_1 is not in the netlist" in line for line in result.errors())
    assert "conducts_enlow" not in result.figures


def test_out_away_from_in0_fails(tmp_path):
    stand_in = edited(tmp_path, "settled.sp", ("(V(x0) - V(out)) / 1k", "0 * V(x0)"))
    result = run(tmp_path, BENCH, stand_in)
    assert result.returncode != 0
    assert result.figures["out_offset_enhigh_mv"] == pytest.approx(-360, rel=0.02)
    assert any("OUT ends" in line for line in result.errors())
