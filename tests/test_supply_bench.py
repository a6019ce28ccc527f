#----------------------------------------------------------------------
# test_supply_bench.py: supply bench on behavioural amux4 stand-ins
#----------------------------------------------------------------------

import pytest

from benchrun import BENCHES, CASES, run

BENCH  = BENCHES / "supply.sp"
SUPPLY = CASES / "supply"
CASE   = "idd_en{}_address{}_level{}_na"
STATES = [(enable, address, percent)
          for enable in (0, 1) for address in range(4) for percent in (0, 50, 100)]


def cases(figures):
    return {state: figures[CASE.format(*state)] for state in STATES}


def with_resistor(tmp_path, ohms):
    stand_in = tmp_path / "resistor.sp"
    stand_in.write_text((SUPPLY / "resistor.sp").read_text().replace(" 1.8meg", f" {ohms:g}"))
    return stand_in


#----------------------------------------------------------------------
# Hand figures
#----------------------------------------------------------------------

def test_resistor_in_every_case(tmp_path):
    result = run(tmp_path, BENCH, SUPPLY / "resistor.sp")
    assert result.returncode == 0, result.stderr
    assert list(cases(result.figures).values()) == pytest.approx([1000] * len(STATES), rel=1e-3)
    assert result.figures["idd_na"] == pytest.approx(1000, rel=1e-3)


@pytest.mark.parametrize("ohms, below", [(1.8018e6, True), (1.7982e6, False)])
def test_just_past_the_row(tmp_path, ohms, below):
    result = run(tmp_path, BENCH, with_resistor(tmp_path, ohms))
    assert result.figures["idd_na"] == pytest.approx(1.8 / ohms * 1e9, rel=1e-3)
    assert (result.figures["idd_na"] < 1000) == below


# 400 nA for EN, 100 nA an address step and 1 nA an input percent
@pytest.mark.parametrize("case, sign, base, worst", [
    ("rising.sp",   1,  100,  (1, 3, 100)),
    ("falling.sp",  -1, 1000, (0, 0, 0)),
])
def test_worst_case_is_picked(tmp_path, case, sign, base, worst):
    result = run(tmp_path, BENCH, SUPPLY / case)
    assert result.returncode == 0, result.stderr
    printed = cases(result.figures)
    hand = {(enable, address, percent): base + sign * (400 * enable + 100 * address + percent)
            for enable, address, percent in STATES}
    assert printed == pytest.approx(hand, rel=1e-3)
    assert max(printed, key=printed.get) == worst
    assert result.figures["idd_na"] == pytest.approx(max(hand.values()), rel=1e-3)


def test_sinking_supply_reads_negative(tmp_path):
    result = run(tmp_path, BENCH, SUPPLY / "sinking.sp")
    assert list(cases(result.figures).values()) == pytest.approx([-1000] * len(STATES), rel=1e-3)


def test_sinking_supply_worst_is_largest_case(tmp_path):
    result = run(tmp_path, BENCH, SUPPLY / "sinking.sp")
    assert result.figures["idd_na"] == pytest.approx(max(cases(result.figures).values()), rel=1e-3)


# The reading is taken with the bypass of the series resistors open
def test_reading_with_the_bypass_released(tmp_path):
    result = run(tmp_path, BENCH, SUPPLY / "released.sp")
    assert result.returncode == 0, result.stderr
    for enable, address, percent in STATES:
        hand = 1.8 * (1 - percent / 100) / (1800 + 50) * 1e9
        assert result.figures[CASE.format(enable, address, percent)] == pytest.approx(hand, rel=1e-3, abs=1e-3)


#----------------------------------------------------------------------
# Broken stand-ins
#----------------------------------------------------------------------

# A state's run is stopped once X passes -0.3 V, and the pulse is over
# long before the reading at 1 us, so only the stop can fail it
@pytest.mark.parametrize("amps, passes", [(0.28, True), (0.32, False)])
def test_run_stops_where_x_leaves_the_rails(tmp_path, amps, passes):
    stand_in = tmp_path / "dipped.sp"
    text = (SUPPLY / "dipped.sp").read_text()
    assert text.count("0.51u 0.32 0.6u 0.32") == 1
    stand_in.write_text(text.replace("0.51u 0.32 0.6u 0.32", f"0.51u {amps:g} 0.6u {amps:g}"))
    result = run(tmp_path, BENCH, stand_in)
    assert (result.returncode == 0) == passes, result.stdout[-2000:]
    assert ("idd_na" in result.figures) == passes


def pulled(tmp_path, milliamps):
    stand_in = tmp_path / "pulled.sp"
    text = (SUPPLY / "pulled.sp").read_text()
    assert text.count("vss  1m\n") == 1
    stand_in.write_text(text.replace("vss  1m\n", f"vss  {milliamps:g}m\n"))
    return stand_in


# x0 sits 0.98 ohm times the pull from in0 while held and 50 ohm times
# it once released, so the 1 mA bound on a bypass decides alone
@pytest.mark.parametrize("milliamps, passes", [(0.9, True), (1.1, False)])
def test_bypass_current_just_past_its_bound(tmp_path, milliamps, passes):
    result = run(tmp_path, BENCH, pulled(tmp_path, milliamps))
    assert (result.returncode == 0) == passes, result.stdout[-2000:]
    assert ("idd_na" in result.figures) == passes
    if passes:
        assert result.figures["idd_na"] == pytest.approx(1000, rel=1e-3)


def test_missing_port_fails(tmp_path):
    result = run(tmp_path, BENCH, SUPPLY / "wrong_ports.sp")
    assert result.returncode != 0
    assert result.printed == []


def test_offset_node_prints_error(tmp_path):
    result = run(tmp_path, BENCH, SUPPLY / "offset.sp")
    assert result.errors()


def test_offset_node_prints_no_figure(tmp_path):
    result = run(tmp_path, BENCH, SUPPLY / "offset.sp")
    assert "idd_na" not in result.figures
    assert result.returncode != 0
