#----------------------------------------------------------------------
# test_ron_bench.py: ron bench on behavioural amux4 stand-ins
#----------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ron.sp"
CASES = Path(__file__).parent / "cases" / "ron"
FIGURE = re.compile(r"^ron_ohm = (\S+)\s*$", re.MULTILINE)
CHANNEL = re.compile(r"^ron_channel(\d)_ohm = (\S+)\s*$", re.MULTILINE)


def run_bench(tmp_path, stand_in):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "ron_run.sp"
    bench = BENCH.read_text().splitlines()
    body = [line for line in bench[1:] if line.strip().lower() != ".end"]
    deck.write_text("\n".join([bench[0], stand_in.read_text()] + body + [".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    channels = {int(index): float(value) for index, value in CHANNEL.findall(result.stdout)}
    return result, [float(value) for value in FIGURE.findall(result.stdout)], channels


# fixed stand-ins, one channel just under 2000 ohm
def test_each_channel_reads_its_resistance(tmp_path):
    result, figures, channels = run_bench(tmp_path, CASES / "flat.sp")
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx([1000, 1500, 1990, 1200], rel=1e-3)
    assert channels == pytest.approx({0: 1000, 1: 1500, 2: 1990, 3: 1200}, rel=1e-3)
    assert max(figures) < 2000


def test_channel_just_over_the_row(tmp_path):
    stand_in = tmp_path / "over.sp"
    stand_in.write_text((CASES / "flat.sp").read_text().replace("/ (1990)", "/ (2010)"))
    result, figures, channels = run_bench(tmp_path, stand_in)
    assert channels[2] == pytest.approx(2010, rel=1e-3)
    assert max(figures) > 2000


# the largest value wins wherever it lies in the sweep
@pytest.mark.parametrize("case", ["rising.sp", "falling.sp"])
def test_peak_at_either_end(tmp_path, case):
    result, figures, channels = run_bench(tmp_path, CASES / case)
    assert result.returncode == 0, result.stderr

    # 1000 + 1000 * 1.8 ohm at the worst end of the sweep
    assert figures == pytest.approx([2800] * 4, rel=2e-3)


# broken stand-in
def test_wrong_stand_in_prints_no_figure(tmp_path):
    result, figures, channels = run_bench(tmp_path, CASES / "wrong_ports.sp")
    assert result.returncode != 0
    assert figures == []


# Without x0 to x3 the bypasses make nodes of their own, which float once
# released, so the first staircase stops there.
def test_stand_in_without_resistor_nodes_fails(tmp_path):
    result, figures, channels = run_bench(tmp_path, CASES / "unlabelled.sp")
    assert result.returncode != 0
    assert figures == []
    assert "error: the rising staircase of channel 0 stopped" in result.stdout
