import os
import sys

# KLayout sets __file__ for a script run with -r but leaves its folder off the module path.
# The folder is put first, so that the modules beside the script are found from any working
# folder, and no bytecode is written, so that a patched copy never meets a stale module.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True

import klayout.db as db

from blocks import (BAND_GAP, CAP_PAD, CAP_PAD_GAP, CAP_TAB, PAD_METAL, POLY_OVERHANG, STRAP, STRAP_CLEAR,
                    WELL_MARGIN, Block, Terminal, build_blocks, gate_strap, read_netlist, resistor_pads, strap_fingers)
from kit import (TERMINAL_HEIGHT, VIA_CLEAR, VIAS, Wiring, lane, layout, metal, pcell, place, rect, ring, shapes_of,
                 snap, spans, stack, tap, vias)
from router import floorplan_rows, label_ports, place_columns, route_channels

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

WIRING = Wiring(WIDTHS, QUIET_NETS)
stub_width = WIRING.stub_width

# input core and converter blocks
INPUT_SOURCE_SHARE = 0.72
BUS = 3000
BUS_OVERHANG = 500
TAP_STRIP = 780
LANE_CLEAR = 1500
RF_LANE = 4000
SUPPLY_LANE = 3000
BIAS_LANE = 1000
CORE_GAP = 2000
PIN = 2000
LANDING = 2200
TAP_BUS = 1500
BUS_CLEAR = 1000

# X straps, coupling capacitors and rails
X_STRAP = 2000
X_BAND = 2000
X_STRAP_PITCH = 8000
COUPLING_GAP = 1000
GATE_COLUMN = 3000
RESISTOR_GAP = 600
RAIL_GAP = 600
RAIL = 2000
LOAD_RAIL = 3000

# common-centroid pair
PART_GAP = 900
SIDE_GAP = 1500
DUMMY_FINGERS = 2
OUTPUT_BAND = 1100
PAIR_BAND_GAP = 500
LINE = 1500
G6_RUN = 1700
LINE_GAP = 2700
G6_STACK = 1400
PAD_REACH = 600
STACK_GAP = 1200
RISER_PAD = 1500
RISER = 2000
TIE_GAP = 1000

# guard ring around M1
RING_CLEAR = 600
GUARD_RING = 480
RING_WELL_GAP = 400
GATE_METAL_CLEAR = 300
RFIN_CLEAR = 300


def core_block(m1, m4, decoupling):
    """M1 in a substrate tap ring over a VSS bus and under M4, their drain bands joined by straps
    across the ring, and M4 under a VDD bus. M4's gate decoupling capacitor lies over M4 and its bus.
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
    # The strap's Metal1 stays inside the guard ring, and RFIN crosses the ring on Metal2 and Metal3.
    ring_left, ring_right = m1x - RING_CLEAR, m1x + width1 + RING_CLEAR
    bus_left, bus_right = ring_left - GUARD_RING, ring_right + GUARD_RING
    lane_right = bus_left - LANE_CLEAR
    lane_left = lane_right - RF_LANE
    strap2 = gate_strap(cell, gates1, gates1[0].bottom, True, ring_left + GATE_METAL_CLEAR, m1x + width1)
    rect(cell, "Metal2", lane_left, strap2.bottom, strap2.left, strap2.top)
    rect(cell, "Metal3", lane_left, strap2.bottom, m1x + width1, strap2.top)
    vias(cell, 2, lane_left, strap2.bottom, m1x + width1, strap2.top)

    # RFIN crosses the ring on a plate as tall as M1, to keep the gate feed's resistance low
    stack(cell, lane_left, strap2.top, m1x - RFIN_CLEAR, m1y + height, 2, 3)

    # VSS bus over the guard ring's lower side
    bus_top = strap2.bottom - 2 * STRAP_CLEAR
    bus_bottom = bus_top - BUS
    ring_bottom = bus_bottom + (BUS - GUARD_RING) // 2 + GUARD_RING
    guard = ring(cell, db.Box(ring_left, ring_bottom, ring_right, m1y + height + RING_CLEAR), GUARD_RING)
    stack(cell, bus_left, bus_bottom, bus_right, bus_top, 1, 5)

    # sources down to the bus on Metal4 and Metal5, above the gate strap
    rect(cell, "Metal4", source1.left, bus_bottom, source1.right, source1.top)
    rect(cell, "Metal5", source1.left, bus_bottom, source1.right, source1.top)
    vias(cell, 4, source1.left, source1.bottom, source1.right, source1.top)

    # M4 above the ring
    # The well keeps the PCell's own enclosure on the ring's side, to hold M4's drains close to M1's.
    well_below = -shapes_of(pmos, "NWell").bbox().bottom
    m4y = guard.top + RING_WELL_GAP + well_below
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
    rect(cell, "NWell", well.left, m4y - well_below, well.right, well.top)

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

def finger_parts(device):
    """The device's fingers in two parts of its own finger width, the larger first."""
    fingers = int(device.params["ng"])
    if fingers < 2:
        raise ValueError(f"{device.name}: a pair device needs two fingers or more to be split")
    finger = float(device.params["w"].rstrip("u")) / fingers
    return [pcell("nmos", w=f"{finger * count:g}u", l=device.params["l"], ng=count)
            for count in (fingers - fingers // 2, fingers // 2)]


def row_strips(cell, mos, x, bands):
    """Place a transistor of the row and strap each finger's strip on Metal1 and Metal2 within its
    own band, the sources in the first and the drains in the second. Returns the Activ and the gates."""
    place(cell, mos, x, 0)
    activ = shapes_of(mos, "Activ").bbox().moved(x, 0)
    strips = sorted({(b.left + x, b.right + x) for b in (p.bbox() for p in shapes_of(mos, "Metal1").each())
                     if b.height() >= activ.height()})
    gates = sorted((p.bbox().moved(x, 0) for p in shapes_of(mos, "GatPoly").each()), key=lambda b: b.left)
    if len(strips) != len(gates) + 1:
        raise ValueError(f"{mos.name}: unexpected PCell geometry")
    if bands is None:
        return activ, gates
    via = VIAS[1][1]
    for index, (x1, x2) in enumerate(strips):
        bottom, top = bands[index % 2]
        centre = (x1 + x2) // 2
        rect(cell, "Metal1", centre - STRAP // 2, bottom, centre + STRAP // 2, top)
        rect(cell, "Metal2", centre - STRAP // 2, bottom, centre + STRAP // 2, top)
        for level in (1, 2):
            for y1, y2 in spans(bottom, top, *VIAS[level][1:]):
                rect(cell, VIAS[level][0], centre - via // 2, y1, centre + via // 2, y2)
    return activ, gates


def load_pads(cell, device, x, y, inner_right):
    """A load lying across the row's height, its body horizontal, with its lower left corner at
    (x, y). The contact nearer the pair faces right where inner_right is true, and the load facing
    left is the mirror image of the one facing right. Returns the inner and the outer contact, each
    with Via1 and Metal2 over it."""
    resistor = pcell("rppd", **device.params)
    trans = db.Trans(db.Trans.R90 if inner_right else db.Trans.M45)
    box = resistor.bbox().transformed(trans)
    moved = db.Trans(x - box.left, y - box.bottom) * trans
    cell.insert(db.CellInstArray(resistor.cell_index(), moved))
    pads = sorted((p.bbox().transformed(moved) for p in shapes_of(resistor, "Metal1").each()),
                  key=lambda b: b.left)
    if len(pads) != 2:
        raise ValueError(f"{device.name}: expected two resistor contacts")
    for pad in pads:
        vias(cell, 1, pad.left, pad.bottom, pad.right, pad.top)
        grow = max(0, PAD_METAL - pad.width()) // 2
        rect(cell, "Metal2", pad.left - grow, pad.bottom, pad.right + grow, pad.top)
    pads = [pad.enlarged(max(0, PAD_METAL - pad.width()) // 2, 0) for pad in pads]
    return (pads[1], pads[0]) if inner_right else (pads[0], pads[1])


def converter_block(m6, m7, tail, cc6, cc7, rb6, rb7, rl6, rl7, joined=()):
    """M6 and M7, each in two parts, stand in one row as M7 M6 M6 M7 about the axis, with dummies at both
    ends, a substrate tie along the top and the cascode MTC below. Along the fingers, M7's drains join on
    a band in their lower part, T on a plate across their middle and M6's drains on a band in their upper
    part, so that each band reaches every finger of its net. OUTP leaves on its band to the left and OUTN
    on its band to the right, to the loads RL6 and RL7 lying across the row's ends. G6 leaves its pad in
    the middle on TopMetal1 to CC6 on the left, and G7 joins its pads at the ends under the row and runs
    out to CC7 on the right. A capacitor's bottom plate on a net in joined gets no terminal and no supply
    lane beside it, because the block around this one reaches the plate itself."""
    if m6.nets["S"] != m7.nets["S"] or tail.nets["D"] != m6.nets["S"]:
        raise ValueError("the cascode must feed both sources of the pair")
    for device, cap, resistor, load in ((m6, cc6, rb6, rl6), (m7, cc7, rb7, rl7)):
        if cap.nets["PLUS"] != device.nets["G"] or resistor.nets["2"] != device.nets["G"]:
            raise ValueError(f"{cap.name} and {resistor.name} must hold the gate of {device.name}")
        if load.nets["2"] != device.nets["D"] or load.nets["1"] != resistor.nets["1"]:
            raise ValueError(f"{load.name} must feed the drain of {device.name} from the gate bias supply")
    cell = layout.create_cell("converter")

    # row from the axis outwards
    outer6, outer7 = finger_parts(m6), finger_parts(m7)
    finger = float(m6.params["w"].rstrip("u")) / int(m6.params["ng"])
    dummy = pcell("nmos", w=f"{finger * DUMMY_FINGERS:g}u", l=m6.params["l"], ng=DUMMY_FINGERS)
    height = shapes_of(outer6[0], "Activ").bbox().height()
    lower = (0, OUTPUT_BAND)
    middle = (OUTPUT_BAND + PAIR_BAND_GAP, height - OUTPUT_BAND - PAIR_BAND_GAP)
    upper = (height - OUTPUT_BAND, height)
    if middle[1] - middle[0] < OUTPUT_BAND:
        raise ValueError(f"{m6.name}: fingers too narrow for three bands")
    parts = {}
    for side, sign in ((0, -1), (1, 1)):
        x = sign * (PART_GAP // 2)
        for name, mos, bands in (("A", outer6[side], (middle, upper)), ("B", outer7[side], (middle, lower)),
                                 ("dummy", dummy, None)):
            width = shapes_of(mos, "Activ").bbox().width()
            left = x - width if sign < 0 else x
            parts[name, side] = row_strips(cell, mos, left, bands)
            x += sign * (width + (SIDE_GAP if name == "A" else PART_GAP))
    pair_left, pair_right = parts["B", 0][0].left, parts["B", 1][0].right

    # T plate, and a stub of T over M6's band to match the riser over M7's
    stack(cell, pair_left, middle[0], pair_right, middle[1], 3, 4)
    rect(cell, "Metal4", -RISER // 2, middle[1], RISER // 2, upper[1])

    # gate pads under the row
    pads = {}
    for name, gates in (("B0", parts["B", 0][1]), ("A", parts["A", 0][1] + parts["A", 1][1]),
                        ("B1", parts["B", 1][1]), ("dummy0", parts["dummy", 0][1]),
                        ("dummy1", parts["dummy", 1][1])):
        gates = sorted(gates, key=lambda b: b.left)
        pads[name] = gate_strap(cell, gates, gates[0].bottom, True, gates[0].left - POLY_OVERHANG,
                                gates[-1].right + POLY_OVERHANG)
    strap_bottom = pads["A"].bottom

    # G6 rises from M6's pad on both sides of the T riser and crosses to CC6 on TopMetal1, far from
    # the substrate, because its capacitance loads X through CC6. G7 joins M7's pads on Metal2 and
    # Metal3 under the row.
    column6 = (pads["A"].left, -RISER // 2 - STACK_GAP)
    rise = (strap_bottom - G6_STACK, strap_bottom)
    for x1, x2 in (column6, (RISER // 2 + STACK_GAP, pads["A"].right)):
        stack(cell, x1, rise[0], x2, rise[1], 2, 6)
    middle6 = (rise[0] + rise[1]) // 2
    line6 = (middle6 - G6_RUN // 2, middle6 + G6_RUN // 2)
    line7 = (strap_bottom - LINE_GAP - LINE, strap_bottom - LINE_GAP)
    for name in ("B0", "B1"):
        rect(cell, "Metal2", pads[name].left, line7[0], pads[name].right, strap_bottom)

    # cascode under the gate lines
    mos = pcell("nmos", **tail.params)
    width = shapes_of(mos, "Activ").bbox().width()
    tail_height = shapes_of(mos, "Activ").bbox().height()
    x, y = -(width // 2), line7[0] - CORE_GAP // 2 - tail_height
    tail_source, tail_drain, gates = strap_fingers(cell, mos, x, y, source_low=True)
    bias_right = x - LANE_CLEAR
    bias_left = bias_right - stub_width(tail.nets["G"])
    tail_strap = gate_strap(cell, gates, gates[0].bottom, True, bias_left, x + width)
    bus_top = tail_strap.bottom - 2 * STRAP_CLEAR
    bus_bottom = bus_top - TAP_BUS
    bottom = bus_bottom - BUS_CLEAR - TERMINAL_HEIGHT
    plate_bottom = bottom + TERMINAL_HEIGHT + CAP_PAD_GAP + CAP_PAD

    # T riser on Metal4, clear of the Metal3 of M7's band
    rect(cell, "Metal4", -RISER // 2, tail_drain.bottom, RISER // 2, middle[1])

    # The tap bus lies beyond the gate lines and the cascode, more than 20 um from the row's far edge
    # (LU.b), so a second tie runs along that edge. The dummies' Metal1 joins both to VSS.
    tie_left, tie_right = parts["dummy", 0][0].left, parts["dummy", 1][0].right
    _, tie_metal = tap(cell, "nmos", tie_left, height + TIE_GAP, tie_right - tie_left)
    for side in (0, 1):
        activ = parts["dummy", side][0]
        rect(cell, "Metal1", activ.left, bus_bottom, activ.right, tie_metal.top)

    # loads across the row's ends, and the output bands out to them
    sides = {}
    for side, sign, device, load, cap, resistor in ((0, -1, m6, rl6, cc6, rb6), (1, 1, m7, rl7, cc7, rb7)):
        resistor_box = pcell("rppd", **load.params).bbox().transformed(db.Trans(db.Trans.R90))
        end = parts["dummy", side][0]
        y = (height - resistor_box.height()) // 2
        if sign < 0:
            x = end.left - RESISTOR_GAP - resistor_box.width()
        else:
            x = end.right + RESISTOR_GAP
        inner, outer = load_pads(cell, load, x, y, inner_right=sign < 0)
        sides[side] = {"inner": inner, "outer": outer, "left": x, "right": x + resistor_box.width()}
    # output bands out to the loads
    for sign, pad, band in ((-1, sides[0]["inner"], upper), (1, sides[1]["inner"], lower)):
        if sign < 0:
            reach, far = (pad.left, pad.right + PAD_REACH), pair_right
        else:
            reach, far = (pad.left - PAD_REACH, pad.right), pair_left
        rect(cell, "Metal2", reach[0], pad.bottom, reach[1], pad.top)
        rect(cell, "Metal3", min(pad.left, far), band[0], max(pad.right, far), band[1])
        vias(cell, 2, reach[0], band[0], reach[1], band[1])

    # landings, bias resistors and coupling capacitors outside the loads
    rails = []
    for side, sign, cap, resistor, line in ((0, -1, cc6, rb6, line6), (1, 1, cc7, rb7, line7)):
        if sign < 0:
            column = (sides[side]["left"] - LANE_CLEAR - GATE_COLUMN, sides[side]["left"] - LANE_CLEAR)
        else:
            column = (sides[side]["right"] + LANE_CLEAR, sides[side]["right"] + LANE_CLEAR + GATE_COLUMN)
        centre = (line[0] + line[1]) // 2
        landing = db.Box(column[0], centre - LANDING // 2, column[1], centre + LANDING // 2)
        stack(cell, landing.left, landing.bottom, landing.right, landing.top, 2, 6)
        if sign > 0:
            stack(cell, pads["B0"].left, line[0], landing.left, line[1], 2, 3)

        bias = resistor_pads(cell, resistor, column[0], landing.top + RESISTOR_GAP)
        rect(cell, "Metal2", bias[0].left, landing.top - STRAP_CLEAR, bias[0].right, bias[0].top)

        capacitor = pcell("cmim", **cap.params)
        plate = shapes_of(capacitor, "Metal5").bbox()
        top_plate = shapes_of(capacitor, "TopMetal1").bbox()
        cx = column[0] - COUPLING_GAP - plate.right if sign < 0 else column[1] + COUPLING_GAP - plate.left
        cy = plate_bottom - plate.bottom
        place(cell, capacitor, cx, cy)
        plate, top_plate = plate.moved(cx, cy), top_plate.moved(cx, cy)
        if not (top_plate.bottom <= landing.bottom and landing.top <= top_plate.top):
            raise ValueError(f"{cap.name}: the top plate does not reach the gate line")
        if sign < 0:
            rect(cell, "TopMetal1", top_plate.right - LANDING, landing.bottom, column[1], landing.top)
            rect(cell, "TopMetal1", column[1], line[0], pads["A"].right, line[1])
        else:
            rect(cell, "TopMetal1", column[0], landing.bottom, top_plate.left + LANDING, landing.top)
        sides[side].update(plate=plate, bias_top=bias[1], column=column)
        rails.append(bias[1].top)
        rails.append(sides[side]["outer"].top)

    # supply rail over the loads and the bias resistors
    rail_bottom = max(rails) + RAIL_GAP
    rail = db.Box(sides[0]["plate"].right, rail_bottom, sides[1]["plate"].left, rail_bottom + LOAD_RAIL)
    stack(cell, rail.left, rail.bottom, rail.right, rail.top, 1, 4)
    for side, sign in ((0, -1), (1, 1)):
        pad = sides[side]["bias_top"]
        rect(cell, "Metal2", pad.left, pad.bottom, pad.right, rail.top)
        pad = sides[side]["outer"]
        x1, x2 = (pad.left, pad.left + RISER_PAD) if sign < 0 else (pad.right - RISER_PAD, pad.right)
        rect(cell, "Metal2", x1, pad.bottom, x2, rail.top)

    # substrate tap bus under the transistors
    outer_left, outer_right = sides[0]["column"][0], sides[1]["column"][1]
    tap(cell, "nmos", outer_left, bus_bottom + (TAP_BUS - TAP_STRIP) // 2, outer_right - outer_left)
    rect(cell, "Metal1", outer_left, bus_bottom, outer_right, bus_top)
    block = Block(cell, bottom)
    block.anchors["rail"] = db.Box(0, rail.bottom, 0, rail.top)

    # lanes down to the terminals
    tail_lane = stub_width(tail.nets["S"]) // 2
    lane(cell, -tail_lane, bottom, tail_lane, tail_source.top, 3, 4, via_top=tail_source.bottom - VIA_CLEAR)
    rect(cell, "Metal2", bias_left, bottom, bias_right, tail_strap.top)
    vss_left = bias_right + BUS_CLEAR
    vss_right = min(vss_left + stub_width("VSS"), -tail_lane - BUS_CLEAR)
    rect(cell, "Metal2", vss_left, bottom, vss_right, bus_top)
    vias(cell, 1, vss_left, bus_bottom, vss_right, bus_top)

    # pins on the output bands, and the capacitors' outer ends
    block.pins[m6.nets["D"]] = db.Box(parts["B", 0][0].left, upper[0], parts["B", 0][0].right, upper[1])
    block.pins[m7.nets["D"]] = db.Box(parts["B", 1][0].left, lower[0], parts["B", 1][0].right, lower[1])
    for side, sign, cap, resistor in ((0, -1, cc6, rb6), (1, 1, cc7, rb7)):
        plate = sides[side]["plate"]
        block.anchors[cap.name] = plate
        minus = cap.nets["MINUS"]
        if minus in joined:
            continue
        edge = plate.left if sign < 0 else plate.right
        tab = sorted((edge, edge - sign * max(CAP_TAB, stub_width(minus))))
        supply = sorted((edge + sign * COUPLING_GAP, edge + sign * (COUPLING_GAP + stub_width("VDD"))))
        metal(cell, min(supply[0], rail.left), rail.bottom, max(supply[1], rail.right), rail.top, 1, 2)
        ends = ((tab, "Metal5", minus, 5, plate.bottom + CAP_TAB),
                (supply, "Metal2", resistor.nets["1"], 2, rail.top))
        for (x1, x2), layer, net, level, top in ends:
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


# Devices drawn together in one block, which stands in the floorplan under the first name.
GROUPS = {("XM1", "XM4", "XCB4", "XCG2", "XR1", "XRD1", "XM6", "XM7", "XMTC", "XCC6", "XCC7", "XRB6", "XRB7", "XRL6",
           "XRL7"): amplifier_block}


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


def build(netlist_path):
    ports, devices = read_netlist(netlist_path, TOP)
    top = layout.create_cell(TOP)

    blocks = build_blocks(devices, GROUPS, WIRING)
    channels = floorplan_rows(FLOORPLAN, blocks)
    place_columns(channels, blocks, LINED_UP)
    route_channels(top, channels, WIRING)
    label_ports(top, ports, channels, blocks, PIN_AT, WIRING)

    box = top.bbox()
    top.transform(db.Trans(-box.left, -box.bottom))
    return top


top_cell = build(NETLIST)
os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
layout.write(GDS)
box = top_cell.dbbox()
print(f"{TOP}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2 -> {GDS}")
