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
import sys

import deck

ECHO = re.compile(r"^frame |stopped")
PRINTED = ["wrong_bits", "edge_code", "edge_vmax", "edge_margin_mv", "edge_topp_max", "edge_topn_min"]


def run_stage(workdir, stage, settings, needed):
    return deck.run("benches/tester.sp", f"tester_stage{stage}", workdir, needed,
                    settings=dict(stage=stage, **settings), echo=ECHO)


def main():
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        codes = run_stage(workdir, 1, {}, ["code_pos", "code_neg"])
        settings = {"cpos": int(codes["code_pos"]), "cneg": int(codes["code_neg"])}
        frames = run_stage(workdir, 2, settings, PRINTED)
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
