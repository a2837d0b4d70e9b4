#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# midscale_carry.py   width of code 512 on transistors
# ----------------------------------------------------------------------------
"""Finds the input thresholds of codes 511 to 512 and 512 to 513 at typical.

Each round runs benches/midscale.sp once for each threshold, four
back-to-back conversions at inputs spread over the threshold's bracket, and
narrows the bracket to the two neighbouring inputs whose codes lie on either
side. The first round includes the bracket's ends, so that the threshold is
known to lie inside; later rounds place their inputs inside it and cut it to
a fifth. The search stops after a fixed number of rounds.
"""

import argparse
import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "mk/midscale.toml"
BENCH = "midscale"
LSB_VOLTS = 0.8 * 2 / 1024
POINTS = 4
ROUNDS = 3
ROUNDING = 1e-12

# code below each threshold, and its starting bracket in LSB
THRESHOLDS = {511: (-2.0, 1.0), 512: (-0.5, 2.5)}


class SearchError(ValueError):
    pass


# ============================================================================
# Bracket
# ============================================================================

def first_inputs(low, high):
    """The bracket's ends and two inputs between them, volts."""
    step = (high - low) / (POINTS - 1)
    return [low + index * step for index in range(POINTS - 1)] + [high]


def inner_inputs(low, high):
    """Four inputs that cut the bracket into five equal parts, volts."""
    step = (high - low) / (POINTS + 1)
    return [low + index * step for index in range(1, POINTS + 1)]


def narrow(low, high, points, below, first):
    """New bracket from (input, code) points around the threshold above code
    below. In the first round the bracket's ends must be among the points
    and lie on either side of the threshold."""
    points = sorted(points)
    if first:
        if points[0][1] > below:
            raise SearchError(f"code {points[0][1]} at {points[0][0]:.6g} V is already above {below}")
        if points[-1][1] <= below:
            raise SearchError(f"code {points[-1][1]} at {points[-1][0]:.6g} V is still at or below {below}")
    new_low, new_high = low, high
    for volts, code in points:
        if not low - ROUNDING <= volts <= high + ROUNDING:
            raise SearchError(f"input {volts:.6g} V lies outside the bracket")
        if code <= below:
            new_low = max(new_low, volts)
    for volts, code in points:
        if code > below and volts > new_low:
            new_high = min(new_high, volts)
    misplaced = [(volts, code) for volts, code in points
                 if (volts <= new_low and code > below) or (volts >= new_high and code <= below)]
    if misplaced:
        raise SearchError(f"codes not monotonic around {below}: {points}")
    return new_low, new_high


# ============================================================================
# Runs
# ============================================================================

def read_codes(text):
    """Lines of 'volts code' written by the deck."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise SearchError(f"line {number}: expected 'volts code', got {line!r}")
        try:
            volts = float(fields[0])
            code = float(fields[1])
        except ValueError:
            raise SearchError(f"line {number}: not numbers: {line!r}") from None
        if code != int(code) or not 0 <= code <= 1023:
            raise SearchError(f"line {number}: {fields[1]} is not a code")
        points.append((volts, int(code)))
    if len(points) != POINTS:
        raise SearchError(f"{len(points)} codes, expected {POINTS}")
    return points


def run_round(number, inputs, out):
    """One run of the deck for each threshold, both at once."""
    folder = os.path.join(out, f"round{number}")
    results = {}
    jobs = []
    for below, volts in inputs.items():
        step = volts[1] - volts[0]
        target = os.path.join(folder, str(below))
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt",
                   "--at", f"vfirst={volts[0]:.9g}", "--at", f"vstep={step:.9g}",
                   "--out", target]
        log = open(os.path.join(out, f"round{number}_{below}.log"), "w")
        jobs.append((below, target, subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log))
    for below, target, job, log in jobs:
        status = job.wait()
        log.close()
        if status != 0:
            raise SearchError(f"round {number}, threshold above {below}: signoff sim exit {status}")
        found = glob.glob(os.path.join(target, "**", "codes.txt"), recursive=True)
        if len(found) != 1:
            raise SearchError(f"round {number}, threshold above {below}: {len(found)} codes files")
        with open(found[0]) as handle:
            points = read_codes(handle.read())
        # the deck echoes its inputs to about six digits
        for (volts, _), wanted in zip(points, inputs[below]):
            if abs(volts - wanted) > 1e-7:
                raise SearchError(f"round {number}: deck converted {volts} V for {wanted} V")
        results[below] = [(wanted, code) for (_, code), wanted in zip(points, inputs[below])]
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "midscale"))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    brackets = {below: (low * LSB_VOLTS, high * LSB_VOLTS) for below, (low, high) in THRESHOLDS.items()}
    try:
        for number in range(1, ROUNDS + 1):
            first = number == 1
            inputs = {below: (first_inputs if first else inner_inputs)(*bracket)
                      for below, bracket in brackets.items()}
            results = run_round(number, inputs, args.out)
            for below, points in results.items():
                brackets[below] = narrow(*brackets[below], points, below, first)
                codes = " ".join(f"{volts * 1e3:.4f}:{code}" for volts, code in points)
                low, high = brackets[below]
                print(f"# round {number}, {below} to {below + 1}: {codes} (mV:code), "
                      f"bracket {low * 1e3:.4f} to {high * 1e3:.4f} mV")
    except (OSError, SearchError) as error:
        print(f"midscale_carry: {error}", file=sys.stderr)
        return 1

    centres = {below: 0.5 * (low + high) for below, (low, high) in brackets.items()}
    resolution = max(high - low for low, high in brackets.values())
    width = (centres[512] - centres[511]) / LSB_VOLTS
    print(f"threshold_511_mv = {centres[511] * 1e3:.4f}")
    print(f"threshold_512_mv = {centres[512] * 1e3:.4f}")
    print(f"resolution_lsb = {resolution / LSB_VOLTS:.4f}")
    print(f"code_512_width_lsb = {width:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
