import os

import klayout.db as db

# one GDS in the folder for each of the comma-separated cases
NAMES = globals().get("case", "good").split(",")
FOLDER = globals().get("folder", ".")

CASES = {
    "good": {},
    "good_shifted": {"ring_shift": (500, -500)},
    "tap_gap": {"tap_gap": True},
    "metal_gap": {"metal_gap": True},
    "wrong_device": {"second": "floating", "ring_around": "second"},
    "ring_part": {"second": "input"},
    "floating_ring": {"tied": False},
    "uncontacted_ring": {"contacts": False},
    "pair_x_two": {"shift": 20},
    "pair_x_minus_two": {"shift": -20},
    "pair_x_one": {"shift": 10},
    "pair_y_two": {"bump": ("A", 20)},
    "pair_y_minus_two": {"bump": ("B", 20)},
    "pair_y_one": {"bump": ("A", 10)},
    "no_left_dummy": {"dummies": ("right",)},
    "no_right_dummy": {"dummies": ("left",)},
    "far_left_dummy": {"left_dummy_shift": -5},
    "floating_dummy": {"floating_dummy": True},
    "tie_at_limit": {"far": [(0, 20000)]},
    "tie_past_limit": {"far": [(0, 20005)]},
    "tie_diagonal": {"diagonal": (11997, 15996)},
    "tie_diagonal_past": {"diagonal": (12003, 16004)},
    "far_left_farther": {"far": [(0, 23000), (10000, 21000)]},
    "far_right_farther": {"far": [(0, 21000), (10000, 23000)]},
    "inside_wide_ring": {"wide_ring": True},
    "no_tie": {"ring": False, "row_tie": False},
    "no_n_activ": {"p_everywhere": True},
}

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
}

# Lengths are in nm. The input transistor's Activ spans (0, 0)-(4000, 2000), and the hole of the ring
# around it spans RING_HOLE before a case moves the ring.
RING_HOLE = (-1500, -1200, 5800, 3800)
RING_BAND = 600
RAIL = (-22000, -8000, 45000, -6500)
SECOND_SHIFT = -16000

# Substrate ties: a strip under the pair row, and for the latch-up cases a bar with its top edge at
# y = 500 from x = 60000, with 1000 by 1000 blocks of N+ Activ above it, each given by its offset from
# the bar's left end and by the distance of its top edge from the bar. A diagonal block lies past the
# bar's right end, its upper right corner offset from the bar's upper right corner.
ROW_TIE = (16000, -3000, 29000, -2400)
BAR = (60000, 0, 75000, 500)
BLOCK = 1000
WIDE_RING = (100000, 0, 160000, 60000)
WIDE_RING_BAND = 600

# pair row: diffusion 1000 wide, gates 200 long, Activ from x = 20000
PAIR_LEFT = 20000
DIFFUSION = 1000
GATE = 200


def rect(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(x1, y1, x2, y2))


def label(name, text, x1, y1, x2, y2):
    rect(name, x1, y1, x2, y2)
    top.shapes(layout.layer(*LAYERS[name])).insert(db.Text(text, db.Trans(db.Point((x1 + x2) // 2, (y1 + y2) // 2))))


def contact(x, y):
    rect("Cont", x - 80, y - 80, x + 80, y + 80)


def via1(x, y):
    rect("Via1", x - 95, y - 95, x + 95, y + 95)


def band(name, outer, inner, cut=None):
    """Outer box less inner box, less an optional cut, all as (x1, y1, x2, y2)."""
    region = db.Region(db.Box(*outer)) - db.Region(db.Box(*inner))
    if cut:
        region -= db.Region(db.Box(*cut))
    top.shapes(layout.layer(*LAYERS[name])).insert(region)


def transistor(dx, gate_to_input):
    """Two gates on one Activ, joined by a poly bar with a contact and Metal1 and Via1 over it."""
    rect("Activ", dx, 0, dx + 4000, 2000)
    for x in (1000, 2800):
        rect("GatPoly", dx + x, -300, dx + x + 200, 2300)
    rect("GatPoly", dx + 1000, 2300, dx + 3000, 2800)
    contact(dx + 2000, 2550)
    rect("Metal1", dx + 1800, 2350, dx + 2200, 2750)
    if gate_to_input:
        via1(dx + 2000, 2550)
        rect("Metal2", dx + 1800, 2350, dx + 2200, 7000)
        rect("Metal2", min(dx + 1800, 1800), 6500, max(dx + 2200, 2200), 7000)


def ring(dx, dy, case):
    """A p+ tap ring with contacts and a Metal1 loop over it, tied down to the VSS rail."""
    left, bottom, right, ceiling = RING_HOLE
    left, bottom, right, ceiling = left + dx, bottom + dy, right + dx, ceiling + dy
    width = RING_BAND

    # the gaps lie between two contacts on the left side
    cut = (left - width, dy + 1000, left, dy + 1005)
    band("Activ", (left - width, bottom - width, right + width, ceiling + width), (left, bottom, right, ceiling),
         cut if case.get("tap_gap") else None)
    band("pSD", (left - width - 100, bottom - width - 100, right + width + 100, ceiling + width + 100),
         (left + 100, bottom + 100, right - 100, ceiling - 100))
    band("Metal1", (left - width + 50, bottom - width + 50, right + width - 50, ceiling + width - 50),
         (left - 50, bottom - 50, right + 50, ceiling + 50), cut if case.get("metal_gap") else None)

    middle = width // 2
    if case.get("contacts", True):
        for y in range(bottom - middle, ceiling + middle + 1, 1000):
            contact(left - middle, y)
            contact(right + middle, y)
        for x in range(left - middle + 1000, right + middle, 1000):
            contact(x, bottom - middle)
            contact(x, ceiling + middle)

    if case.get("tied", True):
        rect("Metal1", dx + 1500, RAIL[1] + 200, dx + 2500, bottom - middle)
        via1(dx + 2000, (RAIL[1] + RAIL[3]) // 2)


def pair_row(case):
    """Dummy, A, B, B, A, dummy. Diffusions d0 to d4 lie between the four gates: d0 and d4 are A's
    drains on OUTP, d2 is the B drain on OUTN, and the sources d1 and d3 are joined on Metal2."""
    gates = []
    x = PAIR_LEFT
    for _ in range(4):
        x += DIFFUSION
        gates.append(x)
        x += GATE
    right = x + DIFFUSION
    gates[3] += case.get("shift", 0)
    rect("Activ", PAIR_LEFT, 0, right, 2000)
    for x in gates:
        rect("GatPoly", x, -400, x + GATE, 2400)
    bumped, height = case.get("bump", ("A", 0))
    if height:
        for x in (gates[0], gates[3]) if bumped == "A" else (gates[1], gates[2]):
            rect("Activ", x, 2000, x + GATE, 2000 + height)

    # drains
    for x in (PAIR_LEFT + DIFFUSION // 2, right - DIFFUSION // 2):
        contact(x, 1000)
        rect("Metal1", x - 200, 200, x + 200, 3200)
        via1(x, 2900)
    rect("Metal2", PAIR_LEFT + 300, 2700, right - 300, 3200)
    label("Metal2.pin", "OUTP", 22000, 2700, 23000, 3200)
    middle = gates[1] + GATE + DIFFUSION // 2
    contact(middle, 1000)
    rect("Metal1", middle - 200, 200, middle + 200, 1800)
    label("Metal1.pin", "OUTN", middle - 200, 200, middle + 200, 1800)

    # sources
    for x in (gates[0] + GATE + DIFFUSION // 2, gates[2] + GATE + DIFFUSION // 2):
        contact(x, 1000)
        rect("Metal1", x - 200, -1200, x + 200, 1800)
        via1(x, -1000)
    rect("Metal2", gates[0] + GATE + 300, -1200, gates[2] + GATE + DIFFUSION - 300, -800)

    # dummies, each on an Activ of its own with its poly and both sides tied to the VSS rail
    sides = case.get("dummies", ("left", "right"))
    if "left" in sides:
        dummy(PAIR_LEFT - 2000 - GATE + case.get("left_dummy_shift", 0), not case.get("floating_dummy"))
    if "right" in sides:
        dummy(right + 1000, True)


def dummy(gate, tied_gate):
    rect("Activ", gate - 800, 0, gate + GATE + 800, 2000)
    rect("GatPoly", gate, -400, gate + GATE, 2400)
    strips = (gate - 400, gate + GATE + 400)
    for x in strips:
        contact(x, 1000)
        rect("Metal1", x - 200, RAIL[1] + 200, x + 200, 1800)
        via1(x, (RAIL[1] + RAIL[3]) // 2)
    if tied_gate:
        rect("GatPoly", gate - 100, -1300, gate + GATE + 100, -400)
        contact(gate + GATE // 2, -850)
        rect("Metal1", strips[0] - 200, -1300, strips[1] + 200, -500)


def tie(x1, y1, x2, y2):
    rect("Activ", x1, y1, x2, y2)
    rect("pSD", x1 - 100, y1 - 100, x2 + 100, y2 + 100)


def latch_up(case):
    if "far" in case or "diagonal" in case:
        tie(*BAR)
    for offset, distance in case.get("far", []):
        top_edge = BAR[3] + distance
        rect("Activ", BAR[0] + offset, top_edge - BLOCK, BAR[0] + offset + BLOCK, top_edge)
    if "diagonal" in case:
        dx, dy = case["diagonal"]
        right, top_edge = BAR[2] + dx, BAR[3] + dy
        rect("Activ", right - BLOCK, top_edge - BLOCK, right, top_edge)
    if case.get("wide_ring"):
        left, bottom, right, ceiling = WIDE_RING
        band("Activ", WIDE_RING, (left + WIDE_RING_BAND, bottom + WIDE_RING_BAND, right - WIDE_RING_BAND,
                                  ceiling - WIDE_RING_BAND))
        band("pSD", (left - 100, bottom - 100, right + 100, ceiling + 100),
             (left + WIDE_RING_BAND + 100, bottom + WIDE_RING_BAND + 100, right - WIDE_RING_BAND - 100,
              ceiling - WIDE_RING_BAND - 100))
        x, y = (left + right) // 2, (bottom + ceiling) // 2
        rect("Activ", x - BLOCK // 2, y - BLOCK // 2, x + BLOCK // 2, y + BLOCK // 2)
    if case.get("row_tie", True):
        tie(*ROW_TIE)
    if case.get("p_everywhere"):
        rect("pSD", -30000, -10000, 50000, 10000)


def draw(case):
    transistor(0, True)
    if "second" in case:
        transistor(SECOND_SHIFT, case["second"] == "input")
    if case.get("ring_around") == "second":
        ring(SECOND_SHIFT, 0, case)
    elif case.get("ring", True):
        ring(*case.get("ring_shift", (0, 0)), case)

    rect("Metal3", 1500, 6000, 2500, 7000)
    rect("Via2", 1905, 6405, 2095, 6595)
    label("Metal3.pin", "RFIN", 1500, 6000, 2500, 7000)
    rect("Metal2", *RAIL)
    label("Metal2.pin", "VSS", RAIL[0], RAIL[1], RAIL[0] + 2000, RAIL[3])
    pair_row(case)
    latch_up(case)


for name in NAMES:
    if name not in CASES:
        raise ValueError(f"unknown case {name}")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rules_case")
    draw(CASES[name])
    layout.write(os.path.join(FOLDER, f"{name}.gds"))
