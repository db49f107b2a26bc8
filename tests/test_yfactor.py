import math

import pytest

from harness import kelvin, patched_bench, run_standin
from ocobleed import netlist, noise, spice

HOT_K = netlist.YFACTOR["hot_k"]
SOURCE_OHM = 50.0


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("yfactor")
    design = netlist.load_design()
    [deck] = netlist.write_benches(design, folder, ["yfactor"])
    return deck, netlist.write_cell(design, folder)


# a 50 ohm source into a shunt resistor and noiseless amplifiers

@pytest.mark.parametrize("corner, shunt", [("tt", 50.0), ("tt", 100.0), ("slow", 300.0)])
def test_y_factor_of_a_shunt_resistor(bench, corners, tmp_path, corner, shunt):
    deck, _ = bench
    figures = run_standin(deck, "noise_shunt.spice", corners[corner], tmp_path, standin_rp=shunt)
    added = kelvin(corners[corner]) * SOURCE_OHM / shunt
    y = (HOT_K + added) / (290 + added)
    assert figures["enr_db"] == pytest.approx(10 * math.log10((HOT_K - 290) / 290), abs=1e-4)
    assert figures["enr_db"] == pytest.approx(noise.enr_db(HOT_K), abs=1e-4)
    for band in ("l1", "l2"):
        assert figures[f"y_{band}_db"] == pytest.approx(10 * math.log10(y), abs=0.01)
        assert figures[f"nf_y_{band}_db"] == pytest.approx(10 * math.log10(1 + added / 290), abs=0.01)
        assert figures[f"nf_y_{band}_db"] == pytest.approx(noise.noise_figure_y_db(figures["enr_db"], figures[f"y_{band}_db"]), abs=1e-3)


def test_y_is_well_above_one_on_the_design(bench, corners, tmp_path):
    deck, cell = bench
    figures = spice.run(deck, corners["tt"], tmp_path / "run", cells=[cell])
    for band in ("l1", "l2"):
        assert figures[f"y_{band}_db"] > 6
        assert abs(figures[f"nf_y_diff_{band}_db"]) < 0.1


# broken runs fail

@pytest.mark.parametrize("patch, shown, message", [
    ("yfactor_hot_equal.patch", "dtemp={t0_dtemp}\nCB", "Y at l1 is below 1 dB"),
    ("yfactor_swapped.patch", "RS SOURCE RFIN_S 50 dtemp={t0_dtemp + 4600}", "Y at l1 is below 1 dB"),
    ("yfactor_missing_run.patch", "alter rh = 50\nlet y_l1_db", "Y at l1 is below 1 dB"),
    ("yfactor_garbled.patch", "- 1)\n  let nf_y_diff_l1_db", "RHS .* invalid")])
def test_broken_y_factor_runs_fail(bench, corners, tmp_path, patch, shown, message):
    deck, cell = bench
    broken = patched_bench(deck, patch, tmp_path / "deck")
    assert shown in broken.read_text()
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(broken, corners["tt"], tmp_path / "run", cells=[cell])
