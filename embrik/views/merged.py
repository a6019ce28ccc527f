#----------------------------------------------------------------------
# merged.py: simulation netlist with parallel fingers merged
#----------------------------------------------------------------------

import os
import sys
from pathlib import Path

from embrik.kits import KitError, load_kit

# parameters that follow a device's drain and source
SIDED = (("ad", "as"), ("pd", "ps"), ("nrd", "nrs"), ("sa", "sb"))


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with their + continuations joined, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_instance(number, line):
    """Name, nodes, model and parameters of an X line of a four-terminal device."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise NetlistError(f"line {number}: {words[0]} names no model")
    settings = [word for word in words[1:] if "=" in word]
    if words[1:len(positional) + 1] != positional:
        raise NetlistError(f"line {number}: a node follows a parameter")
    params = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        if not key or not value or key.lower() in params:
            raise NetlistError(f"line {number}: cannot read parameter '{setting}'")
        params[key.lower()] = value
    return words[0], positional[:-1], positional[-1], params


def oriented(nodes, params):
    """Drain and source in sorted order, with the sided parameters swapped to follow."""
    drain, gate, source, body = nodes
    drain_side = [str(params.get(first)) for first, _ in SIDED]
    source_side = [str(params.get(second)) for _, second in SIDED]
    if drain < source or (drain == source and drain_side <= source_side):
        return (drain, gate, source, body), dict(params)
    swapped = dict(params)
    for first, second in SIDED:
        if first in params or second in params:
            swapped.pop(first, None)
            swapped.pop(second, None)
            if second in params:
                swapped[first] = params[second]
            if first in params:
                swapped[second] = params[first]
    return (source, gate, drain, body), swapped


def mosfet_models(kit):
    return {device.model for device in kit.devices.values() if device.kind in ("nmos", "pmos")}


def merge(text, models):
    """Netlist text with identical parallel instances of the MOSFET models written once with m and mult.

    Returns the text and the count of instances before and after."""
    output = []
    group_lines = {}
    groups = {}
    before = after = 0
    inside = False

    def flush():
        for key, members in groups.items():
            name, nodes, model, params = members[0]
            count = len(members)
            words = [name, *nodes, model] + [f"{k}={v}" for k, v in params.items()]
            if count > 1:
                words += [f"m={count}", f"mult={count}"]
            output[group_lines[key]] = " ".join(words)
        groups.clear()
        group_lines.clear()

    for number, line in logical_lines(text):
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError(f"line {number}: .subckt inside a subcircuit")
            inside = True
        elif lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(f"line {number}: .ends without .subckt")
            flush()
            inside = False
        if not line[:1] in ("X", "x"):
            output.append(line)
            continue
        name, nodes, model, params = parse_instance(number, line)
        if model not in models:
            output.append(line)
            continue
        if len(nodes) != 4:
            raise NetlistError(f"line {number}: {name} has {len(nodes)} nodes, a MOSFET has 4")
        if "m" in params or "mult" in params:
            raise NetlistError(f"line {number}: {name} already has a multiplier")
        before += 1
        nodes, params = oriented(nodes, params)
        key = (nodes, model, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = []
            group_lines[key] = len(output)
            output.append(None)
            after += 1
        groups[key].append((name, nodes, model, params))
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    flush()
    return "\n".join(output) + "\n", before, after


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: embrik merge KIT SOURCE TARGET", file=sys.stderr)
        return 2
    kit_name, source, target = argv[0], Path(argv[1]), Path(argv[2])
    try:
        text, before, after = merge(source.read_text(), mosfet_models(load_kit(kit_name)))
    except (OSError, NetlistError, KitError) as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"error: {source}: no MOSFET instances", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(f"{target.name}.{os.getpid()}")
    partial.write_text(f"* {target.name}: written by embrik merge from {source.name}\n" + text)
    os.replace(partial, target)
    print(f"{source}: {before} MOSFET instances written as {after}")
    return 0
