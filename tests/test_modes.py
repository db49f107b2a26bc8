import copy
import re

import pytest

from ocobleed import netlist

OTHER_BIAS = {"ibias_ua": 123, "ibleed_ln_ua": 77, "ibleed_lp_ua": 9}
LOW_NOISE_ONLY = {"yfactor"}
ANALYSES = ("op", "ac", "sp", "noise", "tran")


@pytest.fixture(scope="module", params=["design", "other bias"])
def rendered(request, tmp_path_factory):
    design = copy.deepcopy(netlist.load_design())
    if request.param == "other bias":
        design["bias"] = dict(OTHER_BIAS)
    folder = tmp_path_factory.mktemp("modes")
    return design["bias"], {path.stem: path.read_text() for path in netlist.write_benches(design, folder)}


def sources(text, net):
    lines = text.split("\n.control\n")[0].splitlines()
    found = [line.split() for line in lines if line and line[0] not in "*."]
    return [words for words in found if net in (word.upper() for word in words[1:]) and not words[0].upper().startswith("X")]


def control(text):
    """(IBLEED in uA, line) of every control line but the alters of IBLEED, starting from the IBLEED source."""
    [source] = sources(text, "IBLEED")
    ibleed = netlist.value(source[3])
    for line in text.split("\n.control\n", 1)[1].splitlines():
        match = re.fullmatch(r"\s*alter\s+@ibleed\[dc\]\s*=\s*(\S+)\s*", line, re.IGNORECASE)
        if match:
            ibleed = float(match[1])
        elif line.strip():
            yield round(ibleed * 1e6, 6), line.strip()


@pytest.mark.parametrize("name", netlist.BENCHES)
def test_one_ibias_source_at_the_design_value(rendered, name):
    bias, decks = rendered
    assert sources(decks[name], "IBIAS") == [["IBIAS", "VDD", "IBIAS", f"{bias['ibias_ua']}u"]]


@pytest.mark.parametrize("name", netlist.BENCHES)
def test_no_alter_of_ibias(rendered, name):
    _, decks = rendered
    text = decks[name].lower()
    assert not re.search(r"(?m)^\s*\.alter", text)
    assert not [line for line in text.splitlines() if "alter" in line and "ibias" in line]
    assert "@ibias" not in text


@pytest.mark.parametrize("name", netlist.BENCHES)
def test_ibleed_takes_the_design_values(rendered, name):
    bias, decks = rendered
    assert sources(decks[name], "IBLEED") == [["IBLEED", "IBLEED", "0", f"{bias['ibleed_ln_ua']}u"]]

    analysed = {ibleed for ibleed, line in control(decks[name]) if line.split()[0] in ANALYSES}
    modes = ("ibleed_ln_ua",) if name in LOW_NOISE_ONLY else ("ibleed_ln_ua", "ibleed_lp_ua")
    assert analysed == {bias[mode] for mode in modes}


@pytest.mark.parametrize("name", sorted(set(netlist.BENCHES) - LOW_NOISE_ONLY))
def test_only_ibleed_changes_between_modes(rendered, name):
    bias, decks = rendered
    changes = {}
    for ibleed, line in control(decks[name]):
        if line.split()[0].lower() == "alter":
            changes.setdefault(ibleed, []).append(line)
    assert set(changes) <= {bias["ibleed_ln_ua"], bias["ibleed_lp_ua"]}
    assert changes.get(bias["ibleed_ln_ua"], []) == changes.get(bias["ibleed_lp_ua"], [])
