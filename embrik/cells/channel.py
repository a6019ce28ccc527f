#----------------------------------------------------------------------
# channel.py: amux4 channel of clamps, resistor and T-switch
#----------------------------------------------------------------------

from embrik.cells import tswitch
from embrik.description import Role
from embrik.layout import diode as diode_generator
from embrik.layout import front_end as front_generator
from embrik.layout.canvas import Box, Canvas, LayoutError, new_layout, place, snap

PORTS = tswitch.PORTS

DEVICES = {
    "clamp_n":  Role("ndiode"),
    "clamp_p":  Role("pdiode"),
    "series_r": Role("xres"),
    **tswitch.DEVICES,
}

COLUMN_GAP = 2.0
BUS_WIDTH  = front_generator.BUS_WIDTH


#----------------------------------------------------------------------
# Netlist
#----------------------------------------------------------------------

def resistor_model(size):
    """The kit names each allowed resistor width, as Magic extracts it."""
    return f"{size.model}_{size.width:.2f}".replace(".", "p")


def front_end(description, pad, node, tag=""):
    """Instances of the clamps on a pad and the series resistor from the pad to node.

    tag follows each device name, so that the front ends of a block stay apart."""
    series = description.device("series_r")
    instances = []
    for name, nodes in (("clamp_n", ["VSS", pad]), ("clamp_p", [pad, "VDD"])):
        size = description.device(name)
        area, perimeter = diode_generator.area_and_perimeter(size.width, size.length)
        for stripe in range(size.fingers):
            instances.append({"name": f"{size.name}{tag}_{stripe}", "nodes": nodes, "model": size.model,
                              "params": {"area": round(area, 6), "perim": round(perimeter, 6)}})
    instances.append({"name": f"{series.name}{tag}", "nodes": [pad, node, "VSS"], "model": resistor_model(series),
                      "params": {"l": series.length}})
    return instances


def netlist(description):
    instances = front_end(description, "IN", "X")
    child = tswitch.netlist(description, name=f"{description.name}_tswitch")
    instances.append({"name": "ts", "nodes": ["X"] + PORTS[1:], "model": child["name"], "params": {}})
    return {"name": description.name, "ports": PORTS, "instances": instances, "children": [child]}


#----------------------------------------------------------------------
# Layout
#----------------------------------------------------------------------

def supply_route(canvas, side, ring, x):
    """Met2 from a clamp ring side to a T-switch ring side, both vertical met1.

    Where the two sides share a height the route is one straight met2
    line. Elsewhere it turns up to a met3 run at x, so it crosses the
    resistor output and the other supply only on another metal."""
    kit = canvas.kit
    half = BUS_WIDTH / 2
    margin = kit.rule("via.1a") / 2 + kit.rule("via.4a")
    low = max(side.y0, ring.y0) + margin
    high = min(side.y1, ring.y1) - margin
    start, end = snap(side.xc, kit.grid), snap(ring.xc, kit.grid)
    if high >= low:
        y = snap(min(max(ring.yc, low), high), kit.grid)
        for point in (start, end):
            front_generator.via_pad(canvas, point, y)
        canvas.box("met2", Box(start - half, y - half, end + half, y + half))
        return

    first, second = snap(side.yc, kit.grid), snap(ring.yc, kit.grid)
    if abs(first - second) < kit.rule("via2.1a") + kit.rule("via2.2"):
        raise LayoutError(f"{canvas.cell.name}: supply sides at {first} and {second} um are too close "
                          "for a met3 run and too far apart for a straight one")
    for point, y in ((start, first), (end, second)):
        front_generator.via_pad(canvas, point, y)
        canvas.box("met2", Box(min(point, x) - half, y - half, max(point, x) + half, y + half))
        canvas.via("via2", x, y)
    canvas.box("met3", Box(x - half, min(first, second) - half, x + half, max(first, second) + half))


def layout(description):
    return draw(description, tswitch.draw)


def draw(description, draw_switch, inner=None, gap=COLUMN_GAP):
    """A channel around the T-switch that draw_switch draws; inner labels node X when given.

    gap is the space between the front end and the T-switch."""
    kit = description.kit
    target, top = new_layout(description.name)
    canvas = Canvas(target, top, kit)

    # T-switch at the origin
    switch = draw_switch(target, description, f"{description.name}_tswitch", labels=False)
    place(top, switch.cell, 0, 0)
    in_metal, in_pin = switch.pins["IN"]

    # front end left of it, the resistor output level with the T-switch input
    front = front_generator.draw(target, kit, description.name, description)
    output_x, output_y = front_generator.via_point(canvas, front.output, side="right")
    dx = snap(-gap - front.outline.x1, kit.grid)
    dy = snap(in_pin.yc - output_y, kit.grid)
    place(top, front.cell, dx, dy)
    front_generator.draw_links(canvas, front, dx, dy)

    # resistor output to the T-switch input
    output_x += dx
    front_generator.via_pad(canvas, output_x, in_pin.yc)
    canvas.box("met2", Box(output_x - BUS_WIDTH / 2, in_pin.y0, in_pin.x1, in_pin.y1))
    if inner:
        canvas.label("met2", inner, snap(output_x, kit.grid), snap(in_pin.yc, kit.grid))

    # inner clamp rings to the T-switch rings, across the gap
    right = front.outline.x1 + dx
    for net, clamp, fraction in (("VSS", "lower", 0.3), ("VDD", "upper", 0.7)):
        side = front.ring_side(clamp, "inner", "right").moved(dx, dy)
        supply_route(canvas, side, switch.rings[net], snap(right + fraction * gap, kit.grid))

    # ports in the top cell
    pad = front.pad.moved(dx, dy)
    canvas.pin("met2", "IN", Box(pad.x0, snap(pad.yc, kit.grid) - 0.2, pad.x1, snap(pad.yc, kit.grid) + 0.2))
    for net, (metal, box) in switch.pins.items():
        if net != "IN":
            canvas.pin(metal, net, box)
    return target
