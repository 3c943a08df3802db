#!/usr/bin/env python3
"""Mismatch of the tuning cell: what the trim at code 16, 27 C and 1.8 V leaves at a corner.

Each sample is one ngspice run of the tuning cell with the kit's mismatch models and a fixed seed,
read at the trim point and at the corner's code, temperature and supply. The servo's offset shows
as the bridge error, and its effect on the filter as the move of the replica's conductance between
the two points, against the same move without mismatch.
"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402

WORK = ROOT / "build" / "work-reference" / "mismatch"
TRIM = (16, 27.0, 1.8)
REST_UNITS = 8

# name: process, passives, temperature, supply
CORNERS = {
    "tt": ("tt", "nom", 27.0, 1.8),
    "ss_cold": ("ss", "high", -40.0, 1.62),
    "ss_hot": ("ss", "high", 85.0, 1.62),
    "ff_cold": ("ff", "low", -40.0, 1.98),
    "ff_hot": ("ff", "low", 85.0, 1.98),
}

DECK = """tuning cell under mismatch, sample {seed}
{models}
.option seed={seed}
.temp 27
.param vdd=1.8 code=16
.include {amp}
.include {servo}
.include {root}/build/xschem/bias.spice
.include {root}/build/xschem/rtune.spice
.include {tuning}

vdd vdd 0 {{vdd}}
ibench vdd ibias 10u
xbias ibias vcm vdd vdd vdd vdd vdd vdd ib_tune vdd 0 bias
.include {root}/benches/trim_pins.sp
xtuning trim4 trim3 trim2 trim1 trim0 vcm vtune ib_tune vdd 0 tuning

* units at rest, 1 mV across each about vcm
erest_a rest_a 0 vcm 0 1
erest_b rest_b 0 vcm 0 1
vrest_a rest_a probe_a -0.5m
vrest_b probe_b rest_b -0.5m
{units}

.control
set num_threads=1
{points}
.endc
.end
"""

POINT = """alterparam code={code}
reset
alter vdd dc={vdd}
option temp={temp}
op
let g_rest_us = 1e9*i(vrest_a)/{count}
let error_mv = 1e3*(v(xtuning.upper) - v(xtuning.tap))
let middle_mv = 1e3*(v(xtuning.middle) - v(vcm))
echo point {code} {vdd} {temp} $&g_rest_us $&error_mv $&middle_mv $&v(vtune)
"""


def deck(seed, process, passives, code, temp, vdd, options):
    models = "\n".join(corner.model_lines(process, passives))
    if seed:
        models = models.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    units = "\n".join(f"xrest{index} probe_a probe_b vtune 0 rtune" for index in range(REST_UNITS))
    points = "".join(POINT.format(code=c, temp=t, vdd=v, count=REST_UNITS)
                     for c, t, v in (TRIM, (code, temp, vdd)))
    return DECK.format(seed=seed or 1, models=models, root=ROOT, units=units, points=points,
                       amp=Path(options.amp or ROOT / "build/xschem/tuneamp.spice").resolve(),
                       servo=Path(options.servo or ROOT / "build/xschem/tuneservo.spice").resolve(),
                       tuning=Path(options.tuning or ROOT / "spice/tuning.spice").resolve())


def run(seed, name, code, options):
    process, passives, temp, vdd = CORNERS[name]
    folder = WORK / options.tag / f"{name}_code{code}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"sample{seed}.sp"
    path.write_text(deck(seed, process, passives, code, temp, vdd, options))
    init = WORK / "init"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    log = done.stdout + done.stderr
    (folder / f"sample{seed}.log").write_text(log)
    points = [list(map(float, line.split()[1:])) for line in log.splitlines() if line.startswith("point ")]
    if done.returncode != 0 or len(points) != 2 or re.search(r"^\s*error\b|no convergence", log, re.I | re.M):
        raise RuntimeError(f"sample {seed} at {name}: simulation failed, see {folder / path.stem}.log")
    return points


def spread(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("code", type=int, help="the code that the corner's part uses")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--servo", help="another tuneservo netlist")
    parser.add_argument("--tuning", help="another tuning netlist")
    parser.add_argument("--amp", help="another tuneamp netlist")
    parser.add_argument("--tag", default="schematic")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    options = parser.parse_args()

    seeds = [0] + list(range(1, options.samples + 1))
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = dict(zip(seeds, pool.map(lambda seed: run(seed, options.corner, options.code, options), seeds)))

    nominal = results.pop(0)
    nominal_move = nominal[1][3] / nominal[0][3]
    print(f"{options.corner} at code {options.code}, {options.samples} samples, trimmed at code 16, 27 C, 1.8 V")
    print("| sample | error at trim (mV) | error at corner (mV) | middle at corner (mV) | moved (%) |")
    print("|---|---|---|---|---|")
    trim_errors, corner_errors, moves = [], [], []
    for seed, (trim, here) in results.items():
        moved = 100 * (here[3] / trim[3] / nominal_move - 1)
        trim_errors.append(trim[4])
        corner_errors.append(here[4])
        moves.append(moved)
        print(f"| {seed} | {trim[4]:+.3f} | {here[4]:+.3f} | {here[5]:+.3f} | {moved:+.3f} |")
    for label, values, unit in (("bridge error at trim", trim_errors, "mV"),
                                ("bridge error at corner", corner_errors, "mV"),
                                ("conductance moved from trim to corner", moves, "%")):
        mean, sigma = spread(values)
        print(f"{label}: {min(values):+.3f} to {max(values):+.3f} {unit}, mean {mean:+.3f}, "
              f"sigma {sigma:.3f}, 3 sigma {3 * sigma:.3f}")
    print(f"nominal: error {nominal[0][4]:+.3f} and {nominal[1][4]:+.3f} mV, vtune {nominal[1][6]:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
