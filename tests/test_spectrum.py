# ----------------------------------------------------------------------------
# test_spectrum.py   known answers of SNDR and SFDR
# ----------------------------------------------------------------------------

import math
import os
import random
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import spectrum  # noqa: E402

SAMPLES = 4096
CYCLES = 409
CASES = os.path.join(ROOT, "tests", "cases")


def tone(amplitude, cycles, phase=0.0, count=SAMPLES):
    return [amplitude * math.sin(2 * math.pi * cycles * n / count + phase) for n in range(count)]


def added(*records):
    return [sum(values) for values in zip(*records)]


def quantized(amplitude, cycles=CYCLES):
    return [min(1023, max(0, math.floor(512 + v))) for v in tone(amplitude, cycles)]


def db(ratio):
    return 20 * math.log10(ratio)


class KnownAnswers(unittest.TestCase):
    def test_full_scale_quantized(self):
        # 6.02 * 10 + 1.76 dB for uniform quantization noise
        result = spectrum.analyse(quantized(511.999))
        self.assertAlmostEqual(result["sndr_db"], 61.96, delta=0.25)
        self.assertEqual(result["signal_bin"], CYCLES)
        self.assertAlmostEqual(result["signal_dbfs"], 0.0, delta=0.01)

    def test_half_scale_quantized(self):
        result = spectrum.analyse(quantized(256.0))
        self.assertAlmostEqual(result["sndr_db"], 61.96 - 6.02, delta=0.3)
        self.assertAlmostEqual(result["signal_dbfs"], -6.02, delta=0.01)

    def test_tone_and_spur(self):
        record = added(tone(400.0, CYCLES), tone(0.4, 1000, 0.3))
        result = spectrum.analyse(record)
        self.assertAlmostEqual(result["sndr_db"], 60.0, places=6)
        self.assertAlmostEqual(result["sfdr_db"], 60.0, places=6)
        self.assertEqual(result["spur_bin"], 1000)

    def test_two_spurs_add_in_power(self):
        record = added(tone(400.0, CYCLES), tone(0.4, 818), tone(0.3, 1227))
        result = spectrum.analyse(record)
        self.assertAlmostEqual(result["sndr_db"], db(400.0 / 0.5), places=6)
        self.assertAlmostEqual(result["sfdr_db"], db(400.0 / 0.4), places=6)

    def test_dc_excluded(self):
        record = added(tone(400.0, CYCLES), tone(0.4, 1000))
        shifted = spectrum.analyse([v + 512.0 for v in record])
        self.assertAlmostEqual(shifted["sndr_db"], 60.0, places=6)
        self.assertAlmostEqual(shifted["sfdr_db"], 60.0, places=6)

    def test_nyquist_tone_is_not_halved(self):
        # a tone at Nyquist in cosine phase holds its whole amplitude squared
        nyquist = [0.4 * (-1) ** n for n in range(SAMPLES)]
        result = spectrum.analyse(added(tone(400.0, CYCLES), nyquist))
        self.assertAlmostEqual(result["sfdr_db"], db(400.0 / 0.4) - 10 * math.log10(2), places=6)
        self.assertEqual(result["spur_bin"], SAMPLES // 2)

    def test_noise_doubled(self):
        rng = random.Random(7)
        noise = [rng.gauss(0.0, 1.0) for _ in range(SAMPLES)]
        single = spectrum.analyse(added(tone(400.0, CYCLES), noise))
        double = spectrum.analyse(added(tone(400.0, CYCLES), [2 * v for v in noise]))
        self.assertAlmostEqual(single["sndr_db"] - double["sndr_db"], 6.02, delta=0.01)
        self.assertAlmostEqual(single["sndr_db"], db(400.0 / math.sqrt(2)), delta=0.2)

    def test_signal_amplitude_doubled(self):
        spur = tone(0.4, 1000)
        single = spectrum.analyse(added(tone(200.0, CYCLES), spur))
        double = spectrum.analyse(added(tone(400.0, CYCLES), spur))
        self.assertAlmostEqual(double["sndr_db"] - single["sndr_db"], 6.02, delta=0.01)
        self.assertAlmostEqual(double["sfdr_db"] - single["sfdr_db"], 6.02, delta=0.01)

    def test_harmonic_moved_to_another_bin(self):
        # third harmonic, then the same spur off every harmonic, then the
        # seventh harmonic folded from 2863 to 1233
        for spur_bin in (3 * CYCLES, 1001, SAMPLES - 7 * CYCLES):
            record = added(tone(400.0, CYCLES), tone(0.4, spur_bin))
            result = spectrum.analyse(record)
            self.assertAlmostEqual(result["sfdr_db"], 60.0, places=6, msg=f"spur in bin {spur_bin}")
            self.assertEqual(result["spur_bin"], spur_bin)

    def test_signal_moved_to_another_bin(self):
        for signal_bin in (1, 409, 2047):
            result = spectrum.analyse(added(tone(400.0, signal_bin), tone(0.4, 1500)))
            self.assertEqual(result["signal_bin"], signal_bin)
            self.assertAlmostEqual(result["sndr_db"], 60.0, places=6)


class WorstInBothOrders(unittest.TestCase):
    def test_larger_spur_first_or_last(self):
        for low, high in ((0.4, 0.1), (0.1, 0.4)):
            record = added(tone(400.0, CYCLES), tone(low, 700), tone(high, 1900))
            result = spectrum.analyse(record)
            self.assertAlmostEqual(result["sfdr_db"], 60.0, places=6)
            self.assertEqual(result["spur_bin"], 700 if low > high else 1900)
            self.assertAlmostEqual(result["sndr_db"], db(400.0 / math.hypot(0.4, 0.1)), places=6)

    def test_larger_tone_is_the_signal(self):
        for first, second in ((400.0, 40.0), (40.0, 400.0)):
            record = added(tone(first, 300), tone(second, 1300))
            result = spectrum.analyse(record)
            self.assertEqual(result["signal_bin"], 300 if first > second else 1300)
            self.assertAlmostEqual(result["sfdr_db"], 20.0, places=6)


class BadInput(unittest.TestCase):
    def run_file(self, path):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "spectrum.py"), path],
                              capture_output=True, text=True)

    def test_good_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "codes.txt")
            with open(path, "w") as handle:
                handle.write("".join(f"{code}\n" for code in quantized(511.999)))
            run = self.run_file(path)
        self.assertEqual(run.returncode, 0, run.stderr)
        figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
        self.assertAlmostEqual(float(figures["sndr_db"]), 61.96, delta=0.25)
        self.assertIn("sfdr_db", figures)

    def test_missing_file(self):
        run = self.run_file(os.path.join(CASES, "no_such_file.txt"))
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("sndr_db", run.stdout)

    def test_garbled_file(self):
        run = self.run_file(os.path.join(CASES, "spectrum_garbled.txt"))
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("sndr_db", run.stdout)

    def test_short_file(self):
        run = self.run_file(os.path.join(CASES, "spectrum_short.txt"))
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("sndr_db", run.stdout)

    def test_not_a_power_of_two(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.analyse(quantized(400.0)[:4000])

    def test_code_out_of_range(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.read_codes("512\n1024\n")
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.read_codes("512\n-1\n")

    def test_no_signal(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.analyse([512] * 256)

    def test_not_finite(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.analyse([0.0] * 255 + [float("nan")])


if __name__ == "__main__":
    unittest.main()
