import dataclasses
import math
import shutil
import subprocess

import numpy as np
import pytest

from harness import CASES, ROOT
from ocobleed import faults, lna, model, netlist

BENCHES = model.COMPARED_BENCHES


def decks(written, names=BENCHES):
    return {name: written.benches[name] for name in names}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model.compile_model(model.SOURCE, tmp_path_factory.mktemp("osdi") / "lna.osdi")


@pytest.fixture(scope="module")
def schematic(written, corners, tmp_path_factory):
    return model.run_benches(decks(written), [written.cell], corners["tt"], tmp_path_factory.mktemp("schematic"))


@pytest.fixture(scope="module")
def modelled(written, corners, compiled, tmp_path_factory):
    return model.run_benches(decks(written), [model.SUBCIRCUIT], corners["tt"], tmp_path_factory.mktemp("model"),
                             osdi=[compiled])


# the model against the schematic

@pytest.mark.parametrize("tolerance", model.TOLERANCES, ids=lambda tolerance: tolerance.figure)
def test_model_holds_the_schematic_s_figure(schematic, modelled, tolerance):
    [found] = model.compare(schematic, modelled, [tolerance])
    assert found.met, model.comparison_table([found])


def patched_model(patch, folder):
    """A copy of the committed model under folder/cells with a patch of tests/cases applied."""
    target = folder / "cells" / model.SOURCE.name
    target.parent.mkdir(parents=True)
    shutil.copy(model.SOURCE, target)
    faults.apply_patch(CASES / patch, folder)
    return target


GAINS = {f"ac.gain_phase_{mode}_{band}_deg" for mode in model.MODES for band in ("l1", "l2")}
NOISE = {f"noise.nf_{marked}{band}_db" for marked in ("", "lp_") for band in ("l1", "l2")}


@pytest.mark.parametrize("patch, benches, missed", [("model_swapped_outputs.patch", ("ac",), GAINS),
                                                    ("model_noiseless.patch", ("noise",), NOISE),
                                                    ("model_double_noise.patch", ("noise",), NOISE)])
def test_a_faulty_model_fails_the_comparison(written, corners, schematic, tmp_path, patch, benches, missed):
    source = patched_model(patch, tmp_path / "source")
    library = model.compile_model(source, tmp_path / "lna.osdi")
    faulty = model.run_benches(decks(written, benches), [model.SUBCIRCUIT], corners["tt"], tmp_path / "runs", osdi=[library])
    tolerances = [tolerance for tolerance in model.TOLERANCES if tolerance.figure.split(".")[0] in benches]
    found = {item.tolerance.figure: item for item in model.compare(schematic, faulty, tolerances)}
    assert missed <= {figure for figure, item in found.items() if not item.met}


def test_the_swapped_outputs_turn_the_gain_over(written, corners, schematic, tmp_path):
    source = patched_model("model_swapped_outputs.patch", tmp_path / "source")
    library = model.compile_model(source, tmp_path / "lna.osdi")
    faulty = model.run_benches(decks(written, ["ac"]), [model.SUBCIRCUIT], corners["tt"], tmp_path / "runs", osdi=[library])
    for figure in GAINS:
        [found] = model.compare(schematic, faulty, [model.Tolerance(figure, 1.0, "deg", angle=True)])
        assert abs(found.difference) == pytest.approx(180, abs=1)


def test_a_model_that_does_not_compile_fails(tmp_path):
    source = patched_model("model_undeclared.patch", tmp_path / "source")
    with pytest.raises(model.ModelError, match=r"openvaf failed on .*lna\.va"):
        model.compile_model(source, tmp_path / "lna.osdi")
    assert not (tmp_path / "lna.osdi").exists()


def test_a_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="openvaf is not on PATH"):
        model.compile_model(model.SOURCE, tmp_path / "lna.osdi")


def test_a_missing_model_fails(tmp_path):
    with pytest.raises(model.ModelError, match="does not exist"):
        model.compile_model(tmp_path / "lna.va", tmp_path / "lna.osdi")


def test_make_stops_without_openvaf():
    done = subprocess.run(["make", "-s", "-B", "build/osdi/lna.osdi", "OPENVAF=nokit-openvaf"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "nokit-openvaf is not installed on this machine" in done.stderr


# the committed model against the design

@pytest.fixture(scope="module")
def fresh(corners, tmp_path_factory):
    """The model written again from the design file, in a folder of its own."""
    folder = tmp_path_factory.mktemp("fresh")
    (folder / "cells").mkdir()
    design = netlist.load_design()
    paths, parameters, characterised = model.write(design, corners["tt"], folder / "runs", folder / "cells")
    return paths, parameters, characterised


def test_the_committed_model_is_what_the_generator_writes(fresh):
    _, parameters, _ = fresh
    assert model.stale(model.parameters_of(model.SOURCE), parameters) == [], "run `python -m ocobleed model`"


def test_the_committed_subcircuit_is_what_the_generator_writes(fresh):
    paths, _, _ = fresh
    written = {path.name: path.read_text() for path in paths}
    assert written[model.SUBCIRCUIT.name] == model.SUBCIRCUIT.read_text()


def test_the_fit_holds_every_function_within_a_percent_in_the_band(fresh):
    _, parameters, characterised = fresh
    errors = model.fit_errors(characterised, parameters)
    assert {key: band for key, (band, _) in errors.items() if band > 0.01} == {}


def test_a_changed_load_makes_the_model_stale(fresh, corners):
    _, parameters, characterised = fresh
    design = netlist.load_design()
    design["device"]["RL7"]["l_um"] *= 1.03
    changed = model.fit(characterised, design, corners["tt"])
    found = model.stale(parameters, changed)
    assert [line for line in found if line.startswith("r_load_n is")]


# comparison

def figures(**values):
    found = {}
    for key, value in values.items():
        bench, name = key.split("__")
        found.setdefault(bench, {})[name] = value
    return found


ABSOLUTE = model.Tolerance("ac.gain_ln_l1_db", 0.1, "dB")
RELATIVE = model.Tolerance("op.idd_ln_ma", 0.01, "mA", relative=True)
ANGLE = model.Tolerance("ac.gain_phase_ln_l1_deg", 1.0, "deg", angle=True)


@pytest.mark.parametrize("model_value, met", [(20.0999, True), (19.9001, True), (20.1001, False), (19.8999, False)])
def test_an_absolute_tolerance_holds_just_inside(model_value, met):
    [found] = model.compare(figures(ac__gain_ln_l1_db=20.0), figures(ac__gain_ln_l1_db=model_value), [ABSOLUTE])
    assert found.met == met


@pytest.mark.parametrize("model_value, met", [(8.0799, True), (7.9201, True), (8.0801, False), (7.9199, False)])
def test_a_relative_tolerance_holds_just_inside(model_value, met):
    [found] = model.compare(figures(op__idd_ln_ma=8.0), figures(op__idd_ln_ma=model_value), [RELATIVE])
    assert found.met == met


@pytest.mark.parametrize("schematic_value, model_value, met", [(179.5, -179.6, True), (-179.6, 179.5, True),
                                                               (179.5, -179.4, False), (-179.4, 179.5, False),
                                                               (-57.0, 123.0, False), (123.0, -57.0, False)])
def test_an_angle_is_compared_round_the_circle(schematic_value, model_value, met):
    [found] = model.compare(figures(ac__gain_phase_ln_l1_deg=schematic_value),
                            figures(ac__gain_phase_ln_l1_deg=model_value), [ANGLE])
    assert found.met == met


@pytest.mark.parametrize("schematic, modelled, message", [
    ({}, figures(ac__gain_ln_l1_db=20.0), "the ac bench was not run on the schematic"),
    (figures(ac__gain_ln_l1_db=20.0), figures(ac__other=1.0), "the ac bench printed no gain_ln_l1_db on the model"),
    (figures(ac__gain_ln_l1_db=math.nan), figures(ac__gain_ln_l1_db=20.0), "is nan, which is not a finite number"),
    (figures(ac__gain_ln_l1_db=20.0), figures(ac__gain_ln_l1_db="20"), "is '20', which is not a finite number"),
])
def test_a_missing_or_garbled_figure_fails(schematic, modelled, message):
    with pytest.raises(model.ModelError, match=message):
        model.compare(schematic, modelled, [ABSOLUTE])


def test_a_share_of_zero_fails():
    with pytest.raises(model.ModelError, match="is zero on the schematic"):
        model.compare(figures(op__idd_ln_ma=0.0), figures(op__idd_ln_ma=0.0), [RELATIVE])


# fit

HERTZ = np.geomspace(model.FIT_HZ[0], model.FIT_HZ[1], 120)


@pytest.mark.parametrize("known", [model.Rational(0.02, 4e-13, (-0.02, 6e-4), (1.3e-9, 6e-8)),
                                   model.Rational(-0.005, None, (0.004, -0.009), (2e-8, 6e-11))])
def test_a_known_function_is_fitted_again(known):
    fitted = model.fit_rational(HERTZ, known(HERTZ), np.ones_like(HERTZ), len(known.taus), known.c is not None)
    assert np.max(np.abs(fitted(HERTZ) / known(HERTZ) - 1)) < 1e-4


def test_the_admittance_at_dc_is_held_below_the_points():
    # with no points below 100 MHz, where the pole of 60 ns sets the DC value, only the held value fixes it
    known = model.Rational(0.02, 4e-13, (-0.02, 6e-4), (1.3e-9, 6e-8))
    above = np.geomspace(100e6, 4e9, 60)
    fitted = model.fit_rational(above, known(above), np.ones_like(above), 2, True, dc=known(0.0).real)
    assert fitted(0.0).real == pytest.approx(known(0.0).real, rel=0.01)


@pytest.mark.parametrize("points", [[(180e-6, 0.84), (5e-6, 0.41)], [(5e-6, 0.41), (180e-6, 0.84)],
                                    [(200e-6, 0.443), (220e-6, 0.451)]])
def test_a_reference_diode_passes_through_both_points(points):
    beta, vt = model.diode(points, "IBLEED")
    slope = model.DIODE_SLOPE_V
    for current, volts in points:
        assert beta * slope ** 2 * model.softplus((volts - vt) / slope) ** 2 == pytest.approx(current, rel=1e-9)


@pytest.mark.parametrize("points, message", [([(180e-6, 0.41), (5e-6, 0.84)], "does not rise with its current"),
                                             ([(180e-6, 0.84), (180e-6, 0.84)], "does not rise with its current"),
                                             ([(180e-6, 0.60), (5e-6, 0.59)], "steeper than a diode")])
def test_a_reference_pin_that_is_no_diode_fails(points, message):
    with pytest.raises(model.ModelError, match=message):
        model.diode(points, "IBLEED")


def committed():
    return model.parameters_of(model.SOURCE)


@pytest.mark.parametrize("nf_db", [{"l1": 3.46, "l2": 3.38}, {"l1": 4.0, "l2": 3.0}])
def test_the_input_noise_gives_the_noise_figures_back(nf_db):
    functions = committed().functions("ln")
    noise = model.input_noise(functions, nf_db)
    assert min(noise) >= 0
    for band, hertz in lna.BANDS.items():
        assert model.noise_figure_db(functions, noise, hertz) == pytest.approx(nf_db[band], abs=1e-6)


def test_the_input_noise_is_never_below_zero():
    # a noise figure that falls with frequency would need a noise power that falls, which the form cannot give
    noise = model.input_noise(committed().functions("ln"), {"l1": 3.2, "l2": 3.6})
    assert min(noise) >= 0


@pytest.mark.parametrize("name, value, message", [("yin_d", -0.05, "admittance at RFIN in mode lp has a real part"),
                                                   ("y33_d", -0.01, "admittance at OUTN in mode lp has a real part"),
                                                   ("y22_c", -1e-15, "capacitance at OUTP in mode lp is -1e-15 F")])
def test_an_active_port_fails(name, value, message):
    parameters = committed()
    parameters.modes["lp"][name] = value
    with pytest.raises(model.ModelError, match=message):
        model.check_passive(parameters)


def test_the_committed_model_is_passive():
    model.check_passive(committed())


# the model file

def test_reading_a_missing_model_fails(tmp_path):
    with pytest.raises(model.ModelError, match="does not exist"):
        model.read_parameters(tmp_path / "lna.va")


def test_reading_a_garbled_parameter_fails(tmp_path):
    path = tmp_path / "lna.va"
    path.write_text(model.SOURCE.read_text().replace("parameter real vdd = 1.2;", "parameter real vdd = 1.2.3;"))
    with pytest.raises(model.ModelError, match="parameter vdd = 1.2.3 is not a number"):
        model.read_parameters(path)


def test_reading_a_model_without_a_parameter_fails(tmp_path):
    path = tmp_path / "lna.va"
    path.write_text("\n".join(line for line in model.SOURCE.read_text().splitlines() if "en2_white_lp =" not in line))
    with pytest.raises(model.ModelError, match="declares no en2_white_lp"):
        model.parameters_of(path)


def test_the_model_says_that_it_is_generated():
    first = model.SOURCE.read_text().splitlines()[:3]
    assert "generated by ocobleed (ocobleed/model.py)" in first[1]
    assert "python -m ocobleed model" in first[2]


# the characterisation's sweeps

def test_a_sweep_is_read_as_complex_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" frequency v(x) v(x) i(vp1) i(vp1)\n 1e6 1 2 3 4\n 2e6 5 6 7 8\n")
    hertz, values = model.read_sweep(path)
    assert list(hertz) == [1e6, 2e6]
    assert values.tolist() == [[1 + 2j, 3 + 4j], [5 + 6j, 7 + 8j]]


@pytest.mark.parametrize("text, message", [(None, "cannot be read"),
                                           (" frequency v(x)\n 1e6 1 2 3\n 2e6 5 6\n", "cannot be read"),
                                           (" frequency v(x) v(x)\n 1e6 1 2 x\n", "cannot be read"),
                                           (" frequency v(x)\n 1e6 1 2 3 4 5\n", "6 columns where a scale and pairs")])
def test_a_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.read_sweep(path)
