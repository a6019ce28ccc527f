#----------------------------------------------------------------------
# logic.py: amux4 decoder and per-channel sequencers
#----------------------------------------------------------------------

from embrik.layout.gates import gate_netlist

# Gate sizes in um. The delay inverter is drawn at l = 1.8 um, so a pair
# of them delays a select edge by 3 to 4 ns at tt, 1.8 V, 27 C.
#          kind     wn    wp    l
SIZES = {
    "inv":    ("inv",   0.42, 0.84, 0.50),
    "driver": ("inv",   0.84, 1.15, 0.50),
    "nand2":  ("nand2", 1.00, 1.00, 0.50),
    "nand3":  ("nand3", 1.00, 0.42, 0.50),
    "nor2":   ("nor2",  0.84, 1.15, 0.50),
    "delay":  ("inv",   0.42, 0.60, 1.80),
}

CHANNELS     = 4
DELAY_STAGES = 2
OUTPUTS      = ["T1", "T1B", "T2", "T2B", "SH", "SHB"]
PORTS        = (["S0", "S1", "EN"]
                + [f"{output}_{channel}" for channel in range(CHANNELS) for output in OUTPUTS]
                + ["VDD", "VSS"])


def gate(name, size, inputs, output):
    kind, wn, wp, length = SIZES[size]
    return (name, kind, inputs, output, wn, wp, length)


def size_of(kind, wn, wp, length):
    for size, values in SIZES.items():
        if values == (kind, wn, wp, length):
            return size
    raise ValueError(f"no gate size {kind} wn={wn} wp={wp} l={length} in the size table")


def delay(prefix, source, target):
    """An even chain of delay inverters, so the level is kept."""
    nets = [source] + [f"{prefix}_{index}" for index in range(1, DELAY_STAGES)] + [target]
    return [gate(f"{prefix}_inv{index}", "delay", [nets[index]], nets[index + 1]) for index in range(DELAY_STAGES)]


#----------------------------------------------------------------------
# Gate list
#----------------------------------------------------------------------

def gates():
    """Every gate as (instance, kind, input nets, output net, wn, wp, l)."""
    result = [
        gate("s0_inv", "inv", ["S0"], "s0b"),
        gate("s1_inv", "inv", ["S1"], "s1b"),
    ]

    # decoder, channel k = 2 * S1 + S0
    for channel in range(CHANNELS):
        high = "S1" if channel & 2 else "s1b"
        low = "S0" if channel & 1 else "s0b"
        result.append(gate(f"dec{channel}_nand", "nand3", ["EN", high, low], f"dec{channel}"))
        result.append(gate(f"dec{channel}_inv", "inv", [f"dec{channel}"], f"sel{channel}"))

    # sequencer: shunt off, TG1 on, TG2 on, and the reverse on opening
    for channel in range(CHANNELS):
        select = f"sel{channel}"
        first, second = f"d1_{channel}", f"d2_{channel}"
        result += delay(f"seq{channel}_first", select, first)
        result += delay(f"seq{channel}_second", first, second)

        # T1 has its own inverter from d1 and is not driven from T1B, so
        # both gates of TG1 move together and TG1 is off well before the
        # shunt turns on.
        result += [
            gate(f"seq{channel}_t1b", "driver", [first], f"T1B_{channel}"),
            gate(f"seq{channel}_t1x", "inv", [first], f"t1x_{channel}"),
            gate(f"seq{channel}_t1", "driver", [f"t1x_{channel}"], f"T1_{channel}"),
            gate(f"seq{channel}_t2b", "nand2", [select, second], f"T2B_{channel}"),
            gate(f"seq{channel}_t2", "driver", [f"T2B_{channel}"], f"T2_{channel}"),
            gate(f"seq{channel}_sh", "nor2", [select, second], f"SH_{channel}"),
            gate(f"seq{channel}_shb", "driver", [f"SH_{channel}"], f"SHB_{channel}"),
        ]
    return result


#----------------------------------------------------------------------
# Netlist
#----------------------------------------------------------------------

def netlist(name):
    children = {}
    instances = []
    for instance, kind, inputs, output, wn, wp, length in gates():
        child = f"{name}_{size_of(kind, wn, wp, length)}"
        if child not in children:
            children[child] = gate_netlist(kind, child, wn, wp, length)
        instances.append({"name": instance, "nodes": inputs + [output, "VDD", "VSS"],
                          "model": child, "params": {}})
    return {"name": name, "ports": PORTS, "instances": instances, "children": list(children.values())}
