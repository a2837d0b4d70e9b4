#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py   slack, violations, derate and power of the routed logic
# ----------------------------------------------------------------------------
"""Times the routed SAR logic that `make` leaves in build/flow/sar_logic.

OpenROAD reads the final database and its extracted parasitics with the slow
and fast libraries and the committed constraints, and runs the router's DRC
and the antenna check on it (benches/flow.tcl). The worst slack of each kind
over both corners, the clock gate's enable included, the violation count and
the smaller of the late and early derates are printed. The derates come from
float arrival times, so they are given to 0.01 %. The slower PD to PDA delay
of the two corners and the totals of the flow's power reports at typical, at
1 MS/s and in SLEEP, are printed as well.
"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = os.path.join(ROOT, "build", "flow", "sar_logic", "results", "ihp-sg13g2", "sar_logic", "base")
SDC = os.path.join(ROOT, "flow", "sar_logic", "constraint.sdc")
SCRIPT = os.path.join(ROOT, "benches", "flow.tcl")
ACTIVE_REPORT = os.path.join(ROOT, "build", "flow", "sar_logic", "power.rpt")
SLEEP_REPORT = os.path.join(ROOT, "build", "flow", "sar_logic", "sleep_power.rpt")
CORNERS = ("slow", "fast")
LINE = re.compile(r"^flow: (\w+)(?: (\w+))? (\S+)$")


class FlowError(ValueError):
    pass


def read_timer(text):
    """Values of the 'flow:' lines, keyed by (name, corner or None)."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("flow:"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise FlowError(f"unparsed line {line!r}")
        name, corner, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise FlowError(f"not a number: {line!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"not finite: {line!r}")
        key = (name, corner)
        if key in values:
            raise FlowError(f"repeated line {line!r}")
        values[key] = value

    expected = [("unrouted", None), ("antenna_nets", None)]
    for corner in CORNERS:
        expected += [(name, corner) for name in ("setup", "hold", "derate_late", "derate_early",
                                                 "gate_setup", "gate_hold", "pd_to_pda")]
    missing = [" ".join(filter(None, key)) for key in expected if key not in values]
    if missing:
        raise FlowError("missing " + ", ".join(missing))
    return values


def read_power(text):
    """Total power in uW from an OpenSTA power report, which is in watts."""
    unit_seen = False
    for line in text.splitlines():
        fields = line.split()
        if "(Watts)" in fields:
            unit_seen = True
        if not fields or fields[0] != "Total":
            continue
        if not unit_seen:
            raise FlowError("the power report gives no unit ahead of its Total line")
        try:
            internal, switching, leakage, total = (float(field) for field in fields[1:5])
        except ValueError:
            raise FlowError(f"unparsed Total line {line!r}") from None
        parts = internal + switching + leakage
        if not all(math.isfinite(value) for value in (parts, total)) or total <= 0.0:
            raise FlowError(f"Total line out of range: {line!r}")
        if abs(parts - total) > 0.01 * total:
            raise FlowError(f"Total line does not add up: {line!r}")
        return 1e6 * total
    raise FlowError("no Total line in the power report")


def report_power(path):
    if not os.path.exists(path):
        raise FlowError(f"no {os.path.relpath(path, ROOT)}, run make first")
    with open(path) as handle:
        try:
            return read_power(handle.read())
        except FlowError as error:
            raise FlowError(f"{os.path.relpath(path, ROOT)}: {error}") from None


def count_drc(text):
    """Violations in a report of the detailed router's DRC."""
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def figures(values, drc_count):
    for key in (("unrouted", None), ("antenna_nets", None)):
        if values[key] < 0 or values[key] != int(values[key]):
            raise FlowError(f"{key[0]} is not a count: {values[key]}")
    derates = []
    for corner in CORNERS:
        derates.append(100.0 * (values[("derate_late", corner)] - 1.0))
        derates.append(100.0 * (1.0 - values[("derate_early", corner)]))
    return {
        "setup_slack_ns": min(values[(name, corner)] for name in ("setup", "gate_setup")
                              for corner in CORNERS),
        "hold_slack_ns": min(values[(name, corner)] for name in ("hold", "gate_hold")
                             for corner in CORNERS),
        "violations": int(values[("unrouted", None)] + values[("antenna_nets", None)]) + drc_count,
        "derate_pct": min(derates),
        "pd_to_pda_ns": max(values[("pd_to_pda", corner)] for corner in CORNERS),
    }


def run_timer(workdir):
    for name in ("6_final.odb", "6_final.spef"):
        if not os.path.exists(os.path.join(RESULTS, name)):
            raise FlowError(f"no {name} in {os.path.relpath(RESULTS, ROOT)}, run make first")
    drc_report = os.path.join(workdir, "flow_drc.rpt")
    if os.path.exists(drc_report):
        os.remove(drc_report)
    environment = dict(os.environ, FLOW_RESULTS=RESULTS, FLOW_SDC=SDC, FLOW_DRC_REPORT=drc_report)
    run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", SCRIPT],
                         cwd=workdir, env=environment, capture_output=True, text=True)
    with open(os.path.join(workdir, "flow_timer.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"openroad failed (exit {run.returncode}), see flow_timer.log")
    if not os.path.exists(drc_report):
        raise FlowError("the DRC check wrote no report")
    with open(drc_report) as handle:
        drc_count = count_drc(handle.read())
    return read_timer(run.stdout), drc_count


def main():
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        values, drc_count = run_timer(workdir)
        result = figures(values, drc_count)
        active = report_power(ACTIVE_REPORT)
        sleep = report_power(SLEEP_REPORT)
    except (OSError, FlowError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"# {corner}: setup {values[('setup', corner)]:.3f} ns, hold {values[('hold', corner)]:.3f} ns, "
              f"clock gate setup {values[('gate_setup', corner)]:.3f} ns, "
              f"hold {values[('gate_hold', corner)]:.3f} ns, PD to PDA {values[('pd_to_pda', corner)]:.3f} ns")
    print(f"# routing DRC {drc_count}, antenna nets {int(values[('antenna_nets', None)])}, "
          f"unrouted {int(values[('unrouted', None)])}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"violations = {result['violations']}")
    print(f"derate_pct = {result['derate_pct']:.2f}")
    print(f"pd_to_pda_ns = {result['pd_to_pda_ns']:.3f}")
    print(f"active_power_uw = {active:.2f}")
    print(f"sleep_power_uw = {sleep:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
