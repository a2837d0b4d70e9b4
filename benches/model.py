#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   model parameters from block simulations, then model SNDR
# ----------------------------------------------------------------------------
"""Simulates the blocks at the run's corner and mismatch sample, writes the
model's parameter file and runs the model on the coherent sine.

The DAC's gains come from benches/model_dac.sp, the comparator's threshold
from a search over frames of benches/model_offset.sp and its noise from
benches/comparator_noise.sp, each run with the sign-off header and netlist.
"""

import math
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import deck  # noqa: E402

BITS = 10
GROUPS = [str(bit) for bit in range(BITS)] + ["d"]
DEFAULT_SEED = 1

# threshold search, volts between the top plates
RESOLUTION = 0.1e-3
FIRST_STEP = 0.5e-3
MARGIN = 0.005e-3
MAX_FRAMES = 7


BenchError = deck.DeckError


# ============================================================================
# DAC
# ============================================================================

def dac_parameters(figures):
    """Gains, weights and top-plate capacitance of both arrays.

    The gain of a group is C_i / (Ctot + Cp), so the gains of all groups
    including the dummy add up to alpha.
    """
    params = {}
    for side in "pn":
        gains = [figures[f"gain_{side}_{group}"] for group in GROUPS]
        if min(gains) <= 0:
            raise BenchError(f"array {side}: a group gain is not positive")
        alpha = sum(gains)
        params[f"alpha_{side}"] = alpha
        for bit in range(BITS):
            params[f"weight_{side}_{bit}"] = gains[bit] / alpha
        params[f"ctop_{side}_f"] = figures[f"ctop_{side}_f"]
    return params


def dac_levels(params):
    """Differential DAC level of every code, in units of Vref."""
    steps = [params["alpha_p"] * params[f"weight_p_{bit}"] + params["alpha_n"] * params[f"weight_n_{bit}"]
             for bit in range(BITS)]
    return [sum(steps[bit] for bit in range(BITS) if code >> bit & 1) for code in range(2 ** BITS)]


def largest_dnl(params):
    """Largest DNL of the DAC levels, in LSB of the end-point line."""
    levels = dac_levels(params)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    return max(abs((upper - lower) / lsb - 1.0) for lower, upper in zip(levels, levels[1:]))


# ============================================================================
# Comparator threshold
# ============================================================================

def search_threshold(frame, resolution=RESOLUTION, first_step=FIRST_STEP, max_frames=MAX_FRAMES):
    """Top-plate differential at which DEC changes.

    frame(vtest) simulates one frame with vtest between the bottom plates
    and returns the plate differential and the gain-stage differential at
    the latch edge, and the decision. Tests are placed just on either side
    of the zero of the gain-stage differential, so that two decisions
    usually close the bracket. Returns the middle of the bracket, its
    width and the number of frames.
    """
    points = []
    half = 0.5 * resolution - MARGIN
    reach = resolution - 2 * MARGIN

    def test(plate):
        if len(points) == max_frames:
            raise BenchError(f"no bracket of {resolution * 1e3:g} mV after {max_frames} frames")
        vtest = source_for(plate) if points else 0.0
        plate, stage, decision = frame(vtest)
        points.append((vtest, plate, stage, bool(decision)))
        lows = [p for _, p, _, d in points if not d]
        highs = [p for _, p, _, d in points if d]
        if lows and highs and max(lows) >= min(highs):
            raise BenchError("DEC does not rise with V(TOPP) - V(TOPN)")

    def source_for(plate):
        # plates against the bottom-plate source, from the first two frames
        vtest, start, _, _ = points[0]
        gain = 1.0
        if len(points) > 1:
            (v1, p1, _, _), (v2, p2, _, _) = points[0], points[1]
            gain = (p2 - p1) / (v2 - v1) if v2 != v1 else 0.0
            if gain <= 0:
                raise BenchError("the plates do not follow the bottom plates")
        return vtest + (plate - start) / gain

    def zero_of_stage():
        # line through the nearest frame on each side of the threshold
        below = max((p for p in points if not p[3]), key=lambda p: p[1], default=None)
        above = min((p for p in points if p[3]), key=lambda p: p[1], default=None)
        if below is None or above is None:
            below, above = sorted(points, key=lambda p: abs(p[2]))[:2]
        (_, p1, s1, _), (_, p2, s2, _) = below, above
        if p1 == p2 or s1 == s2:
            return 0.5 * (p1 + p2)
        return p1 - s1 * (p2 - p1) / (s2 - s1)

    test(0.0)
    _, start, _, decision = points[0]
    direction = -1 if decision else 1
    test(start + direction * first_step)

    # Until the decisions differ, go just past the zero of the gain stage,
    # or creep outwards in doubling steps where that zero lies behind.
    step = reach
    while all(p[3] == decision for p in points):
        edge = (min if decision else max)(p[1] for p in points)
        target = zero_of_stage() + direction * half
        if direction * (target - edge) < MARGIN:
            target = edge + direction * step
            step *= 2
        test(target)

    while True:
        lo = max(p[1] for p in points if not p[3])
        hi = min(p[1] for p in points if p[3])
        width = hi - lo
        if width <= resolution:
            return 0.5 * (lo + hi), width, len(points)

        # a wide bracket is cut by at least a quarter whatever the estimate
        inner = 0.25 * width if width > 4 * resolution else half
        zero = zero_of_stage()
        if lo < zero < hi:
            centre = min(max(zero, lo + inner), hi - inner)
            if centre - half > lo + MARGIN:
                target = centre - half
            elif centre + half < hi - MARGIN:
                target = centre + half
            else:
                target = 0.5 * (lo + hi)
        else:
            # The latch's own offset puts the threshold beside the zero, so
            # the test goes one resolution in from the nearer end.
            target = hi - reach if zero >= hi else lo + reach
            target = min(max(target, lo + inner), hi - inner)
        test(target)


# Frame times of benches/model_offset.sp. The test value reaches the bottom
# plates at clock 5, 421.7 ns, so the first frame is saved at 415 ns and the
# others go on from there. The fourth latch edge falls near 463 ns, and DEC
# is read before clock 6, as the logic reads it.
T_TEST = "415n"
T_LATCH_FROM = "440n"
T_READ = "504n"
T_STOP = "505n"

# Largest time step. A step of about 1 ns that starts just before a logic
# edge inside phase_gen or the comparator can throw Newton's iterate to
# thousands of volts, where the kit's PSP model returns NaN (failure note 26).
T_MAX = "0.25n"


def offset_frame(workdir):
    """frame(vtest) for search_threshold: the first frame runs from zero and
    is saved before the test value, and later ones resume from there."""
    count = 0
    frame_end = deck.latch_edge_lines(T_STOP, T_LATCH_FROM, T_READ)

    def frame(vtest):
        nonlocal count
        count += 1
        name = f"offset_frame_{count}"
        circuit = deck.compose_circuit("benches/model_offset.sp", name, {"vtest": vtest})
        if count == 1:
            lines = ["set num_threads=1", "set numdgt=10",
                     "save v(topp) v(topn) v(xdut.yp) v(xdut.yn) v(latch) v(dec) v(vdd)",
                     f"stop when time > {T_TEST}",
                     f"tran 1n {T_STOP} 0 {T_MAX}",
                     "snsave test.snap",
                     "delete all",
                     "resume"] + frame_end
            text = deck.with_control(circuit, lines)
        else:
            circuit_file = deck.write(workdir, f"{name}_circuit.sp", circuit)
            text = deck.resume_script(name, circuit_file, "test.snap",
                                      ["set numdgt=10", "resume"] + frame_end)
        figures = deck.run_text(text, name, workdir, ["plate_v", "stage_v", "decision"])
        print(f"# offset frame {count}: vtest {vtest * 1e3:+.4f} mV, plates "
              f"{figures['plate_v'] * 1e3:+.4f} mV, gain stage {figures['stage_v'] * 1e3:+.2f} mV, "
              f"DEC {int(figures['decision'])}")
        return figures["plate_v"], figures["stage_v"], figures["decision"] > 0.5

    return frame


# ============================================================================
# Parameters
# ============================================================================

PARAMETER_NAMES = (["alpha_p", "alpha_n"]
                   + [f"weight_{side}_{bit}" for side in "pn" for bit in range(BITS)]
                   + ["ctop_p_f", "ctop_n_f", "offset_v", "noise_v", "stored_noise_v", "temp_k"])

# bounds of a sound value, as the model checks them
RANGES = {
    "alpha": ("(0, 1]", lambda value: 0.0 < value <= 1.0),
    "weight": ("(0, 1)", lambda value: 0.0 < value < 1.0),
    "ctop": ("(0, 1 nF)", lambda value: 0.0 < value < 1e-9),
    "offset_v": ("(-0.1, 0.1) V", lambda value: -0.1 < value < 0.1),
    "noise_v": ("[0, 0.1) V", lambda value: 0.0 <= value < 0.1),
    "stored_noise_v": ("[0, 0.1) V", lambda value: 0.0 <= value < 0.1),
    "temp_k": ("[200, 400) K", lambda value: 200.0 <= value < 400.0),
}


def check_ranges(params):
    for name in PARAMETER_NAMES:
        bounds, sound = RANGES.get(name) or RANGES[name.split("_")[0]]
        if not (math.isfinite(params[name]) and sound(params[name])):
            raise BenchError(f"{name} = {params[name]!r} lies outside {bounds}")


def write_parameters(path, params, comment):
    missing = [name for name in PARAMETER_NAMES if name not in params]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    check_ranges(params)
    with open(path, "w") as handle:
        for line in comment:
            handle.write(f"# {line}\n")
        for name in PARAMETER_NAMES:
            handle.write(f"{name:<15} {params[name]:.10g}\n")


def kelvin(celsius):
    return 273.15 + celsius


def comparator_parameters(threshold_v, noise):
    """Offset and noise of the model's comparator, in volts.

    The threshold is the plate differential at which DEC rises, which the
    model subtracts from the residue. The noise bench's decision part is
    drawn at every decision, and its autozero and Cof kT/C parts, which the
    storages hold for a whole frame, once a conversion.
    """
    decision = 1e-6 * noise["decision_noise_uv"]
    stored = 1e-6 * math.hypot(noise["autozero_noise_uv"], noise["cof_ktc_uv"])
    total = 1e-3 * noise["noise_mv"]
    if not math.isclose(math.hypot(decision, stored), total, rel_tol=0.01):
        raise BenchError(f"noise parts of {math.hypot(decision, stored) * 1e3:.4f} mV "
                         f"do not add up to noise_mv = {noise['noise_mv']}")
    return {"offset_v": threshold_v, "noise_v": decision, "stored_noise_v": stored}


NOISE_FIGURES = ["noise_mv", "decision_noise_uv", "autozero_noise_uv", "cof_ktc_uv"]


def block_parameters(workdir):
    """Simulates the blocks and returns the model's parameters."""
    dac_figures = deck.run("benches/model_dac.sp", "dac", workdir,
                           [f"gain_{side}_{group}" for side in "pn" for group in GROUPS]
                           + ["ctop_p_f", "ctop_n_f"])
    params = dac_parameters(dac_figures)

    offset, width, frames = search_threshold(offset_frame(workdir))
    print(f"# threshold bracket {width * 1e3:.4f} mV wide after {frames} frames")

    noise = deck.run("benches/comparator_noise.sp", "noise", workdir, NOISE_FIGURES)
    params.update(comparator_parameters(offset, noise))

    params["temp_k"] = kelvin(float(os.environ["SIGNOFF_TEMP"]))
    check_ranges(params)
    return params


def weight_errors_lsb(params, side):
    """Weight error of each bit of one array in LSB of the differential DAC.

    A code step moves one unit in each array, so one unit of one array is
    half an LSB.
    """
    return [0.5 * (1024 * params[f"weight_{side}_{bit}"] - 2 ** bit) for bit in range(BITS)]


def describe(params):
    """Figures that the bench prints for the parameters."""
    lines = []
    for side in "pn":
        lines.append(f"alpha_{side} = {params[f'alpha_{side}']:.6f}")
    for side in "pn":
        lines.append(f"ctop_{side}_pf = {params[f'ctop_{side}_f'] * 1e12:.4f}")
    for side in "pn":
        # rounded first, so that a nominal array prints no -0.0000
        worst = max(weight_errors_lsb(params, side), key=abs)
        lines.append(f"weight_error_{side}_lsb = {round(worst, 4) + 0.0:.4f}")
    lines.append(f"dnl_max_lsb = {largest_dnl(params):.4f}")
    lines.append(f"offset_mv = {params['offset_v'] * 1e3:.4f}")
    lines.append(f"noise_uv = {params['noise_v'] * 1e6:.2f}")
    lines.append(f"stored_noise_uv = {params['stored_noise_v'] * 1e6:.2f}")
    lines.append(f"temp_k = {params['temp_k']:.2f}")
    return lines


def seed_of_run():
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    return int(text) if text else DEFAULT_SEED


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def corner_comment():
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    return [f"block simulations at corner {corner}, mismatch seed {os.environ.get('SIGNOFF_SEED') or 'none'}"]


# ============================================================================
# Main
# ============================================================================

def main():
    import run_model
    import spectrum

    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    seed = seed_of_run()
    try:
        params = block_parameters(workdir)
        path = os.path.join(workdir, "model.params")
        write_parameters(path, params, corner_comment())
        codes = run_model.run("sine", path, seed, os.path.join(workdir, "sine_codes.txt"))
        figures = spectrum.analyse(codes)
    except (KeyError, OSError, ValueError, BenchError, run_model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for line in describe(params):
        print(line)
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
