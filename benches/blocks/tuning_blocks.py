#!/usr/bin/env python3
"""Run one block deck of the tuning cell at chosen corners and codes and tabulate what it prints."""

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

WORK = ROOT / "build" / "work-reference" / "blocks"

# name: process, passives, temperature, supply
CORNERS = {
    "tt": ("tt", "nom", 27, 1.8),
    "ss_cold": ("ss", "high", -40, 1.62),
    "ss_hot": ("ss", "high", 85, 1.62),
    "ff_cold": ("ff", "low", -40, 1.98),
    "ff_hot": ("ff", "low", 85, 1.98),
}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def deck_text(deck, name, code, options):
    process, passives, temp, vdd = CORNERS[name]
    text = deck.read_text()
    text = re.sub(r"^\.lib .*$", lambda _: "\n".join(corner.model_lines(process, passives)), text, count=1, flags=re.M)
    text = re.sub(r"^\.temp .*$", f".temp {temp}", text, count=1, flags=re.M)
    text = re.sub(r"^\.param vdd=\S+ code=\S+", f".param vdd={vdd} code={code}", text, count=1, flags=re.M)
    text = re.sub(r"(\.include\s+)(\.\./\S+)",
                  lambda match: match.group(1) + str((deck.parent / match.group(2)).resolve()), text)
    for option, path in (("servo", ROOT / "build" / "xschem" / "tuneservo.spice"),
                         ("rtune", ROOT / "build" / "xschem" / "rtune.spice"),
                         ("tuning", ROOT / "spice" / "tuning.spice")):
        replacement = getattr(options, option)
        if replacement:
            text = text.replace(str(path), str(Path(replacement).resolve()))
    if options.stop:
        text = re.sub(r"^(tran \S+ )\S+", lambda match: match.group(1) + options.stop, text, count=1, flags=re.M)
    if options.ramp:
        text = text.replace("pwl(0 0 10u", f"pwl(0 0 {options.ramp}")
    if "foreach code" in text and options.code:
        text = re.sub(r"^foreach code .*$", f"foreach code {code}", text, count=1, flags=re.M)
    return text


def run(deck, name, code, options):
    folder = WORK / options.tag / f"{deck.stem}_{name}_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck.name).write_text(deck_text(deck, name, code, options))
    init = WORK / "init"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.startswith("over "):
            fields = line.split()
            figures.update(zip(("vov_v", "headroom_v", "bridge_error_mv", "vtune_v"), map(float, fields[2:6])))
    failed = result.returncode != 0 or not figures or re.search(r"^\s*error\b|no convergence", log, re.I | re.M)
    return name, code, figures, bool(failed), folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="block deck, e.g. benches/blocks/tuning_startup.sp")
    parser.add_argument("--tag", required=True, help="run folder under build/work-reference/blocks")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="corner (all five if none)")
    parser.add_argument("--code", action="append", type=int, help="trim code (16 if none)")
    parser.add_argument("--servo", help="another tuneservo netlist")
    parser.add_argument("--rtune", help="another rtune netlist")
    parser.add_argument("--tuning", help="another tuning netlist")
    parser.add_argument("--ramp", help="supply ramp time of the start-up deck, e.g. 2u")
    parser.add_argument("--stop", help="stop time of the start-up deck, e.g. 46u")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    deck = Path(options.deck).resolve()
    cases = [(name, code) for name in (options.corner or list(CORNERS)) for code in (options.code or [16])]

    status = 0
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        futures = [pool.submit(run, deck, name, code, options) for name, code in cases]
        for future in futures:
            name, code, figures, failed, folder = future.result()
            text = " ".join(f"{key}={value:.4g}" for key, value in figures.items())
            print(f"{name:8s} {code:2d} {'FAILED ' if failed else ''}{text}", flush=True)
            if failed:
                print(f"  see {folder / 'run.log'}")
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
