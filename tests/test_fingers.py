import pytest

from harness import written_instance
from ocobleed import netlist, spice

FINGER_UM = 5.0
TOLERANCE = 0.05

BENCH = {
    "sg13_lv_nmos": ("VD D 0 0.6\nVG G 0 0.6\nXM D G 0 0 {instance}\n", "-i(vd)"),
    "sg13_lv_pmos": ("VS S 0 1.2\nVD D 0 0.6\nVG G 0 0.6\nXM D G S S {instance}\n", "i(vd)"),
}


@pytest.fixture(scope="module")
def corner():
    return spice.corners()["tt"]


def drain_current(model, instance, corner, folder):
    body, current = BENCH[model]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "one_device.sp"
    deck.write_text(f"* one {model} at VGS = VDS = 0.6 V\n{body.format(instance=instance)}"
                    f".control\nop\nlet id = {current}\nprint id\n.endc\n.end\n")
    value = spice.run(deck, corner, folder / "run")["id"]
    assert value > 1e-6, f"{instance} is off at this bias ({value:g} A)"
    return value


@pytest.mark.parametrize("model", netlist.MOS)
@pytest.mark.parametrize("fingers", [2, 12])
def test_written_instance_agrees_with_single_fingers(model, fingers, corner, tmp_path):
    instance, length = written_instance(model, fingers)
    written = drain_current(model, instance, corner, tmp_path / "written")

    reference = drain_current(model, f"{model} w={FINGER_UM:g}u l={length:g}u ng=1 m={fingers}", corner, tmp_path / "reference")

    assert abs(written / reference - 1) < TOLERANCE, (f"{instance}: {written * 1e6:.2f} uA against "
                                                      f"{reference * 1e6:.2f} uA from {fingers} fingers of 5 um")


# A 10 um pmos drawn as one finger is within 1% of two 5 um fingers at this bias, so it makes no case here.
@pytest.mark.parametrize("model, fingers", [("sg13_lv_nmos", 2), ("sg13_lv_nmos", 12), ("sg13_lv_pmos", 12)])
def test_one_wide_finger_does_not_agree(model, fingers, corner, tmp_path):
    _, length = written_instance(model, fingers)
    width = FINGER_UM * fingers
    wide = drain_current(model, f"{model} w={width:g}u l={length:g}u ng=1", corner, tmp_path / "wide")

    reference = drain_current(model, f"{model} w={FINGER_UM:g}u l={length:g}u ng=1 m={fingers}", corner, tmp_path / "reference")

    assert abs(wide / reference - 1) > TOLERANCE, (f"one finger of {width:g} um: {wide * 1e6:.2f} uA against "
                                                   f"{reference * 1e6:.2f} uA from {fingers} fingers of 5 um")
