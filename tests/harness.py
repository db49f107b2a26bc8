import copy
import re
from pathlib import Path

from ocobleed import netlist, spice

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CASES = TESTS / "cases"

HUNK = re.compile(r"@@ -(\d+)(?:,(\d+))? \+(\d+)(?:,(\d+))? @@")


def apply_patch(source, patch, target):
    """Writes source with a unified diff of one file applied to target.

    Every hunk must match the lines it names exactly: the stability deck repeats the same block for each run, and a
    patch that slid to a neighbouring block would change the wrong run."""
    lines = Path(source).read_text().split("\n")
    diff = Path(patch).read_text().split("\n")
    headers = [index for index, line in enumerate(diff) if line.startswith("--- ")]
    if len(headers) != 1 or not diff[headers[0] + 1].startswith("+++ "):
        raise AssertionError(f"{patch} is not a patch of one file")
    result, position, index = [], 0, headers[0] + 2
    while index < len(diff):
        line = diff[index]
        index += 1
        if not line.strip() or line.startswith("\\"):
            continue
        match = HUNK.match(line)
        if not match:
            raise AssertionError(f"{patch}: line {index} is neither a hunk header nor part of a hunk")
        old_start = int(match[1])
        old_count = int(match[2] or 1)
        new_count = int(match[4] or 1)
        old, new = [], []
        while len(old) < old_count or len(new) < new_count:
            if index >= len(diff):
                raise AssertionError(f"{patch}: the hunk at line {old_start} ends early")
            body = diff[index]
            index += 1
            kind, text = (body[:1] or " "), body[1:]
            if kind == "\\":
                continue
            if kind not in " -+":
                raise AssertionError(f"{patch}: {body!r} is not a line of a hunk")
            if kind in " -":
                old.append(text)
            if kind in " +":
                new.append(text)
        at = old_start - 1 if old_count else old_start
        if at < position or lines[at:at + len(old)] != old:
            raise AssertionError(f"{patch} does not apply to {source} at line {old_start}")
        result += lines[position:at] + new
        position = at + len(old)
    if not result:
        raise AssertionError(f"{patch} has no hunks")
    result += lines[position:]
    Path(target).write_text("\n".join(result))
    return Path(target)


def patched_bench(bench, patch, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return apply_patch(bench, CASES / patch, folder / Path(bench).name)


def run_standin(bench, standin, corner, folder, **values):
    """Runs a bench on a stand-in cell from tests/cases whose element values are global parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "standin_parameters.spice"
    parameters.write_text("".join(f".param {name}={value:.12g}\n" for name, value in values.items()))
    return spice.run(bench, corner, folder / "run", cells=[parameters, CASES / standin])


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
