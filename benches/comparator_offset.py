#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# comparator_offset.py   threshold at the tenth decision after autozero
# ----------------------------------------------------------------------------
"""Offset of one mismatch sample, the threshold of the tenth decision after
the worst of three histories, confirmed by decisions on each side of it.

The histories differ only from the first residue and the test values only
from clock 11, so every frame after the first resumes from an ngspice
snapshot of the first, taken just before those points.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import deck  # noqa: E402

SOURCE = "benches/comparator_offset.sp"

# Frame times. The first residue reaches the bottom plates at 150 ns and the
# test value at clock 11, 921.7 ns, and a snapshot is taken before each. The
# tenth latch edge falls between 943 and 968 ns, and DEC is read before
# clock 12, as the logic reads it.
T_HISTORY = "145n"
T_TEST = "915n"
T_LATCH_FROM = "943n"
T_READ = "1004n"
T_STOP = "1005n"

# Largest time step. A step of about 1 ns that starts just before a logic
# edge inside phase_gen or the comparator can throw Newton's iterate to
# thousands of volts, where the kit's PSP model returns NaN, and ngspice
# never recovers from a NaN iterate (failure note 26). On the redrawn core
# one tt sample still stopped at 0.25 ns and another at 0.2 ns (failure
# note 32).
T_MAX = "0.15n"

# test value of the slope at the bottom plates, then the half-width of the
# confirming bracket between the plates and its widening limit
V_SLOPE = 0.5e-3
HALF = 0.05e-3
WIDEN = 6

HISTORIES = {1: "high", 2: "low", 3: "alternating"}
FRAME_FIGURES = ["stage_v", "plate_v", "decision"]

# lines of the first frame that the bench prints as they are
SAMPLING_LINES = re.compile(r"^(sample_error_mv = |# latch edge )")


# ============================================================================
# Control lines
# ============================================================================

# end check and the tenth latch edge, which leave vh and dp for the sampling lines
FRAME_END = deck.latch_edge_lines(T_STOP, T_LATCH_FROM, T_READ)


def sampling_figures():
    """Plates at the sampling instant, and before each of the ten latch edges.

    What is left at the tenth is the sampling error and the kicks of the
    nine latch edges before it (R16).
    """
    return ["meas tran tiso  when v(iso)=vh rise=1 td=100n",
            "meas tran dsamp find dp at=tiso",
            "let sample_error_mv = 1e3*dsamp",
            'echo "sample_error_mv = $&sample_error_mv"',
            "let db = v(bpd) - v(bnd)",
            "let k = 1",
            "while k le 10",
            '  set kk = "$&k"',
            "  meas tran tle when v(latch)=vh rise=$kk td=100n",
            "  let tpre = tle - 5n",
            '  set tpre = "$&tpre"',
            "  meas tran dpre find dp at=$tpre",
            "  meas tran dbot find db at=$tpre",
            "  let dpre_mv = 1e3*dpre",
            "  let dbot_mv = 1e3*dbot",
            '  echo "# latch edge $kk: plates $&dpre_mv mV 5 ns before it, '
            'bottom-plate residue $&dbot_mv mV"',
            "  let k = k + 1",
            "end"]


# ============================================================================
# Frames
# ============================================================================

class Frames:
    """Frames of one sample in one run folder, each its own ngspice run."""

    def __init__(self, workdir):
        self.workdir = workdir
        self.count = 0

    def compose(self, hist, vtest):
        self.count += 1
        return deck.compose_circuit(SOURCE, f"circuit_{self.count}.sp", {"hist": hist, "vtest": vtest})

    def circuit(self, hist, vtest):
        """A circuit file for snload."""
        text = self.compose(hist, vtest)
        return deck.write(self.workdir, f"circuit_{self.count}.sp", text)

    def run(self, text, what, echo=None):
        name = f"frame_{self.count}"
        figures = deck.run_text(text, name, self.workdir, FRAME_FIGURES, echo)
        print(f"# frame {self.count} ({what}): plates {figures['plate_v'] * 1e3:+.5f} mV, "
              f"gain stage {figures['stage_v'] * 1e3:+.4f} mV, DEC {int(figures['decision'])}")
        return figures

    def first(self):
        """History 1 at zero from time zero, saved before the first residue
        and before the test value."""
        text = self.compose(1, 0.0)
        lines = ["set num_threads=1",
                 "save v(topp) v(topn) v(bpd) v(bnd) v(xdut.yp) v(xdut.yn) v(iso) v(latch) "
                 "v(dec) v(vdd)",
                 f"stop when time > {T_HISTORY}",
                 f"tran 1n {T_STOP} 0 {T_MAX}",
                 "snsave history.snap",
                 "delete all",
                 f"stop when time > {T_TEST}",
                 "resume",
                 "snsave test_1.snap",
                 "delete all",
                 "resume"] + FRAME_END + sampling_figures()
        return self.run(deck.with_control(text, lines), "history 1, from zero", SAMPLING_LINES)

    def history(self, hist):
        """Another history at zero, from the snapshot before the first residue."""
        circuit = self.circuit(hist, 0.0)
        lines = [f"stop when time > {T_TEST}",
                 "resume",
                 f"snsave test_{hist}.snap",
                 "delete all",
                 "resume"] + FRAME_END
        text = deck.resume_script(f"frame {self.count}", circuit, "history.snap", lines)
        return self.run(text, f"history {hist}, from the first residue")

    def test(self, hist, vtest):
        """A test value after a history, from the snapshot before clock 11."""
        circuit = self.circuit(hist, vtest)
        lines = ["resume"] + FRAME_END
        text = deck.resume_script(f"frame {self.count}", circuit, f"test_{hist}.snap", lines)
        return self.run(text, f"history {hist}, test {vtest * 1e3:+.6f} mV")


# ============================================================================
# Search
# ============================================================================

def offset(frames):
    """Estimates of the three histories, then the bracket of the worst."""
    first = frames.first()
    slope_frame = frames.test(1, V_SLOPE)
    dy1, dp1 = first["stage_v"], first["plate_v"]
    dy2, dp2 = slope_frame["stage_v"], slope_frame["plate_v"]
    if dp2 == dp1:
        raise deck.DeckError("the plates did not follow the slope's test value")
    slope = (dy2 - dy1) / (dp2 - dp1)
    alpha = (dp2 - dp1) / V_SLOPE
    if slope <= 0 or alpha <= 0:
        raise deck.DeckError(f"gain-stage slope {slope:g} V/V and plate gain {alpha:g}: "
                             "the gain stage does not follow the plates")
    print(f"gain-stage slope at the latch edge: {slope:.6g} V/V, plate gain {alpha:.6g}")

    estimates = {1: -dy1 / slope}
    for hist in (2, 3):
        estimates[hist] = -frames.history(hist)["stage_v"] / slope
    for hist, name in HISTORIES.items():
        print(f"estimate_{name}_mv = {estimates[hist] * 1e3:.6g}")
    print(f"drift_mv = {(max(estimates.values()) - min(estimates.values())) * 1e3:.6g}")

    # the first of the histories whose estimate lies farthest from zero
    far = max(HISTORIES, key=lambda hist: (abs(estimates[hist]), -hist))
    estimate = estimates[far]

    def decision(plate):
        return frames.test(far, plate / alpha)["decision"] > 0.5

    lo, hi = estimate - HALF, estimate + HALF
    low, high = decision(lo), decision(hi)
    if low and not high:
        raise deck.DeckError(f"history {far}: decisions fall as the input rises")

    # widen away from zero while both decisions agree, doubling each time
    step = HALF
    widenings = 0
    while low == high:
        widenings += 1
        if widenings > WIDEN:
            raise deck.DeckError(f"history {far}: both decisions still agree after {WIDEN} widenings")
        step *= 2
        if low:
            hi, lo = lo, lo - step
            low = decision(lo)
        else:
            lo, hi = hi, hi + step
            high = decision(hi)

    print(f"history {far}: estimate {estimate:.6g} V, decisions differ between {lo:.6g} and {hi:.6g} V")
    bound = lo if abs(lo) > abs(hi) else hi
    return bound


def main():
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        bound = offset(Frames(workdir))
    except (KeyError, OSError, deck.DeckError) as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {bound * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
