#!/usr/bin/env python3
"""Run benches/blocks/rtune_unit.sp at the corners and crossings and read its harmonics."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402
DECK = ROOT / "benches" / "blocks" / "rtune_unit.sp"
CELL = ROOT / "build" / "xschem" / "rtune.spice"
WORK = ROOT / "build" / "work-rtune"
INIT = WORK / "init"

FSIG = 3e6
PERIODS_READ = 10
SETTLE_PERIODS = 20
POINTS_PER_PERIOD = 512

# bottom-plate capacitance of cap_mim_m3_1 to substrate, per area and per edge
BOTTOM_AREA_F = 12.4e-18
BOTTOM_EDGE_F = 41e-18

# trim codes found at 27 C for each set of passives
CODE = {"nom": 16, "high": 27, "low": 2}

# name: process, passives, temperature, supply
CASES = {
    "tt": ("tt", "nom", 27, 1.8),
    "ss_cold": ("ss", "high", -40, 1.62),
    "ss_hot": ("ss", "high", 85, 1.62),
    "ff_cold": ("ff", "low", -40, 1.98),
    "ff_hot": ("ff", "low", 85, 1.98),
    "ff_hot_1v62_low": ("ff", "low", 85, 1.62),
    "ff_hot_1v62_high": ("ff", "high", 85, 1.62),
    "ss_cold_1v98": ("ss", "high", -40, 1.98),
    "ss_cold_low": ("ss", "low", -40, 1.62),
    "ss_hot_low": ("ss", "low", 85, 1.62),
    "ff_cold_high": ("ff", "high", -40, 1.98),
    "ff_hot_high": ("ff", "high", 85, 1.98),
}


def corner_lines(process, passives, temp, vdd, code):
    lines = corner.model_lines(process, passives)
    lines += [f".temp {temp}", f".param vdd={vdd} code={code}"]
    return "\n".join(lines)


def bench_cell(options, text=None):
    """The netlisted cell with any sizing overrides and the MIM bottom plates to vss."""
    text = CELL.read_text() if text is None else text
    if options.wfet is not None:
        text = re.sub(r"(XM1 .*?) W=[0-9.]+", rf"\1 W={options.wfet:g}", text)
    if options.lfet is not None:
        text = re.sub(r"(XM1 .*?) L=[0-9.]+", rf"\1 L={options.lfet:g}", text)
    if options.cap is not None:
        text = re.sub(r"(XC\d+ .*?) W=[0-9.]+ L=[0-9.]+",
                      rf"\1 W={options.cap:g} L={options.cap:g}", text)
    if options.feed is not None:
        text = re.sub(r"(XR2 .*?) L=[0-9.]+", rf"\1 L={options.feed:g}", text)

    extra = []
    for line in text.splitlines():
        match = re.match(r"(XC\d+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=([0-9.]+) L=([0-9.]+)",
                         line, re.I)
        if not match:
            continue
        name, top, bottom, width, length = match.groups()
        width, length = float(width), float(length)
        node = bottom if options.bottom == "bottom" else top
        value = BOTTOM_AREA_F * width * length + BOTTOM_EDGE_F * 2 * (width + length)
        extra.append(f"c{name.lower()}_plate {node} vss {value:.4g}")
    if not extra and "cap_mim_m3_1" in text:
        raise SystemExit("rtune_unit: MIM lines in the cell were not recognised")
    return text.replace(".ends", "\n".join(extra) + "\n.ends")


def read_columns(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


def printed(log, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    return float(match.group(1)) if match else None


def harmonics(time, value):
    period = 1 / FSIG
    start = SETTLE_PERIODS * period
    count = PERIODS_READ * POINTS_PER_PERIOD
    grid = start + np.arange(count) * period / POINTS_PER_PERIOD
    spectrum = np.fft.rfft(np.interp(grid, time, value)) / count * 2
    return spectrum[PERIODS_READ], spectrum[2 * PERIODS_READ], spectrum[3 * PERIODS_READ]


def run_case(name, options):
    process, passives, temp, vdd = CASES[name]
    code = options.code if options.code is not None else CODE[passives]
    folder = WORK / options.tag / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rtune_bench.spice").write_text(bench_cell(options))

    deck = DECK.read_text()
    deck = re.sub(r"^\.temp .*\n", "", deck, count=1, flags=re.M)
    deck = re.sub(r"^\.param vdd=.*\n", "", deck, count=1, flags=re.M)
    deck = re.sub(r"^\.lib .*$", lambda _: corner_lines(process, passives, temp, vdd, code),
                  deck, count=1, flags=re.M)
    deck = deck.replace("../../build/work-rtune/rtune_bench.spice", str(folder / "rtune_bench.spice"))
    deck = deck.replace(".param wplain=2.6", f".param wplain={options.wplain:g}")
    (folder / "rtune_unit.sp").write_text(deck)

    for stale in ("rtune_unit_dc.data", "rtune_unit_tran.data"):
        (folder / stale).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "rtune_unit.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(INIT)))
    log = result.stdout + result.stderr
    (folder / "rtune_unit.log").write_text(log)

    figures = {"case": name, "code": code, "vdd": vdd}
    for key in ("vtune_set", "target_s", "gref_s", "follow_mag", "follow_deg", "residual",
                "gsmall_op", "vov_rest"):
        figures[key] = printed(log, key)
    if result.returncode != 0 or figures["vtune_set"] is None or figures["follow_mag"] is None:
        figures["error"] = f"ngspice failed, see {folder / 'rtune_unit.log'}"
        return figures
    if not (folder / "rtune_unit_tran.data").exists():
        figures["error"] = "no transient data"
        return figures

    sweep = read_columns(folder / "rtune_unit_dc.data")
    figures["sweep"] = (sweep[next(iter(sweep))], sweep["gsmall"], sweep["gref"])

    tran = read_columns(folder / "rtune_unit_tran.data")
    time = tran["time"]
    for label, column in (("boot", "i(vboot_a)"), ("plain", "i(vplain_a)")):
        first, second, third = harmonics(time, tran[column])
        figures[f"{label}_hd2"] = 20 * math.log10(abs(second) / abs(first))
        figures[f"{label}_hd3"] = 20 * math.log10(abs(third) / abs(first))
    mean = (tran["v(boot_a)"] + tran["v(boot_b)"]) / 2
    gate = harmonics(time, tran["v(xboot.gate)"])[0] / harmonics(time, mean)[0]
    figures["follow_tran"] = abs(gate)
    figures["follow_tran_deg"] = math.degrees(np.angle(gate))
    figures["headroom"] = vdd - figures["vtune_set"]
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--tag", default="run")
    parser.add_argument("--wfet", type=float)
    parser.add_argument("--lfet", type=float)
    parser.add_argument("--cap", type=float, help="side of each coupling MIM square, um")
    parser.add_argument("--feed", type=float, help="length of the 0.35 um feed resistor, um")
    parser.add_argument("--bottom", choices=["bottom", "top"], default="bottom",
                        help="which cell node of each MIM carries the substrate capacitance")
    parser.add_argument("--wplain", type=float, default=2.6)
    parser.add_argument("--code", type=int)
    parser.add_argument("--sweep", action="store_true", help="print conductance against vtune")
    options = parser.parse_args()

    names = options.cases.split(",")
    unknown = [name for name in names if name not in CASES]
    if unknown:
        raise SystemExit(f"rtune_unit: unknown case {unknown}")

    # hsa mode like every other bench, because without it the kit's res_high_po doubles its end capacitances
    INIT.mkdir(parents=True, exist_ok=True)
    (INIT / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    # two ngspice runs at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda name: run_case(name, options), names))

    failed = False
    print(f"{'case':18} {'code':>4} {'vtune':>7} {'headroom':>8} {'g_us':>7} {'vov':>6} {'|h|':>6} {'h_deg':>6} "
          f"{'|1-h|':>6} {'hd3_boot':>8} {'hd3_plain':>9} {'hd2_boot':>8} {'hd2_plain':>9}")
    for figures in results:
        if "error" in figures:
            failed = True
            print(f"{figures['case']:18} FAILED: {figures['error']}")
            continue
        print(f"{figures['case']:18} {figures['code']:4d} {figures['vtune_set']:7.3f} "
              f"{figures['headroom']:8.3f} {figures['gsmall_op'] * 1e6:7.1f} {figures['vov_rest']:6.3f} "
              f"{figures['follow_mag']:6.3f} {figures['follow_deg']:6.1f} {figures['residual']:6.3f} "
              f"{figures['boot_hd3']:8.1f} {figures['plain_hd3']:9.1f} "
              f"{figures['boot_hd2']:8.1f} {figures['plain_hd2']:9.1f}"
              + ("  servo out of range" if figures["headroom"] < 0.05 else ""))
    if options.sweep:
        for figures in results:
            if "error" in figures:
                continue
            vtune, gsmall, gref = figures["sweep"]
            points = []
            for level in np.arange(0.6, figures["vdd"] + 1e-6, 0.2):
                index = int(np.argmin(abs(vtune - level)))
                points.append(f"{vtune[index]:.1f} V {gsmall[index] * 1e6:.0f} uS "
                              f"({gsmall[index] / gref[index]:.2f} gu)")
            print(f"{figures['case']:18} " + ", ".join(points))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
