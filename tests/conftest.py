import types

import pytest

from harness import CASES, patched_bench
from ocobleed import netlist, spice


@pytest.fixture(scope="session")
def corners():
    return spice.corners()


@pytest.fixture(scope="session")
def written(tmp_path_factory):
    """The cell and the benches as the writer writes them now from the design file."""
    folder = tmp_path_factory.mktemp("written")
    design = netlist.load_design()
    cell = netlist.write_cell(design, folder)
    benches = {path.stem: path for path in netlist.write_benches(design, folder)}
    return types.SimpleNamespace(design=design, cell=cell, benches=benches)


@pytest.fixture(scope="session")
def slow_loop_run(corners, tmp_path_factory):
    """Figures of the stability bench at tt on the slow-loop case, and the folder of the raw files that
    stability_raw.patch makes the bench write. The writes change no figure."""
    folder = tmp_path_factory.mktemp("slow_loop")
    design = netlist.load_design(CASES / "slow_loop.toml")
    cell = netlist.write_cell(design, folder)
    [bench] = netlist.write_benches(design, folder, ["stability"])
    deck = patched_bench(bench, "stability_raw.patch", folder / "deck")
    return spice.run(deck, corners["tt"], folder / "run", cells=[cell]), folder / "run"
