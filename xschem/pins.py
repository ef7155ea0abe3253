"""Each leaf symbol's pins against its schematic's ports: names, directions and order.

xschem takes a leaf's .subckt port order from its symbol where there is one, and no symbol pin
direction reaches the netlist, so a netlist can't show the mismatch. Usage: pins.py LEAF.sch...
"""

import re
import sys
from pathlib import Path

PORT_SYMBOLS = {"ipin.sym": "in", "opin.sym": "out", "iopin.sym": "inout"}
DIRECTIONS = {"in", "out", "inout"}
PIN_LAYER = 5

# numbers in each record of the xschem file format (a polygon gives its own), then one field {};
# a component or text has a field before its numbers too
NUMBERS = {"v": 0, "G": 0, "K": 0, "V": 0, "S": 0, "E": 0, "F": 0,
           "L": 5, "B": 5, "A": 6, "N": 4, "P": None, "C": 4, "T": 6}
LABELLED = {"C", "T"}


class ParseError(Exception):
    pass


def braced(text, start, where):
    """The text inside the braces opening at start, unescaped, and the position after them."""
    out = []
    k = start + 1
    while k < len(text):
        char = text[k]
        if char == "\\" and k + 1 < len(text):
            out.append(text[k + 1])
            k += 2
        elif char == "}":
            return "".join(out), k + 1
        elif char == "{":
            raise ParseError(f"{where}: unescaped brace inside a field")
        else:
            out.append(char)
            k += 1
    raise ParseError(f"{where}: field not closed")


def records(path):
    """(tag, numbers, fields, line) of each record of an xschem file."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParseError(f"{path}: can't read ({error})")
    if not text.startswith("v {xschem version="):
        raise ParseError(f"{path}:1: no xschem version line")
    found = []
    k = 0
    while True:
        while k < len(text) and text[k] in " \t\r\n":
            k += 1
        if k == len(text):
            return found
        line = text.count("\n", 0, k) + 1
        where = f"{path}:{line}"
        tag = text[k]
        if tag not in NUMBERS:
            raise ParseError(f"{where}: unknown record {text[k:k + 20].splitlines()[0]!r}")
        tokens = []
        k += 1
        while [kind for kind, _ in tokens].count("field") < (2 if tag in LABELLED else 1):
            while k < len(text) and text[k] in " \t":
                k += 1
            if k == len(text) or text[k] in "\r\n":
                raise ParseError(f"{where}: record {tag} ends early")
            if text[k] == "{":
                field, k = braced(text, k, where)
                tokens.append(("field", field))
            else:
                end = k
                while end < len(text) and text[end] not in " \t\r\n{":
                    end += 1
                tokens.append(("word", text[k:end]))
                k = end
        numbers, fields = shape(tag, tokens, where)
        found.append((tag, numbers, fields, line))


def shape(tag, tokens, where):
    """The numbers and fields of one record, checked against its tag's layout."""
    words = [value for kind, value in tokens if kind == "word"]
    fields = [value for kind, value in tokens if kind == "field"]
    layout = ["field"] * (tag in LABELLED) + ["word"] * len(words) + ["field"]
    if [kind for kind, _ in tokens] != layout:
        raise ParseError(f"{where}: record {tag} is not laid out as xschem writes it")
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        raise ParseError(f"{where}: record {tag} has a word that is no number: {words}")
    count = NUMBERS[tag]
    if tag == "P":
        count = 2 + 2 * int(numbers[1]) if len(numbers) > 1 else 2
    if len(numbers) != count:
        raise ParseError(f"{where}: record {tag} has {len(numbers)} numbers, not {count}")
    return numbers, fields


def attributes(field, where):
    """{key: value} of an attribute field: key=value or key="value" separated by white space."""
    found = {}
    k = 0
    while True:
        while k < len(field) and field[k].isspace():
            k += 1
        if k == len(field):
            return found
        match = re.compile(r"[^\s=]+=").match(field, k)
        if not match:
            raise ParseError(f"{where}: attribute without a value: {field[k:].split()[0]!r}")
        key = match.group()[:-1]
        k = match.end()
        if k < len(field) and field[k] == '"':
            end = k + 1
            while end < len(field) and (field[end] != '"' or field[end - 1] == "\\"):
                end += 1
            if end == len(field):
                raise ParseError(f"{where}: quote not closed in {key}")
            value = field[k + 1:end].replace('\\"', '"')
            k = end + 1
        else:
            end = k
            while end < len(field) and not field[end].isspace():
                end += 1
            value = field[k:end]
            k = end
            if '"' in value:
                raise ParseError(f"{where}: stray quote in {key}={value}")
        if key in found:
            raise ParseError(f"{where}: {key} given twice")
        found[key] = value


def symbol_pins(path):
    """[(name, dir)] of a subcircuit symbol's pin boxes, in file order (the netlist's)."""
    pins = []
    kind = None
    for tag, numbers, fields, line in records(path):
        where = f"{path}:{line}"
        if tag == "K":
            kind = attributes(fields[0], where)
        if tag != "B" or numbers[0] != PIN_LAYER:
            continue
        pin = attributes(fields[0], where)
        for key in ("name", "dir", "pinnumber"):
            if not pin.get(key):
                raise ParseError(f"{where}: pin box without {key}")
        if pin["dir"] not in DIRECTIONS:
            raise ParseError(f"{where}: pin {pin['name']} has dir={pin['dir']}")
        if pin["pinnumber"] != str(len(pins) + 1):
            raise ParseError(f"{where}: pin {pin['name']} has pinnumber={pin['pinnumber']}, "
                             f"its place is {len(pins) + 1}")
        if pin["name"] in [name for name, _ in pins]:
            raise ParseError(f"{where}: pin {pin['name']} twice")
        pins.append((pin["name"], pin["dir"]))
    if kind is None or kind.get("type") != "subcircuit" or "@pinlist" not in kind.get("format", ""):
        raise ParseError(f"{path}: no K record with type=subcircuit and @pinlist in its format")
    if not pins:
        raise ParseError(f"{path}: no pin boxes")
    return pins


def schematic_ports(path):
    """[(lab, dir)] of a schematic's ipin, opin and iopin instances, in file order."""
    ports = []
    for tag, numbers, fields, line in records(path):
        symbol = Path(fields[0]).name if tag == "C" else None
        if symbol not in PORT_SYMBOLS:
            continue
        where = f"{path}:{line}"
        label = attributes(fields[1], where).get("lab")
        if not label:
            raise ParseError(f"{where}: {symbol} without lab")
        if label in [name for name, _ in ports]:
            raise ParseError(f"{where}: port {label} twice")
        ports.append((label, PORT_SYMBOLS[symbol]))
    if not ports:
        raise ParseError(f"{path}: no ipin, opin or iopin")
    return ports


def mismatches(schematic):
    """What differs between a schematic's ports and its symbol's pins, as messages."""
    symbol = schematic.with_suffix(".sym")
    if not symbol.exists():
        return [f"{symbol}: missing (the symbol of {schematic})"]
    try:
        ports = schematic_ports(schematic)
        pins = symbol_pins(symbol)
    except ParseError as error:
        return [str(error)]
    port_dirs, pin_dirs = dict(ports), dict(pins)
    found = [f"{symbol}: no pin {name} (a port of {schematic})" for name in port_dirs if name not in pin_dirs]
    found += [f"{symbol}: pin {name} is no port of {schematic}" for name in pin_dirs if name not in port_dirs]
    found += [f"{symbol}: pin {name} dir={pin_dirs[name]}, {schematic} has {port_dirs[name]}"
              for name in pin_dirs if name in port_dirs and pin_dirs[name] != port_dirs[name]]
    if not found and [name for name, _ in pins] != [name for name, _ in ports]:
        order = next(k for k, (pin, port) in enumerate(zip(pins, ports)) if pin[0] != port[0])
        found.append(f"{symbol}: pin {order + 1} is {pins[order][0]}, port {order + 1} of {schematic} "
                     f"is {ports[order][0]}")
    return found


def main(paths):
    if not paths:
        print("pins.py: no schematics given")
        return 2
    found = [message for path in paths for message in mismatches(Path(path))]
    for message in found:
        print(message)
    if not found:
        print("pins match:", " ".join(Path(path).stem for path in paths))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
