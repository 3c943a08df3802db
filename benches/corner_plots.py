#!/usr/bin/env python3
"""Datasheet plots from the ac and hd3 benches run at the locked corners, outside signoff."""

import concurrent.futures
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402
import crossings  # noqa: E402
import hd3  # noqa: E402
from aarband import measure  # noqa: E402

LIMITS = ROOT / "signoff" / "aarband.limits.toml"
REPORT = ROOT / "build" / "signoff" / "aarband" / "report.json"
WORK = ROOT / "build" / "plots"
RUNS = WORK / "runs"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SECTION = "lowpass_high_q"
VIEWS = {"schematic": ROOT / "build" / "layout" / "lowpass_high_q.spice",
         "extracted": ROOT / "build" / "extracted" / "lowpass_high_q.spice"}
BENCHES = {"ac": "benches/ac.py", "hd3": "benches/hd3.py"}
# the hd3 spectrum is shown for the view that the filter is signed off with
HD3_VIEW = "extracted"
HD3_FALLBACK = "ff_cold"
WORKERS = 2

# the same window as the hd3 bench's own figure
TONE_HZ = hd3.TONE_HZ
HD3_PERIODS = hd3.PERIODS - 4
HD3_AGREEMENT_DB = 0.05

# fc is printed to six digits, so the data file and the printout agree to that
FC_AGREEMENT = 1e-5

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green", "ff_hot": "tab:red"}


def corner_table(path=LIMITS, names=CORNERS):
    """name: (process, passives, temp, vdd) of every named corner in the limits file."""
    entries = {entry.get("name"): entry for entry in tomllib.loads(Path(path).read_text()).get("corner", [])}
    table = {}
    for name in names:
        if name not in entries:
            raise KeyError(f"{path} has no corner {name}")
        entry = entries[name]
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise KeyError(f"corner {name} in {path} lacks {', '.join(missing)}")

        # the kit sets resistors and capacitors together, so one without the other is not a corner
        res, cap = entry.get("res", "nom"), entry.get("cap", "nom")
        if res != cap:
            raise ValueError(f"corner {name} in {path} has res {res} against cap {cap}")
        if res not in corner.RESCAP:
            raise ValueError(f"corner {name} in {path} has passives {res!r}")
        for key in ("temp", "vdd"):
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                raise ValueError(f"corner {name} in {path} has {key} {entry[key]!r}")
        table[name] = (entry["process"], res, entry["temp"], entry["vdd"])
    return table


def subckt_ports(text, cell):
    found = re.search(rf"^\.subckt\s+{cell}\s+((?:.*\n\+.*)*.*)$", text, re.M | re.I)
    if not found:
        raise ValueError(f"no subcircuit {cell}")
    return found[1].replace("\n+", " ").split()


def worst_hd3_corner(report, names):
    """The corner of signoff's worst hd3 figure, or None when the report holds no hd3 figure."""
    if not Path(report).is_file():
        return None
    data = json.loads(Path(report).read_text())
    if not any(key in ("spec.hd3", "spec.hd3.schematic") for key in data.get("figures", {})):
        return None
    for item in data.get("checks", {}).get("spec", {}).get("items", []):
        if item.get("name") not in ("hd3", "hd3/schematic"):
            continue
        where = re.search(r"\) at (\S+)", item.get("text", ""))
        for name in names if where else []:
            if re.match(rf"{name}\b", where[1]):
                return name
    raise ValueError(f"{report} holds an hd3 figure but names none of {', '.join(names)} as its corner")


def spectrum_dbc(time_s, signal, tone_hz, periods):
    """Frequency (Hz) and level against the fundamental (dB) of the last whole periods, unwindowed."""
    amplitudes, periods = measure.tone_spectrum(time_s, signal, tone_hz, periods)
    if amplitudes[periods] <= 0:
        raise ValueError("no fundamental in the record")
    frequency = np.arange(amplitudes.size) * tone_hz / periods
    with np.errstate(divide="ignore"):
        return frequency, 20 * np.log10(amplitudes / amplitudes[periods])


def harmonic_level(frequency, level, tone_hz, harmonic):
    step = frequency[1] - frequency[0]
    index = int(round(harmonic * tone_hz / step))
    if index >= frequency.size or abs(frequency[index] - harmonic * tone_hz) > 1e-6 * step:
        raise ValueError(f"harmonic {harmonic} lies off the spectrum's bins")
    return float(level[index])


# run folders and environment

def prepare(view, name, point, kit):
    process, passives, temp, vdd = point
    folder = RUNS / view / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(crossings.header_text(kit, process, passives, temp, vdd))


def cells(view):
    netlists = {leaf: ROOT / "build" / "xschem" / f"{leaf}.spice" for leaf in crossings.LEAVES}
    netlists[SECTION] = VIEWS[view]
    path = RUNS / view / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(crossings.cells_text(netlists))


def check_extracted():
    schematic, extracted = (VIEWS[view] for view in ("schematic", "extracted"))
    if not extracted.is_file():
        raise FileNotFoundError(f"no netlist {extracted}; run signoff extract signoff/lowpass_high_q.toml {SECTION}")
    wanted = subckt_ports(schematic.read_text(), SECTION)
    found = subckt_ports(extracted.read_text(), SECTION)
    if found != wanted:
        raise ValueError(f"{extracted} has ports {' '.join(found)} against the schematic's {' '.join(wanted)}")


def environment(view, name, point, folder):
    process, _, temp, vdd = point
    return {"SIGNOFF_HEADER": str(RUNS / view / name / "header.spice"),
            "SIGNOFF_NETLIST": str(RUNS / view / "cells.spice"),
            "SIGNOFF_DIR": str(folder),
            "SIGNOFF_TEMP": f"{temp:g}",
            "SIGNOFF_VDD": f"{vdd:g}",
            "SIGNOFF_CORNER": name,
            "SIGNOFF_PROCESS": process,
            "SIGNOFF_SEED": str(crossings.SEED),
            "SPICE_USERINIT_DIR": str(folder)}


# one bench run

def trimmed_fc(folder, printed):
    """fc of the trimmed sweep in MHz, which must be the one that the bench printed."""
    freq, gain = measure.read_columns(folder / "ac_trimmed.data", 2)
    fc = measure.bandpass(*measure.resampled(freq, gain))["fc_mhz"]
    if printed is not None and abs(fc / printed - 1) > FC_AGREEMENT:
        raise ValueError(f"ac_trimmed.data gives fc {fc:.6g} MHz against the printed {printed:.6g} MHz")
    return fc


def last_transient(folder, figures):
    runs = figures.get("runs", [])
    if len(runs) != 1 or runs[0] != int(runs[0]):
        raise ValueError(f"the bench printed runs as {runs}")
    run = int(runs[0])
    time, out = measure.read_columns(folder / f"hd3_run{run}.data", 2)
    frequency, level = spectrum_dbc(time, out, TONE_HZ, HD3_PERIODS)
    hd3 = harmonic_level(frequency, level, TONE_HZ, 3)
    printed = figures.get("hd3_dbc", [None])[-1]
    if printed is None or abs(hd3 - printed) > HD3_AGREEMENT_DB:
        raise ValueError(f"hd3_run{run}.data gives HD3 {hd3:.2f} dBc against the printed {printed}")
    return {"run": run, "frequency": frequency, "level": level, "hd3_dbc": hd3}


def run(view, name, point, bench):
    folder = RUNS / view / name / bench
    # stale data files would be read as this run's
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(crossings.INIT)
    settings = environment(view, name, point, folder)
    command = " ".join(f"{key}={value}" for key, value in settings.items()) + f" python3 {BENCHES[bench]}"

    done = subprocess.run([sys.executable, BENCHES[bench]], cwd=ROOT, env=dict(os.environ, **settings),
                          capture_output=True, text=True)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    result = {"view": view, "corner": name, "bench": bench, "folder": folder, "command": command, "failure": None}
    figures, garbled = crossings.parse_figures(done.stdout)
    try:
        if done.returncode != 0:
            raise RuntimeError(f"exit {done.returncode}: {(done.stderr.strip().splitlines() or ['no message'])[-1]}")
        if garbled:
            raise ValueError(f"garbled figure lines: {'; '.join(garbled)}")
        printed = figures.get("fc_mhz", [None])[-1]
        if bench == "ac" and printed is None:
            raise ValueError("printed no fc_mhz")
        result["fc_mhz"] = trimmed_fc(folder, printed)
        if bench == "ac":
            result["response"] = measure.read_columns(folder / "ac_trimmed.data", 2)
        else:
            result.update(last_transient(folder, figures))
    except (RuntimeError, ValueError) as error:
        result["failure"] = str(error)
    return result


def record(results, path):
    lines = ["view\tcorner\tbench\toutcome\tfc_mhz\tfolder\tcommand"]
    for result in results:
        if result["failure"]:
            outcome = f"failed: {result['failure']}"
        elif result["bench"] == "hd3":
            outcome = f"ok, HD3 {result['hd3_dbc']:.2f} dBc from hd3_run{result['run']}"
        else:
            outcome = "ok"
        fc = f"{result['fc_mhz']:.4f}" if "fc_mhz" in result else "none"
        folder = result["folder"].relative_to(ROOT)
        lines.append(f"{result['view']}\t{result['corner']}\t{result['bench']}\t{outcome}\t{fc}\t{folder}\t{result['command']}")
    path.write_text("\n".join(lines) + "\n")


# plots

def plot_responses(results, table, path):
    figure, panels = plt.subplots(1, 2, figsize=(7, 4), dpi=100, sharey=True)
    for axes, view in zip(panels, VIEWS):
        for name in table:
            result = next(item for item in results if item["view"] == view and item["corner"] == name and item["bench"] == "ac")
            freq, gain = result["response"]
            inside = (freq >= 0.5e6) & (freq <= 10e6)
            axes.semilogx(freq[inside] / 1e6, gain[inside], color=COLOURS[name], linewidth=1,
                          label=f"{name} {result['fc_mhz']:.3f} MHz")
        axes.set_xlim(0.5, 10)
        axes.set_xticks([0.5, 1, 2, 3, 5, 10], ["0.5", "1", "2", "3", "5", "10"])
        axes.set_xticks([], minor=True)
        axes.set_ylim(-50, 5)
        axes.set_xlabel("frequency (MHz)")
        axes.set_title(f"{SECTION} {view}", fontsize=9)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7, title="corner, fc", title_fontsize=7, loc="lower center")
    panels[0].set_ylabel("differential gain (dB)")
    figure.suptitle("trimmed response at the five corners (code from the 27 C, 1.8 V reading)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_spectrum(result, how, path):
    frequency, level = result["frequency"], result["level"]
    inside = frequency <= 15e6
    floor = max(-160.0, 10 * np.floor(np.min(level[inside][np.isfinite(level[inside])]) / 10))
    shown = np.maximum(level[inside], floor)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.vlines(frequency[inside] / 1e6, floor, shown, color="tab:blue", linewidth=1)
    axes.plot(TONE_HZ / 1e6, 0, "o", color="tab:blue", markersize=4)
    axes.plot(3 * TONE_HZ / 1e6, result["hd3_dbc"], "o", color="tab:red", markersize=5)
    axes.annotate(f"HD3 {result['hd3_dbc']:.1f} dBc", (3 * TONE_HZ / 1e6, result["hd3_dbc"]),
                  xytext=(8, 8), textcoords="offset points", fontsize=8, color="tab:red")
    axes.set_xlim(0, 15)
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"hd3 bench at {result['corner']} ({how}), {SECTION} {result['view']}\n"
                   f"3 MHz at {hd3.OUTPUT_VPP * 1e3:.0f} mVpp out, hd3_run{result['run']}, "
                   f"last {HD3_PERIODS} periods", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    table = corner_table()
    worst = worst_hd3_corner(REPORT, list(table))
    hd3_corner = worst or HD3_FALLBACK
    how = "worst hd3 in the signoff report" if worst else "no hd3 figure in the signoff report"
    check_extracted()

    WORK.mkdir(parents=True, exist_ok=True)
    for picture in ("response_corners.png", "hd3_spectrum.png"):
        (WORK / picture).unlink(missing_ok=True)
    kit = corner.combined()
    for view in VIEWS:
        cells(view)
        for name, point in table.items():
            prepare(view, name, point, kit)

    # the hd3 run is the longest, so it starts first
    jobs = [(HD3_VIEW, hd3_corner, table[hd3_corner], "hd3")]
    jobs += [(view, name, point, "ac") for view in VIEWS for name, point in table.items()]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    record(results, WORK / "runs.txt")

    failed = [result for result in results if result["failure"]]
    for result in results:
        state = f"FAILED, {result['failure']}" if result["failure"] else f"fc {result['fc_mhz']:.4f} MHz"
        print(f"{result['view']} {result['corner']} {result['bench']}: {state} ({result['folder'].relative_to(ROOT)})")
    if failed:
        sys.exit(f"{len(failed)} of {len(results)} runs failed, so no plot was written; see {WORK / 'runs.txt'}")

    plot_responses(results, table, WORK / "response_corners.png")
    plot_spectrum(results[0], how, WORK / "hd3_spectrum.png")
    print(f"wrote {WORK / 'response_corners.png'} and {WORK / 'hd3_spectrum.png'}")


if __name__ == "__main__":
    main()
