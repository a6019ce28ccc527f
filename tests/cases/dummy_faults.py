#----------------------------------------------------------------------
# dummy_faults.py: deliberate test bug, a missing dummy gate
#----------------------------------------------------------------------
# This module plants a layout bug on purpose. It copies a built GDS and
# takes out the dummy gate next to the outermost active gate of one
# device, so the dummy check has a fault to find.

import shutil

import klayout.db as db

from embrik.description import load


def gate_shapes(layout, cell, description):
    """Poly shapes of the cell that cross its one diffusion, left to right."""
    kit = description.kit
    poly = layout.layer(*kit.layer("poly"))
    diff = db.Region(cell.shapes(layout.layer(*kit.layer("diff")))).merged()
    assert diff.count() == 1, f"{cell.name} has {diff.count()} diffusion islands"
    frame = diff.bbox()

    crossing = []
    for shape in cell.shapes(poly).each():
        box = shape.bbox()
        if box.bottom <= frame.bottom and box.top >= frame.top and frame.left < box.left < frame.right:
            crossing.append(shape)
    return sorted(crossing, key=lambda shape: shape.bbox().left)


def remove_first_dummy(source, target, description_path, device, side="left"):
    """Copies source to target and deletes the first dummy gate on one side of device."""
    description = load(description_path)
    fingers = description.device(device).fingers
    shutil.copyfile(source, target)

    layout = db.Layout()
    layout.read(str(target))
    cell = layout.cell(f"{description.name}_{device}")
    gates = gate_shapes(layout, cell, description)

    # the generator draws as many dummies on each side
    dummies = (len(gates) - fingers) // 2
    assert dummies > 0 and len(gates) == fingers + 2 * dummies, f"{cell.name}: {len(gates)} gates"
    active = gates[dummies:dummies + fingers]
    if side == "left":
        outermost = active[0].bbox()
        first = max((shape for shape in gates if shape.bbox().right <= outermost.left),
                    key=lambda shape: shape.bbox().left)
    else:
        outermost = active[-1].bbox()
        first = min((shape for shape in gates if shape.bbox().left >= outermost.right),
                    key=lambda shape: shape.bbox().left)

    removed = first.bbox()
    cell.shapes(first.layer).erase(first)
    layout.write(str(target))
    return removed
