"""Devices of a block, flattened from the netlist that is simulated (schematic or extracted)."""

import re
from dataclasses import dataclass

import measure

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass(frozen=True)
class Device:
    name: str      # ngspice's instance path, as in @n.NAME.nsg13_lv_nmos
    model: str
    nets: tuple    # flattened net names, lower case
    params: dict


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise measure.MeasureError(f"not a number: {text}")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


def subcircuits(text):
    """{name: (ports, [instance lines])} of every .subckt, with continuation lines joined. A netlist that
    places a leaf may carry its own copy of it: copies that differ are an error (one of them is stale)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    definitions, current = [], None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
            definitions.append(current)
        elif key == ".ends":
            current = None
        elif current and key[0] == "x":
            current[2].append([w.lower() for w in words])
    found = {}
    for name, ports, instances in definitions:
        if name in found and found[name] != (ports, instances):
            raise measure.MeasureError(f"the netlist holds two different .subckt {name}")
        found[name] = (ports, instances)
    return found


def flatten(text, top, leaves, prefix=""):
    """[Device] of subcircuit top placed as instance prefix ("xcore."), descending into every subcircuit that
    the text defines; leaves are the kit's device subcircuits (sg13_lv_nmos, cap_cmim ...), kept as devices.
    The top's ports keep their own names; every other net and device takes its instance path."""
    cells = subcircuits(text)
    if top not in cells:
        raise measure.MeasureError(f"the netlist has no .subckt {top}")
    devices = []

    def walk(cell, prefix, nets):
        ports, instances = cells[cell]
        local = dict(zip(ports, nets))
        for words in instances:
            positional = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            model, pins = positional[-1].lower(), [p.lower() for p in positional[:-1]]
            wired = tuple(local.get(pin, f"{prefix}{pin}") for pin in pins)
            name = f"{prefix}{words[0].lower()}"
            if model in leaves:
                devices.append(Device(name, model, wired, params))
            elif model in cells:
                walk(model, name + ".", wired)
            else:
                raise measure.MeasureError(f"{name}: no subcircuit {model} in the netlist")

    walk(top, prefix, cells[top][0])
    return devices


def size(device, key):
    if key not in device.params:
        raise measure.MeasureError(f"{device.name} has no {key}")
    return number(device.params[key]) * (number(device.params["m"]) if "m" in device.params else 1.0)


def area(device):
    """Gate or plate area in square metres (w x l, times m)."""
    return size(device, "w") * number(device.params["l"])
