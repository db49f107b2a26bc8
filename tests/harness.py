import copy
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from ocobleed import faults, netlist, spice

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CASES = TESTS / "cases"


def patched_bench(bench, patch, folder):
    """A copy of a written bench under folder/benches with a patch of tests/cases applied by `patch -p1 -F0`."""
    target = Path(folder) / "benches" / Path(bench).name
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(bench, target)
    faults.apply_patch(CASES / patch, folder)
    return target


def run_standin(bench, standin, corner, folder, **values):
    """Runs a bench on a stand-in cell from tests/cases whose element values are global parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "standin_parameters.spice"
    parameters.write_text("".join(f".param {name}={value:.12g}\n" for name, value in values.items()))
    return spice.run(bench, corner, folder / "run", cells=[parameters, CASES / standin])


def klayout(script, scratch, kit=None, **values):
    """Runs a KLayout script in batch mode with the -rd values given, from the project's root."""
    # Each run has a temporary folder of its own, because the kit's PCell library writes fixed file names there.
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    environment["TMPDIR"] = tempfile.mkdtemp(dir=scratch)
    if kit:
        environment["KLAYOUT_PATH"] = kit
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment, timeout=300)


def draw_cases(script, names, folder):
    """Every case of a case script drawn in one KLayout run, because each run spends about two seconds starting.
    Returns the GDS of a case by its name."""
    done = klayout(script, folder, case=",".join(names), folder=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return lambda case: folder / f"{case}.gds"


def kelvin(corner):
    return corner.temp + 273.15


# design devices resized for comparisons with the tables and single fingers, with their own lengths
RESIZED = {"sg13_lv_nmos": "M6", "sg13_lv_pmos": "M4"}


def written_instance(model, fingers):
    """The model and parameters that the writer gives a design device of this type at this many fingers, and its L."""
    design = copy.deepcopy(netlist.load_design())
    name = RESIZED[model]
    design["device"][name]["fingers"] = fingers
    found = [item for item in netlist.instances(netlist.render(design)) if item[0] == f"X{name}"]
    assert len(found) == 1
    _, _, written_model, parameters = found[0]
    assert written_model == model
    return f"{model} " + " ".join(f"{key}={value}" for key, value in parameters.items()), design["device"][name]["l_um"]
