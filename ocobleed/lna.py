import copy
import dataclasses
import math
from pathlib import Path

import numpy as np
import scipy.linalg
import scipy.optimize

from . import devices, inputs, netlist, noise, spice
from .inputs import BENDS, COUNT, FRACTION, NEGATIVE, NOT_NEGATIVE, NUMBER, POSITIVE

CHOICES = netlist.DESIGNS / "lna.choices.toml"
DESIGN = netlist.DESIGNS / "lna.toml"
RS = 50.0
BLOCK_F = 100e-12
LOAD_F = 100e-15
NMOS, PMOS = netlist.MOS
L1_HZ, L2_HZ = netlist.BANDS["l1_hz"], netlist.BANDS["l2_hz"]
S11_HZ = (1.1e9, 1.7e9)


class SizingError(inputs.ToolError, ValueError):
    pass


# passives

RPPD_SHEET_OHM = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_TC1, RPPD_TC2 = 170e-6, 0.4e-6
RPPD_END_OHM_UM = 35.0
CMIM_AREA_F_UM2 = {"typ": 1.5e-15, "bcs": 1.35e-15, "wcs": 1.65e-15}
CMIM_EDGE_F_UM = 40e-18


def rppd_ohm(w_um, l_um, bends, corner):
    """The kit's rppd at a corner: sheet resistance over the effective length and width, the end contacts, and the
    temperature coefficients of the body."""
    if corner.res not in RPPD_SHEET_OHM:
        raise SizingError(f"no rppd sheet resistance for the {corner.res!r} passives")
    width = w_um + 0.006
    length = (bends + 1) * l_um + (2 / 1.85 * width + 0.18) * bends
    rise = corner.temp - 27.0
    body = RPPD_SHEET_OHM[corner.res] * length / (width + 0.006) * (1 + RPPD_TC1 * rise + RPPD_TC2 * rise ** 2)
    return body + 2 * RPPD_END_OHM_UM / w_um


def rppd_length_um(ohm, w_um, bends, corner):
    """The segment length that gives a resistance, the inverse of rppd_ohm."""
    if not ohm > rppd_ohm(w_um, 0.0, bends, corner):
        raise SizingError(f"{ohm:g} ohm is below the least rppd of {w_um:g} um width with {bends} bends")
    return scipy.optimize.brentq(lambda length: rppd_ohm(w_um, length, bends, corner) - ohm, 0.0, 1e4, xtol=1e-6)


def cmim_farad(w_um, l_um, corner):
    if corner.cap not in CMIM_AREA_F_UM2:
        raise SizingError(f"no MIM capacitance for the {corner.cap!r} passives")
    return CMIM_AREA_F_UM2[corner.cap] * w_um * l_um + CMIM_EDGE_F_UM * 2 * (w_um + l_um)


def cmim_side_um(farad, corner):
    """The side of a square MIM capacitor of this value."""
    area, edge = CMIM_AREA_F_UM2[corner.cap], CMIM_EDGE_F_UM
    return (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * farad)) / (2 * area)


# transistors at an operating point

# The tables hold the source on the bulk. A source above the bulk raises the threshold by about this much a volt
# (0.434 V to 0.491 V from VSB = 0 to 0.6 V at L = 0.13 um, tt), and the body transconductance is this share of gm.
BODY_V_PER_V = 0.095
# Drain junction of one finger, from an ngspice .ac of two-finger devices less the tables' gate-drain capacitance
# (0.88 fF for the NMOS and 0.97 fF for the PMOS, one drain shared by both fingers, at 0.8 V reverse bias).
JUNCTION_F = 0.45e-15


@dataclasses.dataclass
class Device:
    name: str
    model: str
    fingers: int
    l_um: float
    point: devices.OperatingPoint
    vds: float
    vsb: float = 0.0

    @property
    def margin(self):
        return self.vds - self.point.vdsat

    @property
    def gmb(self):
        return BODY_V_PER_V * self.point.gm


def _table(model, corner):
    return devices.table(model, devices.condition_of(corner))


def at_current(model, corner, l_um, fingers, current, vds):
    """A device carrying a drain current at a VDS, or a DeviceError where the table does not reach it."""
    table = _table(model, corner)
    low, high = table.gm_id_range(l_um, vds)
    per_finger = current / fingers

    def excess(gm_id):
        return math.log(table.at(gm_id, l_um, vds).id / per_finger)

    if excess(high) > 0 or excess(low) < 0:
        raise devices.DeviceError(f"{model} of L = {l_um:g} um cannot carry {per_finger * 1e6:.4g} uA a finger at "
                                  f"VDS = {vds:.3f} V within its table")
    gm_id = scipy.optimize.brentq(excess, low, high, xtol=1e-6)
    return table.at(gm_id, l_um, vds, fingers), vds


def at_gate(model, corner, l_um, fingers, vgs, vds):
    """A device at a gate-source voltage and a VDS."""
    table = _table(model, corner)
    low, high = table.gm_id_range(l_um, vds)

    def excess(gm_id):
        return table.at(gm_id, l_um, vds).vgs - vgs

    if excess(high) > 0 or excess(low) < 0:
        raise devices.DeviceError(f"{model} of L = {l_um:g} um at VGS = {vgs:.3f} V and VDS = {vds:.3f} V is "
                                  "outside its table")
    gm_id = scipy.optimize.brentq(excess, low, high, xtol=1e-7)
    return table.at(gm_id, l_um, vds, fingers)


# operating point

def _root(function, low, high, points=40):
    """A root of a function that rises or falls through zero between low and high. Points where the device tables
    do not reach are passed over in the scan for the sign change."""
    previous = None
    for value in np.linspace(low, high, points):
        try:
            result = function(value)
        except (devices.DeviceError, SizingError):
            continue
        if previous is not None and (previous[1] < 0) != (result < 0):
            return scipy.optimize.brentq(function, previous[0], value, xtol=1e-7)
        previous = (value, result)
    raise SizingError(f"no root between {low:.3f} and {high:.3f}")


@dataclasses.dataclass
class Bias:
    corner: spice.Corner
    mode: str
    nodes: dict
    devices: dict
    resistors: dict
    capacitors: dict
    idd: float

    def margin(self, name):
        return self.devices[name].margin


def _size(design, name):
    return design["device"][name]


def _mos(design, name):
    device = _size(design, name)
    return int(device["fingers"]), float(device["l_um"])


def passive_values(design, corner):
    resistors, capacitors = {}, {}
    for name, _, model, _ in netlist.instances(netlist.render(design)):
        device = _size(design, name[1:])
        if model == "rppd":
            resistors[name[1:]] = rppd_ohm(device["w_um"], device["l_um"], device.get("bends", 0), corner)
        elif model == "cap_cmim":
            capacitors[name[1:]] = cmim_farad(device["w_um"], device["l_um"], corner)
    return resistors, capacitors


_SOLVED = {}


def solve(design, corner, mode):
    key = (repr({name: design[name] for name in ("bias", "device")}), corner, mode)
    if key not in _SOLVED:
        _SOLVED[key] = _solve(design, corner, mode)
    return _SOLVED[key]


def _solve(design, corner, mode):
    """The DC operating point of the cell in a bench: IBIAS sourced into its pin, IBLEED drawn out of its pin, RFIN
    DC-blocked and the outputs unloaded at DC."""
    vdd = corner.vdd
    ibias = design["bias"]["ibias_ua"] * 1e-6
    ibleed = design["bias"][f"ibleed_{mode}_ua"] * 1e-6
    resistors, capacitors = passive_values(design, corner)
    found = {}

    def mos(name, model, current=None, vgs=None, vds=0.0, vsb=0.0):
        fingers, length = _mos(design, name)
        if current is not None:
            point, vds = at_current(model, corner, length, fingers, current, vds)
        else:
            point = at_gate(model, corner, length, fingers, vgs - BODY_V_PER_V * vsb, vds)
        found[name] = Device(name, model, fingers, length, point, vds, vsb)
        return point

    def gate(name, model, current, vds):
        fingers, length = _mos(design, name)
        return at_current(model, corner, length, fingers, current, vds)[0].vgs

    def diode(name, model, current):
        vgs = 0.6
        for _ in range(30):
            vgs = gate(name, model, current, vgs)
        return vgs

    # mirror diode on IBIAS, fed by the reference and by the cascode divider
    divider = resistors["RC1"] + resistors["RC2"]
    vb = 0.5
    for _ in range(30):
        previous, vb = vb, diode("MB", NMOS, ibias + (vdd - vb) / divider)
        if abs(vb - previous) < 1e-7:
            break
    mos("MB", NMOS, current=ibias + (vdd - vb) / divider, vds=vb)
    vnc = vb + (vdd - vb) * resistors["RC2"] / divider

    # follower and its sink, the follower's drain on VDD
    def follower(vfb):
        sink = mos("M5", NMOS, vgs=vb, vds=vfb).id
        vgs = vdd - vfb
        for _ in range(30):
            vgs = gate("M2", NMOS, sink, vgs) + BODY_V_PER_V * vfb
        return vdd - vgs - vfb

    vfb = _root(follower, 0.05, vdd - 0.2)
    sink = mos("M5", NMOS, vgs=vb, vds=vfb).id
    mos("M2", NMOS, current=sink, vds=vdd - vfb, vsb=vfb)

    # tail, cascode and pair, with the pair's gates at VDD through RB6 and RB7
    def tail(vtm):
        current = mos("MT", NMOS, vgs=vb, vds=vtm).id
        vt = (vdd - gate("M6", NMOS, current / 2, 0.3)) / (1 + BODY_V_PER_V)
        return vnc - gate("MTC", NMOS, current, max(vt - vtm, 0.05)) - BODY_V_PER_V * vtm - vtm

    vtm = _root(tail, 0.02, vnc - 0.1)
    current = mos("MT", NMOS, vgs=vb, vds=vtm).id
    outputs = {"OUTP": vdd - current / 2 * resistors["RL6"], "OUTN": vdd - current / 2 * resistors["RL7"]}
    vt = vdd - 0.5
    for _ in range(20):
        vt = (vdd - gate("M6", NMOS, current / 2, outputs["OUTP"] - vt)) / (1 + BODY_V_PER_V)
    for name, output in (("M6", "OUTP"), ("M7", "OUTN")):
        mos(name, NMOS, current=current / 2, vds=outputs[output] - vt, vsb=vt)
    mos("MTC", NMOS, current=current, vds=vt - vtm, vsb=vtm)

    # bleed mirror and input device, with X held at M1's VGS by the self-bias
    vsg4 = diode("M4R", PMOS, ibleed)
    mos("M4R", PMOS, current=ibleed, vds=vsg4)

    def input_stage(vx):
        bleed = mos("M4", PMOS, vgs=vsg4, vds=vdd - vx).id
        return mos("M1", NMOS, vgs=vx, vds=vx).id - (vdd - vx) / resistors["R1"] - bleed

    vx = _root(input_stage, 0.25, vdd - 0.05)
    input_stage(vx)

    idd = found["M1"].point.id + ibleed + found["MB"].point.id + found["M2"].point.id + found["MT"].point.id
    nodes = {"X": vx, "RFIN": vx, "FB": vfb, "IBIAS": vb, "NC": vnc, "TM": vtm, "T": vt, **outputs,
             "IBLEED": vdd - vsg4, "GB4": vdd - vsg4, "VDD": vdd}
    nodes = {name: float(value) for name, value in nodes.items()}
    return Bias(corner, mode, nodes, found, resistors, capacitors, idd)


# small-signal network

GROUND = {"VDD", "VSS", "0"}


class Network:
    """Nodal admittance G + sC of the cell at an operating point, with the bench's source, DC block and loads."""

    def __init__(self, design, bias, source="50"):
        self.index = {}
        self.elements = []
        for name, nets, model, _ in netlist.instances(netlist.render(design)):
            name = name[1:]
            nets = self.terminals(name, model, nets)
            if model in netlist.MOS:
                self.transistor(bias.devices[name], *nets)
            elif model == "rppd":
                self.conductance(nets[0], nets[1], 1 / bias.resistors[name])
            elif model == "cap_cmim":
                self.capacitance(nets[0], nets[1], bias.capacitors[name])
        self.capacitance("OUTP", "0", LOAD_F)
        self.capacitance("OUTN", "0", LOAD_F)
        if source == "50":
            self.conductance("SOURCE", "0", 1 / RS)
            self.capacitance("SOURCE", "RFIN", BLOCK_F)
        elif source != "open":
            raise SizingError(f"source {source!r} is neither '50' nor 'open'")
        self.parasitics()
        size = len(self.index)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))
        for kind, value, (row_plus, row_minus), (column_plus, column_minus) in self.elements:
            matrix = self.g if kind == "g" else self.c
            for row, row_sign in ((row_plus, 1), (row_minus, -1)):
                for column, column_sign in ((column_plus, 1), (column_minus, -1)):
                    if row is not None and column is not None:
                        matrix[row, column] += row_sign * column_sign * value

    def transistor(self, device, drain, gate, source, bulk):
        point = device.point
        gate_drain, gate_source, drain_junction, source_junction = self.device_capacitances(device)
        self.conductance(drain, source, point.gds)
        self.transconductance(drain, source, gate, source, point.gm)
        if source != bulk:
            self.transconductance(drain, source, bulk, source, device.gmb)
            self.capacitance(source, bulk, source_junction)
        self.capacitance(gate, drain, gate_drain)
        self.capacitance(gate, source, gate_source)
        self.capacitance(drain, bulk, drain_junction)

    def device_capacitances(self, device):
        """Gate-drain, gate-source, drain junction and source junction capacitance of a transistor."""
        point = device.point
        junction = JUNCTION_F * device.fingers
        return point.cgd, max(point.cgg - point.cgd, 0.0), junction, junction

    def terminals(self, name, model, nets):
        """The nodes of a device's terminals, by default its nets."""
        return nets

    def parasitics(self):
        """Elements added after the cell's and the bench's, before the matrices are built."""

    def node(self, net):
        if net in GROUND:
            return None
        return self.index.setdefault(net, len(self.index))

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, value, kind="g"):
        self.elements.append((kind, value, (self.node(out_plus), self.node(out_minus)),
                              (self.node(in_plus), self.node(in_minus))))

    def conductance(self, a, b, value):
        self.transconductance(a, b, a, b, value)

    def capacitance(self, a, b, value):
        self.transconductance(a, b, a, b, value, kind="c")

    def voltages(self, hertz, currents, grounded=()):
        matrix = self.g + 2j * math.pi * hertz * self.c
        vector = np.zeros(len(self.index), dtype=complex)
        for net, current in currents.items():
            vector[self.index[net]] += current
        for net in grounded:
            matrix[self.index[net], self.index[net]] += 1e9
        solution = np.linalg.solve(matrix, vector)
        return {net: solution[position] for net, position in self.index.items()}

    def poles(self):
        """Natural frequencies in rad/s: the finite roots of det(G + sC) = 0."""
        values = scipy.linalg.eigvals(self.g, -self.c)
        return np.array([value for value in values if np.isfinite(value) and abs(value) < 1e14])


def response(design, bias, hertz):
    """Stage gain, differential gain and the input impedance at the RFIN pin at one frequency."""
    driven = Network(design, bias)
    volts = driven.voltages(hertz, {"SOURCE": 1 / RS})
    stage = volts["X"] / volts["RFIN"]
    differential = (volts["OUTP"] - volts["OUTN"]) / volts["RFIN"]
    balance = volts["OUTP"] / volts["OUTN"]
    open_input = Network(design, bias, source="open")
    rin = open_input.voltages(hertz, {"RFIN": 1.0})["RFIN"]
    shorted = open_input.voltages(hertz, {"X": 1.0}, grounded=("RFIN",))["X"]
    port = rin + 1 / (2j * math.pi * hertz * BLOCK_F)
    return {"stage": stage, "differential": differential, "balance": balance, "rin": rin, "zx": shorted,
            "s11": (port - RS) / (port + RS)}


def decibel(value):
    return 20 * math.log10(abs(value))


def tail_impedance(bias, hertz):
    """The impedance into the cascode's drain at T, with the pair left out."""
    cascode, tail = bias.devices["MTC"], bias.devices["MT"]
    omega = 2j * math.pi * hertz
    top = JUNCTION_F * cascode.fingers + cascode.point.cgd
    middle = JUNCTION_F * (cascode.fingers + tail.fingers) + max(cascode.point.cgg - cascode.point.cgd, 0) + tail.point.cgd
    gm, gmb, gds = cascode.point.gm, cascode.gmb, cascode.point.gds
    matrix = np.array([[gds + omega * top, -(gds + gm + gmb)],
                       [-gds, gds + gm + gmb + tail.point.gds + omega * middle]])
    return np.linalg.solve(matrix, np.array([1.0, 0.0]))[0]


# noise figure

def noise_terms(design, bias, hertz, reply=None):
    """F - 1 by part from eq. (4) and from the extended model, with the stage's open-loop gain and input
    resistance taken from the network at this frequency."""
    reply = reply or response(design, bias, hertz)
    parts = bias.devices
    m1, m2, m4, m5, m6 = (parts[name].point for name in ("M1", "M2", "M4", "M5", "M6"))
    load = bias.resistors["R1"]
    bleed = m4.id
    own = m1.id - bleed
    if own <= 0:
        raise SizingError(f"M1 carries {m1.id * 1e3:.3f} mA, no more than the bleed current of {bleed * 1e3:.3f} mA")
    share = math.sqrt(1 + bleed / own)
    # The paper's R1 is the whole load at X, so that Av = -gm1 R1 holds.
    whole = abs(reply["zx"])
    gain = -m1.gm * whole
    eq4 = dict(gamma1=m1.gamma, alpha1=m1.alpha, gm1=m1.gm / share, rs=RS, av=gain / share, gamma2=m2.gamma,
               alpha2=m2.alpha, r1=whole, gamma3=m4.gamma, alpha3=m4.alpha, gm_id4=m4.gm / m4.id, id3=own, id4=bleed,
               kelvin=bias.corner.temp + 273.15)
    resistors = bias.resistors
    r_x = 1 / (1 / resistors["RD1"] + 1 / resistors["RB6"] + 1 / resistors["RG2"])
    r_noise = noise.converter_noise_resistance(gamma6=m6.gamma, alpha6=m6.alpha, gm6=m6.gm, r_load=resistors["RL6"])
    extended = noise.extended_terms(gamma5=m5.gamma, alpha5=m5.alpha, gm5=m5.gm, r_noise=r_noise,
                                    r_in=max(reply["rin"].real, 1e-3), r_x=r_x, r_input=resistors["RD2"],
                                    gate_noise=m1.sig_l1 * (hertz / L1_HZ) ** 2, **eq4)
    # Most of the load at X is the output resistance of M1 and M4, which is noiseless, so the extended model counts
    # the thermal noise of the resistor R1 alone.
    extended["R1"] *= whole / load
    return noise.eq4_terms(**eq4), extended


# predictions at a corner

BANDS = {"l1": L1_HZ, "l2": L2_HZ}
# the sweep's ends are the band's edges, where Rin and S11 are printed
S11_POINTS = np.linspace(*S11_HZ, 7)
TAIL = ("MT", "MTC")


def predict(design, corner):
    """The figures of the benches, by the benches' names, and the tool's own figures, at one corner."""
    figures = {}
    for mode in ("ln", "lp"):
        bias = solve(design, corner, mode)
        figures[f"op.idd_{mode}_ma"] = bias.idd * 1e3
        for band, hertz in BANDS.items():
            reply = response(design, bias, hertz)
            figures[f"ac.gain_{mode}_{band}_db"] = decibel(reply["differential"])
            paper, extended = noise_terms(design, bias, hertz, reply)
            marked = band if mode == "ln" else f"lp_{band}"
            figures[f"nf_eq4_{marked}_db"] = noise.noise_figure_db(paper)
            figures[f"noise.nf_{marked}_db"] = noise.noise_figure_db(extended)
            if mode == "ln":
                figures[f"stage_{band}_db"] = decibel(reply["stage"])
                figures[f"ac.imbalance_{band}_db"] = decibel(reply["balance"])
        replies = [response(design, bias, hertz) for hertz in S11_POINTS]
        key = "sp.s11_max_db" if mode == "ln" else "sp.s11_lp_max_db"
        figures[key] = max(decibel(reply["s11"]) for reply in replies)
        if mode == "ln":
            for reply, name in ((replies[0], "1g1"), (replies[-1], "1g7")):
                figures[f"rin_{name}_ohm"] = reply["rin"].real
                figures[f"s11_{name}_db"] = decibel(reply["s11"])
            for name in ("M4", *TAIL):
                figures[f"margin_{name.lower()}_v"] = bias.margin(name)
            figures["gm7_zt_l1"] = bias.devices["M7"].point.gm * abs(tail_impedance(bias, L1_HZ))
    return {name: float(value) for name, value in figures.items()}


# checks

@dataclasses.dataclass(frozen=True)
class Bound:
    name: str
    figure: str
    low: float = -math.inf
    high: float = math.inf
    corners: tuple = ()


@dataclasses.dataclass(frozen=True)
class Finding:
    bound: Bound
    corner: str
    value: float

    @property
    def margin(self):
        """How far the value lies inside its bound, in the figure's unit; negative where it is past it."""
        return min(self.value - self.bound.low, self.bound.high - self.value)

    @property
    def met(self):
        return self.margin >= 0


def _finite(where, key, value):
    if not inputs.NUMBER.holds(value):
        raise SizingError(f"{where}: {key} = {value!r} is not a finite number")
    return float(value)


def limit_bounds(path=spice.LIMITS, figures=None):
    """The binding rows of the specification whose figure is one of figures, the ones that the tool predicts unless
    given, as bounds at every corner."""
    figures = PREDICTED if figures is None else figures
    rows = spice.limits(path).get("spec", [])
    if not rows:
        raise SizingError(f"limits file {path} has no [[spec]] rows")
    found = []
    for row in rows:
        if row.get("stretch") or row["figure"] not in figures:
            continue
        if "min" not in row and "max" not in row:
            raise SizingError(f"limits file {path}: [[spec]] {row['name']} has neither min nor max")
        found.append(Bound(row["name"], row["figure"], float(row.get("min", -math.inf)), float(row.get("max", math.inf))))
    if not found:
        raise SizingError(f"limits file {path} has no row of {', '.join(sorted(figures))}")
    return found


PREDICTED = {"ac.gain_ln_l1_db", "ac.gain_ln_l2_db", "ac.gain_lp_l1_db", "ac.gain_lp_l2_db", "noise.nf_l1_db",
             "noise.nf_l2_db", "sp.s11_max_db", "op.idd_ln_ma", "op.idd_lp_ma"}
# The model gives the balance without mismatch, so the balance rows, which hold the spread over mismatch samples,
# are predicted only as a planted fault's shift.


def margin_bounds(choices):
    """The design margins that the schematic holds so that extraction, the crossings and mismatch do not use them up."""
    margin = choices["margin"]
    return [Bound("margin_nf_l1", "noise.nf_l1_db", high=margin["nf_db"]),
            Bound("margin_nf_l2", "noise.nf_l2_db", high=margin["nf_db"]),
            Bound("margin_tail_mt", "margin_mt_v", low=margin["tail_v"], corners=("slow",)),
            Bound("margin_tail_mtc", "margin_mtc_v", low=margin["tail_v"], corners=("slow",)),
            Bound("margin_tail_gm_z", "gm7_zt_l1", low=margin["tail_gm_z"], corners=("slow",)),
            Bound("margin_idd_lp", "op.idd_lp_ma", high=margin["idd_lp_fast_ma"], corners=("fast",)),
            Bound("m4_saturated", "margin_m4_v", low=0.0)]


def worst(bound, predictions):
    """The corner where a bound has least margin, with its finding. Corners that the bound does not name are left out."""
    findings = []
    for corner, figures in predictions.items():
        if bound.corners and corner not in bound.corners:
            continue
        if bound.figure not in figures:
            raise SizingError(f"no predicted {bound.figure} at {corner}")
        findings.append(Finding(bound, corner, _finite(corner, bound.figure, figures[bound.figure])))
    if not findings:
        raise SizingError(f"{bound.name} names corners that were not predicted: {', '.join(bound.corners)}")
    return min(findings, key=lambda finding: finding.margin)


# loop check

@dataclasses.dataclass(frozen=True)
class Loop:
    corner: str
    mode: str
    source: str
    damping: float
    hertz: float

    @property
    def stable(self):
        return self.damping >= DAMPING


DAMPING = 0.3


def least_damped(poles):
    """(damping ratio, natural frequency in Hz) of the least damped pole; a pole in the right half plane has a
    negative damping ratio."""
    if len(poles) == 0:
        raise SizingError("the network has no poles")
    ratios = [(-pole.real / abs(pole), abs(pole) / (2 * math.pi)) for pole in poles]
    return min(ratios)


def loop_check(design, corners):
    """The least damped pole of the cell with RFIN open and on 50 ohm, in both modes, at every corner."""
    found = []
    for name, corner in corners.items():
        for mode in ("ln", "lp"):
            bias = solve(design, corner, mode)
            for source in ("open", "50"):
                damping, hertz = least_damped(Network(design, bias, source).poles())
                found.append(Loop(name, mode, source, float(damping), float(hertz)))
    return found


# sizing

# The design table and the bias are those of the design file, and the given devices are the ones that no rule sizes.
CHOICE_KEYS = {
    "design": {key: value for key, value in netlist.DESIGN_KEYS.items() if key != "bias"},
    "bias": netlist.DESIGN_KEYS["bias"],
    "margin": {"nf_db": POSITIVE, "tail_v": NOT_NEGATIVE, "tail_gm_z": POSITIVE, "idd_lp_fast_ma": POSITIVE},
    "stage": {"m1_l_um": POSITIVE, "m1_fingers_start": COUNT, "m4_margin_v": NOT_NEGATIVE, "r1_w_um": POSITIVE,
              "r1_l_um_start": POSITIVE, "load_ua": POSITIVE, "m4_l_um": POSITIVE, "m4r_fingers": COUNT,
              "bleed_ratio": COUNT, "m2_fingers": COUNT, "m2_l_um": POSITIVE, "m5_l_um": POSITIVE, "m5_fingers_start": COUNT,
              "s11_db": NEGATIVE, "cf_reactance_ohm": POSITIVE, "bias_resistor_w_um": POSITIVE, "rd2_noise_share": FRACTION,
              "rd2_cd_hz": POSITIVE, "rd1_cd_hz": POSITIVE, "rd1_bends": BENDS, "coupling_pf": POSITIVE,
              "rg2_cg2_hz": POSITIVE, "rg2_bends": BENDS, "rb4_cb4_hz": POSITIVE, "rb4_bends": BENDS},
    "converter": {"pair_fingers": COUNT, "pair_l_um": POSITIVE, "mirror_l_um": POSITIVE, "mb_fingers": COUNT,
                  "tail_ratio": COUNT, "cascode_fingers": COUNT, "cascode_l_um": POSITIVE, "load_w_um": POSITIVE,
                  "load_l_um_start": POSITIVE, "load_drop_v": POSITIVE, "divider_kohm": POSITIVE, "divider_w_um": POSITIVE,
                  "rc1_bends": BENDS, "rc2_bends": BENDS, "rb6_cc6_hz": POSITIVE, "rb6_bends": BENDS,
                  "imbalance_db": NUMBER},
    "device": {name: netlist.DEVICE_KEYS[name[0]] for name in ("CB4", "CNB", "CNC")},
}


def load_choices(path=CHOICES):
    """The choices file, refused unless it holds every key that the sizing reads, and no other, each of its kind."""
    path = Path(path)
    choices = inputs.check(inputs.read(path, "choices", SizingError), CHOICE_KEYS, path, "choices", SizingError)
    choices["path"] = path
    return choices


def _round(value, step=0.01):
    return round(round(value / step) * step, 6)


def _mosfet(fingers, l_um):
    return {"fingers": int(fingers), "l_um": float(l_um)}


ORDER = netlist.CELL_DEVICES["lna"]


def first_design(choices):
    """The design with the given devices and the rule-sized ones at their starting sizes."""
    stage, converter = choices["stage"], choices["converter"]
    design = {key: copy.deepcopy(value) for key, value in choices["design"].items()}
    design["bias"] = dict(choices["bias"])
    found = copy.deepcopy(choices["device"])
    found["M1"] = _mosfet(stage["m1_fingers_start"], stage["m1_l_um"])
    found["R1"] = {"w_um": stage["r1_w_um"], "l_um": stage["r1_l_um_start"]}
    found["M4R"] = _mosfet(stage["m4r_fingers"], stage["m4_l_um"])
    found["M4"] = _mosfet(stage["m4r_fingers"] * stage["bleed_ratio"], stage["m4_l_um"])
    found["M2"] = _mosfet(stage["m2_fingers"], stage["m2_l_um"])
    found["M5"] = _mosfet(stage["m5_fingers_start"], stage["m5_l_um"])
    typical = spice.corners()["tt"]

    def plate(farad, step=0.1):
        side = _round(cmim_side_um(farad, typical), step)
        return {"w_um": side, "l_um": side}

    def resistor(ohm, w_um, bends=0):
        found = {"w_um": w_um, "l_um": _round(rppd_length_um(ohm, w_um, bends, typical))}
        return {**found, "bends": bends} if bends else found

    def corner_ohm(farad, hertz):
        return 1 / (2 * math.pi * farad * hertz)

    found["CF"] = plate(1 / (2 * math.pi * L2_HZ * stage["cf_reactance_ohm"]))

    # self-bias low-pass, the follower's and the converter's couplings, and the bleed filter
    narrow = stage["bias_resistor_w_um"]
    found["RD2"] = resistor(RS / stage["rd2_noise_share"], narrow)
    found["CD"] = plate(1 / (2 * math.pi * rppd_ohm(narrow, found["RD2"]["l_um"], 0, typical) * stage["rd2_cd_hz"]), 1.0)
    capacitance = cmim_farad(found["CD"]["w_um"], found["CD"]["l_um"], typical)
    found["RD1"] = resistor(corner_ohm(capacitance, stage["rd1_cd_hz"]), narrow, stage["rd1_bends"])
    for name in ("CG2", "CC6", "CC7"):
        found[name] = plate(stage["coupling_pf"] * 1e-12, 1.0)
    coupling = cmim_farad(found["CG2"]["w_um"], found["CG2"]["l_um"], typical)
    found["RG2"] = resistor(corner_ohm(coupling, stage["rg2_cg2_hz"]), narrow, stage["rg2_bends"])
    for name in ("RB6", "RB7"):
        found[name] = resistor(corner_ohm(coupling, converter["rb6_cc6_hz"]), narrow, converter["rb6_bends"])
    filter_farad = cmim_farad(found["CB4"]["w_um"], found["CB4"]["l_um"], typical)
    found["RB4"] = resistor(corner_ohm(filter_farad, stage["rb4_cb4_hz"]), narrow, stage["rb4_bends"])
    for name in ("M6", "M7"):
        found[name] = _mosfet(converter["pair_fingers"], converter["pair_l_um"])
    found["MB"] = _mosfet(converter["mb_fingers"], converter["mirror_l_um"])
    found["MT"] = _mosfet(converter["mb_fingers"] * converter["tail_ratio"], converter["mirror_l_um"])
    found["MTC"] = _mosfet(converter["cascode_fingers"], converter["cascode_l_um"])
    for name in ("RL6", "RL7"):
        found[name] = {"w_um": converter["load_w_um"], "l_um": converter["load_l_um_start"]}
    for name in ("RC1", "RC2"):
        found[name] = {"w_um": converter["divider_w_um"], "l_um": 1.0, "bends": converter[f"{name.lower()}_bends"]}
    design["device"] = {name: found[name] for name in ORDER if name in found}
    missing = [name for name in ORDER if name not in found]
    if missing:
        raise SizingError(f"choices file gives no size or rule for {', '.join(missing)}")
    design["path"] = DESIGN
    return design


def _set_divider(design, corner, total_ohm, share):
    for name, part in (("RC1", 1 - share), ("RC2", share)):
        device = design["device"][name]
        device["l_um"] = _round(rppd_length_um(total_ohm * part, device["w_um"], device.get("bends", 0), corner))


def size(choices, corners=None, log=print):
    """Sizes the rule-sized devices from the choices. Each step holds the devices sized before it."""
    corners = corners or devices.corners()
    typical, slow = corners["tt"], corners["slow"]
    stage, converter = choices["stage"], choices["converter"]
    design = first_design(choices)
    device = design["device"]

    # load resistor from the load current at tt
    for _ in range(4):
        vx = solve(design, typical, "ln").nodes["X"]
        ohm = (typical.vdd - vx) / (stage["load_ua"] * 1e-6)
        device["R1"]["l_um"] = _round(rppd_length_um(ohm, device["R1"]["w_um"], 0, typical))
    log(f"R1: {ohm:.1f} ohm at tt for {stage['load_ua']:g} uA with X at {vx:.3f} V")

    # cascode gate divider, sharing the tail's headroom at slow equally between MT and MTC
    total = converter["divider_kohm"] * 1e3

    def imbalance(share):
        _set_divider(design, typical, total, share)
        bias = solve(design, slow, "ln")
        return bias.margin("MT") - bias.margin("MTC")

    # The share is rounded so that the written lengths do not follow the last digits of the root.
    share = _round(_root(imbalance, 0.2, 0.95, points=16), 0.005)
    _set_divider(design, typical, total, share)
    bias = solve(design, slow, "ln")
    log(f"RC1, RC2: {share:.3f} of {total / 1e3:g} kohm below NC, MT and MTC at {bias.margin('MT'):.3f} V and "
        f"{bias.margin('MTC'):.3f} V at slow")

    # converter loads from their drop at tt
    half = solve(design, typical, "ln").devices["MT"].point.id / 2
    for name in ("RL6", "RL7"):
        device[name]["l_um"] = _round(rppd_length_um(converter["load_drop_v"] / half, converter["load_w_um"], 0, typical))
    log(f"RL6, RL7: {converter['load_drop_v'] / half:.1f} ohm for {converter['load_drop_v']:g} V at {half * 1e3:.3f} mA")

    # input device: the fewest fingers that leave M4 its margin at slow
    def m4_margin(count):
        device["M1"]["fingers"] = count
        return solve(design, slow, "ln").margin("M4")

    fingers = int(stage["m1_fingers_start"])
    while fingers > 2 and m4_margin(fingers - 2) >= stage["m4_margin_v"]:
        fingers -= 2
    while m4_margin(fingers) < stage["m4_margin_v"]:
        fingers += 2
        if fingers > 400:
            raise SizingError(f"no M1 of up to 400 fingers leaves M4 {stage['m4_margin_v']} V at slow")
    device["M1"]["fingers"] = fingers
    log(f"M1: {fingers} fingers, M4 at {solve(design, slow, 'ln').margin('M4'):.3f} V above VDSAT at slow")

    # follower sink: the fewest fingers whose worst S11 over every corner meets the target
    def worst_s11(count):
        device["M5"]["fingers"] = count
        worst_db = -math.inf
        for corner in corners.values():
            bias = solve(design, corner, "ln")
            worst_db = max(worst_db, max(decibel(response(design, bias, hertz)["s11"]) for hertz in S11_POINTS))
        return worst_db

    count = int(stage["m5_fingers_start"])
    while count > 1 and worst_s11(count - 1) <= stage["s11_db"]:
        count -= 1
    while worst_s11(count) > stage["s11_db"]:
        count += 1
        if count > 64:
            raise SizingError(f"no M5 of up to 64 fingers brings S11 to {stage['s11_db']} dB at every corner")
    device["M5"]["fingers"] = count
    log(f"M5: {count} fingers, worst S11 {worst_s11(count):.2f} dB over {len(corners)} corners")

    # OUTN's load
    # It is sized last, because the imbalance depends on every device. The balance module builds its network on
    # this one, so it is imported here and not at the top.
    from . import balance
    balance.centre_load(design, typical, converter["imbalance_db"], log=log)
    return design


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, float):
        return f"{value:.6g}" if "." in f"{value:.6g}" or "e" in f"{value:.6g}" else f"{value:.6g}.0"
    return str(value)


def design_text(design, choices):
    lines = [f"# generated by `python -m ocobleed size lna` (ocobleed/lna.py) from ocobleed/designs/{Path(choices['path']).name};",
             "# do not edit: change the choices and size again", ""]
    for key in ("kit", "cell", "template", "ports"):
        lines.append(f"{key} = {_toml_value(design[key])}")
    lines += ["", "[finger_width_um]"]
    lines += [f"{model} = {_toml_value(float(width))}" for model, width in design["finger_width_um"].items()]
    lines += ["", "[bias]"]
    lines += [f"{key} = {_toml_value(value)}" for key, value in design["bias"].items()]
    for name, sizes in design["device"].items():
        lines += ["", f"[device.{name}]"]
        lines += [f"{key} = {_toml_value(value)}" for key, value in sizes.items()]
    return "\n".join(lines) + "\n"


# report

COLUMNS = (("op.idd_ln_ma", "IDD ln", "mA"), ("op.idd_lp_ma", "IDD lp", "mA"), ("stage_l1_db", "stage L1", "dB"),
           ("stage_l2_db", "stage L2", "dB"), ("ac.gain_ln_l1_db", "gain L1", "dB"), ("ac.gain_ln_l2_db", "gain L2", "dB"),
           ("ac.gain_lp_l1_db", "lp L1", "dB"), ("ac.gain_lp_l2_db", "lp L2", "dB"), ("rin_1g1_ohm", "Rin 1.1G", "ohm"),
           ("rin_1g7_ohm", "Rin 1.7G", "ohm"),
           ("s11_1g1_db", "S11 1.1G", "dB"), ("s11_1g7_db", "S11 1.7G", "dB"), ("nf_eq4_l1_db", "eq4 L1", "dB"),
           ("noise.nf_l1_db", "NF L1", "dB"), ("nf_eq4_l2_db", "eq4 L2", "dB"), ("noise.nf_l2_db", "NF L2", "dB"),
           ("margin_m4_v", "M4", "V"), ("margin_mt_v", "MT", "V"), ("margin_mtc_v", "MTC", "V"),
           ("gm7_zt_l1", "gm7 Zt", ""))


def table(predictions):
    width = 9
    lines = ["corner     " + "".join(f"{title:>{width}}" for _, title, _ in COLUMNS),
             "           " + "".join(f"{unit:>{width}}" for _, _, unit in COLUMNS)]
    for corner, figures in predictions.items():
        lines.append(f"{corner:11}" + "".join(f"{figures[key]:{width}.3g}" for key, _, _ in COLUMNS))
    return "\n".join(lines)


def margins_table(bounds, predictions):
    """The margin of every bound at every corner it applies to, in the bound's unit."""
    width = max(len(corner) for corner in predictions) + 1
    lines = [f"{'bound':18}" + "".join(f"{corner:>{width}}" for corner in predictions)]
    for bound in bounds:
        cells = []
        for corner, figures in predictions.items():
            if bound.corners and corner not in bound.corners:
                cells.append(f"{'':>{width}}")
                continue
            cells.append(f"{Finding(bound, corner, _finite(corner, bound.figure, figures[bound.figure])).margin:{width}.3g}")
        lines.append(f"{bound.name:18}" + "".join(cells))
    return "\n".join(lines)


def findings_text(findings):
    lines = [f"{'bound':18} {'figure':20} {'worst at':10} {'value':>9} {'bound':>9} {'margin':>9}  state"]
    for finding in findings:
        bound = finding.bound
        limit = f"min {bound.low:g}" if math.isfinite(bound.low) else f"max {bound.high:g}"
        lines.append(f"{bound.name:18} {bound.figure:20} {finding.corner:10} {finding.value:9.4g} {limit:>9} "
                     f"{finding.margin:9.3g}  {'met' if finding.met else 'MISSED'}")
    return "\n".join(lines)


def loops_text(loops):
    least = min(loops, key=lambda loop: loop.damping)
    unstable = [loop for loop in loops if not loop.stable]
    lines = [f"loop check: {len(loops)} cases, least damping {least.damping:.3f} at {least.hertz / 1e6:.3g} MHz "
             f"({least.corner}, mode {least.mode}, RFIN {least.source}); the least allowed is {DAMPING}"]
    lines += [f"UNSTABLE: {loop.corner}, mode {loop.mode}, RFIN {loop.source}: damping {loop.damping:.3f} at "
              f"{loop.hertz / 1e6:.3g} MHz" for loop in unstable]
    return "\n".join(lines)


# tail study

def tail_study(design, corner, cascodes=(6, 8, 12, 16, 24, 32), scales=(1, 2, 3)):
    """The least tail margin and gm7 |Zt| at L1 over cascode widths, and over tail mirrors scaled with their diode so
    that the current stays, with the divider shared as the sizing tool shares it. A trial where no divider gives MT
    and MTC the same margin has None for both figures."""
    rows = []
    for scale in scales:
        for cascode in cascodes:
            trial = copy.deepcopy(design)
            trial["device"]["MTC"]["fingers"] = cascode
            for name in ("MT", "MB", "M5"):
                trial["device"][name]["fingers"] = design["device"][name]["fingers"] * scale
            total = sum(value for name, value in passive_values(trial, corner)[0].items() if name in ("RC1", "RC2"))

            def imbalance(share):
                _set_divider(trial, corner, total, share)
                bias = solve(trial, corner, "ln")
                return bias.margin("MT") - bias.margin("MTC")

            try:
                _set_divider(trial, corner, total, _root(imbalance, 0.2, 0.95, points=16))
                bias = solve(trial, corner, "ln")
            except (SizingError, devices.DeviceError):
                rows.append((scale, cascode, None, None))
                continue
            rows.append((scale, cascode, float(min(bias.margin("MT"), bias.margin("MTC"))),
                         float(bias.devices["M7"].point.gm * abs(tail_impedance(bias, L1_HZ)))))
    return rows


def plain_tail_study(design, corner, margin, fingers=range(1, 65)):
    """The single tail transistor without a cascode that gives the largest gm7 |Zt| at L1 at each table length,
    carrying the design's tail current at the design's T and keeping VDS - VDSAT at the margin or above. A length
    where no finger count keeps the margin has None."""
    bias = solve(design, corner, "ln")
    current, vt = bias.devices["MT"].point.id, bias.nodes["T"]
    gm7 = bias.devices["M7"].point.gm
    omega = 2j * math.pi * L1_HZ
    rows = []
    for length in _table(NMOS, corner).lengths:
        best = None
        for count in fingers:
            try:
                point, _ = at_current(NMOS, corner, float(length), count, current, vt)
            except devices.DeviceError:
                continue
            if vt - point.vdsat < margin:
                continue
            product = gm7 * abs(1 / (point.gds + omega * (point.cgd + JUNCTION_F * count)))
            if best is None or product > best[3]:
                best = (float(length), count, float(vt - point.vdsat), float(product))
        rows.append(best or (float(length), None, None, None))
    return rows


def plain_tail_study_text(rows, corner, margin):
    lines = [f"plain tail at {corner}: one transistor at T with the tail current, VDS - VDSAT of at least {margin:g} V",
             f"{'L um':>5} {'fingers':>7} {'margin V':>9} {'gm7 Zt':>7}"]
    for length, count, spare, product in rows:
        figures = "   no finger count keeps the margin" if count is None else f"{count:7} {spare:9.3f} {product:7.1f}"
        lines.append(f"{length:5.2f} {figures}")
    return "\n".join(lines)


def tail_study_text(rows, corner):
    lines = [f"tail study at {corner}: MT, MB and M5 scaled together, the divider shared between MT and MTC",
             f"{'scale':>5} {'MTC':>4} {'least margin V':>15} {'gm7 Zt':>7}"]
    for scale, cascode, margin, product in rows:
        figures = "   no divider balances MT and MTC" if margin is None else f"{margin:15.3f} {product:7.1f}"
        lines.append(f"{scale:5} {cascode:4} {figures}")
    return "\n".join(lines)
