#----------------------------------------------------------------------
# test_merged.py: parallel fingers merged for simulation
#----------------------------------------------------------------------

from pathlib import Path

import pytest

from benchrun import run_at_tt
from embrik.kits import load_kit
from embrik.views import merged

CASES  = Path(__file__).resolve().parent / "cases" / "merge"
MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


#----------------------------------------------------------------------
# Grouping
#----------------------------------------------------------------------

def test_parallel_fingers_become_one_instance():
    text, before, after = merged.merge((CASES / "fingers.spice").read_text(), MODELS)
    written = instances(text)
    assert (before, after) == (8, 5)
    assert written["Xn_f0"].endswith(" m=3 mult=3")
    assert "Xn_f1" not in written and "Xn_f2" not in written


def test_swapped_ends_merge_with_their_areas_swapped():
    text, _, _ = merged.merge((CASES / "fingers.spice").read_text(), MODELS)
    written = instances(text)
    assert written["Xn_e0"] == ("Xn_e0 A G B VSS sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=1.995 as=0.98 "
                                "pd=14.57 ps=7.28 m=2 mult=2")
    assert "Xn_e1" not in written


def test_swapped_ends_merge_in_either_order():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("Xn_e0"))
    lines[first], lines[first + 1] = lines[first + 1], lines[first]
    text, before, after = merged.merge("\n".join(lines), MODELS)
    written = instances(text)
    assert (before, after) == (8, 5)
    assert written["Xn_e1"].startswith("Xn_e1 A G B VSS ")
    assert " ad=1.995 as=0.98 pd=14.57 ps=7.28 m=2 mult=2" in written["Xn_e1"]


def test_unlike_devices_stay_apart():
    text, _, _ = merged.merge((CASES / "fingers.spice").read_text(), MODELS)
    written = instances(text)
    for name in ("Xp_f0", "Xp_f1", "Xp_f2"):
        assert " m=" not in written[name]


def test_other_instances_are_kept_as_written():
    source = (CASES / "fingers.spice").read_text()
    text, _, _ = merged.merge(source, MODELS)
    written = instances(text)
    assert written["Xr0"] == "Xr0 A B VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.8"
    assert written["Xr1"] == "Xr1 A B VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.8"
    assert written["Xleft"] == "Xleft IN OUT G VDD VSS pair"


#----------------------------------------------------------------------
# Refused inputs
#----------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("multiplied.spice", "already has a multiplier"),
    ("unclosed.spice", "ends inside a subcircuit"),
    ("three_nodes.spice", "has 3 nodes"),
    ("garbled.spice", "cannot read parameter"),
    ("bare.spice", "names no model"),
])
def test_bad_netlists_are_refused(name, message):
    with pytest.raises(merged.NetlistError, match=message):
        merged.merge((CASES / name).read_text(), MODELS)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert merged.main(["sky130", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_models_come_from_the_kit_table():
    assert merged.mosfet_models(load_kit("sky130")) == MODELS


def test_command_fails_on_an_unknown_kit(tmp_path, capsys):
    assert merged.main(["nokit", str(CASES / "fingers.spice"), str(tmp_path / "out.spice")]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_fails_without_mosfets(tmp_path):
    assert merged.main(["sky130", str(CASES / "no_mosfets.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path, capsys):
    target = tmp_path / "sky130" / "out.spice"
    assert merged.main(["sky130", str(CASES / "fingers.spice"), str(target)]) == 0
    assert "8 MOSFET instances written as 5" in capsys.readouterr().out
    assert target.read_text().startswith("* out.spice: written by embrik merge from fingers.spice\n")


#----------------------------------------------------------------------
# Same currents and charge in ngspice
#----------------------------------------------------------------------

def simulate(tmp_path, name, netlist):
    result = run_at_tt(tmp_path, name, "merged against unmerged fingers at tt", [
        f".include {netlist}",
        "Vin  in  0 1.0",
        "Vout out 0 0.2",
        "Vdd  vdd 0 1.8",
        "Vg   g   0 PWL(0 0 100n 0 101n 1.8)",
        "Xdut in out g vdd 0 top",
        ".control",
        "tran 0.1n 200n",
        "meas tran charge integ i(Vout) from=90n to=120n",
        "meas tran current find i(Vout) at=200n",
        "echo \"charge_c = $&charge\"",
        "echo \"current_a = $&current\"",
        ".endc",
    ])
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    read = {key: value for key, value in result.printed if key in ("charge_c", "current_a")}
    assert set(read) == {"charge_c", "current_a"}, result.stdout[-2000:]
    return read


def test_merged_netlist_simulates_alike(tmp_path):
    target = tmp_path / "merged.spice"
    assert merged.main(["sky130", str(CASES / "fingers.spice"), str(target)]) == 0
    built = simulate(tmp_path, "built", CASES / "fingers.spice")
    joined = simulate(tmp_path, "joined", target)
    print(f"merge: built {built}, merged {joined}")
    assert abs(built["current_a"]) > 1e-4
    for key in built:
        assert joined[key] == pytest.approx(built[key], rel=1e-6)
