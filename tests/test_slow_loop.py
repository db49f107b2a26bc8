import pytest

from harness import CASES
from ocobleed import lna, netlist, spice

CHANGED = {"RD1": 10e3, "RD2": 20e3, "RG2": 15e3, "CD": 10e-12, "CF": 2e-12, "CG2": 1e-12}


@pytest.fixture(scope="module")
def design():
    return netlist.load_design(CASES / "slow_loop.toml")


@pytest.fixture(scope="module")
def slow_loop(slow_loop_run):
    return slow_loop_run[0]


def test_slow_loop_case_is_the_design_but_for_six_devices(design):
    original = netlist.load_design()
    assert {key: value for key, value in design.items() if key not in ("device", "path")} == \
        {key: value for key, value in original.items() if key not in ("device", "path")}
    assert design["device"].keys() == original["device"].keys()
    assert {name for name in design["device"] if design["device"][name] != original["device"][name]} == set(CHANGED)


def test_slow_loop_case_has_the_values_it_names(design, corners, tmp_path):
    lines, resistors, capacitors = [], [], []
    for name, _, model, parameters in netlist.instances(netlist.render(design)):
        if name[1:] not in CHANGED:
            continue
        words = " ".join(f"{key}={value}" for key, value in parameters.items())
        if model == "rppd":
            lines.append(f"V{name} {name} 0 dc 0.5\n{name} {name} 0 0 {model} {words}")
            resistors += [f"let {name} = -0.5 / i(v{name})", f"print {name}"]
        else:
            lines.append(f"V{name} {name} 0 dc 0 ac 1\n{name} {name} 0 {model} {words}")
            capacitors += [f"let {name} = imag(-i(v{name})) / (2 * pi * 1e6)", f"print {name}"]
    control = ["op", *resistors, "ac lin 1 1e6 1e6", *capacitors]
    deck = tmp_path / "values.sp"
    deck.write_text("* the changed devices alone\n" + "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    values = spice.run(deck, corners["tt"], tmp_path / "run")
    for name, wanted in CHANGED.items():
        assert values[f"x{name.lower()}"] == pytest.approx(wanted, rel=0.02), name


def test_slow_loop_rings_longest_in_a_microsecond_window(slow_loop, record_property):
    rings = {name: value for name, value in slow_loop.items() if name.startswith("ring_") and name != "ring_ratio"}
    greatest = max(rings, key=rings.get)
    ghz = max(value for name, value in rings.items() if "_ghz_" in name)
    measured = (f"{greatest} = {rings[greatest]:.4f} (ring_ratio {slow_loop['ring_ratio']:.4f}), "
                f"greatest in the 5 ns windows {ghz:.4f}")
    record_property("slow_loop", measured)
    print(measured)
    assert "_mhz_" in greatest, measured
    assert slow_loop["ring_ratio"] == rings[greatest], measured


def test_slow_loop_fails_the_stability_row(slow_loop):
    [row] = lna.limit_bounds(figures={"stability.ring_ratio"})
    assert slow_loop["ring_ratio"] > row.high == 0.5, slow_loop["ring_ratio"]
