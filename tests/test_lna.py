import math

import numpy as np
import pytest

from harness import CASES
from ocobleed import lna, netlist, spice

PASSIVES = {"RD1": ("rppd", 0.5, 12.18, 2), "R1": ("rppd", 2.0, 6.6, 0), "RC2": ("rppd", 0.5, 15.74, 7),
            "CD": ("cap_cmim", 58.0, 58.0, 0), "CC6": ("cap_cmim", 26.0, 26.0, 0)}


@pytest.fixture(scope="module")
def design():
    return netlist.load_design()


@pytest.fixture(scope="module")
def choices():
    return lna.load_choices()


# passives against ngspice

@pytest.mark.parametrize("name", ["tt", "slow", "fast"])
def test_passive_values_match_ngspice(name, corners, tmp_path):
    lines, control = [], ["op"]
    for device, (model, width, length, bends) in PASSIVES.items():
        size = f"w={width}u l={length}u" + (f" b={bends}" if bends else "")
        if model == "rppd":
            lines.append(f"V{device} {device} 0 dc 0.5\nX{device} {device} 0 0 rppd {size}")
            control += [f"let {device} = -0.5 / i(v{device})", f"print {device}"]
        else:
            lines.append(f"V{device} {device} 0 dc 0 ac 1\nX{device} {device} 0 cap_cmim {size}")
    control.append("ac lin 1 1e6 1e6")
    control += [f"let {device} = imag(-i(v{device})) / (2 * pi * 1e6)\nprint {device}"
                for device, (model, *_) in PASSIVES.items() if model == "cap_cmim"]
    deck = tmp_path / "passives.sp"
    deck.write_text("* passives\n" + "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    simulated = spice.run(deck, corners[name], tmp_path / "run")
    for device, (model, width, length, bends) in PASSIVES.items():
        corner = corners[name]
        value = lna.rppd_ohm(width, length, bends, corner) if model == "rppd" else lna.cmim_farad(width, length, corner)
        assert value == pytest.approx(simulated[device.lower()], rel=0.005), (device, name)


def test_resistor_length_inverts_the_resistance(corners):
    length = lna.rppd_length_um(12345.0, 0.5, 3, corners["slow"])
    assert lna.rppd_ohm(0.5, length, 3, corners["slow"]) == pytest.approx(12345.0, rel=1e-6)


def test_square_capacitor_side_inverts_the_capacitance(corners):
    side = lna.cmim_side_um(2e-12, corners["tt"])
    assert lna.cmim_farad(side, side, corners["tt"]) == pytest.approx(2e-12, rel=1e-6)


def test_unknown_passive_corner_fails(corners):
    odd = spice.Corner("odd", "tt", 1.2, 27.0, res="nokit")
    with pytest.raises(lna.SizingError, match="nokit"):
        lna.rppd_ohm(0.5, 10.0, 0, odd)


# operating point and tail against ngspice

@pytest.fixture(scope="module")
def simulated_op(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    cell = netlist.write_cell(design, folder)
    [bench] = netlist.write_benches(design, folder, ["devices"])
    [op] = netlist.write_benches(design, folder, ["op"])
    found = {}
    for name, corner in spice.corners().items():
        found[name] = {**spice.run(bench, corner, folder / name / "devices", cells=[cell]),
                       **spice.run(op, corner, folder / name / "op", cells=[cell])}
    return found


@pytest.mark.parametrize("name", ["tt", "slow", "fast"])
def test_supply_current_and_margins_match_the_schematic(name, design, corners, simulated_op):
    simulated = simulated_op[name]
    for mode in ("ln", "lp"):
        bias = lna.solve(design, corners[name], mode)
        assert bias.idd * 1e3 == pytest.approx(simulated[f"idd_{mode}_ma"], rel=0.02), (name, mode)
        assert bias.nodes["X"] == pytest.approx(simulated[f"v_x_{mode}"], abs=0.015), (name, mode)
    bias = lna.solve(design, corners[name], "ln")
    for device in ("M4", "MT", "MTC"):
        assert bias.margin(device) == pytest.approx(simulated[f"margin_{device.lower()}_ln"], abs=0.02), (name, device)


def impedance_at_t(title, bias, lines, corner, folder):
    """|Zt| at L1 in ngspice of the devices in lines, driven at T at the predicted bias."""
    deck = folder / "tail.sp"
    deck.write_text("\n".join([
        f"* {title}, driven at T", f"VT T 0 dc {bias.nodes['T']:.6f} ac 1", *lines,
        ".control", f"ac lin 1 {lna.L1_HZ} {lna.L1_HZ}", "let zt = mag(1 / i(vt))", "print zt", ".endc", ".end", ""]))
    return spice.run(deck, corner, folder / "run")["zt"]


def test_tail_impedance_matches_ngspice(design, corners, tmp_path):
    bias = lna.solve(design, corners["slow"], "ln")
    cascode, tail = design["device"]["MTC"], design["device"]["MT"]
    simulated = impedance_at_t("the tail alone, at the predicted bias", bias, [
        f"VNC NC 0 dc {bias.nodes['NC']:.6f}",
        f"VB B 0 dc {bias.nodes['IBIAS']:.6f}",
        f"XMTC T NC TM 0 sg13_lv_nmos w={5 * cascode['fingers']}u l={cascode['l_um']}u ng={cascode['fingers']}",
        f"XMT TM B 0 0 sg13_lv_nmos w={5 * tail['fingers']}u l={tail['l_um']}u ng={tail['fingers']}",
    ], corners["slow"], tmp_path)
    assert abs(lna.tail_impedance(bias, lna.L1_HZ)) == pytest.approx(simulated, rel=0.2)


@pytest.fixture(scope="module")
def plain_tail(design, corners):
    return {row[0]: row for row in lna.plain_tail_study(design, corners["slow"], 0.1)}


def test_plain_tail_impedance_matches_ngspice(design, corners, plain_tail, tmp_path):
    bias = lna.solve(design, corners["slow"], "ln")
    length, count, _, product = plain_tail[0.5]
    point, _ = lna.at_current(lna.NMOS, corners["slow"], length, count, bias.devices["MT"].point.id, bias.nodes["T"])
    simulated = impedance_at_t("one tail transistor without a cascode", bias, [
        f"VB B 0 dc {point.vgs:.6f}",
        f"XMT T B 0 0 sg13_lv_nmos w={5 * count}u l={length}u ng={count}",
    ], corners["slow"], tmp_path)
    assert product / bias.devices["M7"].point.gm == pytest.approx(simulated, rel=0.2)


def test_plain_tail_stays_short_of_the_margin(choices, plain_tail):
    assert all(product < choices["margin"]["tail_gm_z"] for *_, product in plain_tail.values() if product is not None)


def test_plain_tail_keeps_the_margin_and_refuses_just_past_it(design, corners, plain_tail):
    assert all(spare >= 0.1 for _, count, spare, _ in plain_tail.values() if count is not None)
    length, count, spare, _ = plain_tail[0.5]
    [past] = [row for row in lna.plain_tail_study(design, corners["slow"], spare + 1e-4) if row[0] == 0.5]
    assert past[1] != count
    assert past[2] is None or past[2] >= spare + 1e-4


def test_plain_tail_picks_the_greatest_in_both_orders(design, corners, plain_tail):
    reversed_order = lna.plain_tail_study(design, corners["slow"], 0.1, fingers=range(64, 0, -1))
    assert {row[0]: row for row in reversed_order} == plain_tail


def test_plain_tail_without_a_finger_count_has_no_figure(design, corners):
    assert all(row[1:] == (None, None, None) for row in lna.plain_tail_study(design, corners["slow"], 0.1, fingers=()))


# checks

def test_worst_corner_in_both_orders():
    bound = lna.Bound("nf", "noise.nf_l1_db", high=5.0)
    for predictions in ({"tt": {"noise.nf_l1_db": 3.6}, "slow": {"noise.nf_l1_db": 4.4}},
                        {"slow": {"noise.nf_l1_db": 4.4}, "tt": {"noise.nf_l1_db": 3.6}}):
        finding = lna.worst(bound, predictions)
        assert (finding.corner, finding.value) == ("slow", 4.4)


def test_worst_minimum_in_both_orders():
    bound = lna.Bound("gain", "ac.gain_ln_l1_db", low=14.0)
    for predictions in ({"tt": {"ac.gain_ln_l1_db": 23.0}, "slow": {"ac.gain_ln_l1_db": 21.0}},
                        {"slow": {"ac.gain_ln_l1_db": 21.0}, "tt": {"ac.gain_ln_l1_db": 23.0}}):
        assert lna.worst(bound, predictions).corner == "slow"


@pytest.mark.parametrize("value, met", [(4.999, True), (5.0, True), (5.001, False)])
def test_maximum_just_past_its_limit(value, met):
    assert lna.worst(lna.Bound("nf", "x", high=5.0), {"tt": {"x": value}}).met is met


@pytest.mark.parametrize("value, met", [(13.999, False), (14.0, True), (14.001, True)])
def test_minimum_just_past_its_limit(value, met):
    assert lna.worst(lna.Bound("gain", "x", low=14.0), {"tt": {"x": value}}).met is met


@pytest.mark.parametrize("name, figure, value, met", [
    ("margin_nf_l1", "noise.nf_l1_db", 4.501, False), ("margin_nf_l1", "noise.nf_l1_db", 4.499, True),
    ("margin_tail_mt", "margin_mt_v", 0.099, False), ("margin_tail_mt", "margin_mt_v", 0.101, True),
    ("margin_tail_gm_z", "gm7_zt_l1", 39.9, False), ("margin_tail_gm_z", "gm7_zt_l1", 40.1, True),
    ("margin_idd_lp", "op.idd_lp_ma", 3.601, False), ("margin_idd_lp", "op.idd_lp_ma", 3.599, True)])
def test_design_margins_just_past_their_bounds(choices, name, figure, value, met):
    [bound] = [bound for bound in lna.margin_bounds(choices) if bound.name == name]
    corner = bound.corners[0] if bound.corners else "tt"
    assert lna.worst(bound, {corner: {figure: value}}).met is met


def test_margin_at_a_corner_the_bound_does_not_name_is_left_out(choices):
    [bound] = [bound for bound in lna.margin_bounds(choices) if bound.name == "margin_tail_mt"]
    finding = lna.worst(bound, {"tt": {"margin_mt_v": 0.01}, "slow": {"margin_mt_v": 0.2}})
    assert finding.corner == "slow" and finding.met


def test_missing_or_garbled_figure_fails():
    bound = lna.Bound("nf", "noise.nf_l1_db", high=5.0)
    with pytest.raises(lna.SizingError, match="no predicted"):
        lna.worst(bound, {"tt": {}})
    with pytest.raises(lna.SizingError, match="not a finite number"):
        lna.worst(bound, {"tt": {"noise.nf_l1_db": math.nan}})


def test_limits_file_gives_the_predicted_rows():
    names = {bound.name for bound in lna.limit_bounds()}
    assert {"gain_l1", "nf_l1", "s11", "idd_ln", "idd_lp"} <= names
    assert "s11_wide" not in names


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="does not exist"):
        lna.limit_bounds(tmp_path / "lna.limits.toml")


@pytest.mark.parametrize("text, message", [
    ("[[spec]\nname = 'gain_l1'", "is not valid TOML"),
    ("kind = 'analog'\n", "has no \\[\\[spec\\]\\] rows"),
    ("[[spec]]\nname = 'gain_l1'\nfigure = 'ac.gain_ln_l1_db'\nmin = 'fourteen'\n", 'gain_l1 min = "fourteen" must be a finite number'),
    ("[[spec]]\nname = 'gain_l1'\nfigure = 'ac.gain_ln_l1_db'\n", "gain_l1 has neither min nor max"),
    ("[[spec]]\nname = 'gain_l1'\nfigure = 'gain_ln_l1_db'\nmin = 14\n", "must be a bench and a figure joined by a dot"),
    ("[[spec]]\nfigure = 'ac.gain_ln_l1_db'\nmin = 14\n", "number 1 has no key name")])
def test_garbled_limits_file_fails(tmp_path, text, message):
    path = tmp_path / "lna.limits.toml"
    path.write_text(text)
    with pytest.raises((lna.SizingError, spice.SpiceError), match=f"limits file {path}.* {message}"):
        lna.limit_bounds(path)


def test_missing_or_garbled_choices_fail(tmp_path):
    with pytest.raises(lna.SizingError, match="does not exist"):
        lna.load_choices(tmp_path / "lna.choices.toml")
    path = tmp_path / "lna.choices.toml"
    path.write_text(lna.CHOICES.read_text().replace("[margin]", "[margin"))
    with pytest.raises(lna.SizingError, match="not valid TOML"):
        lna.load_choices(path)
    path.write_text(lna.CHOICES.read_text().replace("[converter]", "[convertor]"))
    with pytest.raises(lna.SizingError, match="unknown table \\[convertor\\] \\(the nearest known name is converter\\)"):
        lna.load_choices(path)


def test_choices_of_a_kit_that_is_not_here_fail(choices):
    odd = {**choices, "design": {**choices["design"], "kit": "nokit"}}
    design = lna.first_design(odd)
    with pytest.raises(netlist.NetlistError, match="nokit"):
        lna.passive_values(design, spice.corners()["tt"])


def test_committed_design_is_the_tools(design, choices):
    design_file = lna.DESIGN.read_text()
    assert design_file.startswith("# generated by `python -m ocobleed size lna`")
    sized = lna.first_design(choices)
    for name, sizes in sized["device"].items():
        if name in choices["device"]:
            assert design["device"][name] == sizes, name


# loop check

def test_design_loop_is_damped(design, corners):
    loops = lna.loop_check(design, {"tt": corners["tt"]})
    assert len(loops) == 4
    assert all(loop.stable for loop in loops)


def test_slow_loop_case_is_reported_unstable(corners):
    slow_loop = netlist.load_design(CASES / "slow_loop.toml")
    loops = lna.loop_check(slow_loop, {"tt": corners["tt"]})
    unstable = [loop for loop in loops if not loop.stable]
    assert unstable
    assert {(loop.mode, loop.source) for loop in unstable} >= {("ln", "open")}
    assert "UNSTABLE: tt, mode ln, RFIN open" in lna.loops_text(loops)


@pytest.mark.parametrize("poles, damping", [
    ([complex(-1, 10), complex(-1, -10), complex(-50, 0)], 1 / math.sqrt(101)),
    ([complex(-50, 0), complex(-1, -10), complex(-1, 10)], 1 / math.sqrt(101)),
    ([complex(-5, 0), complex(2, 0)], -1.0)])
def test_least_damped_pole_in_both_orders(poles, damping):
    assert lna.least_damped(np.array(poles))[0] == pytest.approx(damping)


def test_no_poles_fail():
    with pytest.raises(lna.SizingError, match="no poles"):
        lna.least_damped(np.array([]))


def test_slow_loop_pole_matches_the_ngspice_input_resonance(corners, tmp_path):
    slow_loop = netlist.load_design(CASES / "slow_loop.toml")
    bias = lna.solve(slow_loop, corners["tt"], "ln")
    poles = lna.Network(slow_loop, bias, source="open").poles()
    damping, hertz = lna.least_damped(poles)
    cell = netlist.write_cell(slow_loop, tmp_path)
    # The peak is read with max_at. A find of the frequency where z equals its own maximum looks for a crossing that z
    # only touches, and ngspice failed that measure once RL7 was longer than RL6.
    deck = tmp_path / "resonance.sp"
    deck.write_text("\n".join([
        "* input impedance of the cell with RFIN open, driven by a current",
        "XDUT VDD 0 RFIN OUTP OUTN IBIAS IBLEED lna", "VDD VDD 0 {vdd}", "IBIAS VDD IBIAS 200u",
        "IBLEED IBLEED 0 180u", "IIN 0 RFIN dc 0 ac 1", "CP OUTP 0 100f", "CN OUTN 0 100f",
        ".control", "ac lin 2001 1e6 8e6", "let z = mag(v(rfin))",
        "meas ac resonance_hz max_at z", "print resonance_hz", ".endc", ".end", ""]))
    simulated = spice.run(deck, corners["tt"], tmp_path / "run", cells=[cell])
    print(f"model {hertz / 1e6:.3f} MHz at damping {damping:.3f}, ngspice peak {simulated['resonance_hz'] / 1e6:.3f} MHz")
    assert damping < lna.DAMPING
    assert hertz == pytest.approx(simulated["resonance_hz"], rel=0.2)


@pytest.mark.parametrize("damping, stable", [(0.299, False), (0.3, True), (0.301, True)])
def test_damping_just_past_its_bound(damping, stable):
    assert lna.Loop("tt", "ln", "open", damping, 3e6).stable is stable


def test_margins_table_leaves_out_corners_a_bound_does_not_name():
    predictions = {"tt": {"x": 1.0, "y": 2.0}, "slow": {"x": 3.0, "y": 0.5}}
    text = lna.margins_table([lna.Bound("bx", "x", high=2.0), lna.Bound("by", "y", low=1.0, corners=("slow",))],
                             predictions)
    rows = {line.split()[0]: line.split()[1:] for line in text.splitlines()}
    assert rows["bound"] == ["tt", "slow"]
    assert rows["bx"] == ["1", "-1"]
    assert rows["by"] == ["-0.5"]


def test_margins_table_fails_on_a_garbled_figure():
    with pytest.raises(lna.SizingError, match="not a finite number"):
        lna.margins_table([lna.Bound("bx", "x", high=2.0)], {"tt": {"x": "high"}})


# stage gain and input impedance against ngspice

def test_stage_gain_and_input_resistance_match_ngspice(design, corners, tmp_path):
    bias = lna.solve(design, corners["tt"], "ln")
    reply = lna.response(design, bias, lna.L1_HZ)
    deck = tmp_path / "stage.sp"
    deck.write_text("\n".join([
        "* stage gain and input impedance at L1",
        "XDUT VDD 0 RFIN OUTP OUTN IBIAS IBLEED lna", "VDD VDD 0 {vdd}", "IBIAS VDD IBIAS 200u", "IBLEED IBLEED 0 180u",
        "V1 SOURCE 0 dc 0 ac 1", "RS SOURCE RFIN_S 50", "VM RFIN_S RFIN_M 0", "CB RFIN_M RFIN 100p",
        "CP OUTP 0 100f", "CN OUTN 0 100f",
        ".control", f"ac lin 1 {lna.L1_HZ} {lna.L1_HZ}", "let stage_db = db(v(xdut.x) / v(rfin))",
        "let rin = real(v(rfin) / i(vm))",
        "print stage_db rin", ".endc", ".end", ""]))
    simulated = spice.run(deck, corners["tt"], tmp_path / "run", cells=[netlist.write_cell(design, tmp_path)])
    print(f"stage gain {lna.decibel(reply['stage']):.2f} dB against {simulated['stage_db']:.2f} dB, "
          f"Rin {reply['rin'].real:.1f} ohm against {simulated['rin']:.1f} ohm")
    assert lna.decibel(reply["stage"]) == pytest.approx(simulated["stage_db"], abs=1.5)
    assert reply["rin"].real == pytest.approx(simulated["rin"], rel=0.2)
