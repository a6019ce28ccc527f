#----------------------------------------------------------------------
# limits.py: device sizes that the generators draw
#----------------------------------------------------------------------

from embrik.layout import diode, mim, mos, resistor

GENERATORS = {
    "nmos":   mos,
    "pmos":   mos,
    "ndiode": diode,
    "pdiode": diode,
    "xres":   resistor,
    "mim":    mim,
}


def limits(kit, device):
    """Limits of a kit device, from the generator that draws its kind."""
    if device.kind not in GENERATORS:
        raise ValueError(f"{device.name}: no generator draws devices of kind {device.kind}")
    return GENERATORS[device.kind].limits(kit, device)
