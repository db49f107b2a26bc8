import os
import sys

# KLayout sets __file__ for a script run with -r but leaves its folder off the module path.
# The folder is put first, so that the modules beside the script are found from any working
# folder, and no bytecode is written, so that a patched copy never meets a stale module.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True

import klayout.db as db

from blocks import (BAND_GAP, CAP_PAD, CAP_PAD_GAP, CAP_TAB, GATE_STRAP, STRAP, STRAP_CLEAR,
                    STRAPPED_POLY_BAR, WELL_MARGIN, Block, Terminal, build_blocks, gate_strap, read_netlist,
                    resistor_pads, strap_fingers)
from kit import (LAYER, TERMINAL_HEIGHT, VIA_CLEAR, Wiring, lane, layout, metal, pcell, place, rect,
                 shapes_of, snap, stack, tap, vias)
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
PAIR_GAP = 2000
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
