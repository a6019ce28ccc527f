#----------------------------------------------------------------------
# description.py: cell description loading and checking
#----------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from embrik.kits import KitError, load_kit
from embrik.layout.limits import limits as generator_limits

CELL_KEYS   = {"cell": str, "kit": str, "supply": (int, float), "devices": dict}
OPTIONAL    = {"matched": list, "name": str, "sequence": list}
DEVICE_KEYS = {"device": str, "width": (int, float), "length": (int, float), "fingers": int}

# Cell names go into SPICE subcircuits and GDS cells unchanged
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class DescriptionError(Exception):
    def __init__(self, path, key, reason):
        self.path = str(path)
        self.key = key
        self.reason = reason
        super().__init__(f"{path}: {key}: {reason}")


@dataclass
class Role:
    """What a cell builder needs of one device of its description."""
    kind: str
    even: bool = False
    why_even: str = ""
    optional: bool = False
    least_length: float = 0.0
    why_length: str = ""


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
    name: str
    kit: object
    supply: float
    devices: dict = field(default_factory=dict)
    matched: list = field(default_factory=list)
    sequence: list = field(default_factory=list)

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


def check_size(path, key, value, kit, bound):
    """Checks a width or length against the grid and a generator Bound."""
    if value <= 0:
        raise DescriptionError(path, key, f"{value} must be positive")
    if not kit.on_grid(value):
        raise DescriptionError(path, key, f"{value} um is off the {kit.name} grid of {kit.grid} um")
    if value < bound.least - 1e-9:
        raise DescriptionError(path, key, f"{value} um is under the {kit.name} minimum of "
                               f"{bound.least:g} um ({bound.least_reason})")
    if bound.most is not None and value > bound.most + 1e-9:
        raise DescriptionError(path, key, f"{value} um is over the {kit.name} maximum of "
                               f"{bound.most:g} um ({bound.most_reason})")
    if bound.values and not any(abs(value - allowed) < 1e-9 for allowed in bound.values):
        listed = ", ".join(f"{allowed:g}" for allowed in bound.values)
        raise DescriptionError(path, key, f"{value} um is not one of the {bound.values_reason} ({listed} um)")


def check_roles(path, cell, devices, roles):
    """Every device that the cell's builder needs, of its kind, and no other."""
    for name, role in roles.items():
        if name not in devices and not role.optional:
            raise DescriptionError(path, f"devices.{name}", f"missing, cell {cell} needs a device of kind "
                                   f"{role.kind} here")
    for name, size in devices.items():
        prefix = f"devices.{name}."
        if name not in roles:
            raise DescriptionError(path, f"devices.{name}", f"unknown device, cell {cell} uses "
                                   f"{', '.join(roles)}")
        role = roles[name]
        if size.kind != role.kind:
            raise DescriptionError(path, prefix + "device", f"{size.device} is of kind {size.kind}, "
                                   f"cell {cell} needs kind {role.kind} here")
        if role.even and size.fingers % 2:
            raise DescriptionError(path, prefix + "fingers", f"{size.fingers} is odd, {role.why_even}")
        if size.length < role.least_length - 1e-9:
            raise DescriptionError(path, prefix + "length", f"{size.length} um is under the "
                                   f"{role.least_length:g} um that cell {cell} needs here, {role.why_length}")


def check_sequence(path, cell, sequence, stages):
    """A closing order that names every stage of the cell's sequencer once."""
    if stages is None:
        raise DescriptionError(path, "sequence", f"cell {cell} has no sequencer stages to order")
    for index, stage in enumerate(sequence):
        if not isinstance(stage, str) or stage not in stages:
            raise DescriptionError(path, f"sequence[{index}]", f"{stage!r} is not a stage of cell {cell} "
                                   f"({', '.join(stages)})")
    missing = [stage for stage in stages if stage not in sequence]
    if missing or len(sequence) != len(stages):
        raise DescriptionError(path, "sequence", f"must name each of {', '.join(stages)} exactly once"
                               + (f", {', '.join(missing)} missing" if missing else ""))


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
    cell_name = data.get("name", path.stem)
    if not NAME.match(cell_name):
        where, source = ("name", "cell name") if "name" in data else ("(file)", "file stem")
        raise DescriptionError(path, where, f"{source} '{cell_name}' cannot name a cell, which must start "
                               "with a letter and hold only letters, digits and underscores")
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
        bounds = generator_limits(kit, device)
        check_size(path, prefix + "width", entry["width"], kit, bounds.width)
        check_size(path, prefix + "length", entry["length"], kit, bounds.length)
        if entry["fingers"] < 1:
            raise DescriptionError(path, prefix + "fingers", "must be 1 or more")
        if bounds.fingers is not None and entry["fingers"] > bounds.fingers:
            raise DescriptionError(path, prefix + "fingers", f"{entry['fingers']} is over the "
                                   f"{bounds.fingers} that the {device.name} generator draws")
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

    # the builder's own needs, for cells that have one
    roles = builder_roles(data["cell"])
    if roles is not None:
        check_roles(path, data["cell"], devices, roles)

    # closing order of the sequencer stages, for cells that take one
    stages = builder_stages(data["cell"], devices)
    sequence = data.get("sequence")
    if sequence is not None:
        check_sequence(path, data["cell"], sequence, stages)
    elif stages is not None:
        raise DescriptionError(path, "sequence", f"missing key, cell {data['cell']} needs the closing order "
                               f"of {', '.join(stages)}")

    return Description(path=path, cell=data["cell"], name=cell_name, kit=kit, supply=float(data["supply"]),
                       devices=devices, matched=matched, sequence=list(sequence or []))


def builder_roles(cell):
    """Roles of a builder's devices, or None for a cell that no builder draws."""

    # imported here because the builders import this module
    from embrik.cells import BUILDERS
    builder = BUILDERS.get(cell)
    return None if builder is None else builder.DEVICES


def builder_stages(cell, devices=()):
    """Sequencer stages of a builder for these devices, or None for a cell without them.

    A stage that the builder lists as optional belongs to the sequencer
    only when the description names the device that brings it."""
    from embrik.cells import BUILDERS
    builder = BUILDERS.get(cell)
    stages = getattr(builder, "STAGES", None)
    if stages is None:
        return None
    optional = getattr(builder, "OPTIONAL_STAGES", {})
    return [stage for stage in stages if stage not in optional or optional[stage] in devices]
