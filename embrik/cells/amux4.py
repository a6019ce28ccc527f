#----------------------------------------------------------------------
# amux4.py: 4:1 analog input multiplexer top cell
#----------------------------------------------------------------------

from embrik.cells import channel, logic, tswitch
from embrik.description import Role
from embrik.layout import centroid
from embrik.layout import front_end as front_generator
from embrik.layout import gates as gate_generator
from embrik.layout import switch as switch_generator
from embrik.layout.canvas import Box, Canvas, new_layout, place, snap
from embrik.layout.ring import TAP_WIDTH
from embrik.layout.router import Pin, Router

CHANNELS = ["A", "B", "C", "D"]
PORTS    = ["IN0", "IN1", "IN2", "IN3", "OUT", "S0", "S1", "EN", "VDD", "VSS"]

PITCH       = 0.8
ROW_GAP     = 1.6
WELL_GAP    = 2.4
FRONT_GAP   = 3.2
FRONT_SPACE = 0.6
SLOT_GAP    = 0.9
WELL_SLOT   = 1.3     # over the 1.27 um nwell spacing of nwell.2a
BUS_WIDTH   = 0.40
MARGIN      = 2.4

# Series switches in common-centroid rows, top to bottom: device, net A,
# net B, gate net prefix, body.
SERIES = [
    ("tg2_p", "M", "OUT", "T2B", "VDD"),
    ("tg1_p", "X", "M",   "T1B", "VDD"),
    ("tg1_n", "X", "M",   "T1",  "VSS"),
    ("tg2_n", "M", "OUT", "T2",  "VSS"),
]
SHUNTS = [
    ("shunt_p", "M", "VSS", "SHB", "VDD"),
    ("shunt_n", "M", "VSS", "SH",  "VSS"),
]

# The series switches are split into two equal halves for the ABBA row
DEVICES = dict(channel.DEVICES)
for device, *_ in SERIES:
    DEVICES[device] = Role(DEVICES[device].kind, even=True,
                           why_even="the common-centroid row splits it into two equal halves")


def net(prefix, index):
    return prefix if prefix in ("OUT", "VDD", "VSS") else f"{prefix}{index}" if prefix in ("X", "M", "G") \
        else f"{prefix}_{index}"


#----------------------------------------------------------------------
# Netlist
#----------------------------------------------------------------------

def netlist(description):
    kit = description.kit
    instances = []
    for index, group in enumerate(CHANNELS):
        instances += channel.front_end(description, f"IN{index}", f"X{index}", tag=str(index))

        # switch halves and shunts
        for device, net_a, net_b, gate, body in SERIES:
            half = centroid.halve(description.device(device))
            for part in (0, 1):
                instances += tswitch.device_instances(kit, half, f"{device}_{group}{part}", net(net_a, index),
                                                      net(net_b, index), net(gate, index), body)
        for device, net_a, net_b, gate, body in SHUNTS:
            instances += tswitch.device_instances(kit, description.device(device), f"{device}_{group}",
                                                  net(net_a, index), net(net_b, index), net(gate, index), body)

    child = logic.netlist(f"{description.name}_logic")
    instances.append({"name": "logic", "nodes": list(child["ports"]), "model": child["name"], "params": {}})
    return {"name": description.name, "ports": PORTS, "instances": instances, "children": [child]}


#----------------------------------------------------------------------
# Layout helpers
#----------------------------------------------------------------------

def column_near(x):
    return round(x / PITCH) * PITCH


def landing(canvas, x, y, net_name, name, column=None):
    """Via1 from met1 at (x, y) to a met2 pad that reaches a router column."""
    x, y = snap(x), snap(y)
    column = column_near(x) if column is None else column
    canvas.via("via1", x, y)
    half = BUS_WIDTH / 2
    box = canvas.box("met2", Box(min(x, column) - half, y - half, max(x, column) + half, y + half))
    return Pin(net=net_name, box=box, name=name)


def top_side(outer):
    return Box(outer.x0, outer.y1 - TAP_WIDTH, outer.x1, outer.y1)


def ring_pin(canvas, side, net_name, name, fraction=0.75):
    """Met2 landing along a horizontal ring side, with its via part way along it.

    The landing covers the whole side, so the router has a track over it
    even where the ring is narrow."""
    reach = canvas.kit.rule("via.1a") / 2 + canvas.kit.rule("via.5a")
    x = min(max(snap(side.x0 + fraction * side.width), side.x0 + reach), side.x1 - reach)
    y = snap(side.yc)
    canvas.via("via1", snap(x), y)
    half = BUS_WIDTH / 2
    box = canvas.box("met2", Box(side.x0, y - half, side.x1, y + half))
    return Pin(net=net_name, box=box, name=name)


#----------------------------------------------------------------------
# Layout
#----------------------------------------------------------------------

def layout(description):
    kit = description.kit
    target, top = new_layout(description.name)
    canvas = Canvas(target, top, kit)
    pins = {}

    def add(pin):
        pins.setdefault(pin.net, []).append(pin)

    # switch rows from the bottom up
    rows = []
    y = 0.0
    pmos = []
    for device, net_a, net_b, gate, body in reversed(SERIES[:2] + SHUNTS + SERIES[2:]):
        size = description.device(device)
        if device.startswith("shunt"):
            placed = []
            x = 0.0
            for index, group in enumerate(CHANNELS):
                block = switch_generator.draw(target, kit, f"{description.name}_{group}_{device}", size)
                dx = snap(x - block.outline.x0)
                dy = snap(y - block.outline.y0)
                place(top, block.cell, dx, dy)
                placed.append((index, group, block, dx, dy))
                x += block.outline.width + (WELL_SLOT if size.kind == "pmos" else SLOT_GAP)
            for index, group, block, dx, dy in placed:
                add(Pin(net(net_a, index), block.mos.rail_a.moved(dx, dy), f"{device} {group} a"))
                add(Pin(net(net_b, index), block.mos.rail_b.moved(dx, dy), f"{device} {group} b"))
                strap = block.mos.gate_strap.moved(dx, dy)
                add(landing(canvas, strap.xc, strap.yc, net(gate, index), f"{device} {group} gate"))
                add(ring_pin(canvas, top_side(block.ring.outer.moved(dx, dy)), body, f"{device} {group} ring"))
                if size.kind == "pmos":
                    pmos.append(block.outline.moved(dx, dy))
            height = max(block.outline.height for _, _, block, _, _ in placed)
        else:
            gap = WELL_SLOT if size.kind == "pmos" else SLOT_GAP
            row = centroid.draw_row(target, kit, f"{description.name}_{device}",
                                    {group: size for group in CHANNELS}, gap, origin_x=0.0, origin_y=y,
                                    cell_name=lambda group, half: f"{description.name}_{group}{half}_{device}")
            for instance in row.instances:
                top.insert(instance)
            for half in row.placed:
                index = CHANNELS.index(half.group)
                label = f"{device} {half.group}{half.half}"
                add(Pin(net(net_a, index), half.rail_a, f"{label} a"))
                add(Pin(net(net_b, index), half.rail_b, f"{label} b"))
                strap = half.gate_strap
                add(landing(canvas, strap.xc, strap.yc, net(gate, index), f"{label} gate"))
                add(ring_pin(canvas, top_side(half.ring), body, f"{label} ring"))
                if size.kind == "pmos":
                    pmos.append(half.outline)
            rows.append(row)
            height = row.outline.height
        y = snap(y + height + (WELL_GAP if device == "shunt_n" else ROW_GAP))

    # one nwell over the PMOS rows
    well = pmos[0]
    for box in pmos[1:]:
        well = well.union(box)
    canvas.box("nwell", well)
    array_top = y - ROW_GAP
    array_right = max(box.x1 for box in canvas_extent_boxes(rows, pmos))

    # front ends above the array
    x = 0.0
    base = snap(array_top + FRONT_GAP)
    for index, group in enumerate(CHANNELS):
        front = front_generator.draw(target, kit, f"{description.name}_{group}", description)
        dx, dy = snap(x - front.outline.x0), snap(base - front.outline.y0)
        place(top, front.cell, dx, dy)
        pad = front.pad.moved(dx, dy)
        pin_y = snap(pad.yc)
        canvas.pin("met2", f"IN{index}", Box(pad.x0, pin_y - 0.2, pad.x1, pin_y + 0.2))

        # resistor output and the clamp rings to the router
        out_x, out_y = front_generator.via_point(canvas, front.output.moved(dx, dy), side="right")
        add(landing(canvas, out_x, out_y, net("X", index), f"series_r {group}"))

        # A bare label, no pin, keeps the net's name in a faulted extraction,
        # where the benches still check that the resistor holds its range.
        canvas.label("met2", net("X", index), out_x, out_y)
        for clamp, inner_net, outer_net in (("lower", "VSS", "VDD"), ("upper", "VDD", "VSS")):
            inner = front.ring_side(clamp, "inner", "top").moved(dx, dy)
            outer = front.ring_side(clamp, "outer", "top").moved(dx, dy)
            add(ring_pin(canvas, inner, inner_net, f"{group} {clamp} clamp inner ring", fraction=0.9))
            add(ring_pin(canvas, outer, outer_net, f"{group} {clamp} clamp outer ring", fraction=0.7))
        x = snap(x + front.outline.width + FRONT_SPACE)

    # ports at the array's sides
    side_y = column_near(array_top / 2)
    right = column_near(array_right + 2.4)
    out_pad = canvas.box("met2", Box(right - 0.2, side_y - 0.2, right + 0.6, side_y + 0.2))
    add(Pin("OUT", out_pad, "OUT port"))
    canvas.pin("met2", "OUT", out_pad)
    left = column_near(-2.4)
    for offset, supply in ((0.0, "VDD"), (-1.6, "VSS")):
        pad = canvas.box("met2", Box(left - 0.6, side_y + offset - 0.2, left + 0.2, side_y + offset + 0.2))
        add(Pin(supply, pad, f"{supply} port"))
        canvas.pin("met2", supply, pad)

    # decoder and sequencers in rows below the array
    place_logic(target, top, canvas, kit, description.name, array_right, add)

    # router over the whole block
    extent = canvas.extent
    for cell_box in block_extents(top, target):
        extent = extent.union(cell_box)
    area = Box(column_near(extent.x0 - MARGIN), column_near(extent.y0 - MARGIN),
               column_near(extent.x1 + MARGIN), column_near(extent.y1 + MARGIN))
    router = Router(kit, area, pitch=PITCH, width=BUS_WIDTH)
    for name, net_pins in sorted(pins.items()):
        router.add_net(name, net_pins)
    router.route()
    router.draw(canvas)
    return target


def canvas_extent_boxes(rows, pmos):
    return [row.outline for row in rows] + list(pmos)


def block_extents(top, layout):
    boxes = []
    for instance in top.each_inst():
        box = instance.bbox()
        boxes.append(Box(box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu,
                         box.top * layout.dbu))
    return boxes


def place_logic(target, top, canvas, kit, name, width, add):
    """Gate rows under the array, each gate on the router's grid."""
    cells = {}
    height = gate_generator.HEIGHT
    row_pitch = column_near(height + 1.6)
    x, row = 0.0, 0
    ports = {"S0": None, "S1": None, "EN": None}
    first_in_row = True
    for instance, kind, inputs, output, wn, wp, length in logic.gates():
        size = logic.size_of(kind, wn, wp, length)
        if size not in cells:
            cells[size] = gate_generator.draw_gate(target, kit, kind, f"{name}_logic_{size}", wn, wp, length,
                                                   labels=False)
        gate = cells[size]
        if x + gate.width > width and x > 0:
            x, row, first_in_row = 0.0, row + 1, True
        y = -row_pitch * (row + 1) - column_near(ROW_GAP)
        place(top, gate.cell, x, y)

        for pin, net_name in zip(["A", "B", "C"], inputs):
            box = gate.pins[pin].moved(x, y)
            add(Pin(net_name, box, f"{instance} {pin}"))
            if net_name in ports and ports[net_name] is None:
                ports[net_name] = box
        add(Pin(output, gate.pins["Y"].moved(x, y), f"{instance} Y"))
        if first_in_row:
            for supply in ("VDD", "VSS"):
                add(Pin(supply, gate.pins[supply].moved(x, y), f"{instance} {supply}"))
            first_in_row = False
        x = column_near(x + gate.width)

    for port, box in ports.items():
        canvas.pin("met2", port, box)
