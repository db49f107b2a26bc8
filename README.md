# ocobleed

ocobleed sizes and verifies the analog front of a low-IF GNSS receiver for GPS L1 (1575.42 MHz) and L2 (1227.6 MHz) on IHP SG13G2 with 1.2 V thin-oxide devices. Its first block is an inductorless current-bleeding LNA with a single-to-differential converter, after "Design of the RF Front-end for L1/L2 Dual-Band GPS Receiver" (section II). The package writes the cell netlist and the ngspice benches from jinja2 templates, runs the benches, and compares the figures with the locked specification. The layout is drawn by a KLayout script and judged, with the extracted netlist, by `signoff`.

## Set-up and use

On a fresh machine of the project's kind (ngspice, KLayout, Magic, Netgen, xschem and OpenVAF on PATH, and the IHP SG13G2 kit under `PDK_ROOT`), one command sets up a virtual environment in `build/venv`, sizes the LNA from its choices, writes the design file, the netlist and the benches, and prints the predicted figures at every corner and crossing with their margins and the loop check:

    make run

One command sets up the same environment and passes the tests:

    make test

Other targets are `make netlist` (the cell and the benches from the committed design file), `make tables` (the device tables, swept again only where their generator or the kit's model files changed), `make benchmark` (the time of one corner's sweep), `make model` (the Verilog-A model and its subcircuit, written again from the schematic's runs at tt), `make osdi` (the model compiled by OpenVAF into `build/osdi/lna.osdi`), `make layout` (the GDS in `build/gds/lna.gds`), `make lef` (the LEF abstract in `build/lef/lna.lef`, of which `lef/lna.lef` is the committed copy, `doc/lef.rst`), `make rules` (the project's own layout rules on that GDS: the guard ring, the pair's common centroid and its dummies, and the distance of every part of N+ Activ to a substrate tie, which `doc/layout_rules.rst` describes) and `make signoff`. The sizing tool predicts. It does not run the benches. Simulated figures of the schematic come from `signoff sim signoff/lna.toml BENCH --schematic --corner CORNER`, and `python -m ocobleed run --corner slow` prints every bench's figures at a corner, with the bleed mirror and noise source checks, and without judging them against the limits. `python -m ocobleed proof` sets the predicted noise figures beside the .noise figures of the runs that signoff leaves in `build/signoff`, which `doc/noise_proof.rst` names. `python -m ocobleed faults` predicts each planted fault's shift of the row it must fail. `python -m ocobleed wiring` prints the wire resistance from each pin to the devices it feeds, read from the netlist that `signoff extract signoff/lna.toml lna` writes. `python -m ocobleed balance` predicts the converter's nominal imbalance and phase error at L1 and L2 by cause, on the schematic or with `--extracted` on that netlist, and sets them beside the ac bench's figures of a `signoff sim` run named by `--simulated`. `python -m ocobleed model --compare` runs the op, ac, sp and noise benches at tt on the schematic and on the Verilog-A model and prints each figure against its tolerance, which `doc/model.rst` states.

A missing or garbled input file, and an unknown, missing or out-of-range entry in the choices, the design file or the limits, is refused with one line on standard error that starts with `error:` and names the file and the key. The command then exits with status 2 and writes nothing. `doc/sizing.rst` says what is checked.

The package depends on numpy, scipy, sympy, jinja2, spicelib and scikit-rf. pytest is needed for the tests.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. `signoff run signoff/lna.toml` runs DRC, LVS, extraction with wire resistance and every row of the specification on the extracted netlist at the tt, slow and fast corners, with 40 mismatch samples for the balance rows, and the project's own rows that hold the Y-factor noise figure to the direct one, and plants each fault that the configuration lists in a copy of the project. Only a last line of `SIGNOFF PASS` means that the block is signed off. `SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`, which is the one list of what is not yet met or not yet built. A test case that fails stays in the tests as a strict xfail whose reason names its row `ocobleed:misses:NAME` in that list, and `tests/test_misses.py` fails where a skip or an xfail names no listed row or a listed row has no case.

The specification is `signoff/lna.limits.toml`. The specifications of the polyphase filter, the modulator, the image-reject mixer and the CML divider, `signoff/ppf.limits.toml`, `signoff/dsm.limits.toml`, `signoff/mixer.limits.toml` and `signoff/divider.limits.toml`, are kept beside it, and no configuration includes them yet. They and the locked list of open rows are copies that the project must not change.

## Files

| path | content |
|---|---|
| `ocobleed/designs/lna.choices.toml` | the designer's inputs to the sizing tool: bias currents, margins, lengths, targets and the sizes it is given |
| `ocobleed/lna.py` | the sizing tool: operating point, small-signal network, noise figure, loop check and the sizing rules |
| `ocobleed/designs/lna.toml` | device sizes, finger widths and bias currents, written by `python -m ocobleed size lna` |
| `ocobleed/devices.py`, `ocobleed/tables/` | the transistor sweeps, the committed device tables and their lookup |
| `ocobleed/noise.py` | eq. (3) and eq. (4) of the paper with the design's extended terms, and the Y-factor formulas |
| `ocobleed/crossings.toml`, `signoff/crossings.toml` | the crossings of the specification's ranges, and the configuration that runs them on the extracted netlist outside CI |
| `ocobleed/proof.py` | the comparison of the predicted noise figure with .noise |
| `ocobleed/faults.py`, `tests/faults/` | the prediction of the planted faults, and the faults as deliberate test bugs |
| `ocobleed/wiring.py` | the wire resistance report, and the reader of an extracted netlist's wires |
| `ocobleed/balance.py` | the converter's balance by cause, with the device capacitances of each netlist form and the extracted wiring |
| `ocobleed/templates/` | the cell template and the bench templates |
| `cells/lna.spice` | the cell netlist, written by `python -m ocobleed write` |
| `benches/*.sp` | the benches, written by the same command |
| `xschem/lna.sym`, `xschem/xschemrc` | the LNA's xschem symbol and the library path that finds it beside xschem's devices and the kit's |
| `ocobleed/symbol.py`, `tests/cases/lna_symbol.sch` | the reader of the symbol's pins and xschem's batch netlist, and the test schematic that places the symbol (`doc/lna.rst`, Views) |
| `ocobleed/model.py`, `ocobleed/templates/model/` | the Verilog-A model's characterisation deck, fit, templates, compilation and comparison with the schematic |
| `cells/lna.va`, `cells/lna_va.spice` | the Verilog-A model and the subcircuit `lna` that instantiates it, written by `python -m ocobleed model` |
| `layout/lna.py` | the LNA's layout generator, with its amplifier block, floorplan and top cell |
| `layout/kit.py` | the layout set-up, the kit's via table and the drawing helpers |
| `layout/layers.py` | the GDS layer and datatype of each layer, for the generators and the rule script |
| `layout/blocks.py` | the netlist reader and the blocks of single devices and strapped transistors |
| `layout/router.py` | the floorplan rows and the channel router |
| `layout/connectivity.py` | the reading of a GDS and its texts, and the tracing of its nets, for the rule script and the LEF generator |
| `layout/rules.py`, `doc/layout_rules.rst` | the layout rule script for the guard ring, the pair's common centroid and its dummies, and its description |
| `layout/lef.py`, `doc/lef.rst` | the generator of the LEF abstract from the GDS, and its description |
| `lef/lna.lef` | the LEF abstract, the committed copy of `build/lef/lna.lef`, which signoff checks against the layout |
| `doc/datasheet.rst` | the LNA's datasheet, with the figures of the sign-off run |
| `signoff/lna.toml` | the sign-off configuration |
| `doc/` | the LNA's design notes, the sizing tool, the device tables, the noise equations and their proof, the planted faults, the LEF abstract, the Verilog-A model, and the table of review findings |
