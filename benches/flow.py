#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py   slack, violations and derate of the routed logic
# ----------------------------------------------------------------------------
"""Times the routed SAR logic that `make` leaves in build/flow/sar_logic.

OpenROAD reads the final database and its extracted parasitics with the slow
and fast libraries and the committed constraints, and runs the router's DRC
and the antenna check on it (benches/flow.tcl). The worst slack of each kind
over both corners, the violation count and the smaller of the late and early
derates are printed. The derates come from float arrival times, so they are
given to 0.01 %.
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
        expected += [(name, corner) for name in ("setup", "hold", "derate_late", "derate_early")]
    missing = [" ".join(filter(None, key)) for key in expected if key not in values]
    if missing:
        raise FlowError("missing " + ", ".join(missing))
    return values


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
        "setup_slack_ns": min(values[("setup", corner)] for corner in CORNERS),
        "hold_slack_ns": min(values[("hold", corner)] for corner in CORNERS),
        "violations": int(values[("unrouted", None)] + values[("antenna_nets", None)]) + drc_count,
        "derate_pct": min(derates),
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
    except (OSError, FlowError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"# {corner}: setup {values[('setup', corner)]:.3f} ns, hold {values[('hold', corner)]:.3f} ns")
    print(f"# routing DRC {drc_count}, antenna nets {int(values[('antenna_nets', None)])}, "
          f"unrouted {int(values[('unrouted', None)])}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"violations = {result['violations']}")
    print(f"derate_pct = {result['derate_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
