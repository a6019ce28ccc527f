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


def render(netlist, source):
    for device in netlist["instances"]:
        if "m" in device:
            raise ValueError(f"{device['name']}: m= is not written, repeat the instance")
    return TEMPLATES.get_template("subckt.spice.j2").render(source=source, **netlist)
