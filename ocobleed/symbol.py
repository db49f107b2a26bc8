import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

from .inputs import ToolError
from .spice import ROOT

FOLDER = ROOT / "xschem"
SYMBOL = FOLDER / "lna.sym"
RCFILE = FOLDER / "xschemrc"

# The direction of each of the LNA's ports on the symbol and the side on which the symbol draws it.
PORTS = {
    "VDD": ("inout", "top"),
    "VSS": ("inout", "bottom"),
    "RFIN": ("in", "left"),
    "OUTP": ("out", "right"),
    "OUTN": ("out", "right"),
    "IBIAS": ("in", "left"),
    "IBLEED": ("in", "left"),
}

# A pin is a box on layer 5. Its attributes sit between braces, in which a brace or a quote may be escaped.
PIN = re.compile(r"^B\s+5\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\{((?:[^{}\\]|\\.)*)\}", re.MULTILINE)
ATTRIBUTE = re.compile(r'([A-Za-z_][\w]*)=("(?:[^"\\]|\\.)*"|\S+)')
SUBCKT = re.compile(r"(?im)^\.subckt\s+(\S+)\s*(.*)$")

# What xschem prints where a symbol or a schematic that it was given cannot be read. Such a run may still exit with 0.
UNREAD = ("not found", "unable to open", "is missing")


class SymbolError(ToolError, RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    x: float
    y: float


def attributes(text):
    """The attributes of an xschem property string, with the quotes of a quoted value taken off."""
    return {key: value[1:-1] if value.startswith('"') else value for key, value in ATTRIBUTE.findall(text)}


def pins(path=SYMBOL):
    """The pins of a symbol in the order of its file, which is the order in which @pinlist writes their nets."""
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"the symbol {path} does not exist")
    text = path.read_text()
    found = []
    for match in PIN.finditer(text):
        line = text.count("\n", 0, match.start()) + 1
        try:
            x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
        except ValueError:
            raise SymbolError(f"{path}:{line}: a pin box needs four numbers") from None
        properties = attributes(match.group(5))
        if not properties.get("name") or properties.get("dir") not in ("in", "out", "inout"):
            raise SymbolError(f"{path}:{line}: a pin needs a name and a direction of in, out or inout")
        found.append(Pin(properties["name"], properties["dir"], (x1 + x2) / 2, (y1 + y2) / 2))
    if not found:
        raise SymbolError(f"{path} has no pins")
    names = [pin.name for pin in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SymbolError(f"{path} has more than one pin named {', '.join(twice)}")
    return found


def side(pin, drawn):
    """The side of the symbol on which a pin stands, from the extent of all its pins, or None for a pin inside."""
    xs, ys = [item.x for item in drawn], [item.y for item in drawn]
    inside_x, inside_y = min(xs) < pin.x < max(xs), min(ys) < pin.y < max(ys)
    if pin.x == min(xs) and inside_y:
        return "left"
    if pin.x == max(xs) and inside_y:
        return "right"
    if pin.y == min(ys) and inside_x:
        return "top"
    if pin.y == max(ys) and inside_x:
        return "bottom"
    return None


def problems(drawn, ports, kinds=PORTS):
    """Each way in which the pins of a symbol differ from a cell's ports in their order, their directions and their
    sides. ports is the order of the .subckt line."""
    if sorted(kinds) != sorted(ports):
        raise SymbolError(f"the ports {' '.join(ports)} are not the ports {' '.join(kinds)} that the symbol's check knows")
    found = []
    names = [pin.name for pin in drawn]
    missing, extra = [name for name in ports if name not in names], [name for name in names if name not in ports]
    if missing:
        found.append(f"the symbol has no pin {', '.join(missing)}")
    if extra:
        found.append(f"the symbol has a pin {', '.join(extra)} that is not a port")
    if not missing and not extra and names != list(ports):
        found.append(f"the symbol's pins are in the order {' '.join(names)}, where the ports are {' '.join(ports)}")
    for pin in drawn:
        if pin.name not in kinds:
            continue
        direction, wanted = kinds[pin.name]
        if pin.direction != direction:
            found.append(f"the pin {pin.name} is {pin.direction}, where the port is {direction}")
        drawn_side = side(pin, drawn)
        if drawn_side != wanted:
            found.append(f"the pin {pin.name} stands {f'on the {drawn_side}' if drawn_side else 'inside'}, "
                         f"where a pin of its kind stands on the {wanted}")
    return found


def subckt_ports(path, cell):
    """The ports of a cell's .subckt line in a SPICE netlist, in their order."""
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"the netlist {path} does not exist")
    text = re.sub(r"\n\+", " ", path.read_text())
    found = [ports.split() for name, ports in SUBCKT.findall(text) if name == cell]
    if len(found) != 1:
        raise SymbolError(f"{path} holds {len(found)} .subckt lines of {cell}")
    return [port for port in found[0] if "=" not in port]


def netlist(schematic, folder, rcfile=RCFILE, timeout=120):
    """The SPICE netlist that xschem writes of a schematic in batch mode, with no display, run in a folder of its
    own. HOME and the temporary folder of the run are made in that folder, so that nothing of the user's HOME is read
    or written, and the symbols are found only where rcfile's XSCHEM_LIBRARY_PATH names them. A missing xschem, a
    symbol that is not found, an error of xschem's checks or a netlist that is not written raises SymbolError."""
    xschem = shutil.which("xschem")
    if xschem is None:
        raise SymbolError("xschem is not on PATH; it is Debian's package xschem")
    schematic, rcfile, folder = Path(schematic).resolve(), Path(rcfile).resolve(), Path(folder)
    for path in (schematic, rcfile):
        if not path.is_file():
            raise SymbolError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    home, temporary, output = folder / "home", folder / "tmp", folder / "netlist"
    for path in (home, temporary, output):
        path.mkdir(exist_ok=True)
    environment = {key: value for key, value in os.environ.items()
                   if key != "DISPLAY" and not (key.startswith("XSCHEM_") and key != "XSCHEM_SHAREDIR")}
    environment.update(HOME=str(home), TMPDIR=str(temporary))
    name = f"{schematic.stem}.spice"
    # -n -s netlists in SPICE, -q quits after it, -x opens no display and -r leaves out tclreadline
    command = [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "-o", str(output), "-N", name, str(schematic)]
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SymbolError(f"xschem ran past {timeout} s on {schematic}") from None
    log = done.stdout + done.stderr
    (folder / "xschem.log").write_text(log)
    said = [line.strip() for line in log.splitlines()
            if line.lstrip().startswith("Error") or any(word in line.lower() for word in UNREAD)]
    path = output / name
    text = path.read_text() if path.is_file() else ""
    said += [line.strip() for line in text.splitlines() if "is missing" in line.lower()]
    if done.returncode or said:
        raise SymbolError(f"xschem failed on {schematic} (exit status {done.returncode}): "
                          f"{'; '.join(dict.fromkeys(said)) or 'see ' + str(folder / 'xschem.log')}")
    if not text:
        raise SymbolError(f"xschem wrote no netlist of {schematic} to {path}")
    return text


def instance(text, name):
    """The nodes and the subcircuit of one instance line of a SPICE netlist, with continuation lines joined and
    parameters left out."""
    lines = [line.split() for line in re.sub(r"\n\+", " ", text).splitlines()]
    found = [tokens for tokens in lines if tokens and tokens[0].lower() == name.lower()]
    if len(found) != 1:
        raise SymbolError(f"the netlist holds {len(found)} lines of the instance {name}")
    tokens = [token for token in found[0][1:] if "=" not in token]
    if not tokens:
        raise SymbolError(f"the instance {name} names no subcircuit")
    return tokens[:-1], tokens[-1]
