#----------------------------------------------------------------------
# dummy_layouts.py: synthetic device cells for the dummy check
#----------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
}

LENGTH  = 0.15
SPACE   = 0.28
PITCH   = LENGTH + SPACE
WIDTH   = 1.00
CONTACT = 0.17
TAP     = 0.41
WELL    = 0.18


@dataclass
class Device:
    """A row of vertical gates, left and right in um beyond the active gates.

    Shift moves the dummies of each side outward by that many um, and
    first_length is the length of the dummy next to the active gates on
    each side, its left edge kept in place.
    """
    left: float = 2.0
    right: float = 2.0
    fingers: int = 2
    dummies: tuple = (2, 2)
    pitch: float = PITCH
    shift: tuple = (0.0, 0.0)
    first_length: tuple = (LENGTH, LENGTH)
    kind: str = "nmos"
    tie: str = None
    floating: bool = False
    tied_source: bool = False
    contact_gap: float = 0.055
    rotated: bool = False
    strap_in_parent: bool = False


def draw(layout, name, device, parent=None, offset=0.0):
    """Draws the device into a new cell, which the caller places at offset in parent."""
    cell = layout.create_cell(name)

    def box(layer, x0, y0, x1, y1, target=cell, shift=0.0):
        target.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0 + shift, y0, x1 + shift, y1))

    # gate positions
    left_dummies, right_dummies = device.dummies
    left_shift, right_shift = device.shift
    pitch = device.pitch
    space = pitch - LENGTH
    left_end = device.left - left_dummies * pitch - left_shift
    right_end = device.right - right_dummies * pitch - right_shift
    assert left_end > 0 and right_end > 0, "dummies do not fit in the dummy diffusion"
    span = device.fingers * pitch - space if device.fingers else 0
    active_x = [device.left + index * pitch for index in range(device.fingers)]
    left_x = [left_end + index * pitch for index in range(left_dummies)]
    right_x = [device.left + span + space + right_shift + index * pitch for index in range(right_dummies)]
    dummy_x = left_x + right_x
    gate_x = sorted(active_x + dummy_x)
    end = device.left + span + device.right
    box("diff", 0, 0, end, WIDTH)

    # gate lengths
    lengths = {x: LENGTH for x in gate_x}
    if left_x:
        lengths[left_x[-1]] = device.first_length[0]
    if right_x:
        lengths[right_x[0]] = device.first_length[1]

    # active gates under a bar that goes nowhere tied
    for x in active_x:
        box("poly", x, -0.13, x + LENGTH, WIDTH + 0.35)
    if active_x:
        middle = (active_x[0] + active_x[-1] + LENGTH) / 2
        box("poly", active_x[0], WIDTH + 0.35, active_x[-1] + LENGTH, WIDTH + 0.68)
        box("licon", middle - CONTACT / 2, WIDTH + 0.43, middle + CONTACT / 2, WIDTH + 0.60)
        box("li", middle - 0.25, WIDTH + 0.40, middle + 0.25, WIDTH + 0.63)

    # dummy gates on a bar with contacts
    floating = dummy_x[0] if device.floating and dummy_x else None
    for x in dummy_x:
        box("poly", x, -0.13 if x == floating else -0.35, x + lengths[x], WIDTH + 0.13)
    tied_x = [x for x in dummy_x if x != floating]
    if tied_x:
        box("poly", min(tied_x), -0.68, max(tied_x) + lengths[max(tied_x)], -0.35)
        for x in tied_x:
            centre = x + LENGTH / 2
            box("licon", centre - CONTACT / 2, -0.60, centre + CONTACT / 2, -0.43)

    # tap strips each side, joined by li along the dummy bar
    taps = [(-0.39 - TAP, -0.39), (end + 0.39, end + 0.39 + TAP)]
    for x0, x1 in taps:
        box("tap", x0, -1.0, x1, WIDTH + 1.0)
        centre = (x0 + x1) / 2
        box("licon", centre - CONTACT / 2, -0.60, centre + CONTACT / 2, -0.43)
    if device.strap_in_parent:
        box("li", taps[0][0], -0.62, taps[1][1], -0.41, target=parent, shift=offset)
    else:
        box("li", taps[0][0], -0.62, taps[1][1], -0.41)

    # source and drain contacts, each at a gap from the gate on its right
    edges = [0] + [edge for x in gate_x for edge in (x, x + lengths[x])] + [end]
    last = len(gate_x)
    for index, (x0, x1) in enumerate(zip(edges[::2], edges[1::2])):
        start = x0 + device.contact_gap if index == last else x1 - device.contact_gap - CONTACT
        box("licon", start, 0.2, start + CONTACT, 0.37)
        box("licon", start, WIDTH - 0.37, start + CONTACT, WIDTH - 0.2)
        bottom = -0.62 if device.tied_source and index == left_dummies else 0.1
        box("li", start, bottom, start + CONTACT, WIDTH - 0.1)

    # wells
    body = device.tie or ("ntap" if device.kind == "pmos" else "ptap")
    if device.kind == "pmos":
        box("nwell", taps[0][0] - WELL, -1.0 - WELL, taps[1][1] + WELL, WIDTH + 1.0 + WELL)
    elif body == "ntap":
        for x0, x1 in taps:
            box("nwell", x0 - WELL, -1.0 - WELL, x1 + WELL, WIDTH + 1.0 + WELL)

    if device.rotated:
        cell.transform(db.Trans(db.Trans.R90))
    return cell


def write(path, devices, prefix="pair", top="bench"):
    """Writes top, holding cell prefix rotated, holding one cell prefix_name each device."""
    layout = db.Layout()
    layout.dbu = 0.001
    bench = layout.create_cell(top)
    pair = layout.create_cell(prefix)
    offset = 0.0
    for name, device in devices.items():
        cell = draw(layout, f"{prefix}_{name}", device, pair, offset)
        pair.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset, 0.0)))
        offset += cell.dbbox().width() + 2.0

    # the pair sits rotated, so the check must work in each cell's own frame
    bench.insert(db.CellInstArray(pair.cell_index(), db.Trans(db.Trans.R90, 5000, 5000)))
    layout.write(str(path))
    return path
