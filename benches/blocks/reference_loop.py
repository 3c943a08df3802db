#!/usr/bin/env python3
"""Loop gain of the span reference in tuneservo, opened at the gate of M11, at the five corners."""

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
SERVO = ROOT / "build" / "xschem" / "tuneservo.spice"
WORK = ROOT / "build" / "work-reference" / "reference_loop"

# name: process, passives, temperature, supply
CORNERS = {
    "tt": ("tt", "nom", 27, 1.8),
    "ss_cold": ("ss", "high", -40, 1.62),
    "ss_hot": ("ss", "high", 85, 1.62),
    "ff_cold": ("ff", "low", -40, 1.98),
    "ff_hot": ("ff", "low", 85, 1.98),
}

CELL = "xtuning.xservo.xservo."

ANALYSIS = f"""
.control
set num_threads=1
op
echo nodes $&v({CELL}d) $&v({CELL}e) $&v({CELL}g) $&v({CELL}sink)
alter @v.{CELL}vinj[acmag] = 1
ac dec 40 100 1g
let tv = -v({CELL}d)/v({CELL}gate)
alter @v.{CELL}vinj[acmag] = 0
alter @i.{CELL}iinj[acmag] = 1
ac dec 40 100 1g
let iy = -i(v.{CELL}vinj)
let ti = (1 - iy)/iy
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac reference_dc_gain_db find tdb at=100
meas ac reference_ugf_hz when tdb=0 fall=1
meas ac reference_phase find tph at=reference_ugf_hz
let reference_pm_deg = 180 + reference_phase
echo loop $&reference_dc_gain_db $&reference_ugf_hz $&reference_pm_deg
.endc
.end
"""


def opened_servo(folder):
    """The netlisted cell with M11's gate on its own node and a double injection between it and d."""
    text = SERVO.read_text()
    text, count = re.subn(r"^(XM11 e) d ", r"\1 gate ", text, flags=re.M)
    if count != 1:
        raise RuntimeError(f"{SERVO}: no common-source M11 on d to open")
    text = text.replace(".ends", "vinj gate d dc 0 ac 0\niinj 0 d dc 0 ac 0\n.ends", 1)
    path = folder / "tuneservo_opened.spice"
    path.write_text(text)
    return path


def run_corner(name, code):
    process, passives, temperature, supply = CORNERS[name]
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)

    deck = DECK.read_text()
    deck = re.sub(r"^\.lib .*$", lambda _: "\n".join(corner.model_lines(process, passives)), deck, count=1, flags=re.M)
    deck = re.sub(r"(\.include\s+)(\.\./\S+)",
                  lambda match: match.group(1) + str((DECK.parent / match.group(2)).resolve()), deck)
    deck = deck.replace(str(SERVO), str(opened_servo(folder)))
    deck = deck.replace(".param vdd=1.8 code=16", f".param vdd={supply} code={code}")
    deck = deck.replace(".temp 27", f".temp {temperature}")
    deck = re.sub(r"^\.control.*", ANALYSIS.strip() + "\n", deck, count=1, flags=re.M | re.S)
    (folder / "reference_loop.sp").write_text(deck)

    init = WORK / "init"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "reference_loop.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    log = result.stdout + result.stderr
    (folder / "reference_loop.log").write_text(log)

    found = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] in (["nodes"], ["loop"]):
            found[fields[0]] = [float(value) for value in fields[1:]]
    if result.returncode != 0 or len(found) != 2 or re.search(r"^\s*error\b|no convergence", log, re.I | re.M):
        raise RuntimeError(f"reference_loop {name}: simulation failed, see {folder / 'reference_loop.log'}")
    return name, found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=16)
    options = parser.parse_args()

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda name: run_corner(name, options.code), CORNERS))
    print("| corner | d (V) | e (V) | g (V) | sink (V) | DC gain (dB) | crossover (MHz) | phase margin (deg) |")
    print("|---|---|---|---|---|---|---|---|")
    for name, found in results:
        gain, crossover, margin = found["loop"]
        print(f"| {name} | " + " | ".join(f"{value:.3f}" for value in found["nodes"])
              + f" | {gain:.1f} | {crossover / 1e6:.2f} | {margin:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
