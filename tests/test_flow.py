# ----------------------------------------------------------------------------
# test_flow.py   known answers of the routed logic's figures
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import flow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# The stored timer output predates the clock gate, so its lines for the gate
# and for PD to PDA are added here.
GATE_LINES = """\
flow: gate_setup slow 81.77
flow: gate_hold slow 0.84
flow: pd_to_pda slow 0.62
flow: gate_setup fast 82.5
flow: gate_hold fast 0.41
flow: pd_to_pda fast 0.25
"""

POWER_REPORT = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.35e-06   3.20e-08   2.43e-08   3.41e-06  62.8%
Combinational          9.75e-08   1.53e-07   4.52e-08   2.96e-07   5.5%
Clock                  1.60e-06   1.16e-07   7.10e-09   1.72e-06  31.7%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  5.05e-06   3.01e-07   7.66e-08   5.43e-06 100.0%
                          93.0%       5.5%       1.4%
"""


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def timer_text(setup, hold, late=(1.05, 1.05), early=(0.95, 0.95), antenna=0, unrouted=0,
               gate_setup=(80.0, 80.0), gate_hold=(1.0, 1.0), pd_to_pda=(0.6, 0.3)):
    lines = [f"flow: unrouted {unrouted}", f"flow: antenna_nets {antenna}"]
    for index, corner in enumerate(flow.CORNERS):
        lines += [
            f"flow: setup {corner} {setup[index]}",
            f"flow: hold {corner} {hold[index]}",
            f"flow: derate_late {corner} {late[index]}",
            f"flow: derate_early {corner} {early[index]}",
            f"flow: gate_setup {corner} {gate_setup[index]}",
            f"flow: gate_hold {corner} {gate_hold[index]}",
            f"flow: pd_to_pda {corner} {pd_to_pda[index]}",
        ]
    return "\n".join(lines) + "\n"


class KnownAnswers(unittest.TestCase):
    def test_good_case(self):
        values = flow.read_timer(read_case("flow_timer_good.txt") + GATE_LINES)
        result = flow.figures(values, 0)
        self.assertAlmostEqual(result["setup_slack_ns"], 0.855675)
        self.assertAlmostEqual(result["hold_slack_ns"], 0.136121)
        self.assertEqual(result["violations"], 0)
        self.assertAlmostEqual(result["derate_pct"], 5.0, places=3)
        self.assertAlmostEqual(result["pd_to_pda_ns"], 0.62)

    def test_clock_gate_slack_counts(self):
        setup_short = timer_text((1, 1), (1, 1), gate_setup=(2.0, 0.3))
        hold_short = timer_text((1, 1), (1, 1), gate_hold=(0.07, 2.0))
        self.assertAlmostEqual(flow.figures(flow.read_timer(setup_short), 0)["setup_slack_ns"], 0.3)
        self.assertAlmostEqual(flow.figures(flow.read_timer(hold_short), 0)["hold_slack_ns"], 0.07)

    def test_slower_pd_to_pda_in_both_orders(self):
        forward = flow.figures(flow.read_timer(timer_text((1, 1), (1, 1), pd_to_pda=(0.7, 0.2))), 0)
        backward = flow.figures(flow.read_timer(timer_text((1, 1), (1, 1), pd_to_pda=(0.2, 0.7))), 0)
        for result in (forward, backward):
            self.assertAlmostEqual(result["pd_to_pda_ns"], 0.7)

    def test_power_in_microwatts(self):
        self.assertAlmostEqual(flow.read_power(POWER_REPORT), 5.43, places=6)

    def test_worst_in_both_orders(self):
        forward = flow.figures(flow.read_timer(timer_text((0.4, 2.0), (1.0, 0.2))), 0)
        backward = flow.figures(flow.read_timer(timer_text((2.0, 0.4), (0.2, 1.0))), 0)
        for result in (forward, backward):
            self.assertAlmostEqual(result["setup_slack_ns"], 0.4)
            self.assertAlmostEqual(result["hold_slack_ns"], 0.2)

    def test_negative_slack_kept(self):
        result = flow.figures(flow.read_timer(timer_text((-0.3, 1.0), (0.1, -0.05))), 0)
        self.assertAlmostEqual(result["setup_slack_ns"], -0.3)
        self.assertAlmostEqual(result["hold_slack_ns"], -0.05)

    def test_derate_factor_of_two(self):
        result = flow.figures(flow.read_timer(timer_text((1, 1), (1, 1), (1.10, 1.10), (0.90, 0.90))), 0)
        self.assertAlmostEqual(result["derate_pct"], 10.0, places=6)

    def test_smaller_derate_wins(self):
        late_short = timer_text((1, 1), (1, 1), (1.05, 1.02), (0.95, 0.95))
        early_short = timer_text((1, 1), (1, 1), (1.05, 1.05), (0.97, 0.95))
        self.assertAlmostEqual(flow.figures(flow.read_timer(late_short), 0)["derate_pct"], 2.0)
        self.assertAlmostEqual(flow.figures(flow.read_timer(early_short), 0)["derate_pct"], 3.0)

    def test_no_derate(self):
        result = flow.figures(flow.read_timer(timer_text((1, 1), (1, 1), (1.0, 1.0), (1.0, 1.0))), 0)
        self.assertAlmostEqual(result["derate_pct"], 0.0)

    def test_violations_add_up(self):
        values = flow.read_timer(timer_text((1, 1), (1, 1), antenna=2, unrouted=1))
        self.assertEqual(flow.figures(values, 4)["violations"], 7)

    def test_drc_report(self):
        self.assertEqual(flow.count_drc(read_case("flow_drc.rpt")), 3)
        self.assertEqual(flow.count_drc(""), 0)


class BadInput(unittest.TestCase):
    def test_garbled_case(self):
        with self.assertRaises(flow.FlowError):
            flow.read_timer(read_case("flow_timer_garbled.txt"))

    def test_missing_corner(self):
        text = "".join(line + "\n" for line in timer_text((1, 1), (1, 1)).splitlines()
                       if "hold fast" not in line)
        with self.assertRaises(flow.FlowError):
            flow.read_timer(text)

    def test_repeated_line(self):
        with self.assertRaises(flow.FlowError):
            flow.read_timer(timer_text((1, 1), (1, 1)) + "flow: setup slow 5.0\n")

    def test_empty_output(self):
        with self.assertRaises(flow.FlowError):
            flow.read_timer("")

    def test_fractional_count(self):
        values = flow.read_timer(timer_text((1, 1), (1, 1), antenna=0.5))
        with self.assertRaises(flow.FlowError):
            flow.figures(values, 0)

    def test_missing_gate_line(self):
        text = "".join(line + "\n" for line in timer_text((1, 1), (1, 1)).splitlines()
                       if "gate_hold slow" not in line)
        with self.assertRaises(flow.FlowError):
            flow.read_timer(text)

    def test_power_without_total(self):
        text = "".join(line + "\n" for line in POWER_REPORT.splitlines() if not line.startswith("Total"))
        with self.assertRaises(flow.FlowError):
            flow.read_power(text)

    def test_power_garbled_number(self):
        with self.assertRaises(flow.FlowError):
            flow.read_power(POWER_REPORT.replace("5.43e-06", "5.4-3e06"))

    def test_power_not_adding_up(self):
        with self.assertRaises(flow.FlowError):
            flow.read_power(POWER_REPORT.replace("5.43e-06", "5.43e-05"))

    def test_power_without_unit(self):
        with self.assertRaises(flow.FlowError):
            flow.read_power(POWER_REPORT.replace("(Watts)", ""))

    def test_missing_power_report(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(flow.FlowError):
                flow.report_power(os.path.join(folder, "sleep_power.rpt"))

    def test_missing_result(self):
        saved = flow.RESULTS
        with tempfile.TemporaryDirectory() as folder:
            flow.RESULTS = os.path.join(folder, "none")
            try:
                with self.assertRaises(flow.FlowError):
                    flow.run_timer(folder)
            finally:
                flow.RESULTS = saved


if __name__ == "__main__":
    unittest.main()
