"""The error and noise model against the transistors at every trim code, at the corner that signoff sets."""

import concurrent.futures
import csv
import json
import math
import os
import re
import sys

import numpy as np

import filter
import model_decks
from filter import ROOT, figure, measure, trim

sys.path.insert(0, str(ROOT))

from model import blocks as block_results  # noqa: E402
from model import cascade  # noqa: E402

TARGET_MHZ = 3.0
MIM_SIDES = model_decks.MIM_SIDES
NOISE_HZ = 3e6


def allocation_freq():
    """The allocation's own grid. Its centres lie at code 16 with parts from the ideal ones to the corner's,
    and at the code in use, so it takes the ac bench's whole band at its density rather than the band of one
    code's transistor run: a part trimmed to an end code (a planted fault reaches code 0) would put the
    code-16 edges outside that run's band."""
    start, stop = filter.AC_BAND_HZ
    points = int(math.ceil(filter.AC_POINTS_PER_DECADE * math.log10(stop / start))) + 1
    return np.geomspace(start, stop, points)


def sides(circuit):
    drawn = {width for network in circuit.networks.values() for _, _, width, length in network.capacitors
             if width == length}
    return sorted(set(MIM_SIDES) | drawn)


def run_blocks(name, header, circuit, temp=None, supply=None):
    """Unit, tuning cell, MIM and buffers at one temperature and supply; the corner's by default."""
    vdd = filter.supply() if supply is None else supply
    temp_c = filter.corner_temp() if temp is None else temp
    folder = filter.folder()

    filter.simulate(f"{name}_unit", model_decks.unit(header, vdd, temp, supply))
    log = filter.simulate(f"{name}_tuning", model_decks.tuning(header, temp, supply))
    codes = block_results.read_codes(log, f"{name}_tuning")
    filter.simulate(f"{name}_mim", model_decks.mim(header, sides(circuit), temp, supply))

    buffer_folder = folder / f"{name}_buffer"
    buffer_folder.mkdir(exist_ok=True)
    vtune16 = float(codes.vtune[trim.MEASURED_CODE])
    filter.simulate(f"{name}_buffer", model_decks.buffer(header, vtune16, temp, supply, buffer_folder))
    return read_blocks(folder, name, temp_c, vdd)


def read_blocks(folder, name, temp_c, vdd):
    """The blocks from the logs and data that run_blocks left in the folder."""
    def log(deck):
        return (folder / f"{name}_{deck}.log").read_text()

    unit = block_results.read_unit(log("unit"), f"{name}_unit")
    codes = block_results.read_codes(log("tuning"), f"{name}_tuning")
    mim = block_results.read_mim(log("mim"), f"{name}_mim")
    noise = block_results.read_noise(log("buffer"), f"{name}_buffer")
    buffers = {}
    for section, tag in block_results.TAGS.items():
        buffers[section] = block_results.read_buffer(folder / f"{name}_buffer" / f"buffer_{tag}.data")
        buffers[section].noise = noise[tag]
    return block_results.Blocks(unit, codes, mim, buffers, temp_c, vdd)


def section_view():
    """Which lowpass_high_q the filter runs: its schematic, or the extracted layout that signoff supplies."""
    if "SIGNOFF_NETLIST" not in os.environ:
        return "schematic"
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    found = re.search(r"^\.subckt\s+lowpass_high_q\s.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        return "schematic"
    if re.search(r"^x\S*\s.*\blph_network\s*$", found[0], re.M | re.I):
        return "schematic"
    return "extracted"


# the bench's own ngspice runs at a time, each on one thread: the corner's and 27 C block sets side by
# side, then the codes in two decks, since loading the filter and solving each code's operating point
# take most of its time
WORKERS = 2


def transistors(folder):
    """Centre frequency of the whole filter at every code, from two decks that step the code, the lower
    and the upper half of the codes side by side."""
    halves = [range(0, model_decks.CODES // 2), range(model_decks.CODES // 2, model_decks.CODES)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = [pool.submit(filter.simulate, f"model_filter_{index}",
                            filter.deck(f"aarband at codes {codes[0]} to {codes[-1]}",
                                        model_decks.filter_body(folder, codes), 0))
                for index, codes in enumerate(halves)]
        for future in done:
            future.result()
    results = []
    for code in range(model_decks.CODES):
        freq, gain = measure.read_columns(folder / f"filter_code{code}", 2)
        results.append((freq, gain, measure.passband(*measure.resampled(freq, gain))))
    return results


def model_centre(circuit, parts, freq):
    solver = cascade.build(circuit, parts)
    return cascade.centre(solver, freq, circuit.source_ohm)["fc_mhz"]


def allocation(circuit, corner, room, code, freq):
    """Log shares of the centre-frequency error: untrimmed at code 16 from the design's own values,
    and trimmed at the code in use as the trim step at 27 C plus the drift to the corner."""
    def pct(new, old):
        return 100 * math.log(new / old)

    sixteen = trim.MEASURED_CODE
    steps = [("design", cascade.Parts(code=sixteen))]
    steps.append(("resistor", cascade.Parts(resistor=corner, code=sixteen)))
    steps.append(("capacitor", cascade.Parts(resistor=corner, capacitor=corner, code=sixteen)))
    steps.append(("buffer gain", cascade.Parts(resistor=corner, capacitor=corner, buffer=corner, code=sixteen)))
    steps.append(("parasitics", cascade.Parts(resistor=corner, capacitor=corner, buffer=corner, parasitics=corner, code=sixteen)))
    untrimmed, previous = [], TARGET_MHZ
    for label, parts in steps:
        fc = model_centre(circuit, parts, freq)
        untrimmed.append((label, pct(fc, previous)))
        previous = fc

    # trimmed: the step left at 27 C, then each effect moved from 27 C to the corner
    mixes = [("trim step", dict(resistor=room, capacitor=room, buffer=room, parasitics=room)),
             ("resistor", dict(resistor=corner, capacitor=room, buffer=room, parasitics=room)),
             ("capacitor", dict(resistor=corner, capacitor=corner, buffer=room, parasitics=room)),
             ("buffer gain", dict(resistor=corner, capacitor=corner, buffer=corner, parasitics=room)),
             ("parasitics", dict(resistor=corner, capacitor=corner, buffer=corner, parasitics=corner))]
    trimmed, previous = [], TARGET_MHZ
    for label, mix in mixes:
        fc = model_centre(circuit, cascade.Parts(code=code, **mix), freq)
        trimmed.append((label, pct(fc, previous)))
        previous = fc
    return untrimmed, trimmed


def write_tables(folder, result):
    """The trim table, the error allocation and the noise budget as CSV beside model.json."""
    columns = ["code", "ratio", "vtune_v", "unit_us", "model_mhz", "transistor_mhz", "error_pct", "trim_predicted_mhz"]
    with open(folder / "trim_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in result["trim_table"]:
            writer.writerow([row["code"]] + [f"{row[key]:.6g}" for key in columns[1:]])
    with open(folder / "allocation.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["state", "cause", "share_pct"])
        for state in ("untrimmed", "trimmed"):
            for label, value in result[f"allocation_{state}_pct"]:
                writer.writerow([state, label, f"{value:.4f}"])
    with open(folder / "noise_budget.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["contributor", "nv_per_rthz"])
        for label, value in sorted(result["noise_budget_nv"].items(), key=lambda item: -item[1]):
            writer.writerow([label, f"{value:.3f}"])
        writer.writerow(["total, model", f"{result['noise_model_nv']:.3f}"])
        writer.writerow(["total, .noise", f"{result['noise_spice_nv']:.3f}"])


def curve(path):
    """The trim's centre curve from the model's blocks at the plain run's corner, tt at 27 C and 1.8 V."""
    if "SIGNOFF_HEADER" in os.environ:
        sys.exit("the centre curve is made at tt by make, not under signoff")
    circuit = cascade.read_circuit()
    blocks = run_blocks("curve", filter.header(), circuit)
    cascade.write_curve(cascade.centre_curve(circuit, blocks), path)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--curve":
        return curve(sys.argv[2])
    if len(sys.argv) != 1:
        sys.exit("usage: model_bench.py [--curve OUTPUT]")
    folder = filter.folder()
    header = filter.header()
    view = section_view()
    circuit = cascade.read_circuit()
    if view == "extracted":
        text = open(os.environ["SIGNOFF_NETLIST"]).read()
        section = "lowpass_high_q"
        circuit.plates[section] = cascade.extracted_wiring(text, section, circuit.networks[section])
        circuit.view = view

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        corner_run = pool.submit(run_blocks, "model_corner", header, circuit)
        room_run = pool.submit(run_blocks, "model_room", header, circuit, temp=filter.ROOM_C, supply=filter.ROOM_V)
        trim_run = pool.submit(filter.trimmed)
        corner, room = corner_run.result(), room_run.result()
        code, reading = trim_run.result()
    runs = transistors(folder)

    table, errors = [], []
    for index, (freq, gain, found) in enumerate(runs):
        fc_model = model_centre(circuit, cascade.Parts(corner, corner, corner, corner, code=index), freq)
        error = 100 * (fc_model / found["fc_mhz"] - 1)
        errors.append(error)
        table.append({"code": index, "ratio": float(corner.codes.ratio[index]), "vtune_v": float(corner.codes.vtune[index]),
                      "unit_us": 1e6 * corner.unit.conductance(float(corner.codes.vtune[index]), NOISE_HZ),
                      "model_mhz": fc_model, "transistor_mhz": found["fc_mhz"], "error_pct": error})

    # the production trim against the model's own trim from the same blocks at 27 C
    room_fc = [model_centre(circuit, cascade.Parts(room, room, room, room, code=index), runs[index][0])
               for index in range(model_decks.CODES)]
    model_code = int(np.argmin([abs(math.log(fc / TARGET_MHZ)) for fc in room_fc]))
    predicted = trim.predictions(reading["fc_mhz"], trim.checked_table(), trim.model_curve())
    for row, value in zip(table, predicted):
        row["trim_predicted_mhz"] = value

    untrimmed, trimmed = allocation(circuit, corner, room, code, allocation_freq())

    log = filter.simulate("model_noise", filter.deck(f"aarband noise at code {code}", model_decks.noise_body(folder), code))
    found = re.findall(r"^irn\s*=\s*(\S+)", log, re.M)
    if not found:
        raise RuntimeError("the noise run printed no input-referred density")
    spice_nv = float(found[-1]) * 1e9
    solver = cascade.build(circuit, cascade.Parts(corner, corner, corner, corner, code=code))
    budget = {label: 1e9 * value for label, value in cascade.noise(solver, circuit, corner, NOISE_HZ).items()}
    model_nv = math.sqrt(sum(value ** 2 for value in budget.values()))
    noise_freq, spice_density = measure.read_columns(folder / "noise_density", 2)
    model_density = [math.sqrt(sum(value ** 2 for value in cascade.noise(solver, circuit, corner, f).values()))
                     for f in noise_freq]

    worst = int(np.argmax(np.abs(errors)))
    result = {
        "corner": os.environ.get("SIGNOFF_CORNER", "tt (plain run)"),
        "temp_c": corner.temp_c, "vdd": corner.vdd, "lowpass_high_q": view,
        "code_in_use": code, "trim_reading_mhz": reading["fc_mhz"], "model_trim_code": model_code,
        "mim": {"area_ff_um2": corner.mim.area_f * 1e15, "edge_ff_um": corner.mim.edge_f * 1e15},
        "buffers": {section: {"dc_gain": buffer.fit.dc_gain, "unity_mhz": buffer.fit.unity_hz / 1e6,
                              "out_ohm": buffer.fit.out_ohm, "noise_nv": buffer.noise * 1e9}
                    for section, buffer in corner.buffers.items()},
        "resistor_us": corner.unit.resistor * 1e6,
        "trim_table": table,
        "allocation_untrimmed_pct": untrimmed, "allocation_trimmed_pct": trimmed,
        "noise_budget_nv": budget, "noise_model_nv": model_nv, "noise_spice_nv": spice_nv,
        "noise_density": {"freq_hz": noise_freq.tolist(), "spice_nv": (1e9 * spice_density).tolist(),
                          "model_nv": [1e9 * value for value in model_density]},
    }
    (folder / "model.json").write_text(json.dumps(result, indent=1) + "\n")
    write_tables(folder, result)

    print(f"lowpass_high_q from its {view}" + (", with the wiring capacitance of its network nodes from the extraction"
                                               if view == "extracted" else ""))
    for (a, b), farads in sorted(circuit.plates.get("lowpass_high_q", {}).items()):
        print(f"  extracted wiring {a} to {b}: {farads * 1e15:.1f} fF")
    print("code  ratio    vtune   unit uS   model MHz  transistor MHz  error %")
    for row in table:
        print(f"{row['code']:4d}  {row['ratio']:.4f}  {row['vtune_v']:.3f}  {row['unit_us']:7.2f}   "
              f"{row['model_mhz']:8.4f}   {row['transistor_mhz']:8.4f}        {row['error_pct']:+.2f}")
    print("untrimmed error at code 16 by cause, %: " + ", ".join(f"{label} {value:+.2f}" for label, value in untrimmed))
    print(f"trimmed error at code {code} by cause, %: " + ", ".join(f"{label} {value:+.2f}" for label, value in trimmed))
    print("noise at 3 MHz by contributor, nV/rtHz: " + ", ".join(f"{label} {value:.1f}" for label, value in
                                                                  sorted(budget.items(), key=lambda item: -item[1])))
    figure("code", code)
    figure("model_trim_code", model_code)
    figure("worst_code", worst)
    figure("fc_err_code16_pct", errors[trim.MEASURED_CODE])
    figure("fc_err_max_pct", abs(errors[worst]))
    figure("irn_model_nv", model_nv)
    figure("irn_spice_nv", spice_nv)


if __name__ == "__main__":
    main()
