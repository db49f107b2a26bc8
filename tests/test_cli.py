import pytest

from ocobleed import cli


@pytest.mark.parametrize("margins", [{"margin_m1_ln": 0.31, "margin_m6_ln": 0.12},
                                     {"margin_m6_ln": 0.12, "margin_m1_ln": 0.31}])
def test_table_names_the_least_margin(corners, margins):
    text = cli.table({"devices": margins}, corners["tt"])
    assert "least VDS - VDSAT: 0.120 V (m6_ln)" in text


def test_table_shows_figures_without_limits(corners):
    text = cli.table({"ac": {"gain_ln_l1_db": 13.9}}, corners["tt"])
    line = text.split("gain_l1", 1)[1].splitlines()[0]
    assert "13.9" in line
    assert not any(word in text for word in ("met", "missed", "min 14", "limit"))


def test_table_says_what_was_not_run(corners):
    text = cli.table({}, corners["tt"])
    assert "gain_l1        ac.gain_ln_l1_db" in text
    assert "not run here" in text.split("gain_l1", 1)[1].splitlines()[0]


def test_own_checks_fail_without_figures(corners):
    found = cli.own_checks({}, corners["tt"])
    assert len(found) == 3
    assert all("FAILS" in line for line in found)


def test_own_checks_pass_on_good_figures(corners):
    results = {"devices": {"bleed_ratio_ln": 1.0, "v_ibleed_ln": 0.52, "bleed_ratio_lp": 1.1, "v_ibleed_lp": 0.8},
               "noise": {"source_check_l1_db": 0.0, "source_check_l2_db": -0.01}}
    found = cli.own_checks(results, corners["tt"])
    assert not [line for line in found if "FAILS" in line]


def test_wiring_without_a_netlist_fails(tmp_path, capsys):
    assert cli.main(["wiring", "--netlist", str(tmp_path / "lna.spice")]) == 2
    said = capsys.readouterr()
    assert said.err == f"error: {tmp_path / 'lna.spice'}: no netlist; `signoff extract signoff/lna.toml lna` writes it\n"
    assert said.out == ""
