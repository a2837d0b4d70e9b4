#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_agreement.py   model against transistors on eight DC inputs
# ----------------------------------------------------------------------------
"""Converts the converter bench's eight inputs on transistors and with the
model, whose parameters are simulated in the same run, and prints the
largest code difference.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import linearity  # noqa: E402
import model  # noqa: E402


def transistor_codes(workdir):
    """Runs benches/converter.sp and returns its (volts, code) points."""
    path = os.path.join(workdir, "codes.txt")
    if os.path.exists(path):
        os.remove(path)
    model.run_deck("benches/converter.sp", "converter", workdir, [])
    with open(path) as handle:
        return linearity.read_points(handle.read())


def code_differences(transistor, modelled):
    if len(transistor) != len(modelled):
        raise model.BenchError(f"{len(transistor)} transistor codes against {len(modelled)} model codes")
    return [code_model - code for (_, code), code_model in zip(transistor, modelled)]


def main():
    import run_model

    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    seed = model.seed_of_run()
    try:
        params = model.block_parameters(workdir)
        path = os.path.join(workdir, "model.params")
        model.write_parameters(path, params, model.corner_comment())

        points = transistor_codes(workdir)
        inputs = os.path.join(workdir, "inputs.txt")
        with open(inputs, "w") as handle:
            handle.writelines(f"{volts:.6f}\n" for volts, _ in points)
        modelled = run_model.run("dc", path, seed, os.path.join(workdir, "model_codes.txt"), inputs)
        differences = code_differences(points, modelled)
    except (KeyError, OSError, ValueError, model.BenchError, run_model.ModelError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1

    for line in model.describe(params):
        print(line)
    for (volts, code), code_model in zip(points, modelled):
        print(f"# input {volts:+.4f} V  transistors {code:4d}  model {code_model:4d}")
    print(f"code_error_lsb = {max(abs(d) for d in differences)}")
    print(f"cpu_s = {model.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
