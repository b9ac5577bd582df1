# ============================================================================
# test_system_measures.py  checks of the overhead and leak arithmetic
# ============================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from deck_cases import VDD, run_deck  # noqa: E402

CELLS = ("xbias", "xosc", "xdrv", "xdet", "xlim", "xctrl", "xtpd", "xcrail", "cwp1", "cwp2",
         "xdecap")


def clock(frequency):
    period = 1 / frequency
    return (f"vclk clk 0 pulse(0 {VDD} 10u 100n 100n {period / 2 - 100e-9:.9g} "
            f"{period:.9g})")


class Overhead(unittest.TestCase):

    def case(self, load, sources):
        return run_deck("overhead.sp", CELLS,
                        ["cbulk bulk 0 100p",
                         f"iload rail 0 {load}"] + sources,
                        {"vdd": VDD})

    def test_known_current_and_clock(self):
        figures = self.case("20n", [clock(20e3)])
        self.assertAlmostEqual(figures["irail_na"], 20.0, delta=0.2)
        self.assertAlmostEqual(figures["freq_khz"], 20.0, delta=0.1)

    def test_current_scale(self):
        figures = self.case("7n", [clock(12e3)])
        self.assertAlmostEqual(figures["irail_na"], 7.0, delta=0.1)
        self.assertAlmostEqual(figures["freq_khz"], 12.0, delta=0.1)

    def test_current_into_the_rail_reads_negative(self):
        figures = self.case("-5n", [clock(20e3)])
        self.assertAlmostEqual(figures["irail_na"], -5.0, delta=0.1)

    def test_stopped_clock_prints_no_figure(self):
        figures = self.case("20n", ["vclk clk 0 0"])
        self.assertNotIn("irail_na", figures)
        self.assertNotIn("freq_khz", figures)


class OpenTestPin(unittest.TestCase):

    def case(self, load, test_open):
        # the deck's own default of test_open is dropped with its .param line
        return run_deck("overhead.sp", CELLS + (".param",),
                        ["cbulk bulk 0 100p", f"iload rail 0 {load}",
                         "vclk clk 0 0", "vpin test_en 0 0.1"],
                        {"vdd": VDD, "test_open": test_open})

    def test_known_current(self):
        figures = self.case("6n", 1)
        self.assertAlmostEqual(figures["irail_open_na"], 6.0, delta=0.06)
        self.assertAlmostEqual(figures["test_en_open_v"], 0.1, delta=0.001)
        self.assertNotIn("irail_na", figures)

    def test_current_scale(self):
        figures = self.case("25n", 1)
        self.assertAlmostEqual(figures["irail_open_na"], 25.0, delta=0.25)

    def test_driven_pin_prints_no_open_figure(self):
        figures = self.case("6n", 0)
        self.assertNotIn("irail_open_na", figures)
        self.assertNotIn("test_en_open_v", figures)


class Leak(unittest.TestCase):

    def case(self, current):
        sources = ["vp1 xcore.p1 0 0", "vp2 xcore.p2 0 0",
                   f"iback pstore 0 {current}"]
        return run_deck("leak.sp", ("xcore", ".ic"), sources, {"vdd": VDD})

    def test_known_leak(self):
        self.assertAlmostEqual(self.case("0.3n")["ileak_na"], 0.3, delta=0.003)

    def test_scale(self):
        self.assertAlmostEqual(self.case("0.75n")["ileak_na"], 0.75, delta=0.005)

    def test_current_into_the_store_reads_negative(self):
        self.assertAlmostEqual(self.case("-0.2n")["ileak_na"], -0.2, delta=0.003)


if __name__ == "__main__":
    unittest.main()
