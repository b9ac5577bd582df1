#!/usr/bin/env python3
# ============================================================================
# test_det_lim_measures.py  checks of the det and lim bench arithmetic
# ============================================================================
"""The .control blocks of benches/det.sp and benches/lim.sp are run with the
detector or limit replaced by sources of known behaviour. Each case keeps the
bench's own ramps and measures."""

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from deck_cases import VDD, pwl, run_deck  # noqa: E402



def pulses(edges, edge=100e-9):
    """A 0 to VDD waveform that toggles at each listed time, low at first."""
    points = [(0.0, 0.0)]
    level = 0.0
    for t in edges:
        points.append((t, level))
        level = VDD - level
        points.append((t + edge, level))
    return points


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

# Times at which the bench's own rail crosses round values
RISE_SLOW = 7.0e-3       # 1.76 V on the 20 mV/ms rise
FALL_SLOW = 17.0e-3      # 1.50 V on the 20 mV/ms fall
RISE_FAST = 22.675e-3    # 1.80 V on the 2 V/ms rise
CROSS_FAST = 23.54e-3    # 1.50 V on the 10 V/ms fall
FALL_FAST = 23.545e-3    # 1.45 V on the 10 V/ms fall
REARM = 24.3e-3          # rail above VH before the first step
STEP = 26.2e-3           # step to 1.45 V
REARM_DEEP = 26.8e-3     # rail above VH before the second step
STEP_DEEP = 28.2e-3      # step to 1.40 V
REARM_LAST = 32.0e-3     # 1.76 V on the last 20 mV/ms rise
STEP_LAST = 37.5e-3      # step to 1.30 V


class DetBench(unittest.TestCase):
    cells = ("xdet", "xload", "xdetp", "xloadp")

    def case(self, edges, power_edges=(), power_load=None):
        sources = [pwl("vthi", "rail_hi", pulses(edges)),
                   pwl("vphi", "powerhi", pulses(power_edges))]
        if power_load:
            sources.append(f"rpowerload powerrail 0 {power_load}")
        return run_deck("det.sp", self.cells, sources)

    def normal(self, release=12e-6, deep=3e-6, last=5e-6):
        return [RISE_SLOW, FALL_SLOW, RISE_FAST, FALL_FAST,
                REARM, STEP + release, REARM_DEEP, STEP_DEEP + deep,
                REARM_LAST, STEP_LAST + last]

    def test_known_answer(self):
        figures = self.case(self.normal())
        self.assertAlmostEqual(figures["vh"], 1.76, delta=0.002)
        self.assertAlmostEqual(figures["vl"], 1.50, delta=0.002)
        self.assertAlmostEqual(figures["hyst_mv"], 260.0, delta=3.0)
        self.assertAlmostEqual(figures["vh_fast"], 1.80, delta=0.002)
        self.assertAlmostEqual(figures["vl_fast"], 1.45, delta=0.002)
        self.assertAlmostEqual(figures["delay_fall_us"], (FALL_FAST - CROSS_FAST) * 1e6, delta=0.2)
        self.assertAlmostEqual(figures["release_us"], 12.0, delta=0.2)
        self.assertAlmostEqual(figures["release_deep_us"], 3.0, delta=0.2)
        self.assertEqual(figures["rebounds"], 0)

    def test_rebounds(self):
        # a rise 0.2 us after the release and a second one later count twice
        edges = self.normal() + [STEP_LAST + 5.2e-6, STEP_LAST + 90e-6,
                                 STEP_LAST + 200e-6, STEP_LAST + 300e-6]
        figures = self.case(edges)
        self.assertEqual(figures["rebounds"], 2)

    def test_low_before_last_step(self):
        # rail_hi rises only after the step, so no rebound is judged
        edges = self.normal()
        edges[8] = STEP_LAST + 10e-6
        edges[9] = STEP_LAST + 50e-6
        figures = self.case(edges)
        self.assertNotIn("rebounds", figures)
        self.assertIn("release_us", figures)

    def test_no_release_after_last_step(self):
        # rail_hi stays high after the step, so no rebound count is printed
        figures = self.case(self.normal()[:-1])
        self.assertNotIn("rebounds", figures)
        self.assertIn("release_deep_us", figures)

    def test_release_scale(self):
        figures = self.case(self.normal(release=40e-6, deep=25e-6))
        self.assertAlmostEqual(figures["release_us"], 40.0, delta=0.3)
        self.assertAlmostEqual(figures["release_deep_us"], 25.0, delta=0.3)

    def test_low_before_step(self):
        # rail_hi falls 0.1 ms before the step, so no release is judged
        edges = self.normal()
        edges[5] = STEP - 0.1e-3
        figures = self.case(edges)
        self.assertNotIn("release_us", figures)
        self.assertIn("release_deep_us", figures)

    def test_release_after_hold(self):
        figures = self.case(self.normal(deep=0.32e-3))
        self.assertNotIn("release_deep_us", figures)
        self.assertIn("release_us", figures)

    def test_no_slow_fall(self):
        # rail_hi rises once and stays high, so the thresholds are not printed
        figures = self.case([RISE_SLOW])
        for name in ("vh", "vl", "hyst_mv", "delay_fall_us", "vh_fast", "vl_fast", "rebounds"):
            self.assertNotIn(name, figures)

    def test_power_up_released(self):
        figures = self.case(self.normal())
        self.assertEqual(figures["powerup_asserts"], 0)

    def test_power_up_asserted(self):
        # a 50 us assertion 1 ms after the power-up ramp counts
        figures = self.case(self.normal(), power_edges=[1e-3, 1.05e-3])
        self.assertEqual(figures["powerup_asserts"], 1)

    def test_power_up_rail_short(self):
        # the power-up rail held at half its level gives no figure
        figures = self.case(self.normal(), power_load="10k")
        self.assertNotIn("powerup_asserts", figures)
        self.assertIn("vh", figures)

    def test_late_fast_rise(self):
        # the rise after the 2 V/ms section ended gives no fast threshold
        edges = self.normal()
        edges[2] = 22.9e-3
        figures = self.case(edges)
        self.assertNotIn("vh_fast", figures)
        self.assertIn("vl_fast", figures)


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

def full_source(limit=9.3, lag=0.0, inverted=False):
    """full as a steep function of the store, optionally lagging by an RC."""
    sign = -1 if inverted else 1
    node = "store"
    lines = []
    if lag > 0:
        lines = ["elag lagin 0 store 0 1", "rlag lagin lagged 1meg", f"clag lagged 0 {lag / 1e6:g}"]
        node = "lagged"
    exponent = f"{-sign}*(v({node})-{limit})*500"
    lines.append(f"bfull full 0 v = {VDD}/(1+exp(max(-200,min(200,{exponent}))))")
    return lines


class LimBench(unittest.TestCase):
    cells = ("xlim", "xload")
    params = {"vdd": VDD}

    def case(self, extra, **kwargs):
        return run_deck("lim.sp", self.cells, full_source(**kwargs) + extra, self.params)

    def test_known_answer(self):
        figures = self.case(["rdiv store 0 20g"])
        self.assertAlmostEqual(figures["vlim"], 9.3, delta=0.002)
        self.assertAlmostEqual(figures["idiv_na"], 0.5, delta=0.01)

    def test_first_trip_known_answer(self):
        figures = self.case(["rdiv store 0 20g"])
        self.assertAlmostEqual(figures["empty_mv"], 0.0, delta=0.5)
        self.assertAlmostEqual(figures["vlim_empty"], 9.3, delta=0.002)

    def test_late_first_trip(self):
        # an 8 ms lag puts the fast-ramp trip 180 mV above the slow one, so
        # no VLIM is printed, while the 47.85 V/s fill trips 383 mV late,
        # past the 0.25 V that the fill once ended at
        figures = self.case([], lag=8e-3)
        self.assertNotIn("vlim", figures)
        self.assertAlmostEqual(figures["vlim_empty"], 9.683, delta=0.01)

    def test_first_trip_lagging(self):
        # a 0.5 ms lag puts the 47.8 V/s trip from empty 22.6 mV above the
        # 2.5 V/s trip, and the 25 V/s trip still agrees within 50 mV
        figures = self.case([], lag=0.5e-3)
        self.assertIn("vlim", figures)
        self.assertAlmostEqual(figures["empty_mv"], 22.6, delta=1.0)

    def test_current_into_store(self):
        figures = self.case(["idiv 0 store dc 0.3n"])
        self.assertAlmostEqual(figures["idiv_na"], -0.3, delta=0.01)

    def test_ramps_disagree(self):
        # a 4 ms lag puts the fast-ramp trip 90 mV above the slow one
        figures = self.case([], lag=4e-3)
        self.assertNotIn("vlim", figures)

    def test_falling_full(self):
        figures = self.case([], inverted=True)
        self.assertNotIn("vlim", figures)

    def test_no_trip(self):
        figures = self.case([], limit=12.0)
        self.assertNotIn("vlim", figures)
        self.assertNotIn("empty_mv", figures)
        self.assertNotIn("vlim_empty", figures)


if __name__ == "__main__":
    unittest.main()
