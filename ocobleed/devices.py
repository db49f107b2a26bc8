import concurrent.futures
import dataclasses
import functools
import hashlib
import inspect
import math
import os
import re
import tempfile
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import inputs, netlist, rst, spice

TABLES = netlist.PACKAGE / "tables"
CROSSINGS = netlist.PACKAGE / "crossings.toml"
TEMPLATE = "devices/sweep.sp.j2"
KIT = "ihp-sg13g2"
BOLTZMANN = 1.380649e-23
T0 = 290.0

LENGTHS_UM = (0.13, 0.18, 0.25, 0.3, 0.4, 0.5, 0.75, 1.0)
VDS_V = (0.0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.32)
VGS_V = tuple(round(0.1 + 0.05 * step, 2) for step in range(25)) + (1.32,)
GATE_NOISE_HZ = netlist.BANDS["l1_hz"]

COLUMNS = ("l_um", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s", "sid_a2_hz", "sig_l1_a2_hz", "cgg_f", "cgd_f", "vdsat_v")
QUANTITIES = COLUMNS[3:]

# the kit's model files that the tables depend on, besides the template and the grid
MODEL_FILES = ("libs.tech/ngspice/models/cornerMOSlv.lib", "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
               "libs.tech/ngspice/models/sg13g2_moslv_parm.lib", "libs.tech/ngspice/osdi/psp103.osdi")


class DeviceError(inputs.ToolError, ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Condition:
    process: str
    temp: float

    @property
    def name(self):
        return f"{self.process}_{self.temp:g}c".replace("-", "m")

    @property
    def kelvin(self):
        return self.temp + 273.15

    def corner(self):
        # the sweep sets its own voltages, so the corner's supply is never used
        return spice.Corner(self.name, self.process, 1.2, self.temp)


def corners():
    """The specification's corners and the crossings, by name."""
    return {**spice.corners(), **spice.corners(CROSSINGS, "crossings")}


def conditions():
    """Process and temperature of every corner of the specification and every crossing, each once."""
    found = []
    for corner in corners().values():
        condition = Condition(corner.process, corner.temp)
        if condition not in found:
            found.append(condition)
    return found


def condition_of(corner):
    return Condition(corner.process, float(corner.temp))


def table_path(model, condition, folder=TABLES):
    return Path(folder) / f"{model}_{condition.name}.csv"


# sweep

def _check_model(model, kit):
    netlist.check_kit(kit)
    if model not in netlist.MOS:
        raise DeviceError(f"{model!r} is not swept; the tables hold {', '.join(netlist.MOS)}")


def sweep_deck(model, length, kit=KIT):
    _check_model(model, kit)
    return netlist.environment().get_template(TEMPLATE).render(
        model=model, length=length, finger=netlist.FINGER_WIDTH_UM[model], sign=-1 if model == "sg13_lv_pmos" else 1,
        instance=f"n.xm.n{model}", vds_grid=VDS_V, vgs_grid=VGS_V, frequency=GATE_NOISE_HZ)


def parse_points(text, length):
    """Rows of one length's sweep from the lines 'point VDS VGS ID GM GDS SID SIG CGG CGD VDSAT' of the log."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        words = line.split()[1:]
        if len(words) != len(COLUMNS) - 1:
            raise DeviceError(f"a sweep line has {len(words)} values where {len(COLUMNS) - 1} are needed: {line!r}")
        try:
            numbers = [abs(float(word)) for word in words]
        except ValueError:
            raise DeviceError(f"a sweep line is not numeric: {line!r}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise DeviceError(f"a sweep line has a value that is not finite: {line!r}")
        rows.append((length, *numbers))
    expected = [(vds, vgs) for vds in VDS_V for vgs in VGS_V]
    found = [(row[1], row[2]) for row in rows]
    if len(found) != len(expected) or any(abs(a - c) > 1e-9 or abs(b - d) > 1e-9 for (a, b), (c, d) in zip(found, expected)):
        raise DeviceError(f"the sweep of L = {length:g} um printed {len(found)} points, not the {len(expected)} of the grid in order")
    return rows


def _sweep_one(model, condition, length, folder, kit):
    folder = Path(folder) / f"l{length:g}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sweep.sp"
    deck.write_text(sweep_deck(model, length, kit))
    figures = spice.run(deck, condition.corner(), folder / "run", kit=kit)
    expected = len(VDS_V) * len(VGS_V)
    if figures.get("points") != expected:
        raise DeviceError(f"the sweep of {model} at L = {length:g} um reported {figures.get('points')} points, not {expected}")
    return parse_points((folder / "run" / "sweep.log").read_text(), length)


def sweep(model, condition, folder, jobs=1, kit=KIT):
    """Every row of one table: one ngspice run a length, each in its own folder, one thread a run."""
    _check_model(model, kit)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = pool.map(lambda length: _sweep_one(model, condition, length, folder, kit), LENGTHS_UM)
        return [row for rows in runs for row in rows]


def fingerprint(model, condition, kit=KIT):
    """Hash of what a table is made from: the decks, the corner, the kit's model files and the code that writes it."""
    digest = hashlib.sha256()
    for length in LENGTHS_UM:
        digest.update(sweep_deck(model, length, kit).encode())
    digest.update(f"{condition.process} {condition.temp:g}".encode())
    root = Path(os.environ.get("PDK_ROOT", ""), kit)
    for name in MODEL_FILES:
        path = root / name
        if not path.is_file():
            raise DeviceError(f"the kit's model file {path} does not exist")
        digest.update(path.read_bytes())
    for function in (parse_points, write_table, spice.header):
        digest.update(inspect.getsource(function).encode())
    return digest.hexdigest()[:16]


def write_table(model, condition, rows, path, stamp, kit=KIT):
    lines = [f"# generated by ocobleed/devices.py (python -m ocobleed devices) from ocobleed/templates/{TEMPLATE}; do not edit",
             f"# kit {kit}, model {model}, process {condition.process}, temperature {condition.temp:g} C, "
             f"one finger of {netlist.FINGER_WIDTH_UM[model]:g} um, source on bulk, voltages and currents as magnitudes",
             f"# gate noise into a short at {GATE_NOISE_HZ:g} Hz; capacitances include the overlaps",
             f"# fingerprint {stamp}",
             ",".join(COLUMNS)]
    lines += [",".join(f"{value:.5g}" for value in row) for row in rows]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def stamp_of(path):
    path = Path(path)
    if not path.is_file():
        return None
    match = re.search(r"(?m)^# fingerprint (\w+)$", path.read_text())
    return match[1] if match else None


def generate(models=netlist.MOS, chosen=None, folder=TABLES, jobs=1, stale_only=False, kit=KIT):
    """Writes the tables of every model and condition; with stale_only, only those whose fingerprint differs."""
    written = []
    with tempfile.TemporaryDirectory(prefix="ocobleed-devices-") as work:
        for condition in chosen or conditions():
            for model in models:
                path = table_path(model, condition, folder)
                stamp = fingerprint(model, condition, kit)
                if stale_only and stamp_of(path) == stamp:
                    continue
                rows = sweep(model, condition, Path(work) / model / condition.name, jobs, kit)
                written.append(write_table(model, condition, rows, path, stamp, kit))
    return written


# tables

@dataclasses.dataclass(frozen=True)
class OperatingPoint:
    model: str
    process: str
    temp: float
    l_um: float
    vds: float
    gm_id: float
    vgs: float
    id: float
    gm: float
    gds: float
    gd0: float
    sid: float
    sig_l1: float
    cgg: float
    cgd: float
    vdsat: float

    @property
    def kelvin(self):
        return self.temp + 273.15

    @property
    def gamma_over_alpha(self):
        return self.sid / (4 * BOLTZMANN * self.kelvin * self.gm)

    @property
    def alpha(self):
        return self.gm / self.gd0

    @property
    def gamma(self):
        return self.sid / (4 * BOLTZMANN * self.kelvin * self.gd0)

    def scaled(self, fingers):
        """The same bias in a device of this many fingers."""
        extensive = ("id", "gm", "gds", "gd0", "sid", "sig_l1", "cgg", "cgd")
        return dataclasses.replace(self, **{name: getattr(self, name) * fingers for name in extensive})


# Quantities are interpolated as logarithms, in log L and linearly in VDS, because they follow powers of L and
# exponentials of VGS. VGS and VDSAT are interpolated as they are.
LINEAR = ("vgs", "vdsat")
LOGARITHMIC = {"id": "id_a", "gm": "gm_s", "gds": "gds_s", "gd0": "gd0", "sid": "sid_a2_hz", "sig_l1": "sig_l1_a2_hz",
               "cgg": "cgg_f", "cgd": "cgd_f"}


class Table:
    def __init__(self, model, condition, lengths, vds, vgs, data, path):
        self.model, self.condition, self.path = model, condition, path
        self.lengths, self.vds, self.vgs, self.data = lengths, vds, vgs, data
        self._cells = {}

    def __repr__(self):
        return f"Table({self.model}, {self.condition.process}, {self.condition.temp:g} C)"

    def _where(self):
        return f"{self.model} at {self.condition.process}, {self.condition.temp:g} C ({self.path})"

    def _cell(self, i, j):
        """gm/ID, its inverse and the interpolators in VGS of one length and one VDS, over the range of VGS where
        gm/ID falls."""
        if (i, j) in self._cells:
            return self._cells[i, j]
        column = {name: self.data[name][i, j] for name in QUANTITIES}
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = column["gm_s"] / column["id_a"]
        start = int(np.nanargmax(ratio))
        stop = start + 1
        while stop < len(self.vgs) and ratio[stop] < ratio[stop - 1]:
            stop += 1
        span = slice(start, stop)
        if stop - start < 3:
            raise DeviceError(f"{self._where()}: gm/ID falls with VGS over fewer than three points at "
                              f"L = {self.lengths[i]:g} um, VDS = {self.vds[j]:g} V")
        vgs = self.vgs[span]
        logs = {}
        for name in LOGARITHMIC.values():
            if name == "gd0":
                continue
            values = column[name][span]
            if not np.all(values > 0):
                raise DeviceError(f"{self._where()}: {name} is not positive at L = {self.lengths[i]:g} um, "
                                  f"VDS = {self.vds[j]:g} V")
            logs[name] = PchipInterpolator(vgs, np.log(values))
        linear = {"vdsat_v": PchipInterpolator(vgs, column["vdsat_v"][span])}
        gd0 = self.data["gds_s"][i, 0]
        if not np.all(gd0 > 0):
            raise DeviceError(f"{self._where()}: gds at VDS = 0 is not positive at L = {self.lengths[i]:g} um")
        logs["gd0"] = PchipInterpolator(self.vgs, np.log(gd0))
        inverse = PchipInterpolator(ratio[span][::-1], vgs[::-1])
        found = (ratio[span], inverse, logs, linear)
        self._cells[i, j] = found
        return found

    def _brackets(self, value, grid, name, unit, first=0):
        """Indices of the grid points on either side of value, or of the one it lies on."""
        low, high = grid[first], grid[-1]
        if not (math.isfinite(value) and low <= value <= high):
            raise DeviceError(f"{self._where()}: {name} = {value:g} {unit} is outside the table, "
                              f"{low:g} {unit} to {high:g} {unit}")
        upper = max(int(np.searchsorted(grid, value)), first)
        if math.isclose(grid[upper], value, rel_tol=0, abs_tol=1e-12):
            return [upper]
        return [upper - 1, upper]

    def gm_id_range(self, l_um, vds):
        """(least, greatest) gm/ID in 1/V that a lookup at this L and VDS accepts."""
        # VDS = 0 holds gd0 only, because gm/ID has no meaning without a drain current
        ranges = [self._cell(i, j)[0] for i in self._brackets(l_um, self.lengths, "L", "um")
                  for j in self._brackets(vds, self.vds, "VDS", "V", first=1)]
        return max(float(ratio[-1]) for ratio in ranges), min(float(ratio[0]) for ratio in ranges)

    def _at_cell(self, i, j, gm_id):
        _, inverse, logs, linear = self._cell(i, j)
        vgs = float(inverse(gm_id))
        found = {"vgs": vgs, "vdsat": float(linear["vdsat_v"](vgs))}
        found.update({name: float(logs[column](vgs)) for name, column in LOGARITHMIC.items()})
        return found

    def _along_length(self, gm_id, l_um, j):
        # A shape-preserving cubic in log L through the two lengths around l_um and one more on each side, where
        # gm/ID reaches that far, follows the halo devices' bend in current against L better than a straight line.
        brackets = self._brackets(l_um, self.lengths, "L", "um")
        if len(brackets) == 1:
            return self._at_cell(brackets[0], j, gm_id)
        lower, upper = brackets
        used = [lower, upper]
        for extra in (lower - 1, upper + 1):
            if 0 <= extra < len(self.lengths):
                ratio = self._cell(extra, j)[0]
                if ratio[-1] <= gm_id <= ratio[0]:
                    used.append(extra)
        used.sort()
        rows = [self._at_cell(i, j, gm_id) for i in used]
        logs = np.log(self.lengths[used])
        return {name: float(PchipInterpolator(logs, [row[name] for row in rows])(math.log(l_um))) for name in rows[0]}

    def at(self, gm_id, l_um, vds, fingers=1):
        """The operating point of a device of this many fingers at a gm/ID (1/V), L (um) and VDS magnitude (V)."""
        low, high = self.gm_id_range(l_um, vds)
        if not (math.isfinite(gm_id) and low <= gm_id <= high):
            raise DeviceError(f"{self._where()}: gm/ID = {gm_id:g} 1/V is outside the table at L = {l_um:g} um, "
                              f"VDS = {vds:g} V, {low:.4g} 1/V to {high:.4g} 1/V")
        drains = self._brackets(vds, self.vds, "VDS", "V", first=1)
        rows = [self._along_length(gm_id, l_um, j) for j in drains]
        share = 0.0 if len(drains) == 1 else (vds - self.vds[drains[0]]) / (self.vds[drains[1]] - self.vds[drains[0]])
        blended = {name: rows[0][name] * (1 - share) + rows[-1][name] * share for name in rows[0]}
        values = {name: (value if name in LINEAR else math.exp(value)) for name, value in blended.items()}
        point = OperatingPoint(self.model, self.condition.process, self.condition.temp, l_um, vds, gm_id, **values)
        return point.scaled(fingers) if fingers != 1 else point


def read_table(path, model, condition, kit=KIT):
    """A table file, refused unless its header names the model, kit and condition and its rows fill the grid."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"device table {path} does not exist; `python -m ocobleed devices` writes it")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise DeviceError(f"device table {path} is not text") from None
    header = " ".join(line for line in lines if line.startswith("#"))
    wanted = f"kit {kit}, model {model}, process {condition.process}, temperature {condition.temp:g} C,"
    if wanted not in header:
        raise DeviceError(f"{path} is not the table of {wanted.rstrip(',')}")
    body = [(number, line) for number, line in enumerate(lines, start=1) if line.strip() and not line.startswith("#")]
    if not body or tuple(body[0][1].split(",")) != COLUMNS:
        raise DeviceError(f"device table {path} has no column line {','.join(COLUMNS)}")
    rows = []
    for number, line in body[1:]:
        cells = line.split(",")
        if len(cells) != len(COLUMNS):
            raise DeviceError(f"device table {path}: line {number} has {len(cells)} cells where {len(COLUMNS)} are needed")
        values = []
        for column, cell in zip(COLUMNS, cells):
            try:
                value = float(cell)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise DeviceError(f"device table {path}: line {number}, column {column}: {cell!r} is not a finite number")
            values.append(value)
        rows.append(values)
    array = np.array(rows)
    lengths, vds, vgs = (np.unique(array[:, index]) for index in range(3))
    if len(array) != len(lengths) * len(vds) * len(vgs) or len(lengths) < 2 or len(vds) < 3 or vds[0] != 0:
        raise DeviceError(f"{path}: the rows do not fill a grid of L, VDS and VGS starting at VDS = 0")
    order = np.lexsort((array[:, 2], array[:, 1], array[:, 0]))
    array = array[order]
    grid = np.stack(np.meshgrid(lengths, vds, vgs, indexing="ij"), axis=-1).reshape(-1, 3)
    if not np.array_equal(array[:, :3], grid):
        raise DeviceError(f"{path}: the rows do not fill a grid of L, VDS and VGS")
    shape = (len(lengths), len(vds), len(vgs))
    data = {name: array[:, index].reshape(shape) for index, name in enumerate(COLUMNS) if index >= 3}
    return Table(model, condition, lengths, vds, vgs, data, path)


@functools.lru_cache(maxsize=None)
def _cached(path, model, condition, kit):
    return read_table(path, model, condition, kit)


def table(model, corner, kit=KIT, folder=TABLES):
    """The table of a model at a corner's process and temperature."""
    _check_model(model, kit)
    condition = corner if isinstance(corner, Condition) else condition_of(corner)
    return _cached(table_path(model, condition, folder), model, condition, kit)


def lookup(model, corner, gm_id, l_um, vds, fingers=1, kit=KIT):
    return table(model, corner, kit).at(gm_id, l_um, vds, fingers)


def greatest(values):
    """(key, value) of the greatest value of a mapping, such as a figure by corner."""
    if not values:
        raise DeviceError("no values to choose from")
    bad = [key for key, value in values.items() if not (isinstance(value, (int, float)) and math.isfinite(value))]
    if bad:
        raise DeviceError(f"values that are not finite numbers: {', '.join(map(str, bad))}")
    key = max(values, key=values.get)
    return key, values[key]


# report

REPORT_LENGTHS_UM = {"sg13_lv_nmos": 0.18, "sg13_lv_pmos": 0.5}
REPORT_VDS_V = 0.6
REPORT_GM_ID = (6.0, 10.0, 14.0)
REPORT_EQUILIBRIUM_VGS_V = 0.9
REPORT_SOURCE_OHM = 50.0


def equilibrium_gamma(table, l_um, vgs=REPORT_EQUILIBRIUM_VGS_V):
    """gamma at VDS = 0 on a grid point, where thermal equilibrium makes the drain noise 4kT gd0 times the model's
    thermal noise coefficient."""
    i, k = list(table.lengths).index(l_um), list(table.vgs).index(vgs)
    return float(table.data["sid_a2_hz"][i, 0, k] / (4 * BOLTZMANN * table.condition.kelvin * table.data["gds_s"][i, 0, k]))


REPORT_START = ".. generated by python -m ocobleed devices from the tables in ocobleed/tables; do not edit below"
REPORT_END = ".. end of the generated tables"


def report(chosen=None):
    """The figures of the device report as reStructuredText, from the committed tables."""
    chosen = chosen or conditions()
    lines = [f"Each row is one finger of 5 um at VDS = {REPORT_VDS_V:g} V with the source on the bulk, interpolated "
             "from the committed tables. gamma at VDS 0 is taken at VGS = "
             f"{REPORT_EQUILIBRIUM_VGS_V:g} V. The gate term is what the finger's induced gate noise at L1 adds to "
             f"F - 1 when its gate is on the input of a {REPORT_SOURCE_OHM:g} ohm source held at 290 K.", ""]
    for model, length in REPORT_LENGTHS_UM.items():
        title = f"{model}, L = {length:g} um"
        lines += [title, "~" * len(title), ""]
        header = ("process", "temperature C", "gm/ID 1/V", "VGS V", "ID uA", "gamma/alpha", "alpha", "gamma",
                  "gamma at VDS 0", "gate term")
        rows, worst = [], {}
        for condition in chosen:
            found = table(model, condition)
            equilibrium = equilibrium_gamma(found, length)
            for gm_id in REPORT_GM_ID:
                point = found.at(gm_id, length, REPORT_VDS_V)
                worst.setdefault(gm_id, {})[f"{condition.process} at {condition.temp:g} C"] = point.gamma_over_alpha
                rows.append((condition.process, f"{condition.temp:g}", f"{gm_id:g}", f"{point.vgs:.3f}",
                             f"{point.id * 1e6:.2f}", f"{point.gamma_over_alpha:.3f}", f"{point.alpha:.3f}",
                             f"{point.gamma:.3f}", f"{equilibrium:.3f}",
                             f"{point.sig_l1 * REPORT_SOURCE_OHM / (4 * BOLTZMANN * T0):.1e}"))
        lines += [*rst.simple_table(header, rows), ""]
        for gm_id, values in worst.items():
            where, value = greatest(values)
            lines.append(f"The greatest gamma over alpha at gm/ID = {gm_id:g} 1/V is {value:.3f}, at {where}.")
        lines.append("")
    return "\n".join(lines)


def report_section(text):
    """The generated part of a document, between its two marker comments."""
    if text.count(REPORT_START) != 1 or text.count(REPORT_END) != 1 or text.index(REPORT_START) > text.index(REPORT_END):
        raise DeviceError("the document has no single pair of marker comments around the generated tables")
    return text.split(REPORT_START, 1)[1].split(REPORT_END, 1)[0]


def write_report(path, chosen=None):
    path = Path(path)
    text = path.read_text()
    old = report_section(text)
    path.write_text(text.replace(REPORT_START + old + REPORT_END, REPORT_START + "\n\n" + report(chosen) + "\n" + REPORT_END))
    return path
