import pytest

from harness import written_instance
from ocobleed import devices, netlist, spice

BOLTZMANN = 1.380649e-23


def operating_point(model, instance, vgs, vds, corner, folder):
    sign = -1 if model == "sg13_lv_pmos" else 1
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "one_device.sp"
    deck.write_text(f"* one {model} at VGS = {vgs:.6f} V, VDS = {vds:.6f} V\n"
                    f"VD D 0 {sign * vds:.6f}\nVG G 0 {sign * vgs:.6f}\nXM D G 0 0 {instance}\n"
                    f".control\nop\nlet id = abs(i(vd))\nlet gm = @n.xm.n{model}[gm]\nprint id gm\n.endc\n.end\n")
    return spice.run(deck, corner, folder / "run")


@pytest.mark.parametrize("model", netlist.MOS)
@pytest.mark.parametrize("fingers", [2, 12])
@pytest.mark.parametrize("corner_name", ["tt", "slow"])
def test_table_agrees_with_the_written_instance(model, fingers, corner_name, corners, tmp_path):
    instance, length = written_instance(model, fingers)
    point = devices.lookup(model, corners[corner_name], 11.0, length, 0.55, fingers=fingers)

    simulated = operating_point(model, instance, point.vgs, 0.55, corners[corner_name], tmp_path)

    assert simulated["id"] == pytest.approx(point.id, rel=0.05), f"{instance} at VGS = {point.vgs:.4f} V"
    assert simulated["gm"] == pytest.approx(point.gm, rel=0.05)


def test_drain_noise_of_a_common_source_stage(corners, tmp_path):
    # The load is noiseless (noisy=0), so the output noise is the transistor's drain noise current times the output
    # resistance, R in parallel with 1/gds. At 1 GHz the model's gate resistance adds a few percent and the pole of
    # the drain capacitance takes a few percent away.
    corner, fingers, length, vds, vdd = corners["slow"], 4, 0.2, 0.45, 1.08
    point = devices.lookup("sg13_lv_nmos", corner, 10.0, length, vds, fingers=fingers)
    load = (vdd - vds) / point.id
    output_resistance = 1 / (1 / load + point.gds)
    predicted = 4 * BOLTZMANN * (corner.temp + 273.15) * point.gamma_over_alpha * point.gm * output_resistance ** 2

    deck = tmp_path / "common_source.sp"
    deck.write_text(f"* common-source stage with a noiseless resistor load\n"
                    f"VS S 0 {vdd}\nRL S D {load:.6g} noisy=0\nVG G 0 {point.vgs:.6f} ac 1\n"
                    f"XM D G 0 0 sg13_lv_nmos w={5 * fingers}u l={length}u ng={fingers}\n"
                    f".control\nop\nlet vds = v(d)\nprint vds\nnoise v(d) vg lin 1 1e9 1e9\nsetplot noise1\n"
                    f"let density = onoise_spectrum^2\nprint density\n.endc\n.end\n")
    simulated = spice.run(deck, corner, tmp_path / "run")

    assert simulated["vds"] == pytest.approx(vds, abs=0.02)
    assert simulated["density"] == pytest.approx(predicted, rel=0.10)


@pytest.mark.parametrize("model", netlist.MOS)
@pytest.mark.parametrize("length", [0.15, 0.22, 0.35, 0.6])
def test_lookup_between_lengths_agrees_with_one_finger(model, length, corners, tmp_path):
    point = devices.lookup(model, corners["tt"], 12.0, length, 0.45)

    simulated = operating_point(model, f"{model} w=5u l={length}u ng=1", point.vgs, 0.45, corners["tt"], tmp_path)

    assert simulated["id"] == pytest.approx(point.id, rel=0.02)
    assert simulated["gm"] == pytest.approx(point.gm, rel=0.02)
