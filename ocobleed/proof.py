import dataclasses
import math
from pathlib import Path

from . import devices, inputs, lna, netlist, rst, spice

TARGET_DB = 1.0
BANDS = ("l1", "l2")
MODES = ("ln", "lp")
MODELS = {"eq. (4)": "nf_eq4_{marked}_db", "extended": "noise.nf_{marked}_db"}


class ProofError(inputs.ToolError, ValueError):
    pass


def marked(mode, band):
    return band if mode == "ln" else f"lp_{band}"


def simulated(folder, corners):
    """The noise figures that the noise bench printed at each corner, read from the run logs that `signoff run` or
    `signoff sim` leaves in its output folder."""
    wanted = [f"nf_{marked(mode, band)}_db" for mode in MODES for band in BANDS]
    return {corner: spice.logged_figures(folder, "noise", corner, wanted, ProofError,
                                         "and doc/noise_proof.rst names the signoff runs that leave it")
            for corner in corners}


@dataclasses.dataclass(frozen=True)
class Comparison:
    corner: str
    netlist: str
    mode: str
    band: str
    model: str
    predicted: float
    simulated: float

    @property
    def difference(self):
        return self.predicted - self.simulated

    @property
    def miss(self):
        return abs(self.difference) > TARGET_DB


def compare(predictions, figures, kind):
    """Each model's noise figure against the simulated one, at every corner that both hold."""
    unknown = [corner for corner in figures if corner not in predictions]
    if unknown:
        raise ProofError(f"no prediction at {', '.join(unknown)}")
    found = []
    for corner in (name for name in predictions if name in figures):
        simulated_figures = figures[corner]
        for mode in MODES:
            for band in BANDS:
                name = marked(mode, band)
                for model, key in MODELS.items():
                    predicted = predictions[corner].get(key.format(marked=name))
                    if predicted is None or not math.isfinite(predicted):
                        raise ProofError(f"no finite {model} prediction of the {mode} noise figure at {band} at {corner}")
                    found.append(Comparison(corner, kind, mode, band, model, predicted,
                                            simulated_figures[f"nf_{name}_db"]))
    return found


def table(comparisons):
    rows = {}
    for item in comparisons:
        key = (item.corner, item.netlist, item.mode, item.band)
        rows.setdefault(key, {})[item.model] = item
    lines = []
    for (corner, kind, mode, band), models in rows.items():
        paper, extended = models["eq. (4)"], models["extended"]
        misses = [name for name, item in models.items() if item.miss]
        lines.append([corner, kind, mode, band.upper(), f"{paper.simulated:.2f}", f"{paper.predicted:.2f}",
                      f"{paper.difference:+.2f}", f"{extended.predicted:.2f}", f"{extended.difference:+.2f}",
                      ", ".join(misses) or "none"])
    header = ["corner", "netlist", "mode", "band", ".noise dB", "eq. (4) dB", "difference", "extended dB", "difference",
              "past 1 dB"]
    return "\n".join(rst.simple_table(header, lines))


def run(schematic_folders, extracted_folder, design=None, corners=None):
    """The comparison on the schematic at every corner and crossing, and on the extracted netlist at the
    specification's corners."""
    corners = corners or devices.corners()
    design = design or netlist.load_design()
    figures = {}
    for folder in schematic_folders:
        present = [path.name for path in sorted((Path(folder) / "spec" / "noise").glob("*")) if path.is_dir()]
        figures.update(simulated(folder, present))
    absent = [name for name in corners if name not in figures]
    if absent:
        raise ProofError(f"no schematic noise run at {', '.join(absent)} in {', '.join(map(str, schematic_folders))}, and "
                         f"doc/noise_proof.rst names the signoff runs that leave them")
    extracted = simulated(extracted_folder, list(spice.corners()))
    predictions = {name: lna.predict(design, corner) for name, corner in corners.items()}
    return compare(predictions, figures, "schematic") + compare(predictions, extracted, "extracted")


# terms against the devices bench's noise shares

TERMS = {"M1": ("m1",), "M2": ("m2",), "M4": ("m4",), "M5": ("m5",), "R1": ("r1",),
         "converter": ("m6", "m7", "rl6", "rl7"), "X resistors": ("rd1", "rb6", "rg2"), "input resistors": ("rd2",)}


@dataclasses.dataclass(frozen=True)
class Term:
    name: str
    predicted: float
    simulated: float

    @property
    def difference(self):
        return self.predicted - self.simulated


def terms(extended, shares):
    """The extended model's terms of F - 1 against the devices bench's shares of the same devices, the largest
    difference first. Terms without a counterpart in the bench, and devices that the model leaves out, are summed
    as 'other'."""
    found, used = [], set()
    for name, parts in TERMS.items():
        if name not in extended:
            raise ProofError(f"the extended model has no {name} term")
        missing = [part for part in parts if f"share_{part}_l1" not in shares]
        if missing:
            raise ProofError(f"the devices bench printed no share of {', '.join(missing)}")
        found.append(Term(name, extended[name], sum(shares[f"share_{part}_l1"] for part in parts)))
        used.update(parts)
    others = sum(value for key, value in extended.items() if key not in TERMS)
    rest = sum(value for key, value in shares.items() if key.startswith("share_") and key[6:-3] not in used)
    found.append(Term("other", others, rest))
    return sorted(found, key=lambda term: abs(term.difference), reverse=True)


def term_table(design, corners, folder):
    """The terms at L1 in the low-noise mode at each corner, from a run of the devices bench on the schematic."""
    cell = spice.ROOT / "cells" / "lna.spice"
    Path(folder).mkdir(parents=True, exist_ok=True)
    [bench] = netlist.write_benches(design, Path(folder), ["devices"])
    lines = []
    for name, corner in corners.items():
        shares = spice.run(bench, corner, Path(folder) / name, cells=[cell])
        bias = lna.solve(design, corner, "ln")
        _, extended = lna.noise_terms(design, bias, lna.L1_HZ)
        found = terms(extended, shares)
        lines += [[name, term.name, f"{term.predicted:.3f}", f"{term.simulated:.3f}", f"{term.difference:+.3f}"]
                  for term in found[:3]]
    return "\n".join(rst.simple_table(["corner", "term", "model", "devices bench", "difference"], lines))
