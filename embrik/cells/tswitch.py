#----------------------------------------------------------------------
# tswitch.py: T-switch of TG1, shunt and TG2
#----------------------------------------------------------------------

import klayout.db as db

from embrik.description import Role
from embrik.layout import mos as mos_generator
from embrik.layout import switch as switch_generator
from embrik.layout.canvas import Box, Canvas, nm, snap

PORTS = ["IN", "M", "OUT", "T1", "T1B", "SH", "SHB", "T2", "T2B", "VDD", "VSS"]

# Columns left to right, each an NMOS below a PMOS: name, net A, net B,
# NMOS gate, PMOS gate. The NMOS bodies are on VSS and the PMOS bodies on
# VDD, and dummy gates sit on the body rail, so dummies stay off.
COLUMNS = [
    ("tg1",   "IN", "M",   "T1", "T1B"),
    ("shunt", "M",  "VSS", "SH", "SHB"),
    ("tg2",   "M",  "OUT", "T2", "T2B"),
]

DEVICES = {f"{column}_{suffix}": Role(kind) for column, *_ in COLUMNS
           for suffix, kind in (("n", "nmos"), ("p", "pmos"))}

TRACKS       = ["IN", "M", "OUT"]
TRACK_HEIGHT = 0.40
TRACK_PITCH  = 0.70
CHANNEL      = 0.35 + TRACK_PITCH * (len(TRACKS) - 1) + TRACK_HEIGHT + 0.35
COLUMN_GAP   = 0.90
STRIP_WIDTH  = 0.40


def devices(description):
    """Each device with its nets: drain side A, source side B, gate, body."""
    result = []
    for column, net_a, net_b, gate_n, gate_p in COLUMNS:
        result.append((description.device(f"{column}_n"), net_a, net_b, gate_n, "VSS"))
        result.append((description.device(f"{column}_p"), net_a, net_b, gate_p, "VDD"))
    return result


#----------------------------------------------------------------------
# Netlist
#----------------------------------------------------------------------

def device_instances(kit, size, prefix, net_a, net_b, gate, body):
    """One kit transistor per finger, dummies included, as drawn."""
    dummies = mos_generator.dummy_count(kit, size.length)
    nets = mos_generator.region_nets(size.fingers, dummies, net_a, net_b)
    instances = []
    for index in range(size.fingers + 2 * dummies):
        dummy = index < dummies or index >= dummies + size.fingers
        instances.append({
            "name": f"{prefix}_{'d' if dummy else 'f'}{index}",
            "nodes": [nets[index], body if dummy else gate, nets[index + 1], body],
            "model": size.model,
            "params": {"w": size.width, "l": size.length},
        })
    return instances


def netlist(description, name=None):
    instances = []
    for size, net_a, net_b, gate, body in devices(description):
        instances += device_instances(description.kit, size, size.name, net_a, net_b, gate, body)
    return {"name": name or description.name, "ports": PORTS, "instances": instances}


#----------------------------------------------------------------------
# Layout
#----------------------------------------------------------------------

def placed(box, mirror, dx, dy):
    return (box.mirrored_y() if mirror else box).moved(dx, dy)


class Drawn:
    """A drawn T-switch: its cell, port shapes and first-column rings."""

    def __init__(self, cell):
        self.cell = cell
        self.pins = {}
        self.rings = {}


def layout(description, draw_switch=None):
    """A layout holding the T-switch that draw_switch draws, this module's by default."""
    target = db.Layout()
    target.dbu = 0.001
    (draw_switch or draw)(target, description, description.name)
    return target


def draw(target, description, name, labels=True):
    """Draws the T-switch into a new cell; a parent labels the ports itself when labels is False."""
    kit = description.kit
    top = target.create_cell(name)
    canvas = Canvas(target, top, kit)
    drawn = Drawn(top)

    # device blocks
    blocks = {}
    for size, *_ in devices(description):
        blocks[size.name] = switch_generator.draw(target, kit, f"{description.name}_{size.name}", size)

    # placement in columns, NMOS row below the track channel
    placements = {}
    x = 0.0
    for column, *_ in COLUMNS:
        lower, upper = blocks[f"{column}_n"], blocks[f"{column}_p"]
        width = max(lower.outline.width, upper.outline.width)
        for block, mirror in ((lower, True), (upper, False)):
            outline = block.outline
            dx = x + (width - outline.width) / 2 - outline.x0
            dx = round(dx / kit.grid) * kit.grid
            dy = outline.y0 if mirror else CHANNEL - outline.y0
            trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, nm(dx), nm(dy))
            top.insert(db.CellInstArray(block.cell.cell_index(), trans))
            placements[block.name] = (block, mirror, dx, dy)
        x += width + COLUMN_GAP
    right = x - COLUMN_GAP

    def at(name, box):
        block, mirror, dx, dy = placements[f"{description.name}_{name}"]
        return placed(box, mirror, dx, dy)

    # nwell over the PMOS row
    wells = [at(f"{column}_p", blocks[f"{column}_p"].ring.well) for column, *_ in COLUMNS]
    well = wells[0]
    for other in wells[1:]:
        well = well.union(other)
    canvas.box("nwell", well)

    # ring bridges in each row
    for suffix in ("n", "p"):
        rings = [at(f"{column}_{suffix}", blocks[f"{column}_{suffix}"].ring.outer) for column, *_ in COLUMNS]
        for left, right_ring in zip(rings, rings[1:]):
            low, high = max(left.y0, right_ring.y0), min(left.y1, right_ring.y1)
            middle = snap((low + high) / 2, kit.grid)
            canvas.box("met1", Box(left.x1 - 0.2, middle - 0.2, right_ring.x0 + 0.2, middle + 0.2))

    # met3 strips from the device straps across the channel
    half = STRIP_WIDTH / 2
    strips = {net: [] for net in TRACKS}
    track_y = {net: 0.35 + index * TRACK_PITCH + TRACK_HEIGHT / 2 for index, net in enumerate(TRACKS)}
    for column, net_a, net_b, gate_n, gate_p in COLUMNS:
        lower, upper = blocks[f"{column}_n"], blocks[f"{column}_p"]
        for rail_name, net, side in (("rail_a", net_a, 0), ("rail_b", net_b, 1)):
            low = at(f"{column}_n", getattr(lower.mos, rail_name))
            high = at(f"{column}_p", getattr(upper.mos, rail_name))
            x0, x1 = max(low.x0, high.x0), min(low.x1, high.x1)
            xs = x0 + 0.4 if side == 0 else x1 - 0.4
            canvas.box("met3", Box(xs - half, low.yc - half, xs + half, high.yc + half))
            canvas.via("via2", xs, low.yc)
            canvas.via("via2", xs, high.yc)
            if net in TRACKS:
                strips[net].append(xs)
                canvas.via("via2", xs, track_y[net])
            else:

                # the shunt's VSS side drops onto its own p-tap ring
                ring_top = at(f"{column}_n", lower.ring.outer).y1 - ring_half(lower)
                canvas.box("met2", Box(xs - 0.2, ring_top - 0.2, xs + 0.2, ring_top + 0.2))
                canvas.via("via2", xs, ring_top)
                canvas.via("via1", xs, ring_top)

    # met2 tracks, IN from the left edge and OUT to the right edge
    tracks = {}
    for net, xs in strips.items():
        x0 = 0 if net == "IN" else min(xs) - 0.3
        x1 = right if net == "OUT" else max(xs) + 0.3
        y = track_y[net]
        tracks[net] = canvas.box("met2", Box(x0, y - TRACK_HEIGHT / 2, x1, y + TRACK_HEIGHT / 2))

    # gate strips to the cell edges
    bottom = min(at(f"{c}_n", blocks[f"{c}_n"].outline).y0 for c, *_ in COLUMNS)
    top_edge = max(at(f"{c}_p", blocks[f"{c}_p"].outline).y1 for c, *_ in COLUMNS)
    for column, net_a, net_b, gate_n, gate_p in COLUMNS:
        strap = at(f"{column}_n", blocks[f"{column}_n"].mos.gate_strap)
        strip = canvas.box("met2", Box(strap.xc - half, bottom, strap.xc + half, strap.yc + 0.16))
        canvas.via("via1", strap.xc, strap.yc)
        drawn.pins[gate_n] = ("met2", Box(strip.x0, strip.y0, strip.x1, strip.y0 + STRIP_WIDTH))

        strap = at(f"{column}_p", blocks[f"{column}_p"].mos.gate_strap)
        strip = canvas.box("met2", Box(strap.xc - half, strap.yc - 0.16, strap.xc + half, top_edge))
        canvas.via("via1", strap.xc, strap.yc)
        drawn.pins[gate_p] = ("met2", Box(strip.x0, strip.y1 - STRIP_WIDTH, strip.x1, strip.y1))

    # ports on the tracks and rings
    for net in ("IN", "M", "OUT"):
        track = tracks[net]
        x0 = track.x1 - TRACK_HEIGHT if net == "OUT" else track.x0
        drawn.pins[net] = ("met2", Box(x0, track.y0, x0 + TRACK_HEIGHT, track.y1))
    for net, suffix in (("VSS", "n"), ("VDD", "p")):
        block = blocks[f"tg1_{suffix}"]
        side = at(f"tg1_{suffix}", block.ring.sides["left"])
        drawn.rings[net] = side
        drawn.pins[net] = ("met1", Box(side.x0, side.yc - 0.2, side.x1, side.yc + 0.2))
    if labels:
        for net, (metal, box) in drawn.pins.items():
            canvas.pin(metal, net, box)
    drawn.outline = canvas.extent
    return drawn


def ring_half(block):
    return (block.ring.outer.y1 - block.ring.inner.y1) / 2
