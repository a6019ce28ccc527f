#----------------------------------------------------------------------
# front_end.py: pad clamps and series resistor of one channel
#----------------------------------------------------------------------

from dataclasses import dataclass

from embrik.layout import clamp as clamp_generator
from embrik.layout import resistor as resistor_generator
from embrik.layout.canvas import Box, Canvas, LayoutError, for_device, place, snap

BUS_WIDTH = 0.40
BUS_GAP   = 0.60
CLAMP_GAP = 1.00
LINK_GAP  = 0.80


@dataclass
class FrontEnd:
    """A drawn front end; its boxes are in the front-end cell's coordinates."""
    cell: object
    outline: Box
    axis: float
    pad: Box
    output: Box
    lower: object
    upper: object
    lower_at: tuple
    upper_at: tuple

    def ring_side(self, clamp, ring, side):
        """A ring side of the n+ clamp (lower) or the p+ clamp (upper)."""
        drawn, (dx, dy) = (self.lower, self.lower_at) if clamp == "lower" else (self.upper, self.upper_at)
        return getattr(drawn, ring).sides[side].moved(dx, dy)


#----------------------------------------------------------------------
# Vias
#----------------------------------------------------------------------

def via_pad(canvas, x, y):
    """Via1 at (x, y) with met1 and met2 enclosures that hold on their own."""
    kit = canvas.kit
    half = kit.rule("via.1a") / 2
    canvas.via("via1", x, y)
    canvas.box("met1", Box(x - half - kit.rule("via.5a"), y - half - kit.rule("via.4a"),
                           x + half + kit.rule("via.5a"), y + half + kit.rule("via.4a")))


def via_point(canvas, target, side="left"):
    """Centre of a via1 on a met1 target, near one end or in the middle.

    The target need only hold the via with the all-round enclosure,
    because via_pad adds the wider one."""
    kit = canvas.kit
    half = kit.rule("via.1a") / 2
    least = 2 * (half + kit.rule("via.4a"))
    if target.width < least - 1e-9 or target.height < least - 1e-9:
        raise LayoutError(f"{canvas.cell.name}: met1 {target} is too small for a via1")
    reach = half + kit.rule("via.5a")
    if side == "left" and target.width >= 2 * reach:
        x = target.x0 + reach
    elif side == "right" and target.width >= 2 * reach:
        x = target.x1 - reach
    else:
        x = target.xc
    return snap(x, kit.grid), snap(target.yc, kit.grid)


#----------------------------------------------------------------------
# Drawing
#----------------------------------------------------------------------

def draw(layout, kit, prefix, description):
    """Draws the n+ clamp, the resistor and the p+ clamp, bottom to top, with the pad bus.

    The pad bus runs up a met2 trunk left of the column and reaches both
    clamp plates and the resistor's upper head with met2 stubs, so it
    crosses no other met2 at any device size. The lower head is the output."""
    cell = layout.create_cell(f"{prefix}_front")
    canvas = Canvas(layout, cell, kit)
    series = description.device("series_r")

    resistor_cell = layout.create_cell(f"{prefix}_{series.name}")
    with for_device(series):
        resistor = resistor_generator.draw(Canvas(layout, resistor_cell, kit), series.width, series.length)
    lower = clamp_generator.draw(layout, kit, f"{prefix}_clamp_n", description.device("clamp_n"))
    upper = clamp_generator.draw(layout, kit, f"{prefix}_clamp_p", description.device("clamp_p"))

    # one column on a common axis, right of the trunk
    left = BUS_WIDTH + BUS_GAP
    width = max(lower.outline.width, upper.outline.width, resistor.extent.width)
    axis = snap(left + width / 2, kit.grid)

    lower_at = (snap(axis - lower.outline.xc, kit.grid), snap(-lower.outline.y0, kit.grid))
    lower_top = lower_at[1] + lower.outline.y1
    resistor_at = (snap(axis - resistor.extent.xc, kit.grid),
                   snap(lower_top + CLAMP_GAP - resistor.extent.y0, kit.grid))
    resistor_top = resistor_at[1] + resistor.extent.y1
    upper_at = (snap(axis - upper.outline.xc, kit.grid), snap(resistor_top + CLAMP_GAP - upper.outline.y0, kit.grid))
    place(cell, lower.cell, *lower_at)
    place(cell, resistor_cell, *resistor_at)
    place(cell, upper.cell, *upper_at)

    # pad bus: trunk and stubs to both plates and the upper head
    targets = [lower.diode.plate.moved(*lower_at), resistor.top.moved(*resistor_at),
               upper.diode.plate.moved(*upper_at)]
    half = BUS_WIDTH / 2
    points = [via_point(canvas, target) for target in targets]
    pad = canvas.box("met2", Box(0, points[0][1] - half, BUS_WIDTH, points[-1][1] + half))
    for x, y in points:
        via_pad(canvas, x, y)
        canvas.box("met2", Box(0, y - half, x + half, y + half))

    # the canvas sees only its own shapes, so the outline includes the instances
    bounds = cell.dbbox()
    outline = Box(bounds.left, bounds.bottom, bounds.right, bounds.top)
    return FrontEnd(cell=cell, outline=outline, axis=axis, pad=pad, output=resistor.bottom.moved(*resistor_at),
                    lower=lower, upper=upper, lower_at=lower_at, upper_at=upper_at)


def draw_links(canvas, front, dx, dy):
    """Met3 links between the rings of both clamps on each rail, in the parent of a placed front end.

    VDD joins the lower clamp's outer ring to the upper clamp's inner ring,
    and VSS the lower inner ring to the upper outer ring, across the resistor."""
    kit = canvas.kit
    links = [("VDD", front.ring_side("lower", "outer", "top"), front.ring_side("upper", "inner", "bottom")),
             ("VSS", front.ring_side("lower", "inner", "top"), front.ring_side("upper", "outer", "bottom"))]
    low = max(max(first.x0, second.x0) for _, first, second in links)
    high = min(min(first.x1, second.x1) for _, first, second in links)
    reach = kit.rule("via.1a") / 2 + kit.rule("via.5a")
    xs = [snap(front.axis - LINK_GAP / 2, kit.grid), snap(front.axis + LINK_GAP / 2, kit.grid)]
    if xs[0] - reach < low - 1e-9 or xs[1] + reach > high + 1e-9:
        raise LayoutError(f"{canvas.cell.name}: the clamp rings are too narrow for two met3 links")

    half = BUS_WIDTH / 2
    for x, (net, first, second) in zip(xs, links):
        x += dx
        first, second = first.moved(dx, dy), second.moved(dx, dy)
        y0, y1 = snap(first.yc, kit.grid), snap(second.yc, kit.grid)
        canvas.box("met3", Box(x - half, y0 - half, x + half, y1 + half))
        for y in (y0, y1):
            canvas.box("met2", Box(x - half, y - half, x + half, y + half))
            canvas.via("via1", x, y)
            canvas.via("via2", x, y)
