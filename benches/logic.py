#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py   SAR logic testbench and reset test in Icarus
# ----------------------------------------------------------------------------
"""Builds and runs model/logic_tb.sv and model/reset_tb.sv from the sources
and the kit's Verilog cells.

Prints failures and checks of the self-checking testbench and reset_unknowns
of the reset test. Both run the model with ideal parameters, in SIGNOFF_DIR or
else build/logic. A testbench that does not build, stops or leaves out a
figure fails the command.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import run_model  # noqa: E402

SOURCES = [os.path.join(ROOT, "rtl", "sar_logic.sv"),
           os.path.join(ROOT, "model", "sar_adc_model.sv")]
PARAMS = os.path.join(ROOT, "tests", "cases", "model_ideal.params")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\d+)\s*$")
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")


def simulate(top, workdir, names):
    image = os.path.join(workdir, f"{top}.vvp")
    log = os.path.join(workdir, f"{top}.log")
    build = subprocess.run([IVERILOG, "-g2012", "-s", top, "-o", image, *SOURCES,
                            *run_model.kit_cells(), os.path.join(ROOT, "model", f"{top}.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed on {top}:\n{run_model.compiler_messages(build)}")

    run = subprocess.run([VVP, "-n", image, f"+params={PARAMS}", "+seed=1"],
                         capture_output=True, text=True, cwd=workdir)
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
        raise RuntimeError(f"{top} stopped (exit {run.returncode}), see {log}")

    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
        elif line.startswith(("FAIL", "UNKNOWN")):
            print(f"# {top}: {line}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"{top} printed no {', '.join(missing)}, see {log}")
    return figures


def main():
    workdir = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic")))
    os.makedirs(workdir, exist_ok=True)
    try:
        bench = simulate("logic_tb", workdir, ["checks", "failures"])
        reset = simulate("reset_tb", workdir, ["reset_unknowns"])
    except (OSError, RuntimeError, run_model.ModelError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {bench['failures']}")
    print(f"checks = {bench['checks']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
