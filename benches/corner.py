"""Corner headers written the way signoff writes them, for block decks and runs outside signoff."""

import math
import os
import re
from pathlib import Path

RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}
PASSIVE_KINDS = ("res", "cap")
MONTE_CARLO_OFF = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")


def combined():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"


def model_lines(process, passives, kit=None, res_factor=None, cap_factor=None):
    """The .param and .include lines of one process and passive corner, from the kit's combined files.
    A factor places that passive kind anywhere along the kit's spread in place of the corner's own."""
    if passives not in RESCAP:
        raise ValueError(f"no passive corner {passives!r}")
    kit = combined() if kit is None else kit
    files = [kit / "continuous" / f"parameters_fet_{process}.spice",
             kit / "continuous" / f"parameters_res_{passives}.spice",
             kit / "continuous" / f"parameters_cap_{passives}.spice"]
    files += [kit / "continuous" / f"models_{group}.spice"
              for group in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [kit / "corners" / f"{process}.spice",
              kit / "corners" / process / "specialized_cells.spice",
              kit / "rescap" / f"{RESCAP[passives]}.spice",
              kit / "rescap" / f"{RESCAP[passives]}__lin.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"the kit has no {', '.join(missing)}")
    lines = [f".param {name}" for name in MONTE_CARLO_OFF]
    lines += [f".include {path}" for path in files]
    return with_factors("\n".join(lines), res_factor, cap_factor, kit).splitlines()


def factor_value(text, name):
    try:
        factor = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(factor) or abs(factor) > 1:
        raise ValueError(f"{name} must lie within -1 and 1 (the kit's low and high corners), got {text!r}")
    return factor


def passive_lines(kind, factor, kit=None):
    """The kit's .param lines of one passive kind (res or cap) at a factor along its corner spread:
    0 is nominal, 1 the high corner and -1 the low one, each side taken from its own corner file."""
    if kind not in PASSIVE_KINDS:
        raise ValueError(f"no passive kind {kind!r}")
    factor = factor_value(factor, f"{kind}_factor")
    kit = combined() if kit is None else kit
    path = kit / "continuous" / f"parameters_{kind}_{'high' if factor >= 0 else 'low'}.spice"
    lines = []
    for line in path.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        if "corner_factor" not in line:
            raise ValueError(f"{path}: a parameter without corner_factor, so its spread is unknown: {line!r}")
        lines.append(line.replace("corner_factor", f"{abs(factor):.6g}"))
    if not lines:
        raise ValueError(f"{path} holds no parameters")
    return lines


def with_factors(header, res_factor=None, cap_factor=None, kit=None):
    """A corner header whose resistor or capacitor parameter file is replaced by the kit's parameters
    at that factor. A .param line after the kit's model files leaves the models at the file's value,
    so the lines must stand where the file stood."""
    for kind, factor in (("res", res_factor), ("cap", cap_factor)):
        if factor is None:
            continue
        pattern = re.compile(rf"^\.include\s+[\"']?\S*parameters_{kind}_(?:nom|high|low)\.spice[\"']?\s*$", re.M | re.I)
        found = pattern.findall(header)
        if len(found) != 1:
            raise ValueError(f"the header includes {len(found)} {kind} parameter files, not one")
        lines = "\n".join(passive_lines(kind, factor, kit))
        header = pattern.sub(lambda _: lines, header)
    return header
