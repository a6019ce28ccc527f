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


def build(path, out_root="build"):
    """Builds the netlist and GDS of one description, writing only when both succeed."""
    description = description_module.load(path)
    if description.cell not in BUILDERS:
        raise DescriptionError(path, "cell", f"no builder for cell '{description.cell}' "
                               f"(known: {', '.join(sorted(BUILDERS))})")
    builder = BUILDERS[description.cell]

    netlist = spice.render(builder.netlist(description), source=Path(path).as_posix())
    layout = builder.layout(description)

    folder = Path(out_root) / description.kit.name / description.cell
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{description.cell}.spice").write_text(netlist)
    layout.write(str(folder / f"{description.cell}.gds"))
    return folder


def main(paths):
    failed = 0
    for path in paths:
        try:
            folder = build(path)
            print(f"built {path} -> {folder}")
        except (DescriptionError, LayoutError, RoutingError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


def plot_main(paths):
    from embrik.views.plot import plot_description
    failed = 0
    for path in paths:
        try:
            print(f"plotted {plot_description(description_module.load(path))}")
        except (DescriptionError, FileNotFoundError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0
