#!/usr/bin/env python3
"""The supply term of the trimmed centre by cause: the error and noise model with its block runs at
1.62, 1.8 and 1.98 V, each effect moved in turn from its 1.8 V value to the supply end."""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sweep  # noqa: E402
from model import cascade  # noqa: E402

SUPPLIES = (1.62, 1.98)
NOMINAL_V = 1.8

# the passive corner of each process and the code that its trim uses at 27 C and 1.8 V
PROCESSES = {"tt": (0.0, 18), "ss": (1.0, 26), "ff": (-1.0, 8)}

# one effect after another, as in the model bench's allocation
EFFECTS = ("resistor", "capacitor", "buffer gain", "parasitics")


def shares(fc, room, end, code):
    """Log shares in % of the move from room to end blocks, one effect at a time, and their sum."""
    found, previous = [], fc(cascade.Parts(room, room, room, room, code=code))
    for count, label in enumerate(EFFECTS, start=1):
        mix = [end] * count + [room] * (len(EFFECTS) - count)
        value = fc(cascade.Parts(*mix, code=code))
        found.append((label, 100 * math.log(value / previous)))
        previous = value
    return found, sum(share for _, share in found)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", action="append", choices=sorted(PROCESSES), help="default: all three")
    parser.add_argument("--temp", type=float, action="append", help="default: 27 C")
    args = parser.parse_args()
    processes = args.process or list(PROCESSES)
    temps = args.temp or [27.0]

    circuit = sweep.read_circuit()
    sets = [sweep.BlockSet(process, PROCESSES[process][0], PROCESSES[process][0], temp, vdd)
            for process in processes for temp in temps for vdd in (SUPPLIES[0], NOMINAL_V, SUPPLIES[1])]
    sweep.run_blocks(sets, circuit, reuse=True)

    for process in processes:
        factor, code = PROCESSES[process]
        freq = sweep.code_freq(code)

        def fc(parts):
            return cascade.centre(cascade.build(circuit, parts), freq, circuit.source_ohm)["fc_mhz"]

        for temp in temps:
            room = sweep.BlockSet(process, factor, factor, temp, NOMINAL_V).read()
            for vdd in SUPPLIES:
                end = sweep.BlockSet(process, factor, factor, temp, vdd).read()
                found, total = shares(fc, room, end, code)
                gbw = {section: 100 * (end.buffers[section].fit.unity_hz / room.buffers[section].fit.unity_hz - 1)
                       for section in cascade.SECTIONS}
                print(f"{process} {temp:g} C code {code}, {vdd:g} V against {NOMINAL_V:g} V: {total:+.3f}% ("
                      + ", ".join(f"{label} {share:+.3f}" for label, share in found)
                      + "); buffer unity gain " + ", ".join(f"{section} {value:+.2f}%" for section, value in gbw.items()))


if __name__ == "__main__":
    main()
