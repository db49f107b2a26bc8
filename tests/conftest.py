import types

import pytest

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
