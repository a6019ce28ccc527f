#----------------------------------------------------------------------
# mos.py: multi-finger MOS device with dummies and straps
#----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from embrik.layout.canvas import Bound, Box, LayoutError, Limits, array, snap

# Dummy diffusion beyond the outermost active gate. This is the upper end
# of the rule of thumb in "Dummies and Decaps in Schematics", section
# Smart use of dummies.
DUMMY_DIFFUSION = 2.0

RAIL_HEIGHT = 0.29
BAR_GAP     = 0.35
BAR_HEIGHT  = 0.33


@dataclass
class Mos:
    """Geometry of a drawn device, in the device cell's coordinates."""
    kind: str
    width: float
    length: float
    fingers: int
    dummies: int
    diff: Box = None
    rail_a: Box = None
    rail_b: Box = None
    gate_strap: Box = None
    dummy_strap: Box = None
    gates: list = field(default_factory=list)
    dummy_gates: list = field(default_factory=list)
    extent: Box = None


def regions(kit, length):
    """Widths of an end and an inner source or drain region."""
    end = kit.rule("licon.5c") + kit.rule("licon.1") + kit.rule("licon.11")
    inner = kit.rule("licon.1") + 2 * kit.rule("licon.11")
    return end, inner


def dummy_count(kit, length):
    end, inner = regions(kit, length)
    return max(1, math.ceil((DUMMY_DIFFUSION - end) / (inner + length) - 1e-9))


def dummy_diffusion(kit, length, dummies):
    end, inner = regions(kit, length)
    return dummies * (inner + length) + end


def region_nets(fingers, dummies, net_a, net_b):
    """Net of each source or drain region, left to right, dummies included."""
    gates = fingers + 2 * dummies
    nets = []
    for region in range(gates + 1):
        active = min(max(region, dummies), dummies + fingers) - dummies
        nets.append(net_a if active % 2 == 0 else net_b)
    return nets


def minimum_width(kit):
    return 2 * kit.rule("licon.5c") + 2 * RAIL_HEIGHT + kit.rule("m2.2")


def limits(kit, device):
    least = minimum_width(kit)
    if device.min_width >= least:
        width = Bound(device.min_width, "the kit's least transistor width")
    else:
        width = Bound(round(least, 6), "two met2 straps over each finger need it")
    width.most, width.most_reason = device.max_width, "the last bin of the kit's models"
    length = Bound(device.min_length, "the kit's least gate length", device.max_length,
                   "the last bin of the kit's models")
    return Limits(width=width, length=length)


#----------------------------------------------------------------------
# Drawing
#----------------------------------------------------------------------

def draw(canvas, kind, width, length, fingers):
    kit = canvas.kit
    if width < minimum_width(kit) - 1e-9:
        raise LayoutError(f"{canvas.cell.name}: finger width {width} um is under the generator's "
                          f"{minimum_width(kit):.2f} um, which two straps over the diffusion need")
    dummies = dummy_count(kit, length)
    gates = fingers + 2 * dummies
    end, inner = regions(kit, length)
    contact = kit.rule("licon.1")
    implant = "nsdm" if kind == "nmos" else "psdm"
    mos = Mos(kind=kind, width=width, length=length, fingers=fingers, dummies=dummies)

    # diffusion and implant
    total = 2 * end + gates * length + (gates - 1) * inner
    mos.diff = canvas.box("diff", Box(0, 0, total, width))
    canvas.box(implant, mos.diff.grown(kit.rule("nsd.5a")))

    # source and drain columns, li and met1 with contacts along their length
    columns = []
    mcon = kit.rule("ct.1")
    column_width = kit.rule("via.1a") + 2 * kit.rule("via.4a")
    for region in range(gates + 1):
        if region == 0:
            x0 = kit.rule("licon.5c")
        else:
            x0 = end + region * length + (region - 1) * inner + kit.rule("licon.11")
        columns.append(x0)
        for y in array(kit.rule("licon.5c"), width - kit.rule("licon.5c"), contact, 2 * contact):
            canvas.box("licon", Box(x0, y, x0 + contact, y + contact))
        canvas.box("li", Box(x0, -0.02, x0 + contact, width + 0.02))
        for y in array(kit.rule("m1.5"), width - kit.rule("m1.5"), mcon, mcon + kit.rule("ct.2")):
            canvas.box("mcon", Box(x0, y, x0 + mcon, y + mcon))
        middle = x0 + contact / 2
        canvas.box("met1", Box(middle - column_width / 2, 0, middle + column_width / 2, width))

    # met2 straps over the diffusion, A on top and B below
    margin = kit.rule("licon.5c")
    via = kit.rule("via.1a")
    mos.rail_a = Box(columns[0] + contact / 2 - via / 2 - kit.rule("m2.5"), width - margin - RAIL_HEIGHT,
                     columns[-1] + contact / 2 + via / 2 + kit.rule("m2.5"), width - margin)
    mos.rail_b = Box(mos.rail_a.x0, margin, mos.rail_a.x1, margin + RAIL_HEIGHT)
    canvas.box("met2", mos.rail_a)
    canvas.box("met2", mos.rail_b)
    for x0, net in zip(columns, region_nets(fingers, dummies, "a", "b")):
        rail = mos.rail_a if net == "a" else mos.rail_b
        middle = x0 + contact / 2
        canvas.box("via1", Box(middle - via / 2, rail.yc - via / 2, middle + via / 2, rail.yc + via / 2))

    # gates
    gate_x = [end + index * (length + inner) for index in range(gates)]
    top_bar = Box(0, width + BAR_GAP, 0, width + BAR_GAP + BAR_HEIGHT)
    bottom_bar = top_bar.mirrored_y().moved(0, width)
    for index, x0 in enumerate(gate_x):
        if dummies <= index < dummies + fingers:
            gate = canvas.box("poly", Box(x0, -kit.rule("poly.8"), x0 + length, top_bar.y0))
            mos.gates.append(gate)
        else:
            gate = canvas.box("poly", Box(x0, bottom_bar.y1, x0 + length, width + kit.rule("poly.8")))
            mos.dummy_gates.append(gate)

    # gate bars with their contacts
    active = Box(gate_x[dummies], top_bar.y0, gate_x[dummies + fingers - 1] + length, top_bar.y1)
    dummy = Box(gate_x[0], bottom_bar.y0, gate_x[-1] + length, bottom_bar.y1)
    mos.gate_strap = gate_bar(canvas, active)
    mos.dummy_strap = gate_bar(canvas, dummy)
    mos.extent = canvas.extent
    return mos


def gate_bar(canvas, bar):
    """Poly bar over gate ends, with contacts up to a met1 strap."""
    kit = canvas.kit
    contact = kit.rule("licon.1")
    least = contact + 2 * kit.rule("licon.8a")
    if bar.width < least:
        grow = snap((least - bar.width) / 2 + 0.0025)
        bar = Box(bar.x0 - grow, bar.y0, bar.x1 + grow, bar.y1)
    canvas.box("poly", bar)

    inside = bar.grown(-kit.rule("licon.8"), -kit.rule("licon.8a"))
    cuts = array(inside.x0, inside.x1, contact, 2 * contact)
    y0 = bar.yc - contact / 2
    for x in cuts:
        canvas.box("licon", Box(x, y0, x + contact, y0 + contact))
    canvas.box("npc", Box(cuts[0], y0, cuts[-1] + contact, y0 + contact).grown(kit.rule("licon.15")))
    strip = canvas.box("li", Box(cuts[0] - kit.rule("li.5"), y0 - 0.03,
                                 cuts[-1] + contact + kit.rule("li.5"), y0 + contact + 0.03))

    mcon = kit.rule("ct.1")
    pitch = mcon + kit.rule("ct.2")
    vias = array(strip.x0, strip.x1, mcon, pitch)
    for x in vias:
        canvas.box("mcon", Box(x, y0, x + mcon, y0 + mcon))
    enclosure = kit.rule("m1.5")
    strap = Box(vias[0] - enclosure, y0 - enclosure, vias[-1] + mcon + enclosure, y0 + mcon + enclosure)

    # room for a via1 with its wider enclosure along the strap
    least = kit.rule("via.1a") + 2 * kit.rule("via.5a")
    if strap.width < least:
        grow = snap((least - strap.width) / 2 + 0.0025)
        strap = strap.grown(grow, 0)
    return canvas.box("met1", strap)
