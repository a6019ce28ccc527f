#----------------------------------------------------------------------
# test_limiters.py: resistor body limiters for study decks
#----------------------------------------------------------------------

import pytest

from benchrun import CASES, run_at_tt, simulate
from embrik.views import limiters
from embrik.views.merged import NetlistError

NESTED = CASES / "limiters" / "nested.spice"


def test_bodies_are_found_down_the_hierarchy():
    ends = limiters.bodies(NESTED.read_text(), "amux4", "xdut")
    assert ends == [("xdut.xseries_r0.x0.t1", "xdut.xseries_r0.x0.t2"),
                    ("xdut.xseries_r1.x0.t1", "xdut.xseries_r1.x0.t2"),
                    ("xdut.xlogic.xline.x0.t1", "xdut.xlogic.xline.x0.t2")]


@pytest.mark.parametrize("text, message", [
    (".subckt other A\nR1 A 0 1\n.ends other\n", "no .subckt amux4"),
    (".subckt amux4 A\nR1 A 0 1\n.ends amux4\n", "no sky130_fd_pr__res_xhigh_po_"),
    (".subckt amux4 A\nX1 A 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=1\n", "has no .ends"),
    (".ends amux4\n", ".ends without .subckt"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        limiters.limiter_lines(text)


def test_command_writes_one_limiter_a_body(tmp_path, capsys):
    target = tmp_path / "limiters.sp"
    assert limiters.main([str(NESTED), str(target)]) == 0
    lines = [line for line in target.read_text().splitlines() if line.startswith("Blimit")]
    assert len(lines) == 3
    assert limiters.main([str(tmp_path / "missing.spice"), str(target)]) == 1


# The limiter carries nothing up to its threshold and conducts past it
@pytest.mark.parametrize("volts, carries", [(2.99, False), (3.01, True), (-2.99, False), (-3.01, True)])
def test_limiter_just_past_its_threshold(tmp_path, volts, carries):
    line = limiters.limiter_lines(NESTED.read_text(), instance="top")[0]
    deck = tmp_path / "limit.sp"
    deck.write_text("\n".join([
        "* limiter threshold",
        f"Va top.xseries_r0.x0.t1 0 {volts}",
        "Vb top.xseries_r0.x0.t2 0 0",
        line,
        ".control", "op", "let carried = abs(i(Vb))", 'echo "carried = $&carried"', ".endc", ".end", ""]))
    result = simulate(tmp_path, deck)
    assert result.returncode == 0, result.stdout
    carried = result.figures["carried"]
    assert (carried > 1e-6) == carries
    if carries:
        assert carried == pytest.approx(0.01, rel=0.05)


# Second simulation: the kit's series resistor at 1.8 V reads the same
# current with its limiter as without it
def test_kit_resistor_current_unchanged_by_its_limiter(tmp_path):
    text = ".subckt amux4 A B VSS\nXseries_r0 A B VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.8\n.ends amux4\n"
    line = limiters.limiter_lines(text)[0]
    readings = []
    for extra in ([], [line]):
        result = run_at_tt(tmp_path, "kit_limit" if extra else "kit_plain", "kit resistor", [
            text.strip(), "Xdut a 0 0 amux4", "Va a 0 1.8", *extra,
            ".control", "op", "let current = abs(i(Va))", 'echo "current = $&current"', ".endc"])
        assert result.returncode == 0, result.stdout
        readings.append(result.figures["current"])
    assert readings[0] > 1e-3
    assert readings[1] == pytest.approx(readings[0], rel=1e-9)
