import math
from pathlib import Path

import numpy as np

REFERENCE_HZ = 10e3
DEVIATION_STOP_HZ = 2e6
CORNER_DB = 3.0
POINTS_PER_PERIOD = 256
MINIMUM_RAW_POINTS = 64


class MeasurementError(ValueError):
    pass


# RECORDS

def _series(scale, *values):
    scale = np.asarray(scale, dtype=float)
    arrays = [np.asarray(value) for value in values]
    if scale.ndim != 1 or scale.size < 2:
        raise MeasurementError("a record needs at least two points on a one-dimensional scale")
    for array in arrays:
        if array.shape != scale.shape:
            raise MeasurementError(f"{array.shape} values against a scale of {scale.shape}")
    if not all(np.all(np.isfinite(array)) for array in (scale, *arrays)):
        raise MeasurementError("non-finite number in the record")
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError("scale is not strictly increasing")
    return scale, arrays


def _log_interp(freq, values, at):
    return float(np.interp(math.log(at), np.log(freq), values))


def read_table(path, vectors, complex_values=False):
    path = Path(path)
    width = 3 if complex_values else 2
    if vectors < 1:
        raise MeasurementError(f"{path}: at least one vector expected")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror or error}") from error

    # parse rows
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if len(row) != vectors * width:
            raise MeasurementError(
                f"{path}:{number}: {len(row)} columns, expected {vectors * width}")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite number")

    # split vectors
    columns = table.T.reshape(vectors, width, -1)
    scale = columns[0, 0]
    if np.any(columns[:, 0] != scale):
        raise MeasurementError(f"{path}: vectors do not share one scale")
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: scale is not strictly increasing")
    if complex_values:
        return scale, [column[1] + 1j * column[2] for column in columns]
    return scale, [column[1] for column in columns]


# FREQUENCY RESPONSE

def prototype(freq, ripple_db=0.5, cutoff=1e6):
    epsilon = math.sqrt(10 ** (ripple_db / 10) - 1)
    spread = math.asinh(1 / epsilon) / 2
    pole = complex(-math.sinh(spread), math.cosh(spread)) / math.sqrt(2)
    # Place the corner where epsilon * T2(w) = sqrt(10^0.3 - 1), which is 3.0 dB under the
    # peak as the specification reads, not the half-power 3.01 dB.
    chebyshev = math.sqrt(10 ** (CORNER_DB / 10) - 1) / epsilon
    corner = math.sqrt((1 + chebyshev) / 2)
    s = 1j * np.asarray(freq, dtype=float) * corner / cutoff
    return abs(pole) ** 2 / ((s - pole) * (s - pole.conjugate()))


def response(freq, h):
    freq, (h,) = _series(freq, h)
    h = h.astype(complex)
    if freq[0] <= 0 or freq[0] > REFERENCE_HZ or freq[-1] < DEVIATION_STOP_HZ:
        raise MeasurementError(
            f"sweep from {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover 10 kHz to 2 MHz")
    if np.any(h == 0):
        raise MeasurementError("response is zero at some frequency")

    # phase at reference
    reference = complex(_log_interp(freq, h.real, REFERENCE_HZ),
                        _log_interp(freq, h.imag, REFERENCE_HZ))
    phase = math.degrees(np.angle(reference))
    if abs(phase) > 45:
        raise MeasurementError(
            f"phase {phase:.0f} deg at 10 kHz, expected near 0: is the output pair swapped?")

    # corner and ripple
    gain = 20 * np.log10(np.abs(h))
    gain_reference = _log_interp(freq, gain, REFERENCE_HZ)
    peak = gain.max()
    level = peak - CORNER_DB
    above = np.nonzero(gain >= level)[0][-1]
    if above == freq.size - 1:
        raise MeasurementError("sweep ends before the gain falls 3 dB below its peak")
    fraction = (gain[above] - level) / (gain[above] - gain[above + 1])
    log_corner = np.log(freq[above]) + fraction * np.log(freq[above + 1] / freq[above])

    # deviation from prototype
    band = (freq >= REFERENCE_HZ) & (freq <= DEVIATION_STOP_HZ)
    ideal = 20 * np.log10(np.abs(prototype(freq[band]) / prototype(REFERENCE_HZ)))
    deviation = gain[band] - gain_reference - ideal

    return {
        "f3db_mhz": float(np.exp(log_corner)) / 1e6,
        "ripple_db": float(peak - gain_reference),
        "gain_db": gain_reference,
        "dev_db": float(np.abs(deviation).max()),
    }


def rejection(freq, h_signal, h_supply, fmax=1e6):
    freq, (h_signal, h_supply) = _series(freq, h_signal, h_supply)
    top = max(fmax, 1e6)
    if freq[0] <= 0 or freq[0] > min(REFERENCE_HZ, fmax) or freq[-1] < top:
        raise MeasurementError(
            f"grid from {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover 10 kHz to {top:.4g} Hz")
    if np.any(h_signal == 0) or np.any(h_supply == 0):
        # An exactly matched circuit has no differential supply response; add mismatch.
        raise MeasurementError("signal or supply response is exactly zero")
    signal_db = _log_interp(freq, 20 * np.log10(np.abs(h_signal)), REFERENCE_HZ)
    rejection_db = signal_db - 20 * np.log10(np.abs(h_supply))
    worst_db = min(rejection_db[freq <= fmax].min(), _log_interp(freq, rejection_db, fmax))
    return float(worst_db), _log_interp(freq, rejection_db, 1e6)


# LOOP GAIN

def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain from a Tian probe: voltage injection gives v1, i1 and current injection v2, i2."""
    values = [np.asarray(value, dtype=complex) for value in (v1, i1, v2, i2)]
    if len({value.shape for value in values}) != 1 or values[0].ndim != 1 or values[0].size < 2:
        raise MeasurementError("the four probe records must be one-dimensional and of one length")
    v1, i1, v2, i2 = values
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def loop_transconductance(current, common, gain):
    """Part of a common-mode test current that the loop returns, per volt of the node's common mode.

    The node takes i = (G + g) v, where g is its own conductance and G the loop's, and the loop gain is
    T = G / g, so G = (i / v) T / (1 + T).
    """
    common, gain = complex(common), complex(gain)
    if not (np.isfinite(common) and np.isfinite(gain)) or common == 0 or gain == -1:
        raise MeasurementError("the common-mode test gave no finite response")
    return float(abs(current / common * gain / (1 + gain)))


def doublet_zero(freq, transconductance, below):
    """Zero of a lag doublet in a loop transconductance, from its low-frequency value G0, its mid-band
    floor Gf (the least value below the given frequency, where the node capacitance has not yet taken over)
    and the frequency f3 at which it stands 3 dB above the floor. For G0 (1 + s/wz) / (1 + s A0/wz) with
    A0 = G0/Gf, the zero lies at f3 A0 / sqrt(A0^2 - 2)."""
    freq, (values,) = _series(freq, np.abs(np.asarray(transconductance)))
    band = np.nonzero(freq < below)[0]
    if band.size < 3:
        raise MeasurementError("fewer than three points below the crossover")
    floor = band[np.argmin(values[band])]
    level = np.sqrt(2) * values[floor]
    if values[0] <= level * 1.01:
        raise MeasurementError("the loop transconductance at the lowest frequency is within 3 dB of its floor")
    above = np.nonzero(values[:floor + 1] >= level)[0][-1]
    ratio = np.log(values[above] / level) / np.log(values[above] / values[above + 1])
    corner = freq[above] * (freq[above + 1] / freq[above]) ** ratio
    gain = values[0] / values[floor]
    return float(corner * gain / np.sqrt(gain ** 2 - 2))


def phase_margin(freq, gain):
    """Phase margin in degrees and crossing frequency at the first fall of |gain| through 1."""
    freq, (gain,) = _series(freq, gain)
    magnitude = 20 * np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise MeasurementError(f"loop gain is {magnitude[0]:.1f} dB at {freq[0]:.4g} Hz, so the loop does not regulate")
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if falls.size == 0:
        raise MeasurementError("loop gain never falls through 0 dB in the sweep")
    k = falls[0]
    fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase = phase - 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop gain has {phase[0]:.0f} deg at {freq[0]:.4g} Hz, so the feedback is positive")
    crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
    crossing = math.exp(math.log(freq[k]) + fraction * math.log(freq[k + 1] / freq[k]))
    return float(180 + crossing_phase), float(crossing)


# TRANSIENT

def third_harmonic(time, v, frequency, periods):
    time, (v,) = _series(time, v)
    if frequency <= 0 or int(periods) != periods or periods < 1:
        raise MeasurementError("frequency must be positive and periods a positive whole number")
    periods = int(periods)
    period = 1 / frequency
    start = time[-1] - periods * period
    if start < time[0] - 1e-6 * period:
        raise MeasurementError(
            f"record of {(time[-1] - time[0]) / period:.2f} periods is shorter than {periods}")
    # Linear resampling of a sparse record adds harmonics of its own, so refuse one
    # with fewer raw points than this; tighten the simulator's maximum step instead.
    if np.count_nonzero(time >= start) < MINIMUM_RAW_POINTS * periods:
        raise MeasurementError(f"fewer than {MINIMUM_RAW_POINTS} samples a period")

    grid = start + np.arange(periods * POINTS_PER_PERIOD) * (period / POINTS_PER_PERIOD)
    samples = np.interp(grid, time, v)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    if spectrum[periods] == 0 or np.argmax(spectrum[1:]) + 1 != periods:
        raise MeasurementError(f"no fundamental at {frequency:.4g} Hz")
    return float(20 * np.log10(spectrum[3 * periods] / spectrum[periods]))


def settling_time(time, v, start, tolerance=0.01, final_window=0.2):
    time, (v,) = _series(time, v)
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasurementError("fewer than two samples after the start")
    time, v = time[after], v[after]

    # final value
    tail = time >= time[-1] - final_window * (time[-1] - start)
    if np.count_nonzero(tail) < 2:
        raise MeasurementError("fewer than two samples in the final window")
    final = np.trapezoid(v[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    if abs(final) <= tolerance * np.abs(v).max():
        raise MeasurementError(f"final value {final:.3g} is too near zero for a relative band")

    # last exit from band
    excess = np.abs(v - final) - tolerance * abs(final)
    if np.any(excess[tail] > 0):
        raise MeasurementError("record ends before the signal settles")
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def falling_crossing(time, v, after, level):
    """First time after a start at which a signal falls through a level."""
    time, (v,) = _series(time, v)
    index = np.nonzero(time >= after)[0]
    if index.size < 2 or v[index[0]] <= level:
        raise MeasurementError(f"the signal is not above {level:.3g} at {after:.4g} s")
    below = index[v[index] <= level]
    if below.size == 0:
        raise MeasurementError(f"the signal never falls through {level:.3g}")
    k = below[0]
    return float(time[k - 1] + (v[k - 1] - level) / (v[k - 1] - v[k]) * (time[k] - time[k - 1]))


def common_mode_error(time, v, after, target):
    time, (v,) = _series(time, v)
    window = time >= after
    if not window.any():
        raise MeasurementError(f"no samples after {after:.4g} s")
    return float(np.abs(v[window] - target).max())


# SELECTION

def worst(values, kind):
    if kind not in ("min", "max"):
        raise MeasurementError(f"kind must be 'min' or 'max', not {kind!r}")
    if not values:
        raise MeasurementError("no figures to choose from")
    for label, value in values.items():
        try:
            finite = math.isfinite(value)
        except TypeError:
            finite = False
        if not finite:
            raise MeasurementError(f"figure {label!r} is {value!r}")
    pick = min if kind == "min" else max
    label = pick(values, key=values.get)
    return label, float(values[label])
