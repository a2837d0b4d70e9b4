#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tester.py   tester mode on transistors, two ngspice runs
# ----------------------------------------------------------------------------
"""Runs benches/tester.sp twice with the sign-off header and netlist.

The first run converts +0.4 V and -0.4 V, and the second holds each converted
code and the code above it in tester mode. The logic is co-simulated through
d_cosim, which cannot be restarted inside one ngspice session.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "tester.sp")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
PRINTED = ["wrong_bits", "edge_code", "edge_vmax", "edge_margin_mv", "edge_topp_max", "edge_topn_min"]


def run_stage(workdir, stage, settings):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(DECK) as handle:
        body = handle.read().split("\n", 1)[1]
    name = f"tester_stage{stage}"
    deck = os.path.join(workdir, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(f"* tester stage {stage}\n")
        handle.write(f".include {header}\n.include {netlist}\n")
        handle.write(".control\n")
        handle.write(f"set stage = {stage}\n")
        for key, value in settings.items():
            handle.write(f"set {key} = {value}\n")
        handle.write(".endc\n")
        handle.write(body.replace(".include circuits/", f".include {ROOT}/circuits/"))
    run = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, name + ".log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.startswith("frame ") or "stopped" in line:
            print(line)
    if run.returncode != 0:
        raise RuntimeError(f"stage {stage} failed (exit {run.returncode}), see {name}.log")
    return figures


def require(figures, names, stage):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"stage {stage} printed no {', '.join(missing)}")


def main():
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        codes = run_stage(workdir, 1, {})
        require(codes, ["code_pos", "code_neg"], 1)
        settings = {"cpos": int(codes["code_pos"]), "cneg": int(codes["code_neg"])}
        frames = run_stage(workdir, 2, settings)
        require(frames, PRINTED, 2)
    except (KeyError, OSError, RuntimeError) as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1
    print(f"code_pos = {settings['cpos']}")
    print(f"code_neg = {settings['cneg']}")
    for name in PRINTED:
        print(f"{name} = {frames[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
