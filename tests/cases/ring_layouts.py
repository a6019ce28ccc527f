#----------------------------------------------------------------------
# ring_layouts.py: synthetic guard ring layouts for the ring check
#----------------------------------------------------------------------

import klayout.db as db

from embrik.checks.rings import RAIL_OF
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
VIA            = 0.15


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

    def label(self, metal, text, x, y):
        index = self.layout.layer(*self.kit.layer(f"{metal}_label"))
        self.top.shapes(index).insert(db.DText(text, x, y))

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


def draw_labels(sketch, side, labels, metal, floating=False):
    """Labels spread along a horizontal ring side, on met1 or up a via stack.

    A floating label sits on a metal pad above the ring with no via down."""
    x0, y0, x1, y1 = side
    y = (y0 + y1) / 2
    for index, text in enumerate(labels):
        x = x0 + (x1 - x0) * (index + 1) / (len(labels) + 1)
        if metal != "met1":
            stack = [("via1", "met2"), ("via2", "met3"), ("via3", "met4")]
            for cut, upper in stack[:int(metal[-1]) - 1]:
                if not floating:
                    sketch.box(cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
                sketch.box(upper, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            sketch.box(f"{metal}_pin", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        sketch.label(metal, text, x, y)


def draw_ring(sketch, inner, kind, well="filled", missing=None, gap=0.0, broken=None, licons=None,
              labels=None, label_on="met1", floating=False):
    """Draws a ptap or ntap ring around inner and returns its outer box.

    The ring is labelled with its rail unless labels names its nets."""
    broken = broken or {}
    labels = [RAIL_OF[kind]] if labels is None else labels
    outer = grown(inner, TAP_WIDTH)
    draw_labels(sketch, sides_of(inner, outer)["bottom"], labels, label_on, floating)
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

# A deep n-well reaches to the middle of the second ring, so an nwell
# annulus there encloses it and covers its edge.
DEEP_MARGIN = RING_CLEARANCE + TAP_WIDTH + RING_SPACING + TAP_WIDTH / 2


def nest(sketch, extent, rings, deep=False):
    """Nested rings around extent, given innermost first as draw_ring options.

    deep draws a deep n-well: True for one that the second ring's annulus
    closes, a margin around extent, or a box."""
    if deep is True:
        deep = DEEP_MARGIN
    if isinstance(deep, tuple):
        sketch.box("dnwell", *deep)
    elif deep:
        sketch.box("dnwell", *grown(extent, deep))
    inner = grown(extent, RING_CLEARANCE)
    for options in rings:
        options = dict(options)
        outer = draw_ring(sketch, inner, options.pop("kind"), **options)
        inner = grown(outer, RING_SPACING)
    return sketch


def ring_case(path, device, rings, shift=0.0, deep=False):
    """A device in nested rings, over a deep n-well when deep is given."""
    sketch = Sketch()
    extent = moved(draw_device(sketch, device, x=shift), -shift)
    return nest(sketch, extent, rings, deep).write(path)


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
# Switched wells
#----------------------------------------------------------------------

def switched(rings, gap, changes):
    """Ring options innermost first. gap names a ring to cut, and changes
    replace the options of a ring by its name, or leave it out when None."""
    rings = dict(rings, **changes)
    if gap:
        rings[gap] = dict(rings[gap], gap=0.3)
    return [options for options in rings.values() if options is not None]


def switched_nmos(net="BN1", gap=None, **changes):
    """Rings of an NMOS in an isolated p-well: body, deep and outer."""
    rings = {
        "body":  dict(kind="ptap", labels=[net]),
        "deep":  dict(kind="ntap", well="ring"),
        "outer": dict(kind="ptap"),
    }
    return switched(rings, gap, changes)


def switched_pmos(net="BP1", gap=None, **changes):
    """Rings of a PMOS in a switched n-well: body and outer."""
    rings = {
        "body":  dict(kind="ntap", labels=[net]),
        "outer": dict(kind="ptap"),
    }
    return switched(rings, gap, changes)


def shared_well_case(path):
    """A series NMOS and a small body switch in one isolated p-well."""
    sketch = Sketch()
    series = draw_device(sketch, "nmos")
    switch = draw_device(sketch, "nmos", x=series[2] + 1.0)
    extent = (series[0], series[1], switch[2], switch[3])
    return nest(sketch, extent, switched_nmos(), deep=True).write(path)


def placed_case(path, label_in="block"):
    """A switched NMOS drawn in a subcell placed rotated and moved.

    The body label is in the subcell or, with label_in="top", in the top
    cell at its placed position."""
    sketch = Sketch(top="block")
    extent = draw_device(sketch, "nmos")
    labels = ["BN2"] if label_in == "block" else []
    nest(sketch, extent, switched_nmos(body=dict(kind="ptap", labels=labels)), deep=True)
    placement = db.DCplxTrans(1.0, 90.0, False, 20.0, 5.0)
    top = sketch.layout.create_cell("ring_top")
    top.insert(db.DCellInstArray(sketch.top.cell_index(), placement))
    if label_in == "top":
        inner = grown(extent, RING_CLEARANCE)
        side = sides_of(inner, grown(inner, TAP_WIDTH))["bottom"]
        point = placement * db.DPoint((side[0] + side[2]) / 2, (side[1] + side[3]) / 2)
        index = sketch.layout.layer(*sketch.kit.layer("met1_label"))
        top.shapes(index).insert(db.DText("BN2", point.x, point.y))
    return sketch.write(path)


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


def cut_ring_band(source, target, box, height=1.0):
    """Cuts a band across the middle of the left side of the ring with the
    given box (um, top cell), in every cell that draws a part of it."""
    layout = db.Layout()
    layout.read(str(source))
    kit = load_kit("sky130")
    top = layout.top_cells()[0]
    middle = (box.bottom + box.top) / 2
    band = db.DBox(box.left, middle - height / 2, box.left + TAP_WIDTH, middle + height / 2).to_itype(layout.dbu)

    for name in ("tap", "licon", "li", "mcon", "met1"):
        index = layout.find_layer(*kit.layer(name))
        cuts = {}
        iterator = top.begin_shapes_rec_touching(index, band)
        while not iterator.at_end():
            cuts.setdefault(iterator.cell_index(), db.Region()).insert(band.transformed(iterator.trans().inverted()))
            iterator.next()
        for cell_index, cut in cuts.items():
            shapes = layout.cell(cell_index).shapes(index)
            kept = db.Region(shapes) - cut
            shapes.clear()
            shapes.insert(kept)
    layout.write(str(target))
    return target
