#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# linearity.py   integer codes against their best-fit line
# ----------------------------------------------------------------------------
"""Distance of eight converted DC inputs from their best-fit line.

Reads lines of "input_volts code". The figure inl_lsb is the largest
distance of an integer code from the least-squares line, so it holds up to
half an LSB of quantization besides the converter's own error. INL and DNL
proper come from the transition search on the model. The offset is taken
against the code centre 511.5, because the codes round down and an ideal
converter's line runs through 511.5 + vin / LSB.
"""

import math
import os
import sys

LSB_VOLTS = 0.8 * 2 / 1024
CODE_CENTRE = 511.5
POINTS = 8


class LinearityError(ValueError):
    pass


def read_points(text):
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise LinearityError(f"line {number}: expected 'volts code', got {line!r}")
        try:
            volts = float(fields[0])
            code = float(fields[1])
        except ValueError:
            raise LinearityError(f"line {number}: not a number: {line!r}") from None
        if not (math.isfinite(volts) and math.isfinite(code)):
            raise LinearityError(f"line {number}: not finite: {line!r}")
        if code != int(code) or not 0 <= code <= 1023:
            raise LinearityError(f"line {number}: code {fields[1]} is not a 10-bit integer")
        points.append((volts, int(code)))
    if len(points) != POINTS:
        raise LinearityError(f"{len(points)} points, exactly {POINTS} needed")
    if len({volts for volts, _ in points}) < 2:
        raise LinearityError("all inputs are equal, no line can be fitted")
    return points


def best_fit(points):
    """Least-squares line code = intercept + slope * volts."""
    count = len(points)
    mean_v = sum(v for v, _ in points) / count
    mean_c = sum(c for _, c in points) / count
    spread = sum((v - mean_v) ** 2 for v, _ in points)
    slope = sum((v - mean_v) * (c - mean_c) for v, c in points) / spread
    return mean_c - slope * mean_v, slope


def linearity(points):
    intercept, slope = best_fit(points)
    errors = [c - (intercept + slope * v) for v, c in points]
    worst = max(errors, key=abs)
    return {
        "inl_lsb": abs(worst),
        "inl_signed_lsb": worst,
        "offset_lsb": intercept - CODE_CENTRE,
        "gain_error_pct": 100.0 * (slope * LSB_VOLTS - 1.0),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: linearity.py FILE (or SIGNOFF_DIR/codes.txt)", file=sys.stderr)
        return 2
    path = argv[1]
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ and not os.path.exists(path):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        with open(path) as handle:
            points = read_points(handle.read())
        result = linearity(points)
    except (OSError, LinearityError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for volts, code in points:
        print(f"# input {volts:+.4f} V  code {code}")
    print(f"offset_lsb = {result['offset_lsb']:.3f}")
    print(f"gain_error_pct = {result['gain_error_pct']:.3f}")
    print(f"inl_lsb = {result['inl_lsb']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
