import math
import os
import re
from pathlib import Path

import jinja2

from . import inputs
from .inputs import BENDS, COUNT, NAMES, POSITIVE, TEXT

PACKAGE = Path(__file__).resolve().parent
TEMPLATES = PACKAGE / "templates"
DESIGNS = PACKAGE / "designs"

KITS = {"ihp-sg13g2"}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
DEVICES = (*MOS, "rppd", "cap_cmim")
PINS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}

# The device tables are built at these widths and the layout draws the same fingers, because the kit's thin-oxide
# models change strongly with the width of one finger.
FINGER_WIDTH_UM = {"sg13_lv_nmos": 5.0, "sg13_lv_pmos": 5.0}


class NetlistError(inputs.ToolError, ValueError):
    pass


def check_kit(kit):
    if kit not in KITS:
        raise NetlistError(f"kit {kit!r} is not supported; ocobleed draws on {', '.join(sorted(KITS))} only")
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, kit).is_dir():
        raise NetlistError(f"kit {kit!r} is not installed under PDK_ROOT ({root or 'unset'})")


# design file

# devices of each cell, in the order that the sizing writes them
CELL_DEVICES = {"lna": ("M1", "R1", "M4", "M4R", "RB4", "CB4", "M2", "CG2", "RG2", "M5", "CF", "RD1", "CD", "RD2", "CC6",
                        "CC7", "RB6", "RB7", "M6", "M7", "RL6", "RL7", "MTC", "MT", "MB", "CNB", "RC1", "RC2", "CNC")}

# A device's keys follow the first letter of its name, as in SPICE.
DEVICE_KEYS = {"M": {"fingers": COUNT, "l_um": POSITIVE},
               "R": {"w_um": POSITIVE, "l_um": POSITIVE, "bends": inputs.optional(BENDS)},
               "C": {"w_um": POSITIVE, "l_um": POSITIVE}}

DESIGN_KEYS = {"kit": TEXT, "cell": inputs.one_of(*CELL_DEVICES), "template": TEXT, "ports": NAMES,
               "finger_width_um": {model: POSITIVE for model in MOS},
               "bias": {"ibias_ua": POSITIVE, "ibleed_ln_ua": POSITIVE, "ibleed_lp_ua": POSITIVE}}


def load_design(path=None):
    """The design file, refused unless it holds every key that the netlist needs, and no other, each of its kind."""
    path = Path(path) if path else DESIGNS / "lna.toml"
    design = inputs.read(path, "design", NetlistError)
    cell = design.get("cell")
    names = CELL_DEVICES.get(cell, ()) if isinstance(cell, str) else ()
    devices = {name: DEVICE_KEYS[name[0]] for name in names}
    inputs.check(design, {**DESIGN_KEYS, "device": devices}, path, "design", NetlistError)
    design["path"] = path
    return design


def microns(value):
    return f"{value:.6g}u"


def _number(design, name, key):
    device = design["device"].get(name)
    if device is None:
        raise NetlistError(f"device {name} is not in the design file")
    if key not in device:
        raise NetlistError(f"device {name} has no parameter {key!r}")
    value = device[key]
    if not POSITIVE.holds(value):
        raise NetlistError(f"device {name}: {key} = {value!r} is not a positive number")
    return value


def _mosfet(design, name, model):
    fingers = _number(design, name, "fingers")
    if int(fingers) != fingers:
        raise NetlistError(f"device {name}: fingers = {fingers} is not a whole number")
    length = _number(design, name, "l_um")
    finger = design["finger_width_um"].get(model)
    if finger != FINGER_WIDTH_UM[model]:
        raise NetlistError(f"the design's finger width of {model} is {finger} um; the fixed finger width is {FINGER_WIDTH_UM[model]:g} um")
    finger = FINGER_WIDTH_UM[model]
    return f"{model} w={microns(finger * fingers)} l={microns(length)} ng={int(fingers)}"


def _passive(design, name, model):
    text = f"{model} w={microns(_number(design, name, 'w_um'))} l={microns(_number(design, name, 'l_um'))}"
    bends = design["device"][name].get("bends", 0)
    if model == "rppd" and bends:
        if not BENDS.holds(bends):
            raise NetlistError(f"device {name}: bends = {bends!r} is not a whole number")
        text += f" b={bends}"
    return text


def environment():
    found = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    found.filters["number"] = lambda value: f"{value:.6g}"
    return found


def render(design, template=None, **extra):
    check_kit(design["kit"])
    values = {"cell": design["cell"], "ports": design["ports"], "bias": design["bias"], "template": template or design["template"],
              "design_file": design["path"].name, "generator": "ocobleed/netlist.py",
              "nmos": lambda name: _mosfet(design, name, "sg13_lv_nmos"),
              "pmos": lambda name: _mosfet(design, name, "sg13_lv_pmos"),
              "rppd": lambda name: _passive(design, name, "rppd"),
              "cmim": lambda name: _passive(design, name, "cap_cmim"), **extra}
    try:
        return environment().get_template(template or design["template"]).render(values)
    except jinja2.UndefinedError as error:
        raise NetlistError(f"template {template or design['template']} needs a value that is not given: {error.message}") from None
    except jinja2.TemplateNotFound as error:
        raise NetlistError(f"template {error.name} does not exist") from None


def instances(text):
    """(name, nets, model, {parameter: value}) of every X line, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = []
    for line in text.splitlines():
        words = line.split("*", 1)[0].split() if not line.lstrip().startswith("*") else []
        if not words or not words[0].upper().startswith("X"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            raise NetlistError(f"instance {words[0]} has no model")
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found.append((words[0], plain[:-1], plain[-1], parameters))
    return found


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3, "meg": 1e6}
    unit = match[2].lower()
    if unit not in scale:
        raise NetlistError(f"{text!r} has an unknown unit")
    return float(match[1]) * scale[unit]


def _size(name, model, parameters, key):
    if key not in parameters:
        raise NetlistError(f"instance {name} ({model}) has no {key}")
    try:
        number = value(parameters[key])
    except NetlistError as error:
        raise NetlistError(f"instance {name} ({model}): {key}: {error}") from None
    if not math.isfinite(number) or number <= 0:
        raise NetlistError(f"instance {name} ({model}): {key} = {parameters[key]} is not a positive number")
    return number


def check(text, design):
    """Refuses a netlist with a device outside the four allowed, a wrong pin count, a size that is not a positive
    number, or a finger width other than the fixed one."""
    found = instances(text)
    if not found:
        raise NetlistError("the netlist has no instances")
    for model, fixed in FINGER_WIDTH_UM.items():
        if design.get("finger_width_um", {}).get(model) != fixed:
            raise NetlistError(f"the design's finger width of {model} is {design.get('finger_width_um', {}).get(model)} um; "
                               f"the fixed finger width is {fixed:g} um")
    for name, nets, model, parameters in found:
        if model not in DEVICES:
            raise NetlistError(f"instance {name} uses {model!r}; only {', '.join(DEVICES)} are allowed")
        if len(nets) != PINS[model]:
            raise NetlistError(f"instance {name} ({model}) has {len(nets)} nets where {PINS[model]} are needed")
        width = _size(name, model, parameters, "w")
        _size(name, model, parameters, "l")
        if model in MOS:
            fingers = _size(name, model, parameters, "ng")
            if fingers != int(fingers):
                raise NetlistError(f"instance {name} ({model}): ng = {parameters['ng']} is not a whole number")
            finger = width / fingers * 1e6
            if abs(finger - FINGER_WIDTH_UM[model]) > 1e-6:
                raise NetlistError(f"instance {name} ({model}) has fingers of {finger:g} um; "
                                   f"the fixed finger width is {FINGER_WIDTH_UM[model]:g} um")
    return found


def cell_text(design):
    text = render(design)
    check(text, design)
    return text


def write_cell(design, folder):
    path = Path(folder) / f"{design['cell']}.spice"
    path.write_text(cell_text(design))
    return path


BENCHES = ("op", "ac", "sp", "noise", "yfactor", "stability", "devices")

BANDS = {"l1_hz": 1575.42e6, "l2_hz": 1227.6e6, "low_hz": 100e6}

# The hot source gives an ENR of 12.0 dB, the middle of what a noise source gives, and the off resistor draws
# 1e12 ohm so that its own noise current is a millionth of the source's. Y below 1 dB would mean a noise figure
# above 18 dB at this ENR, or a hot run that is not hot.
YFACTOR = {"hot_k": 4890.0, "open_ohm": 1e12, "y_floor_db": 1.0}

# Early and late windows have equal lengths and each is measured after its least-squares quadratic is taken out,
# so that a response that only settles gives a ratio below one. The value at a window's start is taken out first,
# because the integrals are trapezoids and their error on a large DC level would read as ringing. Ringing under
# floor times the whole swing counts as none, because a window with no ringing at all would otherwise give a ratio
# near one. The fine run is sized from the period of the RF loop's pole near 2 GHz, with steps of a twenty-fifth of
# it and windows of ten periods. The coarse run's windows are three periods of the self-bias loop's least damped
# pole at 3.49 MHz. Its steps are held to 3 ns, because the trapezoidal rule's alternating error on stiff nodes
# grows with the step and reads as ringing: a shunt that settles in a nanosecond gave 0.031 at 5 ns and 0.42 at 10 ns.
STABILITY = {
    "edge": 20e-12, "floor": 1e-3, "kick_a": 1e-3, "kick_width": 100e-12, "step_v": 0.02,
    "runs": [
        {"name": "ghz", "step": 20e-12, "stop": 45e-9, "kick_at": 2e-9, "step_at": 25e-9,
         "kick_early": (2.3e-9, 7.3e-9), "kick_late": (17e-9, 22e-9),
         "step_early": (25.3e-9, 30.3e-9), "step_late": (40e-9, 45e-9)},
        {"name": "mhz", "step": 3e-9, "stop": 6e-6, "kick_at": 20e-9, "step_at": 3e-6,
         "kick_early": (50e-9, 950e-9), "kick_late": (2.0e-6, 2.9e-6),
         "step_early": (3.03e-6, 3.93e-6), "step_late": (5.0e-6, 5.9e-6)},
    ],
}


def mosfets(text):
    return [(name[1:].lower(), model) for name, _, model, _ in instances(text) if model in MOS]


def noisy(text):
    """(name, ngspice noise vector) of every device of the cell that makes noise, as instantiated by XDUT."""
    vectors = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos", "rppd": "nr1"}
    return [(name[1:].lower(), f"onoise_n.xdut.{name.lower()}.{vectors[model]}") for name, _, model, _ in instances(text)
            if model in vectors]


def bench_texts(design, names=BENCHES):
    cell = render(design)
    mirror = {name.lower(): parameters for name, _, _, parameters in instances(cell) if name.lower() in ("xm4", "xm4r")}
    if len(mirror) != 2 or mirror["xm4"]["l"] != mirror["xm4r"]["l"]:
        raise NetlistError("the bleed mirror needs M4 and M4R of one length, so that N is their ratio of fingers")
    ratio = int(mirror["xm4"]["ng"]) / int(mirror["xm4r"]["ng"])
    extra = dict(BANDS, **STABILITY, **YFACTOR, mosfets=mosfets(cell), noisy=noisy(cell), bleed_ratio=ratio)
    return {name: render(design, f"benches/{name}.sp.j2", **extra) for name in names}


def write_benches(design, folder, names=BENCHES):
    paths = []
    for name, text in bench_texts(design, names).items():
        path = Path(folder) / f"{name}.sp"
        path.write_text(text)
        paths.append(path)
    return paths


def write(design, cells, benches):
    """Writes the cell netlist and every bench, once all of them have rendered, so that a fault writes nothing."""
    texts = {Path(cells) / f"{design['cell']}.spice": cell_text(design)}
    texts.update({Path(benches) / f"{name}.sp": text for name, text in bench_texts(design).items()})
    for path, text in texts.items():
        path.write_text(text)
    return list(texts)
