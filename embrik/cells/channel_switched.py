#----------------------------------------------------------------------
# channel_switched.py: amux4 channel with switched wells
#----------------------------------------------------------------------

from embrik.cells import channel, tswitch_switched

PORTS = tswitch_switched.PORTS

DEVICES = {
    "clamp_n":  channel.DEVICES["clamp_n"],
    "clamp_p":  channel.DEVICES["clamp_p"],
    "series_r": channel.DEVICES["series_r"],
    **tswitch_switched.DEVICES,
}


#----------------------------------------------------------------------
# Netlist
#----------------------------------------------------------------------

def netlist(description):
    instances = channel.front_end(description, "IN", "X")
    child = tswitch_switched.netlist(description, name=f"{description.name}_tswitch")
    instances.append({"name": "ts", "nodes": ["X"] + PORTS[1:], "model": child["name"], "params": {}})
    return {"name": description.name, "ports": PORTS, "instances": instances, "children": [child]}


#----------------------------------------------------------------------
# Layout
#----------------------------------------------------------------------

# X carries a bare label, so that a bench can check the resistor on the
# extracted channel. The clamps' n-wells keep the deep n-well spacing
# from the T-switch's first well.
def layout(description):
    return channel.draw(description, tswitch_switched.draw, inner="X", gap=description.kit.rule("nwell.7"))
