import math
import re
from pathlib import Path

import numpy as np

from . import rst
from .inputs import ToolError
from .spice import ROOT

EXTRACTED = ROOT / "build" / "extracted" / "lna.spice"
SCHEMATIC = ROOT / "cells" / "lna.spice"

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PINS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd": ("1", "2", "bulk"),
    "cap_cmim": ("plus", "minus"),
}

# Each path runs from a pin, or from a device's terminal where the net has no pin, to every
# terminal of one device on that net, with the terminals of each end shorted together.
PATHS = [
    ("RFIN", "RFIN", "XM1.g"),
    ("RFIN", "RFIN", "XCF.plus"),
    ("RFIN", "RFIN", "XRD2.2"),
    ("VSS", "VSS", "XM1.s"),
    ("VSS", "VSS", "XM5.s"),
    ("VSS", "VSS", "XMT.s"),
    ("VDD", "VDD", "XM4.s"),
    ("VDD", "VDD", "XR1.1"),
    ("VDD", "VDD", "XM2.d"),
    ("VDD", "VDD", "XRL6.1"),
    ("VDD", "VDD", "XRL7.1"),
    ("X", "XM1.d", "XM4.d"),
    ("X", "XM1.d", "XR1.2"),
    ("X", "XM1.d", "XCG2.minus"),
    ("X", "XM1.d", "XCC6.minus"),
    ("X", "XM1.d", "XRD1.1"),
    ("FB", "XM2.s", "XCF.minus"),
    ("FB", "XM2.s", "XM5.d"),
    ("OUTP", "OUTP", "XM6.d"),
    ("OUTP", "OUTP", "XRL6.2"),
    ("OUTN", "OUTN", "XM7.d"),
    ("OUTN", "OUTN", "XRL7.2"),
    ("T", "XM6.s", "XM7.s"),
    ("T", "XM6.s", "XMTC.d"),
    ("G6", "XCC6.plus", "XM6.g"),
    ("G7", "XCC7.plus", "XM7.g"),
    ("G2", "XCG2.plus", "XM2.g"),
    ("GB4", "XCB4.plus", "XM4.g"),
    ("IBIAS", "IBIAS", "XMT.g"),
    ("IBIAS", "IBIAS", "XM5.g"),
]

SWAPPED = ({"d", "s"}, {"1", "2"})


class WiringError(ToolError, ValueError):
    pass


class Device:
    def __init__(self, name, model, nodes, params):
        self.name = name
        self.model = model
        self.nodes = nodes
        self.params = params

    def nets(self):
        return [net_of(node) for node in self.nodes]


def net_of(node):
    return node.split("__", 1)[0].upper()


def read(path):
    """Devices and wire resistors of the one subcircuit in a netlist."""
    devices, resistors, _ = parse(path)
    return devices, resistors


def parse(path):
    """Devices, wire resistors and wire capacitors of the one subcircuit in a netlist."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no netlist; `signoff extract signoff/lna.toml lna` writes it")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise WiringError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    devices, resistors, capacitors = [], [], []
    inside = ended = False
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if inside or ended:
                raise WiringError(f"{path}: more than one subcircuit")
            inside = True
        elif keyword == ".ends":
            inside, ended = False, True
        elif not inside:
            raise WiringError(f"{path}: line outside the subcircuit: {line}")
        elif keyword.startswith("x"):
            words = [t for t in tokens if "=" not in t]
            model = words[-1]
            if model not in PINS or len(words) - 2 != len(PINS[model]):
                raise WiringError(f"{path}: unreadable device: {line}")
            params = {}
            for token in tokens:
                if "=" in token:
                    key, value = token.split("=", 1)
                    params[key.lower()] = value
            devices.append(Device(words[0], model, words[1:-1], params))
        elif keyword.startswith("r"):
            resistors.append((*_ends(tokens, path, line, "resistor"), _positive(tokens, path, line, "resistor")))
        elif keyword.startswith("c"):
            capacitors.append((*_ends(tokens, path, line, "capacitor"), _positive(tokens, path, line, "capacitor")))
        else:
            raise WiringError(f"{path}: unread line: {line}")
    if not ended:
        raise WiringError(f"{path}: no complete subcircuit")
    return devices, resistors, capacitors


UNITS = {"resistor": "ohm", "capacitor": "F"}


def _ends(tokens, path, line, kind):
    if len(tokens) != 4:
        raise WiringError(f"{path}: unreadable {kind}: {line}")
    return tokens[1], tokens[2]


def _positive(tokens, path, line, kind):
    try:
        value = float(tokens[3])
    except ValueError:
        raise WiringError(f"{path}: unreadable {kind}: {line}") from None
    if not (value > 0 and math.isfinite(value)):
        raise WiringError(f"{path}: {kind} of {value} {UNITS[kind]}: {line}")
    return value


def length_um(value):
    match = re.fullmatch(r"([0-9.eE+-]+)u?", value)
    if match is None:
        raise WiringError(f"unreadable length {value}")
    return float(match.group(1))


def signature(device):
    """Model, length and nets of a device, with drain and source, and the ends of a resistor,
    unordered."""
    nets = device.nets()
    if device.model in MOS:
        nets = [frozenset((nets[0], nets[2])), nets[1], nets[3]]
    elif device.model == "rppd":
        nets = [frozenset(nets[:2]), nets[2]]
    return device.model, round(length_um(device.params.get("l", "0")), 3), tuple(nets)


def match(schematic, extracted):
    """Extracted devices of each schematic device, matched on model, length and nets."""
    owners = {}
    for device in schematic:
        key = signature(device)
        if key in owners:
            raise WiringError(f"{device.name} and {owners[key]} cannot be told apart")
        owners[key] = device.name
    parts = {device.name: [] for device in schematic}
    for device in extracted:
        # A transistor with all four terminals on one net is a dummy, which LVS drops as shorted.
        if device.model in MOS and len(set(device.nets())) == 1:
            continue
        key = signature(device)
        if key not in owners:
            raise WiringError(f"extracted {device.name} ({device.model} on {', '.join(device.nets())}) has no schematic device")
        parts[owners[key]].append(device)
    missing = [name for name, found in parts.items() if not found]
    if missing:
        raise WiringError(f"no extracted device for {', '.join(missing)}")
    return parts


def terminal_nodes(parts, schematic, end):
    """Nodes of one end of a path: a pin name, or DEVICE.PIN."""
    if "." not in end:
        return {end}
    name, pin = end.split(".", 1)
    if name not in parts:
        raise WiringError(f"no device {name}")
    device = next(d for d in schematic if d.name == name)
    pins = PINS[device.model]
    if pin not in pins:
        raise WiringError(f"{device.model} has no pin {pin}")
    net = device.nets()[pins.index(pin)]
    nodes = set()
    for part in parts[name]:
        for node, part_pin in zip(part.nodes, PINS[part.model]):
            same = part_pin == pin or {pin, part_pin} in SWAPPED
            if same and net_of(node) == net:
                nodes.add(node)
    return nodes


def resistance(resistors, first, second):
    """Resistance between two sets of nodes, each set shorted together."""
    if first & second:
        return 0.0
    index = {}

    def node(name):
        if name in first:
            return 0
        if name in second:
            return 1
        return index.setdefault(name, len(index) + 2)

    edges = [(node(a), node(b), 1 / value) for a, b, value in resistors]
    size = len(index) + 2
    conductance = nodal(edges, size)

    # solve with the first set at 1 V and the second at 0 V
    inner = np.arange(2, size)
    reached = reachable(edges, size)
    if not reached[1]:
        raise WiringError("the two ends are not joined by wire")
    inner = inner[reached[inner]]
    voltage = np.zeros(size)
    voltage[0] = 1.0
    if inner.size:
        voltage[inner] = np.linalg.solve(conductance[np.ix_(inner, inner)], -conductance[np.ix_(inner, [0])].ravel())
    current = conductance[0] @ voltage
    return 1 / current


def nodal(edges, size):
    """The nodal conductance matrix of the edges (a, b, conductance) between nodes numbered below size."""
    matrix = np.zeros((size, size))
    for a, b, g in edges:
        if a != b:
            matrix[a, a] += g
            matrix[b, b] += g
            matrix[a, b] -= g
            matrix[b, a] -= g
    return matrix


def reachable(edges, size):
    neighbours = [[] for _ in range(size)]
    for a, b, _ in edges:
        neighbours[a].append(b)
        neighbours[b].append(a)
    seen = np.zeros(size, dtype=bool)
    seen[0] = True
    todo = [0]
    while todo:
        for other in neighbours[todo.pop()]:
            if not seen[other]:
                seen[other] = True
                todo.append(other)
    return seen


def report(extracted=EXTRACTED, schematic=SCHEMATIC, paths=PATHS):
    schematic_devices, _ = read(schematic)
    extracted_devices, resistors = read(extracted)
    parts = match(schematic_devices, extracted_devices)
    rows = []
    for net, start, end in paths:
        first = terminal_nodes(parts, schematic_devices, start)
        second = terminal_nodes(parts, schematic_devices, end)
        if not first or not second:
            raise WiringError(f"{net}: no terminal for {start if not first else end}")
        rows.append((net, start, end, resistance(resistors, first, second)))
    return rows


def describe(end):
    if "." not in end:
        return f"pin {end}"
    name, pin = end.split(".", 1)
    names = {"d": "drains", "g": "gates", "s": "sources", "plus": "top plate", "minus": "bottom plate",
             "1": "end 1", "2": "end 2"}
    return f"{name.removeprefix('X')} {names[pin]}"


def table(rows):
    """The rows of report() as a reStructuredText table."""
    header = ("net", "from", "to", "resistance ohm")
    cells = [(net, describe(start), describe(end), f"{value:.2f}") for net, start, end, value in rows]
    return "\n".join(rst.simple_table(header, cells))



def reduced(resistors, groups):
    """The conductance matrix between groups of nodes, each group shorted together, with every other node that the
    resistors join to them eliminated, and the row of each group. Groups that share a node share a row."""
    parent = list(range(len(groups)))

    def root(position):
        while parent[position] != position:
            position = parent[position]
        return position

    owner = {}
    for position, group in enumerate(groups):
        if not group:
            raise WiringError("a terminal has no node")
        for name in group:
            if name in owner:
                parent[root(position)] = root(owner[name])
            else:
                owner[name] = position
    roots = sorted({root(position) for position in range(len(groups))})
    row = [roots.index(root(position)) for position in range(len(groups))]
    index = {}

    def node(name):
        if name in owner:
            return row[owner[name]]
        return index.setdefault(name, len(index) + len(roots))

    edges = [(node(a), node(b), 1 / value) for a, b, value in resistors]
    size = len(index) + len(roots)
    matrix = nodal(edges, size)
    reached = reachable(edges, size)
    if not reached[:len(roots)].all():
        raise WiringError("the terminals are not all joined by wire")

    # eliminate the inner nodes that the terminals reach
    ends = np.arange(len(roots))
    inner = np.arange(len(roots), size)
    inner = inner[reached[inner]]
    found = matrix[np.ix_(ends, ends)]
    if inner.size:
        found = found - matrix[np.ix_(ends, inner)] @ np.linalg.solve(matrix[np.ix_(inner, inner)], matrix[np.ix_(inner, ends)])
    return found, row
