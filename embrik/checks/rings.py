#----------------------------------------------------------------------
# rings.py: guard ring check on a GDS
#----------------------------------------------------------------------

import argparse
import math
import sys
import textwrap
from dataclasses import dataclass, field
from typing import NamedTuple

import klayout.db as db

from embrik import description as description_module
from embrik.checks.gds import CheckError, find_top, read_layout
from embrik.description import DescriptionError
from embrik.kits import KitError, load_kit

KIT    = "sky130"
LAYERS = ["nwell", "dnwell", "diff", "tap", "poly", "nsdm", "psdm", "licon", "li", "mcon", "met1", "diode"]
SIDES  = ["left", "bottom", "right", "top"]

# Nets are traced from the tap up through these conductors, each joined
# to the next by the cut between them. Diffusion and poly are left out,
# because a gate splits diffusion only electrically and poly carries the
# series resistor.
CONDUCTORS = ["tap", "li", "met1", "met2", "met3", "met4"]
CUTS       = ["licon", "mcon", "via1", "via2", "via3"]

# supply rails, and the rail of each tap type
POSITIVE = "VDD"
GROUND   = "VSS"
RAILS    = (POSITIVE, GROUND)
RAIL_OF  = {"ptap": GROUND, "ntap": POSITIVE}

# Every side of a ring needs one licon and one mcon per 2 um of its length,
# and at least one of each.
CONTACT_PITCH = 2.0


class Need(NamedTuple):
    kind: str
    net: str
    well: str = None


# The tap ring of a switched well is on its body net, which is any named
# net but a rail. An ntap ring's well is the device's own nwell ("own") or
# an nwell annulus around the deep n-well under the device ("deep").
BODY = "a body net"

# Rings each device kind needs, innermost first.
FIXED = {
    "NMOS":           [Need("ptap", GROUND)],
    "PMOS":           [Need("ntap", POSITIVE, "own")],
    "n+ clamp (VSS)": [Need("ptap", GROUND), Need("ntap", POSITIVE)],
    "p+ clamp (VDD)": [Need("ntap", POSITIVE, "own"), Need("ptap", GROUND)],
}
SWITCHED = {
    "NMOS": [Need("ptap", BODY), Need("ntap", POSITIVE, "deep"), Need("ptap", GROUND)],
    "PMOS": [Need("ntap", BODY, "own"), Need("ptap", GROUND)],
}

ORDINALS = ["innermost", "second", "third"]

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
    names: list = field(default_factory=list)
    sparse_sides: list = field(default_factory=list)
    li: bool = False
    met1: bool = False
    shares_well: bool = False
    rings_deep: bool = False

    @property
    def net(self):
        return self.names[0] if len(self.names) == 1 else None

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
    deep: bool = False
    partly_deep: bool = False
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


class Nets:
    """Metal nets of the flattened layout, named by the texts on them."""

    def __init__(self, layout, top, kit):
        self.extractor = db.LayoutToNetlist(top.name, layout.dbu)
        self.regions = {}
        for name in CONDUCTORS + CUTS:
            index = layout.find_layer(*kit.layer(name))
            self.regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.extractor.register(self.regions[name], name)
        for name in CONDUCTORS:
            self.extractor.connect(self.regions[name])
        for lower, cut, upper in zip(CONDUCTORS, CUTS, CONDUCTORS[1:]):
            self.extractor.connect(self.regions[lower], self.regions[cut])
            self.extractor.connect(self.regions[cut], self.regions[upper])
        self.extractor.extract_netlist()

        # texts on the drawing, label and pin layers of each metal, from
        # every cell of the hierarchy
        self.names = {}
        for metal in CONDUCTORS[1:]:
            for name in (metal, f"{metal}_label", f"{metal}_pin"):
                index = layout.find_layer(*kit.layer(name)) if name in kit.layers else None
                if index is None:
                    continue
                for text in db.Texts(top.begin_shapes_rec(index)).each():
                    net = self.extractor.probe_net(self.regions[metal], text.position())
                    if net is not None:
                        self.names.setdefault(net.cluster_id, set()).add(text.string)

    def names_of(self, polygon):
        """Sorted names of the net of a tap polygon."""
        net = self.extractor.probe_net(self.regions["tap"], inside(polygon))
        return [] if net is None else sorted(self.names.get(net.cluster_id, ()))


#----------------------------------------------------------------------
# Geometry helpers
#----------------------------------------------------------------------

def covered(region, by):
    return (region - by).is_empty()


def apart(region, other):
    return (region & other).is_empty()


def inside(polygon):
    """A point inside a polygon, the mean of the corners of a convex piece."""
    points = list(polygon.decompose_convex()[0].each_point())
    return db.Point(sum(point.x for point in points) // len(points),
                    sum(point.y for point in points) // len(points))


def hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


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
        device = Device(kind=kind_of(island, shapes), island=island, box=polygon.bbox().to_dtype(dbu), cells=names)
        if device.kind == "NMOS" and not shapes["dnwell"].overlapping(island).is_empty():
            device.deep = True
            device.partly_deep = not covered(island, shapes["dnwell"])
        devices.append(device)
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


def rings_deep(polygon, island, shapes):
    """An nwell under the ring that encloses the deep n-well under the island,
    with the hole around the island over that deep n-well."""
    deep = shapes["dnwell"].interacting(island)
    wells = shapes["nwell"].interacting(db.Region(polygon))
    if deep.is_empty() or wells.is_empty():
        return False
    hulls = db.Region([hull(well) for well in wells.each()])
    opening = (hulls - wells).interacting(island)
    return covered(deep, hulls) and not opening.is_empty() and covered(opening, deep)


def measure(polygon, hole, island, shapes, nets, dbu):
    ring = Ring(kind=tap_kind(polygon, shapes), polygon=polygon, box=polygon.bbox().to_dtype(dbu), hole=hole,
                names=nets.names_of(polygon))
    well = shapes["nwell"].interacting(island)
    ring.shares_well = not well.overlapping(db.Region(polygon)).is_empty()
    if ring.kind == "ntap":
        ring.rings_deep = rings_deep(polygon, island, shapes)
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


def find_rings(device, shapes, nets, dbu):
    around = device.island.bbox()
    for polygon in shapes["tap"].each():
        if not around.inside(polygon.bbox()):
            continue
        hole = hole_around(polygon, device.island)
        if hole is None:
            box = polygon.bbox().to_dtype(dbu)
            device.open_rings.append(Ring(kind=tap_kind(polygon, shapes), polygon=polygon, box=box,
                                          names=nets.names_of(polygon)))
        else:
            device.rings.append(measure(polygon, hole, device.island, shapes, nets, dbu))

    # innermost first, by the area of the hole around the device
    device.rings.sort(key=lambda ring: ring.hole.area())


#----------------------------------------------------------------------
# Judging
#----------------------------------------------------------------------

def is_body(ring):
    return ring.net is not None and ring.net not in RAILS


def needs_of(device):
    """Rings of a switched well when the device is over deep n-well (NMOS)
    or its innermost ring is on a body net (PMOS), else of a fixed well."""
    if device.kind == "NMOS" and device.deep:
        return SWITCHED["NMOS"]
    if device.kind == "PMOS" and device.rings[0].kind == "ntap" and is_body(device.rings[0]):
        return SWITCHED["PMOS"]
    return FIXED[device.kind]


def ring_label(ring):
    return f"{ring.kind} ring {box_text(ring.box)}"


def net_faults(ring, need):
    label = ring_label(ring)
    if not ring.names:
        return [f"{label} is on no named net"]
    if len(ring.names) > 1:
        return [f"{label} joins several named nets ({', '.join(ring.names)})"]
    net, rail = ring.net, RAIL_OF[ring.kind]
    if net in RAILS and net != rail:
        return [f"{label} is on the wrong rail, {net} instead of {rail}"]
    if need.net == BODY and net == rail:
        return [f"{label} on {net} is innermost over deep n-well, needs the body ring of the p-well first"]
    if need.net != BODY and net != need.net:
        return [f"{label} is on {net}, needs {need.net}"]
    return []


def well_faults(ring, need):
    # An ntap ring on a separate nwell leaves the device's own well floating.
    if need.well == "own" and not ring.shares_well:
        return ["ntap ring is not on the nwell of the device"]
    if need.well == "deep" and not ring.rings_deep:
        return [f"{ring_label(ring)} is not on an nwell annulus closing the deep n-well under the device"]
    return []


def missing(device, needs, position):
    inner = device.rings[position - 1]
    if position == 1 and needs[0].net == BODY and is_body(inner):
        guards = " then ".join(f"{'an' if need.kind == 'ntap' else 'a'} {need.kind} ring at {need.net}"
                               for need in needs[1:])
        return f"body ring {box_text(inner.box)} on {inner.net} is not a guard, needs {guards} around it"
    return (f"missing {ORDINALS[position]} ring, needs {needs[position].kind} "
            f"around the {needs[position - 1].kind} ring")


def judge(device):
    if device.kind in UNKNOWN:
        return [UNKNOWN[device.kind]]
    if not device.rings:
        return ["no closed ring"]

    faults = []
    if device.partly_deep:
        faults.append("NMOS only partly over deep n-well")
    needs = needs_of(device)

    # Rings beyond a missing or misplaced one are not judged, because
    # their faults would only follow from it.
    for position, need in enumerate(needs):
        if position == len(device.rings):
            faults.append(missing(device, needs, position))
            break
        ring = device.rings[position]
        if ring.kind != need.kind:
            if position == 0:
                faults.append(f"wrong ring type, innermost ring is {ring.kind}, needs {need.kind}")
            else:
                faults.append(f"wrong {ORDINALS[position]} ring type, {ring.kind} around the "
                              f"{ORDINALS[position - 1]} ring, needs {need.kind}")
            break
        faults += well_faults(ring, need)
        faults += net_faults(ring, need)

    for ring in device.rings[:len(needs)]:
        label = ring_label(ring)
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


def net_text(ring):
    if len(ring.names) == 1:
        return ring.names[0]
    return f"({'|'.join(ring.names) or 'unnamed'})"


def ring_text(ring):
    text = f"{ring.kind} {box_text(ring.box)} net={net_text(ring)} closed={yes(ring.closed)}"
    if ring.closed:
        text += f" contacted={yes(ring.contacted)} li={yes(ring.li)} met1={yes(ring.met1)}"
    return text


def device_text(device):
    cells = ",".join(device.cells) or "?"
    kind = f"{device.kind} over deep n-well" if device.deep else device.kind
    return f"{kind} {cells} {box_text(device.box)} um"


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
    nets = Nets(layout, top, kit)
    for device in devices:
        find_rings(device, shapes, nets, layout.dbu)
        if is_switch(device, switches):
            device.faults = judge(device)
        else:
            device.kind = f"logic {device.kind}"
    if switches is not None and all(device.kind.startswith("logic") for device in devices):
        raise CheckError(f"{path} has no cell named after a device of the description")
    devices.sort(key=lambda device: (device.box.left, device.box.bottom))
    return devices


EPILOG = textwrap.dedent(f"""\
    Each ring's net is traced in metal from the tap up to met4 and named by
    the texts on li and metal, in every cell. Rings needed, innermost first:

      NMOS, fixed well             ptap at {GROUND}
      PMOS, fixed well             ntap at {POSITIVE} on the device's nwell
      NMOS over deep n-well        ptap on its body net, ntap at {POSITIVE} on an nwell
                                   annulus around the deep n-well, ptap at {GROUND}
      PMOS, switched n-well        ntap on its body net on the device's nwell,
                                   ptap at {GROUND}
      n+ clamp                     ptap at {GROUND}, ntap at {POSITIVE}
      p+ clamp                     ntap at {POSITIVE} on the diode's nwell, ptap at {GROUND}

    A body net is any named net but {POSITIVE} and {GROUND}, and a body ring alone is
    no guard. A ring on no named net or on several names fails.

    Exit status: 0 pass, 1 fault, 2 the check cannot run.""")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m embrik.checks.rings",
                                     formatter_class=argparse.RawDescriptionHelpFormatter,
                                     description="Checks that every switch and clamp diode of a GDS sits in\n"
                                                 "closed, contacted and strapped guard rings on the nets of\n"
                                                 "the wells they contact.",
                                     epilog=EPILOG)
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
