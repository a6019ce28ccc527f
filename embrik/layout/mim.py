#----------------------------------------------------------------------
# mim.py: MIM capacitor limits
#----------------------------------------------------------------------

from embrik.layout.canvas import Bound, Limits


def limits(kit, device):
    """Plate sizes of a MIM capacitor. No layout is drawn for it yet."""
    plate = Bound(kit.rule("capm.1"), "capm.1, the least plate width")
    return Limits(width=plate, length=plate, fingers=1)
