import math
import numbers
from pathlib import Path

import numpy as np

EDGE_DB = 3.0
ATTENUATION_HZ = {"atten_1m_db": 1e6, "atten_5m_db": 5e6}
POINTS_PER_PERIOD = 256

# relative slack, so that a record of exactly n periods still counts n after rounding
PERIOD_SLACK = 1e-9

# a return ratio with its inversion included starts in the right half plane
START_PHASE_DEG = 90.0

# lead over the minimum-phase value that the estimate from a finite sweep may show at crossover
CAUSAL_SLACK_DEG = 10.0


def positive_number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return value


def whole_number(value, name, minimum):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < minimum:
        raise ValueError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def vector(values, name, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def axis(values, name, length=None, minimum=2):
    array = vector(values, name)
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} points against {length}")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must increase strictly")
    return array


def paired(x, y, x_name, y_name, dtype=float, minimum=2):
    values = vector(y, y_name, dtype)
    return axis(x, x_name, values.size, minimum), values


def read_columns(path, count):
    """Read an ngspice wrdata file with exactly count columns on every row.

    wrdata writes the scale before every vector, and a complex vector as its real
    and imaginary parts, so two real vectors a and b give four columns (x a x b).
    """
    count = whole_number(count, "column count", 1)
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != count:
            raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected {count}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric token in {line.strip()!r}") from None

    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return [table[:, column] for column in range(count)]


def log_crossing(log_freq, values, index, level):
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return math.exp(log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))


def resampled(freq_hz, gain_db, factor=16):
    """The sweep on a grid factor times finer, through a cubic spline in log frequency, so that the
    peak and the edges of a coarse sweep are not tied to its points."""
    from scipy.interpolate import CubicSpline

    freq, gain = paired(freq_hz, gain_db, "frequency", "gain", minimum=4)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and rising")
    log_freq = np.log(freq)
    fine = np.linspace(log_freq[0], log_freq[-1], (len(freq) - 1) * whole_number(factor, "factor", 1) + 1)
    return np.exp(fine), CubicSpline(log_freq, gain)(fine)


def passband(freq_hz, gain_db):
    """Centre, bandwidth and gain of an AC sweep in MHz and dB, with the -3 dB edges taken as the
    crossings nearest the largest sample. The sweep need only hold both edges."""
    freq, gain = paired(freq_hz, gain_db, "frequency", "gain", minimum=3)
    if freq[0] <= 0:
        raise ValueError("frequency must be positive")
    log_freq = np.log(freq)

    # edges nearest the peak
    peak = int(np.argmax(gain))
    level = gain[peak] - EDGE_DB
    below = np.flatnonzero(gain[:peak] < level)
    above = peak + np.flatnonzero(gain[peak:] < level)
    if below.size == 0 or above.size == 0:
        raise ValueError("a -3 dB edge lies outside the sweep")
    f_low = log_crossing(log_freq, gain, below[-1], level)
    f_high = log_crossing(log_freq, gain, above[0] - 1, level)

    fc = math.sqrt(f_low * f_high)
    return {
        "fc_mhz": fc / 1e6,
        "bw_mhz": (f_high - f_low) / 1e6,
        "gain_db": float(np.interp(math.log(fc), log_freq, gain)),
        "f_low_mhz": f_low / 1e6,
        "f_high_mhz": f_high / 1e6,
        "peak_db": float(gain[peak]),
    }


def bandpass(freq_hz, gain_db):
    """The passband figures and the attenuations below the centre gain, counted positive."""
    result = passband(freq_hz, gain_db)
    freq, gain = paired(freq_hz, gain_db, "frequency", "gain", minimum=3)
    log_freq = np.log(freq)
    centre_db = result["gain_db"]
    for key, f in ATTENUATION_HZ.items():
        if not freq[0] <= f <= freq[-1]:
            raise ValueError(f"{f / 1e6:g} MHz lies outside the sweep")
        result[key] = centre_db - float(np.interp(math.log(f), log_freq, gain))
    return result


def coherent_spectrum(time, values, window_s, points):
    """Resample the last window_s of a checked record onto points uniform samples
    and return the one-sided amplitude spectrum, whose bin k lies at k / window_s."""
    if window_s > (time[-1] - time[0]) * (1 + PERIOD_SLACK):
        raise ValueError("record is shorter than the window")
    start = max(time[-1] - window_s, time[0])
    uniform = start + window_s * np.arange(points) / points
    samples = np.interp(uniform, time, values)
    return 2.0 * np.abs(np.fft.rfft(samples)) / points


def tone_spectrum(time_s, signal, f0_hz, periods):
    """Spectrum of the last whole periods of f0 (all that fit unless periods is given),
    with the fundamental at bin periods."""
    time, values = paired(time_s, signal, "time", "signal")
    f0 = positive_number(f0_hz, "fundamental")
    available = math.floor((time[-1] - time[0]) * f0 * (1 + PERIOD_SLACK))
    if available < 2:
        raise ValueError(f"record holds {available} whole periods, at least 2 are needed")
    periods = available if periods is None else whole_number(periods, "periods", 2)
    if periods > available:
        raise ValueError(f"record holds {available} whole periods, {periods} were asked for")
    return coherent_spectrum(time, values, periods / f0, periods * POINTS_PER_PERIOD), periods


def harmonic_dbc(time_s, signal, f0_hz, harmonic=3, periods=None):
    """Level of a harmonic below the fundamental (dBc, negative) from an unwindowed
    FFT of the last whole periods of f0 (all that fit unless periods is given)."""
    harmonic = whole_number(harmonic, "harmonic", 2)
    if harmonic >= POINTS_PER_PERIOD // 2:
        raise ValueError(f"harmonic {harmonic} lies beyond the resampled band")
    spectrum, periods = tone_spectrum(time_s, signal, f0_hz, periods)
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise ValueError("no fundamental in the record")
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(spectrum[harmonic * periods] / fundamental))


def fundamental_amplitude(time_s, signal, f0_hz, periods=None):
    """Peak amplitude of the fundamental from an unwindowed FFT of the last whole
    periods of f0 (all that fit unless periods is given)."""
    spectrum, periods = tone_spectrum(time_s, signal, f0_hz, periods)
    amplitude = float(spectrum[periods])
    if amplitude == 0:
        raise ValueError("no fundamental in the record")
    return amplitude


def next_input(inputs, outputs, target):
    """Input amplitude for the next run towards the target output: in proportion after
    one run, then by the secant through the last two runs, which follows a compressing
    response faster. A secant that does not rise falls back to the proportion."""
    inputs = vector(inputs, "inputs")
    outputs = vector(outputs, "outputs")
    target = positive_number(target, "target")
    if inputs.size != outputs.size:
        raise ValueError("inputs and outputs differ in length")
    if np.any(inputs <= 0) or np.any(outputs <= 0):
        raise ValueError("input and output amplitudes must be positive")
    proportional = inputs[-1] * target / outputs[-1]
    if inputs.size < 2 or inputs[-1] == inputs[-2]:
        return float(proportional)
    slope = (outputs[-1] - outputs[-2]) / (inputs[-1] - inputs[-2])
    if slope <= 0:
        return float(proportional)
    return float(inputs[-1] + (target - outputs[-1]) / slope)


def tone_level_db(time_s, signal, f_hz, window_s):
    """Peak amplitude of one tone in dB (dBV for volts) from an unwindowed FFT of
    the last window_s of the record, which must hold whole periods of every tone."""
    time, values = paired(time_s, signal, "time", "signal")
    f = positive_number(f_hz, "tone frequency")
    window = positive_number(window_s, "window")
    periods = round(f * window)
    if periods < 1 or abs(f * window - periods) > 1e-6 * periods:
        raise ValueError(f"window of {window:g} s holds no whole number of periods of {f:g} Hz")

    spectrum = coherent_spectrum(time, values, window, periods * POINTS_PER_PERIOD)
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(spectrum[periods]))


def middlebrook(tv, ti):
    """Loop gain from voltage and current injection, 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)."""
    voltage = vector(tv, "Tv", complex)
    current = vector(ti, "Ti", complex)
    if voltage.size != current.size:
        raise ValueError("Tv and Ti differ in length")
    denominator = voltage + current + 2
    if np.any(denominator == 0):
        raise ValueError("Tv + Ti + 2 vanishes")
    return (voltage * current - 1) / denominator


def phase_margin(freq_hz, loop_gain):
    """Phase margin in degrees and crossover frequency in Hz at the first fall of |T| through 1.

    T is the return ratio with the loop's own inversion included, so the closed
    loop goes as 1/(1+T) and a stable loop has T near 0 degrees at low frequency.
    The margin is the angle between T and -1 at crossover, with the phase followed
    continuously from the first point.
    """
    freq, loop = paired(freq_hz, loop_gain, "frequency", "loop gain", complex)
    if freq[0] <= 0:
        raise ValueError("frequency must be positive")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise ValueError("|T| vanishes in the sweep")
    magnitude_db = 20 * np.log10(magnitude)
    if magnitude_db[0] < 0:
        raise ValueError("|T| starts below 1")

    start_deg = math.degrees(np.angle(loop[0]))
    if abs(start_deg) >= START_PHASE_DEG:
        raise ValueError(f"T starts at {start_deg:.0f} deg instead of near 0 deg, so the loop is inverted "
                         f"or the sweep starts above its second pole")

    falls = np.flatnonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))
    if falls.size == 0:
        raise ValueError("|T| never falls through 1 in the sweep")
    index = falls[0]

    log_freq = np.log(freq)
    crossover = log_crossing(log_freq, magnitude_db, index, 0.0)
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))
    phase = float(np.interp(math.log(crossover), log_freq[index:index + 2], phase_deg[index:index + 2]))

    # a causal loop whose gain falls through 1 lags there, so a phase that has risen points to conjugated data
    lead = phase - phase_deg[0]
    if lead > CAUSAL_SLACK_DEG:
        raise ValueError(f"T leads its low-frequency phase by {lead:.0f} deg at crossover, which no causal loop "
                         f"with a falling gain does (conjugated phase?)")
    return 180.0 - abs(phase), crossover
