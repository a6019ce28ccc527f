#----------------------------------------------------------------------
# test_amux4_switched.py: switched-body amux4 schematic
#----------------------------------------------------------------------

from collections import Counter
from pathlib import Path

import pytest
import yaml

from embrik.build import build
from embrik.cells import amux4_switched
from embrik.description import DescriptionError, load
from embrik.layout import mos as mos_generator

ROOT = Path(__file__).parent.parent
# attempt 3, the last switched-body design with a single TG2
GOOD = ROOT / "studies" / "channel_sizing" / "candidates" / "a3_drivers.yaml"
BODY_ORDER = ["shunt", "tg1", "tg2", "rails", "channel"]
PLAIN_ORDER = ["shunt", "rails", "channel", "tg1", "tg2"]


def variant(tmp_path, change):
    data = yaml.safe_load(GOOD.read_text())
    change(data)
    path = tmp_path / "amux4_switched.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def instances(netlist):
    return netlist["instances"]


#----------------------------------------------------------------------
# Description
#----------------------------------------------------------------------

def test_builds_a_schematic_only(tmp_path):
    folder = build(GOOD, tmp_path)
    name = load(GOOD).name
    text = (folder / f"{name}.spice").read_text()
    assert f".subckt {name} IN0 IN1 IN2 IN3 OUT S0 S1 EN VDD VSS" in text
    assert not (folder / f"{name}.gds").exists()
    assert " m=" not in text


def test_stale_layout_is_removed(tmp_path):
    folder = tmp_path / "sky130" / load(GOOD).name
    folder.mkdir(parents=True)
    stale = folder / f"{load(GOOD).name}.gds"
    stale.write_text("old")
    build(GOOD, tmp_path)
    assert not stale.exists()


@pytest.mark.parametrize("change, key, reason", [
    (lambda data: data.pop("sequence"), "sequence", "missing key"),
    (lambda data: data.update(sequence=["shunt", "tg1", "tg2", "rails"]), "sequence", "channel missing"),
    (lambda data: data.update(sequence=["shunt", "tg1", "tg2", "rails", "rails"]), "sequence", "exactly once"),
    (lambda data: data.update(sequence=["shunt", "tg1", "tg3", "rails", "channel"]), "sequence[2]",
     "not a stage"),
    (lambda data: data["devices"]["body_node_n"].update(length=0.45), "devices.body_node_n.length",
     "under the 0.5 um"),
    (lambda data: data["devices"]["dummy_p"].update(fingers=5), "devices.dummy_p.fingers", "odd"),
    (lambda data: data["devices"].pop("drive_body_p"), "devices.drive_body_p", "missing"),
])
def test_bad_descriptions_fail(tmp_path, change, key, reason):
    with pytest.raises(DescriptionError) as error:
        load(variant(tmp_path, change))
    assert error.value.key == key
    assert reason in error.value.reason


def test_sequence_on_a_cell_without_stages_fails(tmp_path):
    data = yaml.safe_load((ROOT / "cells" / "sky130" / "tswitch.yaml").read_text())
    data["sequence"] = BODY_ORDER
    path = tmp_path / "tswitch.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(DescriptionError) as error:
        load(path)
    assert error.value.key == "sequence"


#----------------------------------------------------------------------
# Netlist
#----------------------------------------------------------------------

def test_series_gates_sit_on_their_wells():
    description = load(GOOD)
    netlist = amux4_switched.netlist(description)
    for device, net_a, net_b, gate, body in amux4_switched.SERIES:
        size = description.device(device)
        for index, group in enumerate(amux4_switched.CHANNELS):
            fingers = [part for part in instances(netlist)
                       if part["name"].startswith(f"{device}_{group}") and "_f" in part["name"]]
            assert len(fingers) == size.fingers
            assert {part["nodes"][3] for part in fingers} == {f"{body}_{index}"}
            assert {part["nodes"][1] for part in fingers} == {f"{gate}_{index}"}


def test_each_well_has_a_rail_and_a_node_switch():
    netlist = amux4_switched.netlist(load(GOOD))
    for index in range(4):
        for well, _, node, kind in amux4_switched.WELLS:
            body = f"{well}_{index}"
            touching = [part for part in instances(netlist)
                        if part["nodes"][0] == body and not part["name"].startswith(("tg", "dummy"))]
            rail = "VSS" if kind == "nmos" else "VDD"
            sources = Counter(part["nodes"][2] for part in touching)
            assert sources == {rail: 1, f"{node}{index}": 2}


def test_dummies_are_on_out_in_antiphase():
    netlist = amux4_switched.netlist(load(GOOD))
    dummies = [part for part in instances(netlist) if part["name"].startswith("dummy_")]
    assert dummies
    for part in dummies:
        drain, gate, source, body = part["nodes"]
        assert drain == source == body == "OUT"
        if "_f" in part["name"]:
            expected = "T2B_" if part["name"].startswith("dummy_n") else "T2_"
            assert gate.startswith(expected)
        else:
            assert gate == "OUT"


def test_dummies_may_be_left_out(tmp_path):
    def change(data):
        data["devices"].pop("dummy_n")
        data["devices"].pop("dummy_p")
    netlist = amux4_switched.netlist(load(variant(tmp_path, change)))
    assert not [part for part in instances(netlist) if part["name"].startswith("dummy_")]


def test_diffusion_shares_add_up_to_the_row():
    # hand figure: two end regions and one inner region between each pair of gates
    description = load(GOOD)
    size = description.device("tg2_n")
    dummies = mos_generator.dummy_count(description.kit, size.length)
    end, inner = mos_generator.regions(description.kit, size.length)
    gates = size.fingers + 2 * dummies
    shares = amux4_switched.shares(description.kit, size, dummies)
    total = sum(drain[0] + source[0] for drain, source in shares)
    assert total == pytest.approx(size.width * (2 * end + (gates - 1) * inner))
    assert shares[0][0][0] == pytest.approx(size.width * end)
    assert shares[1][0][0] == pytest.approx(size.width * inner / 2)


def test_slow_driver_limiters_are_in_series_with_static_gates():
    description = load(GOOD)
    size = description.device("drive_body_n")
    circuit = amux4_switched.slow_circuit("slow", size, description.device("drive_body_p"))
    switch = [part for part in circuit["instances"] if part["name"] == "ns"]
    chain = [part for part in circuit["instances"] if part["name"].startswith("nl")]
    assert len(chain) == size.fingers
    assert chain[0]["nodes"][0] == "Y"
    for first, second in zip(chain, chain[1:]):
        assert first["nodes"][2] == second["nodes"][0]
    assert len(switch) == 1
    assert switch[0]["nodes"] == [chain[-1]["nodes"][2], "A", "VSS", "VSS"]
    assert {part["nodes"][1] for part in chain} == {"VDD"}
    assert {part["params"]["l"] for part in chain} == {size.length}


#----------------------------------------------------------------------
# Sequencer logic, switch level with unit delays
#----------------------------------------------------------------------

FUNCTIONS = {
    "inv":   lambda a: not a[0],
    "nand2": lambda a: not all(a),
    "nand3": lambda a: not all(a),
    "nand4": lambda a: not all(a),
    "nor2":  lambda a: not any(a),
    "aoi21": lambda a: not (a[0] and a[1] or a[2]),
}


def gate_kinds(name):
    kinds = {f"{name}_{size}": values[0] for size, values in amux4_switched.GATES.items()}
    for *_, on_driver, off_driver, _ in amux4_switched.STAGES.values():
        kinds.setdefault(f"{name}_{on_driver}", "inv")
        kinds.setdefault(f"{name}_{off_driver}", "inv")
    return kinds


# Steps that a resistor of an RC line and of its replica take to pass a
# level on, so that every replica finishes after its line
LINE_STEPS    = 2
REPLICA_STEPS = 10


class Logic:
    """Unit-delay evaluation of the sequencer gates, every gate one step.

    A resistor of an RC line passes its input on after LINE_STEPS steps
    and a replica's after REPLICA_STEPS."""

    def __init__(self, description):
        self.order = description.sequence
        circuit = amux4_switched.sequencer(description, "logic")
        kinds = gate_kinds("logic")
        self.gates = [(kinds[part["model"]], part["nodes"][:-3], part["nodes"][-3])
                      for part in circuit["instances"] if part["model"] in kinds]
        self.wires = [(part["nodes"][0], part["nodes"][1],
                       REPLICA_STEPS if part["name"].startswith("replica_r") else LINE_STEPS)
                      for part in circuit["instances"] if "res_xhigh_po" in part["model"]]
        nets = [net for _, inputs, output in self.gates for net in inputs + [output]]
        nets += [net for source, target, _ in self.wires for net in (source, target)]
        self.nets = {net: False for net in nets}
        self.nets["VDD"] = True

        self.ages = {target: 0 for _, target, _ in self.wires}

    def step(self):
        updates = {output: FUNCTIONS[kind]([self.nets[net] for net in nets])
                   for kind, nets, output in self.gates if not output.startswith("held")}

        # The two gates of a latch are evaluated one after the other, as a
        # real latch resolves, so that equal outputs never ring
        latch = dict(self.nets)
        for kind, nets, output in self.gates:
            if output.startswith("held"):
                latch[output] = FUNCTIONS[kind]([latch[net] for net in nets])
                updates[output] = latch[output]
        for source, target, steps in self.wires:
            if self.nets[source] == self.nets[target]:
                self.ages[target] = 0
                continue
            self.ages[target] += 1
            if self.ages[target] >= steps:
                updates[target] = self.nets[source]
                self.ages[target] = 0
        return {net: level for net, level in updates.items() if self.nets[net] != level}

    def run(self, inputs, steps=1000, watched=None):
        """Applies inputs, returns each line's changes as (step, line, level)."""
        self.nets.update(inputs)
        watched = watched or LINE_NETS
        changes = []
        for step in range(steps):
            moved = self.step()
            if not moved and not any(self.ages.values()):
                return changes
            for net, level in moved.items():
                if net in watched:
                    changes.append((step, net, level))
            self.nets.update(moved)
        raise AssertionError("the sequencer did not settle")


LINE_NETS = {f"{line}_{index}" for index in range(4) for line in amux4_switched.LINES}


def first_on(changes, channel, order):
    """Steps at which each stage's on line goes high, in the given order."""
    times = {}
    for step, line, level in changes:
        for stage in order:
            on = amux4_switched.STAGES[stage][0]
            if line == f"{on}_{channel}" and level and stage not in times:
                times[stage] = step
    return [times[stage] for stage in order]


def last_off(changes, channel, order):
    times = {}
    for step, line, level in changes:
        for stage in order:
            on = amux4_switched.STAGES[stage][0]
            if line == f"{on}_{channel}" and not level:
                times[stage] = step
    return [times[stage] for stage in order]


def settled(logic, channel, closed):
    for stage in logic.order:
        on, off, *_ = amux4_switched.STAGES[stage]
        assert logic.nets[f"{on}_{channel}"] == closed, (stage, channel)
        assert logic.nets[f"{off}_{channel}"] != closed, (stage, channel)


@pytest.mark.parametrize("order", [BODY_ORDER, PLAIN_ORDER])
def test_stages_close_in_order_and_open_in_reverse(tmp_path, order):
    logic = Logic(load(variant(tmp_path, lambda data: data.update(sequence=order))))
    logic.run({"EN": False, "S0": False, "S1": False})
    for channel in range(4):
        settled(logic, channel, False)

    closing = logic.run({"EN": True})
    times = first_on(closing, 0, order)
    assert times == sorted(times) and len(set(times)) == len(times)
    settled(logic, 0, True)

    opening = logic.run({"EN": False})
    times = last_off(opening, 0, order)
    assert times == sorted(times, reverse=True) and len(set(times)) == len(times)
    settled(logic, 0, False)


def test_address_change_breaks_before_make(tmp_path):
    logic = Logic(load(GOOD))
    logic.run({"EN": True, "S0": False, "S1": False})
    settled(logic, 0, True)
    changes = logic.run({"S0": True, "S1": True})
    shunt_back = max(step for step, line, level in changes if line == "SHB_0" and not level)
    first_move = min(step for step, line, level in changes if line.endswith("_3"))
    assert first_move > shunt_back
    settled(logic, 0, False)
    settled(logic, 3, True)
    for channel in (1, 2):
        assert not [line for _, line, _ in changes if line.endswith(f"_{channel}")]


def test_enable_dropped_mid_close_opens_again(tmp_path):
    logic = Logic(load(GOOD))
    logic.run({"EN": False, "S0": False, "S1": False})
    logic.nets["EN"] = True
    for _ in range(12):
        logic.nets.update({output: FUNCTIONS[kind]([logic.nets[net] for net in nets])
                           for kind, nets, output in logic.gates})
    assert logic.nets["T1_0"] or logic.nets["SHB_0"]
    logic.run({"EN": False})
    settled(logic, 0, False)


#----------------------------------------------------------------------
# RC lines, attempt 4
#----------------------------------------------------------------------

RC = ROOT / "studies" / "channel_sizing" / "candidates" / "a4_lines.yaml"


def test_rc_lines_have_their_resistors_and_capacitors():
    description = load(RC)
    parts = {part["name"]: part for part in amux4_switched.sequencer(description, "logic")["instances"]}
    t2 = description.device("line_t2_r")
    assert parts["line_r_t2_0"]["nodes"] == ["T2DRIVE_0", "T2_0", "VSS"]
    assert parts["line_r_t2_0"]["params"] == {"l": t2.length}
    assert parts["line_r_t2_0"]["model"] == "sky130_fd_pr__res_xhigh_po_0p35"
    assert parts["line_c_t2_0"]["nodes"] == ["T2_0", "VSS"]
    assert parts["line_c_t2b_0"]["nodes"] == ["T2B_0", "VDD"]
    assert parts["line_c_t2b_0"]["params"]["w"] == description.device("line_t2b_c").width
    assert parts["replica_c_rt2_0"]["nodes"] == ["RT2_0", "VSS"]
    assert "line_c_t1_0" not in parts and "line_r_t1b_3" in parts
    assert parts["latch_c_heldtg2_0"]["nodes"] == ["heldtg2_0", "VSS"]
    assert parts["latch_c_heldbtg2_0"]["nodes"] == ["heldbtg2_0", "VDD"]


@pytest.mark.parametrize("path, order", [
    (RC, BODY_ORDER),
    (ROOT / "studies" / "channel_sizing" / "candidates" / "a4_split.yaml",
     ["shunt", "tg1", "tg2a", "tg2", "rails", "channel"]),
])
def test_rc_lines_close_in_order_and_open_in_reverse(path, order):
    logic = Logic(load(path))
    logic.run({"EN": False, "S0": False, "S1": False})
    for channel in range(4):
        settled(logic, channel, False)
    times = first_on(logic.run({"EN": True}), 0, order)
    assert times == sorted(times) and len(set(times)) == len(times)
    settled(logic, 0, True)
    times = last_off(logic.run({"EN": False}), 0, order)
    assert times == sorted(times, reverse=True) and len(set(times)) == len(times)
    settled(logic, 0, False)


def test_rc_address_change_breaks_before_make():
    logic = Logic(load(RC))
    logic.run({"EN": True, "S0": False, "S1": False})
    changes = logic.run({"S0": True})
    shunt_back = max(step for step, line, level in changes if line == "SHB_0" and not level)
    first_move = min(step for step, line, level in changes if line.endswith("_1"))
    assert first_move > shunt_back
    settled(logic, 0, False)
    settled(logic, 1, True)


def test_rc_ramp_runs_to_its_end():
    logic = Logic(load(RC))
    logic.run({"EN": False, "S0": False, "S1": False})
    logic.nets["EN"] = True
    for _ in range(200):
        logic.nets.update(logic.step())
        if logic.nets["T2_0"]:
            break
    assert logic.nets["T2_0"] and not logic.nets["RT2_0"]

    # EN drops while T2's replica is still on its way up, so its "idle"
    # still reads the replica as low
    changes = logic.run({"EN": False}, watched=LINE_NETS | {"RT2_0"})
    t2_fall = min(step for step, net, level in changes if net == "T2_0" and not level)
    t1_fall = min(step for step, net, level in changes if net == "T1_0" and not level)
    replica_up = [step for step, net, level in changes if net == "RT2_0" and level]
    assert replica_up and replica_up[0] < t2_fall < t1_fall
    settled(logic, 0, False)


def test_rc_stage_back_on_waits_for_its_replica():
    logic = Logic(load(RC))
    logic.run({"EN": True, "S0": False, "S1": False})
    settled(logic, 0, True)

    # EN drops until T1 has started down, then returns while TG1's
    # replica still reads fully on
    logic.nets["EN"] = False
    for _ in range(400):
        logic.nets.update(logic.step())
        if not logic.nets["T1_0"]:
            break
    assert not logic.nets["T1_0"] and logic.nets["RT1_0"]
    changes = logic.run({"EN": True}, watched=LINE_NETS | {"RT1_0"})
    t1_back = min(step for step, net, level in changes if net == "T1_0" and level)
    t2_back = min(step for step, net, level in changes if net == "T2_0" and level)
    replica_low = [step for step, net, level in changes if net == "RT1_0" and not level]
    assert replica_low and replica_low[0] < t1_back < t2_back
    settled(logic, 0, True)


# capm.1 holds every MIM plate to 1.0 um or more
@pytest.mark.parametrize("key, value, loads", [
    ("width", 1.0, True), ("width", 0.995, False), ("length", 1.0, True), ("length", 0.995, False),
])
def test_mim_plate_just_past_capm1(tmp_path, key, value, loads):
    data = yaml.safe_load(RC.read_text())
    data["devices"]["line_t2_c"][key] = value
    path = tmp_path / "a4.yaml"
    path.write_text(yaml.safe_dump(data))
    if loads:
        assert getattr(load(path).device("line_t2_c"), key) == value
    else:
        with pytest.raises(DescriptionError, match=f"devices.line_t2_c.{key}: {value} um is under"):
            load(path)


def test_line_capacitor_of_the_wrong_kind_fails(tmp_path):
    data = yaml.safe_load(RC.read_text())
    data["devices"]["line_t2_c"] = {"device": "res_xhigh_po", "width": 0.35, "length": 5.0, "fingers": 1}
    path = tmp_path / "a4.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(DescriptionError, match="needs kind mim"):
        load(path)


@pytest.mark.parametrize("name", ["line_t2_c", "replica_t1_r"])
def test_line_part_without_its_resistor_fails(tmp_path, name):
    data = yaml.safe_load(RC.read_text())
    key = "t2" if "t2" in name else "t1"
    data["devices"].pop(f"line_{key}_r")
    path = tmp_path / "a4.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(DescriptionError, match=f"needs devices.line_{key}_r"):
        amux4_switched.sequencer(load(path), "logic")


#----------------------------------------------------------------------
# Split TG2, attempt 4
#----------------------------------------------------------------------

SPLIT = ROOT / "studies" / "channel_sizing" / "candidates" / "a4_split.yaml"
SPLIT_ORDER = ["shunt", "tg1", "tg2a", "tg2", "rails", "channel"]


def split_variant(tmp_path, change):
    data = yaml.safe_load(SPLIT.read_text())
    change(data)
    path = tmp_path / "a4_split.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def test_split_tg2_holds_g_between_its_halves():
    description = load(SPLIT)
    netlist = amux4_switched.netlist(description)
    for device, net_a, net_b, gate, body in amux4_switched.SPLIT_SERIES:
        for index, group in enumerate(amux4_switched.CHANNELS):
            fingers = [part for part in instances(netlist)
                       if part["name"].startswith(f"{device}_{group}") and "_f" in part["name"]]
            assert len(fingers) == description.device(device).fingers
            assert {frozenset((part["nodes"][0], part["nodes"][2])) for part in fingers} == \
                {frozenset((f"{net_a}{index}" if net_a != "OUT" else net_a,
                            f"{net_b}{index}" if net_b != "OUT" else net_b))}
            assert {part["nodes"][3] for part in fingers} == {f"{body}_{index}"}
    caps = {part["name"]: part for part in instances(netlist) if part["name"].startswith("g_c_")}
    assert [caps[f"g_c_{index}"]["nodes"] for index in range(4)] == [[f"G{index}", "VSS"] for index in range(4)]


def test_split_wells_follow_m_and_g():
    netlist = amux4_switched.netlist(load(SPLIT))
    for index in range(4):
        for well, _, node, kind in amux4_switched.SPLIT_WELLS:
            body = f"{well}_{index}"
            touching = [part for part in instances(netlist)
                        if part["nodes"][0] == body and not part["name"].startswith(("tg", "dummy"))]
            rail = "VSS" if kind == "nmos" else "VDD"
            assert Counter(part["nodes"][2] for part in touching) == {rail: 1, f"{node}{index}": 2}


@pytest.mark.parametrize("change, key, reason", [
    (lambda data: data.update(sequence=BODY_ORDER), "sequence", "tg2a missing"),
    (lambda data: data["devices"].pop("tg2a_p"), "devices.tg2a_p", "both devices of TG2a"),
    (lambda data: data["devices"]["tg2a_n"].update(fingers=13), "devices.tg2a_n.fingers", "odd"),
])
def test_bad_split_descriptions_fail(tmp_path, change, key, reason):
    with pytest.raises(DescriptionError) as error:
        amux4_switched.netlist(load(split_variant(tmp_path, change)))
    assert error.value.key == key
    assert reason in error.value.reason


def test_split_stage_without_split_devices_fails(tmp_path):
    with pytest.raises(DescriptionError) as error:
        load(variant(tmp_path, lambda data: data.update(sequence=SPLIT_ORDER)))
    assert error.value.key == "sequence[2]"
    assert "not a stage" in error.value.reason


def test_g_capacitor_without_split_fails(tmp_path):
    def change(data):
        data["devices"]["g_c"] = {"device": "cap_mim_m3_1", "width": 30.0, "length": 30.0, "fingers": 1}
    with pytest.raises(DescriptionError, match="devices.g_c"):
        amux4_switched.netlist(load(variant(tmp_path, change)))


def test_split_line_capacitor_without_its_resistor_fails(tmp_path):
    def change(data):
        data["devices"].pop("line_t2a_r")
        data["devices"]["line_t2ab_c"] = {"device": "cap_mim_m3_1", "width": 10.0, "length": 10.0, "fingers": 1}
    with pytest.raises(DescriptionError, match="needs devices.line_t2a_r"):
        amux4_switched.sequencer(load(split_variant(tmp_path, change)), "logic")


def test_split_address_change_breaks_before_make():
    logic = Logic(load(SPLIT))
    logic.run({"EN": True, "S0": False, "S1": False})
    changes = logic.run({"S1": True})
    shunt_back = max(step for step, line, level in changes if line == "SHB_0" and not level)
    first_move = min(step for step, line, level in changes if line.endswith("_2"))
    assert first_move > shunt_back
    settled(logic, 0, False)
    settled(logic, 2, True)
