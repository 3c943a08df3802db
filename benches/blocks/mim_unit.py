#!/usr/bin/env python3
"""Wiring capacitance that Magic extracts between the plates of one cap_mim_m3_1 unit, against the kit's model."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "blocks" / "mim_unit.sp"
EXTRACTED = ROOT / "build" / "layout" / "mim_unit" / "mim_unit.spice"
WORK = ROOT / "build" / "work-mim-unit"

SIDE_UM = 21.82
AREA_F_PER_UM2 = 2e-15
PLATES = {"top", "bottom"}
SUFFIX = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def plate_capacitance(text, side=SIDE_UM):
    """Sum of the extracted capacitors between the top and bottom plates, in F."""
    devices = re.findall(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$", text, re.M | re.I)
    if len(devices) != 1:
        raise ValueError(f"expected one cap_mim_m3_1 in the extraction, found {len(devices)}")
    top, bottom, params = devices[0]
    if {top.lower(), bottom.lower()} != PLATES:
        raise ValueError(f"the MIM sits between {top} and {bottom}, not between the top and bottom labels")
    sizes = {key.lower(): spice_number(value) for key, value in re.findall(r"(\w+)=(\S+)", params)}
    for key in ("w", "l"):
        if key not in sizes or abs(sizes[key] - side) > 1e-3:
            raise ValueError(f"the MIM's {key} is {sizes.get(key)}, not {side}")

    total = 0.0
    found = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise ValueError(f"capacitor line cut short: {line!r}")
        if {fields[1].lower(), fields[2].lower()} == PLATES:
            total += spice_number(fields[3])
            found += 1
    if not found:
        raise ValueError("no wiring capacitance between the plates in the extraction")
    return total


def model_capacitance(log):
    """The unit's capacitance that the model deck printed, in F."""
    match = re.search(r"^model_f\s*=\s*(\S+)", log, re.M)
    if not match:
        raise ValueError("the model deck printed no model_f")
    value = spice_number(match.group(1))
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"model_f is {value}")
    return value


def run_model():
    WORK.mkdir(parents=True, exist_ok=True)
    init = WORK / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=WORK, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    log = result.stdout + result.stderr
    (WORK / "mim_unit.log").write_text(log)
    if result.returncode != 0:
        raise ValueError(f"ngspice failed on {DECK.name}, see {WORK / 'mim_unit.log'}")
    return log


def report(extracted, model, side=SIDE_UM):
    area = AREA_F_PER_UM2 * side * side
    extra = extracted / model * 100
    return "\n".join([
        f"cap_mim_m3_1 unit {side:g} x {side:g} um, tt, 27 C",
        f"{'model, ngspice .ac at 1 MHz':40s} {model * 1e15:8.1f} fF",
        f"{'area alone at 2 fF/um2':40s} {area * 1e15:8.1f} fF",
        f"{'extracted between the plates (Magic)':40s} {extracted * 1e15:8.2f} fF",
        f"{'extra over the model':40s} {extracted * 1e15:8.2f} fF  {extra:.2f} %",
    ])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", nargs="?", default=str(EXTRACTED))
    parser.add_argument("--output")
    options = parser.parse_args()

    path = Path(options.extracted)
    try:
        if not path.is_file():
            raise ValueError(f"no extraction {path}; run make mim-unit")
        extracted = plate_capacitance(path.read_text())
        model = model_capacitance(run_model())
    except ValueError as error:
        sys.exit(f"mim_unit: {error}")

    text = report(extracted, model)
    print(text)
    if options.output:
        Path(options.output).write_text(text + "\n")


if __name__ == "__main__":
    main()
