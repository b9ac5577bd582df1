#!/usr/bin/env python3
# ============================================================================
# test_bench_measures.py  checks of the osc and drv bench arithmetic
# ============================================================================
"""The .control blocks of benches/osc.sp and benches/drv.sp are run on
synthetic waveforms with known answers. Each case replaces the clock source
and drivers by PWL sources and keeps the bench's own sources and measures."""

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from deck_cases import VDD, pwl, run_deck  # noqa: E402

CELLS = ("xbias", "xosc", "xdrv", "xcl1", "xcl2", "cwl1", "cwl2")


def square(start, stop, period, first_high=False, edge=20e-9):
    """Square wave from start to stop, low before start."""
    points = [(0.0, 0.0)]
    level = VDD if first_high else 0.0
    t = start
    points.append((t, 0.0))
    points.append((t + edge, level))
    half = period / 2
    while t + half < stop:
        t += half
        points.append((t, level))
        level = VDD - level
        points.append((t + edge, level))
    return points


def phases_from_clock(bursts, period, gap12, gap21, swap=(), edge=20e-9):
    """p1 and p2 for a list of bursts (start, stop, clk high at start).

    p1 follows clk low and p2 clk high, each delayed by its gap after the
    other phase falls, and p2 is held off until p1 has risen once. A burst
    listed in swap gets an extra p2 pulse right after its start, so it must
    start with clk high for p2 to lead."""
    p1 = [(0.0, 0.0)]
    p2 = [(0.0, 0.0)]
    for index, (start, stop, high) in enumerate(bursts):
        events = []
        t = start
        state = high
        armed = False
        if index in swap:
            p2 += [(start + 0.5e-6, 0.0), (start + 0.5e-6 + edge, VDD),
                   (start + 5e-6, VDD), (start + 5e-6 + edge, 0.0)]
        while t < stop:
            half = period / 2
            if state:
                if armed:
                    events.append(("p2", t + (gap12 if t > start else 0.5e-6), min(t + half, stop)))
            else:
                events.append(("p1", t + (gap21 if t > start else 0.5e-6), min(t + half, stop)))
                armed = True
            t += half
            state = not state
        for phase, rise, fall in events:
            if rise >= fall:
                continue
            target = p1 if phase == "p1" else p2
            target += [(rise, 0.0), (rise + edge, VDD), (fall, VDD), (fall + edge, 0.0)]
    return p1, p2


class OscBench(unittest.TestCase):
    params = {"vdd": VDD, "tramp": "10u"}
    start = 10e-6 + 1.5e-3

    def case(self, clock_period, p2_stuck=False, clock_stuck=False):
        stop = self.start + 1.3e-3
        clk = [(0.0, 0.0)] if clock_stuck else square(self.start, stop, clock_period)
        p1 = square(self.start + clock_period / 2 + 1e-6, stop, clock_period)
        p2 = [(0.0, 0.0)] if p2_stuck else square(self.start + 1e-6, stop, clock_period)
        sources = [pwl("vtclk", "clk", clk), pwl("vtp1", "p1", p1), pwl("vtp2", "p2", p2)]
        return run_deck("osc.sp", CELLS, sources, self.params)

    def test_known_frequency(self):
        figures = self.case(40e-6)
        self.assertEqual(figures.get("started"), 1)
        self.assertAlmostEqual(figures["freq_khz"], 25.0, delta=0.2)

    def test_half_frequency(self):
        figures = self.case(80e-6)
        self.assertEqual(figures.get("started"), 1)
        self.assertAlmostEqual(figures["freq_khz"], 12.5, delta=0.1)

    def test_implausible_frequency(self):
        figures = self.case(5e-6)
        self.assertEqual(figures.get("started"), 0)
        self.assertNotIn("freq_khz", figures)

    def test_stuck_clock(self):
        figures = self.case(40e-6, clock_stuck=True)
        self.assertEqual(figures.get("started"), 0)
        self.assertNotIn("freq_khz", figures)

    def test_stuck_phase(self):
        figures = self.case(40e-6, p2_stuck=True)
        self.assertEqual(figures.get("started"), 0)


class DrvBench(unittest.TestCase):
    params = {"vdd": VDD}
    restarts = [1.000e-3, 1.904e-3, 2.004e-3, 2.116e-3, 2.240e-3, 2.376e-3, 2.524e-3]
    highs = [False, True, False, True, True, False, True]
    period = 50e-6

    def case(self, gap12, gap21, load_ohm=80e6, swap=(), all_low=False, no_clock=False):
        bursts = []
        ends = self.restarts[1:] + [2.7e-3]
        clk = [(0.0, 0.0)]
        for (start, stop, high) in zip(self.restarts, ends, self.highs):
            high = False if all_low else high
            bursts.append((start, stop - 1e-6, high))
            level = VDD if high else 0.0
            clk += [(start - 2e-6, clk[-1][1]), (start - 2e-6 + 20e-9, level)]
            t = start - 2e-6
            while t + self.period / 2 < stop - 2e-6:
                t += self.period / 2
                clk += [(t, level), (t + 20e-9, VDD - level)]
                level = VDD - level
        if no_clock:
            clk = [(0.0, 0.0)]
        p1, p2 = phases_from_clock(bursts, self.period, gap12, gap21, swap)
        sources = [pwl("vtclk", "clk", clk), pwl("vtp1", "p1", p1), pwl("vtp2", "p2", p2),
                   f"rtload rail 0 {load_ohm:g}"]
        return run_deck("drv.sp", CELLS, sources, self.params)

    def test_gap_and_current(self):
        figures = self.case(1.3e-6, 0.9e-6)
        self.assertAlmostEqual(figures["gap_us"], 0.9, delta=0.03)
        self.assertAlmostEqual(figures["irail_na"], 20.0, delta=0.5)
        self.assertEqual(figures.get("first_p1"), 1)

    def test_gap_other_order(self):
        figures = self.case(0.9e-6, 1.3e-6)
        self.assertAlmostEqual(figures["gap_us"], 0.9, delta=0.03)

    def test_current_scale(self):
        figures = self.case(1.3e-6, 1.3e-6, load_ohm=40e6)
        self.assertAlmostEqual(figures["irail_na"], 40.0, delta=1.0)

    def test_burst_starting_with_p2(self):
        figures = self.case(1.3e-6, 1.3e-6, swap=(3,))
        self.assertEqual(figures.get("first_p1"), 0)

    def test_restarts_not_covered(self):
        figures = self.case(1.3e-6, 1.3e-6, all_low=True)
        self.assertNotIn("first_p1", figures)

    def test_no_clock(self):
        figures = self.case(1.3e-6, 1.3e-6, no_clock=True)
        self.assertNotIn("irail_na", figures)


if __name__ == "__main__":
    unittest.main()
