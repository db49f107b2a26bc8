import dataclasses
import itertools
import math
from pathlib import Path

import numpy as np
import scipy.optimize

from . import inputs, lna, netlist, spice, wiring

NMOS, PMOS = netlist.MOS
BANDS = {"l1": lna.L1_HZ, "l2": lna.L2_HZ}
FORMS = ("schematic", "extracted")
NEPER_DB = 20 / math.log(10)
TARGET_DB = 0.05
TARGET_DEG = 0.3


class BalanceError(inputs.ToolError, ValueError):
    pass


# causes

CAUSES = ("loads", "tail", "g7", "cgd6", "pair_wiring", "tail_wiring", "other_wiring")
WIRING = CAUSES[4:]
TITLES = {"pair": "pair alone", "loads": "RL7 over RL6", "tail": "tail", "g7": "G7 on CC7", "cgd6": "Cgd6 from G6",
          "pair_wiring": "pair wiring", "tail_wiring": "tail wiring", "other_wiring": "other wiring"}
PAIR_NETS = ("OUTP", "OUTN", "T", "G6", "G7")
TAIL_NETS = ("TM", "NC", "IBIAS")
SUPPLY_NETS = ("VDD", "VSS")
# Where a net without a pin is fed. Its wire capacitance is lumped there.
FEEDS = {"T": "XMTC.d", "G6": "XCC6.plus", "G7": "XCC7.plus", "TM": "XMT.d", "NC": "XCNC.plus"}


def wiring_cause(*nets):
    if set(nets) & set(PAIR_NETS):
        return "pair_wiring"
    if set(nets) & set(TAIL_NETS):
        return "tail_wiring"
    return "other_wiring"


# device capacitances

# The kit's model adds a gate fringe once per instance, half on each side. The tables hold one finger, so n of their
# fingers hold it n times, where a schematic device of n fingers holds it once.
EDGE_F = {NMOS: 0.998e-15, PMOS: 0.502e-15}
# An extracted finger has pre_layout=0, which shortens the gate overlap and the charge length. Each finger then has
# this much less gate-drain and gate-source capacitance than the table's, at the pair's bias at tt.
LAYOUT_F = {NMOS: (0.64e-15, 1.22e-15), PMOS: (0.68e-15, 1.74e-15)}
# the kit's cjorbot of each process corner, NMOS and PMOS
JUNCTION_SCALE = {"tt": (1.0, 1.0), "ss": (1.08, 1.08), "ff": (0.92, 0.92), "sf": (1.04, 0.96), "fs": (0.96, 1.04)}
Z1_UM, Z2_UM = 0.34, 0.38


@dataclasses.dataclass(frozen=True)
class Junction:
    farad_um2: float
    per_kelvin: float
    built_in_v: float
    grading: float

    def farad(self, area_um2, reverse_v, temp, scale=1.0):
        rise = 1 + self.per_kelvin * (temp - 27.0)
        return scale * self.farad_um2 * area_um2 * rise * (1 + max(reverse_v, 0.0) / self.built_in_v) ** -self.grading


# Drain junction of a 16-finger device at tt from -40 C to 85 C and 0 V to 1.2 V of reverse bias, fitted within 2.1%.
JUNCTIONS = {NMOS: Junction(1.173e-15, 3.2e-4, 0.69, 0.316), PMOS: Junction(1.053e-15, 5.0e-4, 1.12, 0.465)}


def diffusion_um2(model, fingers):
    """Drain and source area of a device, as the kit's netlist computes them."""
    width = netlist.FINGER_WIDTH_UM[model]
    if fingers % 2:
        both = width * (Z1_UM + (fingers - 1) / 2 * Z2_UM)
        return both, both
    return width * Z2_UM / 2 * fingers, width * (2 * Z1_UM + max(0, fingers - 2) / 2 * Z2_UM)


def device_capacitances(device, corner, form):
    """Gate-drain, gate-source, drain junction and source junction capacitance of a device in a netlist form."""
    if form not in FORMS:
        raise BalanceError(f"netlist form {form!r} is neither {' nor '.join(FORMS)}")
    if corner.process not in JUNCTION_SCALE:
        raise BalanceError(f"no junction scale for process {corner.process!r} at {corner.name}")
    point = device.point
    if form == "schematic":
        drain_side = source_side = EDGE_F[device.model] * (device.fingers - 1)
    else:
        drain_side, source_side = (value * device.fingers for value in LAYOUT_F[device.model])
    drain_area, source_area = diffusion_um2(device.model, device.fingers)
    junction = JUNCTIONS[device.model]
    scale = JUNCTION_SCALE[corner.process][netlist.MOS.index(device.model)]
    return (point.cgd - drain_side, max(point.cgg - point.cgd - source_side, 0.0),
            junction.farad(drain_area, device.vds + device.vsb, corner.temp, scale),
            junction.farad(source_area, device.vsb, corner.temp, scale))


# extracted wiring

@dataclasses.dataclass(frozen=True)
class Wiring:
    """Wire capacitances between nets, each lumped where its net is fed, and the wire resistance of some nets,
    reduced to conductances between the terminals of the devices on them. A terminal is placed on its own node."""
    path: Path
    capacitors: tuple
    nodes: dict
    conductances: tuple


def read_wiring(path, design, reduced=PAIR_NETS + TAIL_NETS + SUPPLY_NETS):
    """The wiring of an extracted netlist of the cell, or a BalanceError that names the file. A net that the cell's
    schematic does not have floats on its couplings, mostly to VSS, and is taken as ground."""
    path = Path(path)
    try:
        return _read_wiring(path, design, reduced)
    except wiring.WiringError as error:
        message = str(error)
        raise BalanceError(message if message.startswith(str(path)) else f"{path}: {message}") from None


def _read_wiring(path, design, reduced):
    devices, resistors, capacitors = wiring.parse(path)
    schematic, _ = wiring.read(wiring.SCHEMATIC)
    parts = wiring.match(schematic, devices)
    known = {net.upper() for _, nets, _, _ in netlist.instances(netlist.render(design)) for net in nets} - lna.GROUND
    totals = {}
    for first, second, farad in capacitors:
        ends = tuple(sorted(net if net in known else "0" for net in (wiring.net_of(first), wiring.net_of(second))))
        if ends[0] != ends[1]:
            totals[ends] = totals.get(ends, 0.0) + farad
    bare = [net for net in PAIR_NETS if not any(net in ends for ends in totals)]
    if bare:
        raise BalanceError(f"{path}: no wire capacitance on {', '.join(bare)}, so it is not an extracted netlist of the cell")

    ports = set(design["ports"])
    nodes, conductances = {}, []
    for net in reduced:
        ends = [(device.name, pin) for device in schematic for pin, found in zip(wiring.PINS[device.model], device.nets())
                if found == net]
        keys = ([net] if net in ports else []) + [f"{name}.{pin}" for name, pin in ends]
        feed = net if net in ports else FEEDS.get(net)
        if feed not in keys:
            raise BalanceError(f"{path}: the net {net} has neither a pin nor a feed among its terminals")
        groups = [{net}] if net in ports else []
        groups += [wiring.terminal_nodes(parts, schematic, f"{name}.{pin}") for name, pin in ends]
        wires = [item for item in resistors if wiring.net_of(item[0]) == wiring.net_of(item[1]) == net]
        matrix, rows = wiring.reduced(wires, groups)

        # the feed's row keeps the net's name, and every other row is named by its first terminal
        names = {rows[keys.index(feed)]: net}
        for key, row in zip(keys, rows):
            names.setdefault(row, f"{net}:{key.removeprefix('X')}")
            if key != net:
                name, pin = key.split(".")
                nodes[(name.removeprefix("X"), pin)] = names[row]
        for first in range(len(matrix)):
            for second in range(first + 1, len(matrix)):
                if -matrix[first, second] > 0:
                    conductances.append((names[first], names[second], float(-matrix[first, second]), net))
    return Wiring(path, tuple((first, second, farad) for (first, second), farad in sorted(totals.items())), nodes,
                  tuple(conductances))


# network

class Network(lna.Network):
    """The cell's network with the device capacitances of a netlist form and the wiring of an extracted netlist, with
    some causes of the converter's imbalance left out."""

    def __init__(self, design, bias, form="schematic", wires=None, removed=()):
        unknown = sorted(set(removed) - set(CAUSES))
        if unknown:
            raise BalanceError(f"no cause {', '.join(unknown)}; the causes are {', '.join(CAUSES)}")
        self.corner, self.form, self.wires, self.removed = bias.corner, form, wires, set(removed)
        if "loads" in self.removed:
            bias = dataclasses.replace(bias, resistors={**bias.resistors, "RL7": bias.resistors["RL6"]})
        super().__init__(design, bias)

    def device_capacitances(self, device):
        return device_capacitances(device, self.corner, self.form)

    def terminals(self, name, model, nets):
        if self.wires is None:
            return nets
        found = []
        for pin, net in zip(wiring.PINS[model], nets):
            node = self.wires.nodes.get((name, pin), net)
            found.append(node if wiring_cause(net) not in self.removed else net)
        return found

    def transistor(self, device, drain, gate, source, bulk):
        gate_drain, gate_source, drain_junction, source_junction = self.device_capacitances(device)
        point = device.point
        if "tail" in self.removed and device.name == "MTC":
            # the cascode keeps what it holds at TM, so that the mirror below it is unchanged
            self.capacitance(gate, source, gate_source)
            self.capacitance(source, bulk, source_junction)
            return
        self.conductance(drain, source, point.gds)
        self.transconductance(drain, source, gate, source, point.gm)
        if source.split(":")[0] != bulk.split(":")[0]:
            self.transconductance(drain, source, bulk, source, device.gmb)
            if not ("tail" in self.removed and device.name in ("M6", "M7")):
                self.capacitance(source, bulk, source_junction)
        if "cgd6" in self.removed and device.name == "M6":
            self.capacitance(gate, "0", gate_drain)
            self.capacitance(drain, "0", gate_drain)
        else:
            self.capacitance(gate, drain, gate_drain)
        self.capacitance(gate, source, gate_source)
        self.capacitance(drain, bulk, drain_junction)

    def parasitics(self):
        if self.wires is None:
            return
        for first, second, farad in self.wires.capacitors:
            if wiring_cause(first, second) not in self.removed:
                self.capacitance(first, second, farad)
        for first, second, siemens, net in self.wires.conductances:
            if wiring_cause(net) not in self.removed:
                self.conductance(first, second, siemens)

    def balance(self, hertz):
        """ln(-V(OUTP)/V(OUTN)). Its real part in nepers is the imbalance and its imaginary part in radians is the
        phase error."""
        grounded = ("G7",) if "g7" in self.removed else ()
        volts = self.voltages(hertz, {"SOURCE": 1 / lna.RS}, grounded=grounded)
        return complex(np.log(-volts["OUTP"] / volts["OUTN"]))


def decibel(value):
    return NEPER_DB * value.real


def degrees(value):
    return math.degrees(value.imag)


# shares by cause

def shares(design, bias, hertz, form="schematic", wires=None):
    """The balance and its shares: the pair alone, and each cause's share. A share is the change that adding the cause
    makes, averaged over every order in which the causes can be added to the pair alone, so that the pair alone and
    the shares sum to the whole."""
    causes = [cause for cause in CAUSES if wires is not None or cause not in WIRING]
    values = {}
    for count in range(len(causes) + 1):
        for present in itertools.combinations(causes, count):
            removed = [cause for cause in causes if cause not in present]
            values[frozenset(present)] = Network(design, bias, form, wires, removed).balance(hertz)
    found = {"pair": values[frozenset()]}
    size = len(causes)
    for cause in causes:
        others = [other for other in causes if other != cause]
        share = 0j
        for count in range(size):
            weight = math.factorial(count) * math.factorial(size - count - 1) / math.factorial(size)
            for present in itertools.combinations(others, count):
                share += weight * (values[frozenset(present) | {cause}] - values[frozenset(present)])
        found[cause] = share
    return values[frozenset(causes)], found


@dataclasses.dataclass(frozen=True)
class Prediction:
    corner: str
    band: str
    total: complex
    shares: dict

    @property
    def imbalance_db(self):
        return decibel(self.total)

    @property
    def phase_deg(self):
        return degrees(self.total)


def predict(design, corners, wires=None):
    """The nominal balance at L1 and L2 at each corner, with its shares, on the schematic or, given the wiring of an
    extracted netlist, on the extracted netlist."""
    form = "schematic" if wires is None else "extracted"
    found = []
    for name, corner in corners.items():
        bias = lna.solve(design, corner, "ln")
        for band, hertz in BANDS.items():
            total, parts = shares(design, bias, hertz, form, wires)
            found.append(Prediction(name, band, total, parts))
    return found


# simulated figures

def simulated(folder, corners):
    """The imbalance and phase error at L1 and L2 that the ac bench printed at each corner, read from the run logs
    that `signoff sim` leaves in its output folder."""
    wanted = [f"{figure}_{band}_{unit}" for band in BANDS for figure, unit in (("imbalance", "db"), ("phase_error", "deg"))]
    found = {}
    for corner in corners:
        printed = spice.logged_figures(folder, "ac", corner, wanted, BalanceError,
                                       f"and `signoff sim signoff/lna.toml ac --corner {corner} --samples 0 --out "
                                       f"{folder}` leaves it")
        for band in BANDS:
            found[(corner, band)] = (printed[f"imbalance_{band}_db"], printed[f"phase_error_{band}_deg"])
    return found


@dataclasses.dataclass(frozen=True)
class Comparison:
    prediction: Prediction
    imbalance_db: float
    phase_deg: float

    @property
    def imbalance_difference(self):
        return self.prediction.imbalance_db - self.imbalance_db

    @property
    def phase_difference(self):
        return self.prediction.phase_deg - self.phase_deg

    @property
    def miss(self):
        return abs(self.imbalance_difference) > TARGET_DB or abs(self.phase_difference) > TARGET_DEG


def compare(predictions, figures):
    found = []
    for prediction in predictions:
        key = (prediction.corner, prediction.band)
        if key not in figures:
            raise BalanceError(f"no simulated figures at {prediction.corner}, {prediction.band.upper()}")
        found.append(Comparison(prediction, *figures[key]))
    return found


def farthest(comparisons):
    """The comparisons with the largest imbalance and the largest phase difference, each taken by its magnitude."""
    if not comparisons:
        raise BalanceError("nothing was compared")
    return (max(comparisons, key=lambda item: abs(item.imbalance_difference)),
            max(comparisons, key=lambda item: abs(item.phase_difference)))


# report

def figures_table(predictions, comparisons=None):
    compared = {(item.prediction.corner, item.prediction.band): item for item in comparisons or []}
    header = f"{'corner':8} {'band':4} {'imbalance dB':>12}"
    if comparisons:
        header += f" {'simulated':>9} {'diff':>7}"
    header += f" {'phase deg':>10}"
    if comparisons:
        header += f" {'simulated':>9} {'diff':>6}"
    lines = [header]
    for prediction in predictions:
        row = f"{prediction.corner:8} {prediction.band.upper():4} {prediction.imbalance_db:12.3f}"
        item = compared.get((prediction.corner, prediction.band))
        if item:
            row += f" {item.imbalance_db:9.3f} {item.imbalance_difference:+7.3f}"
        row += f" {prediction.phase_deg:10.2f}"
        if item:
            row += f" {item.phase_deg:9.2f} {item.phase_difference:+6.2f}{'  miss' if item.miss else ''}"
        lines.append(row)
    return "\n".join(lines)


def shares_table(predictions):
    names = ["pair", *(cause for cause in CAUSES if cause in predictions[0].shares)]
    lines = [f"{'corner':8} {'band':4} " + " ".join(f"{TITLES[name]:>14}" for name in names)]
    for prediction in predictions:
        cells = [f"{decibel(prediction.shares[name]):+.3f} {degrees(prediction.shares[name]):+6.2f}" for name in names]
        lines.append(f"{prediction.corner:8} {prediction.band.upper():4} " + " ".join(f"{cell:>14}" for cell in cells))
    return "\n".join(lines)


def summary(comparisons):
    imbalance, phase = farthest(comparisons)
    misses = [item for item in comparisons if item.miss]
    return (f"{len(misses)} of {len(comparisons)} predictions lie more than {TARGET_DB:g} dB or {TARGET_DEG:g} degrees "
            f"from the simulation; the farthest are {imbalance.imbalance_difference:+.3f} dB at "
            f"{imbalance.prediction.corner}, {imbalance.prediction.band.upper()} and {phase.phase_difference:+.2f} "
            f"degrees at {phase.prediction.corner}, {phase.prediction.band.upper()}")


# sizing

SHORTEST, LONGEST = 0.8, 1.25


def mean_imbalance_db(design, corner):
    """The schematic's imbalance at a corner, the mean of L1 and L2."""
    network = Network(design, lna.solve(design, corner, "ln"))
    return float(np.mean([decibel(network.balance(hertz)) for hertz in BANDS.values()]))


def centre_load(design, corner, target_db, log=print):
    """Sets RL7's length, from SHORTEST to LONGEST times RL6's, so that mean_imbalance_db at the corner is the target.
    M7 carries less of the signal current, so OUTN takes the longer load."""
    load = design["device"]["RL7"]
    start = design["device"]["RL6"]["l_um"]

    def excess(length):
        load["l_um"] = float(length)
        return mean_imbalance_db(design, corner) - target_db

    low, high = SHORTEST * start, LONGEST * start
    if excess(low) * excess(high) > 0:
        raise lna.SizingError(f"no RL7 from {low:.2f} um to {high:.2f} um puts the imbalance at {corner.name} at "
                              f"{target_db:g} dB")
    # lengths are drawn to 0.01 um
    load["l_um"] = round(scipy.optimize.brentq(excess, low, high, xtol=1e-4), 2)
    log(f"RL7: {load['l_um']:g} um against RL6's {start:g} um, imbalance {mean_imbalance_db(design, corner):+.3f} dB "
        f"at {corner.name}, mean of L1 and L2")
    return design
