#----------------------------------------------------------------------
# ring.py: closed tap guard ring, contacted and strapped
#----------------------------------------------------------------------

from dataclasses import dataclass, field

from embrik.layout.canvas import Box, array

TAP_WIDTH = 0.41


@dataclass
class Ring:
    kind: str
    inner: Box
    outer: Box
    sides: dict = field(default_factory=dict)
    well: Box = None


def sides_of(inner, outer):
    return {
        "bottom": Box(outer.x0, outer.y0, outer.x1, inner.y0),
        "top":    Box(outer.x0, inner.y1, outer.x1, outer.y1),
        "left":   Box(outer.x0, inner.y0, inner.x0, inner.y1),
        "right":  Box(inner.x1, inner.y0, outer.x1, inner.y1),
    }


def draw(canvas, inner, kind, well="box"):
    """Draws a ptap ring (to VSS) or an ntap ring in its nwell (to VDD).

    An ntap ring gets a full nwell box, or with well="annulus" an nwell
    ring of the minimum nwell width, which leaves the inside on the
    substrate for an n+ clamp. With well="none" the caller draws the well."""
    kit = canvas.kit
    outer = inner.grown(TAP_WIDTH)
    ring = Ring(kind=kind, inner=inner, outer=outer, sides=sides_of(inner, outer))
    implant = "psdm" if kind == "ptap" else "nsdm"
    margin = kit.rule("licon.7")
    contact = kit.rule("licon.1")
    mcon = kit.rule("ct.1")

    for name, side in ring.sides.items():
        canvas.box("tap", side)
        canvas.box("li", side)
        canvas.box("met1", side)
        horizontal = name in ("bottom", "top")
        start, stop = (side.x0, side.x1) if horizontal else (side.y0, side.y1)
        across = side.yc if horizontal else side.xc
        for position in array(start + margin, stop - margin, contact, 2 * contact):
            cut = (Box(position, across - contact / 2, position + contact, across + contact / 2) if horizontal
                   else Box(across - contact / 2, position, across + contact / 2, position + contact))
            canvas.box("licon", cut)
        for position in array(start + margin, stop - margin, mcon, mcon + kit.rule("ct.2")):
            cut = (Box(position, across - mcon / 2, position + mcon, across + mcon / 2) if horizontal
                   else Box(across - mcon / 2, position, across + mcon / 2, position + mcon))
            canvas.box("mcon", cut)

    implant_width = kit.rule("nsd.5a")
    for side in sides_of(inner.grown(-implant_width), outer.grown(implant_width)).values():
        canvas.box(implant, side)
    if kind == "ntap" and well == "box":
        ring.well = canvas.box("nwell", outer.grown(kit.rule("difftap.10")))
    elif kind == "ntap" and well == "annulus":
        margin = (kit.rule("nwell.1") - TAP_WIDTH) / 2
        margin = max(kit.rule("difftap.10"), round(margin / kit.grid + 0.5) * kit.grid)
        for side in sides_of(inner.grown(-margin), outer.grown(margin)).values():
            canvas.box("nwell", side)
        ring.well = outer.grown(margin)
    return ring
