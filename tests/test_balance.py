import copy
import dataclasses
import math
import subprocess
import sys

import pytest

from harness import ROOT
from ocobleed import balance, cli, lna, netlist, spice

WIRE_OHM = 2.0
WIRE_F = {("OUTP", "VSS"): 10e-15, ("OUTN", "VSS"): 12e-15, ("T", "VSS"): 5e-15, ("G6", "X"): 2e-15,
          ("G7", "VSS"): 3e-15, ("OUTP", "float_1"): 1e-15, ("TM", "VDD"): 4e-15, ("X", "VSS"): 20e-15}


@pytest.fixture(scope="module")
def design():
    return netlist.load_design()


@pytest.fixture(scope="module")
def slow(design, corners):
    return lna.solve(design, corners["slow"], "ln")


def extracted_like(design, path, capacitors=WIRE_F, replace=None):
    """The cell as an extraction writes it: every terminal on a node of its own, joined to its net by a 2 ohm wire,
    and the given wire capacitors between nets."""
    lines = ["* lna, written as an extraction", ".subckt lna " + " ".join(design["ports"])]
    wires = []
    for index, (name, nets, model, parameters) in enumerate(netlist.instances(netlist.render(design))):
        nodes = [f"{net.lower()}__t{index}p{pin}" for pin, net in enumerate(nets)]
        lines.append(" ".join([name, *nodes, model, *(f"{key}={value}" for key, value in parameters.items())]))
        wires += [f"Rw{index}p{pin} {net} {node} {WIRE_OHM}" for pin, (net, node) in enumerate(zip(nets, nodes))]
    lines += wires
    lines += [f"Cw{index} {first} {second} {farad:g}" for index, ((first, second), farad) in enumerate(capacitors.items())]
    lines.append(".ends lna")
    text = "\n".join(lines) + "\n"
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def wires(design, tmp_path_factory):
    return balance.read_wiring(extracted_like(design, tmp_path_factory.mktemp("extracted") / "lna.spice"), design)


# hand calculations

def test_tail_share_is_the_tail_admittance_over_gm7(design, slow):
    """At L1 the tail is mostly capacitive, so its share of the phase error is close to omega C_T / gm7, where C_T is
    the cascode's gate-drain capacitance and drain junction and the pair's two source junctions."""
    _, parts = balance.shares(design, slow, lna.L1_HZ)
    cascode, pair = slow.devices["MTC"], slow.devices["M7"]
    gate_drain, _, drain_junction, _ = balance.device_capacitances(cascode, slow.corner, "schematic")
    source_junction = balance.device_capacitances(pair, slow.corner, "schematic")[3]
    by_hand = math.degrees(2 * math.pi * lna.L1_HZ * (gate_drain + drain_junction + 2 * source_junction) / pair.point.gm)
    assert by_hand == pytest.approx(4.73, abs=0.05)
    assert balance.degrees(parts["tail"]) == pytest.approx(by_hand, rel=0.2)
    assert balance.decibel(parts["tail"]) > 0


def test_gate_drain_share_is_twice_omega_cgd6_over_gm6(design, slow):
    """M6 carries about half of gm6 times G6's signal, and Cgd6 feeds G6's signal forward into OUTP, so its share is
    about -2 omega Cgd6 / gm6."""
    _, parts = balance.shares(design, slow, lna.L1_HZ)
    device = slow.devices["M6"]
    gate_drain = balance.device_capacitances(device, slow.corner, "schematic")[0]
    by_hand = -math.degrees(2 * 2 * math.pi * lna.L1_HZ * gate_drain / device.point.gm)
    assert balance.degrees(parts["cgd6"]) == pytest.approx(by_hand, rel=0.25)


def test_capacitance_on_outn_alone_raises_imbalance_and_phase(design, slow, wires):
    """2 fF more on OUTN than on OUTP turns the ratio by j omega Z_N dC, with Z_N the load at OUTN."""
    extra = dataclasses.replace(wires, capacitors=wires.capacitors + (("OUTN", "0", 2e-15),))
    network = balance.Network(design, slow, "extracted", wires)
    moved = balance.Network(design, slow, "extracted", extra).balance(lna.L1_HZ) - network.balance(lna.L1_HZ)
    omega = 2 * math.pi * lna.L1_HZ
    load = 1 / (1 / slow.resistors["RL7"] + 1j * omega * 180e-15)
    by_hand = 1j * omega * load * 2e-15
    assert moved.real > 0 and moved.imag > 0
    assert moved.real == pytest.approx(by_hand.real, rel=0.3)
    assert moved.imag == pytest.approx(by_hand.imag, rel=0.3)


def test_shares_sum_to_the_whole(design, slow, wires):
    for form, found in (("schematic", None), ("extracted", wires)):
        total, parts = balance.shares(design, slow, lna.L2_HZ, form, found)
        assert sum(parts.values()) == pytest.approx(total, abs=1e-12)
        assert set(parts) == {"pair", *(cause for cause in balance.CAUSES if found or cause not in balance.WIRING)}


def test_an_unknown_cause_or_form_fails(design, slow):
    with pytest.raises(balance.BalanceError, match="no cause nokit"):
        balance.Network(design, slow, removed=["nokit"])
    with pytest.raises(balance.BalanceError, match="'nokit' is neither"):
        balance.device_capacitances(slow.devices["M7"], slow.corner, "nokit")


# device capacitances against ngspice

def measured(device, corner, instances, folder):
    """Gate-drain, gate and drain junction capacitance of the pair device at its bias, from an .ac of the given
    instance lines, and the source junction with the gate at the source's voltage."""
    vsb, vgs, vds = device.vsb, device.point.vgs, device.vds
    hertz = 1e9
    deck = folder / "pair.sp"
    deck.write_text(f"""* pair device at its bias
VS S 0 {vsb}
VG G 0 {vsb + vgs} ac 1
VD D 0 {vsb + vds}
{instances}
.control
ac lin 1 {hertz} {hertz}
let gate = imag(-i(vg)) / (2 * pi * {hertz})
print gate
alter vg ac = 0
alter vd ac = 1
ac lin 1 {hertz} {hertz}
let gate_drain = imag(i(vg)) / (2 * pi * {hertz})
let drain = imag(-i(vd)) / (2 * pi * {hertz})
print gate_drain
print drain
alter vd ac = 0
alter vg dc = {vsb}
alter vs ac = 1
ac lin 1 {hertz} {hertz}
let source = (imag(-i(vs)) - imag(i(vg)) - imag(i(vd))) / (2 * pi * {hertz})
print source
.endc
.end
""")
    found = spice.run(deck, corner, folder / "run")
    return found["gate_drain"], found["gate"] - found["gate_drain"], found["drain"] - found["gate_drain"], found["source"]


@pytest.mark.parametrize("name", ["tt", "slow", "fast"])
def test_schematic_device_capacitances_match_ngspice(name, design, corners, tmp_path):
    device = lna.solve(design, corners[name], "ln").devices["M7"]
    instance = f"XM D G S 0 sg13_lv_nmos w={5 * device.fingers}u l={device.l_um}u ng={device.fingers}"
    simulated = measured(device, corners[name], instance, tmp_path)
    for model, value in zip(balance.device_capacitances(device, corners[name], "schematic"), simulated):
        assert model == pytest.approx(value, rel=0.03)


@pytest.mark.parametrize("name", ["tt", "slow", "fast"])
def test_extracted_device_capacitances_match_ngspice(name, design, corners, tmp_path):
    """Each finger as Magic writes it, with the drain and source areas of the whole device shared out."""
    device = lna.solve(design, corners[name], "ln").devices["M7"]
    drain, source = balance.diffusion_um2(device.model, device.fingers)
    instances = "\n".join(f"XM{index} D G S 0 sg13_lv_nmos ad={drain / device.fingers:.6g}p pd=5.38u "
                          f"as={source / device.fingers:.6g}p ps=5.38u w=5u l={device.l_um}u pre_layout=0"
                          for index in range(device.fingers))
    simulated = measured(device, corners[name], instances, tmp_path)
    for model, value in zip(balance.device_capacitances(device, corners[name], "extracted"), simulated):
        assert model == pytest.approx(value, rel=0.05)


def test_process_without_junction_scale_fails(slow):
    odd = spice.Corner("odd", "nokit", 1.2, 27.0)
    with pytest.raises(balance.BalanceError, match="nokit"):
        balance.device_capacitances(slow.devices["M7"], odd, "schematic")


# extracted wiring

def test_wiring_sums_nets_and_grounds_a_floating_net(wires):
    grounded = {second: farad for first, second, farad in wires.capacitors if first == "0"}
    assert grounded["OUTP"] == pytest.approx(11e-15)
    assert grounded["OUTN"] == pytest.approx(12e-15)
    assert grounded["TM"] == pytest.approx(4e-15)
    assert [item for item in wires.capacitors if "G6" in item[:2]] == [("G6", "X", 2e-15)]


def test_wire_resistance_is_reduced_to_the_terminals(wires):
    """G7 joins CC7, RB7 and M7 through three 2 ohm wires, which reduce to 6 ohm between each two of them."""
    assert wires.nodes[("M7", "g")] == "G7:M7.g" and wires.nodes[("CC7", "plus")] == "G7"
    found = {frozenset((first, second)): siemens for first, second, siemens, net in wires.conductances if net == "G7"}
    assert found == {frozenset(("G7", "G7:M7.g")): pytest.approx(1 / 6), frozenset(("G7", "G7:RB7.2")): pytest.approx(1 / 6),
                     frozenset(("G7:M7.g", "G7:RB7.2")): pytest.approx(1 / 6)}


def test_pin_of_a_port_is_its_node(wires):
    found = {frozenset((first, second)): siemens for first, second, siemens, net in wires.conductances if net == "OUTP"}
    assert found[frozenset(("OUTP", "OUTP:M6.d"))] == pytest.approx(1 / WIRE_OHM)


def test_missing_extracted_netlist_fails(design, tmp_path):
    with pytest.raises(balance.BalanceError, match=f"{tmp_path / 'absent.spice'}: no netlist"):
        balance.read_wiring(tmp_path / "absent.spice", design)


@pytest.mark.parametrize("replace, message", [
    (("Cw0 OUTP VSS 1e-14", "Cw0 OUTP VSS ten"), "unreadable capacitor: Cw0 OUTP VSS ten"),
    (("Cw0 OUTP VSS 1e-14", "Cw0 OUTP VSS"), "unreadable capacitor: Cw0 OUTP VSS"),
    (("Cw0 OUTP VSS 1e-14", "Cw0 OUTP VSS 0"), "capacitor of 0.0 F: Cw0 OUTP VSS 0"),
    (("Cw0 OUTP VSS 1e-14", "Lw0 OUTP VSS 1e-9"), "unread line: Lw0 OUTP VSS 1e-9"),
    ((".ends lna", ""), "no complete subcircuit"),
    (("XCC7 ", "* XCC7 "), "no extracted device for XCC7"),
])
def test_garbled_extracted_netlist_fails(design, tmp_path, replace, message):
    path = extracted_like(design, tmp_path / "lna.spice", replace=replace)
    with pytest.raises(balance.BalanceError) as caught:
        balance.read_wiring(path, design)
    assert str(caught.value).startswith(str(path)) and message in str(caught.value)


def test_netlist_without_wire_capacitance_on_the_pair_fails(design, tmp_path):
    path = extracted_like(design, tmp_path / "lna.spice", {("X", "VSS"): 20e-15, ("G7", "VSS"): 3e-15})
    with pytest.raises(balance.BalanceError, match=f"{path}: no wire capacitance on OUTP, OUTN, T, G6, so"):
        balance.read_wiring(path, design)


def test_command_names_the_missing_netlist_on_one_line(tmp_path, capsys):
    assert cli.main(["balance", "--extracted", str(tmp_path / "absent.spice")]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("error: ") and str(tmp_path / "absent.spice") in error


def test_command_names_the_garbled_netlist_on_one_line(design, tmp_path, capsys):
    path = extracted_like(design, tmp_path / "lna.spice", replace=("Cw0 OUTP VSS 1e-14", "Cw0 OUTP VSS ten"))
    assert cli.main(["balance", "--extracted", str(path)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(f"error: {path}: unreadable capacitor")


def test_command_prints_the_predictions_beside_the_simulation(tmp_path, capsys):
    folder = ac_logs(tmp_path, ["tt"])
    assert cli.main(["balance", "--corner", "tt", "--simulated", str(folder)]) == 0
    printed = capsys.readouterr().out
    rows = [line.split() for line in printed.splitlines() if line.startswith("tt ")]
    assert [row[1] for row in rows[:2]] == ["L1", "L2"]
    assert (rows[0][3], rows[0][6], rows[0][-1]) == ("0.250", "-1.50", "miss")
    assert "2 of 2 predictions lie more than 0.05 dB or 0.3 degrees from the simulation" in printed


def test_command_refuses_an_unknown_corner(capsys):
    assert cli.main(["balance", "--corner", "tt,nokit"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "no corner or crossing is named nokit" in error


# simulated figures and their comparison

def ac_logs(folder, corners, drop=None, text=None):
    for corner in corners:
        log = folder / "spec" / "ac" / corner / "run.log"
        log.parent.mkdir(parents=True)
        lines = [f"{name} = {value}" for name, value in (("imbalance_l1_db", 0.25), ("phase_error_l1_deg", -1.5),
                                                         ("imbalance_l2_db", 0.2), ("phase_error_l2_deg", -1.2))
                 if name != drop]
        log.write_text(text or "\n".join(lines) + "\n")
    return folder


def test_simulated_figures_are_read_by_corner_and_band(tmp_path):
    found = balance.simulated(ac_logs(tmp_path, ["tt", "slow"]), ["tt", "slow"])
    assert found[("slow", "l2")] == (0.2, -1.2)


def test_missing_ac_run_fails(tmp_path):
    with pytest.raises(balance.BalanceError, match=f"{tmp_path / 'spec/ac/tt/run.log'} does not exist"):
        balance.simulated(tmp_path, ["tt"])


@pytest.mark.parametrize("drop, text, message", [
    ("phase_error_l2_deg", None, "no phase_error_l2_deg"),
    (None, "imbalance_l1_db = nan\nphase_error_l1_deg = -1.5\nimbalance_l2_db = 0.2\nphase_error_l2_deg = -1.2\n",
     "not a number: imbalance_l1_db"),
])
def test_garbled_ac_run_fails(tmp_path, drop, text, message):
    folder = ac_logs(tmp_path, ["tt"], drop, text)
    with pytest.raises(balance.BalanceError, match=message) as caught:
        balance.simulated(folder, ["tt"])
    assert str(folder / "spec/ac/tt/run.log") in str(caught.value)


def prediction(imbalance_db, phase_deg, corner="tt", band="l1"):
    return balance.Prediction(corner, band, complex(imbalance_db / balance.NEPER_DB, math.radians(phase_deg)), {})


@pytest.mark.parametrize("imbalance, phase, miss", [
    (0.0499, 0.0, False), (0.0501, 0.0, True), (-0.0501, 0.0, True),
    (0.0, 0.299, False), (0.0, 0.301, True), (0.0, -0.301, True),
])
def test_a_difference_just_past_the_target_is_a_miss(imbalance, phase, miss):
    [item] = balance.compare([prediction(0.2 + imbalance, -1.5 + phase)], {("tt", "l1"): (0.2, -1.5)})
    assert item.miss is miss


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_takes_the_largest_difference_in_either_order(order):
    predictions = [prediction(0.30, -1.0, "tt"), prediction(0.21, -2.4, "slow")][::order]
    figures = {("tt", "l1"): (0.20, -1.1), ("slow", "l1"): (0.20, -1.0)}
    imbalance, phase = balance.farthest(balance.compare(predictions, figures))
    assert imbalance.prediction.corner == "tt" and phase.prediction.corner == "slow"


def test_a_prediction_without_simulation_fails():
    with pytest.raises(balance.BalanceError, match="no simulated figures at fast, L2"):
        balance.compare([prediction(0.1, -1.0, "fast", "l2")], {})


# sizing of OUTN's load

def test_load_centres_the_imbalance(design, corners):
    trial = copy.deepcopy(design)
    balance.centre_load(trial, corners["tt"], 0.0, log=lambda text: None)
    assert trial["device"]["RL7"]["l_um"] > trial["device"]["RL6"]["l_um"]
    assert balance.mean_imbalance_db(trial, corners["tt"]) == pytest.approx(0.0, abs=0.01)


def test_target_just_past_the_longest_load_fails(design, corners):
    trial = copy.deepcopy(design)
    longest = balance.LONGEST * trial["device"]["RL6"]["l_um"]
    trial["device"]["RL7"]["l_um"] = longest
    reach = balance.mean_imbalance_db(trial, corners["tt"])
    balance.centre_load(copy.deepcopy(trial), corners["tt"], reach + 0.01, log=lambda text: None)
    with pytest.raises(lna.SizingError, match="no RL7 from"):
        balance.centre_load(trial, corners["tt"], reach - 0.01, log=lambda text: None)


def test_centre_study_prints_the_load_and_writes_nothing(tmp_path):
    design = netlist.DESIGNS / "lna.toml"
    before = design.read_text()
    done = subprocess.run([sys.executable, "-m", "ocobleed", "balance", "--centre", "-0.05"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    assert "RL7:" in done.stdout and "against RL6's 7.42 um" in done.stdout
    assert design.read_text() == before
