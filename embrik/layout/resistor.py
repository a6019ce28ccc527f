#----------------------------------------------------------------------
# resistor.py: res_xhigh_po poly resistor with slot contacts
#----------------------------------------------------------------------

from dataclasses import dataclass

from embrik.layout.canvas import Bound, Box, Limits, array, snap

# The kit's Magic tech file wants a head of 2.16 um beyond the body and
# slot contacts 0.19 um wide and 2.0 um long (licon.1b, licon.1c).
HEAD   = 2.16
SLOT_W = 0.19
SLOT_L = 2.00
POLY_ENCLOSURE = 0.08


@dataclass
class Resistor:
    width: float
    length: float
    body: Box = None
    bottom: Box = None
    top: Box = None
    extent: Box = None


def limits(kit, device):
    width = Bound(device.min_width, "the kit's least resistor width",
                  values=list(device.widths), values_reason=f"{device.name} widths that the kit models")
    # Magic reads the body as starting 0.08 um (licon.8a) inside each head,
    # and poly.1a holds on what is left
    length = Bound(round(device.min_length + 2 * kit.rule("licon.8a"), 6),
                   "poly.1a on the body that Magic reads, 0.08 um short of each head")
    return Limits(width=width, length=length, fingers=1)


def draw(canvas, width, length):
    """Draws a resistor of body width by length um, running in y, heads below and above."""
    kit = canvas.kit
    resistor = Resistor(width=width, length=length)
    poly = canvas.box("poly", Box(0, -HEAD, width, length + HEAD))
    resistor.body = canvas.box("poly_res", Box(0, 0, width, length))
    canvas.box("npc", poly.grown(kit.rule("licon.15")))
    canvas.box("psdm", poly.grown(kit.rule("nsd.5a")))
    marker = poly.grown(0.2)
    if marker.width < kit.rule("urpm.1a"):
        half = kit.rule("urpm.1a") / 2
        marker = Box(snap(poly.xc - half, kit.grid), marker.y0, snap(poly.xc + half, kit.grid), marker.y1)
    canvas.box("urpm", marker)

    heads = []
    mcon = kit.rule("ct.1")
    pitch = mcon + kit.rule("ct.2")
    for y0 in (-HEAD + POLY_ENCLOSURE, length + HEAD - POLY_ENCLOSURE - SLOT_L):
        xs = array(POLY_ENCLOSURE, width - POLY_ENCLOSURE, SLOT_W, SLOT_W + kit.rule("licon.2"))
        for x in xs:
            canvas.box("licon", Box(x, y0, x + SLOT_W, y0 + SLOT_L))
        li = canvas.box("li", Box(xs[0] - kit.rule("li.5"), y0, xs[-1] + SLOT_W + kit.rule("li.5"), y0 + SLOT_L))
        mxs = array(li.x0, li.x1, mcon, pitch)
        mys = array(li.y0, li.y1, mcon, pitch)
        for x in mxs:
            for y in mys:
                canvas.box("mcon", Box(x, y, x + mcon, y + mcon))
        cuts = Box(mxs[0], mys[0], mxs[-1] + mcon, mys[-1] + mcon)
        heads.append(canvas.box("met1", cuts.grown(kit.rule("m1.5"))))
    resistor.bottom, resistor.top = heads
    resistor.extent = canvas.extent
    return resistor
