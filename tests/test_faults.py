import math
import shutil

import pytest

from harness import ROOT
from ocobleed import faults, lna, netlist

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def touched(patch):
    return [line[6:].strip() for line in patch.read_text().splitlines() if line.startswith("+++ b/")]


def test_every_fault_entry_has_its_patch():
    found = faults.entries()
    assert {fault.patch.name for fault in found} == {patch.name for patch in PATCHES}
    assert {fault.name for fault in found} == {"quarter_bleed_nf", "quarter_bleed_gain", "wide_converter",
                                                "wide_pair_device", "wide_pair_device_m7", "shorted_feedback", "cut_spacing",
                                                "no_guard_ring", "wide_pair_device_phase", "no_row_tie"}


@pytest.mark.parametrize("keys", ['fails = "lvs"\ncommand = "make rules"', ""], ids=["both", "neither"])
def test_fault_with_both_or_neither_catcher_fails(tmp_path, keys):
    config = tmp_path / "lna.toml"
    config.write_text(f'[[fault]]\nname = "odd"\npatch = "tests/faults/no_guard_ring.patch"\n{keys}\n')
    with pytest.raises(faults.FaultError, match="odd must name either fails or command"):
        faults.entries(config)


def test_fault_caught_by_a_command_names_it():
    fault = next(fault for fault in faults.entries() if fault.name == "no_guard_ring")
    assert fault.fails == "`make rules`"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_cleanly_to_a_fresh_copy(patch, tmp_path):
    files = touched(patch)
    assert files
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    faults.apply_patch(patch, tmp_path)
    for name in files:
        assert (tmp_path / name).read_text() != (ROOT / name).read_text()


# patch application

ORIGINAL = "".join(f"line {number}\n" for number in range(1, 21))
CHANGE = """Deliberate test bug of a made-up file.
--- a/plain.txt
+++ b/plain.txt
@@ -9,5 +9,5 @@
 line 9
 line 10
-line 11
+line eleven
 line 12
 line 13
"""


def copy_with(tmp_path, text):
    (tmp_path / "plain.txt").write_text(text)
    patch = tmp_path / "change.patch"
    patch.write_text(CHANGE)
    return patch


def test_patch_at_its_own_lines_applies(tmp_path):
    faults.apply_patch(copy_with(tmp_path, ORIGINAL), tmp_path)
    assert "line eleven\nline 12\n" in (tmp_path / "plain.txt").read_text()


def test_patch_that_would_land_at_an_offset_fails(tmp_path):
    patch = copy_with(tmp_path, "line 0\n" * 3 + ORIGINAL)
    with pytest.raises(faults.FaultError, match="offset"):
        faults.apply_patch(patch, tmp_path)


def test_stale_patch_fails(tmp_path):
    patch = copy_with(tmp_path, ORIGINAL.replace("line 12\n", "line twelve\n"))
    with pytest.raises(faults.FaultError, match="does not apply"):
        faults.apply_patch(patch, tmp_path)
    assert "line 11\n" in (tmp_path / "plain.txt").read_text()


def test_patch_of_a_missing_file_fails(tmp_path):
    patch = copy_with(tmp_path, ORIGINAL)
    (tmp_path / "plain.txt").unlink()
    with pytest.raises(faults.FaultError, match="does not apply"):
        faults.apply_patch(patch, tmp_path)


@pytest.mark.parametrize("text", ["Deliberate test bug with no hunks.\n", CHANGE.replace("@@ -9,5 +9,5 @@", "@@ nine @@")])
def test_garbled_patch_fails(tmp_path, text):
    (tmp_path / "plain.txt").write_text(ORIGINAL)
    patch = tmp_path / "garbled.patch"
    patch.write_text(text)
    with pytest.raises(faults.FaultError):
        faults.apply_patch(patch, tmp_path)
    assert (tmp_path / "plain.txt").read_text() == ORIGINAL


def test_missing_patch_fails(tmp_path):
    with pytest.raises(faults.FaultError, match="does not exist"):
        faults.apply_patch(tmp_path / "gone.patch", tmp_path)


# prediction code

BOUND = lna.Bound("nf_l1", "noise.nf_l1_db", high=5.0)


@pytest.mark.parametrize("faulted, caught", [(4.999, False), (5.0, False), (5.001, True)])
def test_shift_just_inside_or_past_the_margin(faulted, caught):
    shift = faults.Shift("quarter_bleed_nf", "nf_l1", "slow", 4.7, faulted, BOUND)
    assert shift.margin == pytest.approx(0.3)
    assert shift.shift == pytest.approx(faulted - 4.7)
    assert shift.caught is caught


@pytest.mark.parametrize("faulted, caught", [(-0.499, False), (-0.501, True), (0.499, False), (0.501, True)])
def test_shift_of_a_row_with_two_bounds_in_both_senses(faulted, caught):
    bound = lna.Bound("imbalance_l1", "ac.imbalance_l1_db", low=-0.5, high=0.5)
    assert faults.Shift("wide_converter", "imbalance_l1", "tt", 0.1, faulted, bound).caught is caught


def test_layout_patch_leaves_the_design_alone(tmp_path):
    fault = faults.Fault("cut_spacing", ROOT / "tests" / "faults" / "cut_spacing.patch", "drc")
    assert faults.patched_design(fault, tmp_path) is None


def test_design_patch_changes_only_its_device(tmp_path):
    fault = faults.Fault("wide_converter", ROOT / "tests" / "faults" / "wide_converter.patch", "spec:imbalance_l1")
    design, patched = netlist.load_design(), faults.patched_design(fault, tmp_path)
    changed = {name for name in design["device"] if design["device"][name] != patched["device"][name]}
    assert changed == {"RL6"}
    assert patched["device"]["RL6"]["w_um"] == pytest.approx(1.2 * design["device"]["RL6"]["w_um"])


def test_missing_or_stale_patch_fails(tmp_path):
    with pytest.raises(faults.FaultError, match="does not exist"):
        faults.patched_design(faults.Fault("gone", tmp_path / "gone.patch", "spec:nf_l1"), tmp_path / "copy")
    stale = tmp_path / "stale.patch"
    stale.write_text((ROOT / "tests" / "faults" / "quarter_bleed.patch").read_text().replace("fingers = 64", "fingers = 65"))
    with pytest.raises(faults.FaultError, match="does not apply"):
        faults.patched_design(faults.Fault("stale", stale, "spec:nf_l1"), tmp_path / "copy")


def test_fault_of_an_unknown_row_fails():
    fault = faults.Fault("odd", ROOT / "tests" / "faults" / "wide_converter.patch", "spec:nokit_row")
    with pytest.raises(faults.FaultError, match="nokit_row"):
        faults.shifts(fault, {}, faults.row_bounds(), {})


@pytest.mark.parametrize("text, message", [
    ("[[fault]\n", "is not valid TOML"),
    ("[[fault]]\nfails = 'lvs'\n", "\\[\\[fault\\]\\] number 1 has no key patch"),
    ("[[fault]]\npatch = 'x.patch'\nfails = 3\n", "\\[\\[fault\\]\\] number 1 fails = 3 must be a string that is not empty"),
    ("fault = 'x'\n", "fault must be a list of tables"),
    ("include = 'x'\n", "has no \\[\\[fault\\]\\]")])
def test_garbled_configuration_fails(tmp_path, text, message):
    path = tmp_path / "lna.toml"
    path.write_text(text)
    with pytest.raises(faults.FaultError, match=message):
        faults.entries(path)


def test_row_bounds_hold_the_balance_rows():
    bounds = {bound.name: bound for bound in faults.row_bounds()}
    assert (bounds["imbalance_l1"].low, bounds["imbalance_l1"].high) == (-0.5, 0.5)
    assert bounds["nf_l1"].high == 5.0 and math.isinf(bounds["nf_l1"].low)
    assert "area" not in bounds
