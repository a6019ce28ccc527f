#----------------------------------------------------------------------
# plot.py: layout pictures of built cells
#----------------------------------------------------------------------

from pathlib import Path

import klayout.lay as lay


def plot(gds, lyp, png, width=1600, height=1000):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return png


def plot_description(description, out_root="build"):
    folder = Path(out_root) / description.kit.name / description.name
    gds = folder / f"{description.name}.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is not built, run make first")
    lyp = description.kit.root / "libs.tech/klayout/tech" / f"{description.kit.root.name}.lyp"
    return plot(gds, lyp, folder / f"{description.name}.png")
