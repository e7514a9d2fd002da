import re
from pathlib import Path
from typing import NamedTuple

PREFIX = "sky130_fd_pr__"

# models that the layout draws, and their kind
MODELS = {
    "nfet_01v8": "nfet",
    "nfet_01v8_lvt": "nfet",
    "pfet_01v8": "pfet",
    "res_high_po": "res",
    "cap_mim_m3_1": "cap",
}

# nodes in netlist order: drain gate source body, two ends and body, top and bottom plate
NODES = {"nfet": 4, "pfet": 4, "res": 3, "cap": 2}

# junction areas and perimeters follow from the drawing, so they are not read
IGNORED = {"ad", "as", "pd", "ps"}


class NetlistError(Exception):
    pass


class Device(NamedTuple):
    model: str
    w: float
    l: float
    count: int
    nets: tuple

    @property
    def kind(self):
        return MODELS[self.model]


class Cell(NamedTuple):
    ports: list
    lines: list


def logical_lines(path):
    """(line number, text) of every statement, continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        raw = re.split(r"[;$]", raw, maxsplit=1)[0].strip().lower()
        if not raw or raw.startswith("*"):
            continue
        if raw.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1][1] += " " + raw[1:]
        else:
            lines.append([number, raw])
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in lines]


def read_cells(paths):
    cells = {}
    for path in paths:
        cell = None
        for number, line in logical_lines(path):
            where = f"{path}:{number}"
            words = line.split()
            if words[0] == ".subckt":
                if cell:
                    raise NetlistError(f"{where}: .subckt inside {cell}")
                if len(words) < 2:
                    raise NetlistError(f"{where}: .subckt without a name")
                cell, ports = words[1], words[2:]
                if cell in cells:
                    raise NetlistError(f"{where}: {cell} is defined twice")
                if len(set(ports)) != len(ports) or any("=" in port for port in ports):
                    raise NetlistError(f"{where}: can't read the ports of {cell}")
                cells[cell] = Cell(ports, [])
            elif words[0] == ".ends":
                if not cell:
                    raise NetlistError(f"{where}: .ends without .subckt")
                cell = None
            elif words[0] == ".end" and not cell:
                break
            elif not cell:
                raise NetlistError(f"{where}: '{line}' stands outside a .subckt")
            elif not words[0].startswith("x"):
                raise NetlistError(f"{where}: '{words[0]}' in {cell} is no subcircuit instance")
            elif any(words[0] == other[0] for _, other in cells[cell].lines):
                raise NetlistError(f"{where}: {words[0]} appears twice in {cell}")
            else:
                cells[cell].lines.append((where, words))
        if cell:
            raise NetlistError(f"{path}: {cell} has no .ends")
    return cells


def number(where, name, key, text):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"{where}: {name}: can't read {key}={text}") from None
    if not value > 0:
        raise NetlistError(f"{where}: {name}: {key}={text} is not positive")
    return value


def read_device(where, words, cells):
    """A Device, or (cell, nodes) for an instance of another cell."""
    name = words[0]
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    nodes = words[1:first]
    if not nodes:
        raise NetlistError(f"{where}: {name}: no model")
    model = nodes.pop()
    params = {}
    for word in words[first:]:
        key, _, value = word.partition("=")
        if not key or not value or "=" in value or key in params:
            raise NetlistError(f"{where}: {name}: can't read '{word}'")
        params[key] = value

    if model in cells:
        if params:
            raise NetlistError(f"{where}: {name}: parameters on an instance of {model}")
        if len(nodes) != len(cells[model].ports):
            raise NetlistError(f"{where}: {name}: {len(nodes)} nodes for the "
                               f"{len(cells[model].ports)} ports of {model}")
        return model, nodes

    short = model.removeprefix(PREFIX)
    if not model.startswith(PREFIX) or short not in MODELS:
        raise NetlistError(f"{where}: {name}: unknown model {model}")
    expected = NODES[MODELS[short]]
    if len(nodes) != expected:
        raise NetlistError(f"{where}: {name}: {len(nodes)} nodes for the {expected} of {short}")
    unknown = sorted(set(params) - IGNORED - {"w", "l", "m", "mult"})
    if unknown:
        raise NetlistError(f"{where}: {name}: unknown parameter {unknown[0]}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {name}: no {key}")
    counts = set()
    for key in ("m", "mult"):
        if key in params:
            value = number(where, name, key, params[key])
            if value != int(value):
                raise NetlistError(f"{where}: {name}: {key}={params[key]} is no whole number")
            counts.add(int(value))
    if len(counts) > 1:
        raise NetlistError(f"{where}: {name}: m and mult differ")
    return Device(short, number(where, name, "w", params["w"]),
                  number(where, name, "l", params["l"]), counts.pop() if counts else 1,
                  tuple(nodes))


def flatten(paths, top):
    """Every device of the cell top, by its flat name, in netlist order."""
    cells = read_cells(paths)
    if top not in cells:
        raise NetlistError(f"no .subckt {top} in {', '.join(str(path) for path in paths)}")
    devices = {}

    def expand(cell, prefix, nets, above):
        if cell in above:
            raise NetlistError(f"{cell} contains itself")
        ports = cells[cell].ports

        def net(node):
            return nets[ports.index(node)] if node in ports else prefix + node

        for where, words in cells[cell].lines:
            name = prefix + words[0]
            device = read_device(where, words, cells)
            if isinstance(device, Device):
                devices[name] = device._replace(nets=tuple(net(node) for node in device.nets))
            else:
                inner, nodes = device
                expand(inner, name + ".", [net(node) for node in nodes], above + [cell])

    expand(top, "", cells[top].ports, [])
    return devices
