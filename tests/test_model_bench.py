# ----------------------------------------------------------------------------
# test_model_bench.py   known answers of the model bench
# ----------------------------------------------------------------------------

import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def gains(units, parasitic):
    """DAC deck figures of an array of the given group units, P and N alike."""
    total = sum(units.values())
    figures = {}
    for side in "pn":
        for group, count in units.items():
            figures[f"gain_{side}_{group}"] = count / (total + parasitic)
        figures[f"ctop_{side}_f"] = 6.3e-15 * (total + parasitic)
    return figures


def ideal_units():
    units = {str(bit): 2 ** bit for bit in range(10)}
    units["d"] = 1
    return units


class Comparator:
    """Frames of a comparator with a latch offset behind a linear gain stage."""

    def __init__(self, threshold, latch=0.0, start=0.05e-3, plate_gain=0.95):
        self.threshold = threshold
        self.latch = latch
        self.start = start
        self.plate_gain = plate_gain
        self.frames = 0

    def __call__(self, vtest):
        self.frames += 1
        plate = self.start + self.plate_gain * vtest
        stage = 100.0 * (plate - self.threshold - self.latch)
        return plate, stage, plate > self.threshold


class DacParameters(unittest.TestCase):
    def test_ideal_array(self):
        params = model.dac_parameters(gains(ideal_units(), 1024 * 0.02 / 0.98))
        self.assertAlmostEqual(params["alpha_p"], 0.98, places=12)
        for bit in range(10):
            self.assertAlmostEqual(params[f"weight_n_{bit}"], 2 ** bit / 1024, places=12)
        self.assertAlmostEqual(params["ctop_p_f"], 6.3e-15 * 1024 / 0.98, delta=1e-18)
        self.assertAlmostEqual(model.largest_dnl(params), 0.0, places=9)

    def test_heavy_msb(self):
        # one extra unit on bit 9: the major carry steps by 2 units against
        # an end-point LSB of 1024/1023 units
        units = ideal_units()
        units["9"] = 513
        params = model.dac_parameters(gains(units, 0.0))
        self.assertAlmostEqual(params["weight_p_9"], 513 / 1025, places=12)
        self.assertAlmostEqual(model.largest_dnl(params), 2 * 1023 / 1024 - 1, places=9)

    def test_dead_group(self):
        figures = gains(ideal_units(), 0.0)
        figures["gain_n_3"] = 0.0
        with self.assertRaises(model.BenchError):
            model.dac_parameters(figures)


class ThresholdSearch(unittest.TestCase):
    def check(self, comparator, frames):
        middle, width, count = model.search_threshold(comparator)
        self.assertLessEqual(width, model.RESOLUTION)
        self.assertLessEqual(abs(middle - comparator.threshold), 0.5 * width + 1e-12)
        self.assertEqual(count, comparator.frames)
        self.assertLessEqual(count, frames)

    def test_both_signs(self):
        for threshold in (-0.7e-3, -0.2e-3, 0.0, 0.15e-3, 0.6e-3):
            with self.subTest(threshold=threshold):
                self.check(Comparator(threshold), 5)

    def test_latch_offset(self):
        for latch in (-0.1e-3, 0.1e-3):
            with self.subTest(latch=latch):
                self.check(Comparator(0.3e-3, latch), 6)

    def test_far_threshold(self):
        self.check(Comparator(-2e-3, 0.1e-3), model.MAX_FRAMES)

    def test_falling_decision(self):
        def frame(vtest):
            plate = 0.95 * vtest
            return plate, -100.0 * plate, plate < 0.2e-3
        with self.assertRaises(model.BenchError):
            model.search_threshold(frame)

    def test_stuck_decision(self):
        with self.assertRaises(model.BenchError):
            model.search_threshold(lambda vtest: (0.95 * vtest, 1.0, True))


class ParameterFile(unittest.TestCase):
    def full(self):
        params = model.dac_parameters(gains(ideal_units(), 20.0))
        params.update(offset_v=0.1e-3, noise_v=0.15e-3, stored_noise_v=0.06e-3, temp_k=300.15)
        return params

    def test_every_name_written(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "model.params")
            model.write_parameters(path, self.full(), ["test"])
            with open(path) as handle:
                entries = [line.split() for line in handle if not line.startswith("#")]
        self.assertEqual([name for name, _ in entries], model.PARAMETER_NAMES)
        self.assertEqual(len(model.PARAMETER_NAMES), 28)
        self.assertAlmostEqual(float(dict(entries)["offset_v"]), 0.1e-3, places=12)

    def test_missing_name(self):
        params = self.full()
        del params["noise_v"]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model.BenchError):
                model.write_parameters(os.path.join(folder, "model.params"), params, [])

    def test_values_out_of_range(self):
        # an overflowed noise, a temperature left in Celsius, a gain above one
        for name, value in (("noise_v", float("inf")), ("noise_v", float("nan")),
                            ("temp_k", 27.0), ("alpha_n", 1.2), ("offset_v", -0.5),
                            ("stored_noise_v", -1e-6), ("weight_p_3", 0.0)):
            params = self.full()
            params[name] = value
            with self.subTest(name=name, value=value), tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(model.BenchError):
                    model.write_parameters(os.path.join(folder, "model.params"), params, [])

    def test_figures_printed(self):
        lines = model.describe(self.full())
        names = [line.split(" = ")[0] for line in lines]
        for name in ("alpha_p", "alpha_n", "offset_mv", "noise_uv", "stored_noise_uv", "dnl_max_lsb"):
            self.assertIn(name, names)


class Conversions(unittest.TestCase):
    """Each step from a bench figure to a model parameter."""

    NOISE = {"noise_mv": 0.089546, "decision_noise_uv": 57.391,
             "autozero_noise_uv": 59.985, "cof_ktc_uv": 33.565}

    def test_noise_in_volts(self):
        params = model.comparator_parameters(0.0, self.NOISE)
        self.assertAlmostEqual(params["noise_v"], 57.391e-6, delta=1e-12)
        self.assertAlmostEqual(params["stored_noise_v"], math.hypot(59.985, 33.565) * 1e-6, delta=1e-12)

    def test_noise_parts_add_up(self):
        # a total read in the wrong unit, or a part left out, fails
        for name, value in (("noise_mv", 89.546), ("cof_ktc_uv", 0.0), ("decision_noise_uv", 114.782)):
            noise = dict(self.NOISE, **{name: value})
            with self.subTest(name=name), self.assertRaises(model.BenchError):
                model.comparator_parameters(0.0, noise)

    def test_sign_of_offset(self):
        # DEC rises above a threshold of +0.3 mV, so the model subtracts +0.3 mV
        comparator = Comparator(0.3e-3)
        threshold, _, _ = model.search_threshold(comparator)
        params = model.comparator_parameters(threshold, self.NOISE)
        self.assertAlmostEqual(params["offset_v"], 0.3e-3, delta=0.05e-3)
        comparator = Comparator(-0.3e-3)
        threshold, _, _ = model.search_threshold(comparator)
        self.assertLess(model.comparator_parameters(threshold, self.NOISE)["offset_v"], -0.25e-3)

    def test_kelvin(self):
        self.assertAlmostEqual(model.kelvin(27.0), 300.15, places=9)
        self.assertAlmostEqual(model.kelvin(-40.0), 233.15, places=9)

    def test_alpha_of_each_array(self):
        # the N array carries 40 units more top-plate parasitic than the P array
        figures = gains(ideal_units(), 20.0)
        figures.update({key.replace("_p_", "_n_"): value
                        for key, value in gains(ideal_units(), 60.0).items() if "_p_" in key})
        params = model.dac_parameters(figures)
        self.assertAlmostEqual(params["alpha_p"], 1024 / 1044, places=12)
        self.assertAlmostEqual(params["alpha_n"], 1024 / 1084, places=12)

    def test_weight_error_in_lsb(self):
        # one unit more on bit 9 of one array is half an LSB of the differential DAC
        units = ideal_units()
        units["9"] = 513
        params = model.dac_parameters(gains(units, 0.0))
        errors = model.weight_errors_lsb(params, "p")
        self.assertAlmostEqual(errors[9], 0.5 * (1024 * 513 / 1025 - 512), places=9)
        self.assertAlmostEqual(errors[9], 0.25, delta=0.01)
        lines = dict(line.split(" = ") for line in model.describe(
            dict(params, offset_v=0.0, noise_v=0.0, stored_noise_v=0.0, temp_k=300.0)))
        self.assertAlmostEqual(float(lines["weight_error_p_lsb"]), errors[9], places=4)


if __name__ == "__main__":
    unittest.main()
