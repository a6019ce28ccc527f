#----------------------------------------------------------------------
# rings.py: guard ring check on a GDS
#----------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field

import klayout.db as db

from embrik import description as description_module
from embrik.checks.gds import CheckError, find_top, read_layout
from embrik.description import DescriptionError
from embrik.kits import KitError, load_kit

KIT    = "sky130"
LAYERS = ["nwell", "diff", "tap", "poly", "nsdm", "psdm", "licon", "li", "mcon", "met1", "diode"]
SIDES  = ["left", "bottom", "right", "top"]

# Every side of a ring needs one licon and one mcon per 2 um of its length,
# and at least one of each.
CONTACT_PITCH = 2.0

# Rings each device kind needs, innermost first.
NEEDS = {
    "NMOS":           ["ptap"],
    "PMOS":           ["ntap"],
    "n+ clamp (VSS)": ["ptap", "ntap"],
    "p+ clamp (VDD)": ["ntap", "ptap"],
}

UNKNOWN = {
    "bare diff":                "diff with no gate and no diode marker",
    "MOS of unknown implant":   "implant and nwell match no MOS type",
    "diode of unknown implant": "implant and nwell match no clamp type",
}


@dataclass
class Ring:
    kind: str
    polygon: db.Polygon
    box: db.DBox
    hole: db.Polygon = None
    sparse_sides: list = field(default_factory=list)
    li: bool = False
    met1: bool = False
    shares_well: bool = False

    @property
    def closed(self):
        return self.hole is not None

    @property
    def contacted(self):
        return self.closed and not self.sparse_sides


@dataclass
class Device:
    kind: str
    island: db.Region
    box: db.DBox
    cells: list
    rings: list = field(default_factory=list)
    open_rings: list = field(default_factory=list)
    faults: list = field(default_factory=list)


#----------------------------------------------------------------------
# Reading the GDS
#----------------------------------------------------------------------

def flat(layout, top, kit):
    """Merged shapes of each kit layer, flattened from the top cell."""
    shapes = {}
    for name in LAYERS:
        index = layout.find_layer(*kit.layer(name))
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes[name] = region.merged()
    return shapes


def diff_by_cell(layout, top, kit):
    """Diffusion of each cell in the hierarchy, in top cell coordinates."""
    index = layout.find_layer(*kit.layer("diff"))
    cells = {}
    if index is None:
        return cells
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            name = layout.cell(iterator.cell_index()).name
            cells.setdefault(name, db.Region()).insert(shape.polygon.transformed(iterator.trans()))
        iterator.next()
    return cells


#----------------------------------------------------------------------
# Geometry helpers
#----------------------------------------------------------------------

def covered(region, by):
    return (region - by).is_empty()


def apart(region, other):
    return (region & other).is_empty()


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def hole_around(polygon, island):
    inside = [hole for hole in holes(polygon) if covered(island, db.Region(hole))]
    return min(inside, key=lambda hole: hole.area(), default=None)


def sides_of(polygon, hole):
    """Ring pieces beyond each edge of the hole's box, corners left out."""
    outer, inner = polygon.bbox(), hole.bbox()
    bands = {
        "left":   db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "right":  db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "top":    db.Box(inner.left, inner.top, inner.right, outer.top),
    }
    ring, opening = db.Region(polygon), db.Region(hole)

    # A ring with several holes has walls of other holes in the same band,
    # so only the pieces bordering this hole are kept.
    return {name: (ring & db.Region(band)).interacting(opening) for name, band in bands.items()}


#----------------------------------------------------------------------
# Devices
#----------------------------------------------------------------------

def polarity(island, shapes):
    if covered(island, shapes["nsdm"]) and apart(island, shapes["nwell"]):
        return "n"
    if covered(island, shapes["psdm"]) and covered(island, shapes["nwell"]):
        return "p"
    return None


def kind_of(island, shapes):
    doping = polarity(island, shapes)
    if not apart(island, shapes["diode"]):
        return {"n": "n+ clamp (VSS)", "p": "p+ clamp (VDD)"}.get(doping, "diode of unknown implant")
    if not apart(island, shapes["poly"]):
        return {"n": "NMOS", "p": "PMOS"}.get(doping, "MOS of unknown implant")
    return "bare diff"


def find_devices(shapes, cells, dbu):
    devices = []
    for polygon in shapes["diff"].each():
        island = db.Region(polygon)
        names = sorted(name for name, region in cells.items() if not region.overlapping(island).is_empty())
        devices.append(Device(kind=kind_of(island, shapes), island=island,
                              box=polygon.bbox().to_dtype(dbu), cells=names))
    return devices


#----------------------------------------------------------------------
# Rings
#----------------------------------------------------------------------

def tap_kind(polygon, shapes):
    ring = db.Region(polygon)
    if covered(ring, shapes["psdm"]) and apart(ring, shapes["nwell"]):
        return "ptap"
    if covered(ring, shapes["nsdm"]) and covered(ring, shapes["nwell"]):
        return "ntap"
    return "untyped tap"


def looped(metal, polygon, island, sides):
    """A metal polygon over every side of the ring with a hole around the island."""
    for strap in metal.interacting(db.Region(polygon)).each():
        if hole_around(strap, island) is None:
            continue
        over = db.Region(strap)
        if all(not (side & over).is_empty() for side in sides.values()):
            return True
    return False


def measure(polygon, hole, island, shapes, dbu):
    ring = Ring(kind=tap_kind(polygon, shapes), polygon=polygon, box=polygon.bbox().to_dtype(dbu), hole=hole)
    well = shapes["nwell"].interacting(island)
    ring.shares_well = not well.overlapping(db.Region(polygon)).is_empty()
    sides = sides_of(polygon, hole)
    inner = hole.bbox().to_dtype(dbu)
    spans = {"left": inner.height(), "right": inner.height(), "bottom": inner.width(), "top": inner.width()}
    for name in SIDES:
        need = max(1, math.ceil(spans[name] / CONTACT_PITCH - 1e-6))
        for cut in ("licon", "mcon"):
            found = shapes[cut].overlapping(sides[name]).count()
            if found < need:
                ring.sparse_sides.append(f"{found} {cut} on the {name} side, needs {need}")
    ring.li = looped(shapes["li"], polygon, island, sides)
    ring.met1 = looped(shapes["met1"], polygon, island, sides)
    return ring


def find_rings(device, shapes, dbu):
    around = device.island.bbox()
    for polygon in shapes["tap"].each():
        if not around.inside(polygon.bbox()):
            continue
        hole = hole_around(polygon, device.island)
        if hole is None:
            box = polygon.bbox().to_dtype(dbu)
            device.open_rings.append(Ring(kind=tap_kind(polygon, shapes), polygon=polygon, box=box))
        else:
            device.rings.append(measure(polygon, hole, device.island, shapes, dbu))

    # innermost first, by the area of the hole around the device
    device.rings.sort(key=lambda ring: ring.hole.area())


#----------------------------------------------------------------------
# Judging
#----------------------------------------------------------------------

def judge(device):
    if device.kind in UNKNOWN:
        return [UNKNOWN[device.kind]]
    needs = NEEDS[device.kind]
    if not device.rings:
        return ["no closed ring"]

    faults = []
    innermost = device.rings[0]
    if innermost.kind != needs[0]:
        faults.append(f"wrong ring type, innermost ring is {innermost.kind}, needs {needs[0]}")

    # An ntap ring on a separate nwell leaves the device's own well floating.
    elif needs[0] == "ntap" and not innermost.shares_well:
        faults.append("ntap ring is not on the nwell of the device")

    if len(needs) > 1:
        if len(device.rings) < 2:
            faults.append(f"missing second ring, needs {needs[1]} around the {needs[0]} ring")
        elif device.rings[1].kind != needs[1]:
            faults.append(f"wrong second ring type, {device.rings[1].kind} around the innermost ring, "
                          f"needs {needs[1]}")

    for ring in device.rings[:len(needs)]:
        label = f"{ring.kind} ring {box_text(ring.box)}"
        faults += [f"{label} not contacted, {text}" for text in ring.sparse_sides]
        if not ring.li:
            faults.append(f"{label} not strapped in li")
        if not ring.met1:
            faults.append(f"{label} not strapped in met1")
    return faults


#----------------------------------------------------------------------
# Report
#----------------------------------------------------------------------

def box_text(box):
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"


def yes(flag):
    return "yes" if flag else "no"


def ring_text(ring):
    text = f"{ring.kind} {box_text(ring.box)} closed={yes(ring.closed)}"
    if ring.closed:
        text += f" contacted={yes(ring.contacted)} li={yes(ring.li)} met1={yes(ring.met1)}"
    return text


def device_text(device):
    cells = ",".join(device.cells) or "?"
    return f"{device.kind} {cells} {box_text(device.box)} um"


def report(devices):
    lines = []
    for device in devices:
        rings = [ring_text(ring) for ring in device.rings + device.open_rings]
        lines.append(f"{device_text(device)}: {'; '.join(rings) or 'no ring'}")

    failing = [device for device in devices if device.faults]
    judged = [device for device in devices if not device.kind.startswith("logic")]
    logic = len(devices) - len(judged)
    skipped = f", {logic} logic devices not judged" if logic else ""
    if not failing:
        lines.append(f"ring check: PASS ({len(judged)} devices{skipped})")
        return lines
    lines.append(f"ring check: FAIL ({len(failing)} of {len(judged)} devices{skipped})")
    for device in failing:
        for fault in device.faults:
            lines.append(f"  {device_text(device)}: {fault}")
    return lines


#----------------------------------------------------------------------
# Check
#----------------------------------------------------------------------

def is_switch(device, switches):
    """With a description, only cells named after its devices hold switches and clamps."""
    if switches is None:
        return True
    return any(cell.endswith(f"_{name}") for cell in device.cells for name in switches)


def check(path, top_name=None, switches=None):
    """Devices of a GDS with their rings and faults, raising CheckError if it cannot run.

    switches, when given, holds the device names of a description. A MOS
    whose cell is named after none of them is logic, and is listed but
    not judged, because only switches and clamps need a guard ring."""
    try:
        kit = load_kit(KIT)
    except KitError as error:
        raise CheckError(str(error)) from None
    layout = read_layout(path)
    top = find_top(layout, path, top_name)

    shapes = flat(layout, top, kit)
    devices = find_devices(shapes, diff_by_cell(layout, top, kit), layout.dbu)
    if all(device.kind == "bare diff" for device in devices):
        raise CheckError(f"{path} has no MOS or clamp diode under cell {top.name}")
    for device in devices:
        find_rings(device, shapes, layout.dbu)
        if is_switch(device, switches):
            device.faults = judge(device)
        else:
            device.kind = f"logic {device.kind}"
    if switches is not None and all(device.kind.startswith("logic") for device in devices):
        raise CheckError(f"{path} has no cell named after a device of the description")
    devices.sort(key=lambda device: (device.box.left, device.box.bottom))
    return devices


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m embrik.checks.rings",
                                     description="Checks that every switch and clamp diode of a GDS "
                                                 "sits in closed, contacted and strapped guard rings.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the GDS holds several")
    parser.add_argument("--description", help="cell description; MOS in cells named after none of its "
                                              "devices are logic and are not judged")
    arguments = parser.parse_args(argv)
    try:
        switches = None
        if arguments.description:
            try:
                switches = sorted(description_module.load(arguments.description).devices)
            except DescriptionError as error:
                raise CheckError(str(error)) from None
        devices = check(arguments.gds, arguments.top, switches)
    except CheckError as error:
        print(f"ring check: cannot run, {error}", file=sys.stderr)
        return 2

    # A crash must not read as a fault of the layout, so it exits 2 as well.
    except Exception as error:
        print(f"ring check: cannot run, {error.__class__.__name__}: {error}", file=sys.stderr)
        return 2
    lines = report(devices)
    print("\n".join(lines))
    return 1 if any(device.faults for device in devices) else 0


if __name__ == "__main__":
    sys.exit(main())
