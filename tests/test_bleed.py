import math

import pytest

from harness import patched_bench
from ocobleed import checks, spice

VDD = 1.2


@pytest.fixture(scope="module")
def devices(written, corners, tmp_path_factory):
    return spice.run(written.benches["devices"], corners["tt"], tmp_path_factory.mktemp("devices"), cells=[written.cell])


@pytest.mark.parametrize("mode", ["ln", "lp"])
def test_bleed_mirror_conducts(devices, corners, mode):
    ratio = checks.bleed_conducts(devices, corners["tt"].vdd, mode)
    assert 0.8 <= ratio <= 1.25


def test_reversed_ibleed_fails(written, corners, tmp_path):
    deck = patched_bench(written.benches["devices"], "reversed_ibleed.patch", tmp_path / "deck")
    assert "\nIBLEED VDD IBLEED 180u\n" in deck.read_text()
    figures = spice.run(deck, corners["tt"], tmp_path / "run", cells=[written.cell])

    with pytest.raises(checks.CheckError, match=r"V\(IBLEED\) = .* V in mode ln is within 0.2 V of VDD = 1.2 V"):
        checks.bleed_conducts(figures, corners["tt"].vdd, "ln")


# the check alone

def figures(ratio=1.0, pin=0.5, mode="ln"):
    return {f"bleed_ratio_{mode}": ratio, f"v_ibleed_{mode}": pin}


@pytest.mark.parametrize("ratio", [0.801, 1.0, 1.249])
@pytest.mark.parametrize("mode", ["ln", "lp"])
def test_check_passes_just_inside_the_ratio(ratio, mode):
    assert checks.bleed_conducts(figures(ratio, mode=mode), VDD, mode) == ratio


@pytest.mark.parametrize("ratio", [0.799, 1.251, 0.0])
@pytest.mark.parametrize("mode", ["ln", "lp"])
def test_check_fails_just_past_the_ratio(ratio, mode):
    with pytest.raises(checks.CheckError, match=f"the bleed current is {ratio:.3f} times N times IBLEED in mode {mode}"):
        checks.bleed_conducts(figures(ratio, mode=mode), VDD, mode)


def test_check_passes_just_inside_the_headroom():
    assert checks.bleed_conducts(figures(pin=VDD - 0.201), VDD) == 1.0


@pytest.mark.parametrize("pin", [VDD - 0.199, VDD, 2.1])
def test_check_fails_just_past_the_headroom(pin):
    with pytest.raises(checks.CheckError, match=r"V\(IBLEED\) = .* is within 0.2 V of VDD"):
        checks.bleed_conducts(figures(pin=pin), VDD)


@pytest.mark.parametrize("name", ["bleed_ratio_ln", "v_ibleed_ln"])
def test_check_fails_on_a_missing_figure(name):
    found = figures()
    del found[name]
    with pytest.raises(checks.CheckError, match=f"printed no figure {name}"):
        checks.bleed_conducts(found, VDD)


def test_check_fails_on_the_other_mode_s_figures():
    with pytest.raises(checks.CheckError, match="printed no figure"):
        checks.bleed_conducts(figures(mode="lp"), VDD, "ln")


@pytest.mark.parametrize("name", ["bleed_ratio_ln", "v_ibleed_ln"])
@pytest.mark.parametrize("value", [math.nan, math.inf, "0.5", None])
def test_check_fails_on_a_garbled_figure(name, value):
    found = figures()
    found[name] = value
    with pytest.raises(checks.CheckError, match="is not a finite number"):
        checks.bleed_conducts(found, VDD)
