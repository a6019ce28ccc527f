#----------------------------------------------------------------------
# test_ron_bench.py: ron bench on resistor stand-ins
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


def run_bench(tmp_path, stand_in):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "ron_run.sp"
    bench = BENCH.read_text().splitlines()
    body = [line for line in bench[1:] if line.strip().lower() != ".end"]
    deck.write_text("\n".join([bench[0], stand_in.read_text()] + body + [".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    return result, FIGURE.findall(result.stdout)


# fixed stand-ins either side of 2000 ohm
def test_flat_stand_in_reads_its_resistance(tmp_path):
    result, figures = run_bench(tmp_path, CASES / "flat.sp")
    assert result.returncode == 0, result.stderr
    assert len(figures) == 1
    assert float(figures[0]) == pytest.approx(1990, rel=1e-3)
    assert float(figures[0]) < 2000


def test_stand_in_just_over_the_row(tmp_path):
    stand_in = tmp_path / "over.sp"
    stand_in.write_text((CASES / "flat.sp").read_text().replace("R2 m out 990", "R2 m out 1010"))
    result, figures = run_bench(tmp_path, stand_in)
    assert float(figures[0]) == pytest.approx(2010, rel=1e-3)
    assert float(figures[0]) > 2000


# the largest value wins wherever it lies in the sweep
@pytest.mark.parametrize("case", ["rising.sp", "falling.sp"])
def test_peak_at_either_end(tmp_path, case):
    result, figures = run_bench(tmp_path, CASES / case)
    assert result.returncode == 0, result.stderr

    # 1 ohm in series plus 1000 + 1000 * 1.8 ohm at the worst end
    assert float(figures[0]) == pytest.approx(2801, rel=2e-3)


# broken stand-in
def test_wrong_stand_in_prints_no_figure(tmp_path):
    result, figures = run_bench(tmp_path, CASES / "wrong_ports.sp")
    assert result.returncode != 0
    assert figures == []
