#----------------------------------------------------------------------
# channel.py: amux4 channel of clamps, resistor and T-switch
#----------------------------------------------------------------------

from embrik.cells import tswitch
from embrik.description import DescriptionError
from embrik.layout import clamp as clamp_generator
from embrik.layout import diode as diode_generator
from embrik.layout import resistor as resistor_generator
from embrik.layout.canvas import Box, Canvas, new_layout, place, snap

PORTS = tswitch.PORTS

COLUMN_GAP = 2.0
BLOCK_GAP  = 1.0
BUS_WIDTH  = 0.40


#----------------------------------------------------------------------
# Netlist
#----------------------------------------------------------------------

def front_end(description, pad, node, tag=""):
    """Instances of the clamps on a pad and the series resistor from the pad to node.

    tag follows each device name, so that the front ends of a block stay apart."""
    series = description.device("series_r")
    if series.fingers != 1:
        raise DescriptionError(description.path, "devices.series_r.fingers", "must be 1")
    instances = []
    for name, nodes in (("clamp_n", ["VSS", pad]), ("clamp_p", [pad, "VDD"])):
        size = description.device(name)
        area, perimeter = diode_generator.area_and_perimeter(size.width, size.length)
        for stripe in range(size.fingers):
            instances.append({"name": f"{size.name}{tag}_{stripe}", "nodes": nodes, "model": size.model,
                              "params": {"area": round(area, 6), "perim": round(perimeter, 6)}})
    # the kit names each allowed width, as Magic extracts it
    model = f"{series.model}_{series.width:.2f}".replace(".", "p")
    instances.append({"name": f"{series.name}{tag}", "nodes": [pad, node, "VSS"], "model": model,
                      "params": {"l": series.length}})
    return instances


def netlist(description):
    instances = front_end(description, "IN", "X")
    child = tswitch.netlist(description, name=f"{description.cell}_tswitch")
    instances.append({"name": "ts", "nodes": ["X"] + PORTS[1:], "model": child["name"], "params": {}})
    return {"name": description.cell, "ports": PORTS, "instances": instances, "children": [child]}


#----------------------------------------------------------------------
# Layout
#----------------------------------------------------------------------

def stack(canvas, x, y):
    """Via1 and via2 on a met2 pad, from met1 up to met3."""
    canvas.box("met2", Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    canvas.via("via1", x, y)
    canvas.via("via2", x, y)


def strap(canvas, start, end, jog):
    """Met2 route from start to end, turning at x = jog where the heights differ."""
    half = BUS_WIDTH / 2
    (x0, y0), (x1, y1) = start, end
    if abs(y0 - y1) < 1e-9:
        canvas.box("met2", Box(x0 - half, y0 - half, x1 + half, y0 + half))
        return
    canvas.box("met2", Box(x0 - half, y0 - half, jog + half, y0 + half))
    canvas.box("met2", Box(jog - half, min(y0, y1) - half, jog + half, max(y0, y1) + half))
    canvas.box("met2", Box(jog - half, y1 - half, x1 + half, y1 + half))


def shared_height(first, second):
    low, high = max(first.y0, second.y0), min(first.y1, second.y1)
    return (low + high) / 2 if high - low >= BUS_WIDTH + 0.2 else None


def layout(description):
    kit = description.kit
    target, top = new_layout(description.cell)
    canvas = Canvas(target, top, kit)

    # T-switch at the origin
    switch = tswitch.draw(target, description, f"{description.cell}_tswitch", labels=False)
    place(top, switch.cell, 0, 0)
    in_metal, in_pin = switch.pins["IN"]

    # series resistor, its lower head level with the T-switch input
    series = description.device("series_r")
    resistor_cell = target.create_cell(f"{description.cell}_{series.name}")
    resistor = resistor_generator.draw(Canvas(target, resistor_cell, kit), series.width, series.length)

    # clamps
    clamps = {}
    for name in ("clamp_n", "clamp_p"):
        clamps[name] = clamp_generator.draw(target, kit, f"{description.cell}_{name}", description.device(name))
    lower, upper = clamps["clamp_n"], clamps["clamp_p"]

    # column left of the T-switch, centred on one axis
    width = max(lower.outline.width, upper.outline.width, resistor.extent.width)
    right = -COLUMN_GAP
    axis = right - width / 2
    resistor_dx = snap(axis - resistor.extent.xc)
    resistor_dy = snap(in_pin.yc - resistor.bottom.yc)
    place(top, resistor_cell, resistor_dx, resistor_dy)
    res_extent = resistor.extent.moved(resistor_dx, resistor_dy)

    lower_dx = snap(axis - lower.outline.xc)
    lower_dy = snap(res_extent.y0 - BLOCK_GAP - lower.outline.y1)
    upper_dx = snap(axis - upper.outline.xc)
    upper_dy = snap(res_extent.y1 + BLOCK_GAP - upper.outline.y0)
    place(top, lower.cell, lower_dx, lower_dy)
    place(top, upper.cell, upper_dx, upper_dy)

    bottom_head = resistor.bottom.moved(resistor_dx, resistor_dy)
    top_head = resistor.top.moved(resistor_dx, resistor_dy)
    lower_plate = lower.diode.plate.moved(lower_dx, lower_dy)
    upper_plate = upper.diode.plate.moved(upper_dx, upper_dy)

    # pad bus from the n+ clamp to the p+ clamp through the upper head
    bus = clamp_generator.pad_bus(canvas, description.cell, top_head, lower_plate, upper_plate, BUS_WIDTH)

    # resistor output to the T-switch input
    out_x = snap(bottom_head.x1 - 0.4)
    canvas.via("via1", out_x, bottom_head.yc)
    canvas.box("met2", Box(out_x - BUS_WIDTH / 2, in_pin.y0, in_pin.x1, in_pin.y1))

    # supplies: inner rings straight across to the T-switch rings
    for clamp, dx, dy, net in ((lower, lower_dx, lower_dy, "VSS"), (upper, upper_dx, upper_dy, "VDD")):
        side = clamp.inner.sides["right"].moved(dx, dy)
        target_side = switch.rings[net]
        y = shared_height(side, target_side)
        start = (side.xc, y if y is not None else side.yc)
        end = (target_side.xc, y if y is not None else target_side.yc)
        strap(canvas, start, end, jog=snap(right + COLUMN_GAP / 2))
        canvas.via("via1", *start)
        canvas.via("via1", *end)

    # outer rings to the other clamp's rings of the same net, in met3
    links = (
        ("VDD", lower.outer.sides["top"].moved(lower_dx, lower_dy), upper.inner.sides["bottom"].moved(upper_dx, upper_dy), 0.0),
        ("VSS", lower.inner.sides["top"].moved(lower_dx, lower_dy), upper.outer.sides["bottom"].moved(upper_dx, upper_dy), 1.2),
    )
    for net, low, high, offset in links:
        x = snap(axis + offset)
        canvas.box("met3", Box(x - BUS_WIDTH / 2, low.yc - 0.2, x + BUS_WIDTH / 2, high.yc + 0.2))
        stack(canvas, x, low.yc)
        stack(canvas, x, high.yc)

    # ports in the top cell
    canvas.pin("met2", "IN", Box(bus.x0, res_extent.yc - 0.2, bus.x1, res_extent.yc + 0.2))
    for net, (metal, box) in switch.pins.items():
        if net != "IN":
            canvas.pin(metal, net, box)
    return target
