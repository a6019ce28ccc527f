#----------------------------------------------------------------------
# dummies.py: dummy gate and diffusion check on a GDS
#----------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

from embrik import description as description_module
from embrik.checks.gds import CheckError, find_top, read_layout
from embrik.description import DescriptionError
from embrik.layout.mos import DUMMY_DIFFUSION

ROUNDING = 0.001     # um a measured side may fall short of DUMMY_DIFFUSION
SLACK    = 1         # dbu a first dummy's pitch or length may differ by
DRAWN    = ["nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"]

# Layer pairs joined wherever their shapes touch. Licon keeps only its
# parts on tap and on poly outside diffusion, and diffusion is left out,
# because a gate cuts the diffusion only electrically and a source contact
# must never join a gate.
LINKS = [
    ("tap",          "tap_contact"),
    ("tap_contact",  "li"),
    ("poly",         "poly_contact"),
    ("poly_contact", "li"),
    ("li",           "mcon"),
    ("mcon",         "met1"),
    ("met1",         "via1"),
    ("via1",         "met2"),
    ("met2",         "via2"),
    ("via2",         "met3"),
]


@dataclass
class Measurement:
    device: str
    cell: str
    active: int = 0
    left_dummies: int = 0
    right_dummies: int = 0
    left: float = None
    right: float = None
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults


#----------------------------------------------------------------------
# Inputs
#----------------------------------------------------------------------

def read_description(path):
    try:
        description = description_module.load(path)
    except DescriptionError as error:
        raise CheckError(str(error)) from None
    if not description.matched:
        raise CheckError(f"{path}: no matched group, so there is no device to check")
    return description


def device_cells(layout, top, device, names):
    """Cells at or below top named <something>_device.

    A cell name ending in two device names (x_tg1_n ends in _n as well)
    belongs to the longer one.
    """
    found = []
    for index in [top.cell_index()] + sorted(top.called_cells()):
        cell = layout.cell(index)
        owners = [name for name in names if cell.name.endswith(f"_{name}") and len(cell.name) > len(name) + 1]
        if owners and max(owners, key=len) == device:
            found.append(cell)
    if not found:
        raise CheckError(f"device {device} not found in the GDS (no cell named *_{device} at or below {top.name})")
    return sorted(found, key=lambda cell: cell.name)


#----------------------------------------------------------------------
# Connectivity
#----------------------------------------------------------------------

def flat_regions(layout, cell, kit):
    regions = {}
    for name in DRAWN:
        index = layout.find_layer(*kit.layer(name))
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    regions["poly_contact"] = (regions["licon"] & regions["poly"]) - regions["diff"]
    regions["tap_contact"] = regions["licon"] & regions["tap"]
    return regions


def tied_poly(regions, taps):
    """Poly islands joined to the given taps through contacts and metal."""
    neighbours = {}
    for lower, upper in LINKS:
        neighbours.setdefault(lower, []).append(upper)
        neighbours.setdefault(upper, []).append(lower)

    # grow outward from the taps until no layer gains an island
    reached = {name: db.Region() for name in neighbours}
    reached["tap"] = taps
    grown = True
    while grown:
        grown = False
        for name, others in neighbours.items():
            if name == "tap":
                continue
            touching = db.Region()
            for other in others:
                touching += reached[other]
            found = regions[name].interacting(touching)
            if found.count() != reached[name].count():
                reached[name] = found
                grown = True
    return reached["poly"]


#----------------------------------------------------------------------
# Measurement
#----------------------------------------------------------------------

def where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um"


def gate_boxes(cell, island, gates, dbu):
    """Gate boxes across a rectangular island, or an error for any other shape."""
    frame = island.bbox()
    if not island.is_box():
        raise CheckError(f"{cell.name}: diffusion at {where(frame, dbu)} is not a rectangle, "
                         "which the check cannot measure")
    boxes = []
    for gate in gates.each():
        box = gate.bbox()
        across_x = box.left == frame.left and box.right == frame.right
        across_y = gate.is_box() and box.bottom == frame.bottom and box.top == frame.top
        if across_x and across_y:
            raise CheckError(f"{cell.name}: poly covers the whole diffusion at {where(frame, dbu)}")
        if across_x:
            raise CheckError(f"{cell.name}: gates at {where(frame, dbu)} run along x, "
                             "and the check handles vertical gates only")
        if not across_y:
            raise CheckError(f"{cell.name}: gate at {where(box, dbu)} does not cross the diffusion in y")
        boxes.append(box)
    return frame, sorted(boxes, key=lambda box: box.left)


def active_pitch(inner, outer, kit, dbu):
    """Pitch of the active gates in dbu, from the dummies or the kit with one active gate."""
    if len(inner) > 1:
        return abs(inner[-1].left - inner[-2].left)
    if len(outer) > 1:
        return abs(outer[1].left - outer[0].left)
    return inner[-1].width() + round((kit.rule("licon.1") + 2 * kit.rule("licon.11")) / dbu)


def first_dummy_faults(side, inner, outer, kit, dbu):
    """Faults of the dummy next to the outermost active gate on one side."""
    outermost, first = inner[-1], outer[0]
    faults = []

    pitch = abs(first.left - outermost.left)
    reference = active_pitch(inner, outer, kit, dbu)
    if abs(pitch - reference) > SLACK:
        faults.append(f"first dummy on the {side} at {pitch * dbu:.3f} um pitch, "
                      f"active pitch {reference * dbu:.3f} um")

    if abs(first.width() - outermost.width()) > SLACK:
        faults.append(f"first dummy on the {side} is {first.width() * dbu:.3f} um long, "
                      f"active gates {outermost.width() * dbu:.3f} um")
    return faults


def measure(layout, cell, kit, device):
    """One measurement for each diffusion island with an active gate."""
    dbu = layout.dbu
    limit = round((DUMMY_DIFFUSION - ROUNDING) / dbu)
    regions = flat_regions(layout, cell, kit)

    # body taps by kind, so a dummy tied to the other rail stays active
    wells = regions["nwell"]
    bodies = {True: regions["tap"].overlapping(wells), False: regions["tap"].not_overlapping(wells)}
    tied = {}

    measurements = []
    for island in regions["diff"].each():
        area = db.Region(island)
        gates = (regions["poly"] & area).merged()
        if gates.is_empty():
            continue
        frame, boxes = gate_boxes(cell, island, gates, dbu)

        in_well = not area.overlapping(wells).is_empty()
        if in_well not in tied:
            tied[in_well] = tied_poly(regions, bodies[in_well])
        tied_gates = {gate.bbox() for gate in gates.overlapping(tied[in_well]).each()}
        dummy = [box for box in boxes if box in tied_gates]
        active = [box for box in boxes if box not in tied_gates]
        if not active:
            continue

        edge_left = active[0].left
        edge_right = max(box.right for box in active)
        left_dummies = sorted((box for box in dummy if box.right <= edge_left), key=lambda box: -box.left)
        right_dummies = [box for box in dummy if box.left >= edge_right]
        measurement = Measurement(
            device=device, cell=cell.name, active=len(active),
            left_dummies=len(left_dummies), right_dummies=len(right_dummies),
            left=(edge_left - frame.left) * dbu, right=(frame.right - edge_right) * dbu)

        # each side's gates run from the centre outward
        for side, inner, outer, distance in (("left", active[::-1], left_dummies, edge_left - frame.left),
                                             ("right", active, right_dummies, frame.right - edge_right)):
            if not outer:
                measurement.faults.append(f"no dummy gate on the {side}")
            if distance < limit:
                measurement.faults.append(f"{side} diffusion {distance * dbu:.3f} um is under "
                                          f"{DUMMY_DIFFUSION:.3f} um")
            if outer:
                measurement.faults.extend(first_dummy_faults(side, inner, outer, kit, dbu))
        measurements.append(measurement)

    if not measurements:
        measurements.append(Measurement(device=device, cell=cell.name, faults=["no active gate"]))
    return measurements


def check(gds_path, description_path, top=None):
    layout = read_layout(gds_path)
    description = read_description(description_path)
    top_cell = find_top(layout, gds_path, top)

    names = list(dict.fromkeys(name for group in description.matched for name in group))
    measurements = []
    for device in names:
        for cell in device_cells(layout, top_cell, device, description.devices):
            measurements.extend(measure(layout, cell, description.kit, device))
    return measurements


#----------------------------------------------------------------------
# Report
#----------------------------------------------------------------------

def report(measurements):
    """Report text and whether every device passed."""
    def figure(value):
        return "-" if value is None else f"{value:.3f}"

    rows = [("device", "cell", "gates", "dummies", "left um", "right um", "verdict")]
    for measurement in measurements:
        rows.append((measurement.device, measurement.cell, str(measurement.active),
                     f"{measurement.left_dummies}/{measurement.right_dummies}",
                     figure(measurement.left), figure(measurement.right),
                     "pass" if measurement.passed else "FAIL"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = []
    for row in rows:
        cells = [text.rjust(width) if column in (2, 4, 5) else text.ljust(width)
                 for column, (text, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())

    failed = [measurement for measurement in measurements if not measurement.passed]
    if failed:
        lines.append("dummy check: FAIL")
        for measurement in failed:
            for fault in measurement.faults:
                lines.append(f"  {measurement.device} in {measurement.cell}: {fault}")
    else:
        lines.append(f"dummy check: PASS ({len(measurements)} devices)")
    return "\n".join(lines), not failed


#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m embrik.checks.dummies",
                                     description="Checks the dummy gates and dummy diffusion of matched devices.")
    parser.add_argument("gds")
    parser.add_argument("description")
    parser.add_argument("--top", metavar="CELL", help="top cell, needed when the GDS has several")
    arguments = parser.parse_args(argv)

    try:
        measurements = check(arguments.gds, arguments.description, arguments.top)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        print("dummy check: FAIL (cannot run)")
        return 2

    print(f"dummy check of {arguments.gds}, at least {DUMMY_DIFFUSION:.3f} um of diffusion "
          "beyond the outermost active gate on each side and a first dummy at the active pitch and length")
    text, passed = report(measurements)
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
