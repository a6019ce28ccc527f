#----------------------------------------------------------------------
# benchrun.py: run a sign-off bench on an amux4 stand-in
#----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES   = Path(__file__).parent / "cases"
FIGURE  = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
TIMEOUT = 60


@dataclass
class Run:
    returncode: int
    stdout:     str
    stderr:     str
    printed:    list = field(default_factory=list)

    @property
    def figures(self):
        return dict(self.printed)

    def errors(self):
        return [line for line in self.stdout.splitlines() if line.startswith("error:")]


def deck_text(bench, stand_in):
    lines = bench.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], stand_in.read_text()] + body + [".end", ""])


def numbers(stdout):
    printed = []
    for name, value in FIGURE.findall(stdout):
        try:
            printed.append((name, float(value)))
        except ValueError:
            pass
    return printed


def simulate(tmp_path, deck, timeout=TIMEOUT):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    # Device models may use OpenMP, so every run is held to one thread.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    return Run(result.returncode, result.stdout, result.stderr, numbers(result.stdout))


def run(tmp_path, bench, stand_in):
    deck = tmp_path / f"{bench.stem}_run.sp"
    deck.write_text(deck_text(bench, stand_in))
    return simulate(tmp_path, deck)


def run_at_tt(tmp_path, name, title, lines, timeout=120):
    """A deck of the kit's devices at tt, its lines after the title and the library."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join([f"* {title}", f".lib {library} tt", *lines, ".end", ""]))
    return simulate(tmp_path, deck, timeout)
