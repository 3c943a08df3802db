"""Block results that the model is built from, read from the logs and data of the block decks."""

import math
import re
from dataclasses import dataclass, field

import numpy as np

from model import synthesis

CODES = 32
SECTIONS = ("highpass", "lowpass_low_q", "lowpass_high_q")
TAGS = {"highpass": "hp", "lowpass_low_q": "lpl", "lowpass_high_q": "lph"}


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {text!r}")
    return value


def tagged(log, tag, count, source):
    """Every line that starts with the tag, as rows of count numbers; a short or garbled line fails."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != count + 1:
            raise ValueError(f"{source}: {tag} line with {len(words) - 1} values, expected {count}: {line!r}")
        rows.append([number(word, f"{source}: {tag} value") for word in words[1:]])
    if not rows:
        raise ValueError(f"{source}: no {tag} lines")
    return rows


@dataclass
class Unit:
    """Small-signal pi model of one rtune unit at rest, against vtune (rows) and frequency (columns):
    conductance and capacitance across the unit, and to ground at each end."""
    vtune: np.ndarray
    freq: np.ndarray
    g_across: np.ndarray
    c_across: np.ndarray
    g_end: np.ndarray
    c_end: np.ndarray

    def check(self, vtune):
        if not self.vtune[0] <= vtune <= self.vtune[-1]:
            raise ValueError(f"vtune {vtune:.3f} V lies outside the unit sweep {self.vtune[0]:.2f} to {self.vtune[-1]:.2f} V")

    def at(self, vtune, freq):
        """Across and end admittance at vtune and freq, interpolated in vtune and log frequency."""
        self.check(vtune)
        if not self.freq[0] * (1 - 1e-9) <= freq <= self.freq[-1] * (1 + 1e-9):
            raise ValueError(f"{freq:.3g} Hz lies outside the unit sweep {self.freq[0]:.3g} to {self.freq[-1]:.3g} Hz")
        log_freq = np.log(self.freq)

        def value(table):
            column = np.array([np.interp(vtune, self.vtune, table[:, k]) for k in range(len(self.freq))])
            return float(np.interp(np.log(freq), log_freq, column))

        w = 2 * np.pi * freq
        return (value(self.g_across) + 1j * w * value(self.c_across), value(self.g_end) + 1j * w * value(self.c_end))

    def conductance(self, vtune, freq):
        return self.at(vtune, freq)[0].real

    @property
    def resistor(self):
        """The res_high_po alone: the unit with its gate at 0 V, at the lowest frequency."""
        if self.vtune[0] != 0:
            raise ValueError("the unit sweep does not start at 0 V, so the resistor alone is unknown")
        return float(self.g_across[0, 0])


def read_unit(log, source="unit deck"):
    rows = np.array(tagged(log, "unit", 6, source))
    vtune = np.unique(rows[:, 0])
    freq = np.unique(rows[:, 1])
    if len(rows) != len(vtune) * len(freq):
        raise ValueError(f"{source}: {len(rows)} unit lines do not fill {len(vtune)} vtune by {len(freq)} frequencies")
    order = np.lexsort((rows[:, 1], rows[:, 0]))
    grid = rows[order].reshape(len(vtune), len(freq), 6)
    if not (np.all(grid[:, :, 0] == vtune[:, None]) and np.all(grid[:, :, 1] == freq[None, :])):
        raise ValueError(f"{source}: the unit lines do not form a grid")
    if len(vtune) < 2 or len(freq) < 2:
        raise ValueError(f"{source}: the sweep needs two vtune and two frequencies at least")
    g_across, c_across, g_end, c_end = (grid[:, :, k] for k in range(2, 6))
    if np.any(g_across <= 0) or np.any(c_across <= 0) or np.any(c_end <= 0):
        raise ValueError(f"{source}: a unit conductance or capacitance is not positive")
    if g_across[-1, 0] <= g_across[0, 0]:
        raise ValueError(f"{source}: the unit's conductance does not rise with vtune")
    return Unit(vtune, freq, g_across, c_across, g_end, c_end)


@dataclass
class Codes:
    """The tuning cell at every code: vtune, the string's tap ratio and the bridge error."""
    vtune: np.ndarray
    ratio: np.ndarray
    error_mv: np.ndarray


def read_codes(log, source="tuning deck"):
    rows = tagged(log, "code", 5, source)
    found = {}
    for code, vtune, ratio, error, _ in rows:
        if code != int(code) or not 0 <= code < CODES:
            raise ValueError(f"{source}: code {code} out of range")
        if int(code) in found:
            raise ValueError(f"{source}: code {int(code)} given twice")
        found[int(code)] = (vtune, ratio, error)
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise ValueError(f"{source}: no result for codes {missing}")
    vtune, ratio, error = np.array([found[code] for code in range(CODES)]).T
    if np.any(np.diff(vtune) <= 0):
        raise ValueError(f"{source}: vtune does not rise with the code")
    return Codes(vtune, ratio, error)


@dataclass
class Mim:
    """cap_mim_m3_1 as capacitance per square um of plate and per um of edge."""
    area_f: float
    edge_f: float
    worst_misfit: float

    def capacitance(self, width, length):
        return self.area_f * width * length + self.edge_f * 2 * (width + length)


def read_mim(log, source="mim deck"):
    rows = np.array(tagged(log, "mim", 2, source))
    side, value = rows.T
    if len(set(side)) < 2:
        raise ValueError(f"{source}: two sizes at least are needed to part area from edge")
    if np.any(value <= 0):
        raise ValueError(f"{source}: a capacitance is not positive")
    design = np.column_stack((side * side, 4 * side))
    (area, edge), *_ = np.linalg.lstsq(design, value, rcond=None)
    misfit = float(np.max(np.abs(design @ (area, edge) / value - 1)))
    if area <= 0:
        raise ValueError(f"{source}: no positive capacitance per area")
    return Mim(float(area), float(edge), misfit)


@dataclass
class Buffer:
    """One section's fdbuf: the fitted open loop, and its follower's input admittance against frequency."""
    fit: synthesis.Buffer
    freq: np.ndarray
    input_admittance: np.ndarray
    noise: float = field(default=math.nan)

    def admittance(self, freq):
        log_freq = np.log(self.freq)
        real = np.interp(np.log(freq), log_freq, self.input_admittance.real)
        imag = np.interp(np.log(freq), log_freq, self.input_admittance.imag)
        return real + 1j * imag


def read_buffer(path):
    """Open-loop gain, output impedance and the follower's input admittance from the deck's data."""
    freq, gain_re, gain_im, scale, zout_re, zout_im, scale2, yin_re, yin_im = synthesis.measure.read_columns(path, 9)
    if not (np.array_equal(freq, scale) and np.array_equal(freq, scale2)):
        raise ValueError(f"{path}: the vectors have different frequency scales")
    synthesis.measure.axis(freq, "buffer frequency")
    fit = synthesis.fit_buffer(freq, gain_re + 1j * gain_im, zout_re + 1j * zout_im)
    return Buffer(fit, freq, yin_re + 1j * yin_im)


def read_noise(log, source="buffer deck"):
    """Input-referred differential noise density of each section's follower."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "noise":
            continue
        if len(words) != 3 or words[1] not in TAGS.values():
            raise ValueError(f"{source}: unparsed noise line {line!r}")
        value = number(words[2], f"{source}: noise of {words[1]}")
        if value <= 0:
            raise ValueError(f"{source}: noise of {words[1]} is not positive")
        found[words[1]] = value
    missing = [tag for tag in TAGS.values() if tag not in found]
    if missing:
        raise ValueError(f"{source}: no noise for {missing}")
    return found


@dataclass
class Blocks:
    """Everything the model takes from block simulations at one temperature and supply."""
    unit: Unit
    codes: Codes
    mim: Mim
    buffers: dict
    temp_c: float
    vdd: float
