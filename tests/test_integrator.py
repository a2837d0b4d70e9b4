# ----------------------------------------------------------------------------
# test_integrator.py   the model run as the datasheet tells an integrator
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "model", "params", "tt.params")
VREF_V = 0.8
TOLERANCE = 1
DC_INPUTS = [-0.7, 0.0, 0.3]
BURST_CODES = 4
SINE_CODES = 64
WAKE_EDGES = 11


def kit_cells():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    paths = [os.path.join(folder, name) for name in ("sg13g2_udp.v", "sg13g2_stdcell.v")]
    for path in paths:
        if not os.path.isfile(path):
            raise RuntimeError(f"no kit cell file {path}")
    return paths


def read_params(path):
    """alpha, the mean gain of both arrays, and offset_v from a parameter file."""
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("#", 1)[0].split()
            if fields:
                if len(fields) != 2:
                    raise ValueError(f"{path}: unreadable line {line.strip()!r}")
                values[fields[0]] = float(fields[1])
    return 0.5 * (values["alpha_p"] + values["alpha_n"]), values["offset_v"]


def transfer(vin, alpha, offset_v):
    """The datasheet's code, rounded down and limited to 0 and 1023."""
    return min(1023, max(0, math.floor(512 + 512 * (vin - offset_v) / (alpha * VREF_V))))


def read_record(path):
    """Conversions as (kind, volts, code) and the flags the testbench wrote."""
    conversions = []
    flags = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) == 3 and fields[0] in ("dc", "burst", "sine"):
                conversions.append((fields[0], float(fields[1]), int(fields[2])))
            elif len(fields) == 2 and fields[0] in ("ready_asleep", "ready_edges", "ready_after_burst"):
                flags[fields[0]] = int(fields[1])
            else:
                raise ValueError(f"{path} line {number}: unreadable {line.strip()!r}")
    return conversions, flags


class Transfer(unittest.TestCase):
    def test_known_codes(self):
        self.assertEqual(transfer(0.4, 1.0, 0.0), 768)
        self.assertEqual(transfer(-0.4, 1.0, 0.0), 256)
        self.assertEqual(transfer(0.0, 1.0, 0.0), 512)
        self.assertEqual(transfer(0.9, 1.0, 0.0), 1023)
        self.assertEqual(transfer(-0.9, 1.0, 0.0), 0)
        # half the gain doubles the codes from mid-code
        self.assertEqual(transfer(0.2, 0.5, 0.0), 768)

    def test_offset_moves_the_codes_down(self):
        lsb = 2 * VREF_V / 1024
        self.assertEqual(transfer(0.0 + 0.5 * lsb, 1.0, 10 * lsb), 502)
        self.assertEqual(transfer(0.0 + 0.5 * lsb, 1.0, -10 * lsb), 522)

    def test_garbled_record(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "codes.txt")
            with open(path, "w") as handle:
                handle.write("dc 0.3 708\nsine 0.1 x12\n")
            with self.assertRaises(ValueError):
                read_record(path)


class Integrator(unittest.TestCase):
    """Compiles and runs the model with the datasheet's commands."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        image = os.path.join(cls.folder.name, "integrator_tb.vvp")
        record = os.path.join(cls.folder.name, "codes.txt")
        build = subprocess.run(["iverilog", "-g2012", "-s", "integrator_tb", "-o", image,
                                "rtl/sar_logic.sv", "model/sar_adc_model.sv", *kit_cells(),
                                "tests/integrator_tb.sv"],
                               cwd=ROOT, capture_output=True, text=True)
        if build.returncode != 0:
            raise RuntimeError(f"iverilog failed:\n{build.stdout}{build.stderr}")
        run = subprocess.run(["vvp", "-n", image, f"+params={PARAMS}", "+seed=1", f"+out={record}"],
                             cwd=ROOT, capture_output=True, text=True)
        cls.log = run.stdout + run.stderr
        if run.returncode != 0 or "integrator_tb: done" not in cls.log:
            raise RuntimeError(f"integrator_tb stopped:\n{cls.log}")
        cls.conversions, cls.flags = read_record(record)
        cls.alpha, cls.offset_v = read_params(PARAMS)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def codes(self, kind):
        return [(volts, code) for name, volts, code in self.conversions if name == kind]

    def check_transfer(self, kind, count):
        conversions = self.codes(kind)
        self.assertEqual(len(conversions), count)
        for volts, code in conversions:
            expected = transfer(volts, self.alpha, self.offset_v)
            self.assertLessEqual(abs(code - expected), TOLERANCE,
                                 f"{kind} at {volts:+.6f} V: code {code}, datasheet {expected}")

    def test_parameter_file(self):
        self.assertIn(f"parameters {PARAMS}, seed 1", self.log)
        self.assertGreater(self.alpha, 0.95)
        self.assertLess(self.alpha, 1.0)

    def test_power_up(self):
        self.assertEqual(self.flags["ready_asleep"], 0)
        self.assertEqual(self.flags["ready_edges"], WAKE_EDGES)
        self.assertEqual(self.flags["ready_after_burst"], 0)

    def test_dc_inputs(self):
        self.check_transfer("dc", len(DC_INPUTS))
        self.assertEqual([volts for volts, _ in self.codes("dc")], DC_INPUTS)
        zero = [code for volts, code in self.codes("dc") if volts == 0.0]
        self.assertLessEqual(abs(zero[0] - 512), 1)

    def test_burst(self):
        self.check_transfer("burst", BURST_CODES)

    def test_sine(self):
        self.check_transfer("sine", SINE_CODES)
        codes = [code for _, code in self.codes("sine")]
        self.assertGreater(max(codes) - min(codes), 800)

    def test_no_warning(self):
        self.assertNotIn("warning", self.log)


if __name__ == "__main__":
    unittest.main()
