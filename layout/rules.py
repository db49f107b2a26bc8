import math
import os
import sys

# The folder is put first on the module path so that the layer table beside the script is found from any
# working folder, and no bytecode is written, so that a patched copy never meets a stale module.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True

import klayout.db as db

from connectivity import Connectivity, InputError, flat, read_layout, spot, top_texts
from layers import LAYERS

GDS = globals().get("gds", "build/gds/lna.gds")
INPUT = globals().get("input", "RFIN")
GROUND = globals().get("ground", "VSS")
FIRST = globals().get("first", "OUTP")
SECOND = globals().get("second", "OUTN")

GRID = 0.005
CENTROID_TOLERANCE = GRID
DUMMY_REACH = 2.0

# LU.b of the kit, which its deck judges only for Activ that lies wholly beyond the reach
TIE_REACH = 20.0

# corners of the polygon that stands in for a circle in a Minkowski sum
CIRCLE_CORNERS = 256

# A tap or Metal1 ring with gaps up to twice this wide is closed once more only to say where the gap is.
GAP_SEARCH = 1.0

# margin for rounding in comparisons of lengths in um
ROUNDING = 1e-6


class RuleFailure(Exception):
    def __init__(self, *messages):
        super().__init__(*messages)
        self.messages = messages


# labels

def label_nets(connectivity, texts, labels):
    for text, metal, point in texts:
        net = connectivity.net(metal, point)
        if net is not None:
            connectivity.names.setdefault(net, set()).add(text)
    nets = {}
    for label in labels:
        found = [(metal, point, connectivity.net(metal, point)) for text, metal, point in texts if text == label]
        if not found:
            raise InputError(f"no label {label} on a pin layer of the top cell")
        loose = [(metal, point) for metal, point, net in found if net is None]
        if loose:
            metal, point = loose[0]
            raise InputError(f"label {label} at {spot(point, connectivity.dbu)} lies on no {metal}")
        distinct = {net for _, _, net in found}
        if len(distinct) > 1:
            raise InputError(f"label {label} names {len(distinct)} unconnected nets")
        nets[label] = (distinct.pop(), found[0][1])
    return nets


# geometry

def span(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def inner_point(polygon):
    """A point inside the polygon: the mean of the corners of a convex piece of it."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


def holes(polygon):
    for index in range(polygon.holes()):
        yield db.Polygon(list(polygon.each_point_hole(index)))


def holds(hole, region):
    return (region - db.Region(hole)).is_empty()


def point_to_segment(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
    x, y = ax + t * dx - point.x, ay + t * dy - point.y
    return (x * x + y * y) ** 0.5


def edge_distance(first, second):
    """Least distance in database units between two sets of edges that do not cross."""
    best = None
    for near, far in ((first, second), (second, first)):
        for edge in near:
            for point in (edge.p1, edge.p2):
                for other in far:
                    distance = point_to_segment(point, other)
                    best = distance if best is None or distance < best else best
    return best


def separation(first, second):
    """Least distance between two regions in database units, zero where they touch or overlap."""
    if not first.interacting(second).is_empty():
        return 0.0
    return edge_distance(list(first.edges().each()), list(second.edges().each()))


def moments(polygon):
    """Area and first moments of a polygon, holes taken off."""
    area = x_moment = y_moment = 0.0
    contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(i)) for i in range(polygon.holes())]
    for points in contours:
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            area += cross / 2
            x_moment += (a.x + b.x) * cross / 6
            y_moment += (a.y + b.y) * cross / 6
    if area < 0:
        area, x_moment, y_moment = -area, -x_moment, -y_moment
    return area, x_moment, y_moment


def centroid(region):
    total = [0.0, 0.0, 0.0]
    for polygon in region.each():
        for index, value in enumerate(moments(polygon)):
            total[index] += value
    return total[1] / total[0], total[2] / total[0]


def gap_spans(region, device, dbu, within=None):
    """Where a ring of region would close around the device once gaps up to twice GAP_SEARCH are filled."""
    reach = round(GAP_SEARCH / dbu)
    closed = region.sized(reach).sized(-reach)
    closed = (closed if within is None else closed & within).merged()
    for polygon in closed.each():
        if any(holds(hole, device) for hole in holes(polygon)):
            gaps = (db.Region(polygon) - region).merged()
            return [span(gap.bbox(), dbu) for gap in gaps.each()]
    return []


# rules

class Design:
    def __init__(self, layout, top, connectivity, nets):
        self.dbu = layout.dbu
        self.connectivity = connectivity
        self.nets = nets
        regions = {name: flat(layout, top, name) for name in ("Activ", "GatPoly", "Metal1", "pSD", "NWell", "PolyRes")}
        self.activ = regions["Activ"]
        self.cont = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Cont"])))
        self.metal1 = regions["Metal1"]
        self.poly = (regions["GatPoly"] - regions["PolyRes"]).merged()
        self.diffusion = (regions["Activ"] - regions["GatPoly"]).merged()
        self.gates = (self.poly & self.activ).merged()
        self.tap = ((regions["Activ"] & regions["pSD"]) - regions["NWell"] - regions["GatPoly"]).merged()
        self.n_activ = (regions["Activ"] - regions["pSD"] - regions["NWell"]).merged()

    def net_of(self, label):
        return self.nets[label][0]

    def label_spot(self, label):
        return spot(self.nets[label][1], self.dbu)

    def um(self, value):
        return value * self.dbu


def input_device(design):
    input_poly = design.connectivity.shapes(design.net_of(INPUT), "poly")
    gates = design.gates.overlapping(input_poly)
    if gates.is_empty():
        raise RuleFailure(f"no transistor has its gate on {INPUT}, label at {design.label_spot(INPUT)}")
    activ = (design.activ - design.tap).merged().overlapping(gates)
    return activ, (activ + design.poly.overlapping(activ)).merged()


def guard_ring(design):
    dbu = design.dbu
    activ, device = input_device(design)
    where = span(device.bbox(), dbu)

    around, partial, elsewhere = [], [], []
    for polygon in design.tap.each():
        for hole in holes(polygon):
            if holds(hole, device):
                around.append((hole.area(), polygon, hole))
            elif not (device & db.Region(hole)).is_empty():
                partial.append(polygon)
            else:
                elsewhere.append(polygon)
    if not around:
        if partial:
            raise RuleFailure(f"the closed tap ring does not enclose the whole transistor on {INPUT}, ring at "
                              f"{span(partial[0].bbox(), dbu)}, transistor at {where}")
        gaps = gap_spans(design.tap, device, dbu)
        if gaps:
            raise RuleFailure(f"no closed tap ring around the transistor on {INPUT}, gap in the tap at "
                              f"{' and '.join(gaps)}")
        if elsewhere:
            raise RuleFailure(f"the closed tap ring does not enclose the transistor on {INPUT}, ring at "
                              f"{span(elsewhere[0].bbox(), dbu)}, transistor at {where}")
        raise RuleFailure(f"no closed tap ring around the transistor on {INPUT}, transistor at {where}")

    # the innermost ring that meets every condition, or else the failure of the innermost
    failures = []
    for _, polygon, hole in sorted(around, key=lambda item: item[0]):
        try:
            return ring_figures(design, activ, device, polygon, hole)
        except RuleFailure as failure:
            failures.append(failure)
    raise failures[0]


def ring_figures(design, activ, device, polygon, hole):
    dbu = design.dbu
    ring = db.Region(polygon)
    ring_at = span(polygon.bbox(), dbu)

    metal = (design.metal1 & ring).merged()
    if not any(holds(inner, device) for loop in metal.each() for inner in holes(loop)):
        gaps = gap_spans(metal, device, dbu, within=ring)
        where = f"gap at {' and '.join(gaps)}" if gaps else f"ring at {ring_at}"
        raise RuleFailure(f"the Metal1 over the tap ring is not closed around the transistor on {INPUT}, {where}")

    contacts = design.cont.inside(ring)
    if contacts.is_empty():
        raise RuleFailure(f"the tap ring carries no contacts, ring at {ring_at}")
    net = design.connectivity.net("diffusion", inner_point(polygon))
    if net != design.net_of(GROUND):
        raise RuleFailure(f"the tap ring is not tied to {GROUND} but to {design.connectivity.name(net)}, "
                          f"ring at {ring_at}")

    enclosure = edge_distance(list(activ.edges().each()), list(db.Region(hole).edges().each())) * dbu
    return (f"enclosure {enclosure:.3f} um from the Activ of the transistor on {INPUT} at {span(activ.bbox(), dbu)} "
            f"to the ring's inner edge at {span(hole.bbox(), dbu)}, ring at {ring_at}, {contacts.count()} contacts")


def pair_gates(design):
    found = {}
    for label in (FIRST, SECOND):
        drains = design.connectivity.shapes(design.net_of(label), "diffusion")
        gates = design.gates.interacting(drains)
        if gates.is_empty():
            raise RuleFailure(f"no transistor has its drain on {label}, label at {design.label_spot(label)}")
        found[label] = gates
    both = found[FIRST] & found[SECOND]
    if not both.is_empty():
        raise RuleFailure(f"a gate has drains on both {FIRST} and {SECOND}, at {span(both.bbox(), design.dbu)}")
    return found[FIRST], found[SECOND]


def common_centroid(design):
    first, second = pair_gates(design)
    (x1, y1), (x2, y2) = (tuple(design.um(v) for v in centroid(gates)) for gates in (first, second))
    dx, dy = (round(value, 6) + 0.0 for value in (x1 - x2, y1 - y2))
    where = f"{FIRST} at ({x1:.4f}, {y1:.4f}) um and {SECOND} at ({x2:.4f}, {y2:.4f}) um"
    figures = f"{dx:.4f} um in x and {dy:.4f} um in y"
    if abs(dx) > CENTROID_TOLERANCE + ROUNDING or abs(dy) > CENTROID_TOLERANCE + ROUNDING:
        raise RuleFailure(f"the gate centroids of {FIRST} and {SECOND} differ by {figures}, more than "
                          f"{CENTROID_TOLERANCE:.3f} um, {where}")
    return f"difference {figures}, {where}"


def dummy_at(design, pair, pair_activ, side):
    dbu = design.dbu
    box = pair.bbox()
    row = [gate for gate in design.gates.not_interacting(pair).each()
           if gate.bbox().bottom < box.top and gate.bbox().top > box.bottom]
    if side == "left":
        beyond = [gate for gate in row if gate.bbox().right <= box.left]
        end = min((gate for gate in pair.each()), key=lambda gate: gate.bbox().left)
    else:
        beyond = [gate for gate in row if gate.bbox().left >= box.right]
        end = max((gate for gate in pair.each()), key=lambda gate: gate.bbox().right)
    beyond = [(separation(db.Region(gate), pair_activ) * dbu, gate) for gate in beyond]
    if side == "left":
        beyond.sort(key=lambda item: (-item[1].bbox().right, item[0]))
    else:
        beyond.sort(key=lambda item: (item[1].bbox().left, item[0]))
    if not beyond:
        raise RuleFailure(f"no dummy at the {side} end of the pair, no gate lies beyond it in its row, "
                          f"pair gate at {span(end.bbox(), dbu)}")
    distance, gate = beyond[0]
    where = f"gate at {span(gate.bbox(), dbu)}"
    if distance > DUMMY_REACH + ROUNDING:
        raise RuleFailure(f"no dummy at the {side} end of the pair, the nearest gate beyond it is {distance:.3f} um "
                          f"from the pair's active area (at most {DUMMY_REACH:g} um), {where}")

    connectivity = design.connectivity
    pair_nets = {design.net_of(FIRST), design.net_of(SECOND)}
    ground = design.net_of(GROUND)
    poly = connectivity.net("poly", inner_point(gate))
    sides = design.diffusion.interacting(db.Region(gate))
    side_nets = [connectivity.net("diffusion", inner_point(piece)) for piece in sides.each()]
    if poly in pair_nets or poly != ground:
        raise RuleFailure(f"the gate at the {side} end is not a dummy, its poly is on {connectivity.name(poly)}, "
                          f"{where}")
    if len(side_nets) < 2:
        raise RuleFailure(f"the gate at the {side} end is not a dummy, it has diffusion on one side only, {where}")
    for net in side_nets:
        if net in pair_nets or net != ground:
            raise RuleFailure(f"the gate at the {side} end is not a dummy, a diffusion side is on "
                              f"{connectivity.name(net)}, {where}")
    return distance, gate


def dummies(design):
    first, second = pair_gates(design)
    pair = (first + second).merged()
    pair_activ = design.activ.interacting(pair)
    found, failures = [], []
    for side in ("left", "right"):
        try:
            found.append(dummy_at(design, pair, pair_activ, side))
        except RuleFailure as failure:
            failures += failure.messages
    if failures:
        raise RuleFailure(*failures)
    (left, left_gate), (right, right_gate) = found
    return (f"left dummy {left:.3f} um and right dummy {right:.3f} um from the pair's active area, at "
            f"{span(left_gate.bbox(), design.dbu)} and {span(right_gate.bbox(), design.dbu)}")


def circle(radius, centre):
    """A polygon inside the circle, its corners rounded towards the centre, so that a region grown with it
    never reaches further than the circle would."""
    corners = []
    for index in range(CIRCLE_CORNERS):
        angle = 2 * math.pi * index / CIRCLE_CORNERS
        corners.append(db.Point(centre.x + int(radius * math.cos(angle)), centre.y + int(radius * math.sin(angle))))
    return db.Polygon(corners)


def reach_of(region, radius):
    """Every point within radius of the region. Sizing without corner extension moves each edge out, and a
    circle at each corner fills in what lies round the convex ones."""
    grown = region.sized(radius, radius, 0)
    for polygon in region.each():
        contours = [polygon.each_point_hull()] + [polygon.each_point_hole(i) for i in range(polygon.holes())]
        for contour in contours:
            for corner in contour:
                grown.insert(circle(radius, corner))
    return grown.merged()


def farthest_part(activ, ties, dbu):
    """The least whole number of database units by which the ties must be grown to cover activ, and the part
    of activ that lies beyond one unit less."""
    low, high = 0, round(TIE_REACH / dbu)
    while not (activ - reach_of(ties, high)).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if (activ - reach_of(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high, (activ - reach_of(ties, low)).merged()


def substrate_ties(design):
    dbu = design.dbu
    if design.n_activ.is_empty():
        raise RuleFailure("no N+ Activ outside NWell in the layout")
    if design.tap.is_empty():
        raise RuleFailure(f"no substrate tie in the layout, N+ Activ at {span(design.n_activ.bbox(), dbu)}")
    reach, part = farthest_part(design.n_activ, design.tap, dbu)
    farthest = f"the farthest {design.um(reach):.3f} um from one, at {span(part.bbox(), dbu)}"
    far = (design.n_activ - reach_of(design.tap, round(TIE_REACH / dbu))).merged()
    if not far.is_empty():
        places = "in one place" if far.count() == 1 else f"in {far.count()} places"
        raise RuleFailure(f"N+ Activ lies more than {TIE_REACH:g} um from a substrate tie {places}, {farthest}")
    return f"every part of N+ Activ lies within {TIE_REACH:g} um of a substrate tie, {farthest}"


RULES = [("guard_ring", guard_ring), ("centroid", common_centroid), ("dummies", dummies),
         ("substrate_ties", substrate_ties)]


def main():
    try:
        layout, top = read_layout(GDS)
        texts = top_texts(layout, top)
        top.flatten(True)
        connectivity = Connectivity(layout, top)
        nets = label_nets(connectivity, texts, [INPUT, GROUND, FIRST, SECOND])
    except InputError as error:
        print(f"error: {GDS}: {error}", file=sys.stderr)
        return 2
    design = Design(layout, top, connectivity, nets)

    failed = False
    for name, rule in RULES:
        try:
            print(f"{name}: pass, {rule(design)}")
        except RuleFailure as failure:
            for message in failure.messages:
                print(f"{name}: {message}")
            failed = True
    return 1 if failed else 0


# KLayout's -zz run takes the status of a SystemExit raised by the script as its own.
raise SystemExit(main())
