import argparse
import concurrent.futures
import os
import sys
import tempfile
import time
from pathlib import Path

from . import balance, checks, devices, faults, inputs, lna, model, netlist, proof, spice, wiring

ROOT = spice.ROOT
ORDER = ("op", "devices", "ac", "sp", "noise", "stability")


def write(design):
    return netlist.write(design, ROOT / "cells", ROOT / "benches")


def rows(limits=spice.LIMITS):
    return spice.limits(limits).get("spec", [])


def run_benches(corner, folder, jobs, names=ORDER):
    cell = ROOT / "cells" / "lna.spice"

    def one(name):
        return name, spice.run(ROOT / "benches" / f"{name}.sp", corner, Path(folder) / corner.name / name, cells=[cell])

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, names))


def table(results, corner):
    lines = [f"ocobleed: lna at corner {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), schematic", ""]
    lines.append(f"{'row':14} {'figure':26} {'value':>10}  {'unit':4}")
    for row in rows():
        bench, name = row["figure"].split(".", 1)
        if bench not in results or name not in results[bench]:
            lines.append(f"{row['name']:14} {row['figure']:26} {'':>10}  {row.get('unit', ''):4} not run here")
            continue
        note = " one run of no mismatch" if "samples" in row else ""
        lines.append(f"{row['name']:14} {row['figure']:26} {results[bench][name]:10.4g}  {row.get('unit', ''):4}{note}")
    devices = results.get("devices", {})
    margins = {name: value for name, value in devices.items() if name.startswith("margin_")}
    if margins:
        least = min(margins, key=margins.get)
        lines += ["", f"least VDS - VDSAT: {margins[least]:.3f} V ({least.removeprefix('margin_')})"]
    shares = {name.removeprefix("share_").removesuffix("_l1"): value for name, value in devices.items() if name.startswith("share_")}
    if shares:
        largest = sorted(shares, key=shares.get, reverse=True)[:6]
        lines.append("largest shares of F - 1 at L1: " + ", ".join(f"{name} {shares[name]:.3f}" for name in largest))
    lines += ["", *own_checks(results, corner)]
    return "\n".join(lines)


def own_checks(results, corner):
    found = []
    for mode in ("ln", "lp"):
        try:
            ratio = checks.bleed_conducts(results.get("devices", {}), corner.vdd, mode)
            found.append(f"bleed mirror, mode {mode}: conducts, {ratio:.3f} times N times IBLEED")
        except checks.CheckError as error:
            found.append(f"bleed mirror, mode {mode}: FAILS: {error}")
    try:
        offsets = checks.source_is_50_ohm_at_290_k(results.get("noise", {}))
        found.append("noise source: 50 ohm at 290 K (" + ", ".join(f"{band} {value:+.4f} dB" for band, value in offsets.items()) + ")")
    except checks.CheckError as error:
        found.append(f"noise source: FAILS: {error}")
    return found


def main(argv=None):
    try:
        return command(argv)
    except inputs.ToolError as error:
        # Errors of the tool's inputs and runs print on one line, and a fault in the code keeps its traceback.
        print("error: " + " ".join(str(error).split()), file=sys.stderr)
        return 2


def command(argv):
    parser = argparse.ArgumentParser(prog="python -m ocobleed")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("write", help="write the cell netlist and the benches from their templates")
    sizing = commands.add_parser("size", help="size a block from its choices, write its design file, netlist and benches, and print the predicted figures")
    sizing.add_argument("block", choices=["lna"])
    sizing.add_argument("--choices", default=str(lna.CHOICES))
    sizing.add_argument("--output", default=str(lna.DESIGN))
    sizing.add_argument("--tail-study", action="store_true", help="print the tail's margin against gm7 |Zt| at slow over cascode and mirror sizes, and write nothing")
    run = commands.add_parser("run", help="write, then run the benches at a corner and print the figures, with no judgement against the limits")
    run.add_argument("--corner", default="tt")
    run.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    run.add_argument("--folder", default=str(ROOT / "build" / "runs"))
    tables = commands.add_parser("devices", help="sweep the transistors into the device tables and write their report")
    tables.add_argument("--stale", action="store_true", help="only the tables whose generator or kit files changed")
    tables.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    tables.add_argument("--benchmark", metavar="CORNER", help="time one corner's sweep in a scratch folder and write nothing")
    comparison = commands.add_parser("proof", help="compare the noise figure of eq. (4) and of the extended model with the .noise runs that signoff left")
    comparison.add_argument("--schematic", nargs="+", default=[str(ROOT / "build" / "signoff" / "schematic"), str(ROOT / "build" / "signoff" / "crossings_schematic")],
                            help="output folders of `signoff sim ... noise --schematic` at every corner and crossing")
    comparison.add_argument("--extracted", default=str(ROOT / "build" / "signoff" / "lna"), help="output folder of `signoff run signoff/lna.toml`")
    commands.add_parser("faults", help="predict each planted fault's shift of the row it must fail, against the design's margin")
    resistance = commands.add_parser("wiring", help="print the wire resistance from each pin to the devices it feeds, from an extracted netlist")
    resistance.add_argument("--netlist", default=str(wiring.EXTRACTED), help="the netlist that `signoff extract` writes")
    converter = commands.add_parser("balance", help="predict the converter's nominal imbalance and phase error at L1 and L2 by cause, beside the ac bench's figures where given")
    converter.add_argument("--extracted", nargs="?", const=str(wiring.EXTRACTED), help="predict the extracted netlist that `signoff extract` writes, with its wiring")
    converter.add_argument("--simulated", help="output folder of `signoff sim signoff/lna.toml ac --samples 0` of the same netlist")
    converter.add_argument("--corner", default="tt,slow,fast", help="corners, with commas between them")
    converter.add_argument("--centre", type=float, metavar="DB",
                           help="print the RL7 that puts the schematic's imbalance at tt at DB, and change no file")
    behaviour = commands.add_parser("model", help="characterise the schematic at tt, fit the Verilog-A model's parameters and write "
                                                  "the model and its subcircuit")
    behaviour.add_argument("--folder", default=str(ROOT / "build" / "model"), help="folder of the runs")
    behaviour.add_argument("--compare", action="store_true",
                           help="compile the committed model, run the op, ac, sp and noise benches on it and on the schematic "
                                "at tt, print the figures against their tolerances, and write no model")
    args = parser.parse_args(argv)

    if args.command == "devices":
        return tables_command(args)
    if args.command == "size":
        return size_command(args)
    if args.command == "faults":
        return faults_command()
    if args.command == "proof":
        found = proof.run(args.schematic, args.extracted)
        misses = [item for item in found if item.miss]
        print(proof.table(found))
        print(f"\n{len(misses)} of {len(found)} predictions lie more than {proof.TARGET_DB:g} dB from .noise")
        for item in misses:
            print(f"  {item.model} at {item.corner}, {item.netlist}, mode {item.mode}, {item.band.upper()}: "
                  f"{item.predicted:.2f} dB against {item.simulated:.2f} dB")
        print("\nthe three terms of F - 1 at L1, low-noise mode, farthest from the devices bench's shares on the schematic\n")
        print(proof.term_table(netlist.load_design(), devices.corners(), ROOT / "build" / "proof"))
        return 0
    if args.command == "balance":
        return balance_command(args)
    if args.command == "model":
        return model_command(args)
    if args.command == "wiring":
        print(wiring.table(wiring.report(args.netlist)))
        return 0

    design = netlist.load_design()
    if args.command == "run":
        corners = spice.corners()
        if args.corner not in corners:
            raise spice.SpiceError(f"limits file {spice.LIMITS} has no corner {args.corner!r}; it defines {', '.join(corners)}")
    for path in write(design):
        print(f"wrote {path.relative_to(ROOT)}")
    if args.command == "write":
        return 0

    results = run_benches(corners[args.corner], args.folder, max(1, args.jobs))
    print(table(results, corners[args.corner]))
    return 0


def balance_command(args):
    every = devices.corners()
    names = [name for name in args.corner.split(",") if name]
    unknown = [name for name in names if name not in every]
    if unknown or not names:
        raise spice.SpiceError(f"no corner or crossing is named {', '.join(unknown) or repr(args.corner)}; there are {', '.join(every)}")
    corners = {name: every[name] for name in names}
    design = netlist.load_design()
    if args.centre is not None:
        balance.centre_load(design, every["tt"], args.centre)
        return 0
    wires = balance.read_wiring(args.extracted, design) if args.extracted else None
    figures = balance.simulated(args.simulated, corners) if args.simulated else None
    predictions = balance.predict(design, corners, wires)
    comparisons = balance.compare(predictions, figures) if figures else None
    shown = Path(args.extracted).resolve() if args.extracted else None
    if shown and shown.is_relative_to(ROOT):
        shown = shown.relative_to(ROOT)
    source = f"extracted netlist {shown}" if wires else "schematic"
    print(f"nominal balance of the {source}, low-noise mode; imbalance 20 log|V(OUTP)/V(OUTN)|, phase error angle(-V(OUTP)/V(OUTN))")
    if figures:
        print(f"simulated: the ac bench's figures in {args.simulated}")
    print("", balance.figures_table(predictions, comparisons), "", "shares by cause, dB and degrees", "",
          balance.shares_table(predictions), sep="\n")
    if comparisons:
        print("", balance.summary(comparisons), sep="\n")
    return 0


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def model_command(args):
    design = netlist.load_design()
    corner = spice.corners()[model.CORNER]
    folder = Path(args.folder)
    if args.compare:
        library = model.compile_model(model.SOURCE, folder / "osdi" / "lna.osdi")
        benches = {name: ROOT / "benches" / f"{name}.sp" for name in model.COMPARED_BENCHES}
        schematic = model.run_benches(benches, [ROOT / "cells" / "lna.spice"], corner, folder / "schematic")
        modelled = model.run_benches(benches, [model.SUBCIRCUIT], corner, folder / "model", osdi=[library])
        comparisons = model.compare(schematic, modelled)
        print(f"{shown(model.SUBCIRCUIT)} with {shown(model.SOURCE)} against cells/lna.spice at {corner.name}, "
              f"benches {', '.join(benches)}", "", model.comparison_table(comparisons), sep="\n")
        missed = [item for item in comparisons if not item.met]
        print(f"\n{len(missed)} of {len(comparisons)} figures lie outside their tolerance")
        return 1 if missed else 0
    paths, parameters, characterised = model.write(design, corner, folder, ROOT / "cells")
    for path in paths:
        print(f"wrote {shown(path)}")
    errors = model.fit_errors(characterised, parameters)
    print("", f"largest relative error of each fitted function, {model.BAND_HZ[0] / 1e9:g} GHz to {model.BAND_HZ[1] / 1e9:g} GHz "
              f"and {model.FIT_HZ[0] / 1e3:g} kHz to {model.FIT_HZ[1] / 1e9:g} GHz", "", sep="\n")
    for name in model.POLES:
        print(f"{name:4} " + "  ".join(f"{mode} {errors[mode, name][0]:7.3%} {errors[mode, name][1]:7.3%}" for mode in model.MODES)
              + f"  {model.MEANING[name]}")
    print("", "the model's own figures in the benches' set-ups", "", sep="\n")
    for name, value in model.figures(parameters).items():
        print(f"{name:24} {value:9.4f}")
    return 0


def faults_command():
    design, corners, bounds = netlist.load_design(), devices.corners(), faults.row_bounds()
    nominal = {name: lna.predict(design, corners[name]) for name in faults.CORNERS}
    found, others = [], []
    predicted = {f"spec:{bound.name}" for bound in bounds}
    for fault in faults.entries():
        if fault.fails in predicted:
            found += faults.shifts(fault, nominal, bounds, corners)
        else:
            others.append(fault)
    print("predicted on the schematic without mismatch; margin is the design's distance to the row's bound\n")
    print(faults.table(found))
    for fault in others:
        print(f"{fault.name}: found by {fault.fails}, which the tool does not predict")
    return 0


def size_command(args):
    choices = lna.load_choices(args.choices)
    corners = devices.corners()
    if args.tail_study:
        design = netlist.load_design(args.output)
        print(lna.tail_study_text(lna.tail_study(design, corners["slow"]), "slow"))
        margin = choices["margin"]["tail_v"]
        print("", lna.plain_tail_study_text(lna.plain_tail_study(design, corners["slow"], margin), "slow", margin), sep="\n")
        return 0
    output = Path(args.output)
    if not output.parent.is_dir():
        raise lna.SizingError(f"the folder {output.parent} of the output file {output} does not exist")
    design = lna.size(choices, corners)
    output.write_text(lna.design_text(design, choices))
    print(f"wrote {output.resolve().relative_to(ROOT) if output.resolve().is_relative_to(ROOT) else output}")
    design = netlist.load_design(output)
    if output.resolve() == lna.DESIGN.resolve():
        for path in write(design):
            print(f"wrote {path.relative_to(ROOT)}")
    predictions = {name: lna.predict(design, corner) for name, corner in corners.items()}
    print("", "predicted on the schematic, low-noise mode unless marked lp; margins are VDS - VDSAT", "", lna.table(predictions), sep="\n")
    bounds = lna.limit_bounds() + lna.margin_bounds(choices)
    print("", "margin of each bound, in its unit; negative where it is missed", "", lna.margins_table(bounds, predictions), sep="\n")
    findings = [lna.worst(bound, predictions) for bound in bounds]
    print("", lna.findings_text(findings), "", lna.loops_text(lna.loop_check(design, corners)), sep="\n")
    return 0


def tables_command(args):
    jobs = max(1, args.jobs)
    if args.benchmark:
        every = devices.corners()
        if args.benchmark not in every:
            raise spice.SpiceError(f"no corner or crossing is named {args.benchmark!r}; there are {', '.join(every)}")
        condition = devices.condition_of(every[args.benchmark])
        with tempfile.TemporaryDirectory(prefix="ocobleed-benchmark-") as folder:
            started = time.perf_counter()
            devices.generate(chosen=[condition], folder=folder, jobs=jobs)
            seconds = time.perf_counter() - started
        runs, points = len(devices.LENGTHS_UM) * len(netlist.MOS), len(devices.VDS_V) * len(devices.VGS_V)
        print(f"corner {args.benchmark} ({condition.process}, {condition.temp:g} C): {runs} ngspice runs of "
              f"{points} points each, {seconds:.1f} s with {jobs} worker{'s' if jobs > 1 else ''}")
        return 0
    for path in devices.generate(jobs=jobs, stale_only=args.stale):
        print(f"wrote {path.relative_to(ROOT)}")
    report = devices.write_report(ROOT / "doc" / "devices.rst")
    print(f"wrote the tables of {report.relative_to(ROOT)}")
    return 0
