#!/usr/bin/env python3
"""Run benches/blocks/tuning_drift.sp at three process and passive corners and tabulate the drift."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402
DECK = ROOT / "benches" / "blocks" / "tuning_drift.sp"
WORK = ROOT / "build" / "work-reference" / "drift"

ROOM = (27.0, 1.8)

# name: process, passives
CORNERS = {
    "tt": ("tt", "nom"),
    "ss_high": ("ss", "high"),
    "ff_low": ("ff", "low"),
}

COLUMNS = ("code", "vdd", "temp", "g_rest_us", "g_replica_us", "vtune", "headroom", "span",
           "s_mv_pct", "error_mv", "middle_mv", "shift_mv")
REFERENCE = ("code", "vdd", "temp", "d", "e", "g", "sink", "M9", "M11", "M13", "M19", "M15")


def corner_lines(process, passives):
    return "\n".join(corner.model_lines(process, passives))


def run_corner(name, options):
    process, passives = CORNERS[name]
    folder = WORK / options.tag / name
    folder.mkdir(parents=True, exist_ok=True)

    deck = DECK.read_text()
    deck = re.sub(r"^\.lib .*$", lambda _: corner_lines(process, passives), deck, count=1, flags=re.M)
    deck = re.sub(r"(\.include\s+)(\.\./\S+)",
                  lambda match: match.group(1) + str((DECK.parent / match.group(2)).resolve()), deck)
    if options.tuning:
        deck = deck.replace(str(ROOT / "spice" / "tuning.spice"), str(Path(options.tuning).resolve()))
    if options.servo:
        deck = deck.replace(str(ROOT / "build" / "xschem" / "tuneservo.spice"), str(Path(options.servo).resolve()))
    if options.codes:
        deck = re.sub(r"^foreach code .*$", "foreach code " + " ".join(map(str, options.codes)),
                      deck, count=1, flags=re.M)
    (folder / "tuning_drift.sp").write_text(deck)

    init = WORK / "init"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "tuning_drift.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    log = result.stdout + result.stderr
    (folder / "tuning_drift.log").write_text(log)

    rows, reference = [], []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["drift"] and len(fields) == len(COLUMNS) + 1:
            rows.append(dict(zip(COLUMNS, map(float, fields[1:]))))
        if fields[:1] == ["reference"] and len(fields) == len(REFERENCE) + 1:
            reference.append(dict(zip(REFERENCE, map(float, fields[1:]))))
    if (result.returncode != 0 or not rows or len(reference) != len(rows)
            or re.search(r"^\s*error\b|no convergence", log, re.I | re.M)):
        raise RuntimeError(f"tuning_drift {name}: simulation failed, see {folder / 'tuning_drift.log'}")
    return name, rows, reference


def reference_table(name, reference):
    devices = REFERENCE[7:]
    print(f"\n{name}: reference nodes (V) and saturation margin, vds less vdsat (V), at -40 C")
    print("| code | V | d | e | g | sink | " + " | ".join(devices) + " |")
    print("|---" * (len(devices) + 6) + "|")
    for row in reference:
        if row["temp"] == -40:
            print(f"| {int(row['code'])} | {row['vdd']:g} | "
                  + " | ".join(f"{row[node]:.3f}" for node in ("d", "e", "g", "sink")) + " | "
                  + " | ".join(f"{row[device]:+.3f}" for device in devices) + " |")
    for device in devices:
        least = min(reference, key=lambda row: row[device])
        print(f"least margin of {device}: {least[device]:+.3f} V at code {int(least['code'])}, "
              f"{least['vdd']:g} V, {least['temp']:g} C")


def drift_tables(name, rows):
    codes = sorted({int(row["code"]) for row in rows})
    temps = sorted({row["temp"] for row in rows})
    supplies = sorted({row["vdd"] for row in rows})
    lookup = {(int(row["code"]), row["vdd"], row["temp"]): row for row in rows}

    print(f"\n{name}: unit conductance at rest against its value at 27 C and 1.8 V (%)")
    print("| code | V | " + " | ".join(f"{temp:g} C" for temp in temps) + " | span (V) | S (mV/%) | least headroom (V) | worst error (mV) |")
    print("|---" * (len(temps) + 6) + "|")
    summary = {}
    for code in codes:
        room = lookup[(code, ROOM[1], ROOM[0])]["g_rest_us"]
        for vdd in supplies:
            cells = [100 * (lookup[(code, vdd, temp)]["g_rest_us"] / room - 1) for temp in temps]
            chosen = [lookup[(code, vdd, temp)] for temp in temps]
            print(f"| {code} | {vdd:g} | " + " | ".join(f"{cell:+.2f}" for cell in cells)
                  + f" | {lookup[(code, vdd, ROOM[0])]['span']:.3f}"
                  + f" | {lookup[(code, vdd, ROOM[0])]['s_mv_pct']:.3f}"
                  + f" | {min(row['headroom'] for row in chosen):.3f}"
                  + f" | {max(chosen, key=lambda row: abs(row['error_mv']))['error_mv']:+.3f} |")
        temperature = [100 * (lookup[(code, ROOM[1], temp)]["g_rest_us"] / room - 1) for temp in temps]
        supply = [100 * (lookup[(code, vdd, temp)]["g_rest_us"] / lookup[(code, ROOM[1], temp)]["g_rest_us"] - 1)
                  for vdd in supplies for temp in temps]
        summary[code] = (min(temperature), max(temperature), min(supply), max(supply),
                         lookup[(code, ROOM[1], ROOM[0])]["s_mv_pct"])
    print(f"\n{name}: summary at each code")
    print("| code | temperature drift at 1.8 V (%) | supply drift at each temperature (%) | S at 27 C, 1.8 V (mV/%) |")
    print("|---|---|---|---|")
    for code, (low, high, supply_low, supply_high, sensitivity) in summary.items():
        print(f"| {code} | {low:+.2f} to {high:+.2f} | {supply_low:+.2f} to {supply_high:+.2f} | {sensitivity:.3f} |")
    return summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corner names")
    parser.add_argument("--codes", type=int, nargs="*", help="codes in place of the deck's 2 16 29")
    parser.add_argument("--tuning", help="another tuning netlist in place of spice/tuning.spice")
    parser.add_argument("--servo", help="another tuneservo netlist in place of the netlisted leaf")
    parser.add_argument("--tag", default="schematic", help="run folder under build/work-reference/drift")
    options = parser.parse_args()

    names = options.corners.split(",")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda name: run_corner(name, options), names))
    for name, rows, reference in results:
        drift_tables(name, rows)
        reference_table(name, reference)
    return 0


if __name__ == "__main__":
    sys.exit(main())
