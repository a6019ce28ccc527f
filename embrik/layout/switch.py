#----------------------------------------------------------------------
# switch.py: one MOS device in its own guard ring
#----------------------------------------------------------------------

from dataclasses import dataclass

from embrik.layout import mos as mos_generator
from embrik.layout import ring as ring_generator
from embrik.layout.canvas import Box, Canvas, for_device, snap

RING_CLEARANCE = 0.30


@dataclass
class Switch:
    name: str
    cell: object
    mos: object
    ring: object

    @property
    def outline(self):
        return self.ring.well if self.ring.well else self.ring.outer


def draw(layout, kit, name, size):
    """Draws a device and its ring into a new cell called name."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    with for_device(size):
        device = mos_generator.draw(canvas, size.kind, size.width, size.length, size.fingers)

        extent = device.extent.grown(RING_CLEARANCE)
        inner = Box(snap(extent.x0), snap(extent.y0), snap(extent.x1), snap(extent.y1))
        ring = ring_generator.draw(canvas, inner, "ptap" if size.kind == "nmos" else "ntap")

        # dummy gates to the ring
        strap = device.dummy_strap
        canvas.box("met1", Box(ring.outer.x0, strap.y0, ring.outer.x1, strap.y1))
    return Switch(name=name, cell=cell, mos=device, ring=ring)
