"""Error and noise model of the Aarband cascade, built from the netlists and the block results.

Every node of both halves is solved together. A unit is its pi model at rest (conductance across,
capacitance across and to ground at each end), a capacitor is its drawn plate from the MIM block,
and a buffer is a differential open-loop gain A(s) behind an output impedance Zo(s) on each side,
with its common mode held at vcm:

    Vdp - Vdn = A(s) * ((Vbp - Vbn) - (Vop - Von)),    Vdp + Vdn = 0

The source is 1 kOhm differential and each output carries its load. vcm and vss are AC ground.
"""

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from model import synthesis

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
ROOT = Path(__file__).resolve().parent.parent
SECTIONS = ("highpass", "lowpass_low_q", "lowpass_high_q")
NETWORKS = {"highpass": "hp_network", "lowpass_low_q": "lpl_network", "lowpass_high_q": "lph_network"}
GROUND = {"0", "vss", "vcm", "vdd"}
UNIT_LINE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+vtune\s+vss\s+rtune\s*$", re.I)
MIM_LINE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)\s*$", re.I)
CAP_LINE = re.compile(r"^(c\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


def value(text):
    found = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)", text.lower())
    if not found:
        raise ValueError(f"unreadable value {text!r}")
    return float(found[1]) * SCALE[found[2]]


def subcircuit(text, name):
    found = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise ValueError(f"no subcircuit {name}")
    return found[1].split(), [line.strip() for line in found[2].splitlines()]


@dataclass
class Network:
    """One section's passive network: its units, its drawn capacitors and its estimated wire loads."""
    ports: list
    units: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    wires: list = field(default_factory=list)


def read_network(text, name):
    ports, body = subcircuit(text, name)
    network = Network(ports)
    for line in body:
        if not line or line.startswith("*"):
            continue
        for pattern, kind in ((UNIT_LINE, "unit"), (MIM_LINE, "mim"), (CAP_LINE, "wire")):
            found = pattern.match(line)
            if found:
                break
        else:
            raise ValueError(f"{name}: unread line {line!r}")
        if kind == "unit":
            network.units.append((found[2], found[3]))
        elif kind == "mim":
            network.capacitors.append((found[2], found[3], value(found[4]), value(found[5])))
        else:
            network.wires.append((found[2], found[3], value(found[4])))
    if not network.units or not network.capacitors:
        raise ValueError(f"{name}: no units or no capacitors")
    return network


@dataclass
class Circuit:
    """The filter as the model sees it: networks, section output wires, source and load."""
    networks: dict
    output_wire_f: dict
    source_ohm: float
    load_f: float
    plates: dict = field(default_factory=dict)
    view: str = "schematic"


def element(text, name, source):
    found = re.search(rf"^{name}\s+\S+\s+\S+\s+(?:dc\s+)?(\S+)\s*$", text, re.M | re.I)
    if not found:
        raise ValueError(f"{source}: no element {name}")
    return value(found[1])


def read_circuit(root=ROOT, lowpass_high_q=None):
    """The networks from spice/, each section's output wire, the source and the load from the bench.
    lowpass_high_q: the text that holds that section when it is not the schematic in spice/."""
    networks = {}
    for section in SECTIONS:
        text = (root / "spice" / f"{NETWORKS[section]}.spice").read_text()
        networks[section] = read_network(text, NETWORKS[section])
    wires = {}
    for section in SECTIONS:
        _, body = subcircuit((root / "spice" / f"{section}.spice").read_text(), section)
        loads = [value(line.split()[3]) for line in body if re.match(r"^cwire_out[pn]\s+out[pn]\s+vss\s", line, re.I)]
        if len(loads) not in (0, 2) or (loads and loads[0] != loads[1]):
            raise ValueError(f"{section}: unequal or single output wire loads {loads}")
        wires[section] = loads[0] if loads else 0.0
    source = (root / "benches" / "source.sp").read_text()
    fixture = (root / "benches" / "fixture.sp").read_text()
    source_ohm = element(source, "rsp", "source.sp") + element(source, "rsn", "source.sp")
    if element(source, "rsp", "source.sp") != element(source, "rsn", "source.sp"):
        raise ValueError("source.sp: the source resistors differ")
    load_f = element(fixture, "cloadp", "fixture.sp")
    if element(fixture, "cloadn", "fixture.sp") != load_f:
        raise ValueError("fixture.sp: the loads differ")
    return Circuit(networks, wires, source_ohm, load_f)


# extracted net names of a drawn section's network nodes; the drives are joined to the outputs in the filter
EXTRACTED_NODES = {"xnet_ap": "ap", "xnet_an": "an", "drivep": "outp", "driven": "outn"}
WIRE = re.compile(r"^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


def extracted_wiring(text, section, network):
    """Wiring capacitance that the extraction gives the section's network nodes: between two of them,
    or from one to any other net, which is taken as AC ground. The unit gates follow the signal in
    part, so that share is an upper bound."""
    _, body = subcircuit(text, section)
    known = set(network.ports) | {node for a, b in network.units for node in (a, b)}
    known |= {node for top, bottom, _, _ in network.capacitors for node in (top, bottom)}
    known -= {"vtune", "vcm", "vss"}
    wiring = {}
    for line in body:
        found = WIRE.match(line)
        if not found:
            continue
        ends = [EXTRACTED_NODES.get(name, name) for name in (found[2], found[3])]
        ends = [name if name in known else "0" for name in ends]
        if ends[0] == ends[1]:
            continue
        key = tuple(sorted(ends))
        wiring[key] = wiring.get(key, 0.0) + value(found[4])
    if not wiring:
        raise ValueError(f"the extracted {section} gives no wiring on its network nodes")
    return wiring


@dataclass
class Parts:
    """Which value each effect takes: the blocks, or the design's own (ideal) one."""
    resistor: object = None       # Blocks for the unit conductance, or None for the design's unit
    capacitor: object = None      # Blocks for the MIM, or None for the design's density
    buffer: object = None         # Blocks for the fdbuf, or None for an ideal follower
    parasitics: object = None     # Blocks for the unit and buffer input capacitance, or None for none
    code: int = 16
    vtune: float = None           # a vtune other than the tuning cell's at the code
    scale: float = 1.0            # a common factor on every unit's conductance, for the trim's centre curve


class Solver:
    """Nodal equations of the whole filter at one complex frequency."""

    def __init__(self):
        self.nodes = {}
        self.entries = []
        self.buffers = []

    def node(self, name):
        if name in GROUND:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def admittance(self, a, b, function, label=""):
        self.entries.append((self.node(a), self.node(b), function, label))

    def buffer(self, plus, out, gain, impedance, label):
        drive = [self.node(f"{label}.drive{side}") for side in "pn"]
        for side, node in zip("pn", drive):
            self.admittance(f"{label}.drive{side}", out[side], lambda s, z=impedance: 1 / z(s), label)
        self.buffers.append(([self.node(plus[side]) for side in "pn"], [self.node(out[side]) for side in "pn"], drive, gain, label))

    def matrix(self, s):
        size = len(self.nodes) + 2 * len(self.buffers)
        matrix = np.zeros((size, size), complex)
        for a, b, function, _ in self.entries:
            y = function(s)
            for x, z, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if x is not None and z is not None:
                    matrix[x, z] += sign * y
        for index, (plus, out, drive, gain, _) in enumerate(self.buffers):
            row = len(self.nodes) + 2 * index
            a = gain(s)
            matrix[drive[0], row] += 1
            matrix[drive[1], row + 1] += 1
            matrix[row, drive[0]], matrix[row, drive[1]] = 1, -1
            for node, sign in ((plus[0], -a), (plus[1], a), (out[0], a), (out[1], -a)):
                matrix[row, node] += sign
            matrix[row + 1, drive[0]], matrix[row + 1, drive[1]] = 1, 1
        return matrix


def ideal_gain(s):
    return 1e12


def ideal_impedance(s):
    return 1e-9


def build(circuit, parts, design_ohm=synthesis.UNIT_OHM, design_density=synthesis.MIM_DENSITY):
    """The filter's equations with each effect from the blocks or the design."""
    solver = Solver()
    half = circuit.source_ohm / 2
    solver.admittance("inp", "0", lambda s: 1 / half, "source")
    solver.admittance("inn", "0", lambda s: 1 / half, "source")
    previous = {"p": "inp", "n": "inn"}

    def unit_vtune(blocks):
        return float(blocks.codes.vtune[parts.code]) if parts.vtune is None else parts.vtune

    # the unit's conductance from the resistor effect, and its capacitances and end losses from the parasitics
    if parts.resistor is not None:
        resistor_unit, resistor_vtune = parts.resistor.unit, unit_vtune(parts.resistor)
        resistor_unit.check(resistor_vtune)
        conductance = memo(lambda f: parts.scale * resistor_unit.at(resistor_vtune, f)[0].real)
    else:
        conductance = memo(lambda f: parts.scale / design_ohm)
    if parts.parasitics is not None:
        parasitic_unit, parasitic_vtune = parts.parasitics.unit, unit_vtune(parts.parasitics)
        parasitic_unit.check(parasitic_vtune)
        shunts = memo(lambda f: parasitic_unit.at(parasitic_vtune, f))
        across = memo(lambda f: conductance(f) + 1j * shunts(f)[0].imag)
        end = memo(lambda f: shunts(f)[1])
    else:
        across = conductance
        end = memo(lambda f: 0.0)

    for section, network in circuit.networks.items():
        ports = dict(zip(network.ports, [previous["p"], previous["n"], f"{section}.bufp", f"{section}.bufn",
                                         f"{section}.outp", f"{section}.outn", "vtune", "vcm", "vss"]))

        def name(node):
            return ports.get(node, f"{section}.{node}")

        for a, b in network.units:
            solver.admittance(name(a), name(b), lambda s: across(hertz(s)), f"{section}.units")
            for node in (a, b):
                solver.admittance(name(node), "0", lambda s: end(hertz(s)), f"{section}.unit_ends")
        for top, bottom, width, length in network.capacitors:
            if parts.capacitor is not None:
                farads = parts.capacitor.mim.capacitance(width, length)
            else:
                farads = design_density * width * length
            solver.admittance(name(top), name(bottom), lambda s, c=farads: s * c, f"{section}.capacitors")
        if parts.parasitics is not None:
            for a, b, farads in network.wires:
                solver.admittance(name(a), name(b), lambda s, c=farads: s * c, f"{section}.parasitics")
            for side in "pn":
                solver.admittance(f"{section}.out{side}", "0", lambda s, c=circuit.output_wire_f.get(section, 0.0): s * c,
                                  f"{section}.parasitics")
                buffer = parts.parasitics.buffers[section]
                solver.admittance(f"{section}.buf{side}", "0",
                                  lambda s, b=buffer: b.admittance(hertz(s)), f"{section}.parasitics")
            for (a, b), farads in circuit.plates.get(section, {}).items():
                solver.admittance(name(a) if a != "0" else "0", name(b) if b != "0" else "0",
                                  lambda s, c=farads: s * c, f"{section}.parasitics")

        if parts.buffer is not None:
            fit = parts.buffer.buffers[section].fit
            gain = lambda s, f=fit: synthesis.one_pole(f, s)  # noqa: E731
            impedance = lambda s, f=fit: synthesis.output_impedance(f, s)  # noqa: E731
        else:
            gain, impedance = ideal_gain, ideal_impedance
        solver.buffer({side: f"{section}.buf{side}" for side in "pn"},
                      {side: f"{section}.out{side}" for side in "pn"}, gain, impedance, section)
        previous = {side: f"{section}.out{side}" for side in "pn"}

    for side in "pn":
        solver.admittance(previous[side], "0", lambda s: s * circuit.load_f, "load")
    solver.output = previous
    solver.conductance = conductance
    return solver


def hertz(s):
    return abs(s) / (2 * math.pi)


def memo(function):
    """The function of frequency, kept for the last frequency asked, since every unit shares it."""
    last = {}

    def at(f):
        if f not in last:
            last.clear()
            last[f] = function(f)
        return last[f]
    return at


def response(solver, freq, source_ohm):
    """Differential gain from the source's open-circuit voltage to the outputs."""
    out = []
    half = source_ohm / 2
    p, n = solver.node("inp"), solver.node("inn")
    op, on = solver.node(solver.output["p"]), solver.node(solver.output["n"])
    for f in freq:
        matrix = solver.matrix(2j * math.pi * f)
        rhs = np.zeros(len(matrix), complex)
        rhs[p], rhs[n] = 0.5 / half, -0.5 / half
        solution = np.linalg.solve(matrix, rhs)
        out.append(solution[op] - solution[on])
    return np.array(out)


def centre(solver, freq, source_ohm):
    gain = 20 * np.log10(np.abs(response(solver, freq, source_ohm)))
    return synthesis.measure.passband(*synthesis.measure.resampled(freq, gain))


CURVE_SCALES = np.geomspace(0.5, 2.0, 57)


def centre_curve(circuit, blocks, code=16, scales=CURVE_SCALES, freq=np.geomspace(0.5e6, 12e6, 600)):
    """Centre frequency against a common scale of every unit's conductance about its value at code,
    with the fixed source, load, buffers and parasitics: the curve that the trim steps along."""
    curve = []
    for scale in scales:
        parts = Parts(blocks, blocks, blocks, blocks, code=code, scale=float(scale))
        curve.append((float(scale), float(centre(build(circuit, parts), freq, circuit.source_ohm)["fc_mhz"])))
    return curve


def write_curve(curve, path):
    lines = ['"""Centre frequency of the filter against a common conductance scale of its units.',
             "",
             "Written by benches/model_bench.py --curve from the error and noise model with its block runs",
             'at tt, 27 C and 1.8 V; do not edit."""',
             "",
             "CURVE = ("]
    lines += [f"    ({scale:.6f}, {fc:.6f})," for scale, fc in curve]
    lines += [")", ""]
    Path(path).write_text("\n".join(lines))


def noise(solver, circuit, blocks, freq=3e6):
    """Input-referred noise density at freq by contributor: each section's resistors, FETs and buffer,
    and the source. Units are thermal at their conductance, 4kT G, split between the res_high_po
    (the unit with its gate at 0 V) and the channel; each buffer adds its follower's input noise."""
    kt4 = 4 * BOLTZMANN * (blocks.temp_c + KELVIN)
    matrix = solver.matrix(2j * math.pi * freq)
    inverse = np.linalg.inv(matrix)
    op, on = solver.node(solver.output["p"]), solver.node(solver.output["n"])
    transfer = inverse[op] - inverse[on]

    rhs = np.zeros(len(matrix), complex)
    half = circuit.source_ohm / 2
    rhs[solver.node("inp")], rhs[solver.node("inn")] = 0.5 / half, -0.5 / half
    signal = abs(transfer @ rhs)

    share = min(1.0, blocks.unit.resistor / solver.conductance(freq))
    power = {}

    def current(a, b, density, label):
        gain = (transfer[a] if a is not None else 0) - (transfer[b] if b is not None else 0)
        power[label] = power.get(label, 0.0) + abs(gain) ** 2 * density

    for a, b, function, label in solver.entries:
        if label == "source":
            current(a, b, kt4 / half, "source")
        elif label.endswith(".units"):
            section = label.split(".")[0]
            g = function(2j * math.pi * freq).real
            current(a, b, kt4 * g * share, f"{section} resistors")
            current(a, b, kt4 * g * (1 - share), f"{section} FETs")
        elif label.endswith(".unit_ends"):
            # the gate network's loss seen at the unit's ends counts with the FET that it drives
            section = label.split(".")[0]
            current(a, b, kt4 * function(2j * math.pi * freq).real, f"{section} FETs")
    for index, (_, _, _, gain, label) in enumerate(solver.buffers):
        row = len(solver.nodes) + 2 * index
        density = blocks.buffers[label].noise
        power[f"{label} buffer"] = abs(transfer[row] * gain(2j * math.pi * freq)) ** 2 * density ** 2
    return {label: math.sqrt(value) / signal for label, value in power.items()}
