import math

import numpy as np
import pytest

from harness import patched_bench
from ocobleed import crosscheck, netlist, spice

GHZ, MHZ = netlist.STABILITY["runs"]
FLOOR = netlist.STABILITY["floor"]


def run_patched(written, corners, folder, bench, patch, output):
    """Figures of a bench with a patch that makes it write a file, and the path of that file."""
    deck = patched_bench(written.benches[bench], patch, folder / "deck")
    return spice.run(deck, corners["tt"], folder / "run", cells=[written.cell]), folder / "run" / output


@pytest.fixture(scope="module")
def stability(written, corners, tmp_path_factory):
    folder = tmp_path_factory.mktemp("crosscheck_stability")
    return run_patched(written, corners, folder, "stability", "stability_raw.patch", "ring_ln_open_ghz.raw")


@pytest.fixture(scope="module")
def sp(written, corners, tmp_path_factory):
    folder = tmp_path_factory.mktemp("crosscheck_sp")
    return run_patched(written, corners, folder, "sp", "sp_touchstone.patch", "sp_band.s2p")


# The differential output's late ringing in the design's fine run is a few microvolts or less, where ngspice's
# trapezoids and numpy's differ by more than 5% at 20 ps steps. Both cases fail and are listed misses. They are
# strict, so that a case that starts to pass fails until its row leaves signoff/pending.
KICK_MISS = pytest.mark.xfail(reason="late ringing at the simulator's resolution, "
                                     "listed as ocobleed:misses:ring_ratio_kick_differential", strict=True)
STEP_MISS = pytest.mark.xfail(reason="late ringing at the simulator's resolution, "
                                     "listed as ocobleed:misses:ring_ratio_step_differential", strict=True)


# RFIN's ringing after the supply step lies below the floor, where the bench divides by the floor instead, so that
# pair is left out.
@pytest.mark.parametrize("event, signal", [pytest.param("kick", "differential", marks=KICK_MISS),
                                           pytest.param("step", "differential", marks=STEP_MISS),
                                           ("kick", "input")])
def test_ring_ratio_agrees_with_the_raw_file(stability, event, signal):
    figures, raw = stability
    early, late = GHZ[f"{event}_early"], GHZ[f"{event}_late"]
    time, values = crosscheck.waveform(raw, signal)

    # below the floor the bench divides by the floor instead, and the two would measure different things
    inside = (time >= GHZ[f"{event}_at"]) & (time <= late[1])
    assert crosscheck.ringing(time, values, *early) > FLOOR * np.ptp(values[inside])

    ratio = crosscheck.ring_ratio_from_raw(raw, signal, early, late)
    assert ratio == pytest.approx(figures[f"ring_ln_open_ghz_{event}_{signal}"], rel=0.05)


@pytest.fixture(scope="module")
def slow_loop(slow_loop_run):
    figures, folder = slow_loop_run
    return figures, folder / "ring_ln_open_mhz.raw"


@pytest.mark.parametrize("event, signal", [(event, signal) for event in ("kick", "step") for signal in ("differential", "input")])
def test_ring_ratio_of_the_slow_loop_agrees_with_the_raw_file(slow_loop, event, signal):
    figures, raw = slow_loop
    early, late = MHZ[f"{event}_early"], MHZ[f"{event}_late"]
    ratio = crosscheck.ring_ratio_from_raw(raw, signal, early, late)
    assert ratio > 0.5
    assert ratio == pytest.approx(figures[f"ring_ln_open_mhz_{event}_{signal}"], rel=0.01)


def test_worst_s11_agrees_with_the_touchstone_file(sp):
    figures, touchstone = sp
    assert crosscheck.worst_s11_db(touchstone, 1.1e9, 1.7e9) == pytest.approx(figures["s11_max_db"], abs=0.05)


# ring ratio on a written raw file

def write_raw(path, time, **signals):
    names = "".join(f"\t{index}\tv({name})\tvoltage\n" for index, name in enumerate(signals, 1))
    header = ("Title: test input\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {1 + len(signals)}\nNo. Points: {len(time)}\n"
              f"Variables:\n\t0\ttime\ttime\n{names}Binary:\n")
    data = np.column_stack([time, *signals.values()]).astype("<f8")
    path.write_bytes(header.encode() + data.tobytes())
    return path


def damped(time, tau, cycles, start=2e-9):
    spacing = GHZ["kick_late"][0] - GHZ["kick_early"][0]
    phase = 2 * math.pi * cycles / spacing * (time - start)
    return np.where(time > start, np.exp(-(time - start) / tau) * np.sin(phase), 0.0)


TIME = np.linspace(0, 60e-9, 24001)


@pytest.mark.parametrize("tau", [10e-9, 21e-9, -30e-9])
def test_ring_ratio_of_a_damped_sine(tmp_path, tau):
    raw = write_raw(tmp_path / "ring.raw", TIME, ring=damped(TIME, tau, 10))
    spacing = GHZ["kick_late"][0] - GHZ["kick_early"][0]
    ratio = crosscheck.ring_ratio_from_raw(raw, "ring", GHZ["kick_early"], GHZ["kick_late"])
    assert ratio == pytest.approx(math.exp(-spacing / tau), rel=1e-3)


def test_ring_ratio_ignores_a_quadratic_trend(tmp_path):
    ring = damped(TIME, 21e-9, 10)
    raw = write_raw(tmp_path / "ring.raw", TIME, ring=ring, trended=ring + 0.4 + 3e6 * TIME + 2e14 * TIME ** 2)
    plain = crosscheck.ring_ratio_from_raw(raw, "ring", GHZ["kick_early"], GHZ["kick_late"])
    assert crosscheck.ring_ratio_from_raw(raw, "trended", GHZ["kick_early"], GHZ["kick_late"]) == pytest.approx(plain, rel=1e-6)


def test_ring_ratio_fails_on_a_flat_early_window(tmp_path):
    raw = write_raw(tmp_path / "flat.raw", TIME, flat=np.full_like(TIME, 0.5))
    with pytest.raises(crosscheck.CrosscheckError, match="does not ring in the early window"):
        crosscheck.ring_ratio_from_raw(raw, "flat", GHZ["kick_early"], GHZ["kick_late"])


def test_ring_ratio_fails_on_a_window_outside_the_run(tmp_path):
    raw = write_raw(tmp_path / "ring.raw", TIME, ring=damped(TIME, 21e-9, 10))
    with pytest.raises(crosscheck.CrosscheckError, match="is not inside the run"):
        crosscheck.ring_ratio_from_raw(raw, "ring", GHZ["kick_early"], (55e-9, 65e-9))


def test_ring_ratio_fails_on_a_missing_signal(tmp_path):
    raw = write_raw(tmp_path / "ring.raw", TIME, ring=damped(TIME, 21e-9, 10))
    with pytest.raises(crosscheck.CrosscheckError, match="has no vector differential"):
        crosscheck.ring_ratio_from_raw(raw, "differential", GHZ["kick_early"], GHZ["kick_late"])


def test_ring_ratio_fails_on_a_nan(tmp_path):
    ring = damped(TIME, 21e-9, 10)
    ring[5000] = np.nan
    raw = write_raw(tmp_path / "ring.raw", TIME, ring=ring)
    with pytest.raises(crosscheck.CrosscheckError, match="not finite"):
        crosscheck.ring_ratio_from_raw(raw, "ring", GHZ["kick_early"], GHZ["kick_late"])


def test_ring_ratio_fails_on_a_missing_file(tmp_path):
    with pytest.raises(crosscheck.CrosscheckError, match="does not exist"):
        crosscheck.ring_ratio_from_raw(tmp_path / "ring.raw", "ring", GHZ["kick_early"], GHZ["kick_late"])


@pytest.mark.parametrize("content", ["noise", "truncated"])
def test_ring_ratio_fails_on_a_garbled_file(tmp_path, content):
    raw = tmp_path / "ring.raw"
    if content == "noise":
        raw.write_bytes(np.random.default_rng(20).bytes(4096))
    else:
        write_raw(raw, TIME, ring=damped(TIME, 21e-9, 10))
        raw.write_bytes(raw.read_bytes()[:3000])
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.ring_ratio_from_raw(raw, "ring", GHZ["kick_early"], GHZ["kick_late"])


# worst S11 on a written Touchstone file

def write_touchstone(path, frequency, s11):
    rows = "".join(f"{f:.9e} {s.real:.9e} {s.imag:.9e} 0 0 0 0 0 0\n" for f, s in zip(frequency, s11))
    path.write_text(f"! test input\n# Hz S RI R 50\n{rows}")
    return path


FREQUENCY = np.linspace(1.0e9, 1.8e9, 81)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_s11_picks_the_greatest_in_the_band(tmp_path, rising):
    magnitude = np.linspace(0.05, 0.3, len(FREQUENCY))
    if not rising:
        magnitude = magnitude[::-1]
    path = write_touchstone(tmp_path / "band.s2p", FREQUENCY, magnitude * np.exp(1j * np.linspace(0, 3, len(FREQUENCY))))

    inside = (FREQUENCY >= 1.1e9 - 1) & (FREQUENCY <= 1.7e9 + 1)
    expected = 20 * math.log10(magnitude[inside].max())
    assert crosscheck.worst_s11_db(path, 1.1e9, 1.7e9) == pytest.approx(expected, abs=1e-6)
    assert expected < 20 * math.log10(magnitude.max())


def test_worst_s11_fails_on_a_band_without_points(tmp_path):
    path = write_touchstone(tmp_path / "band.s2p", FREQUENCY, np.full(len(FREQUENCY), 0.1 + 0j))
    with pytest.raises(crosscheck.CrosscheckError, match="has no point from"):
        crosscheck.worst_s11_db(path, 2e9, 3e9)


def test_worst_s11_fails_on_a_missing_file(tmp_path):
    with pytest.raises(crosscheck.CrosscheckError, match="does not exist"):
        crosscheck.worst_s11_db(tmp_path / "band.s2p", 1.1e9, 1.7e9)


@pytest.mark.parametrize("content", ["# Hz S RI R 50\n1.1e9 0.1 nonsense 0 0 0 0 0 0\n", "not a touchstone file\n"])
def test_worst_s11_fails_on_a_garbled_file(tmp_path, content):
    path = tmp_path / "band.s2p"
    path.write_text(content)
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.worst_s11_db(path, 1.1e9, 1.7e9)
