import argparse
import math
import numbers
import sys

CODES = 32
MEASURED_CODE = 16
TARGET_MHZ = 3.0

# codes whose log errors differ by less than this count as a tie
TIE = 1e-12


def positive_number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return value


def checked_table(table=None):
    if table is None:
        from aarband.tapstring import ratio_table
        table = ratio_table()

    try:
        ratios = tuple(positive_number(k, "ratio") for k in table)
    except TypeError as error:
        raise ValueError(f"ratio table is not a sequence: {error}") from None

    if len(ratios) != CODES:
        raise ValueError(f"ratio table needs {CODES} values, got {len(ratios)}")
    if any(high <= low for low, high in zip(ratios, ratios[1:])):
        raise ValueError("ratio table must increase strictly with code")
    return ratios


def checked_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise ValueError(f"code must be an integer, got {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"code must lie in 0..{CODES - 1}, got {code}")
    return int(code)


def predicted_mhz(fc_measured_mhz, code, table=None):
    fc16 = positive_number(fc_measured_mhz, "measured centre frequency")
    code = checked_code(code)
    ratios = checked_table(table)
    return fc16 * ratios[code] / ratios[MEASURED_CODE]


def residual_pct(fc_measured_mhz, code, target_mhz=TARGET_MHZ, table=None):
    target = positive_number(target_mhz, "target")
    return 100.0 * (predicted_mhz(fc_measured_mhz, code, table) / target - 1.0)


def code_for(fc_measured_mhz, target_mhz=TARGET_MHZ, table=None):
    fc16 = positive_number(fc_measured_mhz, "measured centre frequency")
    target = positive_number(target_mhz, "target")
    ratios = checked_table(table)

    errors = [abs(math.log(fc16 * k / (ratios[MEASURED_CODE] * target))) for k in ratios]
    best = min(errors)
    return next(code for code, error in enumerate(errors) if error <= best + TIE)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m aarband.trim",
        description="Trim code from the centre frequency measured at code 16.")
    parser.add_argument("fc_mhz", type=float, help="measured centre frequency in MHz")
    parser.add_argument("--target", type=float, default=TARGET_MHZ, help="target in MHz")
    args = parser.parse_args(argv)

    try:
        code = code_for(args.fc_mhz, args.target)
    except ValueError as error:
        parser.error(str(error))
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
