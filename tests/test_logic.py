#----------------------------------------------------------------------
# test_logic.py: amux4 gates, decoder and sequencer at tt
#----------------------------------------------------------------------

import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from embrik.cells import logic
from embrik.kits import load_kit
from embrik.layout import gates as gate_cells
from embrik.views import spice

VDD      = 1.8
HALF     = VDD / 2
PHASE    = 40e-9
EDGE     = 0.2e-9
WINDOW   = 30e-9

# Gate load on each output, from the switches of cells/sky130/tswitch.yaml
# (TG1 40 um, TG2 20 um and the shunt 4 um per device at l = 0.15 um)
# with room for overlap and wiring
LOADS = {
    "T1":  100e-15,
    "T1B": 100e-15,
    "T2":  50e-15,
    "T2B": 50e-15,
    "SH":  20e-15,
    "SHB": 20e-15,
}

# Each phase holds (EN, S1, S0) for one PHASE. EN is low over every
# address first, then each address closes its channel in turn.
PHASES = [
    (0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1),
    (1, 0, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1), (1, 0, 0),
    (0, 0, 0),
]

LOGIC = {
    "inv":   lambda a: not a,
    "nand2": lambda a, b: not (a and b),
    "nand3": lambda a, b, c: not (a and b and c),
    "nor2":  lambda a, b: not (a or b),
}


def library():
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"


def run_deck(tmp_path, name, lines):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            timeout=120, cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result


def selected(phase):
    enable, high, low = phase
    return 2 * high + low if enable else None


#----------------------------------------------------------------------
# Netlist
#----------------------------------------------------------------------

@pytest.fixture(scope="module")
def text():
    return spice.render(logic.netlist("amux4_logic"), source="logic.py")


def transistors(text):
    return [line.split() for line in text.splitlines()
            if line.startswith("X") and "sky130_fd_pr__" in line]


def test_every_transistor_is_long(text):
    devices = transistors(text)
    assert devices
    for fields in devices:
        params = dict(field.split("=") for field in fields[6:])
        assert fields[5] in gate_cells.MODELS.values()
        assert float(params["l"]) >= 0.5, fields


def test_no_multiplier(text):
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_ports_and_gate_count(text):
    netlist = logic.netlist("amux4_logic")
    assert netlist["ports"][:3] == ["S0", "S1", "EN"]
    assert netlist["ports"][3:9] == ["T1_0", "T1B_0", "T2_0", "T2B_0", "SH_0", "SHB_0"]
    assert netlist["ports"][-2:] == ["VDD", "VSS"]
    assert len(netlist["instances"]) == 2 + 4 * 2 + 4 * (2 * logic.DELAY_STAGES + 7)

    # every gate output is driven once, every output port by a gate
    outputs = [output for _, _, _, output, *_ in logic.gates()]
    assert len(outputs) == len(set(outputs))
    assert set(netlist["ports"][3:-2]) <= set(outputs)


def test_models_match_the_kit():
    kit = load_kit("sky130")
    assert gate_cells.MODELS["nmos"] == kit.devices["nfet_01v8"].model
    assert gate_cells.MODELS["pmos"] == kit.devices["pfet_01v8"].model


#----------------------------------------------------------------------
# Gate cells
#----------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn():
    kit = load_kit("sky130")
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {size: gate_cells.draw_gate(layout, kit, kind, f"gate_{size}", wn, wp, length)
             for size, (kind, wn, wp, length) in logic.SIZES.items()}
    return kit, layout, cells


def on_grid(value):
    steps = value / gate_cells.PITCH
    return abs(steps - round(steps)) < 1e-6


def test_pins_on_the_track_grid(drawn):
    kit, layout, cells = drawn
    for size, gate in cells.items():
        inputs = gate_cells.TOPOLOGY[gate.kind][0]
        assert set(gate.pins) == set(inputs + ["Y", "VDD", "VSS"]), size
        assert on_grid(gate.width) and on_grid(gate.height), size
        for pin, box in gate.pins.items():
            assert on_grid(box.xc) and on_grid(box.yc), (size, pin, box)
            assert box.width >= 0.4 - 1e-9 and box.height >= 0.4 - 1e-9
            assert 0 < box.xc < gate.width, (size, pin)

        # every signal pin has its own track
        signals = [gate.pins[pin].xc for pin in inputs + ["Y"]]
        assert len({round(x, 3) for x in signals}) == len(signals), size


def test_no_router_metal_in_gates(drawn):
    kit, layout, cells = drawn
    for size, gate in cells.items():
        for name in ("via2", "met3", "via3", "met4"):
            shapes = db.Region(gate.cell.begin_shapes_rec(layout.layer(*kit.layer(name))))
            assert shapes.is_empty(), (size, name)


def test_rails_span_the_cell(drawn):
    kit, layout, cells = drawn
    for size, gate in cells.items():
        metal = db.Region(gate.cell.begin_shapes_rec(layout.layer(*kit.layer("met1")))).merged()
        width = round(gate.width * 1000)
        for y in (0, round(gate.height * 1000)):
            rail = db.Region(db.Box(0, y - 200, width, y + 200))
            assert (rail - metal).is_empty(), (size, y)


def test_drawn_devices_match_the_netlist(drawn):
    kit, layout, cells = drawn
    for size, gate in cells.items():
        kind, wn, wp, length = logic.SIZES[size]
        region = {name: db.Region(gate.cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()
                  for name in ("poly", "diff")}
        channels = sorted((polygon.bbox().height(), polygon.bbox().width())
                          for polygon in (region["poly"] & region["diff"]).each_merged())
        expected = sorted((round(device["params"]["w"] * 1000), round(device["params"]["l"] * 1000))
                          for device in gate_cells.gate_netlist(kind, size, wn, wp, length)["instances"])
        assert channels == expected, size


def test_unknown_kind_and_short_length(drawn):
    kit, layout, cells = drawn
    with pytest.raises(gate_cells.LayoutError, match="unknown gate kind"):
        gate_cells.draw_gate(layout, kit, "xor2", "bad_kind", 0.42, 0.42, 0.5)
    with pytest.raises(gate_cells.LayoutError, match="0.5 um"):
        gate_cells.gate_netlist("inv", "bad_length", 0.42, 0.42, 0.15)


#----------------------------------------------------------------------
# Gate truth tables, DC at tt
#----------------------------------------------------------------------

@pytest.fixture(scope="module")
def levels(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("gates")
    lines = ["* gate truth tables at tt", f".lib {library()} tt", ".temp 27", f"Vdd VDD 0 {VDD}"]
    outputs = []
    for size, (kind, wn, wp, length) in logic.SIZES.items():
        child = gate_cells.gate_netlist(kind, f"gate_{size}", wn, wp, length)
        lines.append(spice.render(child, source="logic.py"))
        for bits in itertools.product((0, 1), repeat=len(child["ports"]) - 3):
            output = f"{size}_{''.join(map(str, bits))}"
            nodes = ["VDD" if bit else "0" for bit in bits] + [output, "VDD", "0"]
            lines.append(f"X{output} {' '.join(nodes)} gate_{size}")
            outputs.append(output)
    lines += [".control", "set num_threads=1", "op"]
    lines += [f'echo "{output} = $&v({output})"' for output in outputs]
    lines += [".endc"]
    result = run_deck(tmp_path, "gates", lines)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


@pytest.mark.parametrize("size", list(logic.SIZES))
def test_gate_truth_table(levels, size):
    kind = logic.SIZES[size][0]
    inputs = len(gate_cells.TOPOLOGY[kind][0])
    for bits in itertools.product((0, 1), repeat=inputs):
        level = levels[f"{size}_{''.join(map(str, bits))}"]
        expected = VDD if LOGIC[kind](*bits) else 0.0
        assert level == pytest.approx(expected, abs=0.05 * VDD), (size, bits, level)


#----------------------------------------------------------------------
# Decoder and sequencer, transient at tt
#----------------------------------------------------------------------

def pwl(values):
    points = [(0.0, values[0])]
    for index, (before, after) in enumerate(zip(values, values[1:])):
        if after != before:
            start = (index + 1) * PHASE
            points += [(start, before), (start + EDGE, after)]
    return "pwl(" + " ".join(f"{time:.4g} {level * VDD:g}" for time, level in points) + ")"


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("logic")
    netlist = logic.netlist("amux4_logic")
    outputs = netlist["ports"][3:-2]
    signals = [f"sel{channel}" for channel in range(logic.CHANNELS)]
    signals += ["seq0_first_1", "d1_0"]
    lines = [
        "* amux4 logic transient at tt",
        f".lib {library()} tt",
        ".temp 27",
        spice.render(netlist, source="logic.py"),
        f"Vdd VDD 0 {VDD}",
        f"Ven EN 0 {pwl([phase[0] for phase in PHASES])}",
        f"Vs1 S1 0 {pwl([phase[1] for phase in PHASES])}",
        f"Vs0 S0 0 {pwl([phase[2] for phase in PHASES])}",
        f"Xlogic {' '.join(netlist['ports'][:-1])} 0 amux4_logic",
    ]

    lines += [f"Cload_{output} {output} 0 {LOADS[output.split('_')[0]]:g}" for output in outputs]
    probes = [f"v({output})" for output in outputs] + [f"v(xlogic.{signal})" for signal in signals]
    lines += [
        f".tran 0.05n {len(PHASES) * PHASE:.4g}",
        ".control", "set num_threads=1", "set wr_singlescale", "run",
        f"wrdata waves.txt {' '.join(probes)}",
        ".endc",
    ]
    run_deck(tmp_path, "logic", lines)
    data = np.loadtxt(tmp_path / "waves.txt")
    time = data[:, 0]
    return time, dict(zip(outputs + signals, data[:, 1:].T))


def crossings(time, values, rising):
    above = values > HALF
    edges = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for index in edges:
        if above[index + 1] != rising:
            continue
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        result.append(t0 + (HALF - v0) * (t1 - t0) / (v1 - v0))
    return result


def edge(waves, signal, rising, start):
    """First crossing of mid-supply in a direction within WINDOW after start."""
    time, wave = waves
    found = [t for t in crossings(time, wave[signal], rising) if start <= t <= start + WINDOW]
    assert found, f"{signal} has no {'rising' if rising else 'falling'} edge after {start * 1e9:.0f} ns"
    return found[0]


def switch_on(waves, name, channel, start):
    """A switch turns on with the first of its two gate edges."""
    return min(edge(waves, f"{name}_{channel}", True, start), edge(waves, f"{name}B_{channel}", False, start))


def switch_off(waves, name, channel, start):
    """A switch is off once both of its gate edges have passed."""
    return max(edge(waves, f"{name}_{channel}", False, start), edge(waves, f"{name}B_{channel}", True, start))


def events():
    """Each phase change as (start, channel opened, channel closed)."""
    result = []
    for index, (before, after) in enumerate(zip(PHASES, PHASES[1:])):
        old, new = selected(before), selected(after)
        if old != new:
            result.append(((index + 1) * PHASE + EDGE / 2, old, new))
    return result


def level_at(waves, signal, moment):
    time, wave = waves
    return np.interp(moment, time, wave[signal])


def test_decoder_truth_table(waves):
    for index, phase in enumerate(PHASES):
        moment = (index + 1) * PHASE - 1e-9
        channel_on = selected(phase)
        for channel in range(logic.CHANNELS):
            on = channel == channel_on
            expected = {"T1": on, "T1B": not on, "T2": on, "T2B": not on, "SH": not on, "SHB": on}
            assert (level_at(waves, f"sel{channel}", moment) > HALF) == on, (phase, channel)
            for output, high in expected.items():
                level = level_at(waves, f"{output}_{channel}", moment)
                assert level == pytest.approx(VDD if high else 0.0, abs=0.05 * VDD), (phase, output, channel)


def test_closing_order(waves):
    for start, old, new in events():
        if new is None:
            continue
        shunt_off = switch_off(waves, "SH", new, start)
        first_on = switch_on(waves, "T1", new, start)
        second_on = switch_on(waves, "T2", new, start)
        print(f"channel {new} closes at {start * 1e9:.0f} ns: shunt off {(shunt_off - start) * 1e9:.2f} ns, "
              f"TG1 on {(first_on - start) * 1e9:.2f} ns, TG2 on {(second_on - start) * 1e9:.2f} ns")
        assert shunt_off < first_on < second_on


def test_opening_order(waves):
    for start, old, new in events():
        if old is None:
            continue
        second_off = switch_off(waves, "T2", old, start)
        first_off = switch_off(waves, "T1", old, start)
        shunt_on = switch_on(waves, "SH", old, start)
        print(f"channel {old} opens at {start * 1e9:.0f} ns: TG2 off {(second_off - start) * 1e9:.2f} ns, "
              f"TG1 off {(first_off - start) * 1e9:.2f} ns, shunt on {(shunt_on - start) * 1e9:.2f} ns")
        assert second_off < first_off < shunt_on


def test_break_before_make(waves):
    time, wave = waves
    changes = [(start, old, new) for start, old, new in events() if old is not None and new is not None]
    assert len(changes) == 4
    for start, old, new in changes:
        opened = switch_off(waves, "T2", old, start)
        closed = switch_on(waves, "T2", new, start)
        print(f"channel {old} to {new}: TG2 of {old} off {(opened - start) * 1e9:.2f} ns, "
              f"TG2 of {new} on {(closed - start) * 1e9:.2f} ns")
        assert opened < closed

        # no other TG2 closes, not even for a glitch of the decoder
        span = (time >= start) & (time <= start + WINDOW)
        for channel in set(range(logic.CHANNELS)) - {old, new}:
            assert wave[f"T2_{channel}"][span].max() < HALF, (start, channel)
            assert wave[f"T2B_{channel}"][span].min() > HALF, (start, channel)


#----------------------------------------------------------------------
# Delay inverter against an estimate
#----------------------------------------------------------------------

# Saturation currents at |VGS| = |VDS| = 1.8 V from operating points of
# the kit's tt models at 27 C, for the delay inverter's devices (l = 1.8
# um, NMOS w = 0.42 um, PMOS w = 0.6 um) and for the select inverter's
# (l = 0.5 um, NMOS w = 0.42 um, PMOS w = 0.84 um). COX is for a 4.15 nm
# gate oxide.
IDSAT_N        = 30.9e-6
IDSAT_P        = 8.41e-6
IDSAT_SELECT_N = 91.3e-6
IDSAT_SELECT_P = 40.5e-6
COX            = 8.3e-3


def gate_area(size):
    kind, wn, wp, length = logic.SIZES[size]
    return (wn + wp) * length * 1e-12


def step_delay(current, load):
    return 0.69 * 0.75 * VDD / current * load


def test_delay_inverter_against_estimate(waves):
    assert logic.SIZES["delay"] == ("inv", 0.42, 0.60, 1.80)
    assert logic.SIZES["inv"] == ("inv", 0.42, 0.84, 0.5)

    # The first delay inverter drives the second. Its select input ramps
    # over 2.2 RC of the select inverter into three gates, which adds to
    # the step delay as sqrt(step^2 + (ramp / 2)^2).
    load = COX * gate_area("delay")
    select_load = COX * (gate_area("delay") + gate_area("nand2") / 2 + gate_area("nor2") / 2)
    ramp_up = 2.2 * 0.75 * VDD / IDSAT_SELECT_P * select_load
    ramp_down = 2.2 * 0.75 * VDD / IDSAT_SELECT_N * select_load
    falling = np.hypot(step_delay(IDSAT_N, load), ramp_up / 2)
    rising = np.hypot(step_delay(IDSAT_P, load), ramp_down / 2)

    closing = [start for start, old, new in events() if new == 0][0]
    opening = [start for start, old, new in events() if old == 0][0]
    fall = edge(waves, "seq0_first_1", False, closing) - edge(waves, "sel0", True, closing)
    rise = edge(waves, "seq0_first_1", True, opening) - edge(waves, "sel0", False, opening)
    pair_closing = edge(waves, "d1_0", True, closing) - edge(waves, "sel0", True, closing)
    pair_opening = edge(waves, "d1_0", False, opening) - edge(waves, "sel0", False, opening)
    print(f"delay inverter: fall {fall * 1e9:.2f} ns (estimate {falling * 1e9:.2f} ns), "
          f"rise {rise * 1e9:.2f} ns (estimate {rising * 1e9:.2f} ns); "
          f"pair {pair_closing * 1e9:.2f} ns closing, {pair_opening * 1e9:.2f} ns opening")
    assert fall / falling == pytest.approx(1.0, rel=0.4)
    assert rise / rising == pytest.approx(1.0, rel=0.4)
    assert 2e-9 <= pair_closing <= 5e-9
    assert 2e-9 <= pair_opening <= 5e-9
