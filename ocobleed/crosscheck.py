from pathlib import Path

import numpy as np

from .inputs import ToolError


class CrosscheckError(ToolError, ValueError):
    pass


def _existing(path):
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"{path} does not exist")
    return path


def waveform(raw_path, signal):
    """(time, values) of one vector of an ngspice transient raw file, binary or ascii."""
    from spicelib import RawRead

    path = _existing(raw_path)
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        names = {name.lower(): name for name in raw.get_trace_names()}
    except Exception as error:
        raise CrosscheckError(f"{path} is not a readable ngspice raw file: {error}") from None

    # ngspice writes a vector made by let from node voltages as v(name)
    wanted = next((names[key] for key in (signal.lower(), f"v({signal.lower()})") if key in names), None)
    if wanted is None:
        raise CrosscheckError(f"{path} has no vector {signal}; it has {', '.join(names)}")
    if "time" not in names:
        raise CrosscheckError(f"{path} is not a transient: it has no time vector")
    try:
        time = np.asarray(raw.get_trace(names["time"]).get_wave(), dtype=float)
        values = np.asarray(raw.get_trace(wanted).get_wave(), dtype=float)
    except Exception as error:
        raise CrosscheckError(f"{path}: {signal} cannot be read: {error}") from None

    if len(time) < 3 or len(time) != len(values):
        raise CrosscheckError(f"{path}: {signal} has {len(values)} points against {len(time)} times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise CrosscheckError(f"{path}: {signal} or its time has values that are not finite")
    if np.any(np.diff(time) < 0):
        raise CrosscheckError(f"{path}: the time vector is not in order")
    return time, values


def ringing(time, values, start, stop):
    """Peak to peak of values from start to stop after the value at start and then the window's least-squares
    quadratic are taken out, as the stability bench does with its find, integ and pp measurements."""
    if not time[0] <= start < stop <= time[-1]:
        raise CrosscheckError(f"the window {start:g} s to {stop:g} s is not inside the run, {time[0]:g} s to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    first = np.interp(start, time, values)
    v = np.concatenate(([first], values[inside], [np.interp(stop, time, values)])) - first

    # projection on the first three Legendre polynomials of u in -1 to 1, integrated by trapezoids as ngspice does
    middle, half = (start + stop) / 2, (stop - start) / 2
    u = (t - middle) / half
    legendre = [np.ones_like(u), u, 1.5 * u * u - 0.5]
    weights = [(2 * order + 1) * np.trapezoid(v * shape, t) / (2 * half) for order, shape in enumerate(legendre)]

    # ngspice's pp reads the samples in the window, without the interpolated ends
    sampled = (time >= start) & (time <= stop)
    if sampled.sum() < 3:
        raise CrosscheckError(f"the window {start:g} s to {stop:g} s holds fewer than three samples")
    u = (time[sampled] - middle) / half
    detrended = values[sampled] - first - (weights[0] + weights[1] * u + weights[2] * (1.5 * u * u - 0.5))
    return float(detrended.max() - detrended.min())


def ring_ratio_from_raw(raw_path, signal, early, late):
    """Late over early ringing of one signal of a raw file, each window given as (start, stop) in seconds.

    The bench also replaces an early ringing below its floor by the floor; this returns the plain ratio, so compare
    it only with figures whose early ringing is above the floor."""
    time, values = waveform(raw_path, signal)
    before = ringing(time, values, *early)
    after = ringing(time, values, *late)

    # a residual at the level of rounding, such as a flat window leaves, is no ringing
    level = np.abs(values[(time >= early[0]) & (time <= early[1])]).max(initial=0.0)
    if not before > 1e-12 * level:
        raise CrosscheckError(f"{signal} does not ring in the early window {early[0]:g} s to {early[1]:g} s")
    return after / before


def worst_s11_db(touchstone_path, start_hz, stop_hz):
    """Greatest 20 log10 |S11| of a Touchstone file from start_hz to stop_hz, ends included."""
    import skrf

    path = _existing(touchstone_path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise CrosscheckError(f"{path} is not a readable Touchstone file: {error}") from None
    frequency = np.asarray(network.f, dtype=float)
    s11 = np.asarray(network.s[:, 0, 0])
    # ends are kept to a part in 1e9 so that a band written with six digits still holds its first and last point
    inside = (frequency >= start_hz * (1 - 1e-9)) & (frequency <= stop_hz * (1 + 1e-9))
    if not inside.any():
        raise CrosscheckError(f"{path} has no point from {start_hz:g} Hz to {stop_hz:g} Hz")
    magnitude = np.abs(s11[inside])
    if not np.all(np.isfinite(magnitude)) or not np.all(magnitude > 0):
        raise CrosscheckError(f"{path} has an S11 of zero or one that is not finite in the band")
    return float(20 * np.log10(magnitude.max()))
