# ----------------------------------------------------------------------------
# test_comparator_offset.py   threshold search of the offset bench
# ----------------------------------------------------------------------------

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import comparator_offset  # noqa: E402
import deck  # noqa: E402


class LinearComparator:
    """Frames of a comparator with a known threshold after each history.

    The plates follow the bottom-plate test value with gain alpha, the gain
    stage is linear about the estimate of each history, and DEC is high
    where the plates lie above the threshold, which the latch's own offset
    may put beside the estimate.
    """

    def __init__(self, estimates, latch=0.0, alpha=0.95, slope=120.0, rising=True):
        self.estimates = estimates
        self.latch = latch
        self.alpha = alpha
        self.slope = slope
        self.rising = rising
        self.tests = []

    def frame(self, hist, vtest):
        plates = self.alpha * vtest
        above = plates > self.estimates[hist] + self.latch
        return {"plate_v": plates,
                "stage_v": self.slope * (plates - self.estimates[hist]),
                "decision": 1.0 if above == self.rising else 0.0}

    def first(self):
        return self.frame(1, 0.0)

    def history(self, hist):
        return self.frame(hist, 0.0)

    def test(self, hist, vtest):
        self.tests.append(hist)
        return self.frame(hist, vtest)


def threshold(comparator, hist):
    return comparator.estimates[hist] + comparator.latch


class KnownThresholds(unittest.TestCase):
    def search(self, comparator):
        bound = comparator_offset.offset(comparator)
        far = max(comparator.estimates, key=lambda h: (abs(comparator.estimates[h]), -h))
        return bound, threshold(comparator, far), far

    def test_positive_offset_gives_upper_end(self):
        comparator = LinearComparator({1: 0.20e-3, 2: 0.31e-3, 3: 0.25e-3})
        bound, known, far = self.search(comparator)
        self.assertEqual(far, 2)
        self.assertGreater(bound, known)
        self.assertAlmostEqual(bound, known + comparator_offset.HALF, places=9)

    def test_negative_offset_gives_lower_end(self):
        comparator = LinearComparator({1: -0.42e-3, 2: -0.30e-3, 3: -0.35e-3})
        bound, known, far = self.search(comparator)
        self.assertEqual(far, 1)
        self.assertLess(bound, known)
        self.assertAlmostEqual(bound, known - comparator_offset.HALF, places=9)

    def test_latch_offset_widens_the_bracket(self):
        # threshold 0.4 mV and -0.2 mV, away from the estimate of 0.1 mV
        for latch in (0.3e-3, -0.3e-3):
            comparator = LinearComparator({1: 0.1e-3, 2: 0.05e-3, 3: -0.02e-3}, latch=latch)
            bound, known, far = self.search(comparator)
            self.assertEqual(far, 1)
            self.assertGreater(len(comparator.tests), 3)
            if latch > 0:
                self.assertGreater(bound, known)
            else:
                self.assertLess(bound, known)
            self.assertLess(abs(bound - known), 0.2e-3)

    def test_decisions_after_the_worst_history(self):
        comparator = LinearComparator({1: 0.1e-3, 2: -0.2e-3, 3: 0.15e-3})
        self.search(comparator)
        # the slope frame, then decisions of history 2 only
        self.assertEqual(comparator.tests[0], 1)
        self.assertEqual(set(comparator.tests[1:]), {2})

    def test_falling_decisions_are_refused(self):
        comparator = LinearComparator({1: 0.1e-3, 2: 0.0, 3: 0.0}, rising=False)
        with self.assertRaises(deck.DeckError):
            comparator_offset.offset(comparator)

    def test_no_bracket_is_refused(self):
        comparator = LinearComparator({1: 0.1e-3, 2: 0.0, 3: 0.0}, latch=1.0)
        with self.assertRaises(deck.DeckError):
            comparator_offset.offset(comparator)

    def test_flat_gain_stage_is_refused(self):
        comparator = LinearComparator({1: 0.1e-3, 2: 0.0, 3: 0.0}, slope=-5.0)
        with self.assertRaises(deck.DeckError):
            comparator_offset.offset(comparator)


if __name__ == "__main__":
    unittest.main()
