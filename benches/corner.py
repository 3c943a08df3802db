"""Corner headers written the way signoff writes them, for block decks and runs outside signoff."""

import os
from pathlib import Path

RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}
MONTE_CARLO_OFF = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")


def combined():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"


def model_lines(process, passives, kit=None):
    """The .param and .include lines of one process and passive corner, from the kit's combined files."""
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
    return lines
