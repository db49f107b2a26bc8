import klayout.db as db

from kit import (LANE_GAP, TERMINAL_HEIGHT, VIAS, layout, pcell, place, rect, shapes_of, snap, spans, stack, tap,
                 vias)

# transistor block sizes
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

# strapped transistor sizes
STRAP = 210
BAND_GAP = 1000
GATE_STRAP = 1200
STRAPPED_POLY_BAR = 700
STRAP_CLEAR = 300

# resistor and capacitor sizes
PAD_METAL = 500
CAP_TAB = 2200
CAP_PAD_GAP = 800
CAP_PAD = 3600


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


# transistor

def mos_block(device, wiring):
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
    half = wiring.stub_width(nets["D"]) // 2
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
    width = wiring.stub_width(nets["S"])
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
    gate_left = gate_right - wiring.stub_width(nets["G"])
    rect(cell, "Metal1", gate_left, poly_bottom + 70, poly_right, poly_top - 70)
    vias(cell, 1, gate_left, poly_bottom + 70, gate_right, poly_top - 70)
    rect(cell, "Metal2", gate_left, bottom, gate_right, poly_top - 70)
    block.terminals.append(Terminal(nets["G"], gate_left, gate_right, 2))

    # bulk tap and stub
    # The tap runs along the far side so that every finger stays within latch-up distance
    # however wide the device is. A source on the bulk net joins the bulk stub.
    bulk_left = max(lane, activ.right + BULK_LANE_GAP)
    bulk_right = bulk_left + wiring.stub_width(nets["B"])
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


# resistor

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


def resistor_block(device, wiring):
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
        width = min(wiring.stub_width(net), pad.width())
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

def cap_block(device, wiring):
    """Both plate connections leave at the left corner, the bottom plate's outermost, so that a
    capacitor joins its two nets at one place."""
    cell = layout.create_cell(device.name)
    cap = pcell("cmim", **device.params)
    place(cell, cap, 0, 0)

    plate = shapes_of(cap, "Metal5").bbox()
    top_plate = shapes_of(cap, "TopMetal1").bbox()
    minus, plus = device.nets["MINUS"], device.nets["PLUS"]
    tab = max(CAP_TAB, wiring.stub_width(minus))
    pad = max(CAP_TAB, wiring.stub_width(plus))
    pad_left = plate.left + tab + CAP_PAD_GAP
    pad_right = pad_left + pad
    if pad_right > top_plate.right:
        raise ValueError(f"{device.name}: w={device.params['w']} leaves no room for both plate connections")
    bottom = plate.bottom - CAP_PAD_GAP - CAP_PAD
    block = Block(cell, bottom)

    # bottom plate tab
    rect(cell, "Metal5", plate.left, bottom, plate.left + tab, plate.bottom)
    middle = plate.left + tab // 2
    half = wiring.stub_width(minus) // 2
    block.terminals.append(Terminal(minus, middle - half, middle + half, 5))

    # top plate strap
    # The TopVia1 sit above the terminal, clear of the vias that the router stacks on it.
    rect(cell, "TopMetal1", pad_left, bottom, pad_right, top_plate.bottom + CAP_TAB)
    rect(cell, "Metal5", pad_left, bottom, pad_right, bottom + CAP_PAD)
    vias(cell, 5, pad_left, bottom + TERMINAL_HEIGHT, pad_right, bottom + CAP_PAD)
    middle = pad_left + pad // 2
    half = wiring.stub_width(plus) // 2
    block.terminals.append(Terminal(plus, middle - half, middle + half, 5))
    return block


# blocks of a netlist

def build_blocks(devices, groups, wiring):
    """A block for each device by its name, except that the devices of a group in groups are
    drawn together by the group's builder, in a block named after the group's first device."""
    named = {device.name: device for device in devices}
    grouped = {name for group in groups for name in group}
    blocks = {name: build_block(device, wiring) for name, device in named.items() if name not in grouped}
    for group, builder in groups.items():
        missing = [name for name in group if name not in named]
        if missing:
            raise ValueError(f"the netlist lacks {', '.join(missing)}")
        blocks[group[0]] = builder(*(named[name] for name in group))
    return blocks


def build_block(device, wiring):
    if device.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        supply = "VDD" if device.model == "sg13_lv_pmos" else "VSS"
        if device.nets["B"] != supply:
            raise ValueError(f"{device.name}: bulk must be {supply}")
        return mos_block(device, wiring)
    if device.model == "rppd":
        if device.nets["bulk"] != "VSS":
            raise ValueError(f"{device.name}: bulk must be VSS")
        return resistor_block(device, wiring)
    return cap_block(device, wiring)
