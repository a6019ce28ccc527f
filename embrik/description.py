#----------------------------------------------------------------------
# description.py: cell description loading and checking
#----------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import yaml

from embrik.kits import KitError, load_kit

CELL_KEYS   = {"cell": str, "kit": str, "supply": (int, float), "devices": dict}
OPTIONAL    = {"matched": list}
DEVICE_KEYS = {"device": str, "width": (int, float), "length": (int, float), "fingers": int}


class DescriptionError(Exception):
    def __init__(self, path, key, reason):
        self.path = str(path)
        self.key = key
        self.reason = reason
        super().__init__(f"{path}: {key}: {reason}")


@dataclass
class DeviceSize:
    name: str
    device: str
    model: str
    kind: str
    width: float
    length: float
    fingers: int


@dataclass
class Description:
    path: Path
    cell: str
    kit: object
    supply: float
    devices: dict = field(default_factory=dict)
    matched: list = field(default_factory=list)

    def device(self, name):
        if name not in self.devices:
            raise DescriptionError(self.path, f"devices.{name}", "missing, the cell needs it")
        return self.devices[name]


#----------------------------------------------------------------------
# Key checks
#----------------------------------------------------------------------

def check_keys(path, prefix, mapping, schema, optional=None):
    optional = optional or {}
    if not isinstance(mapping, dict):
        raise DescriptionError(path, prefix or "(top)", "must be a mapping")
    for key in mapping:
        if key not in schema and key not in optional:
            raise DescriptionError(path, prefix + str(key), "unknown key")
    for key, kinds in list(schema.items()) + list(optional.items()):
        if key not in mapping:
            if key in optional:
                continue
            raise DescriptionError(path, prefix + key, "missing key")
        value = mapping[key]
        if isinstance(value, bool) or not isinstance(value, kinds):
            raise DescriptionError(path, prefix + key, f"wrong type {type(value).__name__}")


def check_size(path, key, value, kit, minimum):
    if value <= 0:
        raise DescriptionError(path, key, f"{value} must be positive")
    if not kit.on_grid(value):
        raise DescriptionError(path, key, f"{value} um is off the {kit.name} grid of {kit.grid} um")
    if value < minimum - 1e-9:
        raise DescriptionError(path, key, f"{value} um is under the {kit.name} minimum of {minimum} um")


#----------------------------------------------------------------------
# Loading
#----------------------------------------------------------------------

def load(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise DescriptionError(path, "(file)", f"cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise DescriptionError(path, "(file)", "not readable UTF-8 text") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f"line {mark.line + 1}" if mark else "(file)"
        raise DescriptionError(path, where, "garbled YAML") from None

    check_keys(path, "", data, CELL_KEYS, OPTIONAL)
    try:
        kit = load_kit(data["kit"])
    except KitError as error:
        raise DescriptionError(path, "kit", str(error)) from None
    if abs(data["supply"] - kit.supply) > 1e-9:
        raise DescriptionError(path, "supply", f"{data['supply']} V is not the {kit.name} supply of {kit.supply} V")

    devices = {}
    for name, entry in data["devices"].items():
        prefix = f"devices.{name}."
        check_keys(path, prefix, entry, DEVICE_KEYS)
        if entry["device"] not in kit.devices:
            raise DescriptionError(path, prefix + "device", f"{entry['device']} is not a {kit.name} device")
        device = kit.devices[entry["device"]]
        check_size(path, prefix + "width", entry["width"], kit, device.min_width)
        check_size(path, prefix + "length", entry["length"], kit, device.min_length)
        if device.widths and not any(abs(entry["width"] - width) < 1e-9 for width in device.widths):
            raise DescriptionError(path, prefix + "width", f"{entry['width']} um is not one of the "
                                   f"{device.name} widths {device.widths}")
        if entry["fingers"] < 1:
            raise DescriptionError(path, prefix + "fingers", "must be 1 or more")
        devices[name] = DeviceSize(name=name, device=device.name, model=device.model, kind=device.kind,
                                   width=float(entry["width"]), length=float(entry["length"]),
                                   fingers=entry["fingers"])

    # matched groups name devices of this description
    matched = data.get("matched", [])
    for index, group in enumerate(matched):
        key = f"matched[{index}]"
        if not isinstance(group, list) or len(group) < 1:
            raise DescriptionError(path, key, "must be a list of device names")
        for name in group:
            if name not in devices:
                raise DescriptionError(path, key, f"names {name}, which is not in devices")

    return Description(path=path, cell=data["cell"], kit=kit, supply=float(data["supply"]),
                       devices=devices, matched=matched)
