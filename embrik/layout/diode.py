#----------------------------------------------------------------------
# diode.py: clamp diode stripes with a met1 plate
#----------------------------------------------------------------------

from dataclasses import dataclass, field

from embrik.layout.canvas import Bound, Box, LayoutError, Limits, array

STRIPE_GAP = 0.70


@dataclass
class Diode:
    kind: str
    stripes: list = field(default_factory=list)
    plate: Box = None
    extent: Box = None


def limits(kit, device):
    least = round(2 * kit.rule("licon.5c") + kit.rule("licon.1"), 6)
    if device.min_width >= least:
        width = Bound(device.min_width, "the kit's least diffusion width")
    else:
        width = Bound(least, "a stripe holds one contact with its enclosure")
    length = Bound(max(least, device.min_length), width.least_reason)
    return Limits(width=width, length=length)


def draw(canvas, kind, width, length, fingers):
    """Draws fingers stripes of width by length um, n+ (ndiode) or p+ (pdiode)."""
    kit = canvas.kit
    implant = "nsdm" if kind == "ndiode" else "psdm"
    contact = kit.rule("licon.1")
    mcon = kit.rule("ct.1")
    margin = kit.rule("licon.5c")
    diode = Diode(kind=kind)

    plate = None
    for index in range(fingers):
        x0 = index * (width + STRIPE_GAP)
        stripe = canvas.box("diff", Box(x0, 0, x0 + width, length))
        canvas.box("diode", stripe)
        canvas.box(implant, stripe.grown(kit.rule("nsd.5a")))
        diode.stripes.append(stripe)

        # contacts over the stripe
        xs = array(stripe.x0 + margin, stripe.x1 - margin, contact, 2 * contact)
        ys = array(stripe.y0 + margin, stripe.y1 - margin, contact, 2 * contact)
        if not xs or not ys:
            raise LayoutError(f"{canvas.cell.name}: stripe {width} x {length} um has no room for a contact")
        for x in xs:
            for y in ys:
                canvas.box("licon", Box(x, y, x + contact, y + contact))
        cuts = Box(xs[0], ys[0], xs[-1] + contact, ys[-1] + contact)
        li = canvas.box("li", cuts.grown(kit.rule("li.5")))

        # mcons on the li, joined by one met1 plate
        pitch = mcon + kit.rule("ct.2")
        mxs = array(li.x0, li.x1, mcon, pitch)
        mys = array(li.y0, li.y1, mcon, pitch)
        for x in mxs:
            for y in mys:
                canvas.box("mcon", Box(x, y, x + mcon, y + mcon))
        top = Box(mxs[0], mys[0], mxs[-1] + mcon, mys[-1] + mcon).grown(kit.rule("m1.5"))
        plate = top if plate is None else plate.union(top)

    diode.plate = canvas.box("met1", plate)
    diode.extent = canvas.extent
    return diode


def area_and_perimeter(width, length):
    return width * length, 2 * (width + length)
