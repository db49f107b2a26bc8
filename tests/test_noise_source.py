import math
import re

import pytest

from harness import patched_bench
from ocobleed import checks, spice


@pytest.fixture(scope="module")
def noise(written, corners, tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    return {name: spice.run(written.benches["noise"], corners[name], folder / name, cells=[written.cell])
            for name in ("tt", "slow")}


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_source_is_50_ohm_at_290_k(noise, corner):
    offsets = checks.source_is_50_ohm_at_290_k(noise[corner])
    assert set(offsets) == {"l1", "l2"}


def test_noiseless_source_fails(written, corners, tmp_path):
    deck = patched_bench(written.benches["noise"], "noiseless_source.patch", tmp_path / "deck")
    assert "dtemp={t0_dtemp + 0 * temper}" in deck.read_text()

    # ngspice leaves onoise_rs out for the B-source, so the bench stops before it prints the check's figures
    with pytest.raises((spice.SpiceError, checks.CheckError), match="onoise_rs|source_check"):
        figures = spice.run(deck, corners["tt"], tmp_path / "run", cells=[written.cell])
        checks.source_is_50_ohm_at_290_k(figures)


# the check alone

@pytest.mark.parametrize("offset", [0.099, -0.099, 0.0])
@pytest.mark.parametrize("band", ["l1", "l2"])
def test_check_passes_just_inside(band, offset):
    figures = {"source_check_l1_db": 0.0, "source_check_l2_db": 0.0, f"source_check_{band}_db": offset}
    assert checks.source_is_50_ohm_at_290_k(figures)[band] == offset


@pytest.mark.parametrize("offset", [0.101, -0.101, 0.15, -0.9])
@pytest.mark.parametrize("band", ["l1", "l2"])
def test_check_fails_just_past(band, offset):
    figures = {"source_check_l1_db": 0.0, "source_check_l2_db": 0.0, f"source_check_{band}_db": offset}
    with pytest.raises(checks.CheckError, match=re.escape(f"output noise at {band} is {offset:+.3f} dB from 50 ohm at 290 K")):
        checks.source_is_50_ohm_at_290_k(figures)


@pytest.mark.parametrize("band", ["l1", "l2"])
def test_check_fails_on_a_missing_figure(band):
    figures = {"source_check_l1_db": 0.0, "source_check_l2_db": 0.0}
    del figures[f"source_check_{band}_db"]
    with pytest.raises(checks.CheckError, match=f"printed no figure source_check_{band}_db"):
        checks.source_is_50_ohm_at_290_k(figures)


@pytest.mark.parametrize("value", [math.nan, -math.inf, math.inf, "0.0", None, True])
def test_check_fails_on_a_garbled_figure(value):
    with pytest.raises(checks.CheckError, match="is not a finite number"):
        checks.source_is_50_ohm_at_290_k({"source_check_l1_db": value, "source_check_l2_db": 0.0})


def test_check_fails_on_no_figures():
    with pytest.raises(checks.CheckError):
        checks.source_is_50_ohm_at_290_k({})
