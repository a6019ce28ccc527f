#----------------------------------------------------------------------
# clamp.py: clamp diode in its own ring and a second ring
#----------------------------------------------------------------------

from dataclasses import dataclass

from embrik.layout import diode as diode_generator
from embrik.layout import ring as ring_generator
from embrik.layout.canvas import Box, Canvas, for_device, snap

RING_CLEARANCE = 0.30
WELL_GAP       = 0.30


@dataclass
class Clamp:
    name: str
    cell: object
    diode: object
    inner: object
    outer: object

    @property
    def outline(self):
        return self.outer.well if self.outer.well else self.outer.outer


def snapped(box):
    return Box(snap(box.x0), snap(box.y0), snap(box.x1), snap(box.y1))


def draw(layout, kit, name, size):
    """Draws an n+ clamp (p-tap ring, then n-tap ring) or a p+ clamp (n-tap, then p-tap)."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    with for_device(size):
        diode = diode_generator.draw(canvas, size.kind, size.width, size.length, size.fingers)
        inner_box = snapped(diode.extent.grown(RING_CLEARANCE))

        if size.kind == "ndiode":
            inner = ring_generator.draw(canvas, inner_box, "ptap")
            margin = max(kit.rule("difftap.10"), (kit.rule("nwell.1") - ring_generator.TAP_WIDTH) / 2)
            outer_box = snapped(inner.outer.grown(WELL_GAP + margin + kit.grid))
            outer = ring_generator.draw(canvas, outer_box, "ntap", well="annulus")
        else:
            inner = ring_generator.draw(canvas, inner_box, "ntap")
            outer_box = snapped(inner.well.grown(WELL_GAP))
            outer = ring_generator.draw(canvas, outer_box, "ptap")
    return Clamp(name=name, cell=cell, diode=diode, inner=inner, outer=outer)
