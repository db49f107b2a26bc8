import os

import klayout.db as db

# one GDS in the folder for each of the comma-separated cases
NAMES = globals().get("case", "good").split(",")
FOLDER = globals().get("folder", ".")

# The good case: rails on Metal1 with VSS labelled at its left end and VDD at both ends, RFIN on a Metal3 wire
# that rises by a Via2 from a Metal2 stub, OUTP on a Metal2 wire, an inner Metal4 wire, and a text that names no
# port. The cell spans (-2000, -1000)-(20000, 10000) nm.
CASES = {
    "good": {},
    "no_label": {"drop": "OUTP"},
    "label_off_metal": {"off_metal": "RFIN"},
    "pin_off_metal": {"wide_pin": "RFIN"},
    "unconnected": {"split_vdd": True},
}

LAYERS = {
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
}


def rect(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(x1, y1, x2, y2))


def label(name, text, x1, y1, x2, y2):
    rect(name, x1, y1, x2, y2)
    top.shapes(layout.layer(*LAYERS[name])).insert(db.Text(text, db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))


def draw(case):
    rect("Metal1", -2000, -1000, 20000, 0)
    label("Metal1.pin", "VSS", -2000, -1000, -1000, 0)
    if case.get("split_vdd"):
        rect("Metal1", -2000, 9000, 9000, 10000)
        rect("Metal1", 9500, 9000, 20000, 10000)
    else:
        rect("Metal1", -2000, 9000, 20000, 10000)
    label("Metal1.pin", "VDD", -2000, 9000, -1000, 10000)
    label("Metal1.pin", "VDD", 19000, 9000, 20000, 10000)

    rect("Metal3", 0, 4000, 6000, 4500)
    rect("Metal2", 5500, 3000, 6000, 4500)
    rect("Via2", 5655, 4155, 5845, 4345)
    if case.get("off_metal") == "RFIN":
        label("Metal3.pin", "RFIN", 0, 5000, 1000, 5500)
    elif case.get("wide_pin") == "RFIN":
        label("Metal3.pin", "RFIN", 0, 4000, 1000, 4700)
    else:
        label("Metal3.pin", "RFIN", 0, 4000, 1000, 4500)

    rect("Metal2", 10000, 2000, 10500, 8000)
    if case.get("drop") != "OUTP":
        label("Metal2.pin", "OUTP", 10000, 7000, 10500, 8000)

    rect("Metal4", 3000, 1000, 3500, 8000)
    label("Metal4.pin", "X", 3000, 1000, 3500, 1500)


for name in NAMES:
    if name not in CASES:
        raise ValueError(f"unknown case {name}")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lef_case")
    draw(CASES[name])
    layout.write(os.path.join(FOLDER, f"{name}.gds"))
