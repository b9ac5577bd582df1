#!/usr/bin/env python3
# ============================================================================
# test_lim_history.py  checks of the lim bench history arithmetic
# ============================================================================
"""The limit is replaced by a source whose trip moves with the change of the
store since its operating point, as a tap set by a mis-sized capacitive
divider would. The bench's own history runs and measures are kept."""

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from deck_cases import VDD, run_deck  # noqa: E402


def history_source(limit=9.3, error=0.0, inverted=False):
    """full trips where store + error x (store - its operating point) = limit."""
    sign = -1 if inverted else 1
    held = ["eheld heldin 0 store 0 1", "rheld heldin held 1g", "cheld held 0 1"]
    level = f"v(store)+{error}*(v(store)-v(held))-{limit}"
    exponent = f"{-sign}*({level})*500"
    return held + [f"bfull full 0 v = {VDD}/(1+exp(max(-200,min(200,{exponent}))))"]


def expected_history_mv(error):
    # starts 0.5 V and 0.1 V from the trip on either side
    shift = error*0.4/(1 + error)
    return 1000*2*abs(shift)


class LimHistory(unittest.TestCase):
    cells = ("xlim", "xload")
    params = {"vdd": VDD}

    def case(self, **kwargs):
        return run_deck("lim.sp", self.cells, history_source(**kwargs), self.params)

    def test_known_answer(self):
        figures = self.case(error=0.02)
        self.assertAlmostEqual(figures["history_mv"], expected_history_mv(0.02), delta=0.3)

    def test_swapped_sign(self):
        figures = self.case(error=-0.02)
        self.assertAlmostEqual(figures["history_mv"], expected_history_mv(-0.02), delta=0.3)

    def test_no_history(self):
        figures = self.case()
        self.assertLess(figures["history_mv"], 0.3)
        self.assertAlmostEqual(figures["vlim"], 9.3, delta=0.002)

    def test_falling_full(self):
        figures = self.case(error=0.02, inverted=True)
        self.assertNotIn("history_mv", figures)

    def test_no_trip(self):
        figures = self.case(limit=12.0)
        self.assertNotIn("history_mv", figures)


if __name__ == "__main__":
    unittest.main()
