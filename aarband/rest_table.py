"""The trim's table: the conductance of a unit at rest against the code, from the tuning deck at tt.

The servo holds the replica, which carries a few hundred millivolts, at the string's ratio. The filter's
units sit at rest, and at low codes their small-signal conductance falls away from the replica's, so
the trim steps along what the units themselves conduct.
"""

import math
import re
import sys

CODES = 32
LINE = re.compile(r"^rest\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read(path):
    conductance = {}
    for line in open(path).read().splitlines():
        if not line.startswith("rest"):
            continue
        found = LINE.match(line)
        if not found:
            raise ValueError(f"{path}: unparsed line {line!r}")
        try:
            code, value = float(found.group(1)), float(found.group(2))
        except ValueError:
            raise ValueError(f"{path}: non-numeric values in {line!r}") from None
        if code != int(code) or not 0 <= code < CODES:
            raise ValueError(f"{path}: code {found.group(1)} out of range")
        if int(code) in conductance:
            raise ValueError(f"{path}: code {int(code)} given twice")
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{path}: conductance {value!r} at code {int(code)}")
        conductance[int(code)] = value
    missing = [code for code in range(CODES) if code not in conductance]
    if missing:
        raise ValueError(f"{path}: no conductance for codes {missing}")
    table = [conductance[code] for code in range(CODES)]
    if any(high <= low for low, high in zip(table, table[1:])):
        raise ValueError(f"{path}: the conductance does not rise with the code")
    return table


def write(table, path):
    lines = ['"""Conductance in uS of a unit at rest against the trim code, at tt, 27 C and 1.8 V.',
             "",
             "Written by aarband/rest_table.py from benches/blocks/tuning_codes.sp; do not edit.\"\"\"",
             "",
             "RATIOS = ("]
    lines += [f"    {value:.4f}," for value in table]
    lines += [")", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python3 -m aarband.rest_table TUNING_CODES_LOG OUTPUT")
    try:
        table = read(argv[0])
    except (OSError, ValueError) as error:
        sys.exit(f"rest table: {error}")
    write(table, argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
