#----------------------------------------------------------------------
# centroid.py: common-centroid row placer
#----------------------------------------------------------------------

import copy
import dataclasses
from dataclasses import dataclass, field

import klayout.db as db

from embrik.layout import switch as switch_generator
from embrik.layout.canvas import DBU, Box, LayoutError, nm, snap

# Eight groups is the limit. A mirrored row cancels only the linear part
# of a gradient, and every group adds two islands with their own dummies
# and ring, so a longer row leaves more of the curved part of the gradient
# between the outer halves.
MAX_GROUPS = 8


class PlacementError(LayoutError):
    pass


@dataclass
class Placed:
    """One half as placed. Its x and y are the cell's offset in the parent,
    and its boxes are in the parent's coordinates."""
    group: str
    half: int
    cell: object
    x: float
    y: float
    switch: object
    trans: object
    instance: object
    rail_a: Box
    rail_b: Box
    gate_strap: Box
    outline: Box
    ring: Box
    gates: list = field(default_factory=list)

    @property
    def gate_centre(self):
        area = sum(gate.width * gate.height for gate in self.gates)
        return sum(gate.xc * gate.width * gate.height for gate in self.gates) / area


@dataclass
class Row:
    """Halves of a common-centroid row, left to right."""
    name: str
    kind: str
    gap: float
    slot: float
    placed: list = field(default_factory=list)

    @property
    def groups(self):
        return list(dict.fromkeys(half.group for half in self.placed))

    @property
    def instances(self):
        return [half.instance for half in self.placed]

    @property
    def outline(self):
        box = self.placed[0].outline
        for half in self.placed[1:]:
            box = box.union(half.outline)
        return box

    @property
    def centre(self):
        return self.outline.xc

    def halves(self, group):
        found = sorted((half for half in self.placed if half.group == group), key=lambda half: half.half)
        if not found:
            raise KeyError(f"{self.name}: no group {group} in the row")
        return found


#----------------------------------------------------------------------
# Order and sizes
#----------------------------------------------------------------------

def order(groups):
    """Mirrored order of (group, half) pairs, half 0 left of the centre."""
    groups = list(groups)
    if not groups:
        raise PlacementError("no groups to place, a common-centroid row needs at least one")
    repeated = sorted({str(group) for group in groups if groups.count(group) > 1})
    if repeated:
        raise PlacementError(f"group {', '.join(repeated)} appears more than once, "
                             "so its halves would not share one centroid")
    if len(groups) > MAX_GROUPS:
        raise PlacementError(f"{len(groups)} groups cannot be placed, the limit is {MAX_GROUPS} because "
                             "a mirrored row cancels only linear gradients and grows by two islands a group")
    return [(group, 0) for group in groups] + [(group, 1) for group in reversed(groups)]


def halve(size):
    """Size of one half, with the same width and length and half the fingers."""
    if size.fingers < 2:
        plural = "" if size.fingers == 1 else "s"
        raise PlacementError(f"{size.name}: {size.fingers} finger{plural} cannot be split into two halves")
    if size.fingers % 2:
        raise PlacementError(f"{size.name}: {size.fingers} fingers is an odd count, "
                             "which cannot be split into two equal halves")
    if dataclasses.is_dataclass(size):
        return dataclasses.replace(size, fingers=size.fingers // 2)
    half = copy.copy(size)
    half.fingers = size.fingers // 2
    return half


def least_gap(kit, kind):
    """Smallest clean gap between neighbouring outlines other than abutment."""
    if kind == "pmos":
        return kit.rule("nwell.2a")
    return max(kit.rule("difftap.3"), 2 * kit.rule("nsd.5a") + kit.rule("nsd.2"))


def check_gap(kit, name, kind, gap):
    if gap < 0 or not kit.on_grid(gap):
        raise PlacementError(f"{name}: gap {gap} um must be positive or zero and on the {kit.grid} um grid")
    least = least_gap(kit, kind)

    # NMOS rings can abut and merge. Abutted PMOS wells still leave the
    # n+ tap implants of neighbours under the implant spacing.
    if kind == "nmos" and abs(gap) < 1e-9:
        return
    if gap < least - 1e-9:
        raise PlacementError(f"{name}: gap {gap} um between {kind} rings is under the {least:.3f} um "
                             "that the well, tap and implant spacing rules need"
                             + (", or 0 to abut the rings" if kind == "nmos" else ""))


#----------------------------------------------------------------------
# Drawing
#----------------------------------------------------------------------

def moved(box, trans):
    shifted = box.dbox().transformed(trans)
    return Box(shifted.left * DBU, shifted.bottom * DBU, shifted.right * DBU, shifted.top * DBU)


def draw_row(layout, kit, name, sizes, gap, origin_x=0.0, origin_y=0.0, cell_name=None):
    """Draws the halves of each group and places them in mirrored order.

    Each half goes into its own cell, named cell_name(group, half), or by
    default for example tg1n_A0 for half 0 of group A in row tg1n. The instances are not inserted here. The
    caller inserts Row.instances (CellInstArray, in the parent's
    coordinates) into its own cell.

    The outline bottoms are placed at origin_y. Each half is centred in a
    slot as wide as the widest outline, and the slots start at origin_x
    and are gap apart. Groups of unequal width, length or finger count are
    therefore placed with the same centroid, but all sizes must be of one
    MOS kind. Nothing is drawn when a size, the gap or a cell name fails.
    Note that the cells, and so the Row, are valid only while the layout
    is alive.
    """
    sequence = order(sizes)
    kinds = {size.kind for size in sizes.values()}
    if len(kinds) > 1:
        listed = ", ".join(f"{group} {size.kind}" for group, size in sizes.items())
        raise PlacementError(f"{name}: a row holds one device kind, but its groups are {listed}")
    kind = kinds.pop()
    if kind not in ("nmos", "pmos"):
        raise PlacementError(f"{name}: the placer draws nmos and pmos devices only, not {kind}")
    check_gap(kit, name, kind, gap)
    if not (kit.on_grid(origin_x) and kit.on_grid(origin_y)):
        raise PlacementError(f"{name}: origin ({origin_x}, {origin_y}) um is off the {kit.grid} um grid")

    halves = {group: halve(size) for group, size in sizes.items()}
    cell_name = cell_name or (lambda group, half: f"{name}_{group}{half}")
    names = {(group, half): cell_name(group, half) for group, half in sequence}
    taken = sorted(cell for cell in names.values() if layout.has_cell(cell))
    if taken:
        raise PlacementError(f"{name}: cell {', '.join(taken)} is already in the layout")

    # one cell per half
    switches = {key: switch_generator.draw(layout, kit, cell, halves[key[0]]) for key, cell in names.items()}
    slot = max(switch.outline.width for switch in switches.values())

    # slots left to right
    row = Row(name=name, kind=kind, gap=gap, slot=slot)
    for index, (group, half) in enumerate(sequence):
        switch = switches[(group, half)]
        outline = switch.outline
        start = origin_x + index * (slot + gap)
        dx = snap(start + (slot - outline.width) / 2 - outline.x0, kit.grid)
        dy = snap(origin_y - outline.y0, kit.grid)
        trans = db.Trans(nm(dx), nm(dy))
        device = switch.mos
        row.placed.append(Placed(
            group=group, half=half, cell=switch.cell, x=dx, y=dy, switch=switch, trans=trans,
            instance=db.CellInstArray(switch.cell.cell_index(), trans),
            rail_a=moved(device.rail_a, trans), rail_b=moved(device.rail_b, trans),
            gate_strap=moved(device.gate_strap, trans), outline=moved(outline, trans),
            ring=moved(switch.ring.outer, trans), gates=[moved(gate, trans) for gate in device.gates]))
    return row


def centroids(row):
    """Centroid x of each group, from its gate-area centres, and the row's centre x."""
    centres = {}
    for group in row.groups:
        halves = row.halves(group)
        centres[group] = sum(half.gate_centre for half in halves) / len(halves)
    return centres, row.centre
