"""Runs the whole filter in ngspice for the command benches, at the corner that signoff sets."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aarband import measure, trim  # noqa: E402

LEAVES = ["fdbuf", "fdbuf_double", "cmfb", "bias", "rtune", "tuneamp", "tuneservo"]
# a failed operating point falls back silently to a transient one, which can settle anywhere
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|transient op started|"
                    r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


def folder():
    path = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def schematics():
    """Every cell of the filter that is not hand-written SPICE, by its schematic netlist."""
    netlists = {leaf: ROOT / "build" / "xschem" / f"{leaf}.spice" for leaf in LEAVES}
    netlists["lowpass_high_q"] = ROOT / "spice" / "lowpass_high_q.spice"
    return netlists


def header():
    """The corner's models and parameters: signoff's header, or the typical corner for a plain run.

    A configuration that judges one drawn block lists only the drawn cells, so the cells around it
    that signoff does not supply come from their schematic netlists, as in the filter."""
    if "SIGNOFF_HEADER" in os.environ:
        supplied = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        around = "".join(f'.include "{path}"\n' for cell, path in schematics().items()
                         if not re.search(rf"^\.subckt\s+{cell}\s", supplied, re.M | re.I))
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n.include "{os.environ["SIGNOFF_NETLIST"]}"\n{around}'
    pdk = os.environ["PDK_ROOT"]
    leaves = "".join(f'.include "{path}"\n' for path in schematics().values())
    return f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt\n.temp 27\n.param vdd=1.8\n{leaves}'


# signoff's start-up file: one thread and the kit's HSPICE compatibility, without which the PDK's
# parameters evaluate wrongly and a device of many fingers is binned by its whole width
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def init_folder(path):
    """A folder holding the start-up file, for SPICE_USERINIT_DIR."""
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text(SPICEINIT)
    return path


def environment():
    """A plain run gets the same start-up file as signoff's runs."""
    if "SIGNOFF_HEADER" in os.environ:
        return dict(os.environ)
    return dict(os.environ, SPICE_USERINIT_DIR=str(init_folder(folder() / "init")))


STEADY = "vdd vdd 0 dc {vdd}\nibench vdd ibias dc 10u"
ROOM_C = 27.0
ROOM_V = 1.8


def corner_temp():
    """The corner's temperature; a run under signoff without one can't say which part it trims."""
    if "SIGNOFF_HEADER" not in os.environ:
        return ROOM_C
    if "SIGNOFF_TEMP" not in os.environ:
        raise RuntimeError("signoff set no SIGNOFF_TEMP, so the bench can't tell the trim run from the corner's")
    return float(os.environ["SIGNOFF_TEMP"])


def supply():
    if "SIGNOFF_HEADER" not in os.environ:
        return ROOM_V
    if "SIGNOFF_VDD" not in os.environ:
        raise RuntimeError("signoff set no SIGNOFF_VDD, so the bench can't tell vtune's distance from the supply")
    return float(os.environ["SIGNOFF_VDD"])


def deck(title, body, code, temp=None, supply=STEADY):
    lines = [f"* {title}", header()]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [f'.include "{ROOT}/spice/aarband.spice"', f".param code={code}", f'.include "{ROOT}/benches/fixture.sp"', supply, body, ".end", ""]
    return "\n".join(lines)


def simulate(name, text, minutes=20):
    path = folder() / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=environment(), capture_output=True, text=True,
                          timeout=minutes * 60)
    log = done.stdout + done.stderr
    (folder() / f"{name}.log").write_text(log)
    found = ERRORS.search(log)
    if done.returncode != 0 or found:
        raise RuntimeError(f"ngspice failed in {name}: {found[0].strip() if found else f'exit {done.returncode}'}; see {path.parent / name}.log")
    return log


def figure(name, value):
    print(f"{name} = {value:.6g}")


# both edges over the whole untrimmed spread, and 1 and 5 MHz; the figures come from a spline
# through the points, so 40 a decade read as 200 did within 0.005% of fc and 0.003 dB
AC_BAND_HZ = (0.5e6, 12e6)
AC_POINTS_PER_DECADE = 40

OPERATING_POINT = """op
let vtune_rest = v(xdut.vtune)
let vcm_rest = v(xdut.vcm)
let bridge_rest_mv = 1000 * (v(xdut.xtuning.upper) - v(xdut.xtuning.tap))
let cm_highpass_mv = 1000 * ((v(xdut.hpp) + v(xdut.hpn)) / 2 - v(xdut.vcm))
let cm_lowpass_low_q_mv = 1000 * ((v(xdut.lplp) + v(xdut.lpln)) / 2 - v(xdut.vcm))
let cm_lowpass_high_q_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(xdut.vcm))
print vtune_rest vcm_rest bridge_rest_mv cm_highpass_mv cm_lowpass_low_q_mv cm_lowpass_high_q_mv
"""

AC_STEP = """ac dec {points} {start} {stop}
let gain = vdb(outp, outn)
wrdata {data} gain
echo end of code {code}
"""
SECTIONS = ["highpass", "lowpass_low_q", "lowpass_high_q"]
STEP_END = re.compile(r"^end of code \d+\s*$", re.M)


def rest(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise RuntimeError(f"the run printed no {name}")
    return float(found[-1])


def responses(runs, temp=None, supply=STEADY):
    """Frequency, differential gain in dB and the printed operating point of the whole filter at each
    (name, code) in turn. The codes share one ngspice run, because loading the filter takes longer
    than its sweep; a mismatch sample keeps its draw across the reset."""
    start, stop = AC_BAND_HZ
    steps = []
    for index, (name, code) in enumerate(runs):
        if index:
            steps.append(f"alterparam code={code}\nreset\n")
        steps.append(OPERATING_POINT)
        steps.append(AC_STEP.format(points=AC_POINTS_PER_DECADE, start=start, stop=stop,
                                    data=folder() / f"{name}.data", code=code))
    body = "vsig sig 0 dc 0 ac 1\n.control\n" + "".join(steps) + ".endc\n"
    first = runs[0][1]
    codes = " and ".join(str(code) for _, code in runs)
    log = simulate(runs[0][0] if len(runs) == 1 else "_".join(name for name, _ in runs),
                   deck(f"aarband ac at code {codes}", body, first, temp, supply))
    parts = STEP_END.split(log)
    if len(parts) != len(runs) + 1:
        raise RuntimeError(f"the run ended {len(parts) - 1} of its {len(runs)} sweeps")
    results = []
    for (name, _), part in zip(runs, parts):
        freq, gain = measure.read_columns(folder() / f"{name}.data", 2)
        results.append((freq, gain, part))
    return results


def response(name, code, temp=None, supply=STEADY):
    """Frequency and differential gain in dB of the whole filter, and its printed operating point."""
    return responses([(name, code)], temp, supply)[0]


def figures(freq, gain):
    """The bandpass figures of a response, read through a spline so that they do not hang on the points."""
    return measure.bandpass(*measure.resampled(freq, gain))


def operating_point(name, code, temp=None):
    """The printed operating point of the AC deck alone, without the sweep."""
    body = "vsig sig 0 dc 0 ac 1\n.control\n" + OPERATING_POINT + ".endc\n"
    return simulate(name, deck(f"aarband operating point at code {code}", body, code, temp))


def trimmed():
    """The production trim: one reading at code 16 at 27 C and 1.8 V on the corner's own process and
    passives, then the code that the ratio table and the model's centre curve give. The part keeps that code."""
    corner_temp()
    freq, gain, log = response("trim_code16", 16, temp=ROOM_C, supply=STEADY.replace("{vdd}", str(ROOM_V)))
    reading = figures(freq, gain)
    reading["log"] = log
    return trim.code_for(reading["fc_mhz"], curve=trim.model_curve()), reading
