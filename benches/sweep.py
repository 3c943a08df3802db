#!/usr/bin/env python3
"""The error and noise model's sweep of the passives across trim steps: every point is trimmed from its
own reading at code 16, 27 C and 1.8 V and judged at both ends of temperature and supply."""

import argparse
import concurrent.futures
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402
import filter  # noqa: E402
import model_bench  # noqa: E402
import model_decks  # noqa: E402
from filter import measure, trim  # noqa: E402
from model import cascade  # noqa: E402

WORK = ROOT / "build" / "sweep"
EXTRACTED = ROOT / "build" / "extracted" / "lowpass_high_q.spice"
SECTION = "lowpass_high_q"
SEED = 1
WORKERS = 2
TARGET_MHZ = trim.TARGET_MHZ

# each process with its own passive corner (the factor both kinds take there) and the window of
# factors swept, which reaches inward from that corner; every window spans at least two steps
PROCESSES = {
    "tt": {"passives": "nom", "anchor": 0.0, "window": (0.0, 0.5)},
    "ss": {"passives": "high", "anchor": 1.0, "window": (0.5, 1.0)},
    "ff": {"passives": "low", "anchor": -1.0, "window": (-1.0, -0.5)},
}
ROOM = (filter.ROOM_C, filter.ROOM_V)
ENDS = ((-40, 1.62), (-40, 1.98), (85, 1.62), (85, 1.98))
CONDITIONS = (ROOM,) + ENDS

# block runs on a 3 by 3 grid of the two factors; the model's log centre is interpolated
# quadratically between them, so the sweep itself is continuous
NODES = 3
LINE_POINTS = 401
GRID_ROWS = 41

# a step's edge is found to this fraction of the window
EDGE_TOLERANCE = 1e-6

LINES = {
    "together": lambda t, anchor: (t, t),
    "resistance alone": lambda t, anchor: (t, anchor),
    "capacitance alone": lambda t, anchor: (anchor, t),
}


def node_factors(window):
    return np.linspace(window[0], window[1], NODES)


def label(temp, vdd):
    return f"{temp:g}C_{vdd:g}V"


def header(process, passives, res_factor, cap_factor, temp, vdd, leaves=True):
    lines = [f"* {process} process, res_factor {res_factor:g}, cap_factor {cap_factor:g}, {temp:g} C, {vdd:g} V"]
    lines += corner.model_lines(process, passives, res_factor=res_factor, cap_factor=cap_factor)
    lines += [f".option seed={SEED}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    if leaves:
        lines += [f'.include "{path}"' for path in filter.schematics().values()]
    return "\n".join(lines) + "\n"


def read_circuit():
    """The model's circuit with the wiring capacitance that the extraction gives the drawn section's
    network nodes, as the model bench adds it under signoff."""
    if not EXTRACTED.is_file():
        raise FileNotFoundError(f"no {EXTRACTED}; run signoff extract signoff/lowpass_high_q.toml {SECTION}")
    circuit = cascade.read_circuit()
    circuit.plates[SECTION] = cascade.extracted_wiring(EXTRACTED.read_text(), SECTION, circuit.networks[SECTION])
    circuit.view = "extracted"
    return circuit


# block runs

class BlockSet:
    def __init__(self, process, res_factor, cap_factor, temp, vdd):
        self.process, self.res_factor, self.cap_factor, self.temp, self.vdd = process, res_factor, cap_factor, temp, vdd
        self.folder = WORK / process / f"r{res_factor:+.3f}_c{cap_factor:+.3f}" / label(temp, vdd)

    def done(self):
        return (self.folder / "blocks_buffer.log").is_file()

    def read(self):
        return model_bench.read_blocks(self.folder, "blocks", float(self.temp), float(self.vdd))


def run_set(block_set, circuit):
    """One block set in its own folder, with the start-up file of a plain run (one ngspice thread)."""
    block_set.folder.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_DIR"] = str(block_set.folder)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        os.environ.pop(name, None)
    text = header(block_set.process, PROCESSES[block_set.process]["passives"], block_set.res_factor,
                  block_set.cap_factor, block_set.temp, block_set.vdd)
    model_bench.run_blocks("blocks", text, circuit, temp=block_set.temp, supply=block_set.vdd)
    return block_set.folder


def block_sets(process):
    window = PROCESSES[process]["window"]
    return [BlockSet(process, float(r), float(c), temp, vdd)
            for r in node_factors(window) for c in node_factors(window) for temp, vdd in CONDITIONS]


def run_blocks(sets, circuit, reuse, workers=WORKERS):
    waiting = [item for item in sets if not (reuse and item.done())]
    print(f"{len(waiting)} block sets to run, {len(sets) - len(waiting)} reused", flush=True)
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        futures = {pool.submit(run_set, item, circuit): item for item in waiting}
        for count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            folder = future.result()
            print(f"  {count}/{len(waiting)} {folder.relative_to(WORK)}", flush=True)


# the model on the grid, and between its nodes

def code_freq(code):
    """The frequencies at which the model bench sweeps the transistors at this code."""
    start, stop = model_decks.filter_band(code)
    count = int(math.floor(model_decks.FILTER_POINTS_PER_DECADE * math.log10(stop / start) + 1e-9)) + 1
    return start * 10 ** (np.arange(count) / model_decks.FILTER_POINTS_PER_DECADE)


class Grid:
    """Log centre of the model at each node, condition and code, computed when first asked for."""

    def __init__(self, process, circuit):
        self.process, self.circuit = process, circuit
        self.nodes = node_factors(PROCESSES[process]["window"])
        self.blocks = {}
        self.cache = {}

    def node_value(self, i, j, condition, code):
        key = (i, j, condition, code)
        if key not in self.cache:
            if (i, j, condition) not in self.blocks:
                self.blocks[(i, j, condition)] = BlockSet(self.process, float(self.nodes[i]), float(self.nodes[j]),
                                                          *condition).read()
            blocks = self.blocks[(i, j, condition)]
            parts = cascade.Parts(blocks, blocks, blocks, blocks, code=code)
            fc = cascade.centre(cascade.build(self.circuit, parts), code_freq(code), self.circuit.source_ohm)["fc_mhz"]
            self.cache[key] = math.log(fc)
        return self.cache[key]

    def weights(self, x):
        nodes = self.nodes
        return [math.prod((x - nodes[m]) / (nodes[k] - nodes[m]) for m in range(NODES) if m != k) for k in range(NODES)]

    def fc(self, res_factor, cap_factor, condition, code):
        wr, wc = self.weights(res_factor), self.weights(cap_factor)
        value = sum(wr[i] * wc[j] * self.node_value(i, j, condition, code) for i in range(NODES) for j in range(NODES))
        return math.exp(value)


def trimmed(grid, res_factor, cap_factor):
    """The model's reading at code 16, 27 C and 1.8 V, the code that the product's trim gives it, and
    the centre's error in % at 27 C and at each end condition with that code."""
    reading = grid.fc(res_factor, cap_factor, ROOM, trim.MEASURED_CODE)
    code = trim.code_for(reading, curve=trim.model_curve())
    errors = {condition: 100 * (grid.fc(res_factor, cap_factor, condition, code) / TARGET_MHZ - 1)
              for condition in CONDITIONS}
    return {"res_factor": res_factor, "cap_factor": cap_factor, "reading_mhz": reading, "code": code, "errors": errors}


def line_points(grid, place, window):
    """Every point of a line across the window, with both sides of each step's edge added."""
    steps = np.linspace(window[0], window[1], LINE_POINTS)
    points = [trimmed(grid, *place(t)) for t in steps]
    edges = []
    for (t0, a), (t1, b) in zip(zip(steps, points), zip(steps[1:], points[1:])):
        if a["code"] == b["code"]:
            continue
        low, high = t0, t1
        while high - low > EDGE_TOLERANCE * (window[1] - window[0]):
            middle = (low + high) / 2
            if trimmed(grid, *place(middle))["code"] == a["code"]:
                low = middle
            else:
                high = middle
        edges += [trimmed(grid, *place(low)), trimmed(grid, *place(high))]
    return points + edges, len(edges) // 2


def extremes(points, condition):
    high = max(points, key=lambda point: point["errors"][condition])
    low = min(points, key=lambda point: point["errors"][condition])
    return high, low


def worst(points):
    """The point and condition with the largest error of either sign at the ends of temperature and supply."""
    return max(((point, condition) for point in points for condition in ENDS),
               key=lambda item: abs(item[0]["errors"][item[1]]))


def confirm(process, point, condition):
    """The whole filter on transistors at a point, lowpass_high_q extracted: code 16 and the model's code
    at 27 C and 1.8 V in one run, and the model's code at the condition. Centres in MHz."""
    folder = WORK / "confirm" / process
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(EXTRACTED.read_text())
    # signoff's start-up file, whatever the caller's HOME holds
    init = filter.init_folder(folder / "init")
    runs = {"room": ([("reading", trim.MEASURED_CODE), ("room", point["code"])], ROOM),
            "trimmed": ([("trimmed", point["code"])], condition)}
    found = {}
    for name, (codes, (temp, vdd)) in runs.items():
        corner_file = folder / f"{name}_header.spice"
        corner_file.write_text(header(process, PROCESSES[process]["passives"], point["res_factor"],
                                      point["cap_factor"], temp, vdd, leaves=False))
        os.environ.update(SIGNOFF_DIR=str(folder / name), SIGNOFF_HEADER=str(corner_file),
                          SIGNOFF_NETLIST=str(netlist), SPICE_USERINIT_DIR=str(init))
        for (run, _), (freq, gain, _) in zip(codes, filter.responses(codes)):
            found[run] = measure.passband(*measure.resampled(freq, gain))["fc_mhz"]
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"):
        os.environ.pop(name, None)
    return found


def terms(point, transistors):
    """The trimmed error on transistors in %, split into the step that the trim predicts from the
    transistors' own reading, the step's miss of that prediction at 27 C and 1.8 V, and the drift from
    there to the condition. The three add up to the total."""
    predicted = trim.predicted_mhz(transistors["reading"], point["code"], curve=trim.model_curve())
    return {"quantisation": 100 * (predicted / TARGET_MHZ - 1),
            "prediction": 100 * (transistors["room"] - predicted) / TARGET_MHZ,
            "drift": 100 * (transistors["trimmed"] - transistors["room"]) / TARGET_MHZ,
            "total": 100 * (transistors["trimmed"] / TARGET_MHZ - 1)}


# report

def describe(point, condition):
    return (f"{point['errors'][condition]:+.2f}% at res_factor {point['res_factor']:.4f}, cap_factor "
            f"{point['cap_factor']:.4f} (reading {point['reading_mhz']:.4f} MHz, code {point['code']})")


def sweep_process(process, circuit):
    grid = Grid(process, circuit)
    settings = PROCESSES[process]
    window, anchor = settings["window"], settings["anchor"]
    lines = [f"## {process}, passive factors {window[0]:g} to {window[1]:g} (the kit's {settings['passives']} "
             f"corner at {anchor:g})", ""]
    every = []
    for name, place in LINES.items():
        points, edges = line_points(grid, lambda t, place=place: place(t, anchor), window)
        every += points
        readings = [point["reading_mhz"] for point in points]
        codes = sorted({point["code"] for point in points})
        lines.append(f"{name}: reading {min(readings):.4f} to {max(readings):.4f} MHz, codes {codes[0]} to "
                     f"{codes[-1]}, {edges} step edges crossed")
        room = [point["errors"][ROOM] for point in points]
        lines.append(f"  27 C, 1.8 V: {min(room):+.2f} to {max(room):+.2f}%")
        for condition in ENDS:
            high, low = extremes(points, condition)
            lines.append(f"  {condition[0]:g} C, {condition[1]:g} V: highest {describe(high, condition)}")
            lines.append(f"  {' ' * len(f'{condition[0]:g} C, {condition[1]:g} V')}  lowest {describe(low, condition)}")

    # both factors apart over the whole window, a row of resistance at each capacitance
    grid_points = []
    for cap_factor in np.linspace(window[0], window[1], GRID_ROWS):
        points, _ = line_points(grid, lambda t, c=float(cap_factor): (t, c), window)
        grid_points += points
    every += grid_points
    lines.append(f"whole window, {GRID_ROWS} rows of resistance across capacitance:")
    for condition in ENDS:
        high, low = extremes(grid_points, condition)
        lines.append(f"  {condition[0]:g} C, {condition[1]:g} V: {high['errors'][condition]:+.2f} to "
                     f"{low['errors'][condition]:+.2f}%")

    point, condition = worst(every)
    lines += ["", f"worst: {describe(point, condition)} at {condition[0]:g} C and {condition[1]:g} V"]
    return lines, (point, condition)


def confirmed(process, point, condition):
    transistors = confirm(process, point, condition)
    split = terms(point, transistors)
    own = trim.code_for(transistors["reading"], curve=trim.model_curve())
    model = point["errors"][condition]
    return [f"transistors, lowpass_high_q extracted, at code {point['code']}: reading {transistors['reading']:.4f} MHz "
            f"at code 16 (model {point['reading_mhz']:.4f}; the transistors' reading alone trims to code {own}), centre "
            f"{transistors['room']:.4f} MHz at 27 C and 1.8 V, {transistors['trimmed']:.4f} MHz at {condition[0]:g} C "
            f"and {condition[1]:g} V: {split['total']:+.2f}% (model {model:+.2f}%)",
            f"terms: quantisation {split['quantisation']:+.2f}%, prediction {split['prediction']:+.2f}%, "
            f"drift {split['drift']:+.2f}%", ""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="read block runs already in build/sweep")
    parser.add_argument("--output", type=Path, help="write the result here as well as printing it")
    parser.add_argument("--model-only", action="store_true", help="leave out the transistor runs at the worst points")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=(1, 2), help="ngspice runs at a time")
    args = parser.parse_args()

    circuit = read_circuit()
    sets = [item for process in PROCESSES for item in block_sets(process)]
    run_blocks(sets, circuit, args.reuse, args.workers)

    lines = []
    for process in PROCESSES:
        found, (point, condition) = sweep_process(process, circuit)
        if not args.model_only:
            found += confirmed(process, point, condition)
        lines += found
        print("\n".join(found), flush=True)
    if args.output:
        title = ("# written by make sweep (benches/sweep.py) from the error and noise model with its block runs at "
                 "each node, lowpass_high_q with its extracted wiring; do not edit")
        args.output.write_text("\n".join([title, ""] + lines))


if __name__ == "__main__":
    main()
