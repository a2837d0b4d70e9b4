#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_model.py   real-number model on a sine or DC inputs
# ----------------------------------------------------------------------------
"""Compiles a model testbench with Icarus and runs it.

    run_model.py sine --params FILE --seed N --out CODES
    run_model.py dc   --params FILE --seed N --out CODES [--inputs VOLTS]

The sine mode writes the 4096 codes of the -0.5 dBFS coherent sine, one a
line. The DC mode converts each input of the VOLTS file (one differential
voltage a line, default the converter bench's eight) in the converter bench's
sequence and writes "volts code" lines. The testbench is compiled next to
CODES unless --build names another folder.
"""

import argparse
import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "sar_logic.sv"),
           os.path.join(ROOT, "model", "sar_adc_model.sv")]
KIT_CELLS = ["sg13g2_udp.v", "sg13g2_stdcell.v"]
TESTBENCHES = {"sine": "sine_tb", "dc": "dc_tb"}
SINE_SAMPLES = 4096
DC_INPUTS = 8
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")


class ModelError(RuntimeError):
    pass


def kit_cells():
    """The kit's Verilog cell models, which the logic's clock gate needs."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ModelError("PDK_ROOT is not set, so the kit's Verilog cells cannot be found")
    folder = os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    paths = [os.path.join(folder, name) for name in KIT_CELLS]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise ModelError(f"no kit Verilog cells {', '.join(missing)}")
    return paths


def count_inputs(path):
    if path is None:
        return DC_INPUTS
    count = 0
    with open(path) as handle:
        for line in handle:
            if line.split("#", 1)[0].strip():
                count += 1
    return count


def compiler_messages(run):
    """What iverilog printed, less the kit cells' harmless ifnone notes."""
    lines = (run.stdout + run.stderr).splitlines()
    return "\n".join(line for line in lines if "sorry: ifnone" not in line)


def compile_bench(mode, build):
    top = TESTBENCHES[mode]
    image = os.path.join(build, f"{top}.vvp")
    command = [IVERILOG, "-g2012", "-s", top, "-o", image,
               *SOURCES, *kit_cells(), os.path.join(ROOT, "model", f"{top}.sv")]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise ModelError(f"iverilog failed on {top}:\n{compiler_messages(run)}")
    return image


def run(mode, params, seed, out, inputs=None, build=None):
    """Runs the model and returns the codes that it wrote to out."""
    if mode not in TESTBENCHES:
        raise ModelError(f"unknown mode {mode!r}")
    if not os.path.isfile(params):
        raise ModelError(f"no parameter file {params}")
    out = os.path.abspath(out)
    build = os.path.abspath(build or os.path.dirname(out))
    os.makedirs(build, exist_ok=True)
    if os.path.exists(out):
        os.remove(out)

    image = compile_bench(mode, build)
    command = [VVP, "-n", image, f"+params={os.path.abspath(params)}",
               f"+seed={int(seed)}", f"+out={out}"]
    if mode == "dc" and inputs is not None:
        command.append(f"+inputs={os.path.abspath(inputs)}")
    simulation = subprocess.run(command, capture_output=True, text=True, cwd=build)
    log = os.path.join(build, f"{TESTBENCHES[mode]}.log")
    with open(log, "w") as handle:
        handle.write(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise ModelError(f"vvp exit {simulation.returncode}, see {log}:\n{simulation.stdout}{simulation.stderr}")

    # vvp can end with status 0 after a runtime error, so the record is counted
    expected = SINE_SAMPLES if mode == "sine" else count_inputs(inputs)
    if not os.path.exists(out):
        raise ModelError(f"the model wrote no {out}, see {log}")
    with open(out) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) != expected:
        raise ModelError(f"{out} holds {len(lines)} lines, {expected} expected")
    codes = [int(line.split()[-1]) for line in lines]
    return codes


def main(argv):
    parser = argparse.ArgumentParser(description="Runs the real-number model of the SAR ADC.")
    parser.add_argument("mode", choices=sorted(TESTBENCHES))
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--seed", required=True, type=int, help="seed of the noise draws")
    parser.add_argument("--out", required=True, help="code file to write")
    parser.add_argument("--inputs", help="DC inputs, one differential voltage a line")
    parser.add_argument("--build", help="folder for the compiled testbench and its log")
    args = parser.parse_args(argv[1:])
    if args.inputs and args.mode != "dc":
        parser.error("--inputs is for the dc mode")

    try:
        codes = run(args.mode, args.params, args.seed, args.out, args.inputs, args.build)
    except (OSError, ValueError, ModelError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"run_model: {len(codes)} codes in {args.out}, "
          f"{cpu.ru_utime + cpu.ru_stime:.1f} CPU s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
