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


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def timer_text(setup, hold, late=(1.05, 1.05), early=(0.95, 0.95), antenna=0, unrouted=0):
    lines = [f"flow: unrouted {unrouted}", f"flow: antenna_nets {antenna}"]
    for index, corner in enumerate(flow.CORNERS):
        lines += [
            f"flow: setup {corner} {setup[index]}",
            f"flow: hold {corner} {hold[index]}",
            f"flow: derate_late {corner} {late[index]}",
            f"flow: derate_early {corner} {early[index]}",
        ]
    return "\n".join(lines) + "\n"


class KnownAnswers(unittest.TestCase):
    def test_good_case(self):
        values = flow.read_timer(read_case("flow_timer_good.txt"))
        result = flow.figures(values, 0)
        self.assertAlmostEqual(result["setup_slack_ns"], 0.855675)
        self.assertAlmostEqual(result["hold_slack_ns"], 0.136121)
        self.assertEqual(result["violations"], 0)
        self.assertAlmostEqual(result["derate_pct"], 5.0, places=3)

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
