import math
from pathlib import Path

import numpy as np
import pytest

from nunatak import measure
from nunatak.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
F0 = 0.887e6
Q = 0.8637
FREQ = np.logspace(3, 7, 401)


def biquad(freq, f0=F0, q=Q):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    return w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def write_table(path, scale, values, complex_values=False):
    columns = []
    for value in values:
        columns += [scale, value.real, value.imag] if complex_values else [scale, value]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")
    return path


# TABLES

def test_read_table_real_and_complex(tmp_path):
    scale = np.linspace(0, 1e-6, 11)
    first, second = np.sin(scale * 1e6), np.cos(scale * 1e6)
    read_scale, (read_first, read_second) = measure.read_table(
        write_table(tmp_path / "tran.txt", scale, [first, second]), 2)
    assert read_scale == pytest.approx(scale, abs=1e-15)
    assert read_second == pytest.approx(second, rel=1e-7)

    h = biquad(FREQ)
    freq, (read_h,) = measure.read_table(
        write_table(tmp_path / "ac.txt", FREQ, [h], complex_values=True), 1, complex_values=True)
    assert read_h == pytest.approx(h, rel=1e-7)


def test_read_table_missing_and_garbled():
    with pytest.raises(MeasurementError, match="missing.txt"):
        measure.read_table(CASES / "missing.txt", 2)
    with pytest.raises(MeasurementError, match="garbled.txt:4"):
        measure.read_table(CASES / "garbled.txt", 2)


@pytest.mark.parametrize("text", [
    "",
    "1e3 1.0 1e3 nan\n",
    "1e3 1.0 1e3\n",
    "2e3 1.0 2e3 0.5\n1e3 1.0 1e3 0.5\n",
    "1e3 1.0 1e3 0.5\n2e3 1.0 3e3 0.5\n",
], ids=["empty", "nan", "columns", "order", "scales"])
def test_read_table_bad_content(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_table(path, 2)


# FREQUENCY RESPONSE

def test_prototype_ripple_and_cutoff():
    freq = np.linspace(1e3, 2e6, 200001)
    gain = 20 * np.log10(np.abs(measure.prototype(freq)))
    assert abs(measure.prototype(0.0)) == pytest.approx(1.0)
    assert gain.max() == pytest.approx(0.5, abs=1e-4)
    assert 20 * np.log10(abs(measure.prototype(1e6))) == pytest.approx(0.5 - 3.0, abs=1e-9)


def test_biquad_meets_chebyshev():
    figures = measure.response(FREQ, biquad(FREQ))
    assert figures["f3db_mhz"] == pytest.approx(1.00, rel=0.005)
    assert figures["ripple_db"] == pytest.approx(0.50, abs=0.02)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["dev_db"] < 0.05


def test_biquad_at_twice_f0_fails():
    figures = measure.response(FREQ, biquad(FREQ, f0=2 * F0))
    assert figures["f3db_mhz"] == pytest.approx(2.00, rel=0.005)
    assert figures["dev_db"] > 1


def test_swapped_output_pair_raises():
    with pytest.raises(MeasurementError, match="phase"):
        measure.response(FREQ, -biquad(FREQ))


@pytest.mark.parametrize("freq, f0", [
    (FREQ[FREQ <= 8e5], F0),
    (FREQ[FREQ >= 2e4], F0),
    (FREQ[FREQ <= 2.5e6], 3e6),
], ids=["stops-800k", "starts-20k", "corner-beyond-sweep"])
def test_short_sweep_raises(freq, f0):
    with pytest.raises(MeasurementError):
        measure.response(freq, biquad(freq, f0=f0))


def test_rejection_of_rising_supply_path():
    zero = 200e3
    supply = 1e-3 * (1 + 1j * FREQ / zero)
    worst_db, at_1mhz = measure.rejection(FREQ, biquad(FREQ), supply, fmax=5e5)
    signal_db = 20 * np.log10(abs(biquad(1e4)))
    assert worst_db == pytest.approx(signal_db + 60 - 10 * math.log10(1 + 2.5 ** 2), abs=0.01)
    assert at_1mhz == pytest.approx(signal_db + 60 - 10 * math.log10(1 + 5 ** 2), abs=0.01)
    with pytest.raises(MeasurementError):
        measure.rejection(FREQ[FREQ <= 5e5], biquad(FREQ[FREQ <= 5e5]), supply[FREQ <= 5e5])


# TRANSIENT

def tone(periods, harmonic, frequency=1e5):
    period = 1 / frequency
    steps = np.random.default_rng(1).uniform(0.5, 1.5, int(periods * 500))
    time = np.concatenate([[0.0], np.cumsum(steps) * period / 500])
    time = time[time <= periods * period]
    phase = 2 * np.pi * frequency * time
    return time, 0.9 + 0.2 * np.sin(phase) + 0.2 * harmonic * np.sin(3 * phase + 0.7)


def test_third_harmonic_of_known_tone():
    assert measure.third_harmonic(*tone(10.3, 0.01), 1e5, 8) == pytest.approx(-40.0, abs=0.2)
    assert measure.third_harmonic(*tone(10.3, 0.02), 1e5, 8) == pytest.approx(-33.98, abs=0.2)


def test_third_harmonic_truncated_or_absent_raises():
    with pytest.raises(MeasurementError, match="shorter"):
        measure.third_harmonic(*tone(5.5, 0.01), 1e5, 8)
    time, _ = tone(10.3, 0.0)
    with pytest.raises(MeasurementError, match="fundamental"):
        measure.third_harmonic(time, np.sin(2 * np.pi * 3e5 * time), 1e5, 8)


TAU = 100e-9
START = 1e-6


def step(stop, final=0.2):
    time = np.arange(0, stop, 0.5e-9)
    v = np.where(time < START, 0.0, final * (1 - np.exp(-(time - START) / TAU)))
    return time, v


def test_settling_time_of_exponential():
    assert measure.settling_time(*step(4e-6), START) == pytest.approx(TAU * math.log(100), rel=1e-3)
    assert measure.settling_time(*step(4e-6), START, tolerance=0.001) == pytest.approx(
        TAU * math.log(1000), rel=1e-3)


def test_settling_time_bad_records_raise():
    time, v = step(START + 3 * TAU)
    with pytest.raises(MeasurementError, match="settles"):
        measure.settling_time(time, v, START)
    time, v = step(4e-6)
    with pytest.raises(MeasurementError, match="zero"):
        measure.settling_time(time, 0.2 - v, START)
    with pytest.raises(MeasurementError, match="samples"):
        measure.settling_time(time, v, 5e-6)


def test_falling_crossing():
    time, v = step(4e-6, final=-1.8)
    crossing = measure.falling_crossing(time, 1.8 + v, START, 0.9)
    assert crossing == pytest.approx(START + TAU * math.log(2), rel=1e-3)
    with pytest.raises(MeasurementError, match="not above"):
        measure.falling_crossing(time, 1.8 + v, 3e-6, 0.9)
    with pytest.raises(MeasurementError, match="never"):
        measure.falling_crossing(time, 1.8 + 0.1 * v, START, 0.9)


def test_common_mode_error():
    time, v = step(4e-6, final=-0.05)
    assert measure.common_mode_error(time, 0.9 + v, 0.0, 0.9) == pytest.approx(0.05, rel=1e-6)
    with pytest.raises(MeasurementError):
        measure.common_mode_error(time, v, 5e-6, 0.9)


# SELECTION

@pytest.mark.parametrize("kind, label", [("min", "ss"), ("max", "ff")])
def test_worst_ignores_order(kind, label):
    figures = {"ss": 0.91, "tt": 1.0, "ff": 1.07}
    backwards = dict(reversed(list(figures.items())))
    assert measure.worst(figures, kind) == (label, figures[label])
    assert measure.worst(backwards, kind) == (label, figures[label])


@pytest.mark.parametrize("figures, kind", [
    ({}, "min"),
    ({"tt": 1.0, "ss": float("nan")}, "max"),
    ({"tt": 1.0}, "median"),
])
def test_worst_bad_input_raises(figures, kind):
    with pytest.raises(MeasurementError):
        measure.worst(figures, kind)


# LOOP GAIN

def two_pole_loop(freq, dc_gain=1000, first=1e3, second=1e6):
    s = 1j * np.asarray(freq)
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(2, 9, 701)
    margin, crossing = measure.phase_margin(freq, two_pole_loop(freq))
    # |T| = 1 where (f/1k) * sqrt(1 + (f/1M)^2) = 1000, about 786 kHz, and the phase there is -90 - 38.2 deg.
    assert crossing == pytest.approx(786e3, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.3)
    wider = measure.phase_margin(freq, two_pole_loop(freq, second=1e7))[0]
    assert wider > margin + 20


def test_phase_margin_refuses_weak_or_positive_loops():
    freq = np.logspace(2, 9, 701)
    with pytest.raises(MeasurementError, match="regulate"):
        measure.phase_margin(freq, 0.3 * two_pole_loop(freq, dc_gain=1))
    with pytest.raises(MeasurementError, match="positive"):
        measure.phase_margin(freq, -two_pole_loop(freq))
    with pytest.raises(MeasurementError, match="never falls"):
        measure.phase_margin(freq[freq < 1e4], two_pole_loop(freq[freq < 1e4]))


def test_tian_probe_of_ideal_loop():
    # An ideal loop broken between a stiff output and a gate: the voltage injection gives v1 = 1/(1+T)
    # with no current, and the current injection flows whole into the stiff output with no voltage.
    loop = two_pole_loop(np.logspace(2, 9, 71))
    v1, i1 = 1 / (1 + loop), np.zeros_like(loop)
    v2, i2 = np.zeros_like(loop), np.ones_like(loop)
    assert measure.tian_loop_gain(v1, i1, v2, i2) == pytest.approx(loop, rel=1e-9)
    with pytest.raises(MeasurementError):
        measure.tian_loop_gain(v1, i1, v2, i2[:-1])


# COMMON-MODE LOOP

def lag_doublet(freq, floor=0.04e-3, gain=4.0, pole=30e3):
    s = 1j * np.asarray(freq)
    return floor * (gain + s / pole) / (1 + s / pole)


def node_test(freq, loop, own=2e-6, capacitance=1e-12):
    """Common-mode voltage that a unit test current gives on a node with its own conductance and a loop."""
    s = 2j * np.pi * np.asarray(freq)
    return 1 / (loop + own + s * capacitance), loop / (own + s * capacitance)


def test_loop_transconductance_of_known_node():
    freq = np.array([1e3])
    loop = lag_doublet(freq)
    common, gain = node_test(freq, loop)
    found = measure.loop_transconductance(1.0, common[0], gain[0])
    assert found == pytest.approx(abs(loop[0]), rel=1e-9)
    # the node's own conductance is not the loop's
    assert found < 1 / abs(common[0])
    # half the test current gives the same transconductance, not half of it
    assert measure.loop_transconductance(0.5, common[0] / 2, gain[0]) == pytest.approx(found, rel=1e-9)


def test_loop_transconductance_bad_input_raises():
    with pytest.raises(MeasurementError):
        measure.loop_transconductance(1.0, 0.0, 100.0)
    with pytest.raises(MeasurementError):
        measure.loop_transconductance(1.0, float("nan"), 100.0)


def test_doublet_zero_of_known_lag():
    freq = np.logspace(3, 8, 251)
    loop = lag_doublet(freq, pole=30e3)
    # the zero of gain 4 over a pole at 30 kHz sits at 120 kHz, and twice the pole puts it at 240 kHz
    assert measure.doublet_zero(freq, loop, 3e6) == pytest.approx(120e3, rel=0.02)
    assert measure.doublet_zero(freq, lag_doublet(freq, pole=60e3), 3e6) == pytest.approx(240e3, rel=0.02)
    # a node capacitance that takes over above the band moves it little
    curve = np.abs(loop) + 0.04e-3 * freq / 20e6
    assert measure.doublet_zero(freq, curve, 3e6) == pytest.approx(120e3, rel=0.1)


def test_doublet_zero_needs_a_doublet():
    freq = np.logspace(3, 8, 251)
    with pytest.raises(MeasurementError, match="3 dB"):
        measure.doublet_zero(freq, np.full(freq.size, 1e-4), 1e6)
    with pytest.raises(MeasurementError, match="three points"):
        measure.doublet_zero(freq, np.abs(lag_doublet(freq)), 1.05e3)
