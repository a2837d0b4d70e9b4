#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power.py   macro power, analog on transistors plus routed logic
# ----------------------------------------------------------------------------
"""Adds the routed logic's power to the analog power of benches/power.sp.

Runs the deck with the sign-off header and netlist, then reads the logic's
power from the flow's report. Without that report no total is printed and
the command fails, because an analog-only figure is not the macro's power.
"""

import os
import sys

import deck
import flow

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOGIC_REPORT = os.path.join(ROOT, "build", "flow", "sar_logic", "power.rpt")


def analog_power_uw(workdir):
    figures = deck.run("benches/power.sp", "power_run", workdir, ["analog_uw"])
    return figures["analog_uw"]


def logic_power_uw(path):
    return flow.report_power(path)


def main():
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        analog = analog_power_uw(workdir)
        print(f"analog_power_uw = {analog:.2f}")
        logic = logic_power_uw(LOGIC_REPORT)
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print(f"logic_power_uw = {logic:.2f}")
    print(f"power_uw = {analog + logic:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
