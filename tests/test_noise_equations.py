import math

import pytest
import sympy

from ocobleed import devices, noise, spice

BOLTZMANN = 1.380649e-23

POINT = dict(gamma1=0.85, alpha1=0.95, gm1=0.03, rs=50.0, av=-8.0, gamma2=0.8, alpha2=0.9, r1=600.0)
BLEED = dict(gamma3=1.25, alpha3=0.88, gm_id4=10.0, id3=0.6e-3, id4=3.9e-3)


def table_point(corner_name):
    """Eq. (4)'s inputs from the device tables: M1 at 52 fingers of 0.18 um and M2 at 2 fingers of 0.13 um for the
    load current alone, M4 at 0.5 um, with Av = -gm1 R1."""
    corner = spice.corners()[corner_name]
    m1 = devices.lookup("sg13_lv_nmos", corner, 9.0, 0.18, 0.6, fingers=52)
    m2 = devices.lookup("sg13_lv_nmos", corner, 7.0, 0.13, 0.5, fingers=2)
    m4 = devices.lookup("sg13_lv_pmos", corner, 8.0, 0.5, 0.55, fingers=64)
    r1 = 900.0
    values = dict(gamma1=m1.gamma, alpha1=m1.alpha, gm1=m1.gm, rs=50.0, av=-m1.gm * r1, gamma2=m2.gamma, alpha2=m2.alpha,
                  r1=r1, gamma3=m4.gamma, alpha3=m4.alpha, gm_id4=m4.gm / m4.id, id3=m1.id)
    return values, m1.kelvin


# symbolic forms

def test_eq4_reduces_to_eq3_without_bleed_symbolically():
    assert sympy.simplify(noise.EQ4.subs(noise.id4, 0) - noise.EQ3) == 0
    assert sympy.simplify(noise.EQ4_TERMS["M4"].subs(noise.id4, 0)) == 0


def test_eq4_differs_from_eq3_with_bleed():
    assert sympy.simplify(noise.EQ4.subs(noise.id4, noise.id3) - noise.EQ3) != 0


@pytest.mark.parametrize("name, term", [*(("eq3 " + name, term) for name, term in noise.EQ3_TERMS.items()),
                                        *(("eq4 " + name, term) for name, term in noise.EQ4_TERMS.items()),
                                        *(("extended " + name, term) for name, term in noise.EXTENDED_TERMS.items())])
def test_every_term_is_dimensionless(name, term):
    assert noise.dimension(term) == {}, name


def test_printed_last_term_of_eq4_has_the_unit_of_ohms():
    assert noise.dimension(noise.PRINTED_M4) == {"V": 1, "A": -1}


def test_converter_noise_resistance_is_in_ohms():
    assert noise.dimension(noise.CONVERTER_RN) == {"V": 1, "A": -1}


def test_dimension_refuses_a_sum_of_unlike_terms():
    with pytest.raises(noise.NoiseError, match="different units"):
        noise.dimension(noise.rs + noise.gm1)


def test_dimension_refuses_a_symbol_without_a_unit():
    with pytest.raises(noise.NoiseError, match="has no unit"):
        noise.dimension(noise.rs * sympy.Symbol("x"))


def test_dimension_refuses_a_unit_in_an_exponent():
    with pytest.raises(noise.NoiseError, match="exponent"):
        noise.dimension(2 ** noise.rs)


# numeric forms

def test_eq3_against_a_hand_calculation():
    # 1 + (1 + 1/9)^2 0.85/(0.95 0.03 50) + 0.8/(0.9 9) + 0 + (10/72)^2 600/50
    expected = {"M1": (10 / 9) ** 2 * 0.85 / (0.95 * 1.5), "M2": 0.8 / 8.1, "R2": 0.0, "R1": (10 / 72) ** 2 * 12}
    assert noise.eq3_terms(**POINT) == pytest.approx(expected, rel=1e-12)
    assert noise.noise_factor(noise.eq3_terms(**POINT)) == pytest.approx(1 + sum(expected.values()), rel=1e-12)


def test_eq3_takes_a_follower_resistor():
    assert noise.eq3_terms(**POINT, r2=500.0)["R2"] == pytest.approx(0.1)


def test_eq4_against_a_hand_calculation():
    bleed = math.sqrt(1 + 3.9 / 0.6)
    gm1, av = 0.03 * bleed, -8.0 * bleed
    transfer = (1 + 1 / (1 - av)) ** 2
    expected = {"M1": transfer * 0.85 / (0.95 * gm1 * 50), "M2": 0.8 / (0.9 * (1 - av)), "R2": 0.0,
                "R1": ((2 - av) / (av * (1 - av))) ** 2 * 600 / 50,
                "M4": transfer * 10 * 3.9e-3 * 1.25 / (0.88 * gm1 ** 2 * 50)}
    assert noise.eq4_terms(**POINT, **BLEED) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("corner_name", ["tt", "slow"])
def test_eq4_reduces_to_eq3_without_bleed_at_table_points(corner_name):
    values, kelvin = table_point(corner_name)
    bleed = {name: values.pop(name) for name in ("gamma3", "alpha3", "gm_id4", "id3")}
    plain = noise.eq3_terms(**values, kelvin=kelvin)
    unbled = noise.eq4_terms(**values, **bleed, id4=0.0, kelvin=kelvin)
    assert unbled.pop("M4") == 0
    assert unbled == pytest.approx(plain, rel=1e-12)
    assert noise.eq4_terms(**values, **bleed, id4=4 * bleed["id3"], kelvin=kelvin)["M4"] > 0.01


def test_terms_scale_with_the_circuit_temperature():
    cold, hot = noise.eq4_terms(**POINT, **BLEED), noise.eq4_terms(**POINT, **BLEED, kelvin=358.15)
    assert {name: hot[name] / cold[name] for name in cold if cold[name]} == \
        pytest.approx(dict.fromkeys([name for name in cold if cold[name]], 358.15 / 290))


@pytest.mark.parametrize("name, value", [("av", 3.0), ("av", 0.0), ("gm1", -0.01), ("gm1", 0.0), ("rs", math.nan),
                                         ("r1", math.inf), ("gamma1", "0.8"), ("alpha1", True)])
def test_eq3_refuses_a_bad_input(name, value):
    with pytest.raises(noise.NoiseError, match=name):
        noise.eq3_terms(**{**POINT, name: value})


def test_eq3_refuses_a_missing_input():
    values = dict(POINT)
    del values["gm1"]
    with pytest.raises(TypeError, match="gm1"):
        noise.eq3_terms(**values)


def test_eq4_refuses_a_negative_bleed_current():
    with pytest.raises(noise.NoiseError, match="id4"):
        noise.eq4_terms(**POINT, **{**BLEED, "id4": -1e-3})


def test_noise_factor_refuses_a_garbled_term():
    with pytest.raises(noise.NoiseError):
        noise.noise_factor({"M1": 0.5, "M2": math.nan})
    with pytest.raises(noise.NoiseError):
        noise.noise_factor({})


# extended terms

def test_extended_terms_add_nothing_for_parts_that_are_absent():
    bare = noise.extended_terms(gamma5=1.0, alpha5=1.0, gm5=0.0, r_noise=0.0, r_in=50.0, **POINT, **BLEED)
    assert noise.noise_factor(bare) == pytest.approx(noise.noise_factor(noise.eq4_terms(**POINT, **BLEED)), rel=1e-12)


def test_extended_terms_against_a_hand_calculation():
    bleed = math.sqrt(1 + 3.9 / 0.6)
    av = -8.0 * bleed
    kelvin = 300.0
    terms = noise.extended_terms(gamma5=0.9, alpha5=0.95, gm5=4e-3, r_noise=40.0, r_in=45.0, r_x=20e3, r_input=30e3,
                                 gate_noise=2e-25, kelvin=kelvin, **POINT, **BLEED)
    scale = kelvin / 290
    assert terms["M5"] == pytest.approx(0.9 * 4e-3 * 50 / 0.95 * scale)
    assert terms["converter"] == pytest.approx(40 / 50 * (95 / (45 * av)) ** 2 * scale)
    assert terms["X resistors"] == pytest.approx(((2 - av) / (av * (1 - av))) ** 2 * 600 ** 2 / (20e3 * 50) * scale)
    assert terms["input resistors"] == pytest.approx(50 / 30e3 * scale)
    assert terms["M1 gate"] == pytest.approx(2e-25 * 50 / (4 * BOLTZMANN * 290))


def test_converter_term_is_four_rn_over_av_squared_rs_when_matched():
    terms = noise.extended_terms(gamma5=1.0, alpha5=1.0, gm5=0.0, r_noise=40.0, r_in=50.0, **POINT, **{**BLEED, "id4": 0.0})
    assert terms["converter"] == pytest.approx(4 * 40 / (8.0 ** 2 * 50))


def test_converter_noise_resistance_against_a_hand_calculation():
    assert noise.converter_noise_resistance(gamma6=0.8, alpha6=0.9, gm6=0.02, r_load=400.0) == \
        pytest.approx(2 * 0.8 / (0.9 * 0.02) + 2 / (0.02 ** 2 * 400))


# Y-factor, eq. (6) and eq. (7)

def test_yfactor_against_a_hand_calculation():
    # 50 ohm into an amplifier whose only noise is a 50 ohm series resistor at T0: F = 2. With the source at
    # 3190 K and 290 K the output noise goes as 3190 + 290 and 290 + 290, so Y = 6 and ENR = 10 dB.
    enr = noise.enr_db(3190.0, 290.0)
    y = noise.y_factor_db(3190.0 + 290.0, 290.0 + 290.0)
    assert enr == pytest.approx(10.0)
    assert y == pytest.approx(10 * math.log10(6))
    assert noise.noise_figure_y_db(enr, y) == pytest.approx(10 * math.log10(2))


def test_yfactor_refuses_hot_equal_to_cold():
    with pytest.raises(noise.NoiseError, match="more output noise"):
        noise.noise_figure_y_db(10.0, noise.y_factor_db(1e-17, 1e-17))


def test_yfactor_refuses_a_swapped_pair():
    y = noise.y_factor_db(290.0 + 290.0, 3190.0 + 290.0)
    assert y < 0
    with pytest.raises(noise.NoiseError, match="more output noise"):
        noise.noise_figure_y_db(10.0, y)


def test_enr_refuses_swapped_temperatures():
    with pytest.raises(noise.NoiseError, match="not above"):
        noise.enr_db(290.0, 3190.0)


@pytest.mark.parametrize("hot, cold", [(None, 1e-17), (1e-16, math.nan), ("1e-16", 1e-17), (1e-16, 0.0)])
def test_yfactor_refuses_a_missing_or_garbled_run(hot, cold):
    with pytest.raises(noise.NoiseError):
        noise.y_factor_db(hot, cold)


@pytest.mark.parametrize("enr, y", [(math.nan, 3.0), (10.0, math.inf), ("10", 3.0)])
def test_noise_figure_refuses_a_garbled_figure(enr, y):
    with pytest.raises(noise.NoiseError):
        noise.noise_figure_y_db(enr, y)
