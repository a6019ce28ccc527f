#----------------------------------------------------------------------
# ring_layouts.py: synthetic guard ring layouts for the ring check
#----------------------------------------------------------------------

import klayout.db as db

from embrik.kits import load_kit

TAP_WIDTH      = 0.41
CUT            = 0.17
LICON_PITCH    = 0.34
MCON_PITCH     = 0.36
CUT_MARGIN     = 0.12
IMPLANT_MARGIN = 0.125
WELL_MARGIN    = 0.18
RING_CLEARANCE = 0.50
RING_SPACING   = 1.50


class Sketch:
    """One top cell drawn in um on kit layers."""

    def __init__(self, top="ring_case"):
        self.kit = load_kit("sky130")
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, name, x0, y0, x1, y1):
        index = self.layout.layer(*self.kit.layer(name))
        self.top.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def write(self, path):
        self.layout.write(str(path))
        return path


def grown(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def moved(box, dx):
    x0, y0, x1, y1 = box
    return (x0 + dx, y0, x1 + dx, y1)


def sides_of(inner, outer):
    return {
        "bottom": (outer[0], outer[1], outer[2], inner[1]),
        "top":    (outer[0], inner[3], outer[2], outer[3]),
        "left":   (outer[0], inner[1], inner[0], inner[3]),
        "right":  (inner[2], inner[1], outer[2], inner[3]),
    }


#----------------------------------------------------------------------
# Devices
#----------------------------------------------------------------------

def draw_device(sketch, kind, x=0.0, y=0.0):
    """Draws an nmos, pmos, nclamp or pclamp and returns its extent."""
    diff = (x, y, x + 2.0, y + 1.0)
    sketch.box("diff", *diff)
    if kind in ("nmos", "pmos"):
        sketch.box("poly", x + 0.9, y - 0.2, x + 1.05, y + 1.2)
    else:
        sketch.box("diode", *diff)
    sketch.box("nsdm" if kind in ("nmos", "nclamp") else "psdm", *grown(diff, IMPLANT_MARGIN))
    if kind in ("pmos", "pclamp"):
        sketch.box("nwell", *grown(diff, WELL_MARGIN))
    return (x, y - 0.2, x + 2.0, y + 1.2)


#----------------------------------------------------------------------
# Rings
#----------------------------------------------------------------------

def cuts(sketch, layer, side, name, size, pitch, limit=None):
    """A row of cuts centred along one side, at most limit of them."""
    horizontal = name in ("bottom", "top")
    start, stop = (side[0], side[2]) if horizontal else (side[1], side[3])
    across = (side[1] + side[3]) / 2 if horizontal else (side[0] + side[2]) / 2
    count = int((stop - start - 2 * CUT_MARGIN - size) // pitch) + 1
    if limit is not None:
        count = min(count, limit)
    first = (start + stop) / 2 - ((count - 1) * pitch + size) / 2
    for position in (first + index * pitch for index in range(count)):
        if horizontal:
            sketch.box(layer, position, across - size / 2, position + size, across + size / 2)
        else:
            sketch.box(layer, across - size / 2, position, across + size / 2, position + size)


def draw_ring(sketch, inner, kind, well="filled", missing=None, gap=0.0, broken=None, licons=None):
    """Draws a ptap or ntap ring around inner and returns its outer box."""
    broken = broken or {}
    outer = grown(inner, TAP_WIDTH)
    for name, side in sides_of(inner, outer).items():
        if name == missing:
            continue

        # tap, split across the middle of the left side for a gap
        if name == "left" and gap > 0:
            middle = (side[1] + side[3]) / 2
            sketch.box("tap", side[0], side[1], side[2], middle - gap / 2)
            sketch.box("tap", side[0], middle + gap / 2, side[2], side[3])
        else:
            sketch.box("tap", *side)

        for layer in ("li", "met1"):
            if broken.get(layer) != name:
                sketch.box(layer, *side)
        cuts(sketch, "licon", side, name, CUT, LICON_PITCH, licons)
        cuts(sketch, "mcon", side, name, CUT, MCON_PITCH)

        sketch.box("psdm" if kind == "ptap" else "nsdm", *grown(side, IMPLANT_MARGIN))

    # well
    if kind == "ntap" and well == "filled":
        sketch.box("nwell", *grown(outer, WELL_MARGIN))
    elif kind == "ntap":
        for side in sides_of(grown(inner, -WELL_MARGIN), grown(outer, WELL_MARGIN)).values():
            sketch.box("nwell", *side)
    return outer


#----------------------------------------------------------------------
# Cases
#----------------------------------------------------------------------

def ring_case(path, device, rings, shift=0.0):
    """A device in nested rings given innermost first as draw_ring options."""
    sketch = Sketch()
    extent = moved(draw_device(sketch, device, x=shift), -shift)
    inner = grown(extent, RING_CLEARANCE)
    for options in rings:
        options = dict(options)
        outer = draw_ring(sketch, inner, options.pop("kind"), **options)
        inner = grown(outer, RING_SPACING)
    return sketch.write(path)


def shared_wall_case(path):
    """Two NMOS in one ptap ring with a wall between them."""
    sketch = Sketch()
    left = grown(draw_device(sketch, "nmos"), RING_CLEARANCE)
    right_x = left[2] + TAP_WIDTH + RING_CLEARANCE
    right = grown(draw_device(sketch, "nmos", x=right_x), RING_CLEARANCE)
    draw_ring(sketch, left, "ptap")
    draw_ring(sketch, right, "ptap")
    return sketch.write(path)


def stray_diff_case(path):
    """An NMOS in its ring and, beside it, diff with no gate and no marker."""
    sketch = Sketch()
    draw_ring(sketch, grown(draw_device(sketch, "nmos"), RING_CLEARANCE), "ptap")
    sketch.box("diff", 6.0, 0.0, 7.0, 1.0)
    sketch.box("nsdm", *grown((6.0, 0.0, 7.0, 1.0), IMPLANT_MARGIN))
    return sketch.write(path)


def two_tops_case(path):
    sketch = Sketch()
    draw_ring(sketch, grown(draw_device(sketch, "nmos"), RING_CLEARANCE), "ptap")
    sketch.layout.create_cell("other")
    return sketch.write(path)


def no_device_case(path):
    sketch = Sketch()
    draw_ring(sketch, (0.0, 0.0, 3.0, 2.0), "ptap")
    return sketch.write(path)


def no_cell_case(path):
    layout = db.Layout()
    layout.write(str(path))
    return path


#----------------------------------------------------------------------
# Ring gap on a built GDS
#----------------------------------------------------------------------

GAP_LAYERS = ["tap", "li", "met1", "licon", "mcon", "psdm", "nsdm"]


def cut_ring_side(source, target, cell_name, side="left"):
    """Deletes the shapes of one side of the ring drawn in cell_name."""
    layout = db.Layout()
    layout.read(str(source))
    kit = load_kit("sky130")
    cell = layout.cell(cell_name)
    index = {name: layout.layer(*kit.layer(name)) for name in GAP_LAYERS}

    ring = next(db.Region(cell.shapes(index["tap"])).merged().each())
    outer = ring.bbox()
    inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
    reach = int(round(0.2 / layout.dbu))
    boxes = {
        "left":   db.Box(outer.left - reach, inner.bottom, inner.left + reach, inner.top),
        "right":  db.Box(inner.right - reach, inner.bottom, outer.right + reach, inner.top),
        "bottom": db.Box(outer.left - reach, outer.bottom - reach, outer.right + reach, inner.bottom + reach),
        "top":    db.Box(outer.left - reach, inner.top - reach, outer.right + reach, outer.top + reach),
    }
    cut = boxes[side]

    for name in GAP_LAYERS:
        shapes = cell.shapes(index[name])
        doomed = [shape for shape in shapes.each() if shape.bbox().inside(cut)]
        for shape in doomed:
            shapes.erase(shape)
    layout.write(str(target))
    return target
