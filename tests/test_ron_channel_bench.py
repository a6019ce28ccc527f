#----------------------------------------------------------------------
# test_ron_channel_bench.py: ron_channel bench on behavioural stand-ins
#----------------------------------------------------------------------

import pytest

from benchrun import BENCHES, CASES, run

BENCH = BENCHES / "ron_channel.sp"
RON   = CASES / "ron_channel"


def edited(tmp_path, source, old, new):
    source = RON / source
    text = source.read_text()
    assert text.count(old) == 1, old
    stand_in = tmp_path / source.name
    stand_in.write_text(text.replace(old, new))
    return stand_in


def only_figure(result):
    assert [name for name, _ in result.printed] == ["ron_ohm"]
    return result.figures["ron_ohm"]


#----------------------------------------------------------------------
# Hand figures
#----------------------------------------------------------------------

# 300 ohm of series resistor and 1000 ohm that conducts only with every
# line in its closed state
def test_closed_channel_reads_its_resistance(tmp_path):
    result = run(tmp_path, BENCH, RON / "flat.sp")
    assert result.returncode == 0, result.stderr
    assert only_figure(result) == pytest.approx(1300, rel=0.01)


@pytest.mark.parametrize("gates, below", [(1690, True), (1710, False)])
def test_just_either_side_of_the_row(tmp_path, gates, below):
    stand_in = edited(tmp_path, "flat.sp", "/ (1000)", f"/ ({gates})")
    result = run(tmp_path, BENCH, stand_in)
    assert result.returncode == 0, result.stderr
    figure = only_figure(result)
    assert figure == pytest.approx(300 + gates, rel=1e-3)
    assert (figure < 2000) == below


#----------------------------------------------------------------------
# Worst of the sweep
#----------------------------------------------------------------------

# 300 + 700 + 1000 * 1.8 ohm at the worst end of the sweep
@pytest.mark.parametrize("case", ["rising.sp", "falling.sp"])
def test_peak_at_either_end(tmp_path, case):
    result = run(tmp_path, BENCH, RON / case)
    assert result.returncode == 0, result.stderr
    assert only_figure(result) == pytest.approx(2800, rel=1e-3)


# peaks of 1700 and 1900 ohm at 0.3 and 0.7 VDD, in both orders
@pytest.mark.parametrize("first, second", [(1000, 1200), (1200, 1000)])
def test_higher_peak_wins_in_either_order(tmp_path, first, second):
    stand_in = edited(tmp_path, "peaks.sp", "1000 * exp(-((V(level) - 0.3)", f"{first} * exp(-((V(level) - 0.3)")
    stand_in = edited(tmp_path, stand_in, "1200 * exp(-((V(level) - 0.7)", f"{second} * exp(-((V(level) - 0.7)")
    result = run(tmp_path, BENCH, stand_in)
    assert result.returncode == 0, result.stderr
    assert only_figure(result) == pytest.approx(1900, rel=1e-3)


# A peak of 1900 ohm at 0.6134 VDD, 0.02 VDD wide, reads 1466 ohm at
# the nearest coarse step.
def test_fine_sweep_finds_narrow_peak(tmp_path):
    result = run(tmp_path, BENCH, RON / "narrow.sp")
    assert result.returncode == 0, result.stderr
    assert only_figure(result) == pytest.approx(1900, rel=0.01)


#----------------------------------------------------------------------
# Broken stand-ins
#----------------------------------------------------------------------

def test_missing_port_fails(tmp_path):
    result = run(tmp_path, BENCH, RON / "wrong_ports.sp")
    assert result.returncode != 0
    assert result.printed == []


def test_resistor_node_off_by_one_volt_fails(tmp_path):
    result = run(tmp_path, BENCH, RON / "offset.sp")
    assert result.returncode != 0
    assert result.errors()
    assert "ron_ohm" not in result.figures


def test_missing_resistor_node_fails(tmp_path):
    result = run(tmp_path, BENCH, RON / "unlabelled.sp")
    assert result.returncode != 0
    assert "error: the resistor node cannot be read" in result.errors()
    assert "ron_ohm" not in result.figures


def test_channel_without_current_fails(tmp_path):
    result = run(tmp_path, BENCH, RON / "blocked.sp")
    assert result.returncode != 0
    assert "error: the channel carries no current" in result.errors()
    assert "ron_ohm" not in result.figures
