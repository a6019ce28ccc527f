#----------------------------------------------------------------------
# test_ac_bench.py: ac bench on behavioural amux4 stand-ins
#----------------------------------------------------------------------

import math

import pytest

from benchrun import BENCHES, CASES, run

BENCH    = BENCHES / "ac.sp"
AC       = CASES / "ac"
LOAD     = 10e-12
CHANNEL  = 2000
COUPLING = 10e-15
ISO_HZ   = 1e6
TENTHS   = "set levels = ( 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 )"

# The bench reads the corner exactly 3 dB down, a shade below 1/(2 pi RC).
THREE_DB = math.sqrt(10 ** 0.3 - 1)


def corner_mhz(ohms, farads=LOAD):
    return THREE_DB / (2 * math.pi * ohms * farads) / 1e6


def open_db(coupling, total):
    return 20 * math.log10((LOAD + total) / coupling)


def closed_db(coupling, total, ohms=CHANNEL):
    omega = 2 * math.pi * ISO_HZ
    return -20 * math.log10(omega * coupling * ohms / abs(1 + 1j * omega * ohms * (LOAD + total)))


def with_text(tmp_path, case, old, new):
    text = (AC / case).read_text()
    assert old in text, old
    stand_in = tmp_path / case
    stand_in.write_text(text.replace(old, new))
    return stand_in


# CI runs the bench as it stands. The sweep at every tenth of VDD is the
# form make characterise runs.
def tenths(tmp_path):
    lines = BENCH.read_text().splitlines()
    assert lines.count("set levels = ( 0 0.5 1 )") == 1
    target = tmp_path / "ac_tenths.sp"
    target.write_text("\n".join(TENTHS if line == "set levels = ( 0 0.5 1 )" else line
                                for line in lines) + "\n")
    return target


def bandwidths(result):
    return [value for name, value in result.printed if name == "bw_mhz"]


#----------------------------------------------------------------------
# Bandwidth
#----------------------------------------------------------------------

@pytest.mark.parametrize("ohms, form", [(2000, "ci"), (4000, "ci"), (2000, "tenths")])
def test_rc_corner(tmp_path, ohms, form):
    bench = BENCH if form == "ci" else tenths(tmp_path)
    result = run(tmp_path, bench, with_text(tmp_path, "resistive.sp", "/ (2000)", f"/ ({ohms})"))
    assert result.returncode == 0, result.stderr
    assert bandwidths(result) == pytest.approx([corner_mhz(ohms)] * 4, rel=0.01)


# A 10 kohm bump at 0.666 V lies between the tenths, and only the level
# of the Ron peak finds it.
def test_ron_peak_sets_bandwidth(tmp_path):
    result = run(tmp_path, BENCH, AC / "ron_peak.sp")
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["bw_channel2_peak_level_v"] == pytest.approx(0.666, abs=0.02)
    assert figures["bw_channel2_mhz"] == pytest.approx(corner_mhz(10000), rel=0.02)
    for channel in (0, 1, 3):
        assert figures[f"bw_channel{channel}_mhz"] == pytest.approx(corner_mhz(CHANNEL), rel=0.01)
    assert min(bandwidths(result)) == pytest.approx(corner_mhz(10000), rel=0.02)


# 4.95 and 5.05 MHz
@pytest.mark.parametrize("target_mhz", [4.95, 5.05])
def test_bandwidth_just_past_the_row(tmp_path, target_mhz):
    ohms = THREE_DB / (2 * math.pi * target_mhz * 1e6 * LOAD)
    result = run(tmp_path, BENCH, with_text(tmp_path, "resistive.sp", "/ (2000)", f"/ ({ohms:.6g})"))
    least = min(bandwidths(result))
    assert least == pytest.approx(target_mhz, rel=3e-3)
    assert (least > 5) == (target_mhz > 5)


#----------------------------------------------------------------------
# Isolation
#----------------------------------------------------------------------

@pytest.mark.parametrize("case, couplings", [
    ("coupled.sp",          [10e-15, 10e-15, 10e-15, 10e-15]),
    ("coupled_channel3.sp", [10e-15, 10e-15, 10e-15, 20e-15]),
    ("coupled_channel0.sp", [20e-15, 10e-15, 10e-15, 10e-15]),
])
def test_capacitive_divider(tmp_path, case, couplings):
    result = run(tmp_path, BENCH, AC / case)
    assert result.returncode == 0, result.stderr
    figures = result.figures
    total = sum(couplings)
    for channel, coupling in enumerate(couplings):
        assert figures[f"iso_channel{channel}_open_db"] == pytest.approx(open_db(coupling, total), abs=0.2)
        assert figures[f"iso_channel{channel}_closed_db"] == pytest.approx(closed_db(coupling, total), abs=0.2)

    strongest = couplings.index(max(couplings))
    assert figures["iso_db"] == figures[f"iso_channel{strongest}_open_db"]
    assert figures["iso_db"] == pytest.approx(open_db(max(couplings), total), abs=0.2)


# only channel 1 at 4 kohm, which holds OUT while channel 0 is driven
def test_closed_case_holds_the_next_channel(tmp_path):
    stand_in = with_text(tmp_path, "coupled.sp", "in1, out) / (2000)", "in1, out) / (4000)")
    result = run(tmp_path, BENCH, stand_in)
    assert result.returncode == 0, result.stderr
    for channel in range(4):
        ohms = 4000 if channel == 0 else CHANNEL
        assert result.figures[f"iso_channel{channel}_closed_db"] == pytest.approx(
            closed_db(COUPLING, 4 * COUPLING, ohms), abs=0.2)


# 59.9 and 60.1 dB, the same coupling on all four inputs
@pytest.mark.parametrize("target_db", [59.9, 60.1])
def test_isolation_just_past_the_row(tmp_path, target_db):
    coupling = LOAD / (10 ** (target_db / 20) - 4)
    result = run(tmp_path, BENCH, with_text(tmp_path, "coupled.sp", " 10f", f" {coupling:.6g}"))
    assert result.figures["iso_db"] == pytest.approx(target_db, abs=0.02)
    assert (result.figures["iso_db"] > 60) == (target_db > 60)


#----------------------------------------------------------------------
# Gate lines
#----------------------------------------------------------------------

# sh_0 off its rail by the same amount whichever channel is closed
@pytest.mark.parametrize("volts, passes", [(0.09, True), (0.11, False)])
def test_gate_line_just_past_its_bound(tmp_path, volts, passes):
    stand_in = with_text(tmp_path, "resistive.sp", "Bsh_0   sh_0   0  V = ", f"Bsh_0   sh_0   0  V = {volts:g} + ")
    result = run(tmp_path, BENCH, stand_in)
    assert (result.returncode == 0) == passes, result.stdout[-2000:]
    if passes:
        assert bandwidths(result) == pytest.approx([corner_mhz(CHANNEL)] * 4, rel=0.01)
    else:
        assert "bw_mhz" not in result.figures
        assert any("gate lines stray" in line for line in result.errors())


def test_missing_gate_lines_fail(tmp_path):
    text = (AC / "resistive.sp").read_text()
    stand_in = tmp_path / "unlined.sp"
    stand_in.write_text(text[:text.index("* gate lines")] + ".ends amux4\n")
    result = run(tmp_path, BENCH, stand_in)
    assert result.returncode != 0
    assert "bw_mhz" not in result.figures
    assert "error: the gate lines of channel 0 cannot be read" in result.stdout


#----------------------------------------------------------------------
# Broken stand-ins
#----------------------------------------------------------------------

def test_missing_port_fails(tmp_path):
    result = run(tmp_path, BENCH, AC / "wrong_ports.sp")
    assert result.returncode != 0
    assert "bw_mhz" not in result.figures
    assert "iso_db" not in result.figures


def test_offset_node_stops_the_run(tmp_path):
    result = run(tmp_path, BENCH, AC / "offset.sp")
    assert result.returncode != 0
    assert result.errors()
    assert result.printed == []


def test_nothing_coupled_to_out_stops_the_run(tmp_path):
    result = run(tmp_path, BENCH, AC / "uncoupled.sp")
    assert result.returncode != 0
    assert "iso_db" not in result.figures
    assert any("reaches OUT" in line for line in result.errors())
