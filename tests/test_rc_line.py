#----------------------------------------------------------------------
# test_rc_line.py: RC line of attempt 4 against its hand figure at tt
#----------------------------------------------------------------------

from pathlib import Path

import pytest

from benchrun import run_at_tt
from embrik.cells import amux4_switched
from embrik.description import load

ROOT      = Path(__file__).resolve().parent.parent
CANDIDATE = ROOT / "studies" / "channel_sizing" / "candidates" / "a4_lines.yaml"
VDD       = 1.8

# res_xhigh_po at 2000 ohm a square, on the drawn width less the 0.056 um
# that the kit's model takes off, and the MIM plate at 2 fF/um2
SHEET       = 2000.0
WIDTH_BIAS  = 0.056
MIM_DENSITY = 2e-15


def hand_ramp(description):
    resistor = description.device("line_t2_r")
    capacitor = description.device("line_t2_c")
    resistance = SHEET * resistor.length / (resistor.width - WIDTH_BIAS)
    capacitance = MIM_DENSITY * capacitor.width * capacitor.length
    return 2.197 * resistance * capacitance


def test_line_ramp_against_hand_figure(tmp_path):
    description = load(CANDIDATE)
    kind, wn, ln, wp, lp = amux4_switched.GATES["driver"]
    resistor = amux4_switched.resistor_instance(description.device("line_t2_r"), "r", "d", "y")
    capacitor = amux4_switched.capacitor_instance(description.device("line_t2_c"), "c", "y", "0")
    result = run_at_tt(tmp_path, "rc_line", "rc line at tt", [
        f"Vdd vdd 0 {VDD}",
        "Vss VSS 0 0",
        f"Vin a 0 PWL(0 {VDD} 100n {VDD} 101n 0 3u 0 3.001u {VDD})",
        f"Xp d a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lp}",
        f"Xn d a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={ln}",
        f"X{resistor['name']} {' '.join(resistor['nodes'])} {resistor['model']} l={resistor['params']['l']}",
        f"X{capacitor['name']} {' '.join(capacitor['nodes'])} {capacitor['model']} "
        f"w={capacitor['params']['w']} l={capacitor['params']['l']}",
        ".control",
        "tran 1n 6u",
        f"meas tran rise trig v(y) val={0.1 * VDD} rise=1 targ v(y) val={0.9 * VDD} rise=1",
        f"meas tran fall trig v(y) val={0.9 * VDD} fall=1 targ v(y) val={0.1 * VDD} fall=1",
        "echo \"rise_s = $&rise\"",
        "echo \"fall_s = $&fall\"",
        ".endc",
    ])
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    read = {key: value for key, value in result.printed if key in ("rise_s", "fall_s")}
    assert set(read) == {"rise_s", "fall_s"}, result.stdout[-2000:]
    hand = hand_ramp(description)
    print(f"rc line: rise {read['rise_s'] * 1e9:.1f} ns, fall {read['fall_s'] * 1e9:.1f} ns, "
          f"hand {hand * 1e9:.1f} ns")
    for name in ("rise_s", "fall_s"):
        assert read[name] == pytest.approx(hand, rel=0.2)


def test_hand_figure_catches_a_doubled_resistor():
    description = load(CANDIDATE)
    single = hand_ramp(description)
    description.devices["line_t2_r"].length *= 2
    assert hand_ramp(description) == pytest.approx(2 * single, rel=1e-9)
