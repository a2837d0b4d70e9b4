# ----------------------------------------------------------------------------
# test_model_agreement.py   placed inputs and slips the agreement must catch
# ----------------------------------------------------------------------------

import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import model  # noqa: E402
import model_agreement as agreement  # noqa: E402
import run_model  # noqa: E402

LSB = agreement.LSB


def floor_codes(inputs, shift=0.0, gain=1.0):
    """An ideal converter whose codes round down."""
    return [min(1023, max(0, math.floor(512 + (volts - shift) / (gain * LSB)))) for volts in inputs]


class Placement(unittest.TestCase):
    def test_nearest_transition(self):
        # transitions of the ideal converter lie on whole LSB from mid-scale
        for centre in (0.0003, -0.7600, 0.7597):
            found = agreement.nearest_transition(centre, floor_codes(agreement.grid(centre)))
            expected = round(centre / LSB) * LSB
            self.assertAlmostEqual(found, expected, delta=LSB / 64 + 1e-12)

    def test_flat_codes(self):
        with self.assertRaises(model.BenchError):
            agreement.nearest_transition(0.0, [512] * len(agreement.grid(0.0)))

    def test_placed_inputs_alternate(self):
        inputs = agreement.placed_inputs([0.0, 0.1, 0.2])
        self.assertAlmostEqual(inputs[0], 0.25 * LSB, places=12)
        self.assertAlmostEqual(inputs[1], 0.1 - 0.25 * LSB, places=12)
        self.assertAlmostEqual(inputs[2], 0.2 + 0.25 * LSB, places=12)

    def test_vin_function(self):
        body = agreement.vin_function([0.1, 0.2, 0.3])
        self.assertEqual(body, "(k) {k < 0.5 ? 0.1 : (k < 1.5 ? 0.2 : (0.3))}")
        expression = body[5:-1].replace("?", " if ").replace(":", " else ")
        # Python's conditional reads "a if c else b", so evaluate it by hand
        for k, expected in enumerate([0.1, 0.2, 0.3]):
            value = 0.1 if k < 0.5 else (0.2 if k < 1.5 else 0.3)
            self.assertEqual(value, expected)
        self.assertIn("k < 1.5", expression)

    def test_agreeing(self):
        codes = [1, 2, 9, 9, 1, 2]
        self.assertEqual(agreement.agreeing([-1, 0, 1], [0.0, 0.1], codes, [1, 2]), [-1, 1])
        self.assertEqual(agreement.agreeing([-1, 0, 1], [0.0, 0.1], codes, [3, 3]), [])

    def test_eight_points(self):
        with self.assertRaises(model.BenchError):
            agreement.code_differences([1] * 7, [1] * 7)
        with self.assertRaises(model.BenchError):
            agreement.code_differences([1] * 8, [1] * 9)
        self.assertEqual(agreement.code_differences([5] * 8, [4] + [5] * 7), [-1] + [0] * 7)


class Slips(unittest.TestCase):
    """The model with known parameters stands for the transistors, and the
    comparison runs with parameters that carry one slip each."""

    TRUE = {"alpha_p": 0.985, "alpha_n": 0.975, "offset_v": 0.3e-3}

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def params(self, **changes):
        params = {name: 2 ** int(name[-1]) / 1024 for name in model.PARAMETER_NAMES
                  if name.startswith("weight")}
        params.update(ctop_p_f=6.5e-12, ctop_n_f=6.5e-12, noise_v=0.15e-3,
                      stored_noise_v=0.06e-3, temp_k=300.15)
        params.update(self.TRUE)
        params.update(changes)
        return params

    def model(self, params, name):
        path = agreement.write_noiseless(self.folder, params)
        own = os.path.join(self.folder, f"{name}.params")
        os.rename(path, own)
        return agreement.Model(run_model, self.folder, own, 1, name)

    def compare(self, **slip):
        truth = self.model(self.params(), "truth")
        quiet = self.model(self.params(**slip), "quiet")
        used = self.params(**slip)
        return agreement.agreement(used["offset_v"], quiet, quiet, truth)

    def test_right_parameters(self):
        result = self.compare()
        self.assertEqual(agreement.largest_difference(result, "noiseless"), 0)
        self.assertLessEqual(min(result["offsets"]), 0.3e-3 + 1e-12)
        self.assertGreaterEqual(max(result["offsets"]), 0.3e-3 - 1e-12)
        self.assertIn(1.0, result["gains"])

    def test_sign_of_offset(self):
        result = self.compare(offset_v=-0.3e-3)
        self.assertGreaterEqual(agreement.largest_difference(result, "noiseless"), 1)
        self.assertGreater(min(result["offsets"]), -0.3e-3)

    def test_one_alpha_for_both_arrays(self):
        result = self.compare(alpha_n=0.985)
        self.assertGreaterEqual(agreement.largest_difference(result, "noiseless"), 1)
        self.assertNotIn(1.0, result["gains"])

    def test_report(self):
        lines = agreement.report(self.compare())
        names = [line.split(" = ")[0] for line in lines if not line.startswith("#")]
        self.assertEqual(names, ["offset_agree_low_mv", "offset_agree_high_mv", "gain_agree_low_pct",
                                 "gain_agree_high_pct", "noiseless_code_error_lsb", "code_error_lsb"])
        self.assertIn("noiseless_code_error_lsb = 0", lines)


if __name__ == "__main__":
    unittest.main()
