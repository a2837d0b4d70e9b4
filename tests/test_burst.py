# ----------------------------------------------------------------------------
# test_burst.py   known answers of the burst figures
# ----------------------------------------------------------------------------

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import burst  # noqa: E402
import power  # noqa: E402

# analog power at 1.2 V and 0.8 V: wake 40, first 100, second 120, tail 60,
# sleep 0.6 uW
CURRENTS = {
    "wake":   (20.0, 10.0, 10.0, 3.0),
    "first":  (50.0, 25.0, 25.0, 9.0),
    "second": (60.0, 30.0, 30.0, 9.0),
    "tail":   (30.0, 15.0, 15.0, 1.0),
    "sleep":  (0.3, 0.15, 0.15, 4.0),
}
SPANS = {"wake": 1000.0, "first": 1000.0, "second": 1000.0, "tail": 83.333, "sleep": 300.0}


def figures_text(**changes):
    values = {"ready_ns": 958.7, "code_first": 682, "code_second": 683, "vdd_v": 1.2}
    for state, (vdd, ref, pin, dvdd) in CURRENTS.items():
        values.update({f"{state}_vdd_ua": vdd, f"{state}_ref_ua": ref, f"{state}_pin_ua": pin,
                       f"{state}_dvdd_ua": dvdd, f"{state}_ns": SPANS[state]})
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None) + "\n"


def report(total_watts):
    internal = 0.6 * float(total_watts)
    switching = float(total_watts) - internal
    return ("Group                  Internal  Switching    Leakage      Total\n"
            "                          Power      Power      Power      Power (Watts)\n"
            "----------------------------------------------------------------\n"
            f"Total                  {internal:.6e}   {switching:.6e}    0.0e+00    {total_watts}  100.0%\n")


class KnownAnswers(unittest.TestCase):
    def setUp(self):
        self.figures = burst.read_figures(figures_text())

    def test_analog_power(self):
        # 1.2 * 50 + 0.8 * 25 + 1.2 * 25
        self.assertAlmostEqual(burst.analog_uw(self.figures, "first"), 110.0, places=9)
        self.assertAlmostEqual(burst.analog_uw(self.figures, "wake"), 44.0, places=9)

    def test_sleep_current_leaves_out_dvdd(self):
        self.assertAlmostEqual(burst.sleep_ua(self.figures), 0.6, places=9)
        doubled = burst.read_figures(figures_text(sleep_ref_ua=0.3))
        self.assertAlmostEqual(burst.sleep_ua(doubled), 0.75, places=9)

    def test_code_difference_in_both_orders(self):
        self.assertEqual(burst.first_second_lsb(self.figures), 1)
        swapped = burst.read_figures(figures_text(code_first=683, code_second=682))
        self.assertEqual(burst.first_second_lsb(swapped), 1)
        wider = burst.read_figures(figures_text(code_first=680, code_second=682))
        self.assertEqual(burst.first_second_lsb(wider), 2)

    def test_energy_of_sixteen(self):
        # in pJ: wake 1 us at 44 + 50, first 1 us at 110 + 50, fifteen frames
        # of 1 us at 132 + 50, tail 83.333 ns at 66 + 50
        expected = 1e-3 * (94.0 + 160.0 + 15 * 182.0 + 0.083333 * 116.0)
        self.assertAlmostEqual(burst.energy_nj(self.figures, 50.0), expected, places=9)
        self.assertAlmostEqual(expected, 2.9937, places=3)

    def test_energy_follows_logic_and_length(self):
        base = burst.energy_nj(self.figures, 0.0)
        with_logic = burst.energy_nj(self.figures, 100.0)
        # 17.083333 us of logic at 100 uW
        self.assertAlmostEqual(with_logic - base, 1.7083333, places=6)
        shorter = burst.energy_nj(self.figures, 0.0, length=8)
        self.assertAlmostEqual(base - shorter, 8 * 0.132, places=9)
        with self.assertRaises(burst.BurstError):
            burst.energy_nj(self.figures, 0.0, length=1)


class BadInput(unittest.TestCase):
    def test_missing_figure(self):
        with self.assertRaises(burst.BurstError):
            burst.read_figures(figures_text(sleep_pin_ua=None))

    def test_garbled_lines(self):
        for text in (figures_text() + "sleep_ua 3\n",
                     figures_text(code_first="nan"),
                     figures_text(wake_vdd_ua="12x"),
                     figures_text() + "ready_ns = 900\n"):
            with self.assertRaises(burst.BurstError, msg=text[-40:]):
                burst.read_figures(text)

    def test_negative_current(self):
        with self.assertRaises(burst.BurstError):
            burst.read_figures(figures_text(sleep_vdd_ua=-0.3))

    def test_code_not_ten_bits(self):
        for value in (1024, 682.5, -1):
            figures = burst.read_figures(figures_text(code_second=value))
            with self.assertRaises(burst.BurstError):
                burst.first_second_lsb(figures)


class Command(unittest.TestCase):
    def run_main(self, text, active, asleep):
        with tempfile.TemporaryDirectory() as folder:
            paths = {}
            for name, content in (("burst.txt", text), ("power.rpt", active), ("sleep_power.rpt", asleep)):
                if content is not None:
                    paths[name] = os.path.join(folder, name)
                    with open(paths[name], "w") as handle:
                        handle.write(content)
            saved = power.LOGIC_REPORT, burst.SLEEP_REPORT
            power.LOGIC_REPORT = os.path.join(folder, "power.rpt")
            burst.SLEEP_REPORT = os.path.join(folder, "sleep_power.rpt")
            output, errors = io.StringIO(), io.StringIO()
            try:
                with redirect_stdout(output), redirect_stderr(errors):
                    status = burst.main(["burst.py", os.path.join(folder, "burst.txt")])
            finally:
                power.LOGIC_REPORT, burst.SLEEP_REPORT = saved
        return status, output.getvalue(), errors.getvalue()

    def test_complete_run(self):
        status, output, _ = self.run_main(figures_text(), report("5.0e-05"), report("2.0e-06"))
        self.assertEqual(status, 0)
        self.assertIn("first_second_lsb = 1\n", output)
        self.assertIn("energy16_nj = 2.9937", output)
        # analog 0.3 * 1.2 + 0.15 * 0.8 + 0.15 * 1.2 = 0.66, logic 2
        self.assertIn("sleep_uw = 2.660\n", output)

    def test_missing_sleep_report_fails(self):
        status, output, errors = self.run_main(figures_text(), report("5.0e-05"), None)
        self.assertEqual(status, 1)
        self.assertIn("energy16_nj", output)
        self.assertNotIn("sleep_uw", output)
        self.assertIn("sleep_power.rpt", errors)

    def test_missing_power_report_fails(self):
        status, output, _ = self.run_main(figures_text(), None, report("2.0e-06"))
        self.assertEqual(status, 1)
        self.assertNotIn("energy16_nj", output)

    def test_garbled_report_fails(self):
        status, output, _ = self.run_main(figures_text(), "Total power unknown\n", report("2.0e-06"))
        self.assertEqual(status, 1)
        self.assertNotIn("energy16_nj", output)

    def test_missing_file_fails(self):
        status, output, _ = self.run_main(None, report("5.0e-05"), report("2.0e-06"))
        self.assertEqual(status, 1)
        self.assertEqual(output, "")


if __name__ == "__main__":
    unittest.main()
