#----------------------------------------------------------------------
# limiters.py: testbench limiters across the kit's resistor bodies
#----------------------------------------------------------------------

import os
import sys
from pathlib import Path

from embrik.views.merged import NetlistError, logical_lines

# The kit's res_xhigh_po body resistance falls with the voltage across it
# and turns negative past about 7 V for a 0.8 um body. Beyond that the
# body's current tends to a constant, so an operating point may hold a
# body at any large voltage, with the current circulating through the
# two heads. A limiter that carries nothing below the threshold and 1 A
# a volt beyond it removes those states. It is linear, because a square
# overflows ngspice's arithmetic on a diverging Newton step, and any
# ngspice error voids a run. No state of the block puts more than VDD
# across a body.
MODEL     = "sky130_fd_pr__res_xhigh_po_"
THRESHOLD = 3.0


def subcircuits(text):
    """Instance lines of each subcircuit, by lower-case name."""
    circuits = {}
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt {words[1]} inside .subckt {current}")
            current = words[1].lower()
            circuits[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            current = None
        elif keyword.startswith("x") and current is not None:
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise NetlistError(f"line {number}: {words[0]} names no subcircuit")
            circuits[current].append((words[0].lower(), positional[-1].lower()))
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return circuits


def bodies(text, top, instance):
    """Paths of the two body ends of every res_xhigh_po under the top cell."""
    circuits = subcircuits(text)
    if top.lower() not in circuits:
        raise NetlistError(f"no .subckt {top}")
    found = []

    def walk(name, path, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {name} nests more than 20 deep")
        for child, model in circuits[name]:
            if model.startswith(MODEL):
                found.append((f"{path}.{child}.x0.t1", f"{path}.{child}.x0.t2"))
            elif model in circuits:
                walk(model, f"{path}.{child}", depth + 1)

    walk(top.lower(), instance.lower(), 0)
    return found


def limiter_lines(text, top="amux4", instance="xdut", threshold=THRESHOLD):
    """B-sources that hold every resistor body of the top cell under the threshold."""
    ends = bodies(text, top, instance)
    if not ends:
        raise NetlistError(f"no {MODEL}* resistor under {top}")
    lines = []
    for index, (first, second) in enumerate(ends):
        across = f"V({first}, {second})"
        back = f"V({second}, {first})"
        lines.append(f"Blimit{index} {first} {second} I = max({across} - {threshold:g}, 0)"
                     f" - max({back} - {threshold:g}, 0)")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: embrik limiters NETLIST TARGET", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        lines = limiter_lines(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(f"{target.name}.{os.getpid()}")
    header = (f"* {target.name}: written by embrik limiters from {source.name}\n"
              f"* carry nothing while every res_xhigh_po body stays under {THRESHOLD:g} V\n")
    partial.write_text(header + "\n".join(lines) + "\n")
    os.replace(partial, target)
    print(f"{source}: {len(lines)} resistor bodies limited")
    return 0
