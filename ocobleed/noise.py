import math

import sympy

from .devices import BOLTZMANN, T0
from .inputs import ToolError


# section II
gamma1, alpha1, gamma2, alpha2, gamma3, alpha3 = sympy.symbols("gamma1 alpha1 gamma2 alpha2 gamma3 alpha3", positive=True)
gm1, rs, r1, r2 = sympy.symbols("g_m1 R_S R_1 R_2", positive=True)
av = sympy.Symbol("A_v", negative=True)
id3 = sympy.Symbol("I_D3", positive=True)
id4 = sympy.Symbol("I_D4", nonnegative=True)
gm_id4 = sympy.Symbol("g_m4/I_D4", positive=True)

# beyond the paper
gamma5, alpha5, gamma6, alpha6 = sympy.symbols("gamma5 alpha5 gamma6 alpha6", positive=True)
gm6, r_load, r_in, r_x, r_input, kt = sympy.symbols("g_m6 R_L R_in R_x R_input kT", positive=True)
gm5, r_noise, gate_noise = sympy.symbols("g_m5 R_n S_ig1", nonnegative=True)

SYMBOLS = {"gamma1": gamma1, "alpha1": alpha1, "gm1": gm1, "rs": rs, "av": av, "gamma2": gamma2, "alpha2": alpha2,
           "r1": r1, "r2": r2, "gamma3": gamma3, "alpha3": alpha3, "gm_id4": gm_id4, "id3": id3, "id4": id4,
           "gamma5": gamma5, "alpha5": alpha5, "gm5": gm5, "r_noise": r_noise, "r_in": r_in, "r_x": r_x,
           "r_input": r_input, "gate_noise": gate_noise, "kt": kt, "gamma6": gamma6, "alpha6": alpha6, "gm6": gm6,
           "r_load": r_load}

# eq. (3)
EQ3_TERMS = {
    "M1": (1 + 1 / (1 - av)) ** 2 * gamma1 / (alpha1 * gm1 * rs),
    "M2": gamma2 / (alpha2 * (1 - av)),
    "R2": rs / r2,
    "R1": ((2 - av) / (av * (1 - av))) ** 2 * r1 / rs,
}
EQ3 = 1 + sum(EQ3_TERMS.values())

# eq. (4)
bleed = sympy.sqrt(1 + id4 / id3)
gm1_bled = bleed * gm1
av_bled = bleed * av
gm4 = gm_id4 * id4
PRINTED_M4 = (1 + 1 / (1 - av_bled)) ** 2 * gamma3 / (alpha3 * gm1_bled ** 2 * rs)
EQ4_TERMS = {name: term.subs({gm1: gm1_bled, av: av_bled}, simultaneous=True) for name, term in EQ3_TERMS.items()}
# As printed the last term has the unit of ohms, so it is multiplied by gm4 to make it M4's drain noise current at X
# referred to the source, which is dimensionless and zero without bleed current.
EQ4_TERMS["M4"] = gm4 * PRINTED_M4
EQ4 = 1 + sum(EQ4_TERMS.values())

# extended terms
CONVERTER_RN = 2 * gamma6 / (alpha6 * gm6) + 2 / (gm6 ** 2 * r_load)
EXTENDED_TERMS = {
    "M5": gamma5 * gm5 * rs / alpha5,
    "converter": r_noise / rs * ((rs + r_in) / (av_bled * r_in)) ** 2,
    "X resistors": ((2 - av_bled) / (av_bled * (1 - av_bled))) ** 2 * r1 ** 2 / (r_x * rs),
    "input resistors": rs / r_input,
    "M1 gate": gate_noise * rs / (4 * kt),
}

# dimensions as powers of volt, ampere and second
OHM = {"V": 1, "A": -1}
SIEMENS = {"V": -1, "A": 1}
UNITS = {
    gm1: SIEMENS, gm5: SIEMENS, gm6: SIEMENS,
    rs: OHM, r1: OHM, r2: OHM, r_x: OHM, r_input: OHM, r_noise: OHM, r_in: OHM, r_load: OHM,
    id3: {"A": 1}, id4: {"A": 1}, gm_id4: {"V": -1}, kt: {"V": 1, "A": 1, "s": 1}, gate_noise: {"A": 2, "s": 1},
    **dict.fromkeys((gamma1, alpha1, gamma2, alpha2, gamma3, alpha3, gamma5, alpha5, gamma6, alpha6, av), {}),
}


class NoiseError(ToolError, ValueError):
    pass


def dimension(expression, units=UNITS):
    """Powers of V, A and s of an expression; refuses a sum of unlike terms or a dimensioned exponent."""
    expression = sympy.sympify(expression)
    if expression.is_Number:
        return {}
    if expression.is_Symbol:
        if expression not in units:
            raise NoiseError(f"{expression} has no unit")
        return {key: value for key, value in units[expression].items() if value}
    if expression.is_Mul:
        found = {}
        for factor in expression.args:
            for key, value in dimension(factor, units).items():
                found[key] = found.get(key, 0) + value
        return {key: value for key, value in found.items() if value}
    if expression.is_Pow:
        base, exponent = expression.args
        if dimension(exponent, units):
            raise NoiseError(f"the exponent of {expression} has a unit")
        if not exponent.is_Number:
            if dimension(base, units):
                raise NoiseError(f"{expression} raises a quantity with a unit to a symbolic power")
            return {}
        return {key: value * exponent for key, value in dimension(base, units).items()}
    if expression.is_Add:
        found = [dimension(term, units) for term in expression.args]
        if any(item != found[0] for item in found):
            raise NoiseError(f"{expression} adds terms of different units")
        return found[0]
    raise NoiseError(f"{expression} is not a sum, product or power")


# numeric forms

INFINITE_ALLOWED = {"r2", "r_x", "r_input"}


def _value(name, value):
    symbol = SYMBOLS[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise NoiseError(f"{name} = {value!r} is not a number")
    if math.isinf(value) and not (value > 0 and name in INFINITE_ALLOWED):
        raise NoiseError(f"{name} = {value!r} is not finite")
    if symbol.is_negative and value >= 0:
        raise NoiseError(f"{name} = {value!r} must be negative; the stage gain Av is -gm1 R1 in the paper")
    if symbol.is_positive and value <= 0:
        raise NoiseError(f"{name} = {value!r} must be above zero")
    if symbol.is_nonnegative and value < 0:
        raise NoiseError(f"{name} = {value!r} must not be negative")
    return float(value)


def _numeric(terms):
    found = {}
    for name, term in terms.items():
        symbols = sorted(term.free_symbols, key=str)
        found[name] = (symbols, sympy.lambdify(symbols, term, "math"))
    return found


NAMES = {symbol: name for name, symbol in SYMBOLS.items()}
_EQ3 = _numeric(EQ3_TERMS)
_EQ4 = _numeric(EQ4_TERMS)
_EXTENDED = _numeric(EXTENDED_TERMS)


def _evaluate(compiled, values, kelvin):
    # Each term is the noise of a part at the circuit's temperature over the source's at T0, so it scales with T/T0.
    if isinstance(kelvin, bool) or not isinstance(kelvin, (int, float)) or not math.isfinite(kelvin) or kelvin <= 0:
        raise NoiseError(f"temperature = {kelvin!r} K is not a positive number")
    checked = {name: _value(name, value) for name, value in values.items()}
    found = {}
    for term, (symbols, function) in compiled.items():
        value = function(*(checked[NAMES[symbol]] for symbol in symbols))
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"the {term} term is {value!r}, not a finite number of at least zero")
        found[term] = value * kelvin / T0
    return found


def eq3_terms(*, gamma1, alpha1, gm1, rs, av, gamma2, alpha2, r1, r2=math.inf, kelvin=T0):
    """F - 1 of eq. (3) by part, for a circuit at kelvin and a source at T0. r2 is infinite without R2."""
    return _evaluate(_EQ3, dict(gamma1=gamma1, alpha1=alpha1, gm1=gm1, rs=rs, av=av, gamma2=gamma2, alpha2=alpha2,
                                r1=r1, r2=r2), kelvin)


def eq4_terms(*, gamma1, alpha1, gm1, rs, av, gamma2, alpha2, r1, gamma3, alpha3, gm_id4, id3, id4, r2=math.inf,
              kelvin=T0):
    """F - 1 of eq. (4) by part. gm1 and av are M1's at the load current id3 alone, as in the paper, which raises both
    by sqrt(1 + id4/id3). gamma3, alpha3 and gm_id4 are those of the bleed source M4."""
    return _evaluate(_EQ4, dict(gamma1=gamma1, alpha1=alpha1, gm1=gm1, rs=rs, av=av, gamma2=gamma2, alpha2=alpha2,
                                r1=r1, r2=r2, gamma3=gamma3, alpha3=alpha3, gm_id4=gm_id4, id3=id3, id4=id4), kelvin)


def converter_noise_resistance(*, gamma6, alpha6, gm6, r_load):
    """Input noise resistance of a pair driven on one gate with a high tail impedance, from the drain noise of both
    devices and both loads."""
    values = {name: _value(name, value) for name, value in dict(gamma6=gamma6, alpha6=alpha6, gm6=gm6, r_load=r_load).items()}
    return float(CONVERTER_RN.subs({SYMBOLS[name]: value for name, value in values.items()}))


def extended_terms(*, gamma5, alpha5, gm5, r_noise, r_in, r_x=math.inf, r_input=math.inf, gate_noise=0.0, kelvin=T0,
                   **eq4):
    """The terms of eq. (4) and those of the parts that the paper's circuit does not have: the follower's sink M5,
    the converter with input noise resistance r_noise behind a stage of input resistance r_in, the resistors r_x from
    X and r_input from RFIN to AC ground, and M1's induced gate noise, gate_noise in A^2/Hz at kelvin."""
    found = eq4_terms(kelvin=kelvin, **eq4)
    values = {name: eq4[name] for name in ("rs", "av", "gm1", "id3", "id4", "r1")}
    values.update(gamma5=gamma5, alpha5=alpha5, gm5=gm5, r_noise=r_noise, r_in=r_in, r_x=r_x, r_input=r_input,
                  gate_noise=gate_noise, kt=BOLTZMANN * kelvin)
    found.update(_evaluate(_EXTENDED, values, kelvin))
    return found


def noise_factor(terms):
    if not terms:
        raise NoiseError("no terms")
    for name, value in terms.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise NoiseError(f"the {name} term is {value!r}, not a finite number of at least zero")
    return 1.0 + sum(terms.values())


def noise_figure_db(terms):
    return 10 * math.log10(noise_factor(terms))


# section III, Y-factor

def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NoiseError(f"{name} = {value!r} is not a finite number")
    return float(value)


def enr_db(t_hot, t_cold=T0, t0=T0):
    """Eq. (7): the excess noise ratio in dB of a source switched between t_hot and t_cold kelvin."""
    hot, cold, reference = _finite("Ts on", t_hot), _finite("Ts off", t_cold), _finite("T0", t0)
    if cold < 0 or reference <= 0:
        raise NoiseError(f"temperatures of {cold:g} K and T0 = {reference:g} K are not physical")
    if hot <= cold:
        raise NoiseError(f"the hot temperature {hot:g} K is not above the cold one, {cold:g} K")
    return 10 * math.log10((hot - cold) / reference)


def y_factor_db(hot_density, cold_density):
    """Y in dB from the output noise power densities of the hot and the cold run."""
    hot, cold = _finite("hot output noise", hot_density), _finite("cold output noise", cold_density)
    if hot <= 0 or cold <= 0:
        raise NoiseError(f"output noise densities of {hot:g} and {cold:g} are not both above zero")
    return 10 * math.log10(hot / cold)


def noise_figure_y_db(enr, y):
    """Eq. (6): the noise figure in dB from the ENR and Y in dB. It holds with the cold source at T0."""
    enr, y = _finite("ENR", enr), _finite("Y", y)
    if y <= 0:
        raise NoiseError(f"Y = {y:g} dB: the hot run must give more output noise than the cold one")
    return 10 * math.log10(10 ** (enr / 10) / (10 ** (y / 10) - 1))
