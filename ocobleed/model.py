import dataclasses
import itertools
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import scipy.optimize

from . import inputs, lna, netlist, spice
from .devices import BOLTZMANN, T0

ROOT = spice.ROOT
CORNER = "tt"
MODES = ("ln", "lp")
PORTS = ("RFIN", "OUTP", "OUTN")
MODULE = "lna_va"
SOURCE = ROOT / "cells" / "lna.va"
SUBCIRCUIT = ROOT / "cells" / "lna_va.spice"
TEMPLATES = {"characterise": "model/characterise.sp.j2", "model": "model/lna.va.j2", "subcircuit": "model/lna_va.spice.j2"}
GENERATOR = "ocobleed/model.py"

OPENVAF = "openvaf"
# OpenVAF compiles for the processor it runs on unless it is told otherwise, and the library may be loaded on another.
OPENVAF_FLAGS = ("--target_cpu", "generic")

# The characterisation sweeps 20 points a decade from 100 kHz, below which the cell's admittances no longer change,
# to 5 GHz. The fit takes the sweep up to 4 GHz and counts the points of the band of the S11 row four times.
SWEEP = {"start_hz": 100e3, "stop_hz": 5e9, "points": 20}
FIT_HZ = (100e3, 4e9)
BAND_HZ = lna.S11_HZ
BAND_WEIGHT = 4.0
# Fitted poles stay between these frequencies, and each coefficient is held towards zero with this weight against
# a point of the fit, in units of the function's largest magnitude. Without it two poles at the top of the range
# take opposite residues of millions to mimic a derivative, which the transient cannot follow.
POLE_HZ = (100e3, 50e9)
REGULARISATION = 1e-3
# An error is taken relative to the function's magnitude, or to this share of its largest magnitude where that is
# more, so that the outputs' feedback to RFIN, which falls by four decades towards DC, is fitted where it matters.
FLOOR = 0.01
# The input admittance at DC is held at the schematic's conductance at the sweep's first point, with this weight
# against a point of the fit, so that RFIN's DC path is the cell's own.
DC_WEIGHT = 10.0
# the IBIAS pin is run again at this much more current, for the slope of its diode
IBIAS_STEP = 1.1
# Each reference pin is a diode whose current is beta vs^2 softplus((V - vt)/vs)^2, with vs twice the thermal
# voltage at 27 C times a slope factor of 1.3, and a leakage that keeps the pin's voltage defined with no current.
DIODE_SLOPE_V = 2 * 1.3 * BOLTZMANN * 300.15 / 1.602176634e-19
LEAK_S = 1e-12

# The fitted functions, each d + sum of r_k / (1 + s tau_k) with this many poles: the input admittance and the
# outputs' feedback to RFIN, X over RFIN, each output's short-circuit current over X, and the outputs' admittances
# with RFIN shorted. The three admittances of a port to ground add c s, a capacitance. A transfer has no such term,
# because its derivative would be taken again by the next stage and the transient would then need the input's
# second derivative.
POLES = {"yin": 4, "y12": 3, "y13": 3, "ax": 3, "hp": 3, "hn": 3, "y22": 3, "y23": 3, "y32": 3, "y33": 3}
CAPACITIVE = ("yin", "y22", "y33")
MEANING = {
    "yin": "admittance at RFIN with OUTP and OUTN shorted",
    "y12": "current into RFIN over V(OUTP), RFIN and OUTN shorted",
    "y13": "current into RFIN over V(OUTN), RFIN and OUTP shorted",
    "ax": "V(X) over V(RFIN)",
    "hp": "current into OUTP over V(X), outputs shorted",
    "hn": "current into OUTN over V(X), outputs shorted",
    "y22": "admittance at OUTP with RFIN and OUTN shorted",
    "y23": "current into OUTP over V(OUTN), RFIN and OUTP shorted",
    "y32": "current into OUTN over V(OUTP), RFIN and OUTN shorted",
    "y33": "admittance at OUTN with RFIN and OUTP shorted",
}
DC = ("v_rfin", "v_x", "v_outp", "v_outn", "i_rest")
SHARED = ("vdd", "r_load_p", "r_load_n", "ln_ibleed", "lp_ibleed", "ibias_beta", "ibias_vt", "ibleed_beta", "ibleed_vt",
          "diode_slope", "g_leak")
NOISE = ("en2_white", "en2_rising")
# The model reproduces the input admittance and the outputs' admittances only where their real parts are positive,
# which is checked over this range.
PASSIVE_HZ = (1e3, 100e9)


class ModelError(inputs.ToolError, RuntimeError):
    pass


# rational functions

@dataclasses.dataclass(frozen=True)
class Rational:
    """d + c s + sum of r_k / (1 + s tau_k), with c None where the function has no such term."""
    d: float
    c: float | None
    residues: tuple
    taus: tuple

    def __call__(self, hertz):
        s = 2j * math.pi * np.asarray(hertz, dtype=float)
        return self.d + (self.c or 0.0) * s + sum(r / (1 + s * tau) for r, tau in zip(self.residues, self.taus))

    def values(self, name):
        found = {f"{name}_d": self.d}
        if self.c is not None:
            found[f"{name}_c"] = self.c
        for k, (r, tau) in enumerate(zip(self.residues, self.taus), 1):
            found[f"{name}_r{k}"] = r
            found[f"{name}_tau{k}"] = tau
        return found

    @classmethod
    def from_values(cls, values, name):
        poles = POLES[name]
        return cls(values[f"{name}_d"], values[f"{name}_c"] if name in CAPACITIVE else None,
                   tuple(values[f"{name}_r{k}"] for k in range(1, poles + 1)),
                   tuple(values[f"{name}_tau{k}"] for k in range(1, poles + 1)))


def _columns(hertz, taus, capacitive):
    s = 2j * math.pi * hertz
    return np.stack([np.ones_like(s), *([s] if capacitive else []), *(1 / (1 + s * tau) for tau in taus)], axis=1)


def _linear(hertz, values, weights, taus, capacitive, dc=None):
    """The coefficients d, c and r_k that fit best for fixed poles, and the weighted relative residuals. A value at
    DC, where given, is held as a point of weight DC_WEIGHT."""
    magnitude = np.abs(values)
    scale = weights / np.maximum(magnitude, FLOOR * magnitude.max())
    matrix = _columns(hertz, taus, capacitive) * scale[:, None]
    target = values * scale
    real = np.concatenate([matrix.real, matrix.imag])
    wanted = np.concatenate([target.real, target.imag])
    if dc is not None:
        row = np.array([1.0, *([0.0] if capacitive else []), *(1.0 for _ in taus)]) * DC_WEIGHT / abs(dc)
        real = np.vstack([real, row])
        wanted = np.append(wanted, DC_WEIGHT * math.copysign(1.0, dc))
    held = np.eye(real.shape[1]) * REGULARISATION / magnitude.max()
    if capacitive:
        # the capacitance in units of the largest magnitude at the top of the fit's range
        held[1, 1] *= 2 * math.pi * hertz.max()
    real = np.vstack([real, held])
    wanted = np.append(wanted, np.zeros(len(held)))
    norms = np.linalg.norm(real, axis=0)
    norms[norms == 0] = 1
    solution = np.linalg.lstsq(real / norms, wanted, rcond=None)[0] / norms
    return solution, real @ solution - wanted


def fit_rational(hertz, values, weights, poles, capacitive=False, dc=None):
    """The Rational of this many poles that fits values best in relative error, its poles found by least squares with
    the coefficients solved for each set of poles, from starts spread over the poles' range."""
    hertz, values, weights = (np.asarray(item) for item in (hertz, values, weights))
    bounds = np.log(1 / (2 * math.pi * np.array(POLE_HZ[::-1])))
    starts = [np.log(1 / (2 * math.pi * np.array(chosen)))
              for chosen in itertools.combinations(np.geomspace(3e6, 40e9, 6), poles)]
    best = None

    def residuals(logs):
        return _linear(hertz, values, weights, np.exp(logs), capacitive, dc)[1]

    for start in starts:
        found = scipy.optimize.least_squares(residuals, start, bounds=bounds, xtol=1e-12, ftol=1e-12, gtol=1e-12,
                                             max_nfev=2000)
        if best is None or found.cost < best.cost - 1e-15:
            best = found
    taus = np.sort(np.exp(best.x))
    solution, _ = _linear(hertz, values, weights, taus, capacitive, dc)
    first = 2 if capacitive else 1
    return Rational(float(solution[0]), float(solution[1]) if capacitive else None,
                    tuple(float(r) for r in solution[first:]), tuple(float(tau) for tau in taus))


# characterisation of the schematic

@dataclasses.dataclass
class Characterised:
    """The schematic in one mode: the sweep's frequencies, the admittance matrix of RFIN, OUTP and OUTN with V(X)
    over the driven port's voltage, the operating point and the noise bench's figures."""
    hertz: np.ndarray
    y: np.ndarray
    x: np.ndarray
    dc: dict
    nf_db: dict

    def function(self, name):
        y = self.y
        found = {"yin": y[0, 0], "y12": y[0, 1], "y13": y[0, 2], "ax": self.x[0], "hp": y[1, 0] / self.x[0],
                 "hn": y[2, 0] / self.x[0], "y22": y[1, 1], "y23": y[1, 2], "y32": y[2, 1], "y33": y[2, 2]}
        return found[name]


def characterise_text(design):
    return netlist.render(design, TEMPLATES["characterise"], ports=PORTS, sweep=SWEEP, ibias_step=IBIAS_STEP)


def read_sweep(path):
    """Frequencies and the complex columns of a file that wrdata wrote with one scale."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"the characterisation's sweep {path} cannot be read: {error}") from None
    if data.shape[1] < 3 or data.shape[1] % 2 == 0:
        raise ModelError(f"the characterisation's sweep {path} has {data.shape[1]} columns where a scale and pairs are needed")
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def _printed(figures, name, deck):
    if name not in figures:
        raise ModelError(f"{deck} printed no {name}")
    return figures[name]


def characterise(design, corner, folder):
    """Runs the characterisation deck and the noise bench on the schematic written from the design, in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = netlist.write_cell(design, folder)
    deck = folder / "characterise.sp"
    deck.write_text(characterise_text(design))
    printed = spice.run(deck, corner, folder / "characterise", cells=[cell])
    [noise] = netlist.write_benches(design, folder, ["noise"])
    nf = spice.run(noise, corner, folder / "noise", cells=[cell])
    found = {}
    for mode in MODES:
        sweeps = [read_sweep(folder / "characterise" / f"{mode}_{port.lower()}.txt") for port in PORTS]
        hertz = sweeps[0][0]
        for port, (frequencies, values) in zip(PORTS, sweeps):
            if values.shape[1] != 1 + len(PORTS):
                raise ModelError(f"the characterisation's sweep {mode}_{port.lower()}.txt has {values.shape[1]} vectors "
                                 f"where {1 + len(PORTS)} are needed")
            if frequencies.shape != hertz.shape or not np.allclose(frequencies, hertz):
                raise ModelError(f"the characterisation's sweeps of mode {mode} differ in their frequencies")
        # the current into each port of the cell, which flows out of the port's source
        y = np.stack([-values[:, 1:].T for _, values in sweeps], axis=1)
        x = np.array([values[:, 0] for _, values in sweeps])
        dc = {name: _printed(printed, f"{name}_{mode}", deck)
              for name in ("v_rfin", "v_x", "v_outp", "v_outn", "v_ibias", "v_ibleed")}
        dc["idd"] = _printed(printed, f"idd_{mode}_ma", deck) * 1e-3
        marked = "" if mode == "ln" else "lp_"
        found[mode] = Characterised(hertz, y, x, dc, {band: _printed(nf, f"nf_{marked}{band}_db", noise)
                                                      for band in ("l1", "l2")})
    found["ibias_step_v"] = _printed(printed, "v_ibias_step", deck)
    return found


# the reference pins

def softplus(value):
    return value + math.log1p(math.exp(-value)) if value > 0 else math.log1p(math.exp(value))


def diode(points, name):
    """beta and vt of the law beta vs^2 softplus((V - vt)/vs)^2 through two points (current, voltage)."""
    (high, v_high), (low, v_low) = sorted(points, reverse=True)
    slope = DIODE_SLOPE_V
    if not (high > low > 0 and v_high > v_low):
        raise ModelError(f"the {name} pin's voltage does not rise with its current: {low * 1e6:.4g} uA at {v_low:.4f} V "
                         f"and {high * 1e6:.4g} uA at {v_high:.4f} V")

    def excess(vt):
        return math.log(softplus((v_high - vt) / slope) / softplus((v_low - vt) / slope)) - 0.5 * math.log(high / low)

    lowest, highest = v_low - 10.0, v_high + 40 * slope
    if not excess(lowest) < 0 < excess(highest):
        raise ModelError(f"the {name} pin's voltages {v_low:.4f} V and {v_high:.4f} V at {low * 1e6:.4g} uA and "
                         f"{high * 1e6:.4g} uA are steeper than a diode of slope {slope:.4f} V allows")
    vt = scipy.optimize.brentq(excess, lowest, highest, xtol=1e-12)
    return high / (slope * softplus((v_high - vt) / slope)) ** 2, vt


# the model's own response

@dataclasses.dataclass(frozen=True)
class Bench:
    """The elements that a bench puts at the ports: the source behind its DC block, if any, a capacitance on each
    output and a resistance across them."""
    source: bool
    load_f: float = lna.LOAD_F
    across_ohm: float = math.inf


AC = Bench(source=True)
SP = Bench(source=False, across_ohm=100.0)


def ports(functions, hertz, bench, source_v=0.0, noise_v=0.0, rfin_v=None):
    """V(RFIN), V(OUTP) and V(OUTN) of the model at one frequency, driven by the source's voltage, the input noise
    voltage or, without a source, a voltage held at RFIN."""
    s = 2j * math.pi * hertz
    y = {name: complex(function(hertz)) for name, function in functions.items()}
    forward_p, forward_n = y["hp"] * y["ax"], y["hn"] * y["ax"]
    across = 0.0 if math.isinf(bench.across_ohm) else 1 / bench.across_ohm
    outputs = np.array([[y["y22"] + s * bench.load_f + across, y["y23"] - across],
                        [y["y32"] - across, y["y33"] + s * bench.load_f + across]])
    if rfin_v is not None:
        rfin = rfin_v
        vp, vn = np.linalg.solve(outputs, -np.array([forward_p, forward_n]) * (rfin + noise_v))
        return rfin, vp, vn
    source = 1 / (lna.RS + 1 / (s * lna.BLOCK_F)) if bench.source else 0.0
    matrix = np.array([[y["yin"] + source, y["y12"], y["y13"]],
                       [forward_p, *outputs[0]],
                       [forward_n, *outputs[1]]])
    drive = np.array([source * source_v, -forward_p * noise_v, -forward_n * noise_v])
    return tuple(np.linalg.solve(matrix, drive))


def input_admittance(functions, hertz, bench):
    rfin, vp, vn = ports(functions, hertz, bench, rfin_v=1.0)
    return functions["yin"](hertz) + functions["y12"](hertz) * vp + functions["y13"](hertz) * vn


def s11_db(functions, hertz, bench=SP):
    port = 1 / input_admittance(functions, hertz, bench) + 1 / (2j * math.pi * hertz * lna.BLOCK_F)
    return 20 * math.log10(abs((port - lna.RS) / (port + lna.RS)))


def gain(functions, hertz, bench=AC):
    rfin, vp, vn = ports(functions, hertz, bench, rfin_v=1.0)
    return vp - vn


def noise_gain_ratio(functions, hertz):
    """|output from the source voltage| over |output from the input noise voltage|, squared, in the noise bench."""
    _, sp, sn = ports(functions, hertz, AC, source_v=1.0)
    _, np_, nn = ports(functions, hertz, AC, noise_v=1.0)
    return abs(sp - sn) ** 2 / abs(np_ - nn) ** 2


def input_noise(functions, nf_db, source_kelvin=T0):
    """a and b of the input noise voltage a + b f^2 in V^2/Hz that give the noise figures at L1 and L2, the least
    squares fit with neither below zero where no such pair gives both."""
    rows, wanted = [], []
    for band, hertz in lna.BANDS.items():
        excess = 10 ** (nf_db[band] / 10) - 1
        rows.append([1.0, hertz ** 2])
        wanted.append(excess * 4 * BOLTZMANN * source_kelvin * lna.RS * noise_gain_ratio(functions, hertz))
    scale = np.array([1.0, lna.L1_HZ ** 2])
    solution, _ = scipy.optimize.nnls(np.array(rows) / scale, np.array(wanted))
    return tuple(float(value) for value in solution / scale)


def noise_figure_db(functions, noise, hertz, source_kelvin=T0):
    white, rising = noise
    power = white + rising * hertz ** 2
    return 10 * math.log10(1 + power / (4 * BOLTZMANN * source_kelvin * lna.RS * noise_gain_ratio(functions, hertz)))


# parameters

@dataclasses.dataclass
class Parameters:
    """The model's parameters: those of each mode, and those that both modes share."""
    modes: dict
    shared: dict

    def functions(self, mode):
        return {name: Rational.from_values(self.modes[mode], name) for name in POLES}

    def noise(self, mode):
        return self.modes[mode]["en2_white"], self.modes[mode]["en2_rising"]


def fit(characterised, design, corner):
    """The model's parameters from the characterised schematic, with the loads taken from the sizing tool's rppd."""
    resistors, _ = lna.passive_values(design, corner)
    bias = design["bias"]
    modes = {}
    for mode in MODES:
        found = characterised[mode]
        inside = (found.hertz >= FIT_HZ[0]) & (found.hertz <= FIT_HZ[1])
        hertz = found.hertz[inside]
        weights = np.where((hertz >= BAND_HZ[0]) & (hertz <= BAND_HZ[1]), BAND_WEIGHT, 1.0)
        values = {}
        functions = {}
        for name, poles in POLES.items():
            held = found.function(name)[0].real if name == "yin" else None
            functions[name] = fit_rational(hertz, found.function(name)[inside], weights, poles, name in CAPACITIVE, held)
            values.update(functions[name].values(name))
        dc = found.dc
        loads = {"p": (corner.vdd - dc["v_outp"]) / resistors["RL6"], "n": (corner.vdd - dc["v_outn"]) / resistors["RL7"]}
        ibleed = bias[f"ibleed_{mode}_ua"] * 1e-6
        values.update(v_rfin=dc["v_rfin"], v_x=dc["v_x"], v_outp=dc["v_outp"], v_outn=dc["v_outn"],
                      i_rest=dc["idd"] - bias["ibias_ua"] * 1e-6 - ibleed - loads["p"] - loads["n"])
        values.update(zip(NOISE, input_noise(functions, found.nf_db)))
        modes[mode] = values
    ibias = bias["ibias_ua"] * 1e-6
    bias_beta, bias_vt = diode([(ibias, characterised["ln"].dc["v_ibias"]),
                                (ibias * IBIAS_STEP, characterised["ibias_step_v"])], "IBIAS")
    bleed_beta, bleed_vt = diode([(bias[f"ibleed_{mode}_ua"] * 1e-6, corner.vdd - characterised[mode].dc["v_ibleed"])
                                  for mode in MODES], "IBLEED")
    shared = dict(zip(SHARED, (corner.vdd, resistors["RL6"], resistors["RL7"], bias["ibleed_ln_ua"] * 1e-6,
                               bias["ibleed_lp_ua"] * 1e-6, bias_beta, bias_vt, bleed_beta, bleed_vt, DIODE_SLOPE_V, LEAK_S)))
    parameters = Parameters(modes, shared)
    check_passive(parameters)
    return parameters


def check_passive(parameters):
    """Refuses a fit whose input or output admittance has a real part or a capacitance at or below zero, where the
    model would give power to a source or a load, or its port would have no charge to hold it in a transient."""
    hertz = np.geomspace(*PASSIVE_HZ, 400)
    for mode in MODES:
        functions = parameters.functions(mode)
        for name, where in (("yin", "RFIN"), ("y22", "OUTP"), ("y33", "OUTN")):
            if functions[name].c <= 0:
                raise ModelError(f"the fitted capacitance at {where} in mode {mode} is {functions[name].c:.3g} F")
            real = functions[name](hertz).real
            if real.min() <= 0:
                worst = hertz[np.argmin(real)]
                raise ModelError(f"the fitted admittance at {where} in mode {mode} has a real part of {real.min():.3g} S "
                                 f"at {worst / 1e6:.4g} MHz, where the model would not be passive")


def fit_errors(characterised, parameters):
    """The largest relative error of each fitted function over the band and over the fit's range, by mode."""
    found = {}
    for mode in MODES:
        data, functions = characterised[mode], parameters.functions(mode)
        inside = (data.hertz >= FIT_HZ[0]) & (data.hertz <= FIT_HZ[1])
        band = (data.hertz >= BAND_HZ[0]) & (data.hertz <= BAND_HZ[1])
        for name in POLES:
            values = data.function(name)
            magnitude = np.maximum(np.abs(values), FLOOR * np.abs(values[inside]).max())
            error = np.abs(functions[name](data.hertz) - values) / magnitude
            found[mode, name] = (float(error[band].max()), float(error[inside].max()))
    return found


def figures(parameters):
    """The model's own figures in the benches' set-ups, by the benches' names."""
    found = {}
    points = np.linspace(*BAND_HZ, 61)
    for mode in MODES:
        functions = parameters.functions(mode)
        for band, hertz in lna.BANDS.items():
            found[f"ac.gain_{mode}_{band}_db"] = 20 * math.log10(abs(gain(functions, hertz)))
        marked = "" if mode == "ln" else "_lp"
        found[f"sp.s11{marked}_max_db"] = max(s11_db(functions, hertz) for hertz in points)
        for band, hertz in lna.BANDS.items():
            found[f"noise.nf{marked}_{band}_db"] = noise_figure_db(functions, parameters.noise(mode), hertz)
    return found


# the model and its subcircuit

def number(value):
    return f"{value:.10g}"


def model_text(parameters, design):
    values = {"module": MODULE, "poles": POLES, "capacitive": CAPACITIVE, "meaning": MEANING, "modes": MODES, "dc": DC, "noise": NOISE,
              "mode_values": {name: {mode: number(parameters.modes[mode][name]) for mode in MODES}
                              for name in parameters.modes[MODES[0]]},
              "shared": {name: number(value) for name, value in parameters.shared.items()},
              "corner": CORNER, "design_file": design["path"].name, "ports": design["ports"]}
    return netlist.render(design, TEMPLATES["model"], generator=GENERATOR, **values)


def subcircuit_text(design):
    return netlist.render(design, TEMPLATES["subcircuit"], generator=GENERATOR, module=MODULE, source=SOURCE.name)


def write(design, corner, runs, cells):
    """Characterises the schematic in runs, fits the parameters and writes the model and its subcircuit in cells,
    once both have rendered. Returns the paths, the parameters and the characterisation."""
    characterised = characterise(design, corner, runs)
    parameters = fit(characterised, design, corner)
    texts = {Path(cells) / SOURCE.name: model_text(parameters, design), Path(cells) / SUBCIRCUIT.name: subcircuit_text(design)}
    for path, text in texts.items():
        path.write_text(text)
    return list(texts), parameters, characterised


PARAMETER = re.compile(r"(?m)^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)")


def read_parameters(path):
    """{name: value} of the parameter declarations of a model file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model {path} does not exist; `python -m ocobleed model` writes it")
    found = {}
    for name, text in PARAMETER.findall(path.read_text()):
        try:
            found[name] = float(text)
        except ValueError:
            raise ModelError(f"{path}: parameter {name} = {text} is not a number") from None
    if not found:
        raise ModelError(f"{path} declares no parameters")
    return found


def declared(parameters):
    """{name: value} of the parameters as the model declares them."""
    found = {f"{name}_{mode}": value for mode in MODES for name, value in parameters.modes[mode].items()}
    found.update(parameters.shared)
    return found


# compilation

def compile_model(source, output, openvaf=OPENVAF, timeout=300):
    """Compiles a Verilog-A file into an OSDI library with OpenVAF for a generic processor. Raises ModelError where
    openvaf is missing or the compile fails."""
    found = shutil.which(openvaf)
    if found is None:
        raise ModelError(f"{openvaf} is not on PATH; OpenVAF compiles the Verilog-A model")
    source, output = Path(source), Path(output)
    if not source.is_file():
        raise ModelError(f"the model {source} does not exist")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    try:
        done = subprocess.run([found, *OPENVAF_FLAGS, "-o", str(output), str(source)], capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{openvaf} ran past {timeout} s on {source}") from None
    if done.returncode or not output.is_file():
        said = [line.strip() for line in (done.stderr + done.stdout).splitlines() if line.strip()]
        errors = [line for line in said if "error" in line.lower()] or said
        raise ModelError(f"{openvaf} failed on {source}: {'; '.join(errors[:3]) or f'exit code {done.returncode}'}")
    return output


# comparison with the schematic

COMPARED_BENCHES = ("op", "ac", "sp", "noise")


@dataclasses.dataclass(frozen=True)
class Tolerance:
    """How far the model's figure may lie from the schematic's: within an amount in the figure's unit, or a share
    of the schematic's figure where relative, and for an angle the least difference modulo 360 degrees."""
    figure: str
    within: float
    unit: str
    relative: bool = False
    angle: bool = False


TOLERANCES = (
    *(Tolerance(f"op.idd_{mode}_ma", 0.01, "mA", relative=True) for mode in MODES),
    Tolerance("op.v_outp_ln", 0.002, "V"),
    Tolerance("op.v_outn_ln", 0.002, "V"),
    *(Tolerance(f"op.v_{node}_{mode}", 0.002, "V") for node in ("rfin", "x", "ibleed") for mode in MODES),
    Tolerance("op.v_ibias_ln", 0.002, "V"),
    *(Tolerance(f"ac.gain_{mode}_{band}_db", 0.1, "dB") for mode in MODES for band in ("l1", "l2", "low")),
    *(Tolerance(f"ac.gain_phase_{mode}_{band}_deg", 1.0, "deg", angle=True) for mode in MODES for band in ("l1", "l2")),
    *(Tolerance(f"ac.imbalance_{band}_db", 0.05, "dB") for band in ("l1", "l2")),
    *(Tolerance(f"ac.phase_error_{band}_deg", 0.25, "deg", angle=True) for band in ("l1", "l2")),
    Tolerance("sp.s11_max_db", 0.5, "dB"),
    Tolerance("sp.s11_lp_max_db", 0.5, "dB"),
    Tolerance("sp.s11_wide_max_db", 0.5, "dB"),
    *(Tolerance(f"noise.nf_{marked}{band}_db", 0.1, "dB") for marked in ("", "lp_") for band in ("l1", "l2")),
)


@dataclasses.dataclass(frozen=True)
class Comparison:
    tolerance: Tolerance
    schematic: float
    model: float

    @property
    def difference(self):
        difference = self.model - self.schematic
        if self.tolerance.angle:
            difference = (difference + 180.0) % 360.0 - 180.0
        if self.tolerance.relative:
            difference /= abs(self.schematic)
        return difference

    @property
    def met(self):
        return abs(self.difference) <= self.tolerance.within


def _figure(figures, figure, netlist_name):
    bench, name = figure.split(".", 1)
    if bench not in figures:
        raise ModelError(f"the {bench} bench was not run on the {netlist_name}")
    if name not in figures[bench]:
        raise ModelError(f"the {bench} bench printed no {name} on the {netlist_name}")
    value = figures[bench][name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"the {bench} bench's {name} on the {netlist_name} is {value!r}, which is not a finite number")
    return float(value)


def compare(schematic, modelled, tolerances=TOLERANCES):
    """A Comparison for each tolerance, from {bench: {name: value}} of the schematic and of the model."""
    found = []
    for tolerance in tolerances:
        reference = _figure(schematic, tolerance.figure, "schematic")
        if tolerance.relative and reference == 0:
            raise ModelError(f"{tolerance.figure} is zero on the schematic, so no share of it can be taken")
        found.append(Comparison(tolerance, reference, _figure(modelled, tolerance.figure, "model")))
    return found


def comparison_table(comparisons):
    rows = []
    for item in comparisons:
        tolerance = item.tolerance
        scale, unit = (100.0, "%") if tolerance.relative else (1.0, tolerance.unit)
        rows.append((tolerance.figure, f"{item.schematic:.5g}", f"{item.model:.5g}", f"{item.difference * scale:+.3g} {unit}",
                     f"{tolerance.within * scale:g} {unit}", "met" if item.met else "MISSED"))
    header = ("figure", "schematic", "model", "difference", "tolerance", "")
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    return "\n".join(" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in [header, *rows])


def run_benches(benches, cells, corner, folder, osdi=()):
    """{bench: figures} of the benches {name: deck} on the cells, each in its own folder."""
    return {name: spice.run(deck, corner, Path(folder) / name, cells=cells, osdi=osdi) for name, deck in benches.items()}


# the committed model against the design

def parameters_of(path):
    """The Parameters that a model file declares."""
    values = read_parameters(path)
    wanted = [f"{name}_{mode}" for mode in MODES for name in fitted_names()] + list(SHARED)
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ModelError(f"the model {path} declares no {', '.join(missing)}")
    return Parameters({mode: {name: values[f"{name}_{mode}"] for name in fitted_names()} for mode in MODES},
                      {name: values[name] for name in SHARED})


def fitted_names():
    names = []
    for name, poles in POLES.items():
        names += list(Rational(0, 0 if name in CAPACITIVE else None, (0,) * poles, (0,) * poles).values(name))
    return names + list(DC) + list(NOISE)


# A model written from the present design differs from the committed one only by the fit's rounding, so that
# anything past this share means that the design or the templates changed after the model was written.
CURRENT = 1e-3


def stale(committed, fresh):
    """What differs between the committed Parameters and those fitted afresh: each fitted function over the band,
    and every other parameter, as lines of text."""
    found = []
    hertz = np.linspace(*BAND_HZ, 61)
    for mode in MODES:
        old, new = committed.functions(mode), fresh.functions(mode)
        for name in POLES:
            share = float(np.max(np.abs(old[name](hertz) / new[name](hertz) - 1)))
            if share > CURRENT:
                found.append(f"{name} in mode {mode} differs by {share:.2%} in the band")
        for name in (*DC, *NOISE):
            if not math.isclose(committed.modes[mode][name], fresh.modes[mode][name], rel_tol=CURRENT, abs_tol=1e-30):
                found.append(f"{name}_{mode} is {committed.modes[mode][name]:.6g} where {fresh.modes[mode][name]:.6g} is fitted")
    for name in SHARED:
        if not math.isclose(committed.shared[name], fresh.shared[name], rel_tol=CURRENT):
            found.append(f"{name} is {committed.shared[name]:.6g} where {fresh.shared[name]:.6g} is fitted")
    return found
