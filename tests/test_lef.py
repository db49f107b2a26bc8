import ast
import os
import re

import pytest

from harness import CASES, ROOT, klayout

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")
TECH_LEF = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
GENERATOR = ROOT / "layout" / "lef.py"
DESIGN = CASES / "lef_design.toml"
CASE_NAMES = ["good", "no_label", "label_off_metal", "pin_off_metal", "unconnected"]


def generate(gds, folder, design=DESIGN):
    lef = folder / f"{gds.stem}.lef"
    return klayout(GENERATOR, folder, gds=gds, lef=lef, design=design), lef


def read_lef(path):
    """The macro's name, class, origin and size, its pins with their direction, use and (layer, rectangle in nm)
    shapes, and its obstructions by layer."""
    text = re.sub(r"#.*", "", path.read_text())
    macro = {"pins": {}, "obs": {}}
    pin = layer = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro["name"] = words[1]
        elif words[0] == "CLASS":
            macro["class"] = " ".join(words[1:])
        elif words[0] in ("ORIGIN", "SIZE"):
            macro[words[0].lower()] = (float(words[1]), float(words[-1]))
        elif words[0] == "PIN":
            pin = macro["pins"][words[1]] = {"shapes": []}
        elif words[0] in ("DIRECTION", "USE"):
            pin[words[0].lower()] = words[1]
        elif words[0] == "OBS":
            pin = None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            rectangle = tuple(round(float(word) * 1000) for word in words[1:5])
            if pin is None:
                macro["obs"].setdefault(layer, set()).add(rectangle)
            else:
                pin["shapes"].append((layer, rectangle))
        elif words[0] == "POLYGON":
            raise AssertionError(f"a POLYGON where a case draws rectangles only: {line}")
    return macro


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Every case drawn in one KLayout run."""
    folder = tmp_path_factory.mktemp("lef_cases")
    done = klayout(CASES / "lef_layout.py", folder, case=",".join(CASE_NAMES), folder=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return lambda case: folder / f"{case}.gds"


def test_case_abstract_has_the_pins_size_and_obstructions_of_its_layout(drawn, tmp_path):
    done, lef = generate(drawn("good"), tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    macro = read_lef(lef)
    assert (macro["name"], macro["class"]) == ("lef_case", "BLOCK")
    assert macro["origin"] == (2.0, 1.0)
    assert macro["size"] == (22.0, 11.0)
    assert list(macro["pins"]) == ["VDD", "VSS", "RFIN", "OUTP"]
    pins = {name: (pin["direction"], pin["use"], pin["shapes"]) for name, pin in macro["pins"].items()}
    assert pins == {
        "VDD": ("INOUT", "POWER", [("Metal1", (-2000, 9000, -1000, 10000)), ("Metal1", (19000, 9000, 20000, 10000))]),
        "VSS": ("INOUT", "GROUND", [("Metal1", (-2000, -1000, -1000, 0))]),
        "RFIN": ("INPUT", "SIGNAL", [("Metal3", (0, 4000, 1000, 4500))]),
        "OUTP": ("OUTPUT", "SIGNAL", [("Metal2", (10000, 7000, 10500, 8000))]),
    }
    # every wire outside the pin shapes, and the inner Metal4 wire whose text names no port
    assert macro["obs"] == {
        "Metal1": {(-1000, -1000, 20000, 0), (-1000, 9000, 19000, 10000)},
        "Metal2": {(5500, 3000, 6000, 4500), (10000, 2000, 10500, 7000)},
        "Metal3": {(1000, 4000, 6000, 4500)},
        "Metal4": {(3000, 1000, 3500, 8000)},
    }


@pytest.mark.parametrize("case, said", [
    ("no_label", "no label OUTP on a pin layer of the top cell"),
    ("label_off_metal", "label RFIN at (0.500, 5.250) um lies on no Metal3"),
    ("pin_off_metal", "the pin shape of label RFIN at (0.500, 4.350) um reaches off Metal3 at (0.500, 4.600) um"),
    ("unconnected", "port VDD is labelled on unconnected shapes at (-1.500, 9.500) um and (19.500, 9.500) um"),
    ("missing", "no such file"),
])
def test_generator_refuses_a_faulty_layout_with_one_line(drawn, tmp_path, case, said):
    gds = tmp_path / "missing.gds" if case == "missing" else drawn(case)
    done, lef = generate(gds, tmp_path)
    assert done.returncode == 2, done.stdout + done.stderr
    assert done.stderr == f"error: {gds}: {said}\n"
    assert not lef.exists()


def test_committed_lef_is_what_the_generator_writes_from_the_layout(tmp_path):
    gds = tmp_path / "lna.gds"
    done = klayout(ROOT / "layout" / "lna.py", tmp_path, kit=KIT, netlist=ROOT / "cells" / "lna.spice", gds=gds)
    assert done.returncode == 0, done.stdout + done.stderr
    done, lef = generate(gds, tmp_path, ROOT / "ocobleed" / "designs" / "lna.toml")
    assert done.returncode == 0, done.stdout + done.stderr
    committed = (ROOT / "lef" / "lna.lef").read_text()
    assert committed.startswith("# generated by layout/lef.py")
    assert lef.read_text() == committed, "lef/lna.lef differs from what make lef writes: run make lef and copy it"


def test_routing_layers_are_the_kits():
    """The generator's layer names, least widths and least spacings are those of the kit's technology LEF."""
    tree = ast.parse(GENERATOR.read_text())
    routing = next(ast.literal_eval(node.value) for node in tree.body
                   if isinstance(node, ast.Assign) and getattr(node.targets[0], "id", "") == "ROUTING")
    kit = {}
    for name, body in re.findall(r"(?s)^LAYER (\S+)\n(.*?)^END \1", open(TECH_LEF).read(), re.M):
        if re.search(r"TYPE\s+ROUTING", body):
            width = float(re.search(r"^\s*WIDTH\s+(\S+)\s*;", body, re.M).group(1))
            spacing = re.search(r"^\s*SPACING\s+(\S+)\s*;", body, re.M) or re.search(r"WIDTH 0\.00\s+(\S+)", body)
            kit[name] = (round(width * 1000), round(float(spacing.group(1)) * 1000))
    assert {name: (width, space) for name, width, space in routing} == kit
