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
        from aarband.rest_ratios import RATIOS
        table = RATIOS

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


def model_curve():
    from aarband.centre_curve import CURVE
    return CURVE


def checked_curve(curve):
    try:
        points = [(positive_number(scale, "curve scale"), positive_number(fc, "curve frequency")) for scale, fc in curve]
    except (TypeError, ValueError) as error:
        raise ValueError(f"curve must be (scale, MHz) pairs: {error}") from None
    if len(points) < 2:
        raise ValueError("curve needs at least two points")
    if any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise ValueError("curve must rise strictly in scale and frequency")
    return [math.log(scale) for scale, _ in points], [math.log(fc) for _, fc in points]


def interpolate(x, xs, ys):
    # straight lines in log terms, extended past both ends
    index = min(max(1, next((i for i, value in enumerate(xs) if value >= x), len(xs) - 1)), len(xs) - 1)
    fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
    return ys[index - 1] + fraction * (ys[index] - ys[index - 1])


def predictions(fc16, ratios, curve):
    """Centre frequency of every code, from the reading at code 16.

    Without a curve the centre scales with the ratio alone. With the model's curve the
    reading is first placed on the curve, so the part of the centre that does not scale
    with conductance (buffer bandwidth, source and load) is kept out of the step.
    """
    if curve is None:
        return [fc16 * k / ratios[MEASURED_CODE] for k in ratios]
    scales, freqs = checked_curve(curve)
    measured = interpolate(math.log(fc16), freqs, scales)
    return [math.exp(interpolate(measured + math.log(k / ratios[MEASURED_CODE]), scales, freqs)) for k in ratios]


def predicted_mhz(fc_measured_mhz, code, table=None, curve=None):
    fc16 = positive_number(fc_measured_mhz, "measured centre frequency")
    code = checked_code(code)
    return predictions(fc16, checked_table(table), curve)[code]


def residual_pct(fc_measured_mhz, code, target_mhz=TARGET_MHZ, table=None, curve=None):
    target = positive_number(target_mhz, "target")
    return 100.0 * (predicted_mhz(fc_measured_mhz, code, table, curve) / target - 1.0)


def code_for(fc_measured_mhz, target_mhz=TARGET_MHZ, table=None, curve=None):
    fc16 = positive_number(fc_measured_mhz, "measured centre frequency")
    target = positive_number(target_mhz, "target")
    ratios = checked_table(table)

    errors = [abs(math.log(fc / target)) for fc in predictions(fc16, ratios, curve)]
    best = min(errors)
    return next(code for code, error in enumerate(errors) if error <= best + TIE)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m aarband.trim",
        description="Trim code from the centre frequency measured at code 16.")
    parser.add_argument("fc_mhz", type=float, help="measured centre frequency in MHz")
    parser.add_argument("--target", type=float, default=TARGET_MHZ, help="target in MHz")
    parser.add_argument("--model", action="store_true", help="correct the step with the model's centre curve")
    args = parser.parse_args(argv)

    try:
        code = code_for(args.fc_mhz, args.target, curve=model_curve() if args.model else None)
    except ValueError as error:
        parser.error(str(error))
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
