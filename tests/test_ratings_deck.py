#!/usr/bin/env python3
# ============================================================================
# test_ratings_deck.py  checks of the ratings bench arithmetic
# ============================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from deck_cases import VDD, pwl, run_deck  # noqa: E402

CELLS = ("xdut", "xcstore1", "xcstore2", "xcrail", "iload", ".ic")

# a stand-in for the generated measures, written the same way
MEASURES = [
    "let extreme = vecmax(v(node) * window - 1000 * (1 - window))",
    'echo "node_top = $&extreme"',
    "let across = v(node) - v(low)",
    "let extreme = vecmin(across * window + 1000 * (1 - window))",
    'echo "cap_pair_lo = $&extreme"',
]


def pulses(times, width=0.1e-3, edge=1e-6):
    """full high for width after each time."""
    points = [(0.0, 0.0)]
    for start in times:
        points += [(start, 0.0), (start + edge, VDD),
                   (start + width, VDD), (start + width + edge, 0.0)]
    return points


class Trips(unittest.TestCase):

    def case(self, times, node_points):
        sources = [pwl("vfull", "full", pulses(times)),
                   pwl("vnode", "node", node_points),
                   "vlow low 0 2", "rstore store 0 1meg", "rsmid smid 0 1meg",
                   "rrun run 0 1meg", ".save v(node) v(low)"]
        return run_deck("ratings.sp", CELLS, sources, {"vdd": VDD},
                        {".include benches/ratings_meas.inc": MEASURES,
                         ".include benches/ratings_save.inc": [],
                         ".include benches/pump_profile.inc": []})

    def test_count_and_first_trip(self):
        figures = self.case([3e-3, 5e-3, 8e-3], [(0, 1.0), (10e-3, 1.0)])
        self.assertEqual(figures["trips"], 3)
        self.assertAlmostEqual(figures["first_trip_ms"], 3.0, delta=0.01)

    def test_one_trip(self):
        figures = self.case([6e-3], [(0, 1.0), (10e-3, 1.0)])
        self.assertEqual(figures["trips"], 1)
        self.assertAlmostEqual(figures["first_trip_ms"], 6.0, delta=0.01)

    def test_extremes_start_at_the_first_trip(self):
        # the node peaks at 11 V and dips to 9.0 V before the first trip, and
        # spans 9.2-9.5 V after it
        node = [(0, 11.0), (1e-3, 11.0), (2e-3, 9.0), (4e-3, 9.5), (6e-3, 9.2), (10e-3, 9.2)]
        figures = self.case([3e-3, 7e-3], node)
        self.assertAlmostEqual(figures["node_top"], 9.5, delta=0.01)
        self.assertAlmostEqual(figures["cap_pair_lo"], 9.2 - 2, delta=0.01)


if __name__ == "__main__":
    unittest.main()
