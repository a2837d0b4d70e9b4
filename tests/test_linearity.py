# ----------------------------------------------------------------------------
# test_linearity.py   known answers of the best-fit line error
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import linearity  # noqa: E402

INPUTS = [-0.76 + k * 0.2171 for k in range(8)]
CASES = os.path.join(ROOT, "tests", "cases")


def ideal(volts, shift=0.0):
    return math.floor(512 + shift + volts / linearity.LSB_VOLTS)


def points_with(errors):
    return [(v, ideal(v) + e) for v, e in zip(INPUTS, errors)]


class KnownAnswers(unittest.TestCase):
    def test_ideal_line(self):
        result = linearity.linearity([(v, 511.5 + 640 * v) for v in (-0.5, 0.0, 0.5)])
        self.assertAlmostEqual(result["inl_lsb"], 0.0, places=9)
        self.assertAlmostEqual(result["offset_lsb"], 0.0, places=9)
        self.assertAlmostEqual(result["gain_error_pct"], 0.0, places=9)

    def test_ideal_quantizer_has_no_offset(self):
        # against code 512 these codes gave -0.40 LSB, which was only rounding
        result = linearity.linearity([(v, ideal(v)) for v in INPUTS])
        self.assertLess(abs(result["offset_lsb"]), 0.15)
        self.assertLessEqual(result["inl_lsb"], 0.5)

    def test_shifted_quantizer_in_both_directions(self):
        for shift in (2.0, -2.0, 1.0, -1.0):
            result = linearity.linearity([(v, ideal(v, shift)) for v in INPUTS])
            self.assertAlmostEqual(result["offset_lsb"], shift, delta=0.15)

    def test_one_code_off(self):
        # +4 on the fifth of eight points: the mean takes 0.5 and the slope
        # 4 * 0.5 / 42 per volt, leaving 3.5 - 1/42
        volts = [0, 1, 2, 3, 4, 5, 6, 7]
        codes = [100, 101, 102, 103, 108, 105, 106, 107]
        result = linearity.linearity(list(zip(volts, codes)))
        mean_v = 3.5
        slope = 1 + 4 * (4 - mean_v) / 42
        intercept = (sum(codes) / 8) - slope * mean_v
        expected = 108 - (intercept + slope * 4)
        self.assertAlmostEqual(result["inl_lsb"], expected, places=9)
        self.assertAlmostEqual(expected, 3.5 - 1 / 42, places=9)

    def test_factor_of_two(self):
        single = linearity.linearity(points_with([0, 0, 0, 2, 0, 0, 0, 0]))
        double = linearity.linearity(points_with([0, 0, 0, 4, 0, 0, 0, 0]))
        self.assertGreater(double["inl_lsb"], 1.5 * single["inl_lsb"])
        gain = linearity.linearity([(v, 512 + 1280 * v) for v in (-0.3, 0.0, 0.3)])
        self.assertAlmostEqual(gain["gain_error_pct"], 100.0, places=6)

    def test_sign_of_offset(self):
        raised = linearity.linearity(points_with([3] * 8))
        self.assertAlmostEqual(raised["offset_lsb"], 3.0, delta=0.6)
        self.assertGreater(raised["offset_lsb"], 2.0)
        lowered = linearity.linearity(points_with([-3] * 8))
        self.assertLess(lowered["offset_lsb"], -2.0)

    def test_sign_of_worst_error(self):
        low = linearity.linearity(points_with([0, 0, -5, 0, 0, 0, 0, 0]))
        self.assertLess(low["inl_signed_lsb"], 0)
        self.assertAlmostEqual(low["inl_lsb"], -low["inl_signed_lsb"])

    def test_worst_in_both_orders(self):
        errors = [0, 3, 0, 0, 0, -1, 0, 0]
        forward = linearity.linearity(points_with(errors))
        backward = linearity.linearity(list(reversed(points_with(errors))))
        self.assertAlmostEqual(forward["inl_lsb"], backward["inl_lsb"], places=9)
        swapped = [0, -1, 0, 0, 0, 3, 0, 0]
        other = linearity.linearity(points_with(swapped))
        self.assertGreater(other["inl_lsb"], 2.0)
        self.assertGreater(forward["inl_lsb"], 2.0)


class BadInput(unittest.TestCase):
    def run_file(self, name):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "linearity.py"),
                               os.path.join(CASES, name)], capture_output=True, text=True)

    def test_good_file(self):
        run = self.run_file("linearity_good.txt")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("inl_lsb = ", run.stdout)

    def test_missing_file(self):
        self.assertNotEqual(self.run_file("no_such_file.txt").returncode, 0)

    def test_garbled_file(self):
        run = self.run_file("linearity_garbled.txt")
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("inl_lsb", run.stdout)

    def test_exactly_eight_points(self):
        lines = [f"{v:.4f} {ideal(v)}" for v in INPUTS]
        self.assertEqual(len(linearity.read_points("\n".join(lines))), 8)
        with self.assertRaises(linearity.LinearityError):
            linearity.read_points("\n".join(lines[:7]))
        with self.assertRaises(linearity.LinearityError):
            linearity.read_points("\n".join(lines + ["0.7700 1004"]))
        with self.assertRaises(linearity.LinearityError):
            linearity.read_points("0.1 576\n0.2 640\n0.3 704\n")

    def test_code_out_of_range(self):
        lines = [f"{v:.4f} {ideal(v)}" for v in INPUTS[:7]] + ["0.7597 1024"]
        with self.assertRaises(linearity.LinearityError):
            linearity.read_points("\n".join(lines))


if __name__ == "__main__":
    unittest.main()
