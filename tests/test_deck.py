# ----------------------------------------------------------------------------
# test_deck.py   voided runs and garbled figures of the deck runner
# ----------------------------------------------------------------------------

import math
import os
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import deck  # noqa: E402

CLEAN = "No. of Data Rows : 232\nt1                  =  1.500000e-09\ndone\n"


class VoidRuns(unittest.TestCase):
    def test_clean_run(self):
        self.assertIsNone(deck.void_reason(0, CLEAN))

    def test_exit_status(self):
        self.assertIn("exit 1", deck.void_reason(1, CLEAN))

    def test_failed_measure(self):
        # ngspice keeps the old value of a failed measure and exits 0
        output = CLEAN + ("\nError: measure  t1  when(WHEN) : out of interval\n"
                          " meas tran t1 when v(a)=2 rise=1 failed!\n\nt1 = 1.5E-09\n")
        self.assertIn("measure", deck.void_reason(0, output))
        self.assertIn("failed", deck.void_reason(0, " meas tran t2 when v(a)=3 rise=1 failed!\n"))

    def test_error_line(self):
        self.assertIsNotNone(deck.void_reason(0, CLEAN + "Error: no such vector v(x)\n"))

    def test_stopped_step(self):
        self.assertIn("stopped", deck.void_reason(0, CLEAN + "doAnalyses: TRAN:  Timestep too small\n"))
        self.assertIsNotNone(deck.void_reason(0, CLEAN + "transient stopped before its end\n"))


class Figures(unittest.TestCase):
    def test_last_value_wins(self):
        text = "plate_v             =  4.7e-05\nplate_v = 4.6950760000e-05\nnoise: 3\n"
        figures = deck.parse_figures(text)
        self.assertEqual(figures["plate_v"], 4.695076e-05)
        self.assertNotIn("noise", figures)

    def test_not_finite_is_refused(self):
        figures = deck.parse_figures("noise_mv = 1e999\nx = nan\ny = -inf\ngood = 0.25\n")
        self.assertTrue(math.isinf(figures["noise_mv"]))
        self.assertTrue(math.isnan(figures["x"]))
        self.assertEqual(deck.require(figures, ["good"], "bench"), figures)
        for name in ("noise_mv", "x", "y", "missing"):
            with self.assertRaises(deck.DeckError):
                deck.require(figures, ["good", name], "bench")


class BenchSource(unittest.TestCase):
    """A bench deck of the text BENCH in a folder with its own header and netlist."""

    BENCH = ""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name
        paths = {"SIGNOFF_HEADER": os.path.join(self.folder, "header.sp"),
                 "SIGNOFF_NETLIST": os.path.join(self.folder, "netlist.sp")}
        patcher = mock.patch.dict(os.environ, paths)
        patcher.start()
        self.addCleanup(patcher.stop)
        self.source = os.path.join(self.folder, "bench.sp")
        with open(self.source, "w") as handle:
            handle.write(self.BENCH)


class Compose(BenchSource):
    BENCH = "* bench title\n.include circuits/sar_adc.sp\n.param vtest = 0\n.end\n"

    def test_params_and_settings(self):
        text = deck.compose(self.source, "frame 1", {"vtest": 0.5e-3}, {"stage": 2})
        lines = text.splitlines()
        self.assertEqual(lines[0], "* frame 1")
        self.assertEqual(lines[1], f".include {os.environ['SIGNOFF_HEADER']}")
        self.assertIn("set stage = 2", lines)
        self.assertIn(".param vtest = 0.0005", lines)
        self.assertIn(f".include {deck.ROOT}/circuits/sar_adc.sp", lines)
        self.assertNotIn("* bench title", lines)

    def test_function(self):
        with open(self.source, "a") as handle:
            handle.write(".func vin(k) {-0.76 + k*0.2171}\n")
        text = deck.compose(self.source, "inputs", functions={"vin": "(k) {k < 0.5 ? 0.1 : 0.2}"})
        self.assertIn(".func vin(k) {k < 0.5 ? 0.1 : 0.2}", text.splitlines())
        self.assertNotIn("0.2171", text)
        with self.assertRaises(deck.DeckError):
            deck.compose(self.source, "inputs", functions={"vout": "(k) {k}"})

    def test_unknown_param(self):
        with self.assertRaises(deck.DeckError):
            deck.compose(self.source, "frame", {"vnone": 1.0})


if __name__ == "__main__":
    unittest.main()


class Snapshots(BenchSource):
    BENCH = ("* bench title\n.param vtest = 0\nR1 a 0 1k\nRTEMP 0 0 1k rtemp\n.model rtemp r(tc1=0)\n"
             ".control\ntran 1n 10n\n.endc\n\n.end\n")

    def test_circuit_has_no_control(self):
        text = deck.compose_circuit(self.source, "frame 2", {"vtest": 1e-4})
        self.assertNotIn(".control", text)
        self.assertNotIn("tran", text)
        self.assertIn(".param vtest = 0.0001", text.splitlines())
        self.assertTrue(text.rstrip().endswith(".end"))

    def test_control_before_end(self):
        circuit = deck.compose_circuit(self.source, "frame 1")
        lines = deck.with_control(circuit, ["tran 1n 5n", "print v(a)"]).splitlines()
        self.assertEqual(lines[-4:], ["tran 1n 5n", "print v(a)", ".endc", ".end"])
        self.assertEqual(lines.count(".end"), 1)
        self.assertEqual(lines.count(".control"), 1)

    def test_resume_script_loads_then_quits(self):
        lines = deck.resume_script("frame 3", "circuit_3.sp", "test.snap", ["resume"]).splitlines()
        self.assertEqual(lines[0], "* frame 3")
        self.assertLess(lines.index("remcirc"), lines.index("snload circuit_3.sp test.snap"))
        self.assertLess(lines.index("snload circuit_3.sp test.snap"), lines.index("altermod rtemp tc1 = 0"))
        self.assertLess(lines.index("altermod rtemp tc1 = 0"), lines.index("resume"))
        self.assertEqual(lines[-3:], ["quit 0", ".endc", ".end"])

    def test_circuit_without_temperature_anchor_is_refused(self):
        with open(self.source, "w") as handle:
            handle.write("* bench\nR1 a 0 1k\n.end\n")
        with self.assertRaises(deck.DeckError):
            deck.compose_circuit(self.source, "frame")

    def test_two_control_blocks_are_refused(self):
        with open(self.source, "a") as handle:
            handle.write(".control\nop\n.endc\n.end\n")
        with self.assertRaises(deck.DeckError):
            deck.compose_circuit(self.source, "frame")
