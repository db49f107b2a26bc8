import importlib
import os
import traceback

import klayout.db as db

# All lengths are integer nanometres, the database unit of the kit.

NETLIST = globals().get("netlist", "cells/lna.spice")
GDS = globals().get("gds", "build/gds/lna.gds")
TOP = "lna"

# stub and track widths of the nets that carry current or signal, in nm
WIDTHS = {
    "VDD": (3000, 4000),
    "VSS": (6000, 8000),
    "RFIN": (3000, 3000),
    "X": (2000, 2000),
    "FB": (2000, 2000),
    "T": (4000, 4000),
    "TM": (2000, 2000),
    "OUTP": (1500, 1500),
    "OUTN": (1500, 1500),
    "G6": (2000, 2000),
    "G7": (2000, 2000),
    "G2": (1000, 1000),
    "IBIAS": (1500, 1500),
}

# X is the gain node and the input stage multiplies its coupling to RFIN, so both keep wider
# gaps to other wires than the rest.
QUIET_NETS = {"RFIN", "X"}

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
    "PolyRes": (128, 0),
}

METALS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}

# via between metal n and n + 1: name, size, space, enclosure by both metals
VIAS = {
    1: ("Via1", 190, 290, 50),
    2: ("Via2", 190, 290, 50),
    3: ("Via3", 190, 290, 50),
    4: ("Via4", 190, 290, 50),
    5: ("TopVia1", 420, 420, 420),
}

GRID = 5

# routing sizes
STUB_WIDTH = 500
TRACK_WIDTH = 500
TRACK_GAP = 400
QUIET_GAP = 1500
QUIET_RUN = 10000
TRACK_END_GAP = 1000
CHANNEL_MARGIN = 800
TERMINAL_HEIGHT = 1500
LANE_GAP = 300

# placement gaps
BLOCK_GAP = 1000
ROW_GAP = 2500
RISER_GAP = 2000

# transistor block
GATE_LANE_GAP = 400
POLY_BAR = 440
POLY_OVERHANG = 100
TAP_GAP = 1000
TAP_OVERHANG = 300
BULK_LANE_GAP = 400
SOURCE_GAP = 300
SOURCE_BAR = 1200
SOURCE_EXIT_SPAN = 15000
EXIT_GAP = 1000
DRAIN_INSET = 250
DRAIN_PAD = 210
DRAIN_FINGER = 200
DRAIN_VIA_HEIGHT = 770
DRAIN_GAP = 500
DRAIN_BAR = 600
DRAIN_STUB_PITCH = 10000
WELL_MARGIN = 600

# input core and converter blocks
STRAP = 210
BAND_GAP = 1000
INPUT_SOURCE_SHARE = 0.72
GATE_STRAP = 1200
STRAPPED_POLY_BAR = 700
STRAP_CLEAR = 300
BUS = 3000
BUS_OVERHANG = 500
TAP_STRIP = 780
LANE_CLEAR = 1500
RF_LANE = 4000
SUPPLY_LANE = 3000
BIAS_LANE = 1000
CORE_GAP = 2000
PIN = 2000
VIA_CLEAR = 300
LANDING = 2200
PAIR_GAP = 2000
TAP_BUS = 1500
BUS_CLEAR = 1000

# capacitor block
CAP_TAB = 2200
CAP_PAD_GAP = 800
CAP_PAD = 3600
X_STRAP = 2000
PAD_METAL = 500
X_BAND = 2000
X_STRAP_PITCH = 8000
COUPLING_GAP = 1000
GATE_COLUMN = 3000
RESISTOR_GAP = 600
RAIL_GAP = 600
RAIL = 2000


class Device:
    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model
        self.nets = nets
        self.params = params


class Terminal:
    def __init__(self, net, x1, x2, level):
        self.net = net
        self.x1 = x1
        self.x2 = x2
        self.level = level


class Block:
    """A device, or a group drawn together, with its taps and stubs, drawn facing down: every
    terminal ends on the bottom edge."""

    def __init__(self, cell, bottom):
        self.cell = cell
        self.bottom = bottom
        self.terminals = []
        self.facing_down = True
        self.x = 0
        self.edge = 0
        self.pins = {}
        self.trans = None
        self.anchors = {}

    def box(self):
        box = self.cell.bbox()
        return db.Box(box.left, self.bottom, box.right, box.top)

    def width(self):
        return self.box().width()

    def height(self):
        return self.box().height()

    def world_x(self, x1, x2):
        box = self.box()
        return self.x + x1 - box.left, self.x + x2 - box.left


class Track:
    def __init__(self, net, x1, x2):
        self.net = net
        self.x1 = x1
        self.x2 = x2
        self.y1 = None
        self.y2 = None


# netlist model: PCell, nets in netlist order, parameters handed to the PCell as written
MODELS = {
    "sg13_lv_nmos": ("nmos", ("D", "G", "S", "B"), ("w", "l", "ng")),
    "sg13_lv_pmos": ("pmos", ("D", "G", "S", "B"), ("w", "l", "ng")),
    "rppd": ("rppd", ("1", "2", "bulk"), ("w", "l", "b", "ps")),
    "cap_cmim": ("cmim", ("PLUS", "MINUS"), ("w", "l")),
}


def read_netlist(path, cell_name):
    lines = []
    for raw in open(path):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    ports = None
    devices = []
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and tokens[1] == cell_name:
            ports = tokens[2:]
        elif keyword == ".ends" and ports is not None:
            break
        elif ports is not None and keyword.startswith("x"):
            words = [t for t in tokens if "=" not in t]
            params = dict(t.split("=", 1) for t in tokens if "=" in t)
            name, model = words[0], words[-1]
            if model not in MODELS:
                raise ValueError(f"{name}: no layout for model {model}")
            _, pins, known = MODELS[model]
            if len(words) - 2 != len(pins):
                raise ValueError(f"{name}: expected {len(pins)} nets")
            unknown = set(params) - set(known)
            if unknown:
                raise ValueError(f"{name}: cannot draw parameter {', '.join(sorted(unknown))}")
            devices.append(Device(name, model, dict(zip(pins, words[1:-1])), params))
    if ports is None:
        raise ValueError(f"no subcircuit {cell_name} in {path}")
    return ports, devices


def snap(value):
    return value // GRID * GRID


def stub_width(net):
    return WIDTHS.get(net, (STUB_WIDTH, TRACK_WIDTH))[0]


def track_width(net):
    return WIDTHS.get(net, (STUB_WIDTH, TRACK_WIDTH))[1]


def end_gap(a, b):
    return QUIET_GAP if a in QUIET_NETS or b in QUIET_NETS else TRACK_END_GAP


# drawing helpers

def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def spans(lo, hi, size, space, enclosure):
    room = hi - lo - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        raise ValueError(f"no room for a via between {lo} and {hi}")
    used = count * size + (count - 1) * space
    start = lo + enclosure + snap((room - used) // 2)
    return [(start + i * (size + space), start + i * (size + space) + size) for i in range(count)]


def vias(cell, level, x1, y1, x2, y2):
    name, size, space, enclosure = VIAS[level]
    for a, b in spans(x1, x2, size, space, enclosure):
        for c, d in spans(y1, y2, size, space, enclosure):
            rect(cell, name, a, c, b, d)


def metal(cell, x1, y1, x2, y2, low, high):
    for level in range(low, high + 1):
        rect(cell, METALS[level], x1, y1, x2, y2)


def stack(cell, x1, y1, x2, y2, low, high):
    metal(cell, x1, y1, x2, y2, low, high)
    for level in range(low, high):
        vias(cell, level, x1, y1, x2, y2)


def lane(cell, x1, bottom, x2, top, low, high, via_top=None):
    """A vertical wire on metals low to high from a block's bottom edge. Its vias keep clear of
    the terminal, where the router stacks its own, and end at via_top."""
    metal(cell, x1, bottom, x2, top, low, high)
    for level in range(low, high):
        vias(cell, level, x1, bottom + TERMINAL_HEIGHT + VIA_CLEAR, x2, top if via_top is None else via_top)


def shapes_of(cell, layer):
    return db.Region(cell.begin_shapes_rec(LAYER[layer])).merged()


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise ValueError(f"SG13_dev has no PCell {name}")
    return cell


def place(parent, child, x, y):
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))


# transistor

def tap(cell, model, x, y, width):
    # An ntap1 under 1 um across fails NBL.a, so the strip is drawn 1 um tall.
    if model == "pmos":
        tap_cell = pcell("ntap1", w=f"{width / 1000:g}u", l="1u")
    else:
        tap_cell = pcell("ptap1", w=f"{width / 1000:g}u", l="0.78u")
    place(cell, tap_cell, x, y)
    activ = shapes_of(tap_cell, "Activ").bbox().moved(x, y)
    metal = shapes_of(tap_cell, "Metal1").bbox().moved(x, y)
    return activ, metal


def mos_block(device):
    nets = device.nets
    cell = layout.create_cell(device.name)
    model = MODELS[device.model][0]
    mos = pcell(model, **device.params)
    place(cell, mos, 0, 0)

    activ = shapes_of(mos, "Activ").bbox()
    height = activ.height()
    strips = sorted((b.left, b.right) for b in (p.bbox() for p in shapes_of(mos, "Metal1").each())
                    if b.bottom <= activ.bottom and b.top >= activ.top)
    gates = sorted((p.bbox() for p in shapes_of(mos, "GatPoly").each()), key=lambda b: b.left)
    if len(strips) != len(gates) + 1:
        raise ValueError(f"{device.name}: unexpected PCell geometry")
    if height < DRAIN_INSET + DRAIN_VIA_HEIGHT:
        raise ValueError(f"{device.name}: fingers too narrow for the drain vias")
    sources = strips[0::2]
    drains = strips[1::2]
    first = strips[0][0]
    last = strips[-1][1]
    shared_source = nets["S"] == nets["B"]

    source_top = -SOURCE_GAP
    source_bottom = source_top - SOURCE_BAR
    drain_top = source_bottom - DRAIN_GAP
    drain_bottom = drain_top - DRAIN_BAR
    bottom = drain_bottom - TERMINAL_HEIGHT
    block = Block(cell, bottom)

    # drain fingers and bar
    # Each drain strip drops on Metal2 across the source bar to a drain bar below it, so that
    # drain and source metal meet only where the fingers cross the bar.
    # The strips are too narrow for a Via1. They are widened only to its side enclosure, the
    # end enclosure running along the strip, to keep them off the gates and sources beside them.
    fingers = []
    pad_top = DRAIN_INSET + DRAIN_VIA_HEIGHT
    via = VIAS[1][1]
    for x1, x2 in drains:
        middle = (x1 + x2) // 2
        rect(cell, "Metal1", middle - DRAIN_PAD // 2, DRAIN_INSET, middle + DRAIN_PAD // 2, pad_top)
        for y1, y2 in spans(DRAIN_INSET, pad_top, *VIAS[1][1:]):
            rect(cell, "Via1", middle - via // 2, y1, middle + via // 2, y2)
        finger = (middle - DRAIN_FINGER // 2, middle + DRAIN_FINGER // 2)
        rect(cell, "Metal2", finger[0], drain_top, finger[1], pad_top)
        fingers.append(finger)
    half = stub_width(nets["D"]) // 2
    middle = (fingers[0][0] + fingers[-1][1]) // 2
    drain_left = min(fingers[0][0], snap(middle - half))
    drain_right = max(fingers[-1][1], drain_left + 2 * half)
    rect(cell, "Metal2", drain_left, drain_bottom, drain_right, drain_top)

    # drain stubs
    count = max(1, round((drain_right - drain_left) / DRAIN_STUB_PITCH))
    for i in range(count):
        middle = snap(drain_left + (drain_right - drain_left) * (2 * i + 1) // (2 * count))
        middle = min(max(middle, drain_left + half), drain_right - half)
        rect(cell, "Metal2", middle - half, bottom, middle + half, drain_bottom)
        block.terminals.append(Terminal(nets["D"], middle - half, middle + half, 2))

    # source bar and exits
    # A long bar has an exit at each end, and the gate stub moves out past the left one.
    for x1, x2 in sources:
        rect(cell, "Metal1", x1, source_top, x2, 0)
    source_left = first
    source_right = last
    width = stub_width(nets["S"])
    if last - first > SOURCE_EXIT_SPAN:
        exit_right = drain_left - EXIT_GAP
        exit_left = exit_right - width
        vias(cell, 1, exit_left, source_bottom, exit_right, source_top)
        rect(cell, "Metal2", exit_left, bottom, exit_right, source_top)
        block.terminals.append(Terminal(nets["S"], exit_left, exit_right, 2))
        source_left = exit_left
    lane = drain_right + EXIT_GAP
    if not shared_source:
        vias(cell, 1, lane, source_bottom, lane + width, source_top)
        rect(cell, "Metal2", lane, bottom, lane + width, source_top)
        block.terminals.append(Terminal(nets["S"], lane, lane + width, 2))
        source_right = lane + width
        lane += width + BULK_LANE_GAP

    # gate bar and stub
    poly_bottom = gates[0].top
    poly_top = poly_bottom + POLY_BAR
    poly_left = gates[0].left - POLY_OVERHANG
    poly_right = gates[-1].right + POLY_OVERHANG
    rect(cell, "GatPoly", poly_left, poly_bottom, poly_right, poly_top)
    contact_y = (poly_bottom + poly_top) // 2
    for gate in gates:
        middle = snap(gate.center().x)
        rect(cell, "Cont", middle - 80, contact_y - 80, middle + 80, contact_y + 80)
    gate_right = min(activ.left - GATE_LANE_GAP, source_left - LANE_GAP, drain_left - LANE_GAP)
    gate_left = gate_right - stub_width(nets["G"])
    rect(cell, "Metal1", gate_left, poly_bottom + 70, poly_right, poly_top - 70)
    vias(cell, 1, gate_left, poly_bottom + 70, gate_right, poly_top - 70)
    rect(cell, "Metal2", gate_left, bottom, gate_right, poly_top - 70)
    block.terminals.append(Terminal(nets["G"], gate_left, gate_right, 2))

    # bulk tap and stub
    # The tap runs along the far side so that every finger stays within latch-up distance
    # however wide the device is. A source on the bulk net joins the bulk stub.
    bulk_left = max(lane, activ.right + BULK_LANE_GAP)
    bulk_right = bulk_left + stub_width(nets["B"])
    if shared_source:
        source_right = bulk_right
        vias(cell, 1, bulk_left, source_bottom, bulk_right, source_top)
    rect(cell, "Metal1", source_left, source_bottom, source_right, source_top)
    tap_left = gate_left
    tap_right = bulk_right + TAP_OVERHANG
    tap_activ, metal = tap(cell, model, tap_left, poly_top + TAP_GAP, tap_right - tap_left)
    vias(cell, 1, bulk_left, metal.bottom, bulk_right, metal.top)
    rect(cell, "Metal2", bulk_left, bottom, bulk_right, metal.top)
    block.terminals.append(Terminal(nets["B"], bulk_left, bulk_right, 2))

    # one well over device and tap
    if model == "pmos":
        well = mos.bbox() + tap_activ.enlarged(WELL_MARGIN, WELL_MARGIN)
        rect(cell, "NWell", well.left, well.bottom, well.right, well.top)
    return block


# strapped transistors

def strap_fingers(cell, mos, x, y, source_low, source_share=0.5, drain_top=4):
    """Strap every finger of a transistor placed at (x, y) to Metal2, and join the sources in
    one part of the fingers' height and the drains in the other, on Metal3 and the metals up
    to Metal4 for the sources and to drain_top for the drains. Returns the bands as (source,
    drain) boxes and the gates."""
    place(cell, mos, x, y)
    activ = shapes_of(mos, "Activ").bbox().moved(x, y)
    strips = sorted({(b.left + x, b.right + x) for b in (p.bbox() for p in shapes_of(mos, "Metal1").each())
                     if b.height() >= activ.height()})
    gates = sorted((p.bbox().moved(x, y) for p in shapes_of(mos, "GatPoly").each()), key=lambda b: b.left)
    if len(strips) != len(gates) + 1:
        raise ValueError(f"{mos.name}: unexpected PCell geometry")

    bottom, top = activ.bottom, activ.top
    share = source_share if source_low else 1 - source_share
    middle = snap(bottom + round((top - bottom) * share))
    low = db.Box(activ.left, bottom, activ.right, middle - BAND_GAP // 2)
    high = db.Box(activ.left, middle + BAND_GAP // 2, activ.right, top)
    source_band, drain_band = (low, high) if source_low else (high, low)

    # The strips are widened only to the side enclosure of Via1, to keep them off the gates.
    # Each strip rises to Metal2 only under its own band, so that no Metal2 of the drain runs
    # beside Metal2 of the source.
    via = VIAS[1][1]
    for index, (x1, x2) in enumerate(strips):
        centre = (x1 + x2) // 2
        left, right = centre - STRAP // 2, centre + STRAP // 2
        band = source_band if index % 2 == 0 else drain_band
        rect(cell, "Metal1", left, band.bottom, right, band.top)
        rect(cell, "Metal2", left, band.bottom, right, band.top)
        for level in (1, 2):
            for y1, y2 in spans(band.bottom, band.top, *VIAS[level][1:]):
                rect(cell, VIAS[level][0], centre - via // 2, y1, centre + via // 2, y2)

    stack(cell, source_band.left, source_band.bottom, source_band.right, source_band.top, 3, 4)
    stack(cell, drain_band.left, drain_band.bottom, drain_band.right, drain_band.top, 3, drain_top)
    return source_band, drain_band, gates


def gate_strap(cell, gates, y, below, left, right):
    """Poly bar across the gate ends on one side, a contact on every finger, and a Metal1 and
    Metal2 strap over it reaching from left to right."""
    if below:
        poly_top = y
        poly_bottom = y - STRAPPED_POLY_BAR
        strap_top = poly_top - 70
        strap_bottom = poly_bottom - GATE_STRAP
    else:
        poly_bottom = y
        poly_top = y + STRAPPED_POLY_BAR
        strap_bottom = poly_bottom + 70
        strap_top = poly_top + GATE_STRAP
    rect(cell, "GatPoly", gates[0].left - POLY_OVERHANG, poly_bottom, gates[-1].right + POLY_OVERHANG, poly_top)

    # two contacts on every finger
    for contact_y in (poly_bottom + 150, poly_top - 150):
        for gate in gates:
            centre = snap(gate.center().x)
            rect(cell, "Cont", centre - 80, contact_y - 80, centre + 80, contact_y + 80)
    rect(cell, "Metal1", left, strap_bottom, right, strap_top)

    # Metal2 and the vias stay a strip's gap clear of the fingers' own Metal2.
    if below:
        metal2 = db.Box(left, strap_bottom, right, strap_top - STRAP_CLEAR)
        via_box = db.Box(left, strap_bottom, right, poly_bottom)
    else:
        metal2 = db.Box(left, strap_bottom + STRAP_CLEAR, right, strap_top)
        via_box = db.Box(left, poly_top, right, strap_top)
    rect(cell, "Metal2", metal2.left, metal2.bottom, metal2.right, metal2.top)
    vias(cell, 1, via_box.left, via_box.bottom, via_box.right, via_box.top)
    return metal2


def core_block(m1, m4, decoupling):
    """M1 over a VSS bus and under M4, their drain bands joined by straps across the gap between
    them, and M4 under a VDD bus. M4's gate decoupling capacitor lies over M4 and its bus.
    RFIN, VDD and M4's gate leave by lanes left of the devices. X leaves at the right end of
    M4's drain band, where the anchor x starts, for the block around this one to take on."""
    if (m1.nets["S"], m1.nets["B"], m4.nets["S"], m4.nets["B"]) != ("VSS", "VSS", "VDD", "VDD"):
        raise ValueError("the core needs M1's source on VSS and M4's on VDD")
    if m1.nets["D"] != m4.nets["D"]:
        raise ValueError("the core needs M1 and M4 on one drain net")
    if (decoupling.nets["PLUS"], decoupling.nets["MINUS"]) != (m4.nets["G"], "VDD"):
        raise ValueError("the core's capacitor must hold M4's gate to VDD")
    gate, drain, bleed = m1.nets["G"], m1.nets["D"], m4.nets["G"]
    cell = layout.create_cell("core")
    nmos = pcell("nmos", **m1.params)
    pmos = pcell("pmos", **m4.params)
    width1 = shapes_of(nmos, "Activ").bbox().width()
    width4 = shapes_of(pmos, "Activ").bbox().width()
    height = shapes_of(nmos, "Activ").bbox().height()

    # M1 and its gate strap
    m1x, m1y = 0, 0
    # M1's sources take most of each finger, because their wires degenerate M1 and its drain
    # wires only add to the load. The drains are joined on Metal3 alone, to keep X's
    # capacitance low.
    source1, drain1, gates1 = strap_fingers(cell, nmos, m1x, m1y, source_low=True, source_share=INPUT_SOURCE_SHARE,
                                            drain_top=3)
    lane_right = m1x - BUS_OVERHANG - LANE_CLEAR
    lane_left = lane_right - RF_LANE
    strap2 = gate_strap(cell, gates1, gates1[0].bottom, True, lane_left, m1x + width1)
    rect(cell, "Metal3", lane_left, strap2.bottom, m1x + width1, strap2.top)
    vias(cell, 2, lane_left, strap2.bottom, m1x + width1, strap2.top)

    # VSS bus with the substrate tap under it
    bus_top = strap2.bottom - 2 * STRAP_CLEAR
    bus_bottom = bus_top - BUS
    bus_left, bus_right = m1x - BUS_OVERHANG, m1x + width1 + BUS_OVERHANG
    tap(cell, "nmos", bus_left, bus_bottom + (BUS - TAP_STRIP) // 2, bus_right - bus_left)
    stack(cell, bus_left, bus_bottom, bus_right, bus_top, 1, 5)

    # sources down to the bus on Metal4 and Metal5, above the gate strap
    rect(cell, "Metal4", source1.left, bus_bottom, source1.right, source1.top)
    rect(cell, "Metal5", source1.left, bus_bottom, source1.right, source1.top)
    vias(cell, 4, source1.left, source1.bottom, source1.right, source1.top)

    # M4 above M1
    m4y = m1y + height + CORE_GAP
    m4x = m1x + (width1 - width4) // 2
    source4, drain4, gates4 = strap_fingers(cell, pmos, m4x, m4y, source_low=False, drain_top=3)
    # The supply lane runs left of M4, and the gate's lane and landing left of that and of M1's input lane.
    supply_right = min(m4x, lane_left) - LANE_CLEAR
    supply_left = supply_right - SUPPLY_LANE
    gate_left = min(supply_left - LANE_CLEAR - LANDING, lane_left - LANE_CLEAR - BIAS_LANE)
    strap4 = gate_strap(cell, gates4, gates4[0].top, False, gate_left, m4x + width4)

    # X leaves past the end of M4's drain band, because M4's source band lies right above it.
    x_right = max(m1x + width1, m4x + width4)
    rect(cell, "Metal3", drain4.right - STRAP, drain4.bottom, x_right + BAND_GAP, drain4.top)

    # straps between the drain bands
    joined = db.Box(max(drain1.left, drain4.left), drain1.top, min(drain1.right, drain4.right), drain4.bottom)
    count = max(2, round(joined.width() / X_STRAP_PITCH))
    for index in range(count):
        centre = snap(joined.left + (joined.width() - X_STRAP) * index // (count - 1)) + X_STRAP // 2
        rect(cell, "Metal3", centre - X_STRAP // 2, joined.bottom, centre + X_STRAP // 2, joined.top)

    # VDD bus with the well tap under it
    vdd_bottom = strap4.top + 2 * STRAP_CLEAR
    vdd_top = vdd_bottom + BUS
    vdd_left, vdd_right = m4x - BUS_OVERHANG, m4x + width4 + BUS_OVERHANG
    well_activ, _ = tap(cell, "pmos", vdd_left, vdd_bottom + (BUS - TAP_STRIP) // 2, vdd_right - vdd_left)
    stack(cell, vdd_left, vdd_bottom, vdd_right, vdd_top, 1, 4)
    metal(cell, supply_left, vdd_bottom, vdd_left, vdd_top, 3, 4)
    rect(cell, "Metal3", source4.left, source4.top, source4.right, vdd_bottom)
    rect(cell, "Metal4", source4.left, source4.top, source4.right, vdd_bottom)
    well = shapes_of(pmos, "NWell").bbox().moved(m4x, m4y) + well_activ
    well = well.enlarged(WELL_MARGIN, WELL_MARGIN)
    rect(cell, "NWell", well.left, well.bottom, well.right, well.top)

    # gate decoupling over M4's sources and the VDD bus, its top plate strapped to the gate
    cap = pcell("cmim", **decoupling.params)
    plate = shapes_of(cap, "Metal5").bbox()
    cap_x = m4x + (width4 - plate.width()) // 2 - plate.left
    cap_y = source4.bottom - plate.bottom
    # A capacitor wider than M4 moves right, clear of the gate's landing.
    cap_x += max(0, gate_left + LANDING + LANE_CLEAR - (cap_x + plate.left))
    place(cell, cap, cap_x, cap_y)
    plate = plate.moved(cap_x, cap_y)
    top_plate = shapes_of(cap, "TopMetal1").bbox().moved(cap_x, cap_y)
    vias(cell, 4, max(plate.left, m4x), source4.bottom, min(plate.right, m4x + width4), vdd_top)
    landing = db.Box(gate_left, strap4.top - LANDING, gate_left + LANDING, strap4.top)
    stack(cell, landing.left, landing.bottom, landing.right, landing.top, 2, 6)
    rect(cell, "TopMetal1", landing.left, landing.bottom, top_plate.left + LANDING, landing.top)

    # lanes down to the terminals
    bottom = bus_bottom - TERMINAL_HEIGHT - VIA_CLEAR
    block = Block(cell, bottom)
    lane(cell, lane_left, bottom, lane_right, strap2.top, 2, 3, via_top=strap2.bottom - VIA_CLEAR)
    metal(cell, bus_left, bottom, bus_right, bus_top, 2, 4)
    lane(cell, supply_left, bottom, supply_right, vdd_top, 3, 4)
    rect(cell, "Metal2", gate_left, bottom, gate_left + BIAS_LANE, strap4.top)
    block.terminals += [
        Terminal(bleed, gate_left, gate_left + BIAS_LANE, 2),
        Terminal("VDD", supply_left, supply_right, 3),
        Terminal(gate, lane_left, lane_right, 2),
        Terminal("VSS", bus_left, bus_right, 2),
    ]

    # pins where the current enters the devices
    centre = m1x + width1 // 2
    block.pins = {
        "VSS": db.Box(centre - PIN // 2, bus_bottom, centre + PIN // 2, bus_top),
        gate: db.Box(lane_left, strap2.bottom, lane_right, strap2.top),
        "VDD": db.Box(m4x + width4 // 2 - PIN // 2, vdd_bottom, m4x + width4 // 2 + PIN // 2, vdd_top),
    }
    block.anchors = {
        "x": db.Box(x_right + BAND_GAP, drain4.bottom, x_right + BAND_GAP, drain4.bottom + X_BAND),
        "vdd": db.Box(vdd_left, vdd_bottom, vdd_right, vdd_top),
        "right": max(cell.bbox().right, x_right),
    }
    return block


# converter pair

def resistor_pads(cell, device, x, y, high_top=None):
    """Place a resistor with its lower left corner at (x, y), or with its upper contact's top
    at high_top; returns its contacts, lower first, each with a Via1 and Metal2 over it."""
    resistor = pcell("rppd", **device.params)
    body = resistor.bbox()
    pads = sorted((p.bbox() for p in shapes_of(resistor, "Metal1").each()), key=lambda b: (b.bottom, b.left))
    if len(pads) != 2:
        raise ValueError(f"{device.name}: expected two resistor contacts")
    dx = x - body.left
    dy = y - body.bottom if high_top is None else high_top - pads[1].top
    place(cell, resistor, dx, dy)
    pads = [pad.moved(dx, dy) for pad in pads]
    # A narrow resistor's contact is too small for Metal2 alone, so its Metal2 is drawn taller.
    for pad in pads:
        vias(cell, 1, pad.left, pad.bottom, pad.right, pad.top)
        grow = max(0, PAD_METAL - pad.height()) // 2
        rect(cell, "Metal2", pad.left, pad.bottom - grow, pad.right, pad.top + grow)
    return pads


def pair_half(device, coupling, bias, load, name, plate_bottom):
    """One transistor of the pair left of the axis, with its gate strap below and its source
    band reaching the axis. The load stands over the drain band, so that the drain never
    crosses the gate. The coupling capacitor stands outside with its top plate on the
    strap's outer end, and the gate's bias resistor rises from there to the supply rail."""
    cell = layout.create_cell(name)
    mos = pcell("nmos", **device.params)
    activ = shapes_of(mos, "Activ").bbox()
    width = activ.width()
    x = -PAIR_GAP // 2 - width
    source, drain, gates = strap_fingers(cell, mos, x, 0, source_low=True)
    rect(cell, "Metal3", source.right, source.bottom, 0, source.top)
    rect(cell, "Metal4", source.right, source.bottom, 0, source.top)

    # gate strap and landing
    gate_right = x - LANE_CLEAR
    gate_left = gate_right - GATE_COLUMN
    strap = gate_strap(cell, gates, gates[0].bottom, True, gate_left, x + width)
    middle = strap.center().y
    landing = db.Box(gate_left, middle - LANDING // 2, gate_right, middle + LANDING // 2)
    stack(cell, landing.left, landing.bottom, landing.right, landing.top, 2, 6)

    # load over the drain band
    pads = resistor_pads(cell, load, x, activ.top + RESISTOR_GAP)
    low = pads[0]
    stack(cell, low.left, low.bottom, low.right, low.top, 2, 3)
    metal(cell, drain.left, drain.top, drain.right, low.top, 3, 4)
    load_top = pads[1]

    # gate bias resistor
    pads = resistor_pads(cell, bias, gate_left, strap.top + RESISTOR_GAP)
    rect(cell, "Metal2", pads[0].left, strap.top - STRAP_CLEAR, pads[0].right, pads[0].top)
    bias_top = pads[1]
    rail = db.Box(gate_left - COUPLING_GAP, max(bias_top.top, load_top.top) + RAIL_GAP, 0,
                  max(bias_top.top, load_top.top) + RAIL_GAP + RAIL)
    for pad in (bias_top, load_top):
        rect(cell, "Metal2", pad.left, pad.bottom, pad.right, rail.top)
    stack(cell, rail.left, rail.bottom, rail.right, rail.top, 1, 2)

    # coupling capacitor
    cap = pcell("cmim", **coupling.params)
    plate = shapes_of(cap, "Metal5").bbox()
    top_plate = shapes_of(cap, "TopMetal1").bbox()
    cx = gate_left - COUPLING_GAP - plate.right
    cy = plate_bottom - plate.bottom
    place(cell, cap, cx, cy)
    plate, top_plate = plate.moved(cx, cy), top_plate.moved(cx, cy)
    if not (top_plate.bottom <= landing.bottom and landing.top <= top_plate.top):
        raise ValueError(f"{coupling.name}: the top plate does not reach the gate strap")
    rect(cell, "TopMetal1", top_plate.right - LANDING, landing.bottom, gate_right, landing.top)
    return {"cell": cell, "source": source, "strap": strap, "plate": plate, "rail": rail, "drain": drain,
            "outer": gate_left}


def converter_block(m6, m7, tail, cc6, cc7, rb6, rb7, rl6, rl7, joined=()):
    """The pair M6 and M7 mirrored about the axis on one source plate, with the cascode MTC
    under it, so that T is drawn as one piece of metal. The coupling capacitors, the gate
    bias resistors and the loads stand around the pair, so that G6, G7, OUTP and OUTN stay
    inside the block. A capacitor's bottom plate on a net in joined gets no terminal and
    no supply lane beside it, because the block around this one reaches the plate itself."""
    if m6.nets["S"] != m7.nets["S"] or tail.nets["D"] != m6.nets["S"]:
        raise ValueError("the cascode must feed both sources of the pair")
    for device, cap, resistor, load in ((m6, cc6, rb6, rl6), (m7, cc7, rb7, rl7)):
        if cap.nets["PLUS"] != device.nets["G"] or resistor.nets["2"] != device.nets["G"]:
            raise ValueError(f"{cap.name} and {resistor.name} must hold the gate of {device.name}")
        if load.nets["2"] != device.nets["D"] or load.nets["1"] != resistor.nets["1"]:
            raise ValueError(f"{load.name} must feed the drain of {device.name} from the gate bias supply")
    cell = layout.create_cell("converter")

    # cascode under the gate straps
    mos = pcell("nmos", **tail.params)
    width = shapes_of(mos, "Activ").bbox().width()
    height = shapes_of(mos, "Activ").bbox().height()
    pair = pcell("nmos", **m6.params)
    strap_bottom = shapes_of(pair, "GatPoly").bbox().bottom - STRAPPED_POLY_BAR - GATE_STRAP
    x, y = -(width // 2), strap_bottom - CORE_GAP // 2 - height
    tail_source, tail_drain, gates = strap_fingers(cell, mos, x, y, source_low=True)
    bias_right = x - LANE_CLEAR
    bias_left = bias_right - stub_width(tail.nets["G"])
    tail_strap = gate_strap(cell, gates, gates[0].bottom, True, bias_left, x + width)
    bus_top = tail_strap.bottom - 2 * STRAP_CLEAR
    bus_bottom = bus_top - TAP_BUS
    bottom = bus_bottom - BUS_CLEAR - TERMINAL_HEIGHT
    plate_bottom = bottom + TERMINAL_HEIGHT + CAP_PAD_GAP + CAP_PAD

    halves = {}
    for device, cap, resistor, load, name in ((m6, cc6, rb6, rl6, "pair"), (m7, cc7, rb7, rl7, "pair_m7")):
        key = repr((device.params, cap.params, resistor.params, load.params))
        # A pair drawn unlike, as a planted fault makes it, gets a half of its own for M7.
        if key not in halves:
            halves[key] = pair_half(device, cap, resistor, load, name, plate_bottom)
        halves[device.name] = halves[key]
    left, right = halves[m6.name], halves[m7.name]
    if left["strap"].bottom < y + height + STRAP_CLEAR:
        raise ValueError("the cascode reaches the pair's gate straps")
    cell.insert(db.CellInstArray(left["cell"].cell_index(), db.Trans.R0))
    cell.insert(db.CellInstArray(right["cell"].cell_index(), db.Trans.M90))
    metal(cell, -PAIR_GAP // 2, tail_drain.bottom, PAIR_GAP // 2, left["source"].top, 3, 4)

    # substrate tap bus under the transistors
    outer = -min(left["outer"], right["outer"])
    tap(cell, "nmos", -outer, bus_bottom + (TAP_BUS - TAP_STRIP) // 2, 2 * outer)
    rect(cell, "Metal1", -outer, bus_bottom, outer, bus_top)
    block = Block(cell, bottom)
    rail = left["rail"]
    block.anchors["rail"] = db.Box(-rail.right, rail.bottom, rail.right, rail.top)

    # lanes down to the terminals, mirrored for M7
    tail_lane = stub_width(tail.nets["S"]) // 2
    lane(cell, -tail_lane, bottom, tail_lane, tail_source.top, 3, 4, via_top=tail_source.bottom - VIA_CLEAR)
    rect(cell, "Metal2", bias_left, bottom, bias_right, tail_strap.top)
    vss_left = bias_right + BUS_CLEAR
    vss_right = min(vss_left + stub_width("VSS"), -tail_lane - BUS_CLEAR)
    rect(cell, "Metal2", vss_left, bottom, vss_right, bus_top)
    vias(cell, 1, vss_left, bus_bottom, vss_right, bus_top)
    for sign, device, cap, resistor in ((1, m6, cc6, rb6), (-1, m7, cc7, rb7)):
        half = halves[device.name]
        plate, rail, drain = half["plate"], half["rail"], half["drain"]
        minus = cap.nets["MINUS"]
        x1, x2 = sorted((sign * drain.left, sign * drain.right))
        block.pins[device.nets["D"]] = db.Box(x1, drain.bottom, x2, drain.top)
        x1, x2 = sorted((sign * plate.left, sign * plate.right))
        block.anchors[cap.name] = db.Box(x1, plate.bottom, x2, plate.top)
        if minus in joined:
            continue
        tab = (plate.left, plate.left + max(CAP_TAB, stub_width(minus)))
        supply = (plate.left - COUPLING_GAP - stub_width("VDD"), plate.left - COUPLING_GAP)
        metal(cell, sign * supply[0], rail.bottom, sign * rail.left, rail.top, 1, 2)
        ends = ((tab, "Metal5", minus, 5, plate.bottom + CAP_TAB),
                (supply, "Metal2", resistor.nets["1"], 2, rail.top))
        for (x1, x2), layer, net, level, top in ends:
            x1, x2 = sorted((sign * x1, sign * x2))
            rect(cell, layer, x1, bottom, x2, top)
            block.terminals.append(Terminal(net, x1, x2, level))
    block.terminals += [
        Terminal(tail.nets["G"], bias_left, bias_right, 2),
        Terminal("VSS", vss_left, vss_right, 2),
        Terminal(tail.nets["S"], -tail_lane, tail_lane, 4),
    ]
    return block


def amplifier_block(m1, m4, decoupling, follower_coupling, load, feedback, m6, m7, tail, cc6, cc7, rb6, rb7, rl6, rl7):
    """The core, the resistors and the follower's coupling capacitor on X, and the converter,
    drawn as one block so that X runs on metal of its own from M1's drains to the coupling
    capacitors. The follower's and the converter's coupling capacitors have X on their
    bottom plates, drawn as one Metal5 plate."""
    x_net = m1.nets["D"]
    for device, pin in ((follower_coupling, "MINUS"), (cc6, "MINUS"), (load, "2"), (feedback, "1")):
        if device.nets[pin] != x_net:
            raise ValueError(f"{device.name} must reach {x_net} by its {pin}")
    cell = layout.create_cell("amplifier")
    core = core_block(m1, m4, decoupling)
    converter = converter_block(m6, m7, tail, cc6, cc7, rb6, rb7, rl6, rl7, joined={x_net})
    cell.insert(db.CellInstArray(core.cell.cell_index(), db.Trans.R0))
    band = core.anchors["x"]
    bottom = core.bottom

    # resistors on X
    x = core.anchors["right"] + LANE_CLEAR
    terminals = []
    for device, net in ((load, load.nets["1"]), (feedback, feedback.nets["2"])):
        low, high = resistor_pads(cell, device, x, 0, high_top=band.top - STRAP_CLEAR)
        stack(cell, high.left, high.bottom, high.right, high.top, 2, 3)
        width = min(stub_width(net), low.width())
        rect(cell, "Metal2", low.left, bottom, low.left + width, low.top)
        terminals.append(Terminal(net, low.left, low.left + width, 2))
        x = max(high.right, low.right) + LANE_CLEAR

    # coupling capacitors and converter
    cap = pcell("cmim", **follower_coupling.params)
    plate = shapes_of(cap, "Metal5").bbox()
    top_plate = shapes_of(cap, "TopMetal1").bbox()
    coupling = converter.anchors[cc6.name]
    dy = bottom - converter.bottom
    cx = x + COUPLING_GAP - plate.left
    cy = coupling.bottom + dy - plate.bottom
    place(cell, cap, cx, cy)
    plate, top_plate = plate.moved(cx, cy), top_plate.moved(cx, cy)
    dx = plate.right - coupling.left
    cell.insert(db.CellInstArray(converter.cell.cell_index(), db.Trans(dx, dy)))

    # X band to the shared plate
    metal(cell, band.left, band.bottom, plate.left + CAP_TAB, band.top, 3, 3)
    stack(cell, plate.left, band.bottom, plate.left + CAP_TAB, band.top, 3, 5)

    # G2 pad below the plate
    follower = follower_coupling.nets["PLUS"]
    pad_left = plate.left + CAP_TAB + CAP_PAD_GAP
    pad_right = pad_left + max(CAP_TAB, stub_width(follower))
    rect(cell, "TopMetal1", pad_left, bottom, pad_right, top_plate.bottom + CAP_TAB)
    rect(cell, "Metal5", pad_left, bottom, pad_right, bottom + CAP_PAD)
    vias(cell, 5, pad_left, bottom + TERMINAL_HEIGHT, pad_right, bottom + CAP_PAD)
    terminals.append(Terminal(follower, pad_left, pad_right, 5))

    # supply run to the converter
    rail = converter.anchors["rail"].moved(dx, dy)
    vdd = core.anchors["vdd"]
    # The run passes above the capacitors, because under their shared plate it would load X.
    riser = (core.anchors["right"] - SUPPLY_LANE, core.anchors["right"])
    run_bottom = max(plate.top, coupling.top + dy, rail.top) + LANE_CLEAR
    run_top = run_bottom + RAIL
    rect(cell, "Metal2", vdd.right - STRAP, vdd.bottom, riser[1], vdd.top)
    rect(cell, "Metal2", riser[0], vdd.bottom, riser[1], run_top)
    rect(cell, "Metal2", riser[0], run_bottom, rail.left + RAIL, run_top)
    rect(cell, "Metal2", rail.left, rail.bottom, rail.left + RAIL, run_top)

    block = Block(cell, bottom)
    block.terminals = core.terminals + terminals
    for terminal in converter.terminals:
        block.terminals.append(Terminal(terminal.net, terminal.x1 + dx, terminal.x2 + dx, terminal.level))
    block.pins = dict(core.pins)
    block.pins.update({net: box.moved(dx, dy) for net, box in converter.pins.items()})
    return block


# resistor

def resistor_block(device):
    cell = layout.create_cell(device.name)
    resistor = pcell("rppd", **device.params)
    place(cell, resistor, 0, 0)

    body = shapes_of(resistor, "PolyRes").bbox()
    pads = sorted((p.bbox() for p in shapes_of(resistor, "Metal1").each()), key=lambda b: (b.left, b.bottom))
    if len(pads) != 2:
        raise ValueError(f"{device.name}: expected two resistor contacts")
    bottom = min(p.bottom for p in pads) - TERMINAL_HEIGHT
    lane = resistor.bbox().right + LANE_GAP

    block = Block(cell, bottom)
    for pad, net in zip(pads, (device.nets["1"], device.nets["2"])):
        width = min(stub_width(net), pad.width())
        vias(cell, 1, pad.left, pad.bottom, pad.right, pad.top)
        rect(cell, "Metal2", pad.left, pad.bottom, pad.right, pad.top)
        if pad.center().y < body.center().y:
            x1 = snap(pad.center().x - width // 2)
            rect(cell, "Metal2", x1, bottom, x1 + width, pad.top)
        else:
            # far contact: over to a lane beside the body, then down
            x1 = lane
            lane += width + LANE_GAP
            rect(cell, "Metal2", pad.left, pad.bottom, x1 + width, pad.top)
            rect(cell, "Metal2", x1, bottom, x1 + width, pad.top)
        block.terminals.append(Terminal(net, x1, x1 + width, 2))
    return block


# capacitor

def cap_block(device):
    """Both plate connections leave at the left corner, the bottom plate's outermost, so that a
    capacitor joins its two nets at one place."""
    cell = layout.create_cell(device.name)
    cap = pcell("cmim", **device.params)
    place(cell, cap, 0, 0)

    plate = shapes_of(cap, "Metal5").bbox()
    top_plate = shapes_of(cap, "TopMetal1").bbox()
    minus, plus = device.nets["MINUS"], device.nets["PLUS"]
    tab = max(CAP_TAB, stub_width(minus))
    pad = max(CAP_TAB, stub_width(plus))
    pad_left = plate.left + tab + CAP_PAD_GAP
    pad_right = pad_left + pad
    if pad_right > top_plate.right:
        raise ValueError(f"{device.name}: w={device.params['w']} leaves no room for both plate connections")
    bottom = plate.bottom - CAP_PAD_GAP - CAP_PAD
    block = Block(cell, bottom)

    # bottom plate tab
    rect(cell, "Metal5", plate.left, bottom, plate.left + tab, plate.bottom)
    middle = plate.left + tab // 2
    half = stub_width(minus) // 2
    block.terminals.append(Terminal(minus, middle - half, middle + half, 5))

    # top plate strap
    # The TopVia1 sit above the terminal, clear of the vias that the router stacks on it.
    rect(cell, "TopMetal1", pad_left, bottom, pad_right, top_plate.bottom + CAP_TAB)
    rect(cell, "Metal5", pad_left, bottom, pad_right, bottom + CAP_PAD)
    vias(cell, 5, pad_left, bottom + TERMINAL_HEIGHT, pad_right, bottom + CAP_PAD)
    middle = pad_left + pad // 2
    half = stub_width(plus) // 2
    block.terminals.append(Terminal(plus, middle - half, middle + half, 5))
    return block


# Devices drawn together in one block, which stands in the floorplan under the first name.
GROUPS = {("XM1", "XM4", "XCB4", "XCG2", "XR1", "XRD1", "XM6", "XM7", "XMTC", "XCC6", "XCC7", "XRB6", "XRB7", "XRL6",
           "XRL7"): amplifier_block}


def build_blocks(devices):
    named = {device.name: device for device in devices}
    grouped = {name for group in GROUPS for name in group}
    blocks = {name: build_block(device) for name, device in named.items() if name not in grouped}
    for group, builder in GROUPS.items():
        missing = [name for name in group if name not in named]
        if missing:
            raise ValueError(f"the netlist lacks {', '.join(missing)}")
        blocks[group[0]] = builder(*(named[name] for name in group))
    return blocks


def build_block(device):
    if device.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        supply = "VDD" if device.model == "sg13_lv_pmos" else "VSS"
        if device.nets["B"] != supply:
            raise ValueError(f"{device.name}: bulk must be {supply}")
        return mos_block(device)
    if device.model == "rppd":
        if device.nets["bulk"] != "VSS":
            raise ValueError(f"{device.name}: bulk must be VSS")
        return resistor_block(device)
    return cap_block(device)


# floorplan

# Channels top down, each with the row above it and the row below it, blocks left to right.
# The first channel holds the amplifier, with RFIN's and G2's devices above its terminals and
# the tail and bias mirrors beside its converter end.
FLOORPLAN = [
    (
        ["XCF", "XM2", "XRG2"],
        ["XRD2", "XM1", "XMT", "XMB", "XM5", "XCNB"],
    ),
    (
        ["XM4R", "XRB4", "XRC2", "XRC1"],
        ["XCD", "XCNC"],
    ),
]

# ports labelled on their track above one block's terminal
PIN_AT = {"IBIAS": "XMB"}

# Terminals lined up across a channel: the block further left moves right, with the blocks
# after it in its row.
LINED_UP = [("XCF", "XM1", "RFIN"), ("XM2", "XM1", "G2")]


class Channel:
    def __init__(self, upper, lower):
        self.upper = upper
        self.lower = lower
        self.upper_edge = None
        self.lower_edge = None
        self.tracks = {}
        self.slots = []


def all_blocks(channels):
    return [b for channel in channels for row in (channel.upper, channel.lower) for b in row]


def row_height(row):
    return max((b.height() for b in row), default=0)


def floorplan_rows(blocks):
    """Replace the floorplan's names by blocks; every device must have exactly one place."""
    placed = []
    channels = []
    for upper, lower in FLOORPLAN:
        rows = []
        for row in (upper, lower):
            for name in row:
                if name not in blocks:
                    raise ValueError(f"floorplan names {name}, which the netlist lacks")
            placed += row
            rows.append([blocks[name] for name in row])
        channels.append(Channel(*rows))
    missing = set(blocks) - set(placed)
    if missing:
        raise ValueError(f"no place in the floorplan for {', '.join(sorted(missing))}")
    if len(placed) != len(set(placed)):
        raise ValueError("a device has two places in the floorplan")
    return channels


def terminal_x(block, net):
    return min(block.world_x(t.x1, t.x2)[0] for t in block.terminals if t.net == net)


def place_columns(channels, blocks):
    rows = [row for channel in channels for row in (channel.upper, channel.lower)]
    for row in rows:
        x = 0
        for block in row:
            block.x = x
            x += block.width() + BLOCK_GAP
    for first, second, net in LINED_UP:
        shift = terminal_x(blocks[first], net) - terminal_x(blocks[second], net)
        moving = blocks[second] if shift > 0 else blocks[first]
        row = next(row for row in rows if moving in row)
        for block in row[row.index(moving):]:
            block.x += abs(shift)


def nested_depth(lower, upper):
    """Distance between the edges of a row facing up and the row facing down below it. Blocks
    that do not stand above one another may reach past each other, so that a tall block
    fills the space beside a short one."""
    depth = max(row_height(lower), row_height(upper)) + ROW_GAP
    for a in lower:
        for b in upper:
            if a.x < b.x + b.width() + BLOCK_GAP and b.x < a.x + a.width() + BLOCK_GAP:
                depth = max(depth, a.height() + ROW_GAP + b.height())
    return depth


def stack_rows(channels):
    """Stack the rows top down in pairs around a channel: the upper row faces down, the lower up."""
    channels[0].upper_edge = -row_height(channels[0].upper)
    for index, channel in enumerate(channels):
        if index:
            above = channels[index - 1]
            channel.upper_edge = above.lower_edge - nested_depth(above.lower, channel.upper)
        channel.lower_edge = channel.upper_edge - channel_height(channel)
        for block in channel.upper:
            block.facing_down = True
            block.edge = channel.upper_edge
        for block in channel.lower:
            block.facing_down = False
            block.edge = channel.lower_edge


def insert_blocks(top, channels):
    for block in all_blocks(channels):
        box = block.box()
        if block.facing_down:
            block.trans = db.Trans(db.Trans.R0, block.x - box.left, block.edge - block.bottom)
        else:
            block.trans = db.Trans(db.Trans.M0, block.x - box.left, block.edge + block.bottom)
        top.insert(db.CellInstArray(block.cell.cell_index(), block.trans))


# channel tracks

def world_terminals(block):
    for terminal in block.terminals:
        x1, x2 = block.world_x(terminal.x1, terminal.x2)
        yield terminal, x1, x2, block.edge


def channel_terminals(channel):
    for row, from_above in ((channel.upper, True), (channel.lower, False)):
        for block in row:
            for terminal, x1, x2, edge in world_terminals(block):
                yield block, terminal.net, x1, x2, from_above


def far_risers(channels):
    """Nets in more than one channel, joined left of all rows."""
    count = {}
    for channel in channels:
        for net in {net for _, net, _, _, _ in channel_terminals(channel)}:
            count[net] = count.get(net, 0) + 1
    shared = sorted((net for net in count if count[net] > 1),
                    key=lambda net: (stub_width(net), net))
    left = min(b.x for b in all_blocks(channels))
    risers = {}
    x = left - RISER_GAP
    for net in shared:
        width = stub_width(net)
        risers[net] = (x - width, x)
        x -= width + (QUIET_GAP if net in QUIET_NETS else LANE_GAP)
    return risers


def clash(a, b):
    return a.x1 < b.x2 + end_gap(a.net, b.net) and b.x1 < a.x2 + end_gap(a.net, b.net)


def plan_slots(tracks, reach):
    """Share rows of tracks among nets that do not overlap. Nets reached mainly from above go
    high, and a net goes just below the lowest row holding a net it overlaps, so that
    overlapping nets keep that order."""

    def key(net):
        above, total = reach[net]
        return -above / total, net

    slots = []
    for net in sorted(tracks, key=key):
        floor = 0
        for index, slot in enumerate(slots):
            if any(clash(tracks[net], tracks[other]) for other in slot):
                floor = index + 1
        if floor == len(slots):
            slots.append([])
        slots[floor].append(net)
    return slots


def slot_gap(tracks, upper, lower):
    for a in upper:
        for b in lower:
            run = min(tracks[a].x2, tracks[b].x2) - max(tracks[a].x1, tracks[b].x1)
            if run > QUIET_RUN and (a in QUIET_NETS or b in QUIET_NETS):
                return QUIET_GAP
    return TRACK_GAP


def plan_channel(channel, risers):
    tracks = {}
    reach = {}
    for _, net, x1, x2, from_above in channel_terminals(channel):
        if net not in tracks:
            tracks[net] = Track(net, x1, x2)
            reach[net] = (0, 0)
        track = tracks[net]
        track.x1, track.x2 = min(track.x1, x1), max(track.x2, x2)
        above, total = reach[net]
        reach[net] = (above + from_above, total + 1)
    for net, (x1, _) in risers.items():
        if net in tracks:
            tracks[net].x1 = min(tracks[net].x1, x1)
    channel.tracks = tracks
    channel.slots = plan_slots(tracks, reach)


def channel_height(channel):
    height = 2 * CHANNEL_MARGIN
    for index, slot in enumerate(channel.slots):
        height += max(track_width(net) for net in slot)
        if index:
            height += slot_gap(channel.tracks, channel.slots[index - 1], slot)
    return height


def place_tracks(channel):
    y = channel.upper_edge - CHANNEL_MARGIN
    for index, slot in enumerate(channel.slots):
        if index:
            y -= slot_gap(channel.tracks, channel.slots[index - 1], slot)
        height = max(track_width(net) for net in slot)
        for net in slot:
            track = channel.tracks[net]
            width = track_width(net)
            track.y2 = y - (height - width) // 2
            track.y1 = track.y2 - width
        y -= height


# routing

def route_row(top, row, tracks):
    # Rows above a channel come down on Metal2 and rows below come up on Metal4, so stubs
    # from the two sides never meet whatever their x.
    for block in row:
        for terminal, x1, x2, edge in world_terminals(block):
            track = tracks[terminal.net]
            if block.facing_down:
                if terminal.level > 2:
                    stack(top, x1, edge, x2, edge + TERMINAL_HEIGHT, 2, terminal.level)
                rect(top, "Metal2", x1, track.y1, x2, edge)
                vias(top, 2, x1, track.y1, x2, track.y2)
            else:
                low, high = sorted((terminal.level, 4))
                if low < high:
                    stack(top, x1, edge - TERMINAL_HEIGHT, x2, edge, low, high)
                rect(top, "Metal4", x1, edge, x2, track.y2)
                vias(top, 3, x1, track.y1, x2, track.y2)


def route_far_risers(top, channels, risers):
    for net, (x1, x2) in risers.items():
        tracks = [c.tracks[net] for c in channels if net in c.tracks]
        rect(top, "Metal2", x1, min(t.y1 for t in tracks), x2, max(t.y2 for t in tracks))
        for track in tracks:
            vias(top, 2, x1, track.y1, x2, track.y2)


def draw_tracks(top, channels):
    for channel in channels:
        for track in channel.tracks.values():
            rect(top, "Metal3", track.x1, track.y1, track.x2, track.y2)


def label_ports(top, ports, channels, blocks):
    """Label each port where its current enters: on a block's own pin, on its track above the
    terminal of the block named in PIN_AT, or else at the track's left end."""
    pins = {net: box.transformed(block.trans) for block in blocks.values() for net, box in block.pins.items()}
    for port in ports:
        track = next((c.tracks[port] for c in channels if port in c.tracks), None)
        if port in PIN_AT:
            block = blocks[PIN_AT[port]]
            track = next(c.tracks[port] for c in channels if block in c.upper or block in c.lower)
        if track is None and port not in pins:
            raise ValueError(f"port {port} has no device")
        if port in pins:
            box = pins[port]
        elif port in PIN_AT:
            block = blocks[PIN_AT[port]]
            x1 = terminal_x(block, port)
            box = db.Box(x1, track.y1, x1 + stub_width(port), track.y2)
        else:
            box = db.Box(track.x1, track.y1, min(track.x2, track.x1 + 2000), track.y2)
        rect(top, "Metal3.pin", box.left, box.bottom, box.right, box.top)
        top.shapes(LAYER["Metal3.pin"]).insert(db.Text(port, db.Trans(box.center())))


def build(netlist_path):
    ports, devices = read_netlist(netlist_path, TOP)
    top = layout.create_cell(TOP)

    blocks = build_blocks(devices)
    channels = floorplan_rows(blocks)
    place_columns(channels, blocks)

    risers = far_risers(channels)
    for channel in channels:
        plan_channel(channel, risers)
    stack_rows(channels)
    insert_blocks(top, channels)

    for channel in channels:
        place_tracks(channel)
        route_row(top, channel.upper, channel.tracks)
        route_row(top, channel.lower, channel.tracks)
    route_far_risers(top, channels, risers)
    draw_tracks(top, channels)
    label_ports(top, ports, channels, blocks)

    box = top.bbox()
    top.transform(db.Trans(-box.left, -box.bottom))
    return top


def load_kit_library():
    """Stops with the kit's own error where its start-up macro did not register SG13_dev."""
    if db.Library.library_by_name("SG13_dev") is not None:
        return
    folder = os.environ.get("KLAYOUT_PATH")
    where = f"KLAYOUT_PATH={folder}" if folder else "KLAYOUT_PATH is not set"

    # The loader is run once more only to show its error. A second attempt that loads is refused as well, because
    # the first one then failed on the temporary folder, which each KLayout run must have to itself.
    try:
        importlib.import_module("sg13g2_pycell_lib")
    except SystemExit:
        raise RuntimeError(f"the kit's PCell library SG13_dev failed to load ({where}): its loader printed the "
                           "error above and stopped") from None
    except Exception as error:
        said = "".join(traceback.format_exception_only(error)).strip()
        raise RuntimeError(f"the kit's PCell library SG13_dev failed to load ({where}): {said}") from None
    raise RuntimeError(f"the kit's PCell library SG13_dev failed to load when KLayout started ({where}), with "
                       "the loader's error printed above. It loaded on a second attempt, which points at a temporary "
                       "folder shared with another KLayout run")


layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
load_kit_library()
LAYER = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

top_cell = build(NETLIST)
os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
layout.write(GDS)
box = top_cell.dbbox()
print(f"{TOP}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2 -> {GDS}")
