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

    def case(self, times, node_points, store=((0, 9.0), (10e-3, 9.0)),
             run=((0, VDD), (10e-3, VDD))):
        sources = [pwl("vfull", "full", pulses(times)),
                   pwl("vnode", "node", node_points),
                   pwl("vstore", "store", store), pwl("vrun", "run", run),
                   "vlow low 0 2", "rsmid smid 0 1meg",
                   ".save v(node) v(low) v(store)"]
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


class BelowLimit(unittest.TestCase):

    case = Trips.case

    def test_store_fall_over_the_second_half(self):
        figures = self.case([], [(0, 1.0), (10e-3, 1.0)], store=((0, 9.0), (10e-3, 8.8)))
        self.assertEqual(figures["trips"], 0)
        self.assertAlmostEqual(figures["store_fall_mv"], 100.0, delta=1.0)
        self.assertEqual(figures["run_low_points"], 0)

    def test_rising_store_reads_negative(self):
        figures = self.case([], [(0, 1.0), (10e-3, 1.0)], store=((0, 8.8), (10e-3, 9.0)))
        self.assertAlmostEqual(figures["store_fall_mv"], -100.0, delta=1.0)

    def test_run_low_in_the_second_half_is_counted(self):
        run = ((0, VDD), (7e-3, VDD), (7.001e-3, 0), (8e-3, 0), (8.001e-3, VDD), (10e-3, VDD))
        figures = self.case([], [(0, 1.0), (10e-3, 1.0)], run=run)
        self.assertGreater(figures["run_low_points"], 0)

    def test_run_low_in_the_first_half_is_not_counted(self):
        run = ((0, 0), (2e-3, 0), (2.001e-3, VDD), (10e-3, VDD))
        figures = self.case([], [(0, 1.0), (10e-3, 1.0)], run=run)
        self.assertEqual(figures["run_low_points"], 0)

    def test_extremes_from_the_second_half(self):
        # without two trips the first half, and its 11 V, is left out
        # nor is the window started at the single trip at 7 ms
        node = [(0, 11.0), (4e-3, 11.0), (4.5e-3, 9.2), (6e-3, 9.6), (7e-3, 9.2), (10e-3, 9.3)]
        figures = self.case([7e-3], node)
        self.assertAlmostEqual(figures["node_top"], 9.6, delta=0.01)


if __name__ == "__main__":
    unittest.main()
