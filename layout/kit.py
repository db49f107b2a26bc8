import importlib
import os
import traceback

import klayout.db as db

from layers import LAYERS

# All lengths are integer nanometres, the database unit of the kit.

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

# stubs, terminals and lanes
STUB_WIDTH = 500
TRACK_WIDTH = 500
TERMINAL_HEIGHT = 1500
LANE_GAP = 300
VIA_CLEAR = 300

# substrate tap ring
RING = 780
RING_METAL_INSET = 90
RING_CONTACT_END = 160
SELECT_MARGIN = 30
CONTACT = 160
CONTACT_SPACE = 180


class Wiring:
    """A block's stub and track widths by net, and its quiet nets, which keep wider gaps to
    other wires than the rest. Nets not in the widths table get the default widths."""

    def __init__(self, widths, quiet_nets):
        self.widths = widths
        self.quiet_nets = quiet_nets

    def stub_width(self, net):
        return self.widths.get(net, (STUB_WIDTH, TRACK_WIDTH))[0]

    def track_width(self, net):
        return self.widths.get(net, (STUB_WIDTH, TRACK_WIDTH))[1]

    def quiet(self, *nets):
        return any(net in self.quiet_nets for net in nets)


def snap(value):
    return value // GRID * GRID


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


def label(cell, layer, text, box):
    """A pin shape over box with the text at its centre, both on the pin layer."""
    rect(cell, layer, box.left, box.bottom, box.right, box.top)
    cell.shapes(LAYER[layer]).insert(db.Text(text, db.Trans(box.center())))


def shapes_of(cell, layer):
    return db.Region(cell.begin_shapes_rec(LAYER[layer])).merged()


# kit cells

def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise ValueError(f"SG13_dev has no PCell {name}")
    return cell


def place(parent, child, x, y):
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))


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


def ring(cell, inner, width=RING):
    """A closed p+ substrate tap of the given width around the box inner, with a row of contacts along
    its middle and Metal1 over it. Returns the outer box."""
    outer = inner.enlarged(width, width)
    activ = db.Region(outer) - db.Region(inner)
    select = (db.Region(outer.enlarged(SELECT_MARGIN, SELECT_MARGIN))
              - db.Region(inner.enlarged(-SELECT_MARGIN, -SELECT_MARGIN)))
    metal1 = (db.Region(outer.enlarged(-RING_METAL_INSET, -RING_METAL_INSET))
              - db.Region(inner.enlarged(RING_METAL_INSET, RING_METAL_INSET)))
    for layer, region in (("Activ", activ), ("Substrate", activ), ("pSD", select), ("Metal1", metal1)):
        cell.shapes(LAYER[layer]).insert(region)

    # The rows along the top and bottom run the whole length, and the side rows stop short of them,
    # so that no two contacts meet at a corner.
    middle = (width - CONTACT) // 2
    for y in (outer.bottom + middle, inner.top + middle):
        for x1, x2 in spans(outer.left, outer.right, CONTACT, CONTACT_SPACE, RING_CONTACT_END):
            rect(cell, "Cont", x1, y, x2, y + CONTACT)
    for x in (outer.left + middle, inner.right + middle):
        for y1, y2 in spans(inner.bottom, inner.top, CONTACT, CONTACT_SPACE, CONTACT_SPACE):
            rect(cell, "Cont", x, y1, x + CONTACT, y2)
    return outer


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


# one layout for the run
# The layout is made when this module is first imported, and every module that imports it
# draws into the same one.
layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
load_kit_library()
LAYER = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
