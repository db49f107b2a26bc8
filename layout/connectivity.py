import os

import klayout.db as db

from layers import LAYERS

# each metal with the via to the metal above it
STACK = [("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4"), ("Metal5", "TopVia1"),
         ("TopMetal1", "TopVia2"), ("TopMetal2", None)]
PIN_DATATYPE = 2


class InputError(Exception):
    pass


# reading

def read_layout(path):
    if not os.path.isfile(path):
        raise InputError("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        said = str(error).strip().splitlines()[0] if str(error).strip() else "no reason given"
        raise InputError(f"not a readable layout ({said})") from None
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        names = ", ".join(layout.cell(index).name for index in tops)
        raise InputError(f"{len(tops)} top cells ({names or 'an empty layout'}), one is needed")
    return layout, layout.cell(tops[0])


def top_texts(layout, top):
    """Texts on the pin layers of the top cell, each with the metal it names a net of."""
    texts = []
    for metal, _ in STACK:
        number, _ = LAYERS[metal]
        index = layout.find_layer(number, PIN_DATATYPE)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            disp = shape.text.trans.disp
            texts.append((shape.text.string, metal, db.Point(disp.x, disp.y)))
    return texts


# connectivity

class Connectivity:
    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        drawn = {name: self.l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}

        # An rppd body is poly under PolyRes, and must not join its two ends.
        self.poly = drawn["GatPoly"] - drawn["PolyRes"]
        self.diffusion = drawn["Activ"] - drawn["GatPoly"]
        self.l2n.register(self.poly, "poly")
        self.l2n.register(self.diffusion, "diffusion")
        self.layers = dict(drawn, poly=self.poly, diffusion=self.diffusion)

        connect = self.l2n.connect
        for name in ("poly", "diffusion", "Cont"):
            connect(self.layers[name])
        connect(self.poly, drawn["Cont"])
        connect(self.diffusion, drawn["Cont"])
        connect(drawn["Cont"], drawn["Metal1"])
        for (metal, via), (above, _) in zip(STACK, STACK[1:]):
            connect(drawn[metal])
            connect(drawn[via])
            connect(drawn[metal], drawn[via])
            connect(drawn[via], drawn[above])
        connect(drawn[STACK[-1][0]])

        # The MIM dielectric separates Metal5 from the top plate, so Vmim joins TopMetal1 only.
        connect(drawn["Vmim"])
        connect(drawn["Vmim"], drawn["TopMetal1"])
        self.l2n.extract_netlist()
        self.names = {}

    def net(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id

    def shapes(self, net, layer):
        circuit = self.l2n.netlist().top_circuit()
        found = circuit.net_by_cluster_id(net)
        return self.l2n.shapes_of_net(found, self.layers[layer], True).merged()

    def name(self, net):
        if net is None:
            return "no net"
        return "/".join(sorted(self.names.get(net, []))) or "an unlabelled net"


# geometry

def flat(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def spot(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"
