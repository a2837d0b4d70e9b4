# ----------------------------------------------------------------------------
# test_model.py   known answers of the real-number model
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import tempfile
import unittest
import unittest.mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import run_model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
IDEAL = os.path.join(CASES, "model_ideal.params")
INPUTS = [-0.76 + k * 0.2171 for k in range(8)]
LSB_VOLTS = 0.8 * 2 / 1024


def ideal_code(volts, shift=0.0, gain=1.0):
    return min(1023, max(0, math.ceil(512 + (volts - shift) / (gain * LSB_VOLTS)) - 1))


class ModelCase(unittest.TestCase):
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


class ModelRuns(ModelCase):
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

    def test_pin_warning(self):
        # VINP and VINN are 0.55 V plus and minus half the input, so 0.79 V
        # keeps both pins inside 0.15 V to 0.95 V and -0.85 V and 0.9 V do not
        self.convert(IDEAL, inputs=[0.79, -0.85, 0.9, -0.2])
        with open(os.path.join(self.folder.name, "dc_tb.log")) as handle:
            log = handle.read()
        self.assertEqual(log.count("sar_adc_model: warning at"), 1)
        self.assertIn("VINP 0.1250 V, VINN 0.9750 V", log)
        self.assertIn("warning, 2 samples with VINP or VINN outside 0.15 V to 0.95 V", log)

    def test_no_warning_inside(self):
        self.convert(IDEAL, inputs=[0.79, -0.79, 0.0])
        with open(os.path.join(self.folder.name, "dc_tb.log")) as handle:
            self.assertNotIn("warning", handle.read())

    def test_sampled_noise(self):
        # 1 fF top plates at 300 K add 2.9 mV rms to the sampled input, or
        # 2.0 mV if only one plate were counted
        spread = self.convert(self.params(ctop_p_f="1e-15", ctop_n_f="1e-15", temp_k="300"),
                              inputs=[0.0] * 200)
        rms = math.sqrt(sum((c - 511.5) ** 2 for c in spread) / len(spread)) * LSB_VOLTS
        self.assertGreater(rms, 2.5e-3)
        self.assertLess(rms, 3.3e-3)


class Draws:
    """The model's splitmix64 and Box-Muller draws, for known answers."""

    MASK = (1 << 64) - 1

    def __init__(self, seed):
        self.state = seed & self.MASK

    def uniform(self):
        self.state = (self.state + 0x9E3779B97F4A7C15) & self.MASK
        mixed = self.state
        mixed = ((mixed ^ (mixed >> 30)) * 0xBF58476D1CE4E5B9) & self.MASK
        mixed = ((mixed ^ (mixed >> 27)) * 0x94D049BB133111EB) & self.MASK
        mixed ^= mixed >> 31
        return ((mixed >> 11) + 1.0) / 9007199254740992.0

    def normal(self):
        radius = math.sqrt(-2.0 * math.log(self.uniform()))
        return radius * math.cos(2.0 * math.pi * self.uniform())


class StoredNoise(ModelCase):
    def test_once_a_conversion(self):
        # Each frame draws both plates' kT/C and the stored noise at the
        # sampling instant, then one decision noise in each of ten bit
        # cycles. With only stored noise every frame converts exactly the
        # input less its one draw.
        codes = self.convert(self.params(stored_noise_v="0.01"), seed=3, inputs=[0.0] * 12)
        draws = Draws(3)
        expected = []
        for _ in range(12):
            draws.normal()
            draws.normal()
            stored = 0.01 * draws.normal()
            for _ in range(10):
                draws.normal()
            expected.append(ideal_code(-stored))
        self.assertEqual(codes, expected)
        self.assertGreater(len(set(codes)), 4)


class KitCells(unittest.TestCase):
    def test_paths(self):
        with unittest.mock.patch.dict(os.environ, {"PDK_ROOT": os.environ["PDK_ROOT"]}):
            paths = run_model.kit_cells()
        self.assertEqual([os.path.basename(path) for path in paths], ["sg13g2_udp.v", "sg13g2_stdcell.v"])
        self.assertTrue(all(os.path.isfile(path) for path in paths))

    def test_no_pdk_root(self):
        environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
        with unittest.mock.patch.dict(os.environ, environment, clear=True):
            with self.assertRaisesRegex(run_model.ModelError, "PDK_ROOT is not set"):
                run_model.kit_cells()

    def test_missing_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            with unittest.mock.patch.dict(os.environ, {"PDK_ROOT": folder}):
                with self.assertRaisesRegex(run_model.ModelError, "no kit Verilog cells"):
                    run_model.kit_cells()

    def test_logic_bench_fails_without_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py")],
                                 env={**os.environ, "PDK_ROOT": folder, "SIGNOFF_DIR": folder},
                                 capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("no kit Verilog cells", run.stderr)
        self.assertNotIn("failures =", run.stdout)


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

    def test_not_finite(self):
        # 1e999 reads as an infinite real
        for entry, value in (("noise_v", "1e999"), ("offset_v", "-1e999"), ("alpha_p", "nan")):
            with self.subTest(entry=entry), tempfile.TemporaryDirectory() as folder:
                path = self.replaced(folder, entry, value)
                run = self.run_cli(path)
                self.assertNotEqual(run.returncode, 0)
                self.assertIn(f"'{entry}'", run.stderr)

    def test_out_of_range(self):
        for entry, value in (("noise_v", "0.5"), ("stored_noise_v", "-1e-6"),
                             ("offset_v", "0.2"), ("temp_k", "1e4")):
            with self.subTest(entry=entry), tempfile.TemporaryDirectory() as folder:
                run = self.run_cli(self.replaced(folder, entry, value))
                self.assertNotEqual(run.returncode, 0)
                self.assertIn(entry, run.stderr)

    def replaced(self, folder, entry, value):
        path = os.path.join(folder, "bad.params")
        with open(IDEAL) as source, open(path, "w") as handle:
            for line in source:
                fields = line.split()
                handle.write(f"{entry} {value}\n" if fields and fields[0] == entry else line)
        return path

    def test_missing_file(self):
        run = self.run_cli(os.path.join(CASES, "no_such_file.params"))
        self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
