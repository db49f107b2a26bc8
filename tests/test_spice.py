import math

import pytest

from ocobleed import spice


def deck(folder, control):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(f"* test deck\nR1 A 0 1k\nV1 A 0 {{vdd}}\n.control\nop\n{control}\n.endc\n.end\n")
    return path


# figures

def test_figures_reads_name_equals_number():
    text = "idd_ln_ma = 7.123400e+00\n  gain_db=-1.5e1\nvalue = 3\n"
    assert spice.figures(text) == {"idd_ln_ma": 7.1234, "gain_db": -15.0, "value": 3.0}


def test_figures_keeps_the_last_of_a_name_printed_twice():
    assert spice.figures("swing = 1\nswing = 2\n") == {"swing": 2.0}


def test_figures_keeps_measurements_and_skips_other_lines():
    text = ("s11_max_db          =  -1.846224e+01 at=  1.700000e+09\n"
            "early = 3.8e-01 from=  2.3e-09 to=  7.3e-09\n"
            "c = 0.1,0.2\n"
            "Note: something = 5 of note\n")
    assert spice.figures(text) == {"s11_max_db": -18.46224, "early": 0.38}


def test_figures_reads_nan_and_inf_for_the_run_to_refuse():
    found = spice.figures("a = nan\nb = -inf\n")
    assert math.isnan(found["a"]) and found["b"] == -math.inf


# corners

def test_corners_of_the_limits():
    found = spice.corners()
    assert set(found) == {"tt", "slow", "fast"}
    assert (found["slow"].process, found["slow"].vdd, found["slow"].temp) == ("ss", 1.08, 85.0)
    for corner in found.values():
        assert corner.temp + dict(corner.params)["t0_dtemp"] + 273.15 == pytest.approx(290.0)


def test_corners_fail_on_a_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.corners(tmp_path / "limits.toml")


def test_corners_fail_on_a_corner_without_vdd(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(spice.SpiceError, match=r"\[\[corner\]\] tt has no key vdd, which must be a number above zero"):
        spice.corners(path)


def test_corners_fail_on_no_corner(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(spice.SpiceError, match="defines no corner"):
        spice.corners(path)


# runs

@pytest.mark.parametrize("corner", ["tt", "fast"])
def test_run_returns_the_printed_figures(corners, tmp_path, corner):
    figures = spice.run(deck(tmp_path, "let current_ma = -i(v1) * 1e3\nprint current_ma"), corners[corner], tmp_path / "run")
    assert figures == {"current_ma": pytest.approx(corners[corner].vdd)}
    assert (tmp_path / "run" / ".spiceinit").read_text().endswith("\nset num_threads=1\n")


def test_run_fails_on_an_ngspice_error(corners, tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(deck(tmp_path, "let x = v(nowhere)\nprint x"), corners["tt"], tmp_path / "run")


def test_run_fails_on_no_figures(corners, tmp_path):
    with pytest.raises(spice.SpiceError, match="printed no figures"):
        spice.run(deck(tmp_path, "echo nothing"), corners["tt"], tmp_path / "run")


def test_run_fails_on_a_figure_that_is_not_finite(corners, tmp_path):
    with pytest.raises(spice.SpiceError, match="not finite: big"):
        spice.run(deck(tmp_path, "let big = 1e308 * 10\nprint big"), corners["tt"], tmp_path / "run")


def test_run_fails_without_ngspice(corners, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(deck(tmp_path, "print 1"), corners["tt"], tmp_path / "run")


def test_run_loads_an_osdi_library_after_the_kit_s(corners, tmp_path):
    library = tmp_path / "empty.osdi"
    library.write_bytes(b"")
    spice.spiceinit(tmp_path, osdi=[library])
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[-1] == f"osdi '{library.resolve()}'"
    assert lines[-2] == "set num_threads=1"


def test_run_fails_on_a_missing_osdi_library(corners, tmp_path):
    with pytest.raises(spice.SpiceError, match="the OSDI library .*missing.osdi does not exist"):
        spice.run(deck(tmp_path, "print 1"), corners["tt"], tmp_path / "run", osdi=[tmp_path / "missing.osdi"])
