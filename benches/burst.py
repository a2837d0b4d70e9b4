#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# burst.py   burst codes, sleep current and burst energy
# ----------------------------------------------------------------------------
"""Figures of a burst of two from sleep, read from burst.txt of the run.

The energy of a burst of 16 counts one wake, the first frame, 15 frames
like the second and the clock back to sleep, each at its own analog power,
and the routed logic's active power throughout. The logic's clock runs
through the wake, so its active power there is an upper bound. Both power
reports of the logic come from the typical library and are used at every
corner. Without them no energy or sleep power is printed and the command
fails.
"""

import math
import os
import sys

import power

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SLEEP_REPORT = os.path.join(ROOT, "build", "flow", "sar_logic", "sleep_power.rpt")

REFP_VOLTS = 0.8
BURST_LENGTH = 16
STATES = ["wake", "first", "second", "tail", "sleep"]
SUPPLIES = ["vdd", "ref", "pin", "dvdd"]
NEEDED = (["ready_ns", "code_first", "code_second", "vdd_v"]
          + [f"{state}_{supply}_ua" for state in STATES for supply in SUPPLIES]
          + [f"{state}_ns" for state in STATES])


class BurstError(ValueError):
    pass


# ============================================================================
# Input
# ============================================================================

def read_figures(text):
    """Lines of "name = number", each name once, all of NEEDED present."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.isidentifier():
            raise BurstError(f"line {number}: expected 'name = number', got {line!r}")
        try:
            figure = float(value)
        except ValueError:
            raise BurstError(f"line {number}: not a number: {line!r}") from None
        if not math.isfinite(figure):
            raise BurstError(f"line {number}: not finite: {line!r}")
        if name in figures:
            raise BurstError(f"line {number}: {name} given twice")
        figures[name] = figure
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise BurstError(f"missing {', '.join(missing)}")
    for name in NEEDED:
        if name.endswith(("_ua", "_ns", "_v")) and figures[name] < 0:
            raise BurstError(f"{name} is negative")
    return figures


def code(figures, name):
    value = figures[name]
    if value != int(value) or not 0 <= value <= 1023:
        raise BurstError(f"{name} {value} is not a 10-bit code")
    return int(value)


# ============================================================================
# Figures
# ============================================================================

def first_second_lsb(figures):
    return abs(code(figures, "code_first") - code(figures, "code_second"))


def sleep_ua(figures):
    """VDD, REFP and the IBIAS source, as the power-down row counts them."""
    return sum(figures[f"sleep_{supply}_ua"] for supply in ("vdd", "ref", "pin"))


def analog_uw(figures, state):
    """VDD, REFP and the IBIAS source at VDD, as the power row counts them."""
    volts = figures["vdd_v"]
    return (volts * figures[f"{state}_vdd_ua"] + REFP_VOLTS * figures[f"{state}_ref_ua"]
            + volts * figures[f"{state}_pin_ua"])


def energy_nj(figures, logic_uw, length=BURST_LENGTH):
    """One wake, the first frame, length - 1 further frames and the tail."""
    if length < 2:
        raise BurstError(f"a burst of {length} has no second frame")
    counts = {"wake": 1, "first": 1, "second": length - 1, "tail": 1}
    picojoules = sum(count * figures[f"{state}_ns"] * 1e-3 * (analog_uw(figures, state) + logic_uw)
                     for state, count in counts.items())
    return 1e-3 * picojoules


def report_uw(path):
    try:
        return power.logic_power_uw(path)
    except (OSError, ValueError) as error:
        raise BurstError(f"{os.path.relpath(path, ROOT)}: {error}") from None


# ============================================================================
# Main
# ============================================================================

def main(argv):
    if len(argv) != 2:
        print("usage: burst.py FILE (or SIGNOFF_DIR/burst.txt)", file=sys.stderr)
        return 2
    path = argv[1]
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ and not os.path.exists(path):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        with open(path) as handle:
            figures = read_figures(handle.read())
        print(f"first_second_lsb = {first_second_lsb(figures)}")
        print(f"sleep_ua = {sleep_ua(figures):.4f}")
        for state in STATES:
            print(f"{state}_analog_uw = {analog_uw(figures, state):.3f}")
        active = report_uw(power.LOGIC_REPORT)
        print(f"logic_power_uw = {active:.2f}")
        print(f"energy16_nj = {energy_nj(figures, active):.4f}")
        asleep = report_uw(SLEEP_REPORT)
        print(f"logic_sleep_uw = {asleep:.3f}")
        print(f"sleep_uw = {analog_uw(figures, 'sleep') + asleep:.3f}")
    except (OSError, RuntimeError, BurstError) as error:
        print(f"burst: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
