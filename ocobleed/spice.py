import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import inputs
from .inputs import NAMES, NUMBER, POSITIVE, TEXT
from .netlist import check_kit

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"


class SpiceError(inputs.ToolError, RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: tuple = ()


# limits

PASSIVES = inputs.one_of("typ", "bcs", "wcs")
CORNER_KEYS = {"name": TEXT, "process": inputs.one_of("tt", "ss", "ff", "sf", "fs"), "vdd": POSITIVE, "temp": NUMBER,
               "res": inputs.optional(PASSIVES), "cap": inputs.optional(PASSIVES), "hbt": inputs.optional(PASSIVES),
               "params": inputs.optional(inputs.NUMBERS)}

# The rest of a row, such as its statistic and its text, is signoff's and is not read here.
SPEC_KEYS = {"name": TEXT, "figure": inputs.Kind("a bench and a figure joined by a dot", lambda value: TEXT.holds(value) and
                                                  all(value.partition(".")[::2])),
             "min": inputs.optional(NUMBER), "max": inputs.optional(NUMBER), "stretch": inputs.optional(inputs.SWITCH),
             "corners": inputs.optional(NAMES), "unit": inputs.optional(inputs.Kind("a string", lambda value: isinstance(value, str))),
             "samples": inputs.optional(inputs.COUNT)}


def limits(path=LIMITS, kind="limits"):
    """The corners and the rows of a limits file, or of a file of crossings, with the keys that the tool reads
    checked."""
    table = inputs.read(path, kind, SpiceError)
    for key, keys, others in (("corner", CORNER_KEYS, False), ("spec", SPEC_KEYS, True)):
        names = [entry["name"] for entry in inputs.entries(table, key, keys, path, kind, SpiceError, others)]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise SpiceError(f"{kind} file {path} has more than one [[{key}]] named {', '.join(twice)}")
    return table


def corners(path=LIMITS, kind="limits"):
    found = {}
    for entry in limits(path, kind).get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      entry.get("res", "typ"), entry.get("cap", "typ"), tuple(entry.get("params", {}).items()))
    if not found:
        raise SpiceError(f"{kind} file {path} defines no corner")
    return found


def models(corner, kit="ihp-sg13g2", mismatch=False):
    check_kit(kit)
    folder = Path(os.environ["PDK_ROOT"], kit, "libs.tech/ngspice/models")
    end = "_mismatch" if mismatch else ""
    return [f".lib {folder}/cornerMOSlv.lib mos_{corner.process}{end}",
            f".lib {folder}/cornerRES.lib res_{corner.res}{end}",
            f".lib {folder}/cornerCAP.lib cap_{corner.cap}{end}"]


def header(corner, cells=(), kit="ihp-sg13g2", seed=None):
    lines = models(corner, kit, seed is not None)
    lines += [f".option seed={seed or 1}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value}" for name, value in corner.params]
    lines += [f'.include "{Path(cell).resolve()}"' for cell in cells]
    return "\n".join(lines) + "\n"


def spiceinit(folder, kit="ihp-sg13g2", osdi=()):
    """The kit's start-up file with one thread a run, so that parallel workers share the cores evenly, and the OSDI
    libraries of osdi loaded after the kit's own."""
    source = Path(os.environ["PDK_ROOT"], kit, "libs.tech/ngspice/.spiceinit")
    if not source.is_file():
        raise SpiceError(f"the kit's start-up file {source} does not exist")
    libraries = [Path(library).resolve() for library in osdi]
    missing = [str(library) for library in libraries if not library.is_file()]
    if missing:
        raise SpiceError(f"the OSDI library {', '.join(missing)} does not exist")
    loads = "".join(f"osdi '{library}'\n" for library in libraries)
    Path(folder, ".spiceinit").write_text(source.read_text() + "\nset num_threads=1\n" + loads)


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"(?m)^\s*(?:Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                    r"Unable to open|Undefined parameter|measure .* failed|doAnalyses: .*")


def figures(text):
    """{name: value} of the lines 'name = number'. A name printed twice keeps its last value."""
    found = {}
    for name, number, rest in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|nan|-?inf)(.*)$", text):
        if rest.strip() and not rest.strip().startswith(("at=", "from=", "targ=")):
            continue
        found[name.lower()] = float(number)
    return found


def logged_figures(folder, bench, corner, wanted, error, hint):
    """The figures named in wanted that a bench printed at one corner, read from the run log that `signoff run` or
    `signoff sim` leaves in its output folder. hint tells where a missing log comes from."""
    log = Path(folder) / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise error(f"no {bench} run at {corner}: {log} does not exist, {hint}")
    printed = figures(log.read_text())
    missing = [name for name in wanted if name not in printed]
    if missing:
        raise error(f"{log} has no {', '.join(missing)}")
    bad = [name for name in wanted if not math.isfinite(printed[name])]
    if bad:
        raise error(f"{log} has a figure that is not a number: {', '.join(bad)}")
    return {name: printed[name] for name in wanted}


def run(deck, corner, folder, cells=(), kit="ihp-sg13g2", seed=None, timeout=600, osdi=()):
    """Runs a bench deck at a corner in its own folder, with the OSDI libraries of osdi loaded. Returns {name: value};
    any ngspice error raises SpiceError."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = Path(deck).read_text().split("\n")
    text = "\n".join([lines[0], header(corner, cells, kit, seed), *lines[1:]])
    path = folder / Path(deck).name
    path.write_text(text)
    spiceinit(folder, kit, osdi)
    environment = dict(os.environ, PDK=kit, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s on {path}") from None
    log = done.stdout + done.stderr
    (folder / f"{path.stem}.log").write_text(log)
    errors = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
    if done.returncode or errors:
        raise SpiceError(f"ngspice failed on {path} at {corner.name}: {'; '.join(errors[:3]) or f'exit code {done.returncode}'}")
    values = figures(done.stdout)
    if not values:
        raise SpiceError(f"{path} printed no figures")
    bad = [name for name, number in values.items() if not math.isfinite(number)]
    if bad:
        raise SpiceError(f"{path} printed figures that are not finite: {', '.join(bad)}")
    return values
