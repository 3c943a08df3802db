"""Section targets, component values and the noise and swing estimate of the Aarband cascade."""

import argparse
import itertools
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aarband import measure  # noqa: E402

BOLTZMANN_T = 1.380649e-23 * 300.15
SOURCE_OHM = 1000.0
LOAD_F = 2e-12
UNIT_OHM = 4000.0

# rtune unit admittance at 3 MHz, read from the unit deck: capacitance across the unit and to ground at each end
UNIT_FIGURES = ("unit_ohm", "across_f", "end_f")

# estimated wire loads of the section nets
WIRE_F = 20e-15
OUTPUT_WIRE_F = 50e-15

# each buffer cell's input-referred noise at 3 MHz and input capacitance at tt, from its block decks
BUFFER_CELLS = {
    "fdbuf": {"noise": 7.4e-9, "input_f": 73e-15, "current": 0.45e-3},
    # twice the input and output stage at the same density: 0.707 of fdbuf's noise, 132 fF at its input
    # as a closed loop, 0.877 mA (design note "Doubled highpass buffer")
    "fdbuf_double": {"noise": 5.2e-9, "input_f": 132e-15, "current": 0.88e-3},
}

# what the filter draws at tt besides its three buffers, and what the buffers may add up to with it
BASE_SUPPLY_A = 1.52e-3 - 3 * 0.45e-3
SUPPLY_AIM_A = 2.2e-3

# fdbuf open loop from benches/blocks/fdbuf_open.sp: a one-pole gain from its inputs, and the output
# impedance of one side with the inputs held as (r + 1/sc) in parallel with a DC resistance
Buffer = namedtuple("Buffer", "dc_gain unity_hz out_ohm out_f out_dc_ohm")
FIT_LOW_HZ = 100.0
FIT_HIGH_HZ = 30e6

# largest misfit of either model in the band, in nepers of magnitude or radians of phase
FIT_LIMIT = 0.5

# tt must reach 80 nV/rtHz on the extracted transistors for ff, 85 C, low passives to stay at 95, and the
# synthesis reads a few percent low
NOISE_TARGET = 76e-9

# ff, 85 C and low passives after trim: the capacitors sit 11% low, so the trim raises every resistance
# by the same share, and a weak-inversion input pair's noise density grows about as T
HOT_KELVIN = 358.15
HOT_CAPACITANCE = 0.89
SWING_LIMIT = 0.650
OUTPUT_SWING = 0.400

MIM_DENSITY = 2e-15
MIM_DW = 0.15
MIM_UNIT_F = 1e-12

# met3 bottom plate of a cap_mim_m3_1 to substrate, per square um and per um of edge, as Magic extracts it
PLATE_AREA_F = 12.4e-18
PLATE_EDGE_F = 41e-18

# rms misfit in dB that the capacitor fit trades for one neper of departure from the textbook values
PULL_DB = 0.15

# the placement, units and buffers that `make placement` found quietest at ff, 85 C while holding every row
SECTIONS = [("highpass", "hp", 3.168e6, 2.2), ("lowpass_low_q", "lp", 2.503e6, 0.5), ("lowpass_high_q", "lp", 3.270e6, 1.4)]

# branch resistors as rtune units in series (first) and in parallel (second)
UNITS = {
    "highpass": {"r1": (1, 8), "r2": (3, 1)},
    "lowpass_low_q": {"r1": (1, 2), "r2": (1, 2)},
    "lowpass_high_q": {"r1": (1, 6), "r2": (1, 2)},
}

BUFFERS = {"highpass": "fdbuf_double", "lowpass_low_q": "fdbuf", "lowpass_high_q": "fdbuf"}

# the placement search: the rows with their margin over the centre error that one trim leaves
CENTRE_HZ = 3.0e6
TRIM_ERROR = 0.03
# the transistors read about 3% narrower than the synthesis, against a row of 0.8 to 1.3 MHz
BANDWIDTH_HZ = (0.85e6, 1.28e6)
# against a row of -2 to +1 dB: the transistors, with the section extracted, read 0.2 to 0.3 dB under the
# synthesis peak; a bound of 0.9 or 0.7 dB leaves no fitted placement that holds the bandwidth, 5 MHz and area
PEAK_DB = (-0.8, 1.2)
ATTENUATION_DB = 14.0
AREA_LIMIT = 0.30e-6
SEARCH_FITS = 40
SEARCH_KEEP = 4

# the ideal cascade peaks about this much above the fitted one and is this much narrower, because the fit
# loses Q in the buffers and units
IDEAL_PEAK_ALLOWANCE_DB = 0.8
IDEAL_WIDTH_ALLOWANCE = 1.13
IDEAL_ATTENUATION_ALLOWANCE_DB = 1.5

# each section's f0 in MHz and Q on the grid, scaled as a whole so that the ideal centre sits at 3 MHz
GRID = {
    "highpass": ((3.0, 3.1, 3.2, 3.3), (1.8, 2.0, 2.2)),
    "lowpass_low_q": ((2.0, 2.15, 2.3, 2.45), (0.5, 0.6)),
    "lowpass_high_q": ((3.2, 3.35, 3.5), (1.4, 1.5, 1.6, 1.8, 2.0)),
}

# a highpass of Q 2 needs r2 at least 16 times r1; a lowpass r2 as parallel counts keeps the end capacitance low
UNIT_CHOICES = {
    "highpass": ({"r1": (1, 6), "r2": (4, 1)}, {"r1": (1, 8), "r2": (3, 1)}, {"r1": (1, 12), "r2": (2, 1)}),
    "lowpass_low_q": ({"r1": (1, 2), "r2": (1, 2)},),
    "lowpass_high_q": ({"r1": (1, 3), "r2": (2, 3)}, {"r1": (1, 4), "r2": (1, 2)}, {"r1": (1, 6), "r2": (1, 3)},
                       {"r1": (1, 6), "r2": (1, 2)}, {"r1": (1, 9), "r2": (1, 3)}),
}
BUFFER_CHOICES = {name: tuple(BUFFER_CELLS) for name in BUFFERS}


def biquad(kind, f0, q, s):
    w = 2 * np.pi * f0
    top = w * w if kind == "lp" else s * s
    return top / (s * s + s * w / q + w * w)


def ideal(freq):
    s = 2j * np.pi * freq
    return np.prod([biquad(kind, f0, q, s) for _, kind, f0, q in SECTIONS], axis=0)


def edges(freq, gain_db):
    """Centre, bandwidth and peak, with the -3 dB edges interpolated in log frequency."""
    top = int(np.argmax(gain_db))
    peak, level = gain_db[top], gain_db[top] - 3
    below = np.flatnonzero(gain_db[:top] < level)[-1]
    above = top + np.flatnonzero(gain_db[top:] < level)[0]
    log_freq = np.log(freq)
    low = np.exp(np.interp(level, gain_db[below:below + 2], log_freq[below:below + 2]))
    high = np.exp(np.interp(level, gain_db[above - 1:above + 1][::-1], log_freq[above - 1:above + 1][::-1]))
    return np.sqrt(low * high), high - low, peak


# where each section's bottom plates sit: the node, by its role, and the share of the half circuit's
# capacitor whose plates land there on each side (the floating c2/2 has half its units facing each way)
PLATES = {"hp": (("in", 1.0), ("a", 1.0)), "lp": (("out", 1.0), ("b", 0.25))}
PLATE_NODES = {"in": "in{side}", "a": "a{side}", "b": "buf{side}", "out": "out{side}"}


def unit_capacitance(side):
    return MIM_DENSITY * (side + MIM_DW) ** 2


def plate_capacitance(side):
    return PLATE_AREA_F * side ** 2 + 4 * PLATE_EDGE_F * side


def plate_ratio(side=np.sqrt(MIM_UNIT_F / MIM_DENSITY) - MIM_DW):
    """Bottom-plate capacitance of a unit against its own value, by default for a unit of MIM_UNIT_F."""
    return plate_capacitance(side) / unit_capacitance(side)


def resistance(section, name):
    series, parallel = UNITS[section][name]
    return UNIT_OHM * series / parallel


def open_loop(path):
    """Frequency, gain and output impedance of one side from the deck's wrdata file."""
    freq, gain_real, gain_imag, scale, out_real, out_imag = measure.read_columns(path, 6)
    if not np.array_equal(freq, scale):
        raise ValueError(f"{path}: the two vectors have different frequency scales")
    measure.axis(freq, "open-loop frequency")
    if freq[0] > FIT_LOW_HZ or freq[-1] < FIT_HIGH_HZ:
        raise ValueError(f"{path}: the sweep {freq[0]:g} to {freq[-1]:g} Hz misses the fit band "
                         f"{FIT_LOW_HZ:g} to {FIT_HIGH_HZ:g} Hz")
    if np.flatnonzero((freq >= FIT_LOW_HZ) & (freq <= FIT_HIGH_HZ)).size < 20:
        raise ValueError(f"{path}: too few points in the fit band")
    return freq, gain_real + 1j * gain_imag, out_real + 1j * out_imag


def one_pole(buffer, s):
    return buffer.dc_gain / (1 + s * buffer.dc_gain / (2 * np.pi * buffer.unity_hz))


def output_impedance(buffer, s):
    return 1 / (1 / (buffer.out_ohm + 1 / (s * buffer.out_f)) + 1 / buffer.out_dc_ohm)


def fit_buffer(freq, gain, impedance):
    """The one-pole gain and the output impedance fitted in log terms over the band."""
    band = (freq >= FIT_LOW_HZ) & (freq <= FIT_HIGH_HZ)
    freq, gain, impedance = freq[band], gain[band], impedance[band]
    if np.any(gain == 0) or np.any(impedance == 0):
        raise ValueError("the open loop holds a zero gain or impedance")
    s = 2j * np.pi * freq

    def misfit(model, measured):
        ratio = np.log(model / measured)
        return np.concatenate((ratio.real, ratio.imag))

    def gain_misfit(x):
        dc_gain, unity_hz = np.exp(x)
        return misfit(one_pole(Buffer(dc_gain, unity_hz, 1.0, 1.0, 1.0), s), gain)

    def impedance_misfit(x):
        out_ohm, out_f, out_dc_ohm = np.exp(x)
        return misfit(output_impedance(Buffer(1.0, 1.0, out_ohm, out_f, out_dc_ohm), s), impedance)

    start = [abs(gain[0]), abs(gain[-1]) * freq[-1]]
    found_gain = least_squares(gain_misfit, np.log(start))
    start = [abs(impedance[-1]), 1 / (2 * np.pi * np.sqrt(freq[0] * freq[-1]) * abs(impedance[0])), abs(impedance[0])]
    found_impedance = least_squares(impedance_misfit, np.log(start))
    for name, found in (("gain", found_gain), ("output impedance", found_impedance)):
        worst = float(np.max(np.abs(found.fun)))
        if not found.success or worst > FIT_LIMIT:
            raise ValueError(f"the fdbuf {name} model misses the deck by {worst:.2f} in the fit band")
    return Buffer(*np.exp(found_gain.x), *np.exp(found_impedance.x))


class Network:
    """Half circuit by modified nodal analysis, with unity-gain buffers of one pole."""

    def __init__(self):
        self.nodes = {"0": None}
        self.parts = []

    def node(self, name):
        if name not in self.nodes:
            self.nodes[name] = len([n for n in self.nodes if n != "0"])
        return self.nodes[name]

    def add(self, kind, a, b, value, label=""):
        self.node(a), self.node(b)
        self.parts.append((kind, a, b, value, label))
        if kind == "buffer":
            self.node(a + ".drive")

    def solve(self, s, inject=None):
        """Node voltages at s. Each buffer is an open-loop gain A(s) from (plus - out) behind its output
        impedance, with its own cell's fit as the part's value."""
        buffers = [part for part in self.parts if part[0] == "buffer"]
        count = len(self.nodes) - 1
        size = count + 1 + len(buffers)
        matrix = np.zeros((size, size), complex)
        rhs = np.zeros(size, complex)

        def stamp(a, b, admittance):
            for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                i, j = self.nodes[x], self.nodes[y]
                if i is not None and j is not None:
                    matrix[i, j] += sign * admittance

        for kind, a, b, value, _ in self.parts:
            if kind == "r":
                stamp(a, b, 1 / value)
            elif kind == "c":
                stamp(a, b, s * value)
        source = self.nodes["in"]
        matrix[source, count] += 1
        matrix[count, source] = 1
        rhs[count] = 0 if inject else 1
        for index, (_, out, plus, fitted, _) in enumerate(buffers):
            gain = one_pole(fitted, s)
            row, drive = count + 1 + index, out + ".drive"
            stamp(drive, out, 1 / output_impedance(fitted, s))
            matrix[self.nodes[drive], row] += 1
            matrix[row, self.nodes[drive]] = 1
            matrix[row, self.nodes[plus]] -= gain
            matrix[row, self.nodes[out]] += gain
            if inject and inject[0] == "buffer" and inject[1] == out:
                rhs[row] = gain
        if inject and inject[0] == "current":
            a, b = inject[1], inject[2]
            for node, sign in ((a, -1), (b, 1)):
                if self.nodes[node] is not None:
                    rhs[self.nodes[node]] += sign
        return np.linalg.solve(matrix, rhs)

    def voltage(self, solution, name):
        return solution[self.nodes[name]]


# buffers maps each buffer cell to its fitted open loop
Blocks = namedtuple("Blocks", "buffers unit")
Unit = namedtuple("Unit", UNIT_FIGURES)


def read_unit(path):
    """The unit's resistance and capacitances from the figures that the unit deck printed."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    values = {}
    for name in UNIT_FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} lines give {name}, expected one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ValueError(f"{path}: {name} is not a number: {found[0]!r}") from None
    if not (values["unit_ohm"] > 0 and values["end_f"] > 0 and np.isfinite(list(values.values())).all()):
        raise ValueError(f"{path}: unit figures out of range: {values}")
    return Unit(**values)


def build(capacitors, blocks, scale=1.0, ratios=None, capacitance=1.0):
    """Half circuit of the cascade; scale multiplies every branch conductance, capacitance every
    capacitor of the kit's MIM, and ratios gives each section's bottom-plate capacitance against its
    units (the default unit's ratio if None)."""
    ratios = [plate_ratio()] * len(SECTIONS) if ratios is None else ratios
    net = Network()
    unit = blocks.unit
    net.add("r", "in", "n0", SOURCE_OHM / 2, "source")

    def branch(a, b, section, name):
        # a string of series units, its inner nodes' capacitance shared between the two ends
        series, parallel = UNITS[section][name]
        net.add("r", a, b, resistance(section, name) / scale, f"{section}.{name}")
        net.add("c", a, b, capacitance * parallel * unit.across_f / series)
        for end in (a, b):
            net.add("c", end, "0", series * parallel * unit.end_f)

    previous = "n0"
    for index, (section, kind, _, _) in enumerate(SECTIONS):
        c1, c2 = capacitance * capacitors[2 * index], capacitance * capacitors[2 * index + 1]
        mid, plus, out = f"{section}.a", f"{section}.b", f"{section}.out"
        if kind == "hp":
            net.add("c", previous, mid, c1)
            net.add("c", mid, plus, c2)
            branch(mid, out, section, "r1")
            branch(plus, "0", section, "r2")
        else:
            branch(previous, mid, section, "r1")
            branch(mid, plus, section, "r2")
            net.add("c", mid, out, c1)
            net.add("c", plus, "0", c2)
        cell = BUFFERS[section]
        net.add("c", mid, "0", WIRE_F)
        net.add("c", plus, "0", WIRE_F + BUFFER_CELLS[cell]["input_f"])
        net.add("c", out, "0", OUTPUT_WIRE_F)

        roles = {"in": previous, "a": mid, "b": plus, "out": out}
        for value, (role, share) in zip((c1, c2), PLATES[kind]):
            net.add("c", roles[role], "0", ratios[index] * share * value)
        net.add("buffer", out, plus, blocks.buffers[cell], section)
        previous = out
    net.add("c", previous, "0", LOAD_F)
    return net


def response(capacitors, freq, blocks, scale=1.0, ratios=None):
    net = build(capacitors, blocks, scale, ratios)
    return np.array([net.voltage(net.solve(2j * np.pi * f), SECTIONS[-1][0] + ".out") for f in freq])


def starting_capacitors():
    values = []
    for section, kind, f0, q in SECTIONS:
        r1, r2 = resistance(section, "r1"), resistance(section, "r2")
        w = 2 * np.pi * f0
        if kind == "hp":
            c = 1 / (w * np.sqrt(r1 * r2))
            values += [c, c]
        else:
            ratio = 4 * q * q * (r1 + r2) ** 2 / (4 * r1 * r2)
            c2 = 1 / (w * np.sqrt(r1 * r2 * ratio))
            values += [ratio * c2, c2]
    return np.array(values)


def fit(blocks):
    freq = np.logspace(np.log10(0.5e6), np.log10(10e6), 160)
    target = 20 * np.log10(np.abs(ideal(freq)))
    start = starting_capacitors()

    # the sections can trade f0 and Q among themselves along a flat valley of the cascade's error, so a
    # weak pull towards the textbook values keeps the fit from jumping along it when the buffer changes
    pull = PULL_DB * np.sqrt(freq.size)

    def error(scale):
        misfit = 20 * np.log10(np.abs(response(start * scale, freq, blocks))) - target
        return np.concatenate((misfit, pull * np.log(scale)))

    found = least_squares(error, np.ones(len(start)), bounds=(0.4, 2.5))
    return start * found.x


def figures(capacitors, blocks, ratios=None, freq=np.geomspace(0.5e6, 12e6, 2000)):
    gain = 20 * np.log10(np.abs(response(capacitors, freq, blocks, ratios=ratios)))
    fc, bw, peak = edges(freq, gain)
    return {"fc_mhz": fc / 1e6, "bw_mhz": bw / 1e6, "peak_db": peak,
            "atten_1m_db": peak - np.interp(1e6, freq, gain), "atten_5m_db": peak - np.interp(5e6, freq, gain)}


def describe(found):
    return (f"fc = {found['fc_mhz']:.3f} MHz, bw = {found['bw_mhz']:.3f} MHz, peak = {found['peak_db']:+.2f} dB, "
            f"1 MHz -{found['atten_1m_db']:.1f} dB, 5 MHz -{found['atten_5m_db']:.1f} dB")


def noise(capacitors, blocks, ratios=None, freq=3e6, hot=False):
    """Input-referred noise density and its contributors, at tt or at ff, 85 C with low passives."""
    kelvin = HOT_KELVIN if hot else BOLTZMANN_T / 1.380649e-23
    share = HOT_CAPACITANCE if hot else 1.0
    net = build(capacitors, blocks, ratios=ratios, scale=share, capacitance=share)
    s = 2j * np.pi * freq
    out = SECTIONS[-1][0] + ".out"
    gain = abs(net.voltage(net.solve(s), out))
    shares = {}
    for kind, a, b, value, label in net.parts:
        if kind == "r":
            density = 4 * 1.380649e-23 * kelvin / value
            transfer = abs(net.voltage(net.solve(s, ("current", a, b)), out))
            shares[label] = 2 * density * transfer ** 2
        elif kind == "buffer":
            density = BUFFER_CELLS[BUFFERS[label]]["noise"] * kelvin / 300.15
            transfer = abs(net.voltage(net.solve(s, ("buffer", a)), out))
            shares[label + ".buffer"] = density ** 2 * transfer ** 2
    referred = {label: np.sqrt(power) / gain for label, power in shares.items()}
    return np.sqrt(sum(value ** 2 for value in referred.values())), referred


def swings(capacitors, blocks, ratios=None):
    net = build(capacitors, blocks, ratios=ratios)
    freq = np.linspace(1e6, 6e6, 101)
    solutions = [net.solve(2j * np.pi * f) for f in freq]
    out = SECTIONS[-1][0] + ".out"
    scale = OUTPUT_SWING / max(abs(net.voltage(x, out)) for x in solutions)
    names = [name for name in net.nodes if name not in ("0", "in") and not name.endswith(".drive")]
    return {name: scale * max(abs(net.voltage(x, name)) for x in solutions) for name in names}


def quantised(capacitors):
    """Each section's two capacitors as counts of one square unit, sized so that the smaller one is whole.
    A floating capacitor gets an even count, half for each anti-parallel half."""
    drawn = []
    for index in range(0, len(capacitors), 2):
        floating = SECTIONS[index // 2][1] == "lp"
        values = (capacitors[index], capacitors[index + 1] / (2 if floating else 1))
        steps = (1, 2 if floating else 1)
        smaller = int(values[1] < values[0])
        step = steps[smaller]
        count = max(step, step * round(values[smaller] / MIM_UNIT_F / step))
        side = round(np.sqrt(values[smaller] / count / MIM_DENSITY) - MIM_DW, 2)
        unit = unit_capacitance(side)
        for value, step, scale in zip(values, steps, (1, 2 if floating else 1)):
            number = max(step, step * round(value / unit / step))
            drawn.append((number * unit * scale, number, side))
    return drawn


def plates(drawn):
    """Bottom-plate units and capacitance on each node of one side, by section and node role."""
    found = []
    for index, (section, kind, _, _) in enumerate(SECTIONS):
        for (_, count, side), (role, _) in zip(drawn[2 * index:2 * index + 2], PLATES[kind]):
            units = count // 2 if role == "b" else count
            found.append((section, role, units, units * plate_capacitance(side)))
    return found


# a drawn section takes its wiring from the extracted layout, and LVS refuses estimated loads
DRAWN = {"lowpass_high_q"}
NETWORK = {"highpass": "hp_network", "lowpass_low_q": "lpl_network", "lowpass_high_q": "lph_network"}


def branch(name, a, b, units):
    series, parallel = units
    lines = []
    for string in range(parallel):
        nodes = [a] + [f"{name}_{string}_{step}" for step in range(1, series)] + [b]
        for step in range(series):
            lines.append(f"x{name}_{string}_{step} {nodes[step]} {nodes[step + 1]} vtune vss rtune")
    return lines


def capacitor(name, top, bottom, count, side):
    return [f"xc{name}_{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}" for index in range(count)]


def write_networks(drawn, folder):
    for index, (section, kind, f0, q) in enumerate(SECTIONS):
        (_, count1, side1), (_, count2, side2) = drawn[2 * index], drawn[2 * index + 1]
        units = UNITS[section]
        name = NETWORK[section]
        lines = [f"* {name}: written by model/synthesis.py from the section table, do not edit",
                 f"* {section}, f0 {f0 / 1e6:.2f} MHz, Q {q:.2f}",
                 "* cap_mim_m3_1 bottom plates (second terminal) face the driven side, and a floating capacitor is",
                 "* split into two anti-parallel halves",
                 f".subckt {name} inp inn bufp bufn outp outn vtune vcm vss"]
        if section not in DRAWN:
            lines.insert(-1, "* cwire elements are estimated wire loads of the inner nodes, used until the section is drawn")
        for side in "pn":
            into, mid, plus, out = f"in{side}", f"a{side}", f"buf{side}", f"out{side}"
            if kind == "hp":
                lines += capacitor(f"1{side}", mid, into, count1, side1)
                lines += capacitor(f"2{side}", plus, mid, count2, side2)
                lines += branch(f"r1{side}", mid, out, units["r1"])
                lines += branch(f"r2{side}", plus, "vcm", units["r2"])
            else:
                lines += branch(f"r1{side}", into, mid, units["r1"])
                lines += branch(f"r2{side}", mid, plus, units["r2"])
                lines += capacitor(f"1{side}", mid, out, count1, side1)
            if section not in DRAWN:
                lines.append(f"cwire_a{side} {mid} vss 20f")
                lines.append(f"cwire_b{side} {plus} vss 20f")
        if kind == "lp":
            lines += capacitor("2p", "bufn", "bufp", count2 // 2, side2)
            lines += capacitor("2n", "bufp", "bufn", count2 // 2, side2)
        lines += [f".ends {name}", ""]
        with open(f"{folder}/{name}.spice", "w") as handle:
            handle.write("\n".join(lines))


def area(drawn):
    return sum(count * (side + MIM_DW) ** 2 * (1 if SECTIONS[index // 2][1] == "lp" and index % 2 else 2)
               for index, (_, count, side) in enumerate(drawn)) * 1e-12


def supply(buffers):
    return BASE_SUPPLY_A + sum(BUFFER_CELLS[cell]["current"] for cell in buffers.values())


def centred(placement):
    """The placement with every f0 scaled so that the ideal cascade's centre sits at CENTRE_HZ."""
    global SECTIONS
    SECTIONS = placement
    freq = np.geomspace(0.5e6, 12e6, 1500)
    fc, _, _ = edges(freq, 20 * np.log10(np.abs(ideal(freq))))
    return [(name, kind, f0 * CENTRE_HZ / fc, q) for name, kind, f0, q in placement]


def rows_missed(found):
    """The rows that miss their margin at either extreme of the centre error that the trim leaves."""
    missed = set()
    for each in found:
        if not BANDWIDTH_HZ[0] <= each["bw_mhz"] * 1e6 <= BANDWIDTH_HZ[1]:
            missed.add("bw")
        if not PEAK_DB[0] <= each["peak_db"] <= PEAK_DB[1]:
            missed.add("peak")
        for name in ("atten_1m_db", "atten_5m_db"):
            if each[name] < ATTENUATION_DB:
                missed.add(name[6:8])
    return sorted(missed)


def shifted(capacitors, blocks, ratios=None):
    """The figures with the centre trimmed to 3 MHz and then moved by the trim's error either way."""
    freq = np.geomspace(0.5e6, 12e6, 600)
    fc, _, _ = edges(freq, 20 * np.log10(np.abs(response(capacitors, freq, blocks, 1.0, ratios))))
    found = []
    for scale in (CENTRE_HZ / fc * (1 - TRIM_ERROR), CENTRE_HZ / fc * (1 + TRIM_ERROR)):
        gain = 20 * np.log10(np.abs(response(capacitors, freq, blocks, scale, ratios)))
        fc, bw, peak = edges(freq, gain)
        found.append({"bw_mhz": bw / 1e6, "peak_db": peak, "atten_1m_db": peak - np.interp(1e6, freq, gain),
                      "atten_5m_db": peak - np.interp(5e6, freq, gain)})
    return found


def design(blocks):
    """Fitted and drawn capacitors of the present table, with the figures that the search ranks by."""
    drawn = quantised(fit(blocks))
    values = [value for value, _, _ in drawn]
    ratios = [plate_ratio(side) for _, _, side in drawn[::2]]
    hot, _ = noise(values, blocks, ratios, hot=True)
    typical, _ = noise(values, blocks, ratios)
    return {"drawn": drawn, "values": values, "ratios": ratios, "noise": typical, "hot": hot,
            "swing": max(swings(values, blocks, ratios).values()), "area": area(drawn),
            "missed": rows_missed(shifted(values, blocks, ratios))}


def search(blocks):
    """Walk the placement grid on the ideal cascade, rank what holds the rows by the noise of the textbook
    capacitors, then fit down that list until a few hold every row."""
    global SECTIONS, UNITS, BUFFERS
    freq = np.geomspace(0.5e6, 12e6, 800)
    names = [name for name, _, _, _ in SECTIONS]
    kinds = {name: kind for name, kind, _, _ in SECTIONS}
    grids = [[(name, kinds[name], f0 * 1e6, q) for f0 in GRID[name][0] for q in GRID[name][1]] for name in names]
    cells = [dict(zip(names, choice)) for choice in itertools.product(*(BUFFER_CHOICES[name] for name in names))
             if all(cell in blocks.buffers for cell in choice)]
    cells = [choice for choice in cells if supply(choice) <= SUPPLY_AIM_A]
    unit_sets = [dict(zip(names, choice)) for choice in itertools.product(*(UNIT_CHOICES[name] for name in names))]

    ranked = []
    for placement in itertools.product(*grids):
        placement = centred(list(placement))
        SECTIONS = placement
        ideal_db = 20 * np.log10(np.abs(ideal(freq)))
        edges_found = []
        for scale in (1 - TRIM_ERROR, 1 + TRIM_ERROR):
            gain = np.interp(np.log(freq / scale), np.log(freq), ideal_db)
            fc, bw, peak = edges(freq, gain)
            edges_found.append({"bw_mhz": bw * IDEAL_WIDTH_ALLOWANCE / 1e6, "peak_db": peak - IDEAL_PEAK_ALLOWANCE_DB,
                                "atten_1m_db": peak - np.interp(1e6, freq, gain) - IDEAL_ATTENUATION_ALLOWANCE_DB,
                                "atten_5m_db": peak - np.interp(5e6, freq, gain) - IDEAL_ATTENUATION_ALLOWANCE_DB})
        if rows_missed(edges_found):
            continue
        for units in unit_sets:
            if any(q > 0.5 * np.sqrt(units[name]["r2"][0] / units[name]["r2"][1] * units[name]["r1"][1] / units[name]["r1"][0])
                   for name, kind, _, q in placement if kind == "hp"):
                continue
            for buffers in cells:
                UNITS, BUFFERS = units, buffers
                hot, _ = noise(starting_capacitors(), blocks, hot=True)
                ranked.append((hot, placement, units, buffers))
    if not ranked:
        raise ValueError("no placement of the grid holds the rows on the ideal cascade")
    ranked.sort(key=lambda item: item[0])

    found = []
    for proxy, placement, units, buffers in ranked[:SEARCH_FITS]:
        SECTIONS, UNITS, BUFFERS = placement, units, buffers
        result = design(blocks)
        result.update(proxy=proxy, placement=placement, units=units, buffers=buffers)
        found.append(result)
        if sum(not each["missed"] for each in found) >= SEARCH_KEEP:
            break
    return found


def table():
    lines = ["section          f0 MHz  Q     r1      r2      buffer"]
    for section, _, f0, q in SECTIONS:
        units = UNITS[section]
        lines.append(f"{section:16s} {f0 / 1e6:5.3f}  {q:4.2f}  {units['r1'][0]}s{units['r1'][1]}p    "
                     f"{units['r2'][0]}s{units['r2'][1]}p    {BUFFERS[section]}")
    return "\n".join(lines)


def main():
    global SECTIONS, UNITS, BUFFERS
    parser = argparse.ArgumentParser(description="section placement, component values and noise of the cascade")
    parser.add_argument("--unit", required=True, help="log of benches/blocks/rtune_ac.sp")
    parser.add_argument("--buffer", action="append", required=True, metavar="CELL=DATA",
                        help="a buffer cell and the wrdata file of its open-loop deck")
    parser.add_argument("--networks", help="folder to write the section networks into")
    parser.add_argument("--search", action="store_true", help="walk the placement grid and rank what holds the rows")
    args = parser.parse_args()

    buffers = {}
    for item in args.buffer:
        cell, _, path = item.partition("=")
        if cell not in BUFFER_CELLS or not path:
            sys.exit(f"--buffer {item}: expected CELL=DATA with CELL one of {', '.join(BUFFER_CELLS)}")
        try:
            buffers[cell] = fit_buffer(*open_loop(path))
        except ValueError as error:
            sys.exit(f"{cell} open loop: {error}")
        fitted = buffers[cell]
        print(f"{cell} open loop fitted from {path}, {FIT_LOW_HZ:g} Hz to {FIT_HIGH_HZ / 1e6:g} MHz: "
              f"gain {fitted.dc_gain:.0f} with unity at {fitted.unity_hz / 1e6:.0f} MHz, output {fitted.out_ohm:.0f} ohm "
              f"+ {fitted.out_f * 1e12:.1f} pF in parallel with {fitted.out_dc_ohm / 1e3:.1f} kohm")
    missing = sorted(set(BUFFERS.values()) - set(buffers))
    if missing:
        sys.exit(f"no open loop given for {', '.join(missing)}, which the section table uses")
    try:
        unit = read_unit(args.unit)
    except ValueError as error:
        sys.exit(f"rtune unit: {error}")
    blocks = Blocks(buffers, unit)
    print(f"rtune unit at 3 MHz from {args.unit}: {unit.unit_ohm:.0f} ohm, {unit.across_f * 1e15:.1f} fF across, "
          f"{unit.end_f * 1e15:.1f} fF at each end")

    if args.search:
        try:
            found = search(blocks)
        except ValueError as error:
            sys.exit(f"placement search: {error}")
        print(f"\n{len(found)} placements fitted in the order of their noise with textbook capacitors; rows held over "
              f"+-{TRIM_ERROR * 100:.0f}% of centre error, swing within {SWING_LIMIT * 1e3:.0f} mVpp, "
              f"MIM area within {AREA_LIMIT * 1e6:.2f} mm^2, supply within {SUPPLY_AIM_A * 1e3:.2f} mA")
        print("rank  noise tt  ff hot  swing mVpp  area mm^2  supply mA  rows  placement (f0 MHz/Q), r1 and r2 units, buffers")
        good = [each for each in found if not each["missed"] and each["swing"] <= SWING_LIMIT and each["area"] <= AREA_LIMIT]
        for rank, each in enumerate(sorted(found, key=lambda item: item["hot"]), 1):
            text = "  ".join(f"{name} {f0 / 1e6:.2f}/{q:.2f} {each['units'][name]['r1'][0]}s{each['units'][name]['r1'][1]}p "
                             f"{each['units'][name]['r2'][0]}s{each['units'][name]['r2'][1]}p {each['buffers'][name]}"
                             for name, _, f0, q in each["placement"])
            print(f"{rank:4d}  {each['noise'] * 1e9:8.1f}  {each['hot'] * 1e9:6.1f}  {each['swing'] * 1e3:10.0f}  "
                  f"{each['area'] * 1e6:9.3f}  {supply(each['buffers']) * 1e3:9.2f}  {','.join(each['missed']) or 'held':6s}  {text}")
        if not good:
            sys.exit("no fitted placement holds every row")
        best = min(good, key=lambda item: item["hot"])
        SECTIONS, UNITS, BUFFERS = best["placement"], best["units"], best["buffers"]
        print(f"\nquietest that holds every row:\n{table()}")
        return 0

    freq = np.geomspace(0.1e6, 100e6, 3001)
    ideal_db = 20 * np.log10(np.abs(ideal(freq)))
    fc, bw, peak = edges(freq, ideal_db)
    print(f"ideal cascade: fc = {fc / 1e6:.3f} MHz, bw = {bw / 1e6:.3f} MHz, peak = {peak:+.2f} dB, "
          f"1 MHz {np.interp(1e6, freq, ideal_db) - peak:.1f} dB, 5 MHz {np.interp(5e6, freq, ideal_db) - peak:.1f} dB")

    capacitors = fit(blocks)
    print(f"fitted with the source, the load, the buffer models and the rtune parasitics: {describe(figures(capacitors, blocks))}")

    print("\nsection          f0 MHz  Q     r1 units  r2 units  r1 kohm  r2 kohm  c1 pF   c2 pF   buffer")
    for index, (section, _, f0, q) in enumerate(SECTIONS):
        units = UNITS[section]
        print(f"{section:16s} {f0 / 1e6:5.3f}  {q:4.2f}  {units['r1'][0]}s{units['r1'][1]}p      {units['r2'][0]}s{units['r2'][1]}p      "
              f"{resistance(section, 'r1') / 1e3:6.2f}   {resistance(section, 'r2') / 1e3:6.2f}   "
              f"{capacitors[2 * index] * 1e12:6.2f}  {capacitors[2 * index + 1] * 1e12:6.2f}  {BUFFERS[section]}")
    print("lowpass c2 is one floating capacitor of c2/2 between the halves; highpass r2 halves share a centre tap at vcm")

    drawn = quantised(capacitors)
    values = [value for value, _, _ in drawn]
    print("\ncapacitors as unit cap_mim_m3_1 squares, one unit size a section")
    for index, (value, count, side) in enumerate(drawn):
        section = SECTIONS[index // 2][0]
        floating = SECTIONS[index // 2][1] == "lp" and index % 2
        print(f"  {section:16s} c{index % 2 + 1}  {count:4d} x {side:6.2f} um{'  floating, c2/2' if floating else ''}  = {value * 1e12:7.2f} pF a half")
    print(f"cap_mim_m3_1 area {area(drawn) * 1e6:.3f} mm^2")

    ratios = [plate_ratio(side) for _, _, side in drawn[::2]]
    print("\ncap_mim_m3_1 bottom plates to substrate on each side, held in the model and left to the extraction")
    for section, role, units, value in plates(drawn):
        note = ", a buffer input, balanced by the anti-parallel halves of the floating c2" if role == "b" else ""
        print(f"  {section:16s} {PLATE_NODES[role].format(side='p'):5s} {units:4d} units  {value * 1e15:6.0f} fF{note}")

    print(f"\nwith the drawn units: {describe(figures(values, blocks, ratios))}")
    for error, each in zip((-TRIM_ERROR, TRIM_ERROR), shifted(values, blocks, ratios)):
        print(f"  trimmed to {error * 100:+.0f}% of 3 MHz: bw = {each['bw_mhz']:.3f} MHz, peak = {each['peak_db']:+.2f} dB, "
              f"1 MHz -{each['atten_1m_db']:.1f} dB, 5 MHz -{each['atten_5m_db']:.1f} dB")

    total, referred = noise(values, blocks, ratios)
    hot, referred_hot = noise(values, blocks, ratios, hot=True)
    cells = ", ".join(f"{cell} {BUFFER_CELLS[cell]['noise'] * 1e9:.1f}" for cell in sorted(set(BUFFERS.values())))
    print(f"\ninput-referred noise at 3 MHz, buffer models: {total * 1e9:.1f} nV/rtHz at tt (target "
          f"{NOISE_TARGET * 1e9:.0f}), {hot * 1e9:.1f} at {HOT_KELVIN - 273.15:.0f} C with the capacitors "
          f"{(1 - HOT_CAPACITANCE) * 100:.0f}% low; buffers {cells} nV/rtHz at tt")
    print("  contributor                    tt  ff hot")
    for label, value in sorted(referred.items(), key=lambda item: -item[1]):
        print(f"  {label:26s} {value * 1e9:6.1f}  {referred_hot[label] * 1e9:6.1f}")
    print(f"supply at tt with these buffers: {supply(BUFFERS) * 1e3:.2f} mA")

    levels = swings(values, blocks, ratios)
    print(f"\nlargest differential swing at {OUTPUT_SWING * 1e3:.0f} mVpp output, 1 to 6 MHz, buffer models:")
    for name, value in sorted(levels.items(), key=lambda item: -item[1])[:4]:
        print(f"  {name:22s} {value * 1e3:6.0f} mVpp (limit {SWING_LIMIT * 1e3:.0f})")

    if args.networks:
        write_networks(drawn, args.networks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
