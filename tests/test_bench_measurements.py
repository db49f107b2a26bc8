import cmath
import collections
import math

import numpy as np
import pytest

from harness import kelvin, run_standin
from ocobleed import netlist

LOAD_F = 100e-15
BLOCK_F = 100e-12
SOURCE_OHM = 50.0
BANDS = {"low": netlist.BANDS["low_hz"], "l2": netlist.BANDS["l2_hz"], "l1": netlist.BANDS["l1_hz"]}


# ac: gain, imbalance and phase of ideal outputs

AC_GAIN = 4.0
AC_LAG_OHM = 200.0
# a milliohm into 100 fF puts the pole near 1.6e15 Hz, so that output follows its source
AC_STRAIGHT_OHM = 1e-3


@pytest.fixture(scope="module", params=["outn", "outp"])
def ac(request, written, corners, tmp_path_factory):
    lagging = request.param
    rp = AC_LAG_OHM if lagging == "outp" else AC_STRAIGHT_OHM
    rn = AC_LAG_OHM if lagging == "outn" else AC_STRAIGHT_OHM
    figures = run_standin(written.benches["ac"], "ac_outputs.spice", corners["tt"], tmp_path_factory.mktemp("ac"),
                          standin_gain=AC_GAIN, standin_rp=rp, standin_rn=rn)
    return lagging, rp, rn, figures


def ac_outputs(frequency, rp, rn):
    omega = 2 * math.pi * frequency
    return AC_GAIN / (1 + 1j * omega * rp * LOAD_F), -AC_GAIN / (1 + 1j * omega * rn * LOAD_F)


@pytest.mark.parametrize("mode", ["ln", "lp"])
@pytest.mark.parametrize("band", BANDS)
def test_ac_gain(ac, band, mode):
    _, rp, rn, figures = ac
    outp, outn = ac_outputs(BANDS[band], rp, rn)
    assert figures[f"gain_{mode}_{band}_db"] == pytest.approx(20 * math.log10(abs(outp - outn)), abs=1e-3)


@pytest.mark.parametrize("band", BANDS)
def test_ac_imbalance(ac, band):
    lagging, rp, rn, figures = ac
    outp, outn = ac_outputs(BANDS[band], rp, rn)
    expected = 20 * math.log10(abs(outp / outn))
    assert figures[f"imbalance_{band}_db"] == pytest.approx(expected, abs=1e-4)
    assert (expected > 0) == (lagging == "outn")


@pytest.mark.parametrize("band", BANDS)
def test_ac_phase_error(ac, band):
    lagging, rp, rn, figures = ac
    outp, outn = ac_outputs(BANDS[band], rp, rn)
    expected = math.degrees(cmath.phase(-outp / outn))
    measured = figures[f"phase_error_{band}_deg"]

    # OUTN lagging makes -OUTP lead OUTN, which the bench counts as a positive error
    assert math.copysign(1, measured) == (1 if lagging == "outn" else -1), f"{measured:+.4f} deg"
    assert measured == pytest.approx(expected, abs=1e-3)
    assert abs(expected) > 0.5


@pytest.mark.parametrize("mode", ["ln", "lp"])
@pytest.mark.parametrize("band", BANDS)
def test_ac_gain_phase(ac, band, mode):
    _, rp, rn, figures = ac
    outp, outn = ac_outputs(BANDS[band], rp, rn)
    assert figures[f"gain_phase_{mode}_{band}_deg"] == pytest.approx(math.degrees(cmath.phase(outp - outn)), abs=1e-3)


@pytest.fixture(scope="module")
def inverted(written, corners, tmp_path_factory):
    return run_standin(written.benches["ac"], "ac_outputs.spice", corners["tt"], tmp_path_factory.mktemp("inverted"),
                       standin_gain=-AC_GAIN, standin_rp=AC_STRAIGHT_OHM, standin_rn=AC_STRAIGHT_OHM)


@pytest.mark.parametrize("mode", ["ln", "lp"])
@pytest.mark.parametrize("band", BANDS)
def test_ac_gain_phase_of_inverted_outputs(inverted, band, mode):
    assert abs(inverted[f"gain_phase_{mode}_{band}_deg"]) == pytest.approx(180, abs=1e-3)
    assert inverted[f"gain_{mode}_{band}_db"] == pytest.approx(20 * math.log10(2 * AC_GAIN), abs=1e-3)


# noise: a shunt resistor at the corner's temperature behind a source at 290 K

@pytest.fixture(scope="module")
def noise(written, corners, tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    return {(corner, shunt): run_standin(written.benches["noise"], "noise_shunt.spice", corners[corner],
                                         folder / f"{corner}_{shunt:g}", standin_rp=shunt)
            for corner, shunt in (("tt", 50.0), ("tt", 300.0), ("slow", 300.0))}


@pytest.mark.parametrize("corner, shunt", [("tt", 50.0), ("tt", 300.0), ("slow", 300.0)])
def test_noise_figure_of_a_shunt_resistor(noise, corners, corner, shunt):
    expected = 10 * math.log10(1 + SOURCE_OHM / shunt * kelvin(corners[corner]) / 290)
    figures = noise[corner, shunt]
    assert figures["nf_l1_db"] == pytest.approx(expected, abs=0.05)
    assert figures["nf_l2_db"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("corner, shunt", [("tt", 50.0), ("slow", 300.0)])
def test_noise_source_check_of_a_shunt_resistor(noise, corner, shunt):
    figures = noise[corner, shunt]
    assert abs(figures["source_check_l1_db"]) < 1e-3
    assert abs(figures["source_check_l2_db"]) < 1e-3


# sp: a shunt at RFIN behind the bench's DC block

def s11_db(frequency, resistance, inductance):
    omega = 2 * np.pi * np.asarray(frequency)
    impedance = resistance + 1j * omega * inductance + 1 / (1j * omega * BLOCK_F)
    return 20 * np.log10(np.abs((impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)))


BAND = np.linspace(1.1e9, 1.7e9, 61)
WIDE = 50e6 * 10 ** (np.arange(72) / 40)

# The block's reactance makes the pure shunt worst at the band's low end, the inductor the other shunt at its high end.
SHUNTS = {"resistive": (75.0, 1e-15), "inductive": (75.0, 5e-9)}


@pytest.fixture(scope="module")
def sp(written, corners, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sp")
    return {name: run_standin(written.benches["sp"], "sp_shunt.spice", corners["tt"], folder / name,
                              standin_r=resistance, standin_l=inductance)
            for name, (resistance, inductance) in SHUNTS.items()}


def test_sp_resistive_shunt_is_near_75_ohm(sp):
    assert sp["resistive"]["s11_max_db"] == pytest.approx(20 * math.log10(25 / 125), abs=0.02)


@pytest.mark.parametrize("name, worst", [("resistive", 0), ("inductive", -1)])
@pytest.mark.parametrize("figure", ["s11_max_db", "s11_lp_max_db"])
def test_sp_worst_s11_in_the_band(sp, name, worst, figure):
    expected = s11_db(BAND, *SHUNTS[name])
    assert int(np.argmax(expected)) == (worst % len(BAND))
    assert sp[name][figure] == pytest.approx(expected.max(), abs=0.01)


@pytest.mark.parametrize("name", SHUNTS)
def test_sp_worst_s11_wide(sp, name):
    assert sp[name]["s11_wide_max_db"] == pytest.approx(s11_db(WIDE, *SHUNTS[name]).max(), abs=0.01)


# op: a resistor across the supply

@pytest.mark.parametrize("corner", ["tt", "slow"])
@pytest.mark.parametrize("load", [1e3, 4.7e3])
def test_op_supply_current(written, corners, tmp_path, corner, load):
    figures = run_standin(written.benches["op"], "op_load.spice", corners[corner], tmp_path, standin_r=load)
    bias = written.design["bias"]
    vdd = corners[corner].vdd
    for mode in ("ln", "lp"):
        expected = (vdd / load + (bias["ibias_ua"] + bias[f"ibleed_{mode}_ua"]) * 1e-6) * 1e3
        assert figures[f"idd_{mode}_ma"] == pytest.approx(expected, rel=1e-5), mode


# stability: a parallel RLC tank on RFIN

GHZ, MHZ = netlist.STABILITY["runs"]
FLOOR = netlist.STABILITY["floor"]
WINDOWS = {"ghz": GHZ, "mhz": MHZ}
CAPACITANCE = {"ghz": 1e-12, "mhz": 10e-12}
COUPLING = 0.1
LIMIT_V = 10.0

Tank = collections.namedtuple("Tank", "window ratio cycles")


def spacing(window):
    run = WINDOWS[window]
    return run["kick_late"][0] - run["kick_early"][0]


def tank_values(tank):
    """Element values of a tank whose late over early ratio is tank.ratio; a ratio above one needs a negative
    resistance, which the stand-in draws as a conductance limited near LIMIT_V."""
    dt = spacing(tank.window)
    capacitance = CAPACITANCE[tank.window]
    tau = -dt / math.log(tank.ratio)
    omega = 2 * math.pi * tank.cycles / dt
    resistance = tau / (2 * capacitance)
    values = {"tank_c": capacitance * (1 - COUPLING), "tank_couple": capacitance * COUPLING,
              "tank_l": 1 / (capacitance * (omega ** 2 + 1 / tau ** 2)), "tank_limit_v": LIMIT_V}
    if resistance > 0:
        values.update(tank_r=resistance, tank_g_negative=0.0)
    else:
        values.update(tank_r=100 * -resistance, tank_g_negative=1 / (100 * -resistance) - 1 / resistance)
    return values


def closed_form(tank):
    values = tank_values(tank)
    conductance = 1 / values["tank_r"] - values["tank_g_negative"]
    capacitance = values["tank_c"] + values["tank_couple"]
    return math.exp(-spacing(tank.window) * conductance / (2 * capacitance))


@pytest.fixture(scope="module")
def stability(written, corners, tmp_path_factory):
    folder = tmp_path_factory.mktemp("stability")
    done = {}

    def run(tank):
        if tank not in done:
            name = f"{tank.window}_{tank.ratio:g}_{tank.cycles:g}"
            done[tank] = run_standin(written.benches["stability"], "tank.spice", corners["tt"], folder / name,
                                     **tank_values(tank))
        return done[tank]

    return run


# The tank rings a whole number of periods between the windows' starts, so that the bench's detrend through three
# points of each window takes the same share of both.
TANKS = [Tank("ghz", 0.47, 10), Tank("ghz", 0.53, 10), Tank("ghz", 1.5, 10),
         Tank("mhz", 0.47, 5), Tank("mhz", 0.53, 5), Tank("mhz", 2.0, 5)]


@pytest.mark.parametrize("tank", TANKS, ids=lambda tank: f"{tank.window}-{tank.ratio:g}")
def test_stability_ratio_of_a_tank(stability, tank):
    expected = closed_form(tank)
    figures = stability(tank)
    for signal in ("input", "differential"):
        measured = figures[f"ring_ln_open_{tank.window}_kick_{signal}"]
        assert measured == pytest.approx(expected, rel=0.03), signal
        assert (measured > 0.5) == (tank.ratio > 0.5), f"{measured:.4f} against {expected:.4f}"
    if tank.ratio > 1:
        assert figures[f"ring_ln_open_{tank.window}_kick_input"] > 1


def test_stability_ring_ratio_is_the_greatest(stability):
    greatest = set()
    for tank in TANKS:
        figures = stability(tank)
        rings = {name: value for name, value in figures.items() if name.startswith("ring_") and name != "ring_ratio"}
        assert len(rings) == 32
        assert figures["ring_ratio"] == max(rings.values())
        greatest.add(max(rings, key=rings.get).split("_")[3])
    assert greatest == {"ghz", "mhz"}


# A 10 ohm shunt settles within a nanosecond, so that every early window holds less than the floor.
SETTLED = {"tank_r": 10.0, "tank_l": 1.0, "tank_c": 1e-12, "tank_couple": 1e-13, "tank_g_negative": 0.0,
           "tank_limit_v": LIMIT_V}


@pytest.fixture(scope="module")
def settled(written, corners, tmp_path_factory):
    return run_standin(written.benches["stability"], "tank.spice", corners["tt"], tmp_path_factory.mktemp("settled"),
                       **SETTLED)


def test_stability_settled_response_counts_as_no_ringing(settled):
    assert settled["ring_ratio"] < 0.1


def test_stability_divides_by_the_greater_of_early_ringing_and_floor(stability, settled):
    # the bench prints swing, early and late before each figure, so the last of them belong to the last figure
    above = set()
    for figures in [*(stability(tank) for tank in TANKS), settled]:
        least = max(figures["early"], FLOOR * figures["swing"])
        assert figures["ring_lp_shorted_mhz_step_input"] == pytest.approx(figures["late"] / least, rel=1e-5, abs=1e-12)
        above.add(figures["early"] > FLOOR * figures["swing"])
    assert above == {True, False}


# Off a whole number of periods the three points of the detrend fall on different phases of the ringing in the
# two windows, and the figure moves away from the tank's decay.
@pytest.mark.parametrize("tank", [Tank("ghz", 0.53, 12.25), Tank("mhz", 0.53, 5.25), Tank("ghz", 0.47, 10.75)],
                         ids=lambda tank: f"{tank.window}-{tank.ratio:g}-{tank.cycles:g}")
def test_stability_ratio_of_a_tank_off_whole_periods(stability, tank):
    expected = closed_form(tank)
    measured = stability(tank)[f"ring_ln_open_{tank.window}_kick_input"]
    assert (measured > 0.5) == (tank.ratio > 0.5), f"{measured:.4f} against {expected:.4f}"
    assert measured == pytest.approx(expected, rel=0.03)
