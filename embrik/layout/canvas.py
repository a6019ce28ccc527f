#----------------------------------------------------------------------
# canvas.py: boxes and labels in um on kit layers
#----------------------------------------------------------------------

from contextlib import contextmanager
from dataclasses import dataclass, field

import klayout.db as db

DBU = 0.001


class LayoutError(Exception):
    """A generator cannot draw what it was asked; key names the description entry where known."""

    def __init__(self, message, key=None):
        super().__init__(message)
        self.key = key


@contextmanager
def for_device(size):
    """Tags a LayoutError raised while drawing a device with its description key."""
    try:
        yield
    except LayoutError as error:
        error.key = error.key or f"devices.{size.name}"
        raise


@dataclass
class Bound:
    """Range of one size that a generator draws, with the reason for each end."""
    least: float
    least_reason: str
    most: float = None
    most_reason: str = ""
    values: list = field(default_factory=list)
    values_reason: str = ""


@dataclass
class Limits:
    """Sizes of one kit device that its generator draws clean."""
    width: Bound
    length: Bound
    fingers: int = None


def nm(value):
    return int(round(value / DBU))


def new_layout(name):
    """A layout in the project's database unit with one top cell of a name."""
    layout = db.Layout()
    layout.dbu = DBU
    return layout, layout.create_cell(name)


def place(top, cell, dx, dy):
    """Places an instance of a cell in top, moved by dx and dy um."""
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(dx), nm(dy))))


class Box:
    """An axis-aligned rectangle in um."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = min(x0, x1), max(x0, x1)
        self.y0, self.y1 = min(y0, y1), max(y0, y1)

    def __repr__(self):
        return f"Box({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def xc(self):
        return (self.x0 + self.x1) / 2

    @property
    def yc(self):
        return (self.y0 + self.y1) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored_y(self):
        return Box(self.x0, -self.y1, self.x1, -self.y0)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def dbox(self):
        return db.Box(nm(self.x0), nm(self.y0), nm(self.x1), nm(self.y1))


class Canvas:
    """Draws boxes and labels into one klayout cell on the kit's layers."""

    def __init__(self, layout, cell, kit):
        self.layout = layout
        self.cell = cell
        self.kit = kit
        self.extent = None

    def index(self, name):
        layer, datatype = self.kit.layer(name)
        return self.layout.layer(layer, datatype)

    def box(self, name, box):
        if box.width <= 0 or box.height <= 0:
            raise LayoutError(f"{self.cell.name}: empty {name} box {box}")

        # Vertices are snapped where they are computed, so an off-grid one
        # here is a generator fault and is refused, never rounded away.
        off = [value for value in (box.x0, box.y0, box.x1, box.y1) if not self.kit.on_grid(value)]
        if off:
            raise LayoutError(f"{self.cell.name}: {name} box {box} has a vertex off the "
                              f"{self.kit.grid} um grid")
        self.cell.shapes(self.index(name)).insert(box.dbox())
        if not name.endswith(("_label", "_pin")) and name != "boundary":
            self.extent = box if self.extent is None else self.extent.union(box)
        return box

    def via(self, name, x, y):
        size = self.kit.rule({"via1": "via.1a", "via2": "via2.1a", "via3": "via3.1"}[name])
        return self.box(name, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))

    def label(self, metal, text, x, y):
        shape = db.Text(text, db.Trans(nm(x), nm(y)))
        self.cell.shapes(self.index(f"{metal}_label")).insert(shape)

    def pin(self, metal, text, box):
        self.cell.shapes(self.index(f"{metal}_pin")).insert(box.dbox())
        self.label(metal, text, snap(box.xc, self.kit.grid), snap(box.yc, self.kit.grid))


def array(start, stop, size, pitch):
    """Centred positions of cuts of a size at a pitch within [start, stop]."""
    count = int((stop - start - size) // pitch + 1e-9) + 1
    if stop - start < size - 1e-9:
        return []
    span = (count - 1) * pitch + size
    first = start + snap((stop - start - span) / 2)
    return [first + index * pitch for index in range(count)]


def snap(value, grid=0.005):
    return round(value / grid) * grid
