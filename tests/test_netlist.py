import copy
import re

import pytest

from harness import CASES, ROOT
from ocobleed import netlist, spice

PORTS = ["VDD", "VSS", "RFIN", "OUTP", "OUTN", "IBIAS", "IBLEED"]


@pytest.fixture(scope="module")
def design():
    return netlist.load_design()


@pytest.fixture
def edited(design):
    return copy.deepcopy(design)


@pytest.fixture
def case_templates(monkeypatch):
    monkeypatch.setattr(netlist, "TEMPLATES", CASES / "templates")


# committed files

def test_committed_cell_is_what_the_writer_writes(design, tmp_path):
    written = netlist.write_cell(design, tmp_path)
    assert (ROOT / "cells" / "lna.spice").read_text() == written.read_text()


@pytest.mark.parametrize("name", netlist.BENCHES)
def test_committed_bench_is_what_the_writer_writes(design, tmp_path, name):
    [written] = netlist.write_benches(design, tmp_path, [name])
    assert (ROOT / "benches" / f"{name}.sp").read_text() == written.read_text()


def test_no_committed_bench_without_a_template():
    assert sorted(path.stem for path in (ROOT / "benches").glob("*.sp")) == sorted(netlist.BENCHES)


# ports

def test_cell_has_the_seven_ports_only(design):
    text = (ROOT / "cells" / "lna.spice").read_text()
    headers = re.findall(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text)
    assert headers == [("lna", " ".join(PORTS))]
    assert design["ports"] == PORTS
    assert not re.search(r"(?im)^\s*\.global", text)
    for name, nets, _, _ in netlist.instances(text):
        hidden = [net for net in nets if net.lower() in ("0", "gnd", "vss!", "vdd!")]
        assert not hidden, f"{name} reaches {hidden} outside the ports"


@pytest.mark.parametrize("name", netlist.BENCHES)
def test_bench_instantiates_the_seven_ports(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    assert re.findall(r"(?im)^XDUT\s+(.*)$", text) == ["VDD 0 RFIN OUTP OUTN IBIAS IBLEED lna"]


def test_committed_cell_passes_the_check(design):
    found = netlist.check((ROOT / "cells" / "lna.spice").read_text(), design)
    assert {model for _, _, model, _ in found} == set(netlist.DEVICES)


# finger width

@pytest.mark.parametrize("model", netlist.MOS)
@pytest.mark.parametrize("finger", [4.999, 5.001])
def test_design_with_other_finger_width_fails(edited, tmp_path, model, finger):
    edited["finger_width_um"][model] = finger
    with pytest.raises(netlist.NetlistError, match=r"finger width.*5 um"):
        netlist.write_cell(edited, tmp_path)


@pytest.mark.parametrize("model", netlist.MOS)
@pytest.mark.parametrize("width, fingers, finger", [("60.012u", 12, 5.001), ("59.988u", 12, 4.999), ("60u", 10, 6)])
def test_instance_with_other_finger_width_fails(design, model, width, fingers, finger):
    text = f"XM9 D G S B {model} w={width} l=0.13u ng={fingers}\n"
    with pytest.raises(netlist.NetlistError, match=rf"XM9 \({model}\) has fingers of {finger:g} um; "
                                                   r"the fixed finger width is 5 um"):
        netlist.check(text, design)


@pytest.mark.parametrize("model", netlist.MOS)
def test_instance_with_fixed_finger_width_passes(design, model):
    assert netlist.check(f"XM9 D G S B {model} w=220u l=0.18u ng=44\n", design)


def test_design_without_a_finger_width_fails(edited):
    del edited["finger_width_um"]["sg13_lv_pmos"]
    with pytest.raises(netlist.NetlistError, match="the design's finger width of sg13_lv_pmos is None um; the fixed finger width is 5 um"):
        netlist.render(edited)


# missing or garbled design

@pytest.mark.parametrize("device, key", [("M1", "fingers"), ("M4", "l_um"), ("R1", "w_um"), ("CF", "l_um")])
def test_missing_parameter_fails(edited, device, key):
    del edited["device"][device][key]
    with pytest.raises(netlist.NetlistError, match=f"device {device} has no parameter '{key}'"):
        netlist.render(edited)


@pytest.mark.parametrize("value", [0, -0.18, float("nan"), "0.18", True])
def test_garbled_parameter_fails(edited, value):
    edited["device"]["M1"]["l_um"] = value
    with pytest.raises(netlist.NetlistError, match=r"device M1: l_um = .* is not a positive number"):
        netlist.render(edited)


def test_fractional_fingers_fail(edited):
    edited["device"]["M6"]["fingers"] = 12.5
    with pytest.raises(netlist.NetlistError, match="device M6: fingers = 12.5 is not a whole number"):
        netlist.render(edited)


@pytest.mark.parametrize("bends", [-1, 1.5, True])
def test_garbled_bends_fail(edited, bends):
    edited["device"]["RD1"]["bends"] = bends
    with pytest.raises(netlist.NetlistError, match=r"device RD1: bends = .* is not a whole number"):
        netlist.render(edited)


def test_missing_bias_value_fails(edited, tmp_path):
    del edited["bias"]["ibleed_lp_ua"]
    with pytest.raises(netlist.NetlistError, match="needs a value that is not given.*ibleed_lp_ua"):
        netlist.write_benches(edited, tmp_path, ["op"])


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"(?m)^kit = .*\n", "", "has no key kit"),
    (r"(?m)^cell = .*\n", "", "has no key cell"),
    (r"(?m)^template = .*\n", "", "has no key template"),
    (r"(?m)^ports = .*\n", "", "has no key ports"),
    (r"\[finger_width_um\]", "[finger_width]", r"has an unknown table \[finger_width\] \(the nearest known name is finger_width_um\)"),
    (r"\[bias\]", "[currents]", r"has an unknown table \[currents\]"),
    (r"\[device\.", "[part.", r"has an unknown table \[part\]"),
    (r"(?m)^\[device\.M6\]\n(.*\n){3}", "", r"\[device\] has no table \[device.M6\]"),
])
def test_design_file_without_a_key_fails(tmp_path, pattern, replacement, message):
    text, count = re.subn(pattern, replacement, (netlist.DESIGNS / "lna.toml").read_text())
    assert count
    path = tmp_path / "lna.toml"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match=f"design file {re.escape(str(path))}:? {message}"):
        netlist.load_design(path)


def test_garbled_design_file_fails(tmp_path):
    path = tmp_path / "lna.toml"
    text, count = re.subn(r"fingers = (\d+)", r"fingers = = \1", (netlist.DESIGNS / "lna.toml").read_text(), count=1)
    assert count
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match="is not valid TOML"):
        netlist.load_design(path)


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="does not exist"):
        netlist.load_design(tmp_path / "lna.toml")


# unknown devices

@pytest.mark.parametrize("line, name, model", [("XM9 D G S B sg13_hv_nmos w=5u l=0.45u ng=1", "XM9", "sg13_hv_nmos"),
                                               ("XR9 A B VSS rhigh w=0.5u l=10u", "XR9", "rhigh")])
def test_netlist_with_a_model_outside_the_four_fails(design, line, name, model):
    with pytest.raises(netlist.NetlistError, match=f"instance {name} uses '{model}'; only sg13_lv_nmos, sg13_lv_pmos, "
                                                   "rppd, cap_cmim are allowed"):
        netlist.check(line + "\n", design)


def test_template_with_a_model_outside_the_four_fails(edited, tmp_path, case_templates):
    edited["template"] = "outside_model.spice.j2"
    with pytest.raises(netlist.NetlistError, match="XM9 uses 'sg13_hv_nmos'; only"):
        netlist.write_cell(edited, tmp_path)
    assert not list(tmp_path.iterdir())


def test_template_with_a_device_missing_from_the_design_fails(edited, tmp_path, case_templates):
    edited["template"] = "missing_device.spice.j2"
    with pytest.raises(netlist.NetlistError, match="device M9 is not in the design file"):
        netlist.write_cell(edited, tmp_path)


def test_template_with_an_unknown_device_kind_fails(edited, tmp_path, case_templates):
    edited["template"] = "unknown_kind.spice.j2"
    with pytest.raises(netlist.NetlistError, match="needs a value that is not given.*hvnmos"):
        netlist.write_cell(edited, tmp_path)


def test_missing_template_fails(edited, tmp_path):
    edited["template"] = "lna_other.spice.j2"
    with pytest.raises(netlist.NetlistError, match="template lna_other.spice.j2 does not exist"):
        netlist.write_cell(edited, tmp_path)


# garbled instances

@pytest.mark.parametrize("line, message", [
    ("XM9 D G S sg13_lv_nmos w=5u l=0.13u ng=1", r"XM9 \(sg13_lv_nmos\) has 3 nets where 4 are needed"),
    ("XR9 A B rppd w=0.5u l=10u", r"XR9 \(rppd\) has 2 nets where 3 are needed"),
    ("XM9 D G S B sg13_lv_nmos l=0.13u ng=1", r"XM9 \(sg13_lv_nmos\) has no w"),
    ("XM9 D G S B sg13_lv_pmos w=5u l=0.13u", r"XM9 \(sg13_lv_pmos\) has no ng"),
    ("XC9 A B cap_cmim w=10u", r"XC9 \(cap_cmim\) has no l"),
    ("XM9 w=5u l=0.13u", "instance XM9 has no model"),
    ("XM9 D G S B sg13_lv_nmos w=five l=0.13u ng=1", "'five' is not a number"),
    ("XM9 D G S B sg13_lv_nmos w=5x l=0.13u ng=1", "'5x' has an unknown unit"),
])
def test_garbled_instance_fails(design, line, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.check(line + "\n", design)


@pytest.mark.parametrize("line", [
    pytest.param("XM9 D G S B sg13_lv_nmos w=5u l=0.13u ng=0", id="no fingers"),
    pytest.param("XM9 D G S B sg13_lv_nmos w=5u l=0.13u ng=two", id="fingers not a number"),
    pytest.param("XM9 D G S B sg13_lv_nmos w=5..u l=0.13u ng=1", id="width not a number"),
    pytest.param("XM9 D G S B sg13_lv_nmos w=-5u l=0.13u ng=-1", id="negative width and fingers"),
    pytest.param("XM9 D G S B sg13_lv_nmos w=5u l=abc ng=1", id="length not a number"),
    pytest.param("XR9 A B VSS rppd w=abc l=10u", id="resistor width not a number"),
])
def test_garbled_instance_fails_with_its_name(design, line):
    with pytest.raises(netlist.NetlistError, match=line.split()[0]):
        netlist.check(line + "\n", design)


def test_check_without_a_finger_width_fails(edited):
    del edited["finger_width_um"]["sg13_lv_pmos"]
    with pytest.raises(netlist.NetlistError, match="sg13_lv_pmos"):
        netlist.check("XM9 D G S B sg13_lv_pmos w=5u l=0.13u ng=1\n", edited)


def test_netlist_without_instances_fails(design):
    with pytest.raises(netlist.NetlistError, match="the netlist has no instances"):
        netlist.check("* nothing\n.subckt lna VDD VSS\n.ends lna\n", design)


def test_continuation_lines_are_joined(design):
    [(name, nets, model, parameters)] = netlist.check("XM9 D G S B sg13_lv_nmos\n+ w=10u l=0.13u\n+ ng=2\n", design)
    assert (name, nets, model, parameters) == ("XM9", ["D", "G", "S", "B"], "sg13_lv_nmos",
                                               {"w": "10u", "l": "0.13u", "ng": "2"})


# kit

def test_wrong_kit_fails(edited, tmp_path):
    edited["kit"] = "nokit"
    with pytest.raises(netlist.NetlistError, match="kit 'nokit' is not supported; ocobleed draws on ihp-sg13g2 only"):
        netlist.write_cell(edited, tmp_path)
    with pytest.raises(netlist.NetlistError, match="kit 'nokit' is not supported"):
        netlist.write_benches(edited, tmp_path)
    assert not list(tmp_path.iterdir())


def test_wrong_kit_in_a_design_file_fails(tmp_path):
    path = tmp_path / "lna.toml"
    path.write_text((netlist.DESIGNS / "lna.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(netlist.NetlistError, match="kit 'nokit' is not supported"):
        netlist.write_cell(netlist.load_design(path), tmp_path)


def test_wrong_kit_fails_at_the_simulator(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* never runs\n.end\n")
    with pytest.raises(netlist.NetlistError, match="kit 'nokit' is not supported"):
        spice.run(deck, spice.corners()["tt"], tmp_path / "run", kit="nokit")


@pytest.mark.parametrize("root", [None, "empty"])
def test_kit_not_installed_fails(design, monkeypatch, tmp_path, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(netlist.NetlistError, match="kit 'ihp-sg13g2' is not installed under PDK_ROOT"):
        netlist.render(design)


def test_bleed_mirror_of_two_lengths_fails(edited, tmp_path):
    edited["device"]["M4R"]["l_um"] = edited["device"]["M4"]["l_um"] * 2
    with pytest.raises(netlist.NetlistError, match="M4 and M4R of one length"):
        netlist.write_benches(edited, tmp_path, ["devices"])
