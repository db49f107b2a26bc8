# the design file of the LEF cases that tests/cases/lef_layout.py draws
cell = "lef_case"
ports = ["VDD", "VSS", "RFIN", "OUTP"]
