#----------------------------------------------------------------------
# gds.py: reading a built GDS for the layout checks
#----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db


class CheckError(Exception):
    """A check cannot run on its inputs; it fails and claims nothing."""


def read_layout(path):
    """The layout of a GDS file, or CheckError if it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        reason = str(error).split(" in Layout.read")[0].split(", in file:")[0]
        raise CheckError(f"{path}: not a readable GDS ({reason})") from None
    return layout


def find_top(layout, path, name=None):
    """The cell named name, or the one top cell when name is None."""
    if name is not None:
        if not layout.has_cell(name):
            raise CheckError(f"{path} has no cell {name}")
        return layout.cell(name)
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path} has several top cells ({names}), name one with --top")
    return tops[0]
