import math

from .inputs import ToolError


class CheckError(ToolError, ValueError):
    pass


def _figure(figures, name):
    if name not in figures:
        raise CheckError(f"the bench printed no figure {name}")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{name} = {value!r} is not a finite number")
    return float(value)


# bleed mirror

BLEED_RATIO = (0.8, 1.25)
IBLEED_HEADROOM_V = 0.2


def bleed_conducts(figures, vdd, mode="ln"):
    """Raises CheckError unless the bleed mirror carries N times IBLEED with the pin below VDD.

    A source fed from VDD into the pin drives it above VDD and turns the mirror off, and its current then returns
    through the n-well and is missing from IDD."""
    ratio = _figure(figures, f"bleed_ratio_{mode}")
    pin = _figure(figures, f"v_ibleed_{mode}")
    if pin > vdd - IBLEED_HEADROOM_V:
        raise CheckError(f"V(IBLEED) = {pin:.3f} V in mode {mode} is within {IBLEED_HEADROOM_V} V of VDD = {vdd} V, "
                         "so the bleed diode is not drawing its reference")
    low, high = BLEED_RATIO
    if not low <= ratio <= high:
        raise CheckError(f"the bleed current is {ratio:.3f} times N times IBLEED in mode {mode}, outside {low} to {high}")
    return ratio


# noise source

SOURCE_TOLERANCE_DB = 0.1


def source_is_50_ohm_at_290_k(figures, bands=("l1", "l2")):
    """Raises CheckError unless the source resistor's own output noise is 4k 290 K 50 ohm times the gain squared.

    The noise bench prints that ratio in dB. A source resistor that ngspice turned into a noiseless B-source gives
    minus infinity or no number, and a source left at the corner's own temperature is 0.15 dB high at 27 C and
    about 0.9 dB off at 85 C and -40 C."""
    found = {}
    for band in bands:
        value = _figure(figures, f"source_check_{band}_db")
        if abs(value) > SOURCE_TOLERANCE_DB:
            raise CheckError(f"the source's output noise at {band} is {value:+.3f} dB from 50 ohm at 290 K "
                             f"(tolerance {SOURCE_TOLERANCE_DB} dB)")
        found[band] = value
    return found
