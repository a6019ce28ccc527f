#----------------------------------------------------------------------
# kits/__init__.py: kit tables and the kit files they read
#----------------------------------------------------------------------

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

TABLES = Path(__file__).parent


class KitError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    kind: str
    min_width: float
    min_length: float
    max_width: float = None
    max_length: float = None
    widths: list = field(default_factory=list)


@dataclass
class Kit:
    name: str
    root: Path
    supply: float
    grid: float
    layers: dict = field(default_factory=dict)
    rules: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    corners: list = field(default_factory=list)
    models: Path = None

    def layer(self, name):
        return self.layers[name]

    def rule(self, name):
        return self.rules[name]

    def on_grid(self, value):
        steps = value / self.grid
        return abs(steps - round(steps)) < 1e-6


#----------------------------------------------------------------------
# Readers of the kit's own files
#----------------------------------------------------------------------

LYP_NAME = re.compile(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>")
MAGIC_DEVICE = re.compile(r"^\s*device\s+\w+\s+(\S+)", re.MULTILINE)
WIDTH_NAMED = re.compile(r"_(\d+)p(\d+)$")
LIB_SECTION = re.compile(r"^\.lib\s+(\w+)\s*$", re.MULTILINE | re.IGNORECASE)


def read_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot be read as UTF-8 text ({error.__class__.__name__})") from None


def read_layer_properties(path):
    layers = {}
    for name, layer, datatype in LYP_NAME.findall(read_text(path)):
        layers.setdefault(name, (int(layer), int(datatype)))
    if not layers:
        raise KitError(f"{path}: no layer names found")
    return layers


def read_magic_devices(path):
    text = read_text(path)
    start = text.find("\nextract")
    if start < 0:
        raise KitError(f"{path}: no extract section")
    return set(MAGIC_DEVICE.findall(text[start:]))


def read_model_corners(path):
    return set(LIB_SECTION.findall(read_text(path)))


#----------------------------------------------------------------------
# Kit table
#----------------------------------------------------------------------

def known_kits():
    return sorted(path.stem for path in TABLES.glob("*.yaml"))


def load_kit(name):
    table_path = TABLES / f"{name}.yaml"
    if not table_path.is_file():
        raise KitError(f"unknown kit '{name}' (known: {', '.join(known_kits())})")
    table = yaml.safe_load(read_text(table_path))

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / table["folder"]
    files = {key: root / value for key, value in table["files"].items()}
    for key, path in files.items():
        if not path.is_file():
            raise KitError(f"kit {name}: {key} file {path} is missing")

    # layers
    properties = read_layer_properties(files["layer_properties"])
    layers = {}
    for alias, lyp_name in table["layers"].items():
        if lyp_name not in properties:
            raise KitError(f"kit {name}: layer {lyp_name} is not in {files['layer_properties']}")
        layers[alias] = properties[lyp_name]

    # devices, with model names from the Magic tech file
    extracted = read_magic_devices(files["magic_tech"])
    devices = {}
    for device_name, entry in table["devices"].items():
        models = sorted(model for model in extracted if model.endswith(f"__{device_name}"))
        if len(models) != 1:
            raise KitError(f"kit {name}: device {device_name} names {len(models)} models "
                           f"in {files['magic_tech']}, not one")
        widths = sorted(float(f"{whole}.{fraction}") for model in extracted
                        for whole, fraction in WIDTH_NAMED.findall(model)
                        if model.startswith(models[0] + "_"))
        devices[device_name] = Device(name=device_name, model=models[0], widths=widths, **entry)

    # corners
    sections = read_model_corners(files["models"])
    missing = [corner for corner in table["corners"] if corner not in sections]
    if missing:
        raise KitError(f"kit {name}: model library lacks corners {missing}")

    return Kit(name=name, root=root, supply=table["supply"], grid=table["grid"],
               layers=layers, rules=table["rules"], devices=devices,
               corners=table["corners"], models=files["models"])
