import dataclasses
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import inputs, lna, netlist, rst, spice

CONFIG = spice.ROOT / "signoff" / "lna.toml"
CORNERS = ("tt", "slow", "fast")
BALANCE = {"ac.imbalance_l1_db", "ac.imbalance_l2_db"}


class FaultError(inputs.ToolError, ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Fault:
    name: str
    patch: Path
    fails: str


@dataclasses.dataclass(frozen=True)
class Shift:
    fault: str
    row: str
    corner: str
    nominal: float
    faulted: float
    bound: lna.Bound

    @property
    def shift(self):
        return self.faulted - self.nominal

    @property
    def margin(self):
        return lna.Finding(self.bound, self.corner, self.nominal).margin

    @property
    def caught(self):
        return not lna.Finding(self.bound, self.corner, self.faulted).met


# The rest of an entry, such as its build command, is signoff's and is not read here.
FAULT_KEYS = {"name": inputs.optional(inputs.TEXT), "patch": inputs.TEXT, "fails": inputs.optional(inputs.TEXT),
              "command": inputs.optional(inputs.TEXT)}


def entries(config=CONFIG):
    """The [[fault]] entries of the sign-off configuration, in its order."""
    path = Path(config)
    table = inputs.read(path, "configuration", FaultError)
    found = []
    for entry in inputs.entries(table, "fault", FAULT_KEYS, path, "configuration", FaultError, others=True):
        name = entry.get("name", Path(entry["patch"]).stem)
        # A fault is caught either by a check of signoff's or by a command of the project's own.
        if ("fails" in entry) == ("command" in entry):
            raise FaultError(f"{path}: [[fault]] {name} must name either fails or command")
        found.append(Fault(name, spice.ROOT / entry["patch"], entry.get("fails") or f"`{entry['command']}`"))
    if not found:
        raise FaultError(f"{path} has no [[fault]]")
    return found


def patched_design(fault, folder):
    """The design file with the fault's patch applied to a copy of it, or None where the patch leaves it alone."""
    if not fault.patch.is_file():
        raise FaultError(f"the patch {fault.patch} does not exist")
    if "ocobleed/designs/lna.toml" not in fault.patch.read_text():
        return None
    target = Path(folder) / "ocobleed" / "designs"
    target.mkdir(parents=True, exist_ok=True)
    shutil.copy(lna.DESIGN, target / "lna.toml")
    apply_patch(fault.patch, folder)
    return netlist.load_design(target / "lna.toml")


def apply_patch(patch, folder):
    """Applies a patch of the project's files to the copies under folder, every hunk at the lines it names.

    A hunk that lands at an offset or with fuzz is refused, because the stability deck repeats one block for each
    run, and a hunk that slid to a neighbouring block would change the wrong run."""
    if not Path(patch).is_file():
        raise FaultError(f"the patch {patch} does not exist")
    done = subprocess.run(["patch", "-p1", "-F0", "--batch", "--forward", "--no-backup-if-mismatch",
                           "--reject-file=-", "-d", str(folder), "-i", str(patch)], capture_output=True, text=True)
    said = done.stdout + done.stderr
    if done.returncode or any(word in said for word in ("offset", "fuzz", "FAILED", "malformed", "Only garbage")):
        raise FaultError(f"{patch} does not apply to the files under {folder} as written: {said.strip()}")
    if "patching file" not in said:
        raise FaultError(f"{patch} holds no hunks: {said.strip()}")


def shifts(fault, nominal, bounds, corners):
    """The fault's shift of the row that it must fail, at each corner, against the design's margin there. nominal
    holds the design's own predictions by corner."""
    if not fault.fails.startswith("spec:"):
        raise FaultError(f"{fault.name} fails {fault.fails}, which the tool does not predict")
    row = fault.fails.removeprefix("spec:")
    matching = [bound for bound in bounds if bound.name == row]
    if not matching:
        raise FaultError(f"{fault.name} fails the row {row}, which the limits do not hold")
    [bound] = matching
    with tempfile.TemporaryDirectory(prefix="ocobleed-fault-") as folder:
        faulted = patched_design(fault, folder)
        if faulted is None:
            raise FaultError(f"{fault.patch} does not change the design file, so the tool cannot predict it")
        found = []
        for name in CORNERS:
            corner = corners[name]
            after = lna.predict(faulted, corner)[bound.figure]
            found.append(Shift(fault.name, row, name, nominal[name][bound.figure], after, bound))
    return found


def row_bounds(limits=spice.LIMITS):
    """Every binding row of the specification that a planted fault can name, the balance rows included."""
    return lna.limit_bounds(limits, lna.PREDICTED | BALANCE)


def table(found):
    lines = []
    for item in found:
        lines.append([item.fault, item.row, item.corner, f"{item.nominal:.3f}", f"{item.faulted:.3f}",
                      f"{item.shift:+.3f}", f"{item.margin:.3f}", "caught" if item.caught else "missed"])
    header = ["fault", "row", "corner", "design", "with fault", "shift", "margin", "predicted"]
    return "\n".join(rst.simple_table(header, lines))
