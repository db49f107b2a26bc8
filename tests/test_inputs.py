import math
import os
import shutil
import subprocess
import sys

import pytest

from harness import CASES, ROOT
from ocobleed import devices, faults, inputs, lna, netlist, spice

CHOICES = "ocobleed/designs/lna.choices.toml"
DESIGN = "ocobleed/designs/lna.toml"
LIMITS = "signoff/lna.limits.toml"
WRITTEN = ("ocobleed/designs", "cells", "benches")


# committed files

def test_committed_choices_pass():
    choices = lna.load_choices()
    assert set(choices) == {*lna.CHOICE_KEYS, "path"}


def test_committed_design_passes():
    design = netlist.load_design()
    assert list(design["device"]) == list(netlist.CELL_DEVICES["lna"])


@pytest.mark.parametrize("path, kind", [(spice.LIMITS, "limits"), (devices.CROSSINGS, "crossings")])
def test_committed_limits_and_crossings_pass(path, kind):
    assert spice.corners(path, kind)


# kinds at their bounds

@pytest.mark.parametrize("kind, good, bad", [
    (inputs.POSITIVE, [1e-9, 200, 0.13], [0, -1e-9, math.inf, math.nan, True, "200", None]),
    (inputs.NOT_NEGATIVE, [0, 0.07], [-1e-9, math.nan, False]),
    (inputs.NEGATIVE, [-1e-9, -11.5], [0, 1e-9, -math.inf]),
    (inputs.FRACTION, [1e-9, 0.999999], [0, 1, 1.000001, -0.5]),
    (inputs.COUNT, [1, 52], [0, -1, 52.5, 52.0, True, "52"]),
    (inputs.BENDS, [0, 7], [-1, 2.5, 2.0, False]),
    (inputs.NUMBER, [-40, 0, 85.5], [math.inf, math.nan, "27", True]),
    (inputs.TEXT, ["lna"], ["", "  ", 3, ["lna"]]),
    (inputs.NAMES, [["VDD"], ["VDD", "VSS"]], [[], ["VDD", ""], ["VDD", 3], "VDD"]),
    (inputs.SWITCH, [True, False], [1, 0, "true"]),
    (inputs.NUMBERS, [{}, {"t0_dtemp": -10.15}], [{"t0_dtemp": "cold"}, {"t0_dtemp": math.nan}, [1.0]]),
    (inputs.one_of("tt", "ss"), ["tt", "ss"], ["TT", "st", 1, ["tt"]]),
])
def test_kind_takes_good_values_and_refuses_bad_ones(kind, good, bad):
    assert all(kind.holds(value) for value in good)
    assert not any(kind.holds(value) for value in bad)


KEYS = {"bias": {"ibias_ua": inputs.POSITIVE}, "bends": inputs.optional(inputs.BENDS)}


@pytest.mark.parametrize("table, message", [
    ({"bias": {"ibias_ua": 200, "ibias_typo": 1}}, r"x\.toml: \[bias\] has an unknown key ibias_typo \(the nearest known name is ibias_ua\)$"),
    ({"bias": {"ibias_ua": 200}, "bais": {}}, r"x\.toml has an unknown table \[bais\] \(the nearest known name is bias\)$"),
    ({"bias": {"ibias_ua": 200}, "zzz": 1}, r"x\.toml has an unknown key zzz \(the known names are bias and bends\)$"),
    ({"bias": {}}, r"x\.toml: \[bias\] has no key ibias_ua, which must be a number above zero$"),
    ({}, r"x\.toml has no table \[bias\]$"),
    ({"bias": 200}, r"x\.toml: bias = 200 must be a table$"),
    ({"bias": {"ibias_ua": 0}}, r"x\.toml: \[bias\] ibias_ua = 0 must be a number above zero$"),
    ({"bias": {"ibias_ua": 200}, "bends": -1}, r"x\.toml: bends = -1 must be a whole number of at least zero$"),
])
def test_check_names_file_table_and_key(table, message):
    with pytest.raises(netlist.NetlistError, match=f"^design file {message}"):
        inputs.check(table, KEYS, "x.toml", "design", netlist.NetlistError)


def test_check_takes_a_table_without_its_optional_key():
    assert inputs.check({"bias": {"ibias_ua": 200}}, KEYS, "x.toml", "design", netlist.NetlistError)


def test_check_leaves_other_keys_where_they_are_allowed():
    assert inputs.check({"bias": {"ibias_ua": 200}, "about": "text"}, KEYS, "x.toml", "design", netlist.NetlistError, others=True)


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nvoltage = 1.2\n', r"\[\[corner\]\] tt has an unknown key voltage"),
    ('[[corner]]\nname = "tt"\nprocess = "typical"\nvdd = 1.2\ntemp = 27\n', r'\[\[corner\]\] tt process = "typical" must be one of "tt"'),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n' * 2, r"has more than one \[\[corner\]\] named tt"),
    ('corner = 3\n', r"corner must be a list of tables"),
    ('[[spec]]\nname = "gain"\nfigure = "ac.gain"\nmin = 14\nsamples = 0\n', r"\[\[spec\]\] gain samples = 0 must be a whole number above zero"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=f"limits file {path}:? ?.*{message}"):
        spice.limits(path)


def test_limits_rows_keep_keys_that_are_signoffs():
    path = ROOT / LIMITS
    rows = spice.limits(path)["spec"]
    assert any("about" in row for row in rows)


# the command line on a copy

@pytest.fixture
def copy(tmp_path):
    """The package, its limits and the written cell and benches under a temporary folder, where `python -m ocobleed`
    takes them for its own."""
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "ocobleed", root / "ocobleed", ignore=shutil.ignore_patterns("__pycache__", "tables"))
    (root / "ocobleed" / "tables").mkdir()
    for table in (ROOT / "ocobleed" / "tables").iterdir():
        (root / "ocobleed" / "tables" / table.name).symlink_to(table)
    for folder in ("cells", "benches", "signoff"):
        shutil.copytree(ROOT / folder, root / folder)
    return root


def snapshot(root, stamps=True):
    found = {}
    for folder in WRITTEN:
        for path in sorted((root / folder).rglob("*")):
            if path.is_file():
                found[path.relative_to(root)] = (path.read_bytes(), path.stat().st_mtime_ns if stamps else None)
    return found


def command(root, *words):
    environment = dict(os.environ, PYTHONPATH=str(root))
    return subprocess.run([sys.executable, "-m", "ocobleed", *words], cwd=root, env=environment, capture_output=True,
                          text=True, timeout=600)


def refused(root, words, start):
    """Runs the command on the copy and holds it to one line of error that starts as given, exit status 2, and no
    file written, in the copy or in the project."""
    committed, before = snapshot(ROOT, stamps=False), snapshot(root)
    done = command(root, *words)
    assert done.returncode == 2, done.stderr
    assert "Traceback" not in done.stderr
    assert len(done.stderr.splitlines()) == 1 and done.stderr.endswith("\n")
    assert done.stderr.startswith(f"error: {start}"), done.stderr
    assert snapshot(root) == before
    assert snapshot(ROOT, stamps=False) == committed
    return done.stderr


@pytest.mark.parametrize("patch, words, start", [
    ("choices_unknown_key", ["size", "lna"], "choices file {root}/" + CHOICES + ": [stage] has an unknown key m1_finngers ("),
    ("choices_string_current", ["size", "lna"], "choices file {root}/" + CHOICES + ': [bias] ibias_ua = "two hundred" must be a number above zero'),
    ("choices_negative_current", ["size", "lna"], "choices file {root}/" + CHOICES + ": [bias] ibleed_lp_ua = -5 must be a number above zero"),
    ("choices_fractional_fingers", ["size", "lna"], "choices file {root}/" + CHOICES + ": [stage] m1_fingers_start = 52.5 must be a whole number above zero"),
    ("choices_garbled", ["size", "lna"], "choices file {root}/" + CHOICES + " is not valid TOML: "),
    ("design_unknown_key", ["write"], "design file {root}/" + DESIGN + ": [bias] has an unknown key ibleed_typo_ua ("),
    ("design_string_current", ["write"], "design file {root}/" + DESIGN + ': [bias] ibleed_ln_ua = "180 uA" must be a number above zero'),
    ("design_negative_current", ["write"], "design file {root}/" + DESIGN + ": [bias] ibias_ua = -200 must be a number above zero"),
    ("design_fractional_fingers", ["write"], "design file {root}/" + DESIGN + ": [device.M6] fingers = 16.5 must be a whole number above zero"),
    ("design_garbled", ["write"], "design file {root}/" + DESIGN + " is not valid TOML: "),
    ("design_unknown_key", ["run", "--corner", "tt"], "design file {root}/" + DESIGN + ": [bias] has an unknown key ibleed_typo_ua ("),
    ("limits_string_supply", ["size", "lna"], "limits file {root}/" + LIMITS + ': [[corner]] slow vdd = "1.08 V" must be a number above zero'),
])
def test_bad_entry_is_refused_in_one_line(copy, patch, words, start):
    faults.apply_patch(CASES / f"{patch}.patch", copy)
    refused(copy, words, start.format(root=copy))


@pytest.mark.parametrize("path, words, start", [
    (CHOICES, ["size", "lna"], "choices file {root}/" + CHOICES + " does not exist"),
    (DESIGN, ["write"], "design file {root}/" + DESIGN + " does not exist"),
    (LIMITS, ["size", "lna"], "limits file {root}/" + LIMITS + " does not exist"),
])
def test_missing_file_is_refused_in_one_line(copy, path, words, start):
    (copy / path).unlink()
    refused(copy, words, start.format(root=copy))


def test_garbled_device_table_is_refused_in_one_line(copy):
    table = copy / "ocobleed" / "tables" / "sg13_lv_nmos_tt_27c.csv"
    lines = table.read_text().splitlines()
    table.unlink()
    first = next(number for number, line in enumerate(lines) if line and line[0].isdigit())
    cells = lines[first].split(",")
    cells[devices.COLUMNS.index("gm_s")] = "garbled"
    lines[first] = ",".join(cells)
    table.write_text("\n".join(lines) + "\n")
    refused(copy, ["size", "lna"], f"device table {table}: line {first + 1}, column gm_s: 'garbled' is not a finite number")


def test_proof_before_any_signoff_run_is_refused_in_one_line(copy):
    said = refused(copy, ["proof"], "no schematic noise run at tt, slow, fast, ")
    assert f"in {copy}/build/signoff/schematic" in said


def test_output_in_a_missing_folder_is_refused_before_sizing(copy):
    output = copy / "absent" / "lna.toml"
    refused(copy, ["size", "lna", "--output", str(output)], f"the folder {output.parent} of the output file {output} does not exist")


def test_unknown_corner_is_refused_before_anything_is_written(copy):
    refused(copy, ["run", "--corner", "nocorner"], f"limits file {copy}/{LIMITS} has no corner 'nocorner'")


def test_fault_in_the_code_keeps_its_traceback(copy):
    faults.apply_patch(CASES / "size_divides_by_zero.patch", copy)
    done = command(copy, "size", "lna")
    assert done.returncode == 1
    assert "Traceback" in done.stderr and done.stderr.rstrip().endswith("ZeroDivisionError: division by zero")
