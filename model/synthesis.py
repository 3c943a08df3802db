"""Section targets, component values and the noise and swing estimate of the Aarband cascade."""

import sys

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN_T = 1.380649e-23 * 300.15
SOURCE_OHM = 1000.0
LOAD_F = 2e-12
UNIT_OHM = 4000.0
BUFFER_NOISE = 7.4e-9

# rtune unit as an RC line at tt (mostly the FET channel to its gate), with a lumped junction at each end
UNIT_LINE_F = 60e-15
UNIT_END_F = 5.9e-15

# estimated wire loads of the section nets, and the buffer's input
WIRE_F = 20e-15
OUTPUT_WIRE_F = 50e-15
BUFFER_INPUT_F = 73e-15

# fdbuf open loop at tt (gain from its inputs, output impedance of one side with the inputs held)
DC_GAIN = 590.0
UNITY_HZ = 198e6
OUT_OHM = 332.0
OUT_F = 88e-12
OUT_DC_OHM = 8.4e3
NOISE_TARGET = 85e-9
SWING_LIMIT = 0.650
OUTPUT_SWING = 0.400

MIM_DENSITY = 2e-15
MIM_DW = 0.15
MIM_UNIT_F = 1e-12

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


def resistance(section, name):
    series, parallel = UNITS[section][name]
    return UNIT_OHM * series / parallel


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
        gain = DC_GAIN / (1 + s * DC_GAIN / (2 * np.pi * UNITY_HZ))
        output = 1 / (1 / (OUT_OHM + 1 / (s * OUT_F)) + 1 / OUT_DC_OHM)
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


def build(capacitors, scale=1.0):
    """Half circuit of the cascade; scale multiplies every branch conductance."""
    net = Network()
    net.add("r", "in", "n0", SOURCE_OHM / 2, "source")

    def branch(a, b, section, name):
        # an RC line: C/2 to ground at each end and -C/6 across gives Y11 = G + jwC/3 and Y12 = -G + jwC/6
        series, parallel = UNITS[section][name]
        line = series * parallel * UNIT_LINE_F
        net.add("r", a, b, resistance(section, name) / scale, f"{section}.{name}")
        net.add("c", a, b, -line / 6)
        for end in (a, b):
            net.add("c", end, "0", line / 2 + parallel * UNIT_END_F)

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
        net.add("buffer", out, plus, 0, section)
        previous = out
    net.add("c", previous, "0", LOAD_F)
    return net


def response(capacitors, freq, scale=1.0):
    net = build(capacitors, scale)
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


def fit():
    freq = np.logspace(np.log10(0.5e6), np.log10(10e6), 160)
    target = 20 * np.log10(np.abs(ideal(freq)))
    start = starting_capacitors()

    def error(scale):
        return 20 * np.log10(np.abs(response(start * scale, freq))) - target

    found = least_squares(error, np.ones(len(start)), bounds=(0.4, 2.5))
    return start * found.x


def figures(capacitors, freq=np.geomspace(0.5e6, 12e6, 2000)):
    gain = 20 * np.log10(np.abs(response(capacitors, freq)))
    fc, bw, peak = edges(freq, gain)
    return {"fc_mhz": fc / 1e6, "bw_mhz": bw / 1e6, "peak_db": peak,
            "atten_1m_db": peak - np.interp(1e6, freq, gain), "atten_5m_db": peak - np.interp(5e6, freq, gain)}


def describe(found):
    return (f"fc = {found['fc_mhz']:.3f} MHz, bw = {found['bw_mhz']:.3f} MHz, peak = {found['peak_db']:+.2f} dB, "
            f"1 MHz -{found['atten_1m_db']:.1f} dB, 5 MHz -{found['atten_5m_db']:.1f} dB")


def noise(capacitors, freq=3e6):
    net = build(capacitors)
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


def swings(capacitors):
    net = build(capacitors)
    freq = np.linspace(1e6, 6e6, 101)
    solutions = [net.solve(2j * np.pi * f) for f in freq]
    out = SECTIONS[-1][0] + ".out"
    scale = OUTPUT_SWING / max(abs(net.voltage(x, out)) for x in solutions)
    names = [name for name in net.nodes if name not in ("0", "in") and not name.endswith(".drive")]
    return {name: scale * max(abs(net.voltage(x, name)) for x in solutions) for name in names}


def quantised(capacitors):
    """Each section's two capacitors as counts of one square unit, sized so that the smaller one is whole."""
    drawn = []
    for index in range(0, len(capacitors), 2):
        floating = SECTIONS[index // 2][1] == "lp"
        first, second = capacitors[index], capacitors[index + 1] / (2 if floating else 1)
        count = max(1, round(min(first, second) / MIM_UNIT_F))
        unit = min(first, second) / count
        side = round(np.sqrt(unit / MIM_DENSITY) - MIM_DW, 2)
        unit = MIM_DENSITY * (side + MIM_DW) ** 2
        for value, scale in ((first, 1), (second, 2 if floating else 1)):
            number = round(value / unit)
            drawn.append((number * unit * scale, number, side))
    return drawn


def centre_curve(capacitors, scales=np.geomspace(0.5, 2.0, 57)):
    """Centre frequency against a common scale of every branch conductance, with the fixed source, load and buffers."""
    freq = np.geomspace(0.5e6, 12e6, 1201)
    curve = []
    for scale in scales:
        fc, _, _ = edges(freq, 20 * np.log10(np.abs(response(capacitors, freq, scale))))
        curve.append((float(scale), fc / 1e6))
    return curve


def write_curve(curve, folder):
    lines = ['"""Centre frequency of the drawn sections against a common conductance scale.',
             "",
             "Written by model/synthesis.py with the fdbuf open-loop model, the rtune parasitics,",
             'the 1 kOhm source and the 2 pF loads; do not edit."""',
             "",
             "CURVE = ("]
    lines += [f"    ({scale:.6f}, {fc:.6f})," for scale, fc in curve]
    lines += [")", ""]
    with open(f"{folder}/centre_curve.py", "w") as handle:
        handle.write("\n".join(lines))


NETWORK = {"highpass": "hp_network", "lowpass_low_q": "lpl_network", "lowpass_high_q": "lph_network"}


def branch(name, a, b, units):
    series, parallel = units
    lines = []
    for string in range(parallel):
        nodes = [a] + [f"{name}_{string}_{step}" for step in range(1, series)] + [b]
        for step in range(series):
            lines.append(f"x{name}_{string}_{step} {nodes[step]} {nodes[step + 1]} vtune vss rtune")
    return lines


def capacitor(name, a, b, count, side):
    return [f"xc{name}_{index} {a} {b} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}" for index in range(count)]


def write_networks(drawn, folder):
    for index, (section, kind, f0, q) in enumerate(SECTIONS):
        (_, count1, side1), (_, count2, side2) = drawn[2 * index], drawn[2 * index + 1]
        units = UNITS[section]
        name = NETWORK[section]
        lines = [f"* {name}: written by model/synthesis.py from the section table, do not edit",
                 f"* {section}, f0 {f0 / 1e6:.2f} MHz, Q {q:.2f}",
                 "* cwire elements are estimated wire loads of the inner nodes, used until the section is drawn",
                 f".subckt {name} inp inn bufp bufn outp outn vtune vcm vss"]
        for side in "pn":
            into, mid, plus, out = f"in{side}", f"a{side}", f"buf{side}", f"out{side}"
            if kind == "hp":
                lines += capacitor(f"1{side}", into, mid, count1, side1)
                lines += capacitor(f"2{side}", mid, plus, count2, side2)
                lines += branch(f"r1{side}", mid, out, units["r1"])
                lines += branch(f"r2{side}", plus, "vcm", units["r2"])
            else:
                lines += branch(f"r1{side}", into, mid, units["r1"])
                lines += branch(f"r2{side}", mid, plus, units["r2"])
                lines += capacitor(f"1{side}", mid, out, count1, side1)
            lines.append(f"cwire_a{side} {mid} vss 20f")
            lines.append(f"cwire_b{side} {plus} vss 20f")
        if kind == "lp":
            lines += capacitor("2", "bufp", "bufn", count2, side2)
        lines += [f".ends {name}", ""]
        with open(f"{folder}/{name}.spice", "w") as handle:
            handle.write("\n".join(lines))


def main():
    freq = np.geomspace(0.1e6, 100e6, 3001)
    ideal_db = 20 * np.log10(np.abs(ideal(freq)))
    fc, bw, peak = edges(freq, ideal_db)
    print(f"ideal cascade: fc = {fc / 1e6:.3f} MHz, bw = {bw / 1e6:.3f} MHz, peak = {peak:+.2f} dB, "
          f"1 MHz {np.interp(1e6, freq, ideal_db) - peak:.1f} dB, 5 MHz {np.interp(5e6, freq, ideal_db) - peak:.1f} dB")

    capacitors = fit()
    print(f"fitted with the source, the load, the fdbuf model and the rtune parasitics: {describe(figures(capacitors))}")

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

    print(f"\nwith the drawn units: {describe(figures(values))}")

    total, referred = noise(values)
    print(f"\ninput-referred noise at 3 MHz, fdbuf model: {total * 1e9:.1f} nV/rtHz "
          f"(target {NOISE_TARGET * 1e9:.0f}, buffers {BUFFER_NOISE * 1e9:.1f} nV/rtHz each)")
    for label, value in sorted(referred.items(), key=lambda item: -item[1]):
        print(f"  {label:26s} {value * 1e9:6.1f}")

    levels = swings(values)
    print(f"\nlargest differential swing at {OUTPUT_SWING * 1e3:.0f} mVpp output, 1 to 6 MHz, fdbuf model:")
    for name, value in sorted(levels.items(), key=lambda item: -item[1])[:4]:
        print(f"  {name:22s} {value * 1e3:6.0f} mVpp (limit {SWING_LIMIT * 1e3:.0f})")

    if len(sys.argv) > 1:
        write_networks(drawn, sys.argv[1])
        write_curve(centre_curve(values), sys.argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
