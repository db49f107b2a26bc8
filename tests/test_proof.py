import pytest

from ocobleed import proof

NAMES = ("nf_l1_db", "nf_l2_db", "nf_lp_l1_db", "nf_lp_l2_db")


def prediction(value=4.0):
    return {f"{key}{name}": value for name in ("l1_db", "l2_db", "lp_l1_db", "lp_l2_db")
            for key in ("nf_eq4_", "noise.nf_")}


def write_log(folder, corner, text):
    log = folder / "spec" / "noise" / corner / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    return log


def good_log(value=4.0):
    return "".join(f"{name} = {value:.6e}\n" for name in NAMES)


@pytest.mark.parametrize("simulated, miss", [(2.999, True), (3.001, False), (4.999, False), (5.001, True)])
def test_a_prediction_just_past_1_db_is_a_miss_in_both_signs(simulated, miss):
    figures = {"tt": {name: simulated for name in NAMES}}
    found = proof.compare({"tt": prediction(4.0)}, figures, "schematic")
    assert len(found) == 8
    assert all(item.miss is miss for item in found)
    assert all(item.difference == pytest.approx(4.0 - simulated) for item in found)


def test_only_the_model_past_the_target_is_named():
    predicted = prediction(4.0)
    predicted["nf_eq4_l1_db"] = 2.5
    found = proof.compare({"tt": predicted}, {"tt": {name: 4.0 for name in NAMES}}, "schematic")
    misses = [(item.model, item.mode, item.band) for item in found if item.miss]
    assert misses == [("eq. (4)", "ln", "l1")]
    assert "eq. (4)" in proof.table(found)


def test_missing_prediction_fails():
    predicted = prediction()
    del predicted["noise.nf_lp_l2_db"]
    with pytest.raises(proof.ProofError, match="extended prediction of the lp noise figure at l2"):
        proof.compare({"tt": predicted}, {"tt": {name: 4.0 for name in NAMES}}, "schematic")


def test_simulated_figures_are_read_from_the_run_logs(tmp_path):
    write_log(tmp_path, "tt", "Note: a line that is no figure\n" + good_log(3.5))
    assert proof.simulated(tmp_path, ["tt"]) == {"tt": {name: 3.5 for name in NAMES}}


def test_missing_run_fails(tmp_path):
    write_log(tmp_path, "tt", good_log())
    with pytest.raises(proof.ProofError, match="no noise run at slow"):
        proof.simulated(tmp_path, ["tt", "slow"])


@pytest.mark.parametrize("text, message", [
    (good_log().replace("nf_lp_l1_db = ", "nf_lp_l1_db: "), "has no nf_lp_l1_db"),
    (good_log().replace("nf_l2_db = 4.000000e+00", "nf_l2_db = nan"), "not a number: nf_l2_db"),
    ("", "has no nf_l1_db")])
def test_garbled_run_fails(tmp_path, text, message):
    write_log(tmp_path, "tt", text)
    with pytest.raises(proof.ProofError, match=message):
        proof.simulated(tmp_path, ["tt"])


def test_run_names_the_corners_without_a_schematic_run(tmp_path, corners):
    schematic, extracted = tmp_path / "schematic", tmp_path / "extracted"
    for name in ("tt", "slow", "fast"):
        write_log(schematic, name, good_log())
        write_log(extracted, name, good_log())
    with pytest.raises(proof.ProofError, match="no schematic noise run at slow_cold"):
        proof.run([schematic], extracted, corners=dict(corners, slow_cold=corners["slow"]))


def shares(**changed):
    found = {f"share_{name}_l1": 0.1 for name in ("m1", "m2", "m4", "m5", "r1", "m6", "m7", "rl6", "rl7", "rd1", "rb6",
                                                  "rg2", "rd2", "mb")}
    found.update({f"share_{name}_l1": value for name, value in changed.items()})
    return found


EXTENDED = {"M1": 0.1, "M2": 0.1, "M4": 0.1, "M5": 0.1, "R1": 0.1, "R2": 0.0, "converter": 0.4, "X resistors": 0.3,
            "input resistors": 0.1, "M1 gate": 0.01}


@pytest.mark.parametrize("changed, first", [({"m2": 0.5, "m4": 0.3}, "M2"), ({"m2": 0.3, "m4": 0.5}, "M4")])
def test_the_term_farthest_from_the_bench_comes_first_in_both_orders(changed, first):
    found = proof.terms(EXTENDED, shares(**changed))
    assert found[0].name == first
    other = [term for term in found if term.name == "other"][0]
    assert other.predicted == pytest.approx(0.01)
    assert other.simulated == pytest.approx(0.1)


def test_terms_fail_without_a_share_or_a_term():
    incomplete = shares()
    del incomplete["share_rl7_l1"]
    with pytest.raises(proof.ProofError, match="no share of rl7"):
        proof.terms(EXTENDED, incomplete)
    with pytest.raises(proof.ProofError, match="no M5 term"):
        proof.terms({key: value for key, value in EXTENDED.items() if key != "M5"}, shares())


def test_a_simulated_corner_without_a_prediction_fails():
    with pytest.raises(proof.ProofError, match="no prediction at slow"):
        proof.compare({"tt": prediction()}, {"slow": {name: 4.0 for name in NAMES}}, "schematic")
