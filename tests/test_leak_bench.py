#----------------------------------------------------------------------
# test_leak_bench.py: leak bench on behavioural amux4 stand-ins
#----------------------------------------------------------------------

import math

import pytest

from benchrun import BENCHES, CASES, run

BENCH     = BENCHES / "leak.sp"
LEAK      = CASES / "leak"
VDD       = 1.8
BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


def diode_pa(gmin):
    thermal = BOLTZMANN * (27 + 273.15) / CHARGE
    return (1e-13 * (1 - math.exp(-VDD / thermal)) + gmin * VDD) * 1e12


def with_resistor(tmp_path, ohms):
    stand_in = tmp_path / "resistor.sp"
    stand_in.write_text((LEAK / "to_vss.sp").read_text().replace(" 10g", f" {ohms:g}"))
    return stand_in


#----------------------------------------------------------------------
# Hand figures
#----------------------------------------------------------------------

def test_reverse_diode_against_hand_figure(tmp_path):
    result = run(tmp_path, BENCH, LEAK / "diode.sp")
    assert result.returncode == 0, result.stderr
    hand = diode_pa(result.figures["leak_gmin_s"])
    assert result.figures["leak_out_high_pa"] == pytest.approx(hand, rel=0.1)

    # ngspice's default gmin of 1e-12 S across the junction swamps IS
    default = tmp_path / "leak_default_gmin.sp"
    default.write_text("\n".join(line for line in BENCH.read_text().splitlines()
                                 if line.strip() != "option gmin=1e-15"))
    result = run(tmp_path, default, LEAK / "diode.sp")
    assert result.figures["leak_out_high_pa"] == pytest.approx(diode_pa(1e-12), rel=0.1)
    assert result.figures["leak_out_high_pa"] > 2 * hand


@pytest.mark.parametrize("case, high, low", [
    ("to_vss.sp",   180, 0),
    ("to_input.sp", 180, 180),
    ("to_vdd.sp",   0,   180),
])
def test_direction(tmp_path, case, high, low):
    result = run(tmp_path, BENCH, LEAK / case)
    assert result.returncode == 0, result.stderr
    assert result.figures["leak_out_high_pa"] == pytest.approx(high, rel=1e-3, abs=1e-3)
    assert result.figures["leak_out_low_pa"] == pytest.approx(low, rel=1e-3, abs=1e-3)
    both = [value for name, value in result.printed if name == "leak_pa"]
    assert both == pytest.approx([high, low], rel=1e-3, abs=1e-3)


# 199 and 201 pA at 1.8 V
@pytest.mark.parametrize("ohms, below", [(9.0452e9, True), (8.9552e9, False)])
def test_just_past_the_row(tmp_path, ohms, below):
    result = run(tmp_path, BENCH, with_resistor(tmp_path, ohms))
    assert result.figures["leak_out_high_pa"] == pytest.approx(VDD / ohms * 1e12, rel=1e-3)
    assert (result.figures["leak_out_high_pa"] < 200) == below


def test_gmin_is_printed(tmp_path):
    result = run(tmp_path, BENCH, LEAK / "to_vss.sp")
    assert result.figures["leak_gmin_s"] == 1e-15


#----------------------------------------------------------------------
# Gate lines
#----------------------------------------------------------------------

# sh_0 off its rail in both states, in the transient and at every solver
@pytest.mark.parametrize("volts, passes", [(0.09, True), (0.11, False)])
def test_gate_line_just_past_its_bound(tmp_path, volts, passes):
    text = (LEAK / "to_vss.sp").read_text()
    old = "Bsh_0   sh_0   0  V = "
    assert text.count(old) == 1
    stand_in = tmp_path / "stray.sp"
    stand_in.write_text(text.replace(old, f"{old}{volts:g} + "))
    result = run(tmp_path, BENCH, stand_in)
    assert (result.returncode == 0) == passes, result.stdout[-2000:]
    if passes:
        assert result.figures["leak_out_high_pa"] == pytest.approx(180, rel=1e-3)
    else:
        assert "leak_pa" not in result.figures
        assert "note: the transient to OUT high leaves the gate lines 0.11 V from their rails" in result.stdout


def test_missing_gate_lines_fail(tmp_path):
    text = (LEAK / "to_vss.sp").read_text()
    stand_in = tmp_path / "unlined.sp"
    stand_in.write_text(text[:text.index("* gate lines")] + ".ends amux4\n")
    result = run(tmp_path, BENCH, stand_in)
    assert result.returncode != 0
    assert result.printed[1:] == []
    assert "error: the gate lines cannot be read" in result.stdout


#----------------------------------------------------------------------
# Broken stand-ins
#----------------------------------------------------------------------

def test_missing_port_fails(tmp_path):
    result = run(tmp_path, BENCH, LEAK / "wrong_ports.sp")
    assert result.returncode != 0
    assert result.printed == []


def test_offset_node_prints_error(tmp_path):
    result = run(tmp_path, BENCH, LEAK / "offset.sp")
    assert result.errors()


def test_offset_node_prints_no_figure(tmp_path):
    result = run(tmp_path, BENCH, LEAK / "offset.sp")
    assert "leak_pa" not in result.figures
    assert result.returncode != 0
