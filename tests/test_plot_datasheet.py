# ----------------------------------------------------------------------------
# test_plot_datasheet.py   input reading of the datasheet plots
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import plot_datasheet  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "plot_datasheet.py")
OFFSETS = {"tt": [0.1, -0.2, 0.05], "slow": [0.3, -0.1, 0.0], "fast": [-0.35, 0.2, 0.12]}


class RunFolder(unittest.TestCase):
    """A small sign-off run folder with three offset samples a corner."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.spec = os.path.join(self.folder.name, "spec")
        os.makedirs(self.spec)
        shutil.copy(os.path.join(CASES, "plot_values.csv"), os.path.join(self.spec, "values.csv"))
        for corner in plot_datasheet.CORNERS:
            self.write_codes(corner, "linearity_good.txt")
            for number, value in enumerate(OFFSETS[corner], 1):
                self.write_log(corner, number, f"history 1: estimate\noffset_mv = {value}\n")

    def write_codes(self, corner, case):
        folder = os.path.join(self.spec, "converter", corner)
        os.makedirs(folder, exist_ok=True)
        shutil.copy(os.path.join(CASES, case), os.path.join(folder, "codes.txt"))

    def write_log(self, corner, number, text):
        folder = os.path.join(self.spec, "comparator_offset", f"{corner}_sample_{number}")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "command.log"), "w") as handle:
            handle.write(text)

    def values(self):
        return plot_datasheet.read_values(self.spec)


class GoodInput(RunFolder):
    def test_transfer(self):
        points = plot_datasheet.read_transfer(self.spec, self.values())
        self.assertEqual(sorted(points), sorted(plot_datasheet.CORNERS))
        self.assertEqual(len(points["slow"]), 8)
        self.assertEqual(points["fast"][0], (-0.76, 25))

    def test_offsets_and_band(self):
        offsets = plot_datasheet.read_offsets(self.spec, self.values())
        self.assertEqual(offsets["slow"][0], OFFSETS["slow"])
        self.assertEqual(offsets["tt"][1], (-0.4, 0.3))
        self.assertEqual(offsets["fast"][1], (-0.7, 0.2))

    def test_samples_in_number_order(self):
        for number in range(4, 12):
            self.write_log("tt", number, f"offset_mv = {number}\n")
        samples, _ = plot_datasheet.read_offsets(self.spec, self.values())["tt"]
        self.assertEqual(samples, OFFSETS["tt"] + list(range(4, 12)))

    def test_model_codes(self):
        path = os.path.join(self.folder.name, "sine.txt")
        with open(path, "w") as handle:
            for n in range(64):
                handle.write(f"{round(512 + 400 * math.sin(2 * math.pi * 5 * n / 64))}\n")
        codes, powers, result = plot_datasheet.read_model_codes(path)
        self.assertEqual(len(codes), 64)
        self.assertEqual(len(powers), 33)
        self.assertEqual(result["signal_bin"], 5)


class BadInput(RunFolder):
    def assertFails(self, reader, text):
        with self.assertRaises(plot_datasheet.PlotError) as caught:
            reader(self.spec, self.values())
        self.assertIn(text, str(caught.exception))

    def test_missing_values(self):
        os.remove(os.path.join(self.spec, "values.csv"))
        with self.assertRaises(plot_datasheet.PlotError):
            self.values()

    def test_garbled_values(self):
        shutil.copy(os.path.join(CASES, "plot_values_garbled.csv"), os.path.join(self.spec, "values.csv"))
        with self.assertRaises(plot_datasheet.PlotError):
            self.values()

    def test_values_without_header(self):
        with open(os.path.join(self.spec, "values.csv"), "w") as handle:
            handle.write("converter_inl,tt,0.4,LSB,layout\n")
        with self.assertRaises(plot_datasheet.PlotError):
            self.values()

    def test_corner_without_figure(self):
        with open(os.path.join(CASES, "plot_values.csv")) as handle:
            kept = [line for line in handle if not line.startswith("converter_inl,slow")]
        with open(os.path.join(self.spec, "values.csv"), "w") as handle:
            handle.writelines(kept)
        self.assertFails(plot_datasheet.read_transfer, "converter_inl figure at slow")

    def test_missing_codes(self):
        os.remove(os.path.join(self.spec, "converter", "fast", "codes.txt"))
        self.assertFails(plot_datasheet.read_transfer, "codes.txt")

    def test_garbled_codes(self):
        self.write_codes("tt", "linearity_garbled.txt")
        self.assertFails(plot_datasheet.read_transfer, "not a number")

    def test_missing_offset_line(self):
        self.write_log("slow", 2, "doAnalyses: TRAN:  Timestep too small\n")
        self.assertFails(plot_datasheet.read_offsets, "0 'offset_mv = X' lines")

    def test_garbled_offset(self):
        self.write_log("fast", 3, "offset_mv = 0.1.2\n")
        self.assertFails(plot_datasheet.read_offsets, "not a number")

    def test_repeated_offset(self):
        self.write_log("tt", 1, "offset_mv = 0.1\noffset_mv = 0.2\n")
        self.assertFails(plot_datasheet.read_offsets, "2 'offset_mv = X' lines")

    def test_missing_sample(self):
        shutil.rmtree(os.path.join(self.spec, "comparator_offset", "slow_sample_2"))
        self.assertFails(plot_datasheet.read_offsets, "numbered [1, 3]")

    def test_missing_log(self):
        os.remove(os.path.join(self.spec, "comparator_offset", "tt_sample_3", "command.log"))
        self.assertFails(plot_datasheet.read_offsets, "command.log")

    def test_missing_model_record(self):
        with self.assertRaises(plot_datasheet.PlotError):
            plot_datasheet.read_model_codes(os.path.join(self.folder.name, "no_such_file.txt"))

    def test_garbled_model_record(self):
        for case in ("spectrum_garbled.txt", "spectrum_short.txt"):
            with self.subTest(case=case), self.assertRaises(plot_datasheet.PlotError):
                plot_datasheet.read_model_codes(os.path.join(CASES, case))

    def test_command_writes_nothing(self):
        out = os.path.join(self.folder.name, "png")
        os.remove(os.path.join(self.spec, "converter", "tt", "codes.txt"))
        run = subprocess.run([sys.executable, SCRIPT, "--run", self.spec, "--out", out,
                              "transfer", "offset"], capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("codes.txt", run.stderr)
        self.assertFalse(os.path.exists(out))

    def test_command_without_run_folder(self):
        run = subprocess.run([sys.executable, SCRIPT, "--run", os.path.join(self.folder.name, "none"),
                              "--out", self.folder.name, "offset"], capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("no sign-off run folder", run.stderr)


if __name__ == "__main__":
    unittest.main()
