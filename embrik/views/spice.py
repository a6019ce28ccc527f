#----------------------------------------------------------------------
# spice.py: SPICE netlist writer
#----------------------------------------------------------------------

from pathlib import Path

import jinja2

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    keep_trailing_newline=True,
    undefined=jinja2.StrictUndefined,
)


def number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def flatten(netlist):
    """Subcircuits in definition order, children before their parent."""
    circuits = []
    for child in netlist.get("children", []):
        circuits.extend(circuit for circuit in flatten(child) if circuit["name"] not in
                        [known["name"] for known in circuits])
    circuits.append(netlist)
    return circuits


def render(netlist, source):
    circuits = flatten(netlist)
    for circuit in circuits:
        for device in circuit["instances"]:
            if "m" in device or "m" in device.get("params", {}):
                raise ValueError(f"{device['name']}: m= is not written, repeat the instance")
    shaped = [{"name": circuit["name"], "ports": circuit["ports"],
               "instances": [{"name": device["name"], "nodes": device["nodes"], "model": device["model"],
                              "params": {key: number(value) for key, value in device.get("params", {}).items()}}
                             for device in circuit["instances"]]}
              for circuit in circuits]
    return TEMPLATES.get_template("subckt.spice.j2").render(name=netlist["name"], source=source, circuits=shaped)
