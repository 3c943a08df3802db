"""Section targets, component values and the noise and swing estimate of the Aarband cascade."""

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
BUFFER_NOISE = 7.4e-9

# rtune unit admittance at 3 MHz, read from the unit deck: capacitance across the unit and to ground at each end
UNIT_FIGURES = ("unit_ohm", "across_f", "end_f")

# estimated wire loads of the section nets, and the buffer's input
WIRE_F = 20e-15
OUTPUT_WIRE_F = 50e-15
BUFFER_INPUT_F = 73e-15

# fdbuf open loop from benches/blocks/fdbuf_open.sp: a one-pole gain from its inputs, and the output
# impedance of one side with the inputs held as (r + 1/sc) in parallel with a DC resistance
Buffer = namedtuple("Buffer", "dc_gain unity_hz out_ohm out_f out_dc_ohm")
FIT_LOW_HZ = 100.0
FIT_HIGH_HZ = 30e6

# largest misfit of either model in the band, in nepers of magnitude or radians of phase
FIT_LIMIT = 0.5

NOISE_TARGET = 85e-9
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

SECTIONS = [("highpass", "hp", 3.3e6, 2.0), ("lowpass_low_q", "lp", 2.0e6, 0.5), ("lowpass_high_q", "lp", 3.1e6, 2.0)]

# branch resistors as rtune units in series (first) and in parallel (second)
UNITS = {
    "highpass": {"r1": (1, 6), "r2": (4, 1)},
    "lowpass_low_q": {"r1": (1, 2), "r2": (1, 2)},
    "lowpass_high_q": {"r1": (1, 3), "r2": (2, 3)},
}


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

    def __init__(self, buffer):
        self.buffer = buffer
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
        """Node voltages at s. Each buffer is an open-loop gain A(s) from (plus - out) behind its output impedance."""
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
        gain = one_pole(self.buffer, s)
        output = output_impedance(self.buffer, s)
        for index, (_, out, plus, _, _) in enumerate(buffers):
            row, drive = count + 1 + index, out + ".drive"
            stamp(drive, out, 1 / output)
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


Blocks = namedtuple("Blocks", "buffer unit")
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


def build(capacitors, blocks, scale=1.0, ratios=None):
    """Half circuit of the cascade; scale multiplies every branch conductance, and ratios gives each
    section's bottom-plate capacitance against its units (the default unit's ratio if None)."""
    ratios = [plate_ratio()] * len(SECTIONS) if ratios is None else ratios
    net = Network(blocks.buffer)
    unit = blocks.unit
    net.add("r", "in", "n0", SOURCE_OHM / 2, "source")

    def branch(a, b, section, name):
        # a string of series units, its inner nodes' capacitance shared between the two ends
        series, parallel = UNITS[section][name]
        net.add("r", a, b, resistance(section, name) / scale, f"{section}.{name}")
        net.add("c", a, b, parallel * unit.across_f / series)
        for end in (a, b):
            net.add("c", end, "0", series * parallel * unit.end_f)

    previous = "n0"
    for index, (section, kind, _, _) in enumerate(SECTIONS):
        c1, c2 = capacitors[2 * index], capacitors[2 * index + 1]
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
        net.add("c", mid, "0", WIRE_F)
        net.add("c", plus, "0", WIRE_F + BUFFER_INPUT_F)
        net.add("c", out, "0", OUTPUT_WIRE_F)

        roles = {"in": previous, "a": mid, "b": plus, "out": out}
        for value, (role, share) in zip((c1, c2), PLATES[kind]):
            net.add("c", roles[role], "0", ratios[index] * share * value)
        net.add("buffer", out, plus, 0, section)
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


def noise(capacitors, blocks, ratios=None, freq=3e6):
    net = build(capacitors, blocks, ratios=ratios)
    s = 2j * np.pi * freq
    out = SECTIONS[-1][0] + ".out"
    gain = abs(net.voltage(net.solve(s), out))
    shares = {}
    for kind, a, b, value, label in net.parts:
        if kind == "r":
            density = 4 * BOLTZMANN_T / value
            transfer = abs(net.voltage(net.solve(s, ("current", a, b)), out))
            shares[label] = 2 * density * transfer ** 2
        elif kind == "buffer":
            transfer = abs(net.voltage(net.solve(s, ("buffer", a)), out))
            shares[label + ".buffer"] = BUFFER_NOISE ** 2 * transfer ** 2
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


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: synthesis.py FDBUF_OPEN_DATA RTUNE_AC_LOG [OUTPUT_FOLDER]")
    try:
        buffer = fit_buffer(*open_loop(sys.argv[1]))
    except ValueError as error:
        sys.exit(f"fdbuf open loop: {error}")
    try:
        unit = read_unit(sys.argv[2])
    except ValueError as error:
        sys.exit(f"rtune unit: {error}")
    blocks = Blocks(buffer, unit)
    print(f"fdbuf open loop fitted from {sys.argv[1]}, {FIT_LOW_HZ:g} Hz to {FIT_HIGH_HZ / 1e6:g} MHz: "
          f"gain {buffer.dc_gain:.0f} with unity at {buffer.unity_hz / 1e6:.0f} MHz, output {buffer.out_ohm:.0f} ohm "
          f"+ {buffer.out_f * 1e12:.1f} pF in parallel with {buffer.out_dc_ohm / 1e3:.1f} kohm")
    print(f"rtune unit at 3 MHz from {sys.argv[2]}: {unit.unit_ohm:.0f} ohm, {unit.across_f * 1e15:.1f} fF across, "
          f"{unit.end_f * 1e15:.1f} fF at each end")

    freq = np.geomspace(0.1e6, 100e6, 3001)
    ideal_db = 20 * np.log10(np.abs(ideal(freq)))
    fc, bw, peak = edges(freq, ideal_db)
    print(f"ideal cascade: fc = {fc / 1e6:.3f} MHz, bw = {bw / 1e6:.3f} MHz, peak = {peak:+.2f} dB, "
          f"1 MHz {np.interp(1e6, freq, ideal_db) - peak:.1f} dB, 5 MHz {np.interp(5e6, freq, ideal_db) - peak:.1f} dB")

    capacitors = fit(blocks)
    print(f"fitted with the source, the load, the fdbuf model and the rtune parasitics: {describe(figures(capacitors, blocks))}")

    print("\nsection          f0 MHz  Q     r1 units  r2 units  r1 kohm  r2 kohm  c1 pF   c2 pF")
    for index, (section, _, f0, q) in enumerate(SECTIONS):
        units = UNITS[section]
        print(f"{section:16s} {f0 / 1e6:5.2f}  {q:4.2f}  {units['r1'][0]}s{units['r1'][1]}p      {units['r2'][0]}s{units['r2'][1]}p      "
              f"{resistance(section, 'r1') / 1e3:6.2f}   {resistance(section, 'r2') / 1e3:6.2f}   "
              f"{capacitors[2 * index] * 1e12:6.2f}  {capacitors[2 * index + 1] * 1e12:6.2f}")
    print("lowpass c2 is one floating capacitor of c2/2 between the halves; highpass r2 halves share a centre tap at vcm")

    drawn = quantised(capacitors)
    values = [value for value, _, _ in drawn]
    print("\ncapacitors as unit cap_mim_m3_1 squares, one unit size a section")
    for index, (value, count, side) in enumerate(drawn):
        section = SECTIONS[index // 2][0]
        floating = SECTIONS[index // 2][1] == "lp" and index % 2
        print(f"  {section:16s} c{index % 2 + 1}  {count:4d} x {side:6.2f} um{'  floating, c2/2' if floating else ''}  = {value * 1e12:7.2f} pF a half")
    area = sum(count * (side + MIM_DW) ** 2 * (1 if SECTIONS[index // 2][1] == "lp" and index % 2 else 2)
               for index, (_, count, side) in enumerate(drawn))
    print(f"cap_mim_m3_1 area {area * 1e-6:.3f} mm^2")

    ratios = [plate_ratio(side) for _, _, side in drawn[::2]]
    print("\ncap_mim_m3_1 bottom plates to substrate on each side, held in the model and left to the extraction")
    for section, role, units, value in plates(drawn):
        note = ", a buffer input, balanced by the anti-parallel halves of the floating c2" if role == "b" else ""
        print(f"  {section:16s} {PLATE_NODES[role].format(side='p'):5s} {units:4d} units  {value * 1e15:6.0f} fF{note}")

    print(f"\nwith the drawn units: {describe(figures(values, blocks, ratios))}")

    total, referred = noise(values, blocks, ratios)
    print(f"\ninput-referred noise at 3 MHz, fdbuf model: {total * 1e9:.1f} nV/rtHz "
          f"(target {NOISE_TARGET * 1e9:.0f}, buffers {BUFFER_NOISE * 1e9:.1f} nV/rtHz each)")
    for label, value in sorted(referred.items(), key=lambda item: -item[1]):
        print(f"  {label:26s} {value * 1e9:6.1f}")

    levels = swings(values, blocks, ratios)
    print(f"\nlargest differential swing at {OUTPUT_SWING * 1e3:.0f} mVpp output, 1 to 6 MHz, fdbuf model:")
    for name, value in sorted(levels.items(), key=lambda item: -item[1])[:4]:
        print(f"  {name:22s} {value * 1e3:6.0f} mVpp (limit {SWING_LIMIT * 1e3:.0f})")

    if len(sys.argv) > 3:
        write_networks(drawn, sys.argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main())
