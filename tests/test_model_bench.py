# ============================================================================
# test_model_bench.py  known-answer tests of the model testbench
# ============================================================================

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import cedstore_model as model  # noqa: E402
from cedstore_measure import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def line_points(voc, rout, i_run, rail_per_out, stores=(7.0, 9.0)):
    """Output and rail currents of an ideal pump line at two held stores."""
    outs = [(voc - store) / rout for store in stores]
    rails = [i_run + rail_per_out * out for out in outs]
    return outs, rails


# ----------------------------------------------------------------------------
# Pump line
# ----------------------------------------------------------------------------

class PumpFit(unittest.TestCase):

    def test_known_line(self):
        # 11 V behind 80 MOhm: 50 nA at 7 V, 25 nA at 9 V; 120 nA + 14 x out
        outs, rails = line_points(11.0, 80e6, 120e-9, 14.0)
        fit = model.pump_fit(7.0, 9.0, outs[0], outs[1], rails[0], rails[1])
        self.assertAlmostEqual(fit["VOC"], 11.0, places=9)
        self.assertAlmostEqual(fit["ROUT"] / 80e6, 1.0, places=9)
        self.assertAlmostEqual(fit["RAIL_PER_OUT"], 14.0, places=6)
        self.assertAlmostEqual(fit["I_RUN"] * 1e9, 120.0, places=6)

    def test_other_line(self):
        # a weak pump: 9.6 V behind 200 MOhm, 3 nA + 11 x out
        outs, rails = line_points(9.6, 200e6, 3e-9, 11.0)
        fit = model.pump_fit(7.0, 9.0, outs[0], outs[1], rails[0], rails[1])
        self.assertAlmostEqual(fit["VOC"], 9.6, places=9)
        self.assertAlmostEqual(fit["ROUT"] / 200e6, 1.0, places=9)
        self.assertAlmostEqual(fit["RAIL_PER_OUT"], 11.0, places=6)
        self.assertAlmostEqual(fit["I_RUN"] * 1e9, 3.0, places=6)

    def test_swapped_currents_fail(self):
        outs, rails = line_points(11.0, 80e6, 120e-9, 14.0)
        with self.assertRaises(MeasureError):
            model.pump_fit(7.0, 9.0, outs[1], outs[0], rails[0], rails[1])
        with self.assertRaises(MeasureError):
            model.pump_fit(7.0, 9.0, outs[0], outs[1], rails[1], rails[0])

    def test_swapped_stores_fail(self):
        outs, rails = line_points(11.0, 80e6, 120e-9, 14.0)
        with self.assertRaises(MeasureError):
            model.pump_fit(9.0, 7.0, outs[0], outs[1], rails[0], rails[1])

    def test_no_output_fails(self):
        with self.assertRaises(MeasureError):
            model.pump_fit(7.0, 9.0, 20e-9, 0.0, 300e-9, 100e-9)

    def test_store_on_load(self):
        self.assertAlmostEqual(model.pump_store(11.0, 80e6, 4e-9), 10.68, places=9)


class RailSlope(unittest.TestCase):

    def test_higher_rail(self):
        # 11 V at 1.6 V and 13 V at 1.75 V: 75 nA into 7 V behind 80 MOhm
        slope = model.rail_slope(11.0, 80e6, 7.0, 75e-9, 1.6, 1.75)
        self.assertAlmostEqual(slope, 2.0 / 0.15, places=6)

    def test_lower_rail(self):
        # 9 V at 1.45 V: 25 nA into 7 V, the same slope from below
        slope = model.rail_slope(11.0, 80e6, 7.0, 25e-9, 1.6, 1.45)
        self.assertAlmostEqual(slope, 2.0 / 0.15, places=6)

    def test_weaker_pump_on_higher_rail_is_negative(self):
        slope = model.rail_slope(11.0, 80e6, 7.0, 25e-9, 1.6, 1.75)
        self.assertAlmostEqual(slope, -2.0 / 0.15, places=6)

    def test_same_rail_fails(self):
        with self.assertRaises(MeasureError):
            model.rail_slope(11.0, 80e6, 7.0, 50e-9, 1.6, 1.6)


# ----------------------------------------------------------------------------
# Energy and capacitance
# ----------------------------------------------------------------------------

class Energy(unittest.TestCase):

    def test_known_energy(self):
        # 0.5 x 1 nF x (9.25^2 - 1.8^2) = 41.16125 nJ
        self.assertAlmostEqual(model.usable_energy(1e-9, 9.25) * 1e9, 41.16125, places=9)

    def test_scales_with_capacitance(self):
        self.assertAlmostEqual(model.usable_energy(2e-9, 3.0) * 1e9, 5.76, places=9)

    def test_below_floor_fails(self):
        with self.assertRaises(MeasureError):
            model.usable_energy(1e-9, 1.7)

    def test_rail_capacitance(self):
        # 100 pC over the 1.5 V to 1.75 V ramp is 400 pF
        self.assertAlmostEqual(model.rail_capacitance(100e-12) * 1e12, 400.0, places=9)
        with self.assertRaises(MeasureError):
            model.rail_capacitance(-100e-12)


# ----------------------------------------------------------------------------
# Simulator and model output
# ----------------------------------------------------------------------------

class Outputs(unittest.TestCase):

    names = ["i_out_a", "i_rail_a", "v_store_v"]

    def test_good_log(self):
        figures = model.log_figures(os.path.join(CASES, "model_pump_good.log"), self.names)
        self.assertAlmostEqual(figures["i_out_a"], 5e-8)
        self.assertAlmostEqual(figures["i_rail_a"], 8.2e-7)

    def test_failed_measure_fails(self):
        with self.assertRaises(MeasureError):
            model.log_figures(os.path.join(CASES, "model_pump_missing.log"), self.names)

    def test_garbled_number_fails(self):
        with self.assertRaises(MeasureError):
            model.log_figures(os.path.join(CASES, "model_pump_garbled.log"), self.names)

    def test_missing_log_fails(self):
        with self.assertRaises(MeasureError):
            model.log_figures(os.path.join(CASES, "no_such.log"), self.names)

    def test_edges(self):
        with open(os.path.join(CASES, "model_edges_good.txt")) as handle:
            edges = model.read_edges(handle.read())
        rise = model.first_edge(edges, "rail_hi", 1)
        fall = model.first_edge(edges, "rail_hi", 0, after=rise[2])
        self.assertAlmostEqual(rise[3], 1.7504)
        self.assertAlmostEqual(fall[3], 1.4997)
        self.assertAlmostEqual(model.first_edge(edges, "full", 1)[4], 9.2501)

    def test_garbled_edge_fails(self):
        with open(os.path.join(CASES, "model_edges_garbled.txt")) as handle:
            with self.assertRaises(MeasureError):
                model.read_edges(handle.read())

    def test_decimate_keeps_ends(self):
        columns = {"time_s": list(range(10001)), "v_store": list(range(10001))}
        kept = model.decimate(columns, 4000)
        self.assertLessEqual(len(kept["time_s"]), 4002)
        self.assertEqual(kept["time_s"][0], 0)
        self.assertEqual(kept["time_s"][-1], 10000)


class Command(unittest.TestCase):

    def run_script(self, environment, mode="full"):
        return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "cedstore_model.py"), mode],
                              cwd=ROOT, env=environment, capture_output=True, text=True)

    def test_no_run_folder_fails(self):
        environment = {key: value for key, value in os.environ.items()
                       if not key.startswith("SIGNOFF_")}
        result = self.run_script(environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("error_mv", result.stdout)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder,
                               SIGNOFF_HEADER=os.path.join(folder, "header.spice"),
                               SIGNOFF_NETLIST=os.path.join(folder, "cells.spice"),
                               SIGNOFF_VDD="1.6")
            result = self.run_script(environment, "rail")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("model_vh", result.stdout)

    def test_unknown_mode_fails(self):
        result = self.run_script(dict(os.environ), "steady")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
