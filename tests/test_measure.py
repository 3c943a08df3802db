import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from aarband import measure

CASES = Path(__file__).resolve().parent / "cases"
F0 = 3e6


def second_order_db(freq, f0=F0, q=3.0, peak_db=0.0):
    detune = q * (freq / f0 - f0 / freq)
    return peak_db - 10 * np.log10(1 + detune ** 2)


def second_order_edges(f0=F0, q=3.0, drop_db=3.0):
    detune = math.sqrt(10 ** (drop_db / 10) - 1) / (2 * q)
    root = math.sqrt(1 + detune ** 2)
    return f0 * (root - detune), f0 * (root + detune)


def record(periods, f0=F0, points_per_period=2000, seed=1):
    rng = np.random.default_rng(seed)
    steps = 0.5 + rng.random(int(periods * points_per_period))
    elapsed = np.concatenate(([0.0], np.cumsum(steps)))
    return 1.3e-7 + elapsed * periods / (f0 * elapsed[-1])


# wrdata files

def test_read_columns_of_ngspice_file():
    freq, gain, scale, phase = measure.read_columns(CASES / "rlc_bandpass.txt", 4)
    assert freq.size == 201
    assert np.array_equal(freq, scale)
    assert freq[0] == pytest.approx(200e3)
    assert freq[-1] == pytest.approx(20e6)
    assert gain[0] == pytest.approx(second_order_db(200e3), abs=1e-6)
    assert phase[0] == pytest.approx(88.7212887)


@pytest.mark.parametrize("name, count", [
    ("missing.txt", 4),
    ("empty.txt", 4),
    ("garbled.txt", 4),
    ("truncated.txt", 4),
    ("rlc_bandpass.txt", 2),
    ("rlc_bandpass.txt", 6),
    ("rlc_bandpass.txt", 0),
])
def test_read_columns_rejects_bad_files(name, count):
    with pytest.raises(ValueError):
        measure.read_columns(CASES / name, count)


@pytest.mark.parametrize("text", [
    "frequency gain\n1e6 -3.0\n",
    "1e6 nan\n2e6 -3.0\n",
    "1e6 -3.0\n2e6 inf\n",
    "\n\n  \n",
])
def test_read_columns_rejects_bad_rows(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_columns(path, 2)


# bandpass

def test_bandpass_of_ngspice_rlc():
    freq, gain, _, _ = measure.read_columns(CASES / "rlc_bandpass.txt", 4)
    result = measure.bandpass(freq, gain)
    low, high = second_order_edges(drop_db=3.0 - gain.max())
    assert result["f_low_mhz"] == pytest.approx(low / 1e6, rel=5e-5)
    assert result["f_high_mhz"] == pytest.approx(high / 1e6, rel=5e-5)
    assert result["fc_mhz"] == pytest.approx(3.0, rel=5e-5)
    assert result["bw_mhz"] == pytest.approx((high - low) / 1e6, rel=3e-4)
    assert result["gain_db"] == pytest.approx(0.0, abs=0.05)
    assert result["atten_1m_db"] == pytest.approx(10 * math.log10(65), abs=0.05)
    assert result["atten_5m_db"] == pytest.approx(10 * math.log10(1 + 3.2 ** 2), abs=0.05)


@pytest.mark.parametrize("peak_db", [0.0, 6.0, -4.0])
def test_bandpass_of_ideal_second_order(peak_db):
    freq = np.logspace(5, 8, 601)
    gain = second_order_db(freq, q=3.0, peak_db=peak_db)
    result = measure.bandpass(freq, gain)
    low, high = second_order_edges(q=3.0, drop_db=3.0 + peak_db - gain.max())
    assert result["f_low_mhz"] == pytest.approx(low / 1e6, rel=2e-5)
    assert result["f_high_mhz"] == pytest.approx(high / 1e6, rel=2e-5)
    assert result["fc_mhz"] == pytest.approx(3.0, rel=2e-5)
    assert result["bw_mhz"] == pytest.approx((high - low) / 1e6, rel=1e-4)
    assert result["gain_db"] == pytest.approx(peak_db, abs=0.01)
    assert result["peak_db"] == pytest.approx(peak_db, abs=0.01)
    assert result["atten_1m_db"] == pytest.approx(18.129, abs=0.01)
    assert result["atten_5m_db"] == pytest.approx(10.508, abs=0.01)


@pytest.mark.parametrize("slope_low, slope_high", [(20.0, 40.0), (40.0, 20.0)])
def test_bandpass_edges_of_unequal_slopes(slope_low, slope_high):
    decades = np.arange(-200, 201) / 100

    def tent(x):
        return np.where(x < 0, slope_low * x, -slope_high * x)

    result = measure.bandpass(F0 * 10 ** decades, tent(decades))
    low = -3 / slope_low
    high = 3 / slope_high
    centre = (low + high) / 2
    assert result["f_low_mhz"] == pytest.approx(3 * 10 ** low, rel=1e-9)
    assert result["f_high_mhz"] == pytest.approx(3 * 10 ** high, rel=1e-9)
    assert result["fc_mhz"] == pytest.approx(3 * 10 ** centre, rel=1e-9)
    assert result["gain_db"] == pytest.approx(float(tent(centre)), abs=1e-9)
    one_mhz = math.log10(1 / 3)
    assert result["atten_1m_db"] == pytest.approx(float(tent(centre) - tent(one_mhz)), abs=1e-9)


@pytest.mark.parametrize("first_db, second_db", [(0.0, -1.0), (-1.0, 0.0)])
def test_bandpass_of_two_unequal_peaks(first_db, second_db):
    decades = np.arange(500, 751) / 100
    knots = [5.0, 6.3, 6.45, 6.55, 7.5]
    gain = np.interp(decades, knots, [-40.0, first_db, -2.5, second_db, -40.0])
    result = measure.bandpass(10 ** decades, gain)
    low = 5.0 + 1.3 * 37 / (40 + first_db)
    high = 6.55 + 0.95 * (3 + second_db) / (40 + second_db)
    assert result["peak_db"] == 0.0
    assert result["f_low_mhz"] == pytest.approx(10 ** (low - 6), rel=1e-9)
    assert result["f_high_mhz"] == pytest.approx(10 ** (high - 6), rel=1e-9)


@pytest.mark.parametrize("start, stop", [
    (2.8e6, 20e6),
    (200e3, 3.3e6),
    (1.5e6, 20e6),
    (200e3, 4.5e6),
])
def test_bandpass_rejects_short_sweep(start, stop):
    freq = np.logspace(math.log10(start), math.log10(stop), 300)
    with pytest.raises(ValueError):
        measure.bandpass(freq, second_order_db(freq))


def garbled_sweeps():
    freq = np.logspace(5, 8, 301)
    gain = second_order_db(freq)
    swapped = freq.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    repeated = freq.copy()
    repeated[150] = repeated[149]
    hole = gain.copy()
    hole[40] = np.nan
    return [
        (swapped, gain),
        (repeated, gain),
        (freq[::-1], gain[::-1]),
        (freq, hole),
        (freq, gain[:-1]),
        ([], []),
        (-freq[::-1], gain),
        (freq, np.full_like(freq, -6.0)),
        (freq.reshape(7, 43), gain.reshape(7, 43)),
        (freq, ["x"] * freq.size),
    ]


@pytest.mark.parametrize("freq, gain", garbled_sweeps())
def test_bandpass_rejects_garbled_sweep(freq, gain):
    with pytest.raises(ValueError):
        measure.bandpass(freq, gain)


def test_passband_of_a_sweep_that_holds_only_the_edges():
    freq = np.geomspace(2.2e6, 4.2e6, 80)
    result = measure.passband(freq, second_order_db(freq, q=3.0))
    low, high = second_order_edges(q=3.0, drop_db=3.0 - second_order_db(freq, q=3.0).max())
    assert result["f_low_mhz"] == pytest.approx(low / 1e6, rel=1e-4)
    assert result["f_high_mhz"] == pytest.approx(high / 1e6, rel=1e-4)
    assert result["fc_mhz"] == pytest.approx(3.0, rel=1e-4)
    assert "atten_1m_db" not in result
    with pytest.raises(ValueError, match="1 MHz"):
        measure.bandpass(freq, second_order_db(freq, q=3.0))


def test_passband_matches_bandpass_on_a_wide_sweep():
    freq = np.logspace(5, 8, 601)
    gain = second_order_db(freq, q=2.0, peak_db=1.5)
    wide = measure.bandpass(freq, gain)
    narrow = measure.passband(freq, gain)
    assert narrow == {key: wide[key] for key in narrow}


@pytest.mark.parametrize("start, stop", [(2.8e6, 20e6), (200e3, 3.3e6)])
def test_passband_rejects_a_sweep_without_both_edges(start, stop):
    freq = np.logspace(math.log10(start), math.log10(stop), 300)
    with pytest.raises(ValueError, match="edge"):
        measure.passband(freq, second_order_db(freq))


@pytest.mark.parametrize("freq, gain", garbled_sweeps())
def test_passband_rejects_garbled_sweep(freq, gain):
    with pytest.raises(ValueError):
        measure.passband(freq, gain)


# harmonics

def distorted(time, second_dbc, third_dbc, f0=F0):
    phase = 2 * math.pi * f0 * time
    return (0.2 + np.sin(phase + 0.3)
            + 10 ** (second_dbc / 20) * np.sin(2 * phase + 1.0)
            + 10 ** (third_dbc / 20) * np.sin(3 * phase - 0.7))


@pytest.mark.parametrize("second_dbc, third_dbc", [(-40.0, -60.0), (-60.0, -40.0)])
def test_harmonics_of_known_sine(second_dbc, third_dbc):
    time = record(10.37)
    signal = distorted(time, second_dbc, third_dbc)
    assert measure.harmonic_dbc(time, signal, F0) == pytest.approx(third_dbc, abs=0.05)
    assert measure.harmonic_dbc(time, signal, F0, harmonic=2) == pytest.approx(second_dbc, abs=0.05)


def test_harmonics_scale_with_amplitude():
    time = record(6.5)
    signal = 0.35 * distorted(time, -70.0, -52.0)
    assert measure.harmonic_dbc(time, signal, F0) == pytest.approx(-52.0, abs=0.05)


def test_harmonics_use_the_last_periods():
    time = record(12.2)
    signal = distorted(time, -80.0, -60.0)
    settling = time < time[0] + 4 / F0
    signal[settling] = np.sign(signal[settling])
    assert measure.harmonic_dbc(time, signal, F0, periods=8) == pytest.approx(-60.0, abs=0.05)
    assert measure.harmonic_dbc(time, signal, F0) > -30.0


def garbled_records():
    time = record(5.5)
    signal = distorted(time, -40.0, -60.0)
    hole = signal.copy()
    hole[300] = np.nan
    short = record(1.5)
    changes = [
        {"time_s": short, "signal": distorted(short, -40.0, -60.0)},
        {"time_s": time[::-1]},
        {"time_s": np.concatenate((time[:50], time[49:-1]))},
        {"signal": hole},
        {"signal": signal[:-3]},
        {"signal": np.zeros_like(time)},
        {"periods": 1},
        {"periods": 6},
        {"periods": 3.5},
        {"harmonic": 1},
        {"f0_hz": 0.0},
        {"f0_hz": None},
    ]
    return [{"time_s": time, "signal": signal, "f0_hz": F0, **change} for change in changes]


@pytest.mark.parametrize("arguments", garbled_records())
def test_harmonics_reject_bad_record(arguments):
    with pytest.raises(ValueError):
        measure.harmonic_dbc(**arguments)


@pytest.mark.parametrize("amplitude", [0.2, 0.37])
def test_fundamental_of_known_sine(amplitude):
    time = record(10.37)
    signal = amplitude * distorted(time, -40.0, -45.0)
    assert measure.fundamental_amplitude(time, signal, F0) == pytest.approx(amplitude, rel=1e-4)
    assert measure.fundamental_amplitude(time, signal, F0, periods=4) == pytest.approx(amplitude, rel=1e-4)


def test_fundamental_uses_the_last_periods():
    time = record(12.2)
    signal = 0.2 * distorted(time, -80.0, -60.0)
    settling = time < time[0] + 4 / F0
    signal[settling] *= 3
    assert measure.fundamental_amplitude(time, signal, F0, periods=8) == pytest.approx(0.2, rel=1e-4)
    assert measure.fundamental_amplitude(time, signal, F0) > 0.21


@pytest.mark.parametrize("arguments", [arguments for arguments in garbled_records() if "harmonic" not in arguments])
def test_fundamental_rejects_bad_record(arguments):
    with pytest.raises(ValueError):
        measure.fundamental_amplitude(**arguments)


# input amplitude steps

def compressing(amplitude):
    return 0.6 * amplitude - 0.4 * amplitude ** 2


def test_next_input_in_proportion_after_one_run():
    assert measure.next_input([0.5], [0.2], 0.4) == pytest.approx(1.0, rel=1e-12)
    assert measure.next_input([0.5], [0.8], 0.4) == pytest.approx(0.25, rel=1e-12)


def test_next_input_follows_compression():
    inputs = [0.4]
    for _ in range(4):
        inputs.append(measure.next_input(inputs, [compressing(x) for x in inputs], 0.2))
    assert compressing(inputs[-1]) == pytest.approx(0.2, rel=1e-4)
    assert compressing(inputs[2]) == pytest.approx(0.2, rel=0.02)


@pytest.mark.parametrize("outputs", [[0.30, 0.25], [0.30, 0.30]])
def test_next_input_falls_back_when_the_output_does_not_rise(outputs):
    assert measure.next_input([0.5, 0.6], outputs, 0.4) == pytest.approx(0.6 * 0.4 / outputs[-1], rel=1e-12)


@pytest.mark.parametrize("inputs, outputs, target", [
    ([], [], 0.4),
    ([0.5, 0.6], [0.3], 0.4),
    ([0.5], [0.0], 0.4),
    ([-0.5], [0.3], 0.4),
    ([0.5], [np.nan], 0.4),
    ([0.5], [0.3], 0.0),
    (["x"], [0.3], 0.4),
])
def test_next_input_rejects_bad_runs(inputs, outputs, target):
    with pytest.raises(ValueError):
        measure.next_input(inputs, outputs, target)


# two tones

def two_tone(time, channel, interferer):
    return (0.1 + channel * np.sin(2 * math.pi * 3e6 * time + 0.4)
            + interferer * np.sin(2 * math.pi * 5e6 * time - 1.1))


@pytest.mark.parametrize("channel, interferer", [(0.2, 0.05), (0.05, 0.2)])
def test_two_tone_levels(channel, interferer):
    time = record(2.37e-6 * F0)
    signal = two_tone(time, channel, interferer)
    for window in (1e-6, 2e-6):
        assert measure.tone_level_db(time, signal, 3e6, window) == pytest.approx(
            20 * math.log10(channel), abs=0.01)
        assert measure.tone_level_db(time, signal, 5e6, window) == pytest.approx(
            20 * math.log10(interferer), abs=0.01)


@pytest.mark.parametrize("f_hz, window_s", [
    (3e6, 1.1e-6),
    (3e6, 3e-6),
    (3e6, 0.0),
    (0.0, 1e-6),
    (3e6, float("nan")),
    (1e5, 1e-6),
])
def test_two_tone_rejects_bad_window(f_hz, window_s):
    time = record(2.37e-6 * F0)
    with pytest.raises(ValueError):
        measure.tone_level_db(time, two_tone(time, 0.2, 0.05), f_hz, window_s)


def test_two_tone_rejects_garbled_record():
    time = record(2.37e-6 * F0)
    signal = two_tone(time, 0.2, 0.05)
    signal[10] = np.inf
    with pytest.raises(ValueError):
        measure.tone_level_db(time, signal, 3e6, 1e-6)
    with pytest.raises(ValueError):
        measure.tone_level_db(time[::-1], signal, 3e6, 1e-6)


# loop gain

def poles(freq, gain, *corners):
    loop = np.full(freq.shape, gain, dtype=complex)
    for corner in corners:
        loop /= 1 + 1j * freq / corner
    return loop


def two_pole_crossover(gain, p1, p2):
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - gain ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def test_middlebrook_recovers_loop_gain():
    freq = np.logspace(2, 9, 400)
    loop = poles(freq, 1000.0, 1e3, 1e6)
    ratio = 0.3 + 0.2j * freq / 1e6
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(measure.middlebrook(tv, ti), loop, rtol=1e-9, atol=1e-12)
    assert not np.allclose(tv, loop, rtol=1e-3)


@pytest.mark.parametrize("tv, ti", [
    ([1.0, 2.0], [1.0]),
    ([], []),
    ([1.0, np.nan], [1.0, 2.0]),
    ([1.0 + 1j, 2.0], [1.0, np.inf]),
    ([-1.0], [-1.0]),
    (["a"], [1.0]),
])
def test_middlebrook_rejects_bad_input(tv, ti):
    with pytest.raises(ValueError):
        measure.middlebrook(tv, ti)


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(1, 9, 801)
    margin, crossover = measure.phase_margin(freq, poles(freq, 1000.0, 1e3, 1e6))
    expected = two_pole_crossover(1000.0, 1e3, 1e6)
    assert crossover == pytest.approx(expected, rel=1e-3)
    expected_margin = 180 - math.degrees(math.atan(expected / 1e3) + math.atan(expected / 1e6))
    assert expected_margin == pytest.approx(51.9, abs=0.1)
    assert margin == pytest.approx(expected_margin, abs=0.05)


@pytest.mark.parametrize("gain", [2.0, 27.0])
def test_phase_margin_of_three_pole_loop(gain):
    freq = np.logspace(3, 9, 601)
    margin, crossover = measure.phase_margin(freq, poles(freq, gain, 1e6, 1e6, 1e6))
    x = math.sqrt(gain ** (2 / 3) - 1)
    assert crossover == pytest.approx(1e6 * x, rel=1e-3)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.05)


@pytest.mark.parametrize("phase_knots, first, second", [
    ((-10.0, -132.0, -165.0, -200.0), 48.0, 15.0),
    ((-10.0, -138.0, -105.0, -150.0), 42.0, 75.0),
])
def test_phase_margin_at_first_crossing(phase_knots, first, second):
    decades = np.arange(300, 701) / 100
    magnitude_db = np.interp(decades, [3, 5, 5.5, 6, 7], [40, -10, 10, 10, -30])
    phase_deg = np.interp(decades, [3, 4.6, 6.25, 7], phase_knots)
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))
    margin, crossover = measure.phase_margin(10 ** decades, loop)
    assert crossover == pytest.approx(10 ** 4.6, rel=1e-9)
    assert margin == pytest.approx(first, abs=1e-6)
    assert margin != pytest.approx(second, abs=1.0)


def lead_lag(freq, gain, zero, *corners):
    return poles(freq, gain, *corners) * (1 + 1j * freq / zero)


def crossing(loop, low, high):
    return brentq(lambda f: abs(loop(np.array([f]))[0]) - 1, low, high, xtol=1e-6, rtol=1e-13)


def test_phase_margin_of_loop_with_zero():
    freq = np.logspace(1, 9, 801)

    def loop(f):
        return lead_lag(f, 1000.0, 3e6, 1e3, 1e6, 30e6)

    margin, crossover = measure.phase_margin(freq, loop(freq))
    expected = crossing(loop, 1e5, 1e8)
    phase = (math.atan(expected / 3e6)
             - sum(math.atan(expected / corner) for corner in (1e3, 1e6, 30e6)))
    assert crossover == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(180 + math.degrees(phase), abs=0.05)


@pytest.mark.parametrize("delay_s", [1e-9, 100e-9])
def test_phase_margin_of_delayed_loop(delay_s):
    freq = np.logspace(1, 9, 801)
    loop = poles(freq, 1000.0, 1e3, 1e6) * np.exp(-2j * math.pi * freq * delay_s)
    margin, crossover = measure.phase_margin(freq, loop)
    expected = two_pole_crossover(1000.0, 1e3, 1e6)
    lag = math.degrees(math.atan(expected / 1e3) + math.atan(expected / 1e6) + 2 * math.pi * expected * delay_s)
    assert crossover == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(180 - lag, abs=0.05)


def known_loops():
    freq = np.logspace(1, 9, 801)
    slow = np.logspace(3, 9, 601)
    return [(freq, poles(freq, 1000.0, 1e3, 1e6)),
            (slow, poles(slow, 27.0, 1e6, 1e6, 1e6)),
            (freq, lead_lag(freq, 1000.0, 3e6, 1e3, 1e6, 30e6))]


@pytest.mark.parametrize("freq, loop", known_loops())
def test_phase_margin_rejects_inverted_loop(freq, loop):
    with pytest.raises(ValueError, match="starts at"):
        measure.phase_margin(freq, -loop)


@pytest.mark.parametrize("freq, loop", known_loops())
def test_phase_margin_rejects_conjugate_loop(freq, loop):
    with pytest.raises(ValueError, match="causal"):
        measure.phase_margin(freq, np.conj(loop))
    with pytest.raises(ValueError):
        measure.phase_margin(freq, -np.conj(loop))


def test_phase_margin_rejects_sweep_above_two_poles():
    freq = np.logspace(5, 9, 401)
    with pytest.raises(ValueError, match="starts at"):
        measure.phase_margin(freq, poles(freq, 1e6, 1e3, 1e4))


# loop opened in ngspice

def ngspice_loop():
    freq, tv_real, tv_imag, scale, ti_real, ti_imag = measure.read_columns(CASES / "two_pole_loop.txt", 6)
    assert np.array_equal(freq, scale)
    return freq, tv_real + 1j * tv_imag, ti_real + 1j * ti_imag


def test_phase_margin_of_ngspice_double_injection():
    freq, tv, ti = ngspice_loop()
    margin, crossover = measure.phase_margin(freq, measure.middlebrook(tv, ti))
    expected = two_pole_crossover(1000.0, 1e3, 1e6)
    assert crossover == pytest.approx(expected, rel=1e-4)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / 1e3) + math.atan(expected / 1e6)),
                                   abs=0.01)


def test_ngspice_injections_differ_from_loop():
    freq, tv, ti = ngspice_loop()
    loop = measure.middlebrook(tv, ti)
    assert tv[0] == pytest.approx(1.25 * loop[0] + 0.25, rel=1e-7)
    assert ti[0] == pytest.approx(5 * loop[0] + 4, rel=1e-7)
    assert measure.phase_margin(freq, tv)[0] > 55.0
    with pytest.raises(ValueError):
        measure.phase_margin(freq, ti)


def test_ngspice_loop_rejected_inverted_or_conjugated():
    freq, tv, ti = ngspice_loop()
    loop = measure.middlebrook(tv, ti)
    with pytest.raises(ValueError, match="starts at"):
        measure.phase_margin(freq, -loop)
    with pytest.raises(ValueError, match="causal"):
        measure.phase_margin(freq, np.conj(loop))


def garbled_loops():
    freq = np.logspace(1, 9, 801)
    loop = poles(freq, 1000.0, 1e3, 1e6)
    swapped = freq.copy()
    swapped[[300, 301]] = swapped[[301, 300]]
    hole = loop.copy()
    hole[500] = np.nan
    return [
        (freq, poles(freq, 0.5, 1e3, 1e6)),
        (freq[:300], loop[:300]),
        (swapped, loop),
        (freq, hole),
        (freq, loop[:-1]),
        ([], []),
        (np.concatenate(([0.0], freq[1:])), loop),
    ]


@pytest.mark.parametrize("freq, loop", garbled_loops())
def test_phase_margin_rejects_bad_loop(freq, loop):
    with pytest.raises(ValueError):
        measure.phase_margin(freq, loop)


def test_notched_loop_of_the_filter_is_measured():
    # the lowpass_low_q common-mode loop of the stability bench, whose notch near 100 MHz once read as a lead
    cases = Path(__file__).resolve().parent / "cases"
    freq, tv_real, tv_imag = measure.read_columns(cases / "notched_cm_loop_tv.txt", 3)
    _, ti_real, ti_imag = measure.read_columns(cases / "notched_cm_loop_ti.txt", 3)
    loop = measure.middlebrook(tv_real + 1j * tv_imag, ti_real + 1j * ti_imag)
    margin, crossover = measure.phase_margin(freq, loop)

    magnitude_db = 20 * np.log10(np.abs(loop))
    index = np.flatnonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    assert freq[index] <= crossover <= freq[index + 1]
    assert 180 - abs(phase[index + 1]) <= margin <= 180 - abs(phase[index])
    assert 45 < margin < 120
    with pytest.raises(ValueError, match="causal"):
        measure.phase_margin(freq, np.conj(loop))
