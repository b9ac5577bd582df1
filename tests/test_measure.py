# ============================================================================
# test_measure.py  known-answer tests of the testbench figures
# ============================================================================

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import cedstore_measure as measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ----------------------------------------------------------------------------
# Efficiency arithmetic
# ----------------------------------------------------------------------------

class Efficiency(unittest.TestCase):

    def test_burst_duty(self):
        # 50 nA out, 1 uA in, 10 nA static: duty 0.4, 140 nW out, 656 nW in
        value = measure.efficiency_pct(1000e-9 * 1e-3, 50e-9 * 1e-3, 1e-3, 10e-9)
        self.assertAlmostEqual(value, 100 * 140 / 656, places=6)

    def test_weak_pump_runs_continuously(self):
        # 10 nA out: duty 1, 70 nW out, 1.6 V x 205 nA in
        value = measure.efficiency_pct(200e-9 * 2e-3, 10e-9 * 2e-3, 2e-3, 5e-9)
        self.assertAlmostEqual(value, 100 * 70 / 328, places=6)

    def test_charges_in_both_orders(self):
        right = measure.efficiency_pct(1e-12, 0.05e-12, 1e-6, 1e-9)
        with self.assertRaises(AssertionError):
            self.assertAlmostEqual(right, measure.efficiency_pct(0.05e-12, 1e-12, 1e-6, 1e-9), places=1)

    def test_static_current_counts(self):
        lean = measure.efficiency_pct(1e-12, 0.05e-12, 1e-6, 1e-9)
        heavy = measure.efficiency_pct(1e-12, 0.05e-12, 1e-6, 40e-9)
        self.assertGreater(lean, heavy)

    def test_no_delivery_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.efficiency_pct(1e-12, 0.0, 1e-6, 1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.efficiency_pct(1e-12, -1e-14, 1e-6, 1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.efficiency_pct(-1e-12, 1e-14, 1e-6, 1e-9)


# ----------------------------------------------------------------------------
# Figures in a log
# ----------------------------------------------------------------------------

class Figures(unittest.TestCase):

    def test_reads_named_figures(self):
        text = "noise line\nqin_pc = 12.5\nother = 3\nqout_pc=0.25\n"
        self.assertEqual(measure.read_figures(text, ["qin_pc", "qout_pc"]),
                         {"qin_pc": 12.5, "qout_pc": 0.25})

    def test_missing_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_figures("qin_pc = 1\n", ["qin_pc", "qout_pc"])

    def test_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_figures("qin_pc = 1.2.3\n", ["qin_pc"])
        with self.assertRaises(measure.MeasureError):
            measure.read_figures("qin_pc = nan\n", ["qin_pc"])

    def test_twice_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_figures("qin_pc = 1\nqin_pc = 2\n", ["qin_pc"])


# ----------------------------------------------------------------------------
# Bursts
# ----------------------------------------------------------------------------

def pulse_trace(bursts, rail=lambda t: 1.6, step=1e-6, stop=10e-3):
    """A start-up trace with run high over each (start, end, leading, rise)."""
    trace = {name: [] for name in ("time", "rail", "run", "p1", "p2", "store")}
    store = 0.0
    count = int(round(stop / step))
    for index in range(count + 1):
        t = index * step
        run = p1 = p2 = 0.0
        for start, end, leading, rise in bursts:
            if start <= t < end:
                run = 1.6
                phase = int((t - start) / 50e-6) % 2
                first = phase == 0
                if (leading == "p1") == first:
                    p1 = 1.6 if (t - start) % 50e-6 > 5e-6 else 0.0
                else:
                    p2 = 1.6 if (t - start) % 50e-6 > 5e-6 else 0.0
                store += rise * step / (end - start)
        for name, value in (("time", t), ("rail", rail(t)), ("run", run),
                            ("p1", p1), ("p2", p2), ("store", store)):
            trace[name].append(value)
    return trace


class Bursts(unittest.TestCase):

    def test_known_bursts(self):
        trace = pulse_trace([(1e-3, 1.2e-3, "p1", 0.010),
                             (3e-3, 3.1e-3, "p1", 0.020),
                             (5e-3, 5.3e-3, "p1", 0.030)])
        figures, listing = measure.bursts(trace, 0.8)
        self.assertAlmostEqual(figures["t_enable_ms"], 1.0, delta=0.002)
        self.assertEqual(figures["bursts"], 3)
        self.assertAlmostEqual(figures["rise_min_mv"], 10.0, delta=0.2)
        self.assertEqual([burst["leading"] for burst in listing], ["p1"] * 3)
        self.assertEqual(listing[0]["edges_p1"], 2)
        self.assertEqual(listing[0]["edges_p2"], 2)

    def test_least_rise_in_both_orders(self):
        rising = pulse_trace([(1e-3, 1.2e-3, "p1", 0.030),
                              (3e-3, 3.2e-3, "p1", 0.020),
                              (5e-3, 5.2e-3, "p1", 0.004)])
        falling = pulse_trace([(1e-3, 1.2e-3, "p1", 0.004),
                               (3e-3, 3.2e-3, "p1", 0.020),
                               (5e-3, 5.2e-3, "p1", 0.030)])
        for trace in (rising, falling):
            figures, _ = measure.bursts(trace, 0.8)
            self.assertAlmostEqual(figures["rise_min_mv"], 4.0, delta=0.2)

    def test_falling_store_is_negative(self):
        trace = pulse_trace([(1e-3, 1.2e-3, "p1", 0.010),
                             (3e-3, 3.2e-3, "p1", -0.005),
                             (5e-3, 5.2e-3, "p1", 0.010)])
        figures, _ = measure.bursts(trace, 0.8)
        self.assertAlmostEqual(figures["rise_min_mv"], -5.0, delta=0.2)

    def test_leading_phase(self):
        trace = pulse_trace([(1e-3, 1.2e-3, "p2", 0.010),
                             (3e-3, 3.2e-3, "p1", 0.010)])
        _, listing = measure.bursts(trace, 0.8)
        self.assertEqual([burst["leading"] for burst in listing], ["p2", "p1"])

    def test_unfinished_burst_not_counted(self):
        trace = pulse_trace([(1e-3, 1.2e-3, "p1", 0.010),
                             (9e-3, 11e-3, "p1", 0.010)])
        figures, _ = measure.bursts(trace, 0.8)
        self.assertEqual(figures["bursts"], 1)
        self.assertNotIn("rise_min_mv", figures)

    def test_rail_minimum_after_first_enable(self):
        sag = lambda t: 1.1 if 3.05e-3 < t < 3.06e-3 else (0.5 if t < 0.5e-3 else 1.6)
        trace = pulse_trace([(1e-3, 1.2e-3, "p1", 0.010),
                             (3e-3, 3.2e-3, "p1", 0.010),
                             (5e-3, 5.2e-3, "p1", 0.010)], rail=sag)
        figures, _ = measure.bursts(trace, 0.8)
        self.assertAlmostEqual(figures["rail_min_v"], 1.1)
        self.assertEqual(figures["bursts"], 3)

    def test_no_run_fails(self):
        trace = pulse_trace([])
        with self.assertRaises(measure.MeasureError):
            measure.bursts(trace, 0.8)


# ----------------------------------------------------------------------------
# Phase alternation within bursts
# ----------------------------------------------------------------------------

def phase_trace(bursts, step=1e-6, stop=10e-3, slot=25e-6):
    """A start-up trace whose bursts (start, end, pattern) pulse p1 or p2.

    Each character of pattern fills one slot from the burst's start: "1" a
    p1 pulse, "2" a p2 pulse, "-" neither.
    """
    trace = {name: [] for name in ("time", "rail", "run", "p1", "p2", "store")}
    for index in range(int(round(stop / step)) + 1):
        t = index * step
        run = p1 = p2 = 0.0
        for start, end, pattern in bursts:
            if start <= t < end:
                run = 1.6
                slot_index = int((t - start) / slot)
                inside = (t - start) % slot
                if slot_index < len(pattern) and 2e-6 < inside < slot - 2e-6:
                    p1 = 1.6 if pattern[slot_index] == "1" else 0.0
                    p2 = 1.6 if pattern[slot_index] == "2" else 0.0
        for name, value in (("time", t), ("rail", 1.6), ("run", run),
                            ("p1", p1), ("p2", p2), ("store", 1e-3 * t)):
            trace[name].append(value)
    return trace


class Alternation(unittest.TestCase):

    def test_alternating_bursts_pass(self):
        trace = phase_trace([(1e-3, 1.2e-3, "1212"), (3e-3, 3.2e-3, "121"),
                             (5e-3, 5.2e-3, "12")])
        figures, listing = measure.bursts(trace, 0.8)
        self.assertEqual([burst["edges_p1"] for burst in listing], [2, 2, 1])
        self.assertEqual([burst["edges_p2"] for burst in listing], [2, 1, 1])
        self.assertEqual(figures["phases_alternate"], 1)

    def test_p1_alone_fails(self):
        trace = phase_trace([(1e-3, 1.2e-3, "12"), (3e-3, 3.2e-3, "1-1-1-1"),
                             (5e-3, 5.2e-3, "12")])
        figures, listing = measure.bursts(trace, 0.8)
        self.assertEqual((listing[1]["edges_p1"], listing[1]["edges_p2"]), (4, 0))
        self.assertEqual(figures["phases_alternate"], 0)

    def test_one_missing_p2_is_the_limit(self):
        held = phase_trace([(1e-3, 1.2e-3, "12121")])
        short = phase_trace([(1e-3, 1.2e-3, "121-1")])
        self.assertEqual(measure.bursts(held, 0.8)[0]["phases_alternate"], 1)
        self.assertEqual(measure.bursts(short, 0.8)[0]["phases_alternate"], 0)

    def test_p2_without_p1_passes(self):
        trace = phase_trace([(1e-3, 1.2e-3, "2121")])
        self.assertEqual(measure.bursts(trace, 0.8)[0]["phases_alternate"], 1)

    def test_bad_burst_in_both_orders(self):
        for patterns in (("1212", "1-1-1"), ("1-1-1", "1212")):
            trace = phase_trace([(1e-3, 1.2e-3, patterns[0]),
                                 (3e-3, 3.2e-3, patterns[1])])
            figures, _ = measure.bursts(trace, 0.8)
            self.assertEqual(figures["phases_alternate"], 0)

    def test_no_finished_burst_gives_no_figure(self):
        trace = phase_trace([(9e-3, 11e-3, "1212")])
        figures, _ = measure.bursts(trace, 0.8)
        self.assertNotIn("phases_alternate", figures)


# ----------------------------------------------------------------------------
# Settled store
# ----------------------------------------------------------------------------

def sawtooth(low, high, period, stop, step=1e-6, start=0.0):
    """Store rising low to high in a tenth of each period, then drooping."""
    trace = {"time": [], "store": [], "full": []}
    for index in range(int(round(stop / step)) + 1):
        t = index * step
        phase = ((t - start) % period) / period
        if phase < 0.1:
            store, full = low + (high - low) * phase / 0.1, 0.0
        else:
            store, full = high - (high - low) * (phase - 0.1) / 0.9, 1.6
        trace["time"].append(t)
        trace["store"].append(store)
        trace["full"].append(full)
    return trace


class Steady(unittest.TestCase):

    def test_average_of_known_ramp(self):
        time = [0.0, 1.0, 2.0]
        self.assertAlmostEqual(measure.time_average(time, [0.0, 1.0, 2.0], 0.0, 2.0), 1.0)
        self.assertAlmostEqual(measure.time_average(time, [0.0, 1.0, 2.0], 0.5, 1.5), 1.0)
        self.assertAlmostEqual(measure.time_average(time, [0.0, 1.0, 2.0], 1.0, 2.0), 1.5)

    def test_whole_cycles_of_a_sawtooth(self):
        # a triangle between 9.0 and 9.5 V averages 9.25 V over whole cycles
        trace = sawtooth(9.0, 9.5, 1e-3, 10.3e-3)
        self.assertAlmostEqual(measure.settled_store(trace, 2e-3, 0.8), 9.25, delta=0.002)

    def test_part_cycle_does_not_bias(self):
        early = sawtooth(9.0, 9.5, 1e-3, 10.3e-3)
        late = sawtooth(9.0, 9.5, 1e-3, 10.3e-3, start=0.45e-3)
        for trace in (early, late):
            self.assertAlmostEqual(measure.settled_store(trace, 2e-3, 0.8), 9.25, delta=0.002)

    def test_no_limit_cycle_uses_window(self):
        time = [index * 1e-4 for index in range(101)]
        trace = {"time": time, "store": [7.0 + t for t in time], "full": [0.0] * 101}
        self.assertAlmostEqual(measure.settled_store(trace, 5e-3, 0.8), 7.0075, places=6)

    def test_lower_in_both_orders(self):
        self.assertEqual(measure.steady_figure(9.10, 9.13), 9.10)
        self.assertEqual(measure.steady_figure(9.13, 9.10), 9.10)

    def test_disagreement_gives_no_figure(self):
        self.assertIsNone(measure.steady_figure(9.10, 9.33))
        self.assertIsNone(measure.steady_figure(9.33, 9.10))

    def test_disagreement_on_the_limit_gives_lower(self):
        self.assertEqual(measure.steady_figure(9.17, 9.10, on_limit=True), 9.10)
        self.assertEqual(measure.steady_figure(9.10, 9.17, on_limit=True), 9.10)

    def test_limit_held_only_with_a_trip_in_the_window(self):
        held = measure.settled_state(sawtooth(9.0, 9.5, 1e-3, 10.3e-3), 2e-3, 0.8)
        self.assertTrue(held[1])
        time = [index * 1e-4 for index in range(101)]
        ramp = {"time": time, "store": [7.0 + t for t in time], "full": [0.0] * 101}
        self.assertFalse(measure.settled_state(ramp, 5e-3, 0.8)[1])
        one_trip = dict(ramp, full=[1.6 if t > 8e-3 else 0.0 for t in time])
        self.assertTrue(measure.settled_state(one_trip, 5e-3, 0.8)[1])
        self.assertFalse(measure.settled_state(one_trip, 9e-3, 0.8)[1])

    def test_window_outside_trace_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.time_average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


# ----------------------------------------------------------------------------
# Phase edges and pump line
# ----------------------------------------------------------------------------

class Edges(unittest.TestCase):

    def test_static_low_has_no_edge(self):
        trace = {"time": [0, 1e-3, 2e-3], "p1": [0, 0, 0], "p2": [0.01, 0, 0.02]}
        self.assertEqual(measure.edge_count(trace, 0.8), 0)

    def test_three_pulses_give_six_edges(self):
        time = [index * 1e-6 for index in range(60)]
        p1 = [1.6 if 10 <= index % 20 < 15 else 0.0 for index in range(60)]
        trace = {"time": time, "p1": p1, "p2": [0.0] * 60}
        self.assertEqual(measure.edge_count(trace, 0.8), 6)

    def test_both_phases_count(self):
        time = [0, 1, 2, 3]
        trace = {"time": time, "p1": [0, 1.6, 1.6, 1.6], "p2": [1.6, 1.6, 0, 0]}
        self.assertEqual(measure.edge_count(trace, 0.8), 2)


class PumpLine(unittest.TestCase):

    def test_known_line(self):
        # 12 V open circuit, 100 MOhm: 50 nA at 7 V and 30 nA at 9 V
        voc, rout = measure.pump_line(50e-9, 30e-9)
        self.assertAlmostEqual(voc, 12.0, places=6)
        self.assertAlmostEqual(rout, 100e6, delta=1)

    def test_swapped_currents_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.pump_line(30e-9, 50e-9)

    def test_dead_pump_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.pump_line(5e-9, -1e-9)


# ----------------------------------------------------------------------------
# Ratings
# ----------------------------------------------------------------------------

INCLUDE = """* generated
let extreme = vecmax(v(x.s1))
echo "node_s1 = $&extreme"
let extreme = vecmax(v(x.s2))
echo "node_s2 = $&extreme"
let across = v(x.s1) - v(p)
let extreme = vecmax(across)
echo "cap_xc1_hi = $&extreme"
let extreme = vecmin(across)
echo "cap_xc1_lo = $&extreme"
"""


class Ratings(unittest.TestCase):

    def log(self, s1, s2, high, low):
        return (f"node_s1             =  {s1:e} at=  1.0e-03\n"
                f"node_s2             =  {s2:e} at=  2.0e-03\n"
                f"cap_xc1_hi          =  {high:e} at=  3.0e-03\n"
                f"cap_xc1_lo          =  {low:e} at=  4.0e-03\n")

    def test_highest_in_both_orders(self):
        names = measure.declared_measures(INCLUDE)
        for s1, s2 in ((9.8, 10.3), (10.3, 9.8)):
            values = measure.read_measures(self.log(s1, s2, 4.1, -0.2), names)
            self.assertAlmostEqual(measure.ratings(values)["vnode_max"], 10.3)

    def test_capacitor_sign(self):
        names = measure.declared_measures(INCLUDE)
        values = measure.read_measures(self.log(5, 6, 2.0, -4.7), names)
        self.assertAlmostEqual(measure.ratings(values)["vcap_max"], 4.7)
        values = measure.read_measures(self.log(5, 6, 4.7, -2.0), names)
        self.assertAlmostEqual(measure.ratings(values)["vcap_max"], 4.7)

    def test_failed_measure_fails(self):
        names = measure.declared_measures(INCLUDE)
        text = self.log(5, 6, 2.0, -1.0).replace("node_s2", "Error: measure node_s2 failed!\nx")
        with self.assertRaises(measure.MeasureError):
            measure.read_measures(text, names)

    def test_garbled_measure_fails(self):
        names = measure.declared_measures(INCLUDE)
        text = self.log(5, 6, 2.0, -1.0).replace("6.000000e+00", "6.0.0")
        with self.assertRaises(measure.MeasureError):
            measure.read_measures(text, names)

    def test_empty_include_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.declared_measures("* nothing\n")

    def test_two_trips_pass(self):
        self.assertEqual(measure.ratings_basis(2.0, 5, -3.0), "limit")
        self.assertEqual(measure.ratings_basis(7, 0, 12.0), "limit")

    def test_fewer_than_two_trips_fail(self):
        for trips in (0, 1):
            with self.assertRaises(measure.MeasureError):
                measure.ratings_basis(trips, 3, 10.0)
        with self.assertRaises(measure.MeasureError):
            measure.ratings_basis(1, 0, 10.0)

    def test_pump_below_the_limit(self):
        self.assertEqual(measure.ratings_basis(0, 0, 25.0), "below the limit")

    def test_rising_store_without_trip_fails(self):
        # a store still rising may yet reach the limit, so nothing is read
        with self.assertRaises(measure.MeasureError):
            measure.ratings_basis(0, 0, -25.0)

    def test_garbled_counts_fail(self):
        for trips, low in ((2.5, 0), (-3, 0), (0, 0.5)):
            with self.assertRaises(measure.MeasureError):
                measure.ratings_basis(trips, low, 10.0)


# ----------------------------------------------------------------------------
# Trace files and post scripts
# ----------------------------------------------------------------------------

class Files(unittest.TestCase):

    def test_missing_trace_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_trace("/nonexistent/startup.txt", ["rail"])

    def test_garbled_trace_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_trace(os.path.join(CASES, "trace_garbled.txt"), ["rail", "run"])
        with self.assertRaises(measure.MeasureError):
            measure.read_trace(os.path.join(CASES, "trace_short_row.txt"), ["rail", "run"])

    def test_good_trace(self):
        trace = measure.read_trace(os.path.join(CASES, "trace_good.txt"), ["rail", "run"])
        self.assertEqual(trace["time"], [0.0, 1e-6, 2e-6])
        self.assertEqual(trace["run"], [0.0, 0.8, 1.6])

    def test_post_efficiency_prints_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write("qin_pc = 1000\nqout_pc = 50\nwindow_us = 1000\nistatic_na = 10\n")
            os.environ["SIGNOFF_DIR"] = folder
            code = os.system(f"{sys.executable} {measure.__file__} efficiency > {folder}/out.txt")
            self.assertEqual(code, 0)
            with open(os.path.join(folder, "out.txt")) as handle:
                value = measure.read_figures(handle.read(), ["efficiency_pct"])
            self.assertAlmostEqual(value["efficiency_pct"], 100 * 140 / 656, places=3)

    def post_bursts(self, folder, trace=None, text=None):
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write("level_v = 0.8\n")
        if trace is not None:
            names = ("rail", "run", "p1", "p2", "store")
            with open(os.path.join(folder, "startup.txt"), "w") as handle:
                for index, t in enumerate(trace["time"]):
                    handle.write(" ".join(f"{t:.9e} {trace[name][index]:.6e}" for name in names))
                    handle.write("\n")
        if text is not None:
            with open(os.path.join(folder, "startup.txt"), "w") as handle:
                handle.write(text)
        os.environ["SIGNOFF_DIR"] = folder
        code = os.system(f"{sys.executable} {measure.__file__} bursts > {folder}/out.txt 2>&1")
        with open(os.path.join(folder, "out.txt")) as handle:
            return code, handle.read()

    def test_post_bursts_prints_alternation(self):
        trace = phase_trace([(1e-3, 1.2e-3, "1212"), (3e-3, 3.2e-3, "1-1-1-1"),
                             (5e-3, 5.2e-3, "12")], step=2e-6)
        with tempfile.TemporaryDirectory() as folder:
            code, out = self.post_bursts(folder, trace)
        self.assertEqual(code, 0)
        self.assertIn("burst 2: ", out)
        self.assertIn("p1 edges 4, p2 edges 0", out)
        self.assertEqual(measure.read_figures(out, ["phases_alternate", "bursts"]),
                         {"phases_alternate": 0.0, "bursts": 3.0})

    def test_post_bursts_fails_without_trace(self):
        with tempfile.TemporaryDirectory() as folder:
            code, out = self.post_bursts(folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("phases_alternate =", out)

    def test_post_bursts_fails_on_garbled_trace(self):
        with tempfile.TemporaryDirectory() as folder:
            code, out = self.post_bursts(folder, text="0 0 0 0 0 0 0 0 0 0\n1e-6 1.6 1e-6 x\n")
        self.assertNotEqual(code, 0)
        self.assertNotIn("phases_alternate =", out)

    def test_post_efficiency_fails_on_missing_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write("qin_pc = 1000\nwindow_us = 1000\nistatic_na = 10\n")
            os.environ["SIGNOFF_DIR"] = folder
            code = os.system(f"{sys.executable} {measure.__file__} efficiency > {folder}/out.txt 2>&1")
            self.assertNotEqual(code, 0)
            with open(os.path.join(folder, "out.txt")) as handle:
                self.assertNotIn("efficiency_pct =", handle.read())


if __name__ == "__main__":
    unittest.main()
