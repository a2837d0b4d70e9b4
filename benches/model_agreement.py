#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_agreement.py   model against transistors near eight transitions
# ----------------------------------------------------------------------------
"""Converts eight DC inputs on transistors and with the model, whose
parameters are simulated in the same run, and prints the largest code
difference.

Each of the converter bench's eight inputs is moved, by at most 1.5 LSB, to
a quarter LSB above or below the nearest transition of the model without
noise, alternately. A model whose transitions sit a quarter LSB or more away
from the transistors' then changes codes there. The run prints the codes of
the model with and without noise, and the ranges of comparator offset and of
DAC gain over which the noiseless model gives exactly the transistors' codes.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import deck  # noqa: E402
import linearity  # noqa: E402
import model  # noqa: E402

POINTS = 8
NOMINAL = [-0.76 + k * 0.2171 for k in range(POINTS)]
LSB = linearity.LSB_VOLTS

# transition search and input placement, in LSB
GRID_STEP = 1 / 32
GRID_SPAN = 40
NEAR = 0.25

# ranges that agree
OFFSET_STEP = 0.05e-3
OFFSET_SPAN = 40
GAIN_STEP = 0.25e-3
GAIN_SPAN = 20


# ============================================================================
# Inputs
# ============================================================================

def grid(centre):
    return [centre + j * GRID_STEP * LSB for j in range(-GRID_SPAN, GRID_SPAN + 1)]


def nearest_transition(centre, codes):
    """Input midway between the two grid points, nearest the centre, whose
    codes differ."""
    points = grid(centre)
    steps = [0.5 * (points[j] + points[j + 1])
             for j in range(len(points) - 1) if codes[j] != codes[j + 1]]
    if not steps:
        raise model.BenchError(f"no transition within {GRID_SPAN * GRID_STEP:g} LSB of {centre:+.4f} V")
    return min(steps, key=lambda volts: abs(volts - centre))


def placed_inputs(transitions):
    """A quarter LSB above the first transition, below the second, and so on."""
    return [volts + (NEAR if k % 2 == 0 else -NEAR) * LSB for k, volts in enumerate(transitions)]


def vin_function(inputs):
    """Body of the converter deck's vin(k) for these inputs."""
    expression = f"{inputs[-1]!r}"
    for k in reversed(range(len(inputs) - 1)):
        expression = f"k < {k + 0.5} ? {inputs[k]!r} : ({expression})"
    return f"(k) {{{expression}}}"


# ============================================================================
# Codes
# ============================================================================

def transistor_codes(workdir, inputs):
    """Runs benches/converter.sp on the inputs and returns its eight codes."""
    path = os.path.join(workdir, "codes.txt")
    if os.path.exists(path):
        os.remove(path)
    deck.run("benches/converter.sp", "converter", workdir, [],
             functions={"vin": vin_function(inputs)})
    with open(path) as handle:
        points = linearity.read_points(handle.read())
    if len(points) != len(inputs):
        raise model.BenchError(f"{len(points)} transistor codes for {len(inputs)} inputs")
    return [code for _, code in points]


def noiseless(params):
    """The parameters without comparator noise and without kT/C."""
    return dict(params, noise_v=0.0, stored_noise_v=0.0, temp_k=0.0)


def code_differences(transistor, modelled):
    if len(transistor) != POINTS or len(modelled) != POINTS:
        raise model.BenchError(f"{len(transistor)} transistor codes against {len(modelled)} "
                               f"model codes, {POINTS} expected")
    return [code_model - code for code, code_model in zip(transistor, modelled)]


def agreeing(shifts, inputs, codes, transistor):
    """Shifts whose block of len(inputs) codes equals the transistors'."""
    count = len(inputs)
    return [shift for index, shift in enumerate(shifts)
            if codes[index * count:(index + 1) * count] == transistor]


# ============================================================================
# Comparison
# ============================================================================

class Model:
    """The model's DC runs with one parameter file."""

    def __init__(self, run_model, workdir, path, seed, name):
        self.run_model = run_model
        self.workdir = workdir
        self.path = path
        self.seed = seed
        self.name = name
        self.runs = 0

    def __call__(self, inputs):
        self.runs += 1
        stem = os.path.join(self.workdir, f"{self.name}_{self.runs}")
        with open(stem + "_inputs.txt", "w") as handle:
            handle.writelines(f"{volts!r}\n" for volts in inputs)
        return self.run_model.run("dc", self.path, self.seed, stem + "_codes.txt", stem + "_inputs.txt")


def write_noiseless(workdir, params):
    path = os.path.join(workdir, "model_noiseless.params")
    with open(path, "w") as handle:
        handle.write("# the run's parameters without noise and kT/C\n")
        for name in model.PARAMETER_NAMES:
            handle.write(f"{name:<15} {noiseless(params)[name]:.10g}\n")
    return path


def agreement(offset, quiet, noisy, transistors):
    """Inputs, codes and agreeing ranges.

    quiet and noisy convert a list of inputs with the model without and
    with noise, and transistors converts the eight placed inputs.
    """
    size = 2 * GRID_SPAN + 1
    codes = quiet([volts for centre in NOMINAL for volts in grid(centre)])
    transitions = [nearest_transition(centre, codes[k * size:(k + 1) * size])
                   for k, centre in enumerate(NOMINAL)]
    inputs = placed_inputs(transitions)
    transistor = transistors(inputs)
    result = {
        "transitions": transitions,
        "inputs": inputs,
        "transistor": transistor,
        "model": noisy(inputs),
        "noiseless": quiet(inputs),
    }
    code_differences(transistor, result["model"])
    code_differences(transistor, result["noiseless"])

    # An offset shift equals an input shift, and a gain scale an input scale.
    shifts = [j * OFFSET_STEP for j in range(-OFFSET_SPAN, OFFSET_SPAN + 1)]
    result["offsets"] = [offset + shift for shift in agreeing(
        shifts, inputs, quiet([volts - shift for shift in shifts for volts in inputs]), transistor)]
    scales = [1.0 + j * GAIN_STEP for j in range(-GAIN_SPAN, GAIN_SPAN + 1)]
    result["gains"] = agreeing(
        scales, inputs,
        quiet([(volts - offset) / scale + offset for scale in scales for volts in inputs]),
        transistor)
    return result


def largest_difference(result, name):
    return max(abs(code - ours) for code, ours in zip(result["transistor"], result[name]))


def report(result):
    lines = []
    for k, volts in enumerate(result["inputs"]):
        lines.append(f"# input {volts:+.6f} V (transition {result['transitions'][k]:+.6f} V)  "
                     f"transistors {result['transistor'][k]:4d}  model {result['model'][k]:4d}  "
                     f"noiseless {result['noiseless'][k]:4d}")
    if result["offsets"]:
        lines.append(f"offset_agree_low_mv = {min(result['offsets']) * 1e3:.3f}")
        lines.append(f"offset_agree_high_mv = {max(result['offsets']) * 1e3:.3f}")
    else:
        lines.append(f"# no comparator offset within {OFFSET_SPAN * OFFSET_STEP * 1e3:g} mV "
                     f"of the simulated one gives the transistors' codes")
    if result["gains"]:
        lines.append(f"gain_agree_low_pct = {(min(result['gains']) - 1.0) * 100:.3f}")
        lines.append(f"gain_agree_high_pct = {(max(result['gains']) - 1.0) * 100:.3f}")
    else:
        lines.append(f"# no DAC gain within {GAIN_SPAN * GAIN_STEP * 100:g}% of the simulated "
                     f"one gives the transistors' codes")
    lines.append(f"noiseless_code_error_lsb = {largest_difference(result, 'noiseless')}")
    lines.append(f"code_error_lsb = {largest_difference(result, 'model')}")
    return lines


# ============================================================================
# Main
# ============================================================================

def main():
    import run_model

    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    seed = model.seed_of_run()
    try:
        params = model.block_parameters(workdir)
        path = os.path.join(workdir, "model.params")
        model.write_parameters(path, params, model.corner_comment())
        noisy = Model(run_model, workdir, path, seed, "model")
        quiet = Model(run_model, workdir, write_noiseless(workdir, params), seed, "noiseless")
        result = agreement(params["offset_v"], quiet, noisy,
                           lambda inputs: transistor_codes(workdir, inputs))
    except (KeyError, OSError, ValueError, deck.DeckError, run_model.ModelError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1

    for line in model.describe(params) + report(result):
        print(line)
    print(f"cpu_s = {model.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
