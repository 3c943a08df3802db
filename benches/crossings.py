#!/usr/bin/env python3
"""The ac, unit and stability benches at the crossings of process, passives, temperature and supply."""

import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402
WORK = ROOT / "build" / "crossings"
CONFIG = ROOT / "signoff" / "aarband.toml"
LEAVES = ["fdbuf", "fdbuf_double", "cmfb", "bias", "rtune", "tuneamp", "tuneservo"]
BENCHES = {"ac": "benches/ac.py", "unit": "benches/unit.py", "stability": "benches/stability.py"}
SEED = 1
WORKERS = 2

# name: process, passives, temperature, supply
CROSSINGS = {
    "ff_hot_low_supply": ("ff", "low", 85, 1.62),
    "ff_hot_low_supply_high_passives": ("ff", "high", 85, 1.62),
    "ss_cold_high_supply": ("ss", "high", -40, 1.98),
    "ss_low_passives_cold": ("ss", "low", -40, 1.62),
    "ss_low_passives_hot": ("ss", "low", 85, 1.62),
    "ff_high_passives_cold": ("ff", "high", -40, 1.98),
    "ff_high_passives_hot": ("ff", "high", 85, 1.98),
}

INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")


def header_text(kit, process, passives, temp, vdd):
    """The corner header that signoff writes, from the kit's combined continuous files."""
    lines = [f"* {process} process, {passives} passives, {temp} C, {vdd} V"]
    lines += corner.model_lines(process, passives, kit)
    lines += [f".option seed={SEED}", f".temp {temp:g}", f".param vdd={vdd:g}", ""]
    return "\n".join(lines)


def cells_text(netlists):
    """The leaf netlists as one file. The unit bench reads the rtune subcircuit out of this file's
    own text, so the netlists are copied in rather than included."""
    parts = []
    for leaf, path in netlists.items():
        if not path.is_file():
            raise FileNotFoundError(f"no netlist {path}; run make netlists")
        text = path.read_text()
        if not re.search(rf"^\.subckt {leaf}\b", text, re.M | re.I):
            raise ValueError(f"{path} holds no subcircuit {leaf}")
        parts.append(f"* {leaf}\n{text.rstrip()}\n")
    return "\n".join(parts)


def parse_figures(text):
    """Figures printed as 'name = value', each name with every value in order, and the lines that
    look like a figure but carry no number."""
    figures, garbled = {}, []
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        try:
            value = float(found[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            garbled.append(line.strip())
        figures.setdefault(found[1], []).append(value)
    return figures, garbled


def notes(text):
    return [line.strip() for line in text.splitlines() if line.strip() and not FIGURE.match(line.strip())]


def rows(config=CONFIG, root=ROOT):
    """Every [[spec]] row of the configuration and the files that it includes, whose paths are
    taken from the project's root."""
    data = tomllib.loads(config.read_text())
    found = []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        found += rows(root / name, root)
    return found + data.get("spec", [])


def crossing_rows(all_rows, benches):
    """Rows of the benches that run here. A row held to named corners or to a mismatch run
    belongs to those runs, so it is left out and listed."""
    judged, left_out = [], []
    for row in all_rows:
        if row["figure"].split(".")[0] not in benches:
            continue
        (left_out if "corners" in row or "samples" in row else judged).append(row)
    return judged, left_out


def margin(row, value):
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def judge(row, values):
    """Status and worst value of one row. Every printed value must meet the row, the worst being
    the one with the least margin; no value at all, or one that is not a number, is a miss."""
    suffix = " (stretch)" if row.get("stretch") else ""
    if not values:
        return "missed, no figure" + suffix, None
    if any(not math.isfinite(value) for value in values):
        return "missed, not a number" + suffix, math.nan
    if "min" not in row and "max" not in row:
        return "no limit", max(values, key=abs)
    worst = min(values, key=lambda value: margin(row, value))
    return ("met" if margin(row, worst) >= 0 else "missed") + suffix, worst


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "no limit"


def found(results, name, bench):
    """A bench's figures, or none at all when it failed to run, so that no part of a broken run is judged."""
    result = next(result for result in results if result["crossing"] == name and result["bench"] == bench)
    return {} if result["failure"] else result["figures"]


def table(judged, results):
    """Worst value of every row at every crossing, a miss marked, as a Markdown table."""
    names = list(CROSSINGS)
    lines = ["| row | limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for row in judged:
        bench, figure = row["figure"].split(".")
        cells = []
        for name in names:
            status, worst = judge(row, found(results, name, bench).get(figure))
            shown = "none" if worst is None else f"{worst:.4g}"
            cells.append(f"**{shown}** missed" if status.startswith("missed") else shown)
        lines.append(f"| {row['name']} | {limit_text(row)} {row.get('unit', '')} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def environment(name, folder):
    process, _, temp, vdd = CROSSINGS[name]
    return dict(os.environ,
                SIGNOFF_HEADER=str(WORK / name / "header.spice"),
                SIGNOFF_NETLIST=str(WORK / name / "cells.spice"),
                SIGNOFF_DIR=str(folder),
                SIGNOFF_TEMP=f"{temp:g}",
                SIGNOFF_VDD=f"{vdd:g}",
                SIGNOFF_CORNER=name,
                SIGNOFF_PROCESS=process,
                SIGNOFF_SEED=str(SEED),
                SPICE_USERINIT_DIR=str(folder))


def prepare(name):
    process, passives, temp, vdd = CROSSINGS[name]
    point = WORK / name
    point.mkdir(parents=True, exist_ok=True)
    (point / "header.spice").write_text(header_text(corner.combined(), process, passives, temp, vdd))
    netlists = {leaf: ROOT / "build" / "xschem" / f"{leaf}.spice" for leaf in LEAVES}
    netlists["lowpass_high_q"] = ROOT / "build" / "layout" / "lowpass_high_q.spice"
    (point / "cells.spice").write_text(cells_text(netlists))


def run(name, bench):
    folder = WORK / name / bench
    # stale data files would be read as this run's
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(INIT)

    done = subprocess.run([sys.executable, BENCHES[bench]], cwd=ROOT, env=environment(name, folder),
                          capture_output=True, text=True)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    figures, garbled = parse_figures(done.stdout)
    failure = None
    if done.returncode != 0:
        failure = f"exit {done.returncode}: {(done.stderr.strip().splitlines() or ['no message'])[-1]}"
    elif garbled:
        failure = f"garbled figure lines: {'; '.join(garbled)}"
    elif not figures:
        failure = "printed no figures"
    return {"crossing": name, "bench": bench, "figures": figures, "notes": notes(done.stdout), "failure": failure}


def main():
    judged, left_out = crossing_rows(rows(), BENCHES)
    for name in CROSSINGS:
        prepare(name)

    jobs = [(name, bench) for name in CROSSINGS for bench in ("stability", "ac", "unit")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    failed = False
    with open(WORK / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "figure", "value"])
        for result in results:
            label = f"{result['crossing']} {result['bench']}"
            if result["failure"]:
                failed = True
                print(f"{label}: FAILED TO RUN, {result['failure']} (see {WORK / result['crossing'] / result['bench']}/command.log)")
            for line in result["notes"]:
                print(f"{label}: {line}")
            for figure, values in result["figures"].items():
                for value in values:
                    print(f"{label}: {figure} = {value:.6g}")
                    writer.writerow([result["crossing"], result["bench"], figure, f"{value:.6g}"])

    # judge every row at every crossing
    print()
    missed = 0
    with open(WORK / "rows.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "row", "figure", "limit", "worst", "status"])
        for name in CROSSINGS:
            for row in judged:
                bench, figure = row["figure"].split(".")
                status, worst = judge(row, found(results, name, bench).get(figure))
                shown = "none" if worst is None else f"{worst:.5g}"
                print(f"{name}: {row['name']} ({row['figure']}, {limit_text(row)} {row.get('unit', '')}): {shown}, {status}")
                writer.writerow([name, row["name"], row["figure"], limit_text(row), shown, status])
                if status.startswith("missed") and not row.get("stretch"):
                    missed += 1
    (WORK / "table.md").write_text(table(judged, results))
    for row in left_out:
        print(f"not judged here: {row['name']} ({row['figure']}), held to {row.get('corners', 'its own corners')}"
              + (f" with {row['samples']} samples" if "samples" in row else ""))

    print(f"\n{len(results)} bench runs, {sum(1 for result in results if result['failure'])} failed to run, "
          f"{missed} rows missed at a crossing; records in {WORK}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
