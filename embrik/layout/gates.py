#----------------------------------------------------------------------
# gates.py: CMOS gate cells at long channel length
#----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from embrik.layout.canvas import Box, Canvas, LayoutError, array, snap

# Row geometry in um from the VSS rail centre. The rails and their taps
# are centred on the cell's lower and upper edges, so a row is either
# mirrored to share a rail with the next row or spaced apart from it.
PITCH      = 0.80
HEIGHT     = 4.00
RAIL_WIDTH = 0.48
TAP_WIDTH  = 0.41
DIFF_EDGE  = 0.48
WELL_EDGE  = 2.00
CONTACT_Y  = 2.00
PIN_Y      = 2.40
PAD        = 0.40
STRIP      = 0.26

# The widest device keeps an NMOS diffusion 0.34 um (difftap.9) below
# the nwell edge at this row height.
MIN_LENGTH = 0.50
MAX_WIDTH  = 1.15

MODELS = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
}

# Inputs, then the source and drain regions left to right in the NMOS
# and PMOS rows. None is an uncontacted node inside a series stack.
TOPOLOGY = {
    "inv":   (["A"],           ["VSS", "Y"],                   ["VDD", "Y"]),
    "nand2": (["A", "B"],      ["VSS", None, "Y"],             ["Y", "VDD", "Y"]),
    "nand3": (["A", "B", "C"], ["VSS", None, None, "Y"],       ["VDD", "Y", "VDD", "Y"]),
    "nor2":  (["A", "B"],      ["Y", "VSS", "Y"],              ["VDD", None, "Y"]),
}

KINDS = list(TOPOLOGY)


@dataclass
class Gate:
    """A drawn gate: its cell, size and met2 pins in cell coordinates."""
    name: str
    kind: str
    cell: object
    width: float
    height: float
    pins: dict = field(default_factory=dict)
    outline: Box = None


def check_size(kind, name, wn, wp, l):
    if kind not in TOPOLOGY:
        raise LayoutError(f"{name}: unknown gate kind '{kind}' (known: {', '.join(KINDS)})")
    if l < MIN_LENGTH - 1e-9:
        raise LayoutError(f"{name}: l = {l} um is under the {MIN_LENGTH} um of every logic transistor")
    for label, width in (("wn", wn), ("wp", wp)):
        if not 0.42 - 1e-9 <= width <= MAX_WIDTH + 1e-9:
            raise LayoutError(f"{name}: {label} = {width} um is outside 0.42 to {MAX_WIDTH} um, "
                              f"which the fixed row height holds")


def on_pitch(value):
    return round(math.ceil(value / PITCH - 1e-9) * PITCH, 6)


#----------------------------------------------------------------------
# Netlist
#----------------------------------------------------------------------

def gate_netlist(kind, name, wn, wp, l):
    check_size(kind, name, wn, wp, l)
    inputs, lower, upper = TOPOLOGY[kind]
    instances = []
    for row, regions, width, body in (("nmos", lower, wn, "VSS"), ("pmos", upper, wp, "VDD")):
        prefix = row[0]
        nets = [net or f"{prefix}{index}" for index, net in enumerate(regions)]
        for index, gate in enumerate(inputs):
            instances.append({
                "name": f"{prefix}{gate.lower()}",
                "nodes": [nets[index], gate, nets[index + 1], body],
                "model": MODELS[row],
                "params": {"w": width, "l": l},
            })
    return {"name": name, "ports": inputs + ["Y", "VDD", "VSS"], "instances": instances}


#----------------------------------------------------------------------
# Layout
#----------------------------------------------------------------------

def draw_gate(layout, kit, kind, name, wn, wp, l, labels=True):
    """Draws a gate into a new cell; a parent labels the pins itself when labels is False."""
    check_size(kind, name, wn, wp, l)
    inputs, lower, upper = TOPOLOGY[kind]
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)

    contact = kit.rule("licon.1")
    gap = kit.rule("licon.11")
    end = kit.rule("licon.5c") + contact + gap
    inner = contact + 2 * gap
    mcon = kit.rule("ct.1")
    strip = mcon + 2 * kit.rule("m1.4")
    edge = kit.rule("difftap.8")

    # A gate's pin needs its met1 pad clear of the contact columns beside it
    clear = STRIP / 2 + kit.rule("m1.2") - (kit.rule("m1.4") + gap)

    # gate columns, each with its pin on the track grid
    pitch = on_pitch(l + inner)
    first_pin = on_pitch(edge + end + clear)
    first_gate = snap(max(edge + end, first_pin - l / 2))
    gates = [first_gate + index * pitch for index in range(len(inputs))]
    pins_x = [first_pin + index * pitch for index in range(len(inputs))]

    # contact column centres, left end, between gates, right end
    columns = [gates[0] - gap - contact / 2]
    columns += [(left + l + right) / 2 for left, right in zip(gates, gates[1:])]
    columns.append(gates[-1] + l + gap + contact / 2)

    spine_x = on_pitch(columns[-1] + strip / 2 + kit.rule("m1.2") + STRIP / 2)
    width = round(spine_x + PITCH, 6)
    diff_x0, diff_x1 = gates[0] - end, gates[-1] + l + end

    # wells and implants across the whole width, so neighbours merge
    implant = kit.rule("nsd.5a")
    tap_half = TAP_WIDTH / 2
    canvas.box("nwell", Box(0, WELL_EDGE, width, HEIGHT + tap_half + kit.rule("difftap.10")))
    canvas.box("psdm", Box(0, -(DIFF_EDGE - implant), width, DIFF_EDGE - implant))
    canvas.box("nsdm", Box(0, DIFF_EDGE - implant, width, WELL_EDGE))
    canvas.box("psdm", Box(0, WELL_EDGE, width, HEIGHT - DIFF_EDGE + implant))
    canvas.box("nsdm", Box(0, HEIGHT - DIFF_EDGE + implant, width, HEIGHT + DIFF_EDGE - implant))

    # rails with their taps, which stop short of the cell's sides so the
    # nwell encloses the n-tap of a cell on its own
    margin = kit.rule("difftap.10")
    for y in (0.0, HEIGHT):
        tap = canvas.box("tap", Box(margin, y - tap_half, width - margin, y + tap_half))
        for x in array(tap.x0 + kit.rule("licon.7"), tap.x1 - kit.rule("licon.7"), contact, 2 * contact):
            canvas.box("licon", Box(x, y - contact / 2, x + contact, y + contact / 2))
        canvas.box("li", Box(0, y - contact, width, y + contact))
        for x in array(kit.rule("ct.2") / 2, width - kit.rule("ct.2") / 2, mcon, mcon + kit.rule("ct.2")):
            canvas.box("mcon", Box(x, y - mcon / 2, x + mcon, y + mcon / 2))
        canvas.box("met1", Box(0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2))

    # diffusion rows with their contact columns
    overhang = kit.rule("li.5") - kit.rule("licon.5c")
    rows = (
        ("nmos", lower, Box(diff_x0, DIFF_EDGE, diff_x1, DIFF_EDGE + wn), 0.0),
        ("pmos", upper, Box(diff_x0, HEIGHT - DIFF_EDGE - wp, diff_x1, HEIGHT - DIFF_EDGE), HEIGHT),
    )
    for row, regions, diff, rail_y in rows:
        canvas.box("diff", diff)
        drains = []
        for centre, net in zip(columns, regions):
            if net is None:
                continue
            x0 = snap(centre - contact / 2)
            for y in array(diff.y0 + kit.rule("licon.5c"), diff.y1 - kit.rule("licon.5c"), contact, 2 * contact):
                canvas.box("licon", Box(x0, y, x0 + contact, y + contact))
            li = Box(x0, diff.y0 - overhang, x0 + contact, diff.y1 + overhang)
            if net != "Y":
                canvas.box("li", li.union(Box(x0, rail_y, x0 + contact, rail_y)))
                continue
            canvas.box("li", li)
            cuts = array(li.y0, li.y1, mcon, mcon + kit.rule("ct.2"))
            for y in cuts:
                canvas.box("mcon", Box(x0, y, x0 + mcon, y + mcon))
            enclosure = kit.rule("m1.5")
            drains.append(canvas.box("met1", Box(x0 - kit.rule("m1.4"), cuts[0] - enclosure,
                                                 x0 + mcon + kit.rule("m1.4"), cuts[-1] + mcon + enclosure)))

        # drain bar along the outer edge of the row, out to the output spine
        if row == "nmos":
            bar_y0 = diff.y0
        else:
            bar_y0 = diff.y1 - STRIP
        canvas.box("met1", Box(drains[0].x0, bar_y0, spine_x + STRIP / 2, bar_y0 + STRIP))

    # output spine
    canvas.box("met1", Box(spine_x - STRIP / 2, DIFF_EDGE, spine_x + STRIP / 2, HEIGHT - DIFF_EDGE))

    # poly gates with a contact each at the pin's column
    endcap = kit.rule("poly.8")
    for x0 in gates:
        canvas.box("poly", Box(x0, DIFF_EDGE - endcap, x0 + l, HEIGHT - DIFF_EDGE + endcap))
    canvas.box("npc", Box(0, CONTACT_Y - contact / 2 - kit.rule("licon.15"),
                          width, CONTACT_Y + contact / 2 + kit.rule("licon.15")))
    via = kit.rule("via.1a")
    pads = {}
    for net, x in zip(inputs, pins_x):
        canvas.box("licon", Box(x - contact / 2, CONTACT_Y - contact / 2, x + contact / 2, CONTACT_Y + contact / 2))
        canvas.box("li", Box(x - contact / 2, CONTACT_Y - contact, x + contact / 2, CONTACT_Y + contact))
        canvas.box("mcon", Box(x - mcon / 2, CONTACT_Y - mcon / 2, x + mcon / 2, CONTACT_Y + mcon / 2))
        canvas.box("met1", Box(x - STRIP / 2, CONTACT_Y - mcon / 2 - kit.rule("m1.5"),
                               x + STRIP / 2, PIN_Y + via / 2 + kit.rule("via.5a")))
        pads[net] = (x, PIN_Y)
    pads["Y"] = (spine_x, PIN_Y)

    # supply pads on the rails, in the first pin's column
    pads["VDD"] = (pins_x[0], HEIGHT)
    pads["VSS"] = (pins_x[0], 0.0)

    # met2 pins
    gate = Gate(name=name, kind=kind, cell=cell, width=width, height=HEIGHT)
    for net, (x, y) in pads.items():
        canvas.via("via1", x, y)
        pad = canvas.box("met2", Box(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
        gate.pins[net] = pad
        if labels:
            canvas.pin("met2", net, pad)
    canvas.box("boundary", Box(0, 0, width, HEIGHT))
    gate.outline = canvas.extent
    return gate
