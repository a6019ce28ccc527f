#----------------------------------------------------------------------
# tswitch_switched.py: T-switch with switched wells
#----------------------------------------------------------------------

import klayout.db as db

from embrik.cells import amux4_switched as switched
from embrik.cells import tswitch
from embrik.description import Role
from embrik.layout import wells as wells_generator
from embrik.layout.canvas import Box, Canvas, LayoutError, nm, snap

PORTS  = ["IN", "M", "OUT", "T1", "T1B", "SH", "SHB", "T2", "T2B", "BR", "BRB", "BC", "BCB", "VDD", "VSS"]
BODIES = [well for well, *_ in switched.WELLS]

LOGIC = switched.LOGIC
DEVICES = dict(tswitch.DEVICES)
DEVICES.update({
    "dummy_n":     Role("nmos", optional=True),
    "dummy_p":     Role("pmos", optional=True),
    "body_rail_n": Role("nmos", least_length=0.5, why_length=LOGIC),
    "body_rail_p": Role("pmos", least_length=0.5, why_length=LOGIC),
    "body_node_n": Role("nmos", least_length=0.5, why_length=LOGIC),
    "body_node_p": Role("pmos", least_length=0.5, why_length=LOGIC),
})

# The study's schematic calls the T-switch input X
RENAME = {"X": "IN"}


def renamed(name):
    return RENAME.get(name, name)


#----------------------------------------------------------------------
# Wells
#----------------------------------------------------------------------

def wells(description):
    """Every well of the T-switch with what stands in it, as drawn.

    Each entry is (well name, kind, body net, devices), where kind is
    "pwell" (isolated, over deep n-well), "nwell" (switched n-well) or
    "fixed" (substrate or an n-well at VDD), and each device is (instance
    prefix, description key, net A, net B, gate, body)."""
    result = []
    for well, gate, node, kind in switched.WELLS:
        device, net_a, net_b, line, body = next(entry for entry in switched.SERIES
                                                if entry[0] == f"{gate}_{kind[0]}")
        members = [(device, device, renamed(net_a), renamed(net_b), line, well)]

        # node switches of both wells of this gate that share this well's type
        index = well[-1]
        suffix, line = ("n", "BC") if kind == "nmos" else ("p", "BCB")
        for other in (f"BN{index}", f"BP{index}"):
            members.append((f"node_{other.lower()}{suffix}", f"body_node_{suffix}", other, renamed(node),
                            line, well))
        result.append((well, "pwell" if kind == "nmos" else "nwell", well, members))

    # antiphase dummies on OUT, each in a well of its own on OUT
    for device, line in switched.DUMMIES:
        if device in description.devices:
            kind = "pwell" if device.endswith("_n") else "nwell"
            result.append((device.upper(), kind, "OUT", [(device, device, "OUT", "OUT", line, "OUT")]))

    # rail switches of the wells and the shunts, in fixed wells
    for well, _, _, kind in switched.WELLS:
        suffix, rail, line = ("n", "VSS", "BR") if kind == "nmos" else ("p", "VDD", "BRB")
        prefix = f"rail_{well.lower()}"
        result.append((prefix.upper(), "fixed", rail, [(prefix, f"body_rail_{suffix}", well, rail, line, rail)]))
    for device, net_a, net_b, line, body in switched.SHUNTS:
        result.append((device.upper(), "fixed", body, [(device, device, net_a, net_b, line, body)]))
    return result


#----------------------------------------------------------------------
# Netlist
#----------------------------------------------------------------------

def instances(description):
    """One kit transistor per finger, edge dummies included, as drawn.

    Edge dummies take the gate of their body net. Those on OUT's dummies
    therefore sit with gate, both diffusions and well on OUT."""
    kit = description.kit
    result = []
    for _, _, _, members in wells(description):
        for prefix, key, net_a, net_b, gate, body in members:
            result += switched.row_instances(kit, description.device(key), prefix, net_a, net_b, gate, body)
    return result


def netlist(description, name=None):
    return {"name": name or description.name, "ports": PORTS, "instances": instances(description)}


#----------------------------------------------------------------------
# Layout
#----------------------------------------------------------------------

# Blocks left to right in each row. A block's row follows its first
# gate line, so every line of a row leaves on that row's side.
ORDER = ["BN1", "SHUNT_N", "BN2", "DUMMY_P", "RAIL_BN1", "RAIL_BN2",
         "BP1", "SHUNT_P", "BP2", "DUMMY_N", "RAIL_BP1", "RAIL_BP2"]
LOWER_LINES = ["T1", "SH", "T2", "BR", "BC"]
UPPER_LINES = ["T1B", "SHB", "T2B", "BRB", "BCB"]

# Tracks of the channel between the rows, bottom to top, with heights
TRACKS = [("VSS", 0.4), ("BN1", 0.4), ("BN2", 0.4), ("IN", 1.0), ("M", 1.0), ("OUT", 1.0),
          ("BP1", 0.4), ("BP2", 0.4), ("VDD", 0.4)]
TRACK_SPACE  = 0.40
TRACK_MARGIN = 0.60
STRIP        = 0.40
STRIP_PITCH  = 0.80
STRIP_EVERY  = 5.0
BUS          = 0.40
BUS_PITCH    = 0.80
BUS_MARGIN   = 0.80
BLOCK_GAP    = 0.90
BODY_LABELS  = ["BN1", "BN2", "BP1", "BP2"]


class Placement:
    """A block placed in the T-switch cell, mirrored in the lower row."""

    def __init__(self, block, mirror, dx, dy):
        self.block = block
        self.mirror = mirror
        self.dx, self.dy = dx, dy

    def at(self, box):
        return (box.mirrored_y() if self.mirror else box).moved(self.dx, self.dy)

    @property
    def outline(self):
        return self.at(self.block.outline)


class Strips:
    """Met3 strips from the rows to the tracks, a strip pitch apart where their spans meet."""

    def __init__(self, grid):
        self.grid = grid
        self.taken = []

    def free(self, x, y0, y1):
        return all(abs(x - other) >= STRIP_PITCH - 1e-9 or y1 + STRIP_PITCH < low or y0 - STRIP_PITCH > high
                   for other, low, high in self.taken)

    def claim(self, low, high, target, y0, y1):
        """The free grid position within [low, high] nearest target, or None."""
        step = 0.05
        reach = int((high - low) / step) + 1
        for offset in range(reach + 1):
            for sign in (1, -1):
                x = snap(target + sign * offset * step, self.grid)
                if low - 1e-9 <= x <= high + 1e-9 and self.free(x, y0, y1):
                    self.taken.append((x, y0, y1))
                    return x
        return None


def blocks_of(target, description, name):
    kit = description.kit
    blocks = {}
    for well, kind, body, members in wells(description):
        first = members[0]
        if kind == "fixed":
            prefix, key, net_a, net_b, gate, _ = first
            cell_name = f"{name}_{key}" if prefix == key else f"{name}_{prefix}_{key}"
            blocks[well] = wells_generator.fixed(target, kit, cell_name, description.device(key),
                                                 net_a, net_b, gate)
        else:
            sizes = [(description.device(key), net_a, net_b, gate) for _, key, net_a, net_b, gate, _ in members]
            blocks[well] = wells_generator.draw(target, kit, f"{name}_{first[1]}", kind, body, sizes)
    return blocks


def draw(target, description, name, labels=True):
    """Draws the T-switch into a new cell; a parent labels the ports itself when labels is False."""
    kit = description.kit
    grid = kit.grid
    top = target.create_cell(name)
    canvas = Canvas(target, top, kit)
    drawn = tswitch.Drawn(top)
    blocks = blocks_of(target, description, name)
    rows = {"lower": [], "upper": []}
    for well in ORDER:
        if well in blocks:
            line = blocks[well].gates[0].net
            rows["lower" if line in LOWER_LINES else "upper"].append(blocks[well])

    # channel height from the tracks and the well rules across it
    tracks_height = 2 * TRACK_MARGIN + sum(height for _, height in TRACKS) + TRACK_SPACE * (len(TRACKS) - 1)
    across = [wells_generator.gap(low, high, kit, 0) for low in rows["lower"] for high in rows["upper"]]
    channel = snap(max([tracks_height] + across), 2 * grid)

    # blocks left to right, lower row mirrored under the channel
    placements = []
    for row, mirror in (("lower", True), ("upper", False)):
        placed = []
        for block in rows[row]:
            x = 0.0
            for other in placed:
                x = max(x, other.outline.x1 + wells_generator.gap(other.block, block, kit, BLOCK_GAP))
            dx = snap(x - block.outline.x0, grid)
            dy = block.outline.y0 if mirror else channel - block.outline.y0
            trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, nm(dx), nm(dy))
            top.insert(db.CellInstArray(block.cell.cell_index(), trans))
            placed.append(Placement(block, mirror, dx, dy))
        placements += placed
    left = min(placement.outline.x0 for placement in placements)
    right = max(placement.outline.x1 for placement in placements)

    # tracks
    tracks = {}
    y = TRACK_MARGIN
    for net, height in TRACKS:
        tracks[net] = Box(left, y, right, y + height)
        y += height + TRACK_SPACE

    # strips from rails and rings to their tracks
    strips = Strips(grid)
    half = STRIP / 2
    requests = []
    for placement in placements:
        for terminal in placement.block.rings:
            requests.append((placement, terminal, 1))
        for terminal in placement.block.rails:
            requests.append((placement, terminal, max(1, int(terminal.box.width / STRIP_EVERY))))

    # the least room for each strip first
    requests.sort(key=lambda request: request[1].box.width / request[2])
    used = {net: [] for net, _ in TRACKS}
    for placement, terminal, count in requests:
        box = placement.at(terminal.box)
        margin = kit.rule("via.1a") if terminal.kind == "ring" else 0.2
        low, high = box.x0 + half + margin, box.x1 - half - margin
        for index in range(count):
            goal = low + (index + 0.5) * (high - low) / count
            track = tracks[terminal.net]
            y0, y1 = snap(box.yc, grid), snap(track.yc, grid)
            x = strips.claim(low, high, goal, min(y0, y1), max(y0, y1))
            if x is None:
                raise LayoutError(f"{name}: no room for a strip from {terminal.net} at {box}")
            canvas.box("met3", Box(x - half, min(y0, y1) - half, x + half, max(y0, y1) + half))
            canvas.via("via2", x, y1)
            if terminal.kind == "ring":
                canvas.box("met2", Box(x - half, box.y0, x + half, box.y1))
                canvas.via("via1", x, y0)
            canvas.via("via2", x, y0)
            used[terminal.net].append(x)

    # tracks, IN open to the left edge and OUT to the right
    for net, box in tracks.items():
        if not used[net]:
            raise LayoutError(f"{name}: nothing reaches track {net}")
        x0 = left if net in ("IN", "VDD", "VSS") else min(used[net]) - 0.4
        x1 = right if net == "OUT" else max(used[net]) + 0.4
        tracks[net] = canvas.box("met2", Box(x0, box.y0, x1, box.y1))

    # gate strips out to one met3 bus for each line
    lower_edge = min(p.outline.y0 for p in placements if p.mirror)
    upper_edge = max(p.outline.y1 for p in placements if not p.mirror)
    buses = {}
    for placement in placements:
        lines = LOWER_LINES if placement.mirror else UPPER_LINES
        for terminal in placement.block.gates:
            strap = placement.at(terminal.box)
            x, y = snap(strap.xc, grid), snap(strap.yc, grid)
            rank = lines.index(terminal.net)
            if placement.mirror:
                bus_y = snap(lower_edge - BUS_MARGIN - rank * BUS_PITCH, grid)
                canvas.box("met2", Box(x - half, bus_y - half, x + half, y + 0.16))
            else:
                bus_y = snap(upper_edge + BUS_MARGIN + rank * BUS_PITCH, grid)
                canvas.box("met2", Box(x - half, y - 0.16, x + half, bus_y + half))
            canvas.via("via1", x, y)
            canvas.via("via2", x, bus_y)
            buses.setdefault(terminal.net, []).append((x, bus_y))
    for net, points in buses.items():
        xs = [x for x, _ in points]
        bus_y = points[0][1]
        x0, x1 = min(xs) - half, max(max(xs) + half, min(xs) + 2 * BUS)
        bar = canvas.box("met3", Box(x0, bus_y - BUS / 2, x1, bus_y + BUS / 2))
        drawn.pins[net] = ("met3", Box(bar.x0, bar.y0, bar.x0 + 2 * BUS, bar.y1))

    # ports on the tracks, body nets labelled for probing
    for net in ("IN", "VDD", "VSS"):
        track = tracks[net]
        drawn.pins[net] = ("met2", Box(track.x0, track.y0, track.x0 + 0.4, track.y1))
    drawn.pins["OUT"] = ("met2", Box(tracks["OUT"].x1 - 0.4, tracks["OUT"].y0, tracks["OUT"].x1, tracks["OUT"].y1))
    drawn.pins["M"] = ("met2", Box(tracks["M"].x0, tracks["M"].y0, tracks["M"].x0 + 0.4, tracks["M"].y1))
    for net in ("VDD", "VSS"):
        drawn.rings[net] = drawn.pins[net][1]
    for net in BODY_LABELS:
        track = tracks[net]
        canvas.label("met2", net, snap(track.x0 + 0.2, grid), snap(track.yc, grid))
    if labels:
        for net, (metal, box) in drawn.pins.items():
            canvas.pin(metal, net, box)
    drawn.outline = canvas.extent
    return drawn


def layout(description):
    return tswitch.layout(description, draw)
