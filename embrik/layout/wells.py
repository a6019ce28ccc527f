#----------------------------------------------------------------------
# wells.py: devices in switched wells with their rings
#----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from embrik.layout import mos as mos_generator
from embrik.layout import ring as ring_generator
from embrik.layout import switch as switch_generator
from embrik.layout.canvas import Box, Canvas, LayoutError, for_device, snap

RING_CLEARANCE = 0.30
MEMBER_GAP     = 0.60


@dataclass
class Terminal:
    """A place where a net leaves a block: a met2 rail, a met1 gate strap or a met1 ring side."""
    net: str
    kind: str
    box: Box


@dataclass
class Block:
    """A drawn well or fixed-well device; boxes are in the block cell's coordinates.

    Its gates face up and its rails and rings face down, where the parent
    runs its tracks."""
    name: str
    cell: object
    kind: str
    body: str
    outline: Box
    dnwell: Box = None
    nwells: list = field(default_factory=list)
    rails: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    rings: list = field(default_factory=list)


class Offset:
    """Draws on a canvas moved by dx, dy, and keeps its own extent in unmoved coordinates.

    With draw False it only measures, so a device's extent is known
    before it is placed."""

    def __init__(self, canvas, dx=0.0, dy=0.0, draw=True):
        self.canvas = canvas
        self.kit = canvas.kit
        self.cell = canvas.cell
        self.dx, self.dy = dx, dy
        self.drawing = draw
        self.extent = None

    def box(self, name, box):
        if self.drawing:
            self.canvas.box(name, box.moved(self.dx, self.dy))
        self.extent = box if self.extent is None else self.extent.union(box)
        return box


def snapped(box, grid):
    return Box(snap(box.x0, grid), snap(box.y0, grid), snap(box.x1, grid), snap(box.y1, grid))


def moved_mos(device, dx, dy):
    """Terminal boxes of a drawn device, moved into the block."""
    return {name: getattr(device, name).moved(dx, dy) for name in ("rail_a", "rail_b", "gate_strap",
                                                                     "dummy_strap", "extent")}


#----------------------------------------------------------------------
# Switched wells
#----------------------------------------------------------------------

def draw(layout, kit, name, kind, body, members):
    """Draws the members of one switched well into a new cell called name.

    kind is "pwell" for an isolated p-well over deep n-well (NMOS) or
    "nwell" for a switched n-well (PMOS). members holds (size, net A, net B,
    gate net) for each device, left to right. The body ring is on body,
    and the dummy gates of every member are strapped to it."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    grid = kit.grid
    block = Block(name=name, cell=cell, kind=kind, body=body, outline=None)

    # members side by side, diffusion bottoms level
    x = 0.0
    placed = []
    for size, net_a, net_b, gate in members:
        device_kind = "nmos" if kind == "pwell" else "pmos"
        if size.kind != device_kind:
            raise LayoutError(f"{name}: {size.name} is {size.kind}, a {kind} holds {device_kind} only",
                              key=f"devices.{size.name}")
        with for_device(size):
            device = mos_generator.draw(Offset(canvas, draw=False), size.kind, size.width, size.length,
                                        size.fingers)
            dx = snap(x - device.extent.x0, grid)
            drawn = mos_generator.draw(Offset(canvas, dx, 0), size.kind, size.width, size.length, size.fingers)
        boxes = moved_mos(drawn, dx, 0)
        boxes["extent"] = drawn.extent.moved(dx, 0)
        placed.append(boxes)
        block.rails += [Terminal(net_a, "rail", boxes["rail_a"]), Terminal(net_b, "rail", boxes["rail_b"])]
        block.gates.append(Terminal(gate, "gate", boxes["gate_strap"]))
        x = boxes["extent"].x1 + MEMBER_GAP

    extent = placed[0]["extent"]
    for boxes in placed[1:]:
        extent = extent.union(boxes["extent"])
    inner = snapped(extent.grown(RING_CLEARANCE), grid)

    # body ring, with every dummy strap on it
    body_kind = "ptap" if kind == "pwell" else "ntap"
    ring = ring_generator.draw(canvas, inner, body_kind)
    block.rings.append(Terminal(body, "ring", ring.sides["bottom"]))
    strap = placed[0]["dummy_strap"]
    canvas.box("met1", Box(ring.outer.x0, strap.y0, ring.outer.x1, strap.y1))

    if kind == "pwell":
        outer = isolate(canvas, ring, block)
    else:
        block.nwells.append(ring.well)
        outer_box = snapped(ring.well.grown(kit.rule("difftap.11")), grid)
        outer = ring_generator.draw(canvas, outer_box, "ptap")
    block.rings.append(Terminal("VSS", "ring", outer.sides["bottom"]))
    block.outline = outer.outer
    return block


def isolate(canvas, body_ring, block):
    """Deep n-well under a p-well, its n-tap ring at VDD and a p-tap ring at VSS outside.

    The n-well annulus is exactly as wide as its two overlaps of the deep
    n-well, so the deep n-well edge runs under it."""
    kit = canvas.kit
    grid = kit.grid
    hole = snapped(body_ring.outer.grown(kit.rule("difftap.11")), grid)
    dnwell = canvas.box("dnwell", hole.grown(kit.rule("nwell.6")))
    well = dnwell.grown(kit.rule("nwell.5a"))
    annulus = well.x1 - hole.x1
    if annulus < ring_generator.TAP_WIDTH + 2 * kit.rule("difftap.10") - 1e-9:
        raise LayoutError(f"{canvas.cell.name}: an n-well annulus of {annulus:.3f} um cannot hold its tap ring")
    for side in ring_generator.sides_of(hole, well).values():
        canvas.box("nwell", side)
    margin = snap((annulus - ring_generator.TAP_WIDTH) / 2, grid)
    tap = ring_generator.draw(canvas, hole.grown(margin), "ntap", well="none")
    block.rings.append(Terminal("VDD", "ring", tap.sides["bottom"]))
    block.dnwell = dnwell
    block.nwells.append(well)
    return ring_generator.draw(canvas, snapped(well.grown(kit.rule("difftap.11")), grid), "ptap")


#----------------------------------------------------------------------
# Fixed wells
#----------------------------------------------------------------------

def fixed(layout, kit, name, size, net_a, net_b, gate):
    """A device in its own ring on the substrate or an n-well at VDD, as a block."""
    switch = switch_generator.draw(layout, kit, name, size)
    rail = "VSS" if size.kind == "nmos" else "VDD"
    device = switch.mos
    return Block(name=name, cell=switch.cell, kind="fixed", body=rail, outline=switch.outline,
                 nwells=[switch.ring.well] if switch.ring.well else [],
                 rails=[Terminal(net_a, "rail", device.rail_a), Terminal(net_b, "rail", device.rail_b)],
                 gates=[Terminal(gate, "gate", device.gate_strap)],
                 rings=[Terminal(rail, "ring", switch.ring.sides["bottom"])])


#----------------------------------------------------------------------
# Spacing
#----------------------------------------------------------------------

def gap(first, second, kit, least):
    """Separation that two blocks need between their outlines, on either axis.

    Each well rule is turned into an outline separation through the
    distance of the well's edge inside each outline."""
    def inside(block, box):
        outline = block.outline
        return min(box.x0 - outline.x0, outline.x1 - box.x1, box.y0 - outline.y0, outline.y1 - box.y1)

    needs = [least]
    pairs = [(kit.rule("dnwell.3"), [first.dnwell], [second.dnwell]),
             (kit.rule("nwell.7"), [first.dnwell], second.nwells),
             (kit.rule("nwell.7"), first.nwells, [second.dnwell]),
             (kit.rule("nwell.2a"), first.nwells, second.nwells)]
    for rule, mine, theirs in pairs:
        for box in mine:
            for other in theirs:
                if box is not None and other is not None:
                    needs.append(rule - inside(first, box) - inside(second, other))
    return round(math.ceil(max(needs) / kit.grid - 1e-6) * kit.grid, 6)
