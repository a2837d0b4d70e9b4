# ----------------------------------------------------------------------------
# test_model.py   known answers of the real-number model
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import run_model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
IDEAL = os.path.join(CASES, "model_ideal.params")
INPUTS = [-0.76 + k * 0.2171 for k in range(8)]
LSB_VOLTS = 0.8 * 2 / 1024


def ideal_code(volts, shift=0.0, gain=1.0):
    return min(1023, max(0, math.ceil(512 + (volts - shift) / (gain * LSB_VOLTS)) - 1))


class ModelRuns(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def params(self, **changes):
        """The ideal parameter file with some entries replaced."""
        lines = []
        with open(IDEAL) as handle:
            for line in handle:
                fields = line.split()
                if fields and fields[0] in changes:
                    line = f"{fields[0]} {changes[fields[0]]}\n"
                lines.append(line)
        path = os.path.join(self.folder.name, f"model_{len(os.listdir(self.folder.name))}.params")
        with open(path, "w") as handle:
            handle.writelines(lines)
        return path

    def convert(self, params, seed=1, inputs=None):
        out = os.path.join(self.folder.name, "codes.txt")
        input_file = None
        if inputs is not None:
            input_file = os.path.join(self.folder.name, "inputs.txt")
            with open(input_file, "w") as handle:
                handle.write("".join(f"{volts!r}\n" for volts in inputs))
        return run_model.run("dc", params, seed, out, input_file)

    def test_ideal_codes(self):
        self.assertEqual(self.convert(IDEAL), [ideal_code(v) for v in INPUTS])
        self.assertEqual(self.convert(IDEAL), [25, 164, 303, 442, 581, 720, 859, 998])

    def test_gain(self):
        codes = self.convert(self.params(alpha_p="0.98", alpha_n="0.98"))
        self.assertEqual(codes, [ideal_code(v, gain=0.98) for v in INPUTS])
        self.assertEqual(codes[-1], 1008)

    def test_sign_of_offset(self):
        # an offset of ten LSB takes ten codes off every input
        codes = self.convert(self.params(offset_v=repr(10 * LSB_VOLTS)))
        self.assertEqual(codes, [ideal_code(v) - 10 for v in INPUTS])
        codes = self.convert(self.params(offset_v=repr(-10 * LSB_VOLTS)))
        self.assertEqual(codes, [ideal_code(v) + 10 for v in INPUTS])

    def test_weight_of_one_array(self):
        # bit 9 of the P array 2% heavy moves every threshold below mid-code
        # by 0.01 * 0.8 V, the change of the arrays' sum
        codes = self.convert(self.params(weight_p_9="0.51"), inputs=[-0.1, 0.1007])
        self.assertEqual(codes, [ideal_code(-0.1, shift=-0.008), ideal_code(0.1007)])
        self.assertEqual(codes, [453, 576])

    def test_seed(self):
        noisy = self.params(noise_v="0.003")
        first = self.convert(noisy, seed=5)
        self.assertEqual(self.convert(noisy, seed=5), first)
        self.assertNotEqual(self.convert(noisy, seed=6), first)
        self.assertTrue(all(abs(c - i) <= 8 for c, i in zip(first, [ideal_code(v) for v in INPUTS])))

    def test_sampled_noise(self):
        # 1 fF top plates at 300 K add 2.9 mV rms to the sampled input, or
        # 2.0 mV if only one plate were counted
        spread = self.convert(self.params(ctop_p_f="1e-15", ctop_n_f="1e-15", temp_k="300"),
                              inputs=[0.0] * 200)
        rms = math.sqrt(sum((c - 511.5) ** 2 for c in spread) / len(spread)) * LSB_VOLTS
        self.assertGreater(rms, 2.5e-3)
        self.assertLess(rms, 3.3e-3)


class BadParameters(unittest.TestCase):
    def run_cli(self, params):
        with tempfile.TemporaryDirectory() as folder:
            return subprocess.run([sys.executable, os.path.join(ROOT, "model", "run_model.py"),
                                   "dc", "--params", params, "--seed", "1",
                                   "--out", os.path.join(folder, "codes.txt")],
                                  capture_output=True, text=True)

    def test_good_file(self):
        run = self.run_cli(IDEAL)
        self.assertEqual(run.returncode, 0, run.stderr)

    def test_missing_entry(self):
        run = self.run_cli(os.path.join(CASES, "model_missing_entry.params"))
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("missing entry 'noise_v'", run.stderr)

    def test_garbled_entry(self):
        run = self.run_cli(os.path.join(CASES, "model_garbled.params"))
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("unparsable entry 'weight_n_3'", run.stderr)

    def test_missing_file(self):
        run = self.run_cli(os.path.join(CASES, "no_such_file.params"))
        self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
