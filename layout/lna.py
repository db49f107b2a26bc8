import os

import klayout.db as db

# All lengths are integer nanometres, the database unit of the kit.

NETLIST = globals().get("netlist", "cells/lna.spice")
GDS = globals().get("gds", "build/gds/lna.gds")
TOP = "lna"

WIDE_NETS = {"VDD", "VSS", "RFIN", "X"}
SHORT_NETS = ["RFIN", "X", "FB", "G2", "G6", "T", "OUTP", "OUTN"]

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
WIDE_STUB_WIDTH = 1000
TRACK_WIDTH = 500
WIDE_TRACK_WIDTH = 2000
TRACK_GAP = 400
CHANNEL_MARGIN = 800
TERMINAL_HEIGHT = 800
LANE_GAP = 300
SHORT_NET_GAP = 1500
STUB_PITCH = 5000

# placement gaps
BLOCK_GAP = 1000
ROW_GAP = 2500
RISER_GAP = 2000

# transistor block
GATE_LANE_GAP = 400
POLY_BAR = 440
POLY_OVERHANG = 100
TAP_GAP = 400
TAP_OVERHANG = 300
BULK_LANE_GAP = 400
SOURCE_GAP = 300
SOURCE_BAR = 600
DRAIN_INSET = 250
DRAIN_PAD = 290
WELL_MARGIN = 600

# capacitor block
CAP_TAB = 2200
CAP_PAD_GAP = 800
CAP_PAD = 2900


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
    """A device with its tap and stubs, drawn facing down: every terminal ends on the bottom edge."""

    def __init__(self, cell, bottom):
        self.cell = cell
        self.bottom = bottom
        self.terminals = []
        self.trans = None
        self.facing_down = True

    def box(self):
        box = self.cell.bbox()
        return db.Box(box.left, self.bottom, box.right, box.top)

    def width(self):
        return self.box().width()

    def height(self):
        return self.box().height()


class Track:
    def __init__(self, net, y1, y2):
        self.net = net
        self.y1 = y1
        self.y2 = y2
        self.x1 = None
        self.x2 = None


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


def short_rank(net):
    return SHORT_NETS.index(net) if net in SHORT_NETS else len(SHORT_NETS)


def riser_gap(net):
    # Risers run side by side for most of the cell's height. A short net keeps a wider gap to
    # its neighbour, mainly to keep RFIN off X, whose coupling the input stage multiplies.
    return SHORT_NET_GAP if net in SHORT_NETS else LANE_GAP


def stub_width(net):
    return WIDE_STUB_WIDTH if net in WIDE_NETS else STUB_WIDTH


def track_width(net):
    return WIDE_TRACK_WIDTH if net in WIDE_NETS else TRACK_WIDTH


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


def stack(cell, x1, y1, x2, y2, low, high):
    for level in range(low, high + 1):
        rect(cell, METALS[level], x1, y1, x2, y2)
    for level in range(low, high):
        vias(cell, level, x1, y1, x2, y2)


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
    if height < 2 * DRAIN_INSET + DRAIN_PAD:
        raise ValueError(f"{device.name}: fingers too narrow for the drain vias")
    sources = strips[0::2]
    drains = strips[1::2]

    # stub lanes, drain and source alternating
    pairs = max(1, round(activ.width() / STUB_PITCH))
    lane_width = max(stub_width(nets["D"]), stub_width(nets["S"]))
    left = strips[0][0]
    pitch = snap(max((strips[-1][1] - left) // (2 * pairs), lane_width + LANE_GAP))
    right = max(left + 2 * pairs * pitch, strips[-1][1])
    lanes = []
    for i in range(2 * pairs):
        net = nets["D"] if i % 2 == 0 else nets["S"]
        middle = left + i * pitch + pitch // 2
        half = stub_width(net) // 2
        lanes.append((net, i % 2 == 0, snap(middle - half), snap(middle - half) + 2 * half))

    bottom = -SOURCE_GAP - SOURCE_BAR - TERMINAL_HEIGHT
    block = Block(cell, bottom)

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
    gate_right = activ.left - GATE_LANE_GAP
    gate_left = gate_right - stub_width(nets["G"])
    rect(cell, "Metal1", gate_left, poly_bottom + 70, poly_right, poly_top - 70)
    vias(cell, 1, gate_left, poly_bottom + 70, gate_right, poly_top - 70)
    rect(cell, "Metal2", gate_left, bottom, gate_right, poly_top - 70)
    block.terminals.append(Terminal(nets["G"], gate_left, gate_right, 2))

    # source bar
    for x1, x2 in sources:
        rect(cell, "Metal1", x1, -SOURCE_GAP, x2, 0)
    bar_bottom = -SOURCE_GAP - SOURCE_BAR
    rect(cell, "Metal1", left, bar_bottom, right, -SOURCE_GAP)

    # drain strap
    # The PCell's strips are too narrow for a Via1: widen them under the strap.
    for x1, x2 in drains:
        middle = (x1 + x2) // 2
        pad = (middle - DRAIN_PAD // 2, DRAIN_INSET, middle + DRAIN_PAD // 2, height - DRAIN_INSET)
        rect(cell, "Metal1", *pad)
        vias(cell, 1, *pad)
    rect(cell, "Metal2", left, DRAIN_INSET, right, height - DRAIN_INSET)

    # drain and source stubs
    for net, is_drain, x1, x2 in lanes:
        if is_drain:
            rect(cell, "Metal2", x1, bottom, x2, DRAIN_INSET)
        else:
            vias(cell, 1, x1, bar_bottom, x2, -SOURCE_GAP)
            rect(cell, "Metal2", x1, bottom, x2, -SOURCE_GAP)
        block.terminals.append(Terminal(net, x1, x2, 2))

    # bulk tap and stub
    # The tap runs along the far side so that every finger stays within latch-up distance
    # however wide the device is.
    bulk_left = max(right, activ.right) + BULK_LANE_GAP
    bulk_right = bulk_left + stub_width(nets["B"])
    tap_left = gate_left
    tap_right = bulk_right + TAP_OVERHANG
    tap_activ, metal = tap(cell, model, tap_left, poly_bottom + POLY_BAR + TAP_GAP, tap_right - tap_left)
    vias(cell, 1, bulk_left, metal.bottom, bulk_right, metal.top)
    rect(cell, "Metal2", bulk_left, bottom, bulk_right, metal.top)
    block.terminals.append(Terminal(nets["B"], bulk_left, bulk_right, 2))

    # one well over device and tap
    if model == "pmos":
        well = mos.bbox() + tap_activ.enlarged(WELL_MARGIN, WELL_MARGIN)
        rect(cell, "NWell", well.left, well.bottom, well.right, well.top)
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
    cell = layout.create_cell(device.name)
    cap = pcell("cmim", **device.params)
    place(cell, cap, 0, 0)

    plate = shapes_of(cap, "Metal5").bbox()
    top_plate = shapes_of(cap, "TopMetal1").bbox()
    if plate.left + CAP_TAB + CAP_PAD_GAP > top_plate.right - CAP_TAB:
        raise ValueError(f"{device.name}: w={device.params['w']} leaves no room for both plate connections")
    bottom = plate.bottom - CAP_PAD_GAP - CAP_PAD
    block = Block(cell, bottom)

    # bottom plate tab
    minus = device.nets["MINUS"]
    rect(cell, "Metal5", plate.left, bottom, plate.left + CAP_TAB, plate.bottom)
    middle = plate.left + CAP_TAB // 2
    half = stub_width(minus) // 2
    block.terminals.append(Terminal(minus, middle - half, middle + half, 5))

    # top plate strap
    # The TopVia1 sit above the terminal, clear of the vias that the router stacks on it.
    plus = device.nets["PLUS"]
    pad_right = top_plate.right
    pad_left = pad_right - CAP_TAB
    rect(cell, "TopMetal1", pad_left, bottom, pad_right, top_plate.bottom + CAP_TAB)
    rect(cell, "Metal5", pad_left, bottom, pad_right, bottom + CAP_PAD)
    vias(cell, 5, pad_left, bottom + TERMINAL_HEIGHT, pad_right, bottom + CAP_PAD)
    middle = pad_right - CAP_TAB // 2
    half = stub_width(plus) // 2
    block.terminals.append(Terminal(plus, middle - half, middle + half, 5))
    return block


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


# placement

class Channel:
    def __init__(self, upper, upper_edge, lower, lower_edge, tracks):
        self.upper = upper
        self.upper_edge = upper_edge
        self.lower = lower
        self.lower_edge = lower_edge
        self.tracks = tracks


def make_rows(blocks, limit):
    """Fill rows up to the width limit, tallest blocks first, so that each row holds blocks of
    similar height; then move the blocks on short nets to the left end, next to the risers."""
    rows = [[]]
    used = 0
    for block in sorted(blocks, key=lambda b: -b.height()):
        if rows[-1] and used + block.width() > limit:
            rows.append([])
            used = 0
        rows[-1].append(block)
        used += block.width() + BLOCK_GAP
    for row in rows:
        row.sort(key=lambda b: min(short_rank(t.net) for t in b.terminals))
    return rows


def row_width(row):
    return sum(b.width() for b in row) + BLOCK_GAP * (len(row) - 1)


def row_height(row):
    return max(b.height() for b in row)


def plan_tracks(upper, lower, top_y):
    """Stack one track per net below top_y, nets reached only from above first."""
    reach = {}
    for row, from_above in ((upper, 1), (lower, 0)):
        for block in row:
            for terminal in block.terminals:
                above, total = reach.get(terminal.net, (0, 0))
                reach[terminal.net] = (above + from_above, total + 1)
    order = sorted(reach, key=lambda net: (-reach[net][0] / reach[net][1], net))
    tracks = {}
    y = top_y - CHANNEL_MARGIN
    for net in order:
        width = track_width(net)
        tracks[net] = Track(net, y - width, y)
        y -= width + TRACK_GAP
    return tracks, y + TRACK_GAP - CHANNEL_MARGIN


def shared_nets(channels):
    count = {}
    for channel in channels:
        for net in channel.tracks:
            count[net] = count.get(net, 0) + 1
    return [net for net in count if count[net] > 1]


def arrange(rows):
    """Stack the rows top down in pairs around a channel: the upper row faces down, the lower up."""
    channels = []
    y = 0
    for index in range(0, len(rows), 2):
        upper = rows[index]
        lower = rows[index + 1] if index + 1 < len(rows) else []
        upper_edge = y - row_height(upper)
        tracks, lower_edge = plan_tracks(upper, lower, upper_edge)
        channels.append(Channel(upper, upper_edge, lower, lower_edge, tracks))
        y = lower_edge - row_height(lower) - ROW_GAP if lower else lower_edge
    return channels


def size(channels):
    rows = [c.upper for c in channels] + [c.lower for c in channels if c.lower]
    risers = sum(stub_width(net) + riser_gap(net) for net in shared_nets(channels))
    last = channels[-1]
    bottom = last.lower_edge - (row_height(last.lower) if last.lower else 0)
    return max(row_width(r) for r in rows) + risers + RISER_GAP, -bottom


def best_arrangement(blocks):
    """Try row widths from the widest block to all blocks in one row, in 1 um steps. Keep the
    smallest cell, among those no more than twice as long one way as the other if there are any."""
    candidates = []
    for limit in range(max(b.width() for b in blocks), row_width(blocks) + 1000, 1000):
        channels = arrange(make_rows(blocks, limit))
        width, height = size(channels)
        lopsided = max(width, height) > 2 * min(width, height)
        candidates.append((lopsided, width * height, limit, channels))
    return min(candidates, key=lambda c: c[:3])[3]


def place_row(top, row, edge, facing_down):
    x = 0
    for block in row:
        box = block.box()
        if facing_down:
            block.trans = db.Trans(x - box.left, edge - block.bottom)
        else:
            block.trans = db.Trans(db.Trans.M0, x - box.left, edge + block.bottom)
        block.facing_down = facing_down
        top.insert(db.CellInstArray(block.cell.cell_index(), block.trans))
        x += box.width() + BLOCK_GAP


# routing

def world_terminals(block):
    for terminal in block.terminals:
        box = db.Box(terminal.x1, block.bottom, terminal.x2, block.bottom + 1).transformed(block.trans)
        edge = box.bottom if block.facing_down else box.top
        yield terminal, box.left, box.right, edge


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
            track.x1 = x1 if track.x1 is None else min(track.x1, x1)
            track.x2 = x2 if track.x2 is None else max(track.x2, x2)


def route_risers(top, channels):
    """Join the tracks of a net in several channels by a metal2 riser left of all rows."""
    shared = sorted(shared_nets(channels), key=lambda net: (short_rank(net), net))
    x = -RISER_GAP
    for net in shared:
        width = stub_width(net)
        x1, x2 = x - width, x
        x = x1 - riser_gap(net)
        tracks = [c.tracks[net] for c in channels if net in c.tracks]
        rect(top, "Metal2", x1, min(t.y1 for t in tracks), x2, max(t.y2 for t in tracks))
        for track in tracks:
            vias(top, 2, x1, track.y1, x2, track.y2)
            track.x1 = min(track.x1, x1)


def draw_tracks(top, channels):
    for channel in channels:
        for track in channel.tracks.values():
            rect(top, "Metal3", track.x1, track.y1, track.x2, track.y2)


def label_ports(top, ports, channels):
    for port in ports:
        track = next((c.tracks[port] for c in channels if port in c.tracks), None)
        if track is None:
            raise ValueError(f"port {port} has no device")
        x2 = min(track.x2, track.x1 + 2000)
        rect(top, "Metal3.pin", track.x1, track.y1, x2, track.y2)
        middle = db.Point((track.x1 + x2) // 2, (track.y1 + track.y2) // 2)
        top.shapes(LAYER["Metal3.pin"]).insert(db.Text(port, db.Trans(middle)))


def build(netlist_path):
    ports, devices = read_netlist(netlist_path, TOP)
    top = layout.create_cell(TOP)

    blocks = [build_block(device) for device in devices]
    channels = best_arrangement(blocks)

    for channel in channels:
        place_row(top, channel.upper, channel.upper_edge, True)
        route_row(top, channel.upper, channel.tracks)
        if channel.lower:
            place_row(top, channel.lower, channel.lower_edge, False)
            route_row(top, channel.lower, channel.tracks)

    route_risers(top, channels)
    draw_tracks(top, channels)
    label_ports(top, ports, channels)

    box = top.bbox()
    top.transform(db.Trans(-box.left, -box.bottom))
    return top


layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
if db.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")
LAYER = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

top_cell = build(NETLIST)
os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
layout.write(GDS)
box = top_cell.dbbox()
print(f"{TOP}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2 -> {GDS}")
