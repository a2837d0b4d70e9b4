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
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOGIC_REPORT = os.path.join(ROOT, "build", "flow", "sar_logic", "power.rpt")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run_deck(workdir):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(os.path.join(ROOT, "benches", "power.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    deck = os.path.join(workdir, "power_run.sp")
    with open(deck, "w") as handle:
        handle.write("* power run\n")
        handle.write(f".include {header}\n.include {netlist}\n")
        handle.write(body.replace(".include circuits/", f".include {ROOT}/circuits/"))
    run = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, "power_run.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if run.returncode != 0 or "analog_uw" not in figures:
        raise RuntimeError(f"power deck failed (exit {run.returncode}), see power_run.log")
    return figures["analog_uw"]


def logic_power_uw(path):
    if not os.path.exists(path):
        raise RuntimeError(f"no routed power report of the logic at {os.path.relpath(path, ROOT)}")
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == "Total" and len(fields) >= 5:
                return 1e6 * float(fields[4])
    raise RuntimeError(f"no Total line in {path}")


def main():
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        analog = run_deck(workdir)
        print(f"analog_power_uw = {analog:.2f}")
        logic = logic_power_uw(LOGIC_REPORT)
    except (KeyError, OSError, RuntimeError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print(f"logic_power_uw = {logic:.2f}")
    print(f"power_uw = {analog + logic:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
