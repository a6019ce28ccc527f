#----------------------------------------------------------------------
# amux4_switched.py: amux4 with switched bodies, schematic
#----------------------------------------------------------------------

from embrik.cells import channel
from embrik.cells.amux4 import CHANNELS, PORTS, net
from embrik.description import DescriptionError, Role
from embrik.layout import centroid
from embrik.layout import mos as mos_generator
from embrik.layout.gates import gate_netlist

# Sequencer stages by name: line that is high while the stage is on,
# its antiphase line, the drivers of the two, and the replica that a
# slow stage is sensed on.
STAGES = {
    "shunt":   ("SHB", "SH",  "driver", "driver", None),
    "tg1":     ("T1",  "T1B", "driver", "driver", None),
    "tg2a":    ("T2A", "T2AB", "driver", "driver", None),
    "tg2":     ("T2",  "T2B", "t2",     "t2b",    "gate"),
    "rails":   ("BRB", "BR",  "body",   "body",   "body"),
    "channel": ("BC",  "BCB", "body",   "body",   "body"),
}
LINES = [line for on, off, *_ in STAGES.values() for line in (on, off)]

# A stage that only a split TG2 has, with the device that splits it
OPTIONAL_STAGES = {"tg2a": "tg2a_n"}

# Wells of the series gates: body net prefix, gate, input-side node.
WELLS = [
    ("BN1", "tg1", "X", "nmos"),
    ("BP1", "tg1", "X", "pmos"),
    ("BN2", "tg2", "M", "nmos"),
    ("BP2", "tg2", "M", "pmos"),
]

# Series gates in switched wells: device, net A, net B, gate line, body.
SERIES = [
    ("tg1_n", "X", "M",   "T1",  "BN1"),
    ("tg1_p", "X", "M",   "T1B", "BP1"),
    ("tg2_n", "M", "OUT", "T2",  "BN2"),
    ("tg2_p", "M", "OUT", "T2B", "BP2"),
]
# A split TG2: TG2a from M to G and TG2b (the tg2 devices) from G to OUT,
# TG2a's wells following M and TG2b's following G. G carries a MIM
# capacitor to VSS, so M's fall to VSS when the channel opens reaches OUT
# only through two couplings with G held between them.
SPLIT_WELLS = [
    ("BN1", "tg1",  "X", "nmos"),
    ("BP1", "tg1",  "X", "pmos"),
    ("BN3", "tg2a", "M", "nmos"),
    ("BP3", "tg2a", "M", "pmos"),
    ("BN2", "tg2",  "G", "nmos"),
    ("BP2", "tg2",  "G", "pmos"),
]
SPLIT_SERIES = [
    ("tg1_n",  "X", "M",   "T1",   "BN1"),
    ("tg1_p",  "X", "M",   "T1B",  "BP1"),
    ("tg2a_n", "M", "G",   "T2A",  "BN3"),
    ("tg2a_p", "M", "G",   "T2AB", "BP3"),
    ("tg2_n",  "G", "OUT", "T2",   "BN2"),
    ("tg2_p",  "G", "OUT", "T2B",  "BP2"),
]
SHUNTS = [
    ("shunt_n", "M", "VSS", "SH",  "VSS"),
    ("shunt_p", "M", "VSS", "SHB", "VDD"),
]

# Dummies on OUT take the antiphase TG2 line, and their wells sit on OUT.
DUMMIES = [
    ("dummy_n", "T2B"),
    ("dummy_p", "T2"),
]

HALVES = "the common-centroid row splits it into two equal halves"
LOGIC  = "every logic and body-switch device is at 0.5 um or more, against off-state leakage"

DEVICES = dict(channel.DEVICES)
for device, *_ in SERIES:
    DEVICES[device] = Role(DEVICES[device].kind, even=True, why_even=HALVES)
DEVICES.update({
    "tg2a_n":       Role("nmos", even=True, why_even=HALVES, optional=True),
    "tg2a_p":       Role("pmos", even=True, why_even=HALVES, optional=True),
    "g_c":          Role("mim", optional=True),
    "dummy_n":      Role("nmos", even=True, why_even=HALVES, optional=True),
    "dummy_p":      Role("pmos", even=True, why_even=HALVES, optional=True),
    "body_rail_n":  Role("nmos", least_length=0.5, why_length=LOGIC),
    "body_rail_p":  Role("pmos", least_length=0.5, why_length=LOGIC),
    "body_node_n":  Role("nmos", least_length=0.5, why_length=LOGIC),
    "body_node_p":  Role("pmos", least_length=0.5, why_length=LOGIC),
    "drive_t2_n":   Role("nmos", least_length=0.5, why_length=LOGIC, optional=True),
    "drive_t2_p":   Role("pmos", least_length=0.5, why_length=LOGIC, optional=True),
    "drive_t2b_n":  Role("nmos", least_length=0.5, why_length=LOGIC, optional=True),
    "drive_t2b_p":  Role("pmos", least_length=0.5, why_length=LOGIC, optional=True),
    "drive_body_n": Role("nmos", least_length=0.5, why_length=LOGIC),
    "drive_body_p": Role("pmos", least_length=0.5, why_length=LOGIC),
    "load_body":    Role("nmos", optional=True),
    "replica_gate_n": Role("nmos", optional=True),
    "replica_gate_p": Role("pmos", optional=True),
    "replica_body_n": Role("nmos", optional=True),
    "replica_body_p": Role("pmos", optional=True),
    "line_sh_r":      Role("xres", optional=True),
    "line_sh_c":      Role("mim", optional=True),
    "line_shb_c":     Role("mim", optional=True),
    "replica_sh_r":   Role("xres", optional=True),
    "replica_sh_c":   Role("mim", optional=True),
    "line_t1_r":      Role("xres", optional=True),
    "line_t2a_r":     Role("xres", optional=True),
    "line_t2a_c":     Role("mim", optional=True),
    "line_t2ab_c":    Role("mim", optional=True),
    "replica_t2a_r":  Role("xres", optional=True),
    "replica_t2a_c":  Role("mim", optional=True),
    "line_t2_r":      Role("xres", optional=True),
    "line_t2_c":      Role("mim", optional=True),
    "line_t2b_c":     Role("mim", optional=True),
    "replica_t1_r":   Role("xres", optional=True),
    "replica_t1_c":   Role("mim", optional=True),
    "replica_t2_r":   Role("xres", optional=True),
    "replica_t2_c":   Role("mim", optional=True),
    "latch_c":        Role("mim", optional=True),
})

# Stages whose lines may be RC lines: an inverter into the line through
# a resistor, with a fixed capacitor on the line where the description
# gives one. Each stage's key names the line, replica and capacitor devices.
RC_STAGES = {
    "shunt": "sh",
    "tg1": "t1",
    "tg2a": "t2a",
    "tg2": "t2",
}

# Fixed logic gates in um: kind, wn, ln, wp, lp. The sense inverters
# are skewed so that a slow line counts as fully on only past about
# 55 % of VDD and as fully off only under about 30 %.
GATES = {
    "inv":      ("inv",   0.42, 0.50, 0.84, 0.50),
    "driver":   ("inv",   0.84, 0.50, 1.15, 0.50),
    "nand2":    ("nand2", 1.00, 0.50, 1.00, 0.50),
    "nand3":    ("nand3", 1.00, 0.50, 0.42, 0.50),
    "nand4":    ("nand4", 1.00, 0.50, 0.42, 0.50),
    "nor2":     ("nor2",  0.84, 0.50, 1.15, 0.50),
    "aoi21":    ("aoi21", 1.00, 0.50, 1.15, 0.50),
    "sense_hi": ("inv",   0.42, 4.00, 1.15, 0.50),
    "sense_lo": ("inv",   1.15, 0.50, 0.42, 4.00),
}


# switches of the slow line drivers
SWITCH_WIDTH  = {"n": 0.84, "p": 0.84}
SWITCH_LENGTH = 0.50


#----------------------------------------------------------------------
# Devices
#----------------------------------------------------------------------

def shares(kit, size, dummies):
    """Drain and source area and perimeter of each finger, as drawn.

    Each finger takes its share of every region beside it: an end region
    belongs to one finger, an inner one is shared by two."""
    end, inner = mos_generator.regions(kit, size.length)
    gates = size.fingers + 2 * dummies
    result = []
    for index in range(gates):
        sides = []
        for region in (index, index + 1):
            width, share = (end, 1) if region in (0, gates) else (inner, 2)
            sides.append((size.width * width / share, (2 * width + 2 * size.width) / share))
        result.append(sides)
    return result


def geometry(sides):
    (drain_area, drain_perimeter), (source_area, source_perimeter) = sides
    return {"ad": round(drain_area, 4), "as": round(source_area, 4),
            "pd": round(drain_perimeter, 4), "ps": round(source_perimeter, 4)}


def row_instances(kit, size, prefix, net_a, net_b, gate, body, dummy_gate=None):
    """One transistor per finger with edge dummies, gates of the dummies on dummy_gate."""
    dummies = mos_generator.dummy_count(kit, size.length)
    nets = mos_generator.region_nets(size.fingers, dummies, net_a, net_b)
    instances = []
    for index, sides in enumerate(shares(kit, size, dummies)):
        dummy = index < dummies or index >= dummies + size.fingers
        instances.append({
            "name": f"{prefix}_{'d' if dummy else 'f'}{index}",
            "nodes": [nets[index], (dummy_gate or body) if dummy else gate, nets[index + 1], body],
            "model": size.model,
            "params": {"w": size.width, "l": size.length, **geometry(sides)},
        })
    return instances


def plain_instances(kit, size, prefix, drain, gate, source, body):
    """Parallel fingers with no edge dummies, for switches, drivers and loads."""
    instances = []
    for index, sides in enumerate(shares(kit, size, 0)):
        instances.append({"name": f"{prefix}_f{index}", "nodes": [drain, gate, source, body],
                          "model": size.model, "params": {"w": size.width, "l": size.length,
                                                          **geometry(sides)}})
    return instances


def resistor_instance(size, name, node_a, node_b):
    return {"name": name, "nodes": [node_a, node_b, "VSS"], "model": channel.resistor_model(size),
            "params": {"l": size.length}}


def capacitor_instance(size, name, node_a, node_b):
    return {"name": name, "nodes": [node_a, node_b], "model": size.model,
            "params": {"w": size.width, "l": size.length}}


#----------------------------------------------------------------------
# Logic gates
#----------------------------------------------------------------------

def gate_circuit(kind, name, wn, ln, wp, lp):
    """Netlist of one gate. Inverters may have unequal lengths."""
    models = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}

    def device(prefix, drain, gate, source, row):
        width, length = (wn, ln) if row == "nmos" else (wp, lp)
        body = "VSS" if row == "nmos" else "VDD"
        return {"name": prefix, "nodes": [drain, gate, source, body], "model": models[row],
                "params": {"w": width, "l": length}}

    if kind in ("nand2", "nand3", "nor2") or (kind == "inv" and ln == lp):
        if ln != lp:
            raise ValueError(f"{name}: a {kind} gate has one length")
        return gate_netlist(kind, name, wn, wp, ln)
    if kind == "inv":
        instances = [device("na", "VSS", "A", "Y", "nmos"), device("pa", "VDD", "A", "Y", "pmos")]
        inputs = ["A"]
    elif kind == "nand4":
        inputs = ["A", "B", "C", "D"]
        chain = ["VSS", "n1", "n2", "n3", "Y"]
        instances = [device(f"n{gate.lower()}", chain[index], gate, chain[index + 1], "nmos")
                     for index, gate in enumerate(inputs)]
        instances += [device(f"p{gate.lower()}", "VDD", gate, "Y", "pmos") for gate in inputs]
    elif kind == "aoi21":
        # Y = not (A and B or C)
        inputs = ["A", "B", "C"]
        instances = [device("na", "Y", "A", "n1", "nmos"), device("nb", "n1", "B", "VSS", "nmos"),
                     device("nc", "Y", "C", "VSS", "nmos"),
                     device("pa", "VDD", "A", "p1", "pmos"), device("pb", "VDD", "B", "p1", "pmos"),
                     device("pc", "p1", "C", "Y", "pmos")]
    else:
        raise ValueError(f"{name}: unknown gate kind {kind}")
    return {"name": name, "ports": inputs + ["Y", "VDD", "VSS"], "instances": instances}


def slow_circuit(name, drive_n, drive_p):
    """Inverter with a long limiter stack from the line to a small switch a side.

    The limiters' gates sit on the opposite rail and the switches sit at
    the rails, so an input edge neither kicks the line with a long
    device's channel charge nor shares the line with a discharged stack.
    The kit's models stop at 20 um of length, so a longer limiter is a
    stack of fingers."""
    instances = []
    for row, size, rail, on in (("n", drive_n, "VSS", "VDD"), ("p", drive_p, "VDD", "VSS")):
        chain = ["Y"] + [f"{row}{index}" for index in range(size.fingers)]
        for index in range(size.fingers):
            following = chain[index + 1]
            instances.append({"name": f"{row}l{index}", "nodes": [chain[index], on, following, rail],
                              "model": size.model, "params": {"w": size.width, "l": size.length}})
        instances.append({"name": f"{row}s", "nodes": [chain[-1], "A", rail, rail], "model": size.model,
                          "params": {"w": SWITCH_WIDTH[row], "l": SWITCH_LENGTH}})
    return {"name": name, "ports": ["A", "Y", "VDD", "VSS"], "instances": instances}


#----------------------------------------------------------------------
# Sequencer
#----------------------------------------------------------------------

def sequencer(description, name):
    """Decoder and one handshake sequencer per channel.

    Stage i of a channel is requested while the stage before it is fully
    on and either the channel is selected or the stage after it is not
    yet idle, so the stages close in order and open in reverse. A channel
    is selected only while the first stage of every other channel is off,
    which keeps break-before-make however slow the lines are."""
    children = {}
    instances = []

    def place(instance, size, inputs, output):
        child = f"{name}_{size}"
        if child not in children:
            if size in GATES:
                children[child] = gate_circuit(*GATES[size][:1], child, *GATES[size][1:])
            else:
                drive_n = description.device(f"drive_{size}_n")
                drive_p = description.device(f"drive_{size}_p")
                children[child] = slow_circuit(child, drive_n, drive_p)
        instances.append({"name": instance, "nodes": inputs + [output, "VDD", "VSS"], "model": child,
                          "params": {}})

    # decoder, channel k = 2 * S1 + S0
    place("s0_inv", "inv", ["S0"], "s0b")
    place("s1_inv", "inv", ["S1"], "s1b")
    count = len(CHANNELS)
    for index in range(count):
        high = "S1" if index & 2 else "s1b"
        low = "S0" if index & 1 else "s0b"
        place(f"dec{index}_nand", "nand3", ["EN", high, low], f"dec{index}")
        place(f"dec{index}_inv", "inv", [f"dec{index}"], f"sel{index}")

    order = description.sequence
    last = len(order) - 1

    # A line's capacitor or replica is drawn only with its resistor, so
    # one without it is refused rather than left out
    for key in RC_STAGES.values():
        if f"line_{key}_r" in description.devices:
            continue
        for device in (f"line_{key}_c", f"line_{key}b_c", f"replica_{key}_r", f"replica_{key}_c"):
            if device in description.devices:
                raise DescriptionError(description.path, f"devices.{device}",
                                       f"needs devices.line_{key}_r, the resistor of its RC line")

    # Descriptions with RC lines latch every stage's request
    latched = any(f"line_{key}_r" in description.devices for key in RC_STAGES.values())
    for index in range(count):
        def signal(kind, stage):
            return f"{kind}{stage}_{index}"

        # select, held off until every other channel's first stage is off
        others = [f"idle{order[0]}_{other}" for other in range(count) if other != index]
        place(f"seq{index}_go", "nand4", [f"sel{index}"] + others, f"gob_{index}")

        for position, stage in enumerate(order):
            on, off, on_driver, off_driver, replica = STAGES[stage]
            request = signal("request", stage)
            if position == 0:
                place(f"seq{index}_{stage}_request", "nand2",
                      [f"gob_{index}", signal("idle", order[1])], request)
            elif position == last:
                place(f"seq{index}_{stage}_request", "nor2",
                      [signal("pending", order[position - 1]), f"gob_{index}"], request)
            else:
                place(f"seq{index}_{stage}_request", "aoi21",
                      [f"gob_{index}", signal("idle", order[position + 1]),
                       signal("pending", order[position - 1])], request)
            place(f"seq{index}_{stage}_inv", "inv", [request], signal("requestb", stage))

            # A latched stage takes a new request only while its replica
            # stands at the end that the latch holds, so a started ramp
            # runs to its end. The stage counts as fully on only while
            # it is held on, and as idle only while it is held off, so
            # the replica's level alone never reports a line done.
            drive_on, drive_off = signal("requestb", stage), request
            sensed_pending, sensed_idle = signal("pending", stage), signal("idle", stage)
            if latched:
                held, heldb = signal("held", stage), signal("heldb", stage)
                sensed_pending, sensed_idle = signal("replica_pending", stage), signal("replica_idle", stage)
                place(f"seq{index}_{stage}_pendingb", "inv", [sensed_pending], signal("replica_pendingb", stage))
                place(f"seq{index}_{stage}_pending_held", "nand2", [held, signal("replica_pendingb", stage)],
                      signal("pending", stage))
                place(f"seq{index}_{stage}_idle_heldb", "nand2", [heldb, sensed_idle], signal("idleb", stage))
                place(f"seq{index}_{stage}_idle_held", "inv", [signal("idleb", stage)], signal("idle", stage))
                ends = signal("ends", stage)
                place(f"seq{index}_{stage}_ends", "nand2", [signal("pending", stage), signal("idleb", stage)], ends)
                place(f"seq{index}_{stage}_set", "nand2", [request, ends], signal("setb", stage))
                place(f"seq{index}_{stage}_reset", "nand2", [signal("requestb", stage), ends], signal("resetb", stage))
                place(f"seq{index}_{stage}_q", "nand2", [signal("setb", stage), heldb], held)
                place(f"seq{index}_{stage}_qb", "nand2", [signal("resetb", stage), held], heldb)
                drive_on, drive_off = heldb, held

                # The capacitors pull the latch to its off state while VDD
                # rises, so no stage starts on at power-up.
                latch_c = description.devices.get("latch_c")
                if latch_c is not None:
                    instances.append(capacitor_instance(latch_c, f"latch_c_{held.lower()}", held, "VSS"))
                    instances.append(capacitor_instance(latch_c, f"latch_c_{heldb.lower()}", heldb, "VDD"))

            # both lines of a stage from one request, one inverter apart
            key = RC_STAGES.get(stage)
            rc = key is not None and f"line_{key}_r" in description.devices
            if rc:
                line_r = description.device(f"line_{key}_r")
                for line, driving, rail in ((on, drive_on, "VSS"), (off, drive_off, "VDD")):
                    node = net(line, index)
                    driven = net(f"{line}DRIVE", index)
                    place(f"seq{index}_{stage}_{line.lower()}_drive", "driver", [driving], driven)
                    instances.append(resistor_instance(line_r, f"line_r_{node.lower()}", driven, node))
                    cap = description.devices.get(f"line_{line.lower()}_c")
                    if cap is not None:
                        instances.append(capacitor_instance(cap, f"line_c_{node.lower()}", node, rail))
            else:
                place(f"seq{index}_{stage}_on", on_driver, [drive_on], net(on, index))
                place(f"seq{index}_{stage}_off", off_driver, [drive_off], net(off, index))

            # A slow line is sensed on a replica of its driver into a
            # heavier load, so the next stage starts only once the line
            # itself has finished its swing.
            sensed = net(on, index)
            if rc and f"replica_{key}_r" in description.devices:
                sensed = net(f"R{on}", index)
                driven = net(f"R{on}DRIVE", index)
                place(f"seq{index}_{stage}_replica", "driver", [drive_on], driven)
                instances.append(resistor_instance(description.device(f"replica_{key}_r"),
                                                   f"replica_r_{sensed.lower()}", driven, sensed))
                instances.append(capacitor_instance(description.device(f"replica_{key}_c"),
                                                    f"replica_c_{sensed.lower()}", sensed, "VSS"))
            caps = [description.devices.get(f"replica_{replica}_{kind}") for kind in ("n", "p")] \
                if replica and not rc else [None, None]
            if any(caps):
                sensed = net(f"R{on}", index)
                place(f"seq{index}_{stage}_replica", on_driver, [drive_on], sensed)
                for cap, rail in zip(caps, ("VSS", "VDD")):
                    if cap is not None:
                        instances += plain_instances(description.kit, cap, f"replica_{sensed.lower()}_{rail.lower()}",
                                                     rail, sensed, rail, rail)

            # pending is high until the stage is fully on, idle while it is fully off
            if position < last or latched:
                place(f"seq{index}_{stage}_pending", "sense_hi", [sensed], sensed_pending)
            place(f"seq{index}_{stage}_idle", "sense_lo", [sensed], sensed_idle)

            # loads that set the body edges with their drivers
            load = description.devices.get("load_body")
            if on_driver == "body" and load is not None:
                for line in (on, off):
                    instances += plain_instances(description.kit, load, f"load_{net(line, index).lower()}",
                                                 "VSS", net(line, index), "VSS", "VSS")

    lines = [line for stage in order for line in STAGES[stage][:2]]
    ports = ["S0", "S1", "EN"] + [net(line, index) for index in range(count) for line in lines] + ["VDD", "VSS"]
    return {"name": name, "ports": ports, "instances": instances, "children": list(children.values())}


#----------------------------------------------------------------------
# Netlist
#----------------------------------------------------------------------

def netlist(description):
    kit = description.kit
    split = "tg2a_n" in description.devices or "tg2a_p" in description.devices
    if split:
        for device in ("tg2a_n", "tg2a_p"):
            if device not in description.devices:
                raise DescriptionError(description.path, f"devices.{device}",
                                       "missing key, a split TG2 needs both devices of TG2a")
    elif "g_c" in description.devices:
        raise DescriptionError(description.path, "devices.g_c", "needs devices.tg2a_n and tg2a_p, the split TG2")
    series, wells = (SPLIT_SERIES, SPLIT_WELLS) if split else (SERIES, WELLS)
    instances = []
    for index, group in enumerate(CHANNELS):
        instances += channel.front_end(description, f"IN{index}", f"X{index}", tag=str(index))

        # series gates in halves, edge dummies on the well
        for device, net_a, net_b, gate, body in series:
            half = centroid.halve(description.device(device))
            for part in (0, 1):
                instances += row_instances(kit, half, f"{device}_{group}{part}", net(net_a, index),
                                           net(net_b, index), net(gate, index), net(body, index))
        for device, net_a, net_b, gate, body in SHUNTS:
            instances += row_instances(kit, description.device(device), f"{device}_{group}",
                                       net(net_a, index), net(net_b, index), net(gate, index), body)

        # antiphase dummies with gate, diffusions and well on OUT at the row ends
        for device, gate in DUMMIES:
            if device not in description.devices:
                continue
            half = centroid.halve(description.device(device))
            for part in (0, 1):
                instances += row_instances(kit, half, f"{device}_{group}{part}", "OUT", "OUT",
                                           net(gate, index), "OUT", dummy_gate="OUT")

        g_c = description.devices.get("g_c")
        if g_c is not None:
            instances.append(capacitor_instance(g_c, f"g_c_{index}", net("G", index), "VSS"))

        # body switches, one to the rail and one pair to the channel a well
        for well, _, node, kind in wells:
            body = net(well, index)
            if kind == "nmos":
                rail = plain_instances(kit, description.device("body_rail_n"), f"rail_{well.lower()}_{group}",
                                       body, net("BR", index), "VSS", "VSS")
            else:
                rail = plain_instances(kit, description.device("body_rail_p"), f"rail_{well.lower()}_{group}",
                                       body, net("BRB", index), "VDD", "VDD")
            instances += rail
            # The node pair sits in the switched wells of its gate, so its
            # body follows the node and it has no mid-supply dead zone.
            gate_wells = {kind: f"{prefix}{well[-1]}" for prefix, kind in (("BN", "n"), ("BP", "p"))}
            instances += plain_instances(kit, description.device("body_node_n"), f"node_{well.lower()}n_{group}",
                                         body, net("BC", index), net(node, index), net(gate_wells["n"], index))
            instances += plain_instances(kit, description.device("body_node_p"), f"node_{well.lower()}p_{group}",
                                         body, net("BCB", index), net(node, index), net(gate_wells["p"], index))

    child = sequencer(description, f"{description.name}_logic")
    instances.append({"name": "logic", "nodes": list(child["ports"]), "model": child["name"], "params": {}})
    return {"name": description.name, "ports": PORTS, "instances": instances, "children": [child]}


# Drawn in a later step; build writes the schematic alone until then.
layout = None
