import math
import os
import re

import pytest

from harness import CASES, ROOT, draw_cases, klayout

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
RULES = ROOT / "layout" / "rules.py"
CASE_NAMES = ["good", "good_shifted", "tap_gap", "metal_gap", "wrong_device", "ring_part", "floating_ring",
              "uncontacted_ring", "pair_x_two", "pair_x_minus_two", "pair_x_one", "pair_y_two", "pair_y_minus_two",
              "pair_y_one", "no_left_dummy", "no_right_dummy", "far_left_dummy", "floating_dummy", "tie_at_limit",
              "tie_past_limit", "tie_diagonal", "tie_diagonal_past", "far_left_farther", "far_right_farther",
              "inside_wide_ring", "no_tie", "no_n_activ"]
RULE_NAMES = ["guard_ring", "centroid", "dummies", "substrate_ties"]
BOX = r"\((-?[\d.]+), (-?[\d.]+)\)-\((-?[\d.]+), (-?[\d.]+)\) um"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_cases(CASES / "rules_layout.py", CASE_NAMES, tmp_path_factory.mktemp("rules_cases"))


@pytest.fixture(scope="module")
def checked(drawn, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules_checked")
    found = {}

    def run(case):
        if case not in found:
            found[case] = check(drawn(case), folder)
        return found[case]
    return run


@pytest.fixture(scope="module")
def lna(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules_lna")
    gds = folder / "lna.gds"
    done = klayout(ROOT / "layout" / "lna.py", folder, kit=KIT, netlist=ROOT / "cells" / "lna.spice", gds=gds)
    assert done.returncode == 0, done.stdout + done.stderr
    return gds


def check(gds, folder, **labels):
    return klayout(RULES, folder, gds=gds, **labels)


def failures(done):
    return [line for line in done.stdout.splitlines() if ": pass, " not in line]


def slot_across_ring(gds, passed, folder):
    """The layout with a 5 nm slot cut through every layer across the left side of the ring that a passing
    run reported."""
    ring = [float(value) for value in re.search(r"ring at " + BOX, passed).groups()]
    hole = [float(value) for value in re.search(r"inner edge at " + BOX, passed).groups()]
    middle = round((hole[1] + hole[3]) / 2 / 0.005) * 0.005
    cut = folder / f"slot_{gds.name}"
    slot = f"{ring[0] - 0.1:.3f},{middle:.3f},{hole[0]:.3f},{middle + 0.005:.3f}"
    done = klayout(CASES / "cut_slot.py", folder, gds=gds, out=cut, slot=slot)
    assert done.returncode == 0, done.stdout + done.stderr
    return cut


# drawn cases

@pytest.mark.parametrize("case", ["good", "good_shifted", "pair_x_one", "pair_y_one", "tie_at_limit", "tie_diagonal"])
def test_a_good_case_passes(checked, case):
    done = checked(case)
    assert done.returncode == 0, done.stdout + done.stderr
    assert [line.split(":")[0] for line in done.stdout.splitlines()] == RULE_NAMES
    assert failures(done) == []


@pytest.mark.parametrize("case, said", [
    ("tap_gap", "guard_ring: no closed tap ring around the transistor on RFIN, gap in the tap at "
                "(-2.100, 1.000)-(-1.500, 1.005) um"),
    ("metal_gap", "guard_ring: the Metal1 over the tap ring is not closed around the transistor on RFIN, gap at "
                  "(-2.050, 1.000)-(-1.550, 1.005) um"),
    ("wrong_device", "guard_ring: the closed tap ring does not enclose the transistor on RFIN, ring at "
                     "(-18.100, -1.800)-(-9.600, 4.400) um"),
    ("ring_part", "guard_ring: the closed tap ring does not enclose the whole transistor on RFIN, ring at "
                  "(-2.100, -1.800)-(6.400, 4.400) um"),
    ("floating_ring", "guard_ring: the tap ring is not tied to VSS but to an unlabelled net, ring at "),
    ("uncontacted_ring", "guard_ring: the tap ring carries no contacts, ring at "),
    ("pair_x_two", "centroid: the gate centroids of OUTP and OUTN differ by 0.0100 um in x and 0.0000 um in y, "),
    ("pair_x_minus_two", "centroid: the gate centroids of OUTP and OUTN differ by -0.0100 um in x and 0.0000 um in y"),
    ("pair_y_two", "centroid: the gate centroids of OUTP and OUTN differ by 0.0000 um in x and 0.0100 um in y, "),
    ("pair_y_minus_two", "centroid: the gate centroids of OUTP and OUTN differ by 0.0000 um in x and -0.0100 um in y"),
    ("no_left_dummy", "dummies: no dummy at the left end of the pair, the nearest gate beyond it is 17.000 um "),
    ("no_right_dummy", "dummies: no dummy at the right end of the pair, no gate lies beyond it in its row, "),
    ("far_left_dummy", "dummies: no dummy at the left end of the pair, the nearest gate beyond it is 2.005 um "),
    ("floating_dummy", "dummies: the gate at the left end is not a dummy, its poly is on an unlabelled net, "),
    ("tie_past_limit", "substrate_ties: N+ Activ lies more than 20 um from a substrate tie in one place, the farthest "
                       "20.005 um from one, at (60.000, 20.504)-(61.000, 20.505) um"),
    ("tie_diagonal_past", "substrate_ties: N+ Activ lies more than 20 um from a substrate tie in one place, "
                          "the farthest 20.00"),
    ("far_left_farther", "substrate_ties: N+ Activ lies more than 20 um from a substrate tie in 2 places, the farthest "
                         "23.000 um from one, at (60.000, 23.499)-(61.000, 23.500) um"),
    ("far_right_farther", "substrate_ties: N+ Activ lies more than 20 um from a substrate tie in 2 places, the farthest "
                          "23.000 um from one, at (70.000, 23.499)-(71.000, 23.500) um"),
    ("inside_wide_ring", "substrate_ties: N+ Activ lies more than 20 um from a substrate tie in one place, the farthest "
                         "29.400 um from one, at "),
    ("no_n_activ", "substrate_ties: no N+ Activ outside NWell in the layout"),
])
def test_a_faulty_case_fails_with_one_line(checked, case, said):
    done = checked(case)
    assert done.returncode == 1, done.stdout + done.stderr
    assert len(failures(done)) == 1, done.stdout
    assert failures(done)[0].startswith(said), done.stdout


# hand calculation from the drawn coordinates: the input transistor's Activ spans (0, 0)-(4, 2) um, and the
# ring's hole spans (-1.5, -1.2)-(5.8, 3.8) um, moved by (0.5, -0.5) um in good_shifted
@pytest.mark.parametrize("case, least", [
    ("good", min(0.0 - (-1.5), 5.8 - 4.0, 0.0 - (-1.2), 3.8 - 2.0)),
    ("good_shifted", min(0.0 - (-1.5 + 0.5), 5.8 + 0.5 - 4.0, 0.0 - (-1.2 - 0.5), 3.8 - 0.5 - 2.0)),
])
def test_the_enclosure_is_the_least_distance_to_the_ring(checked, case, least):
    done = checked(case)
    enclosure = float(re.search(r"guard_ring: pass, enclosure ([\d.]+) um", done.stdout).group(1))
    assert enclosure == pytest.approx(least, abs=0.0005)


# hand calculation from the drawn coordinates: the bar's top edge lies at y = 0.5 um and the far block's top edge
# 20 um above it, the diagonal block's far corner lies (11.997, 15.996) um from the bar's corner, and the pair row's
# top edge lies at y = 2 um over the strip whose top edge is at y = -2.4 um. The corners of the circle that the
# rule grows the ties with lie inside it, so an oblique distance can read up to 3 nm long and never short.
@pytest.mark.parametrize("case, farthest, slack", [
    ("tie_at_limit", 20.5 - 0.5, 0.0),
    ("tie_past_limit", 20.505 - 0.5, 0.0),
    ("tie_diagonal", math.hypot(11.997, 15.996), 0.003),
    ("tie_diagonal_past", math.hypot(12.003, 16.004), 0.003),
    ("good", 2.0 - (-2.4), 0.0),
])
def test_the_farthest_part_is_the_distance_to_the_nearest_tie(checked, case, farthest, slack):
    done = checked(case)
    reach = float(re.search(r"substrate_ties: .* the farthest ([\d.]+) um from one", done.stdout).group(1))
    assert farthest - 0.0005 <= reach <= farthest + slack + 0.0005


def test_a_layout_without_a_substrate_tie_fails(checked):
    done = checked("no_tie")
    assert done.returncode == 1
    said = "substrate_ties: no substrate tie in the layout, N+ Activ at (0.000, 0.000)-(27.800, 2.000) um"
    assert said in failures(done)


def test_a_slot_across_the_drawn_ring_fails(drawn, checked, tmp_path):
    done = check(slot_across_ring(drawn("good"), checked("good").stdout, tmp_path), tmp_path)
    assert done.returncode == 1
    assert failures(done) == ["guard_ring: no closed tap ring around the transistor on RFIN, gap in the tap at "
                              "(-2.100, 1.300)-(-1.500, 1.305) um"]


# bad input

def bad_input(kind, tmp_path, drawn):
    path = tmp_path / f"{kind}.gds"
    if kind == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream\n")
    elif kind == "truncated":
        whole = drawn("good").read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    return path


@pytest.mark.parametrize("kind, said", [
    ("missing", "no such file"),
    ("garbled", "not a readable layout ("),
    ("truncated", "not a readable layout ("),
])
def test_a_missing_or_garbled_gds_fails(drawn, tmp_path, kind, said):
    gds = bad_input(kind, tmp_path, drawn)
    done = check(gds, tmp_path)
    assert done.returncode == 2
    assert not any(line.startswith(tuple(RULE_NAMES)) for line in done.stdout.splitlines())
    assert done.stderr.startswith(f"error: {gds}: {said}")
    assert len(done.stderr.splitlines()) == 1


@pytest.mark.parametrize("role", ["input", "ground", "first", "second"])
def test_a_missing_label_fails(drawn, tmp_path, role):
    gds = drawn("good")
    done = check(gds, tmp_path, **{role: "NOPE"})
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr == f"error: {gds}: no label NOPE on a pin layer of the top cell\n"


# the LNA

def test_the_lna_passes(lna, tmp_path):
    done = check(lna, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert failures(done) == []


def test_a_slot_across_the_lna_ring_fails(lna, tmp_path):
    passed = check(lna, tmp_path)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    done = check(slot_across_ring(lna, passed.stdout, tmp_path), tmp_path)
    assert done.returncode == 1
    assert any(line.startswith("guard_ring: no closed tap ring around the transistor on RFIN")
               for line in failures(done)), done.stdout
