# ----------------------------------------------------------------------------
# test_midscale.py   known answers of the mid-scale carry search
# ----------------------------------------------------------------------------

import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import midscale_carry as search  # noqa: E402

LSB = search.LSB_VOLTS


def quantizer(threshold_511, width_lsb):
    """Codes of a converter whose code 512 spans width_lsb from threshold_511."""
    def code(volts):
        if volts < threshold_511:
            return 511
        if volts < threshold_511 + width_lsb * LSB:
            return 512
        return 513
    return code


def bracket_of(code, below, low, high):
    low, high = low * LSB, high * LSB
    inputs = search.first_inputs(low, high)
    low, high = search.narrow(low, high, [(v, code(v)) for v in inputs], below, True)
    for _ in range(search.ROUNDS - 1):
        inputs = search.inner_inputs(low, high)
        low, high = search.narrow(low, high, [(v, code(v)) for v in inputs], below, False)
    return low, high


def width_of(code):
    centres = {}
    for below, (low, high) in search.THRESHOLDS.items():
        found = bracket_of(code, below, low, high)
        centres[below] = 0.5 * (found[0] + found[1])
    return (centres[512] - centres[511]) / LSB


class KnownAnswers(unittest.TestCase):
    def test_ideal_width(self):
        self.assertAlmostEqual(width_of(quantizer(0.0, 1.0)), 1.0, delta=0.05)

    def test_wide_and_narrow_codes(self):
        self.assertAlmostEqual(width_of(quantizer(0.3 * LSB, 1.6)), 1.6, delta=0.05)
        self.assertAlmostEqual(width_of(quantizer(-0.2 * LSB, 0.5)), 0.5, delta=0.05)

    def test_factor_two_is_seen(self):
        self.assertGreater(abs(width_of(quantizer(0.0, 2.0)) - 1.0), 0.9)

    def test_threshold_inside_final_bracket(self):
        low, high = bracket_of(quantizer(0.37 * LSB, 1.0), 511, -2.0, 1.0)
        self.assertLessEqual(low, 0.37 * LSB)
        self.assertGreater(high, 0.37 * LSB)
        self.assertLess(high - low, 0.05 * LSB)

    def test_order_of_points_does_not_matter(self):
        points = [(v, 511 if v < 0.1e-3 else 512) for v in search.first_inputs(-1e-3, 1e-3)]
        forward = search.narrow(-1e-3, 1e-3, points, 511, True)
        backward = search.narrow(-1e-3, 1e-3, list(reversed(points)), 511, True)
        self.assertEqual(forward, backward)


class BadInputs(unittest.TestCase):
    def test_threshold_outside_first_bracket(self):
        code = quantizer(5 * LSB, 1.0)
        with self.assertRaises(search.SearchError):
            bracket_of(code, 511, -2.0, 1.0)

    def test_not_monotonic(self):
        points = [(-1e-3, 511), (-0.5e-3, 512), (0.0, 511), (0.5e-3, 512)]
        with self.assertRaises(search.SearchError):
            search.narrow(-1e-3, 0.5e-3, points, 511, True)

    def test_garbled_codes(self):
        for text in ("0.001 512\n0.002\n0.003 512\n0.004 513\n",
                     "0.001 512\n0.002 5x2\n0.003 512\n0.004 513\n",
                     "0.001 512\n0.002 512.5\n0.003 512\n0.004 513\n",
                     "0.001 512\n0.002 512\n0.003 512\n",
                     ""):
            with self.assertRaises(search.SearchError):
                search.read_codes(text)

    def test_good_codes(self):
        points = search.read_codes("-0.0004 511\n0.0004 512\n0.0012 512\n0.002 513\n")
        self.assertEqual([code for _, code in points], [511, 512, 512, 513])
        self.assertTrue(math.isclose(points[0][0], -0.0004))


if __name__ == "__main__":
    unittest.main()
