#----------------------------------------------------------------------
# build.py: views of one cell from its description
#----------------------------------------------------------------------

import sys
from pathlib import Path

from embrik import description as description_module
from embrik.cells import BUILDERS
from embrik.description import DescriptionError
from embrik.layout.canvas import LayoutError
from embrik.layout.router import RoutingError
from embrik.views import spice

# PlacementError is a LayoutError
REFUSALS = (LayoutError, RoutingError)


def build(path, out_root="build"):
    """Builds the netlist and GDS of one description, writing only when both succeed."""
    description = description_module.load(path)
    builder = builder_of(description)

    # A generator that refuses a size the description accepted is a fault
    # of the generators, but it is still reported against the description.
    try:
        netlist = spice.render(builder.netlist(description), source=Path(path).as_posix())
        layout = builder.layout(description) if drawn(builder) else None
    except REFUSALS as error:
        key = getattr(error, "key", None) or "(layout)"
        raise DescriptionError(path, key, f"the generators cannot draw it: {error}") from None

    folder = folder_of(description, out_root)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{description.name}.spice").write_text(netlist)
    gds = folder / f"{description.name}.gds"
    if layout is None:
        # a stale GDS of an earlier drawn cell must not pass for this one
        gds.unlink(missing_ok=True)
    else:
        layout.write(str(gds))
    return folder


def drawn(builder):
    """False for a builder that writes a schematic only, until its cell is drawn."""
    return builder.layout is not None


def builder_of(description):
    if description.cell not in BUILDERS:
        raise DescriptionError(description.path, "cell", f"no builder for cell '{description.cell}' "
                               f"(known: {', '.join(sorted(BUILDERS))})")
    return BUILDERS[description.cell]


def folder_of(description, out_root="build"):
    return Path(out_root) / description.kit.name / description.name


def main(paths, out_root="build"):
    failed = 0
    for path in paths:
        try:
            folder = build(path, out_root)
            schematic = not drawn(BUILDERS[description_module.load(path).cell])
            print(f"built {path} -> {folder}" + (" (schematic only, no layout yet)" if schematic else ""))
        except DescriptionError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1

        # anything else is a fault of embrik, still reported on one line
        except Exception as error:
            print(f"error: {path}: (build): embrik fault, {type(error).__name__}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


def plot_main(paths):
    from embrik.views.plot import plot_description
    failed = 0
    for path in paths:
        try:
            description = description_module.load(path)
            if not drawn(builder_of(description)):
                print(f"{path}: schematic only, no layout to plot", file=sys.stderr)
                continue
            print(f"plotted {plot_description(description)}")
        except (DescriptionError, FileNotFoundError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


def folder_main(paths, drawn_only=False):
    """Build folder of each description; with drawn_only, only of cells that have a layout."""
    failed = 0
    for path in paths:
        try:
            description = description_module.load(path)
            if drawn_only and not drawn(builder_of(description)):
                print(f"{path}: schematic only, no layout to check", file=sys.stderr)
                continue
            print(folder_of(description))
        except DescriptionError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0
