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


def environment():
    """A plain run gets the same start-up file as signoff's runs: one thread and the kit's HSPICE compatibility."""
    if "SIGNOFF_HEADER" in os.environ:
        return dict(os.environ)
    init = folder() / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(init))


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


AC_BODY = """vsig sig 0 dc 0 ac 1
.control
op
let vtune_rest = v(xdut.vtune)
let vcm_rest = v(xdut.vcm)
let bridge_rest_mv = 1000 * (v(xdut.xtuning.upper) - v(xdut.xtuning.tap))
let cm_highpass_mv = 1000 * ((v(xdut.hpp) + v(xdut.hpn)) / 2 - v(xdut.vcm))
let cm_lowpass_low_q_mv = 1000 * ((v(xdut.lplp) + v(xdut.lpln)) / 2 - v(xdut.vcm))
let cm_lowpass_high_q_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(xdut.vcm))
print vtune_rest vcm_rest bridge_rest_mv cm_highpass_mv cm_lowpass_low_q_mv cm_lowpass_high_q_mv
ac dec 200 100k 100meg
let gain = vdb(outp, outn)
wrdata {data} gain
.endc
"""
SECTIONS = ["highpass", "lowpass_low_q", "lowpass_high_q"]


def rest(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise RuntimeError(f"the run printed no {name}")
    return float(found[-1])


def response(name, code, temp=None, supply=STEADY):
    """Frequency and differential gain in dB of the whole filter, and its printed operating point."""
    data = folder() / f"{name}.data"
    log = simulate(name, deck(f"aarband ac at code {code}", AC_BODY.format(data=data), code, temp, supply))
    freq, gain = measure.read_columns(data, 2)
    return freq, gain, log


def operating_point(name, code, temp=None):
    """The printed operating point of the AC deck alone, without the sweep."""
    body = AC_BODY.split("ac dec")[0] + ".endc\n"
    return simulate(name, deck(f"aarband operating point at code {code}", body, code, temp))


def trimmed():
    """The production trim: one reading at code 16 at 27 C and 1.8 V on the corner's own process and
    passives, then the code that the ratio table and the model's centre curve give. The part keeps that code."""
    corner_temp()
    freq, gain, log = response("trim_code16", 16, temp=ROOM_C, supply=STEADY.replace("{vdd}", str(ROOM_V)))
    reading = measure.bandpass(freq, gain)
    reading["log"] = log
    return trim.code_for(reading["fc_mhz"], curve=trim.model_curve()), reading
