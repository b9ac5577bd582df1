#!/usr/bin/env python3
# ============================================================================
# test_empty_bench.py  known-answer tests of the fill-then-ratings testbench
# ============================================================================

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import cedstore_empty as empty  # noqa: E402
from cedstore_measure import MeasureError, read_figures  # noqa: E402
from cedstore_model import Decks  # noqa: E402


def stand_in_limit(trip_ms, rising=True):
    """A cedstore_lim whose full steps at trip_ms and whose node k is k/37 of
    the store plus k mV, so every divider node has its own known value."""
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    lines = [".subckt cedstore_lim rail store vref full vss",
             f"vfull full vss pwl(0 {low} {trip_ms}m {low} {trip_ms + 0.001}m {high})"]
    for node in range(1, empty.LIM_NODES + 1):
        lines.append(f"enode{node} n{node} vss vol='v(store) * {node} / 37 + {node}m'")
        lines.append(f"rnode{node} n{node} vss 1meg")
    lines += ["rstore store vss 1g", ".ends cedstore_lim"]
    return "\n".join(lines) + "\n"


class Fill(unittest.TestCase):

    def run_fill(self, trip_ms, rising=True):
        work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, work)
        os.makedirs(os.path.join(work, "spice"))
        with open(os.path.join(work, "spice", "cedstore_lim.spice"), "w") as handle:
            handle.write(stand_in_limit(trip_ms, rising))
        header = os.path.join(work, "header.spice")
        netlist = os.path.join(work, "cells.spice")
        with open(header, "w") as handle:
            handle.write(".param vdd=1.6\n")
        with open(netlist, "w") as handle:
            handle.write(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
                         "rin A VGND 1g\nrout Y VGND 1g\n.ends\n")
        deck = empty.fill_deck(Decks(work, header, netlist, work))
        result = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True,
                                text=True, timeout=300)
        return read_figures(result.stdout, ["fill_trip_v"] + empty.state_names())

    def test_state_at_the_trip(self):
        # the store ramps from 1 ms at 49 V/s, so it is 4.9 V at 101 ms
        figures = self.run_fill(101)
        self.assertAlmostEqual(figures["fill_trip_v"], 4.9, delta=0.02)
        self.assertAlmostEqual(figures["state_n1"], 4.9 / 37 + 0.001, delta=0.002)
        self.assertAlmostEqual(figures["state_n36"], 4.9 * 36 / 37 + 0.036, delta=0.02)
        self.assertLess(figures["state_n2"], figures["state_n3"])

    def test_later_trip_reads_higher(self):
        early, late = self.run_fill(81), self.run_fill(181)
        self.assertAlmostEqual(early["fill_trip_v"], 3.92, delta=0.02)
        self.assertAlmostEqual(late["fill_trip_v"], 8.82, delta=0.02)

    def test_falling_full_is_no_trip(self):
        with self.assertRaises(MeasureError):
            self.run_fill(101, rising=False)


class Ratings(unittest.TestCase):

    def state(self):
        return {f"state_n{node}": 0.25 * node for node in range(1, empty.LIM_NODES + 1)}

    def deck(self, root=ROOT, state=None):
        work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, work)
        decks = Decks(work, "header.spice", "cells.spice", root)
        name = empty.ratings_deck(decks, 9.61, self.state() if state is None else state)
        with open(os.path.join(work, name)) as handle:
            return handle.read().splitlines()

    def test_start_and_divider(self):
        lines = self.deck()
        self.assertIn(".param vst = 9.61", lines)
        self.assertNotIn(".param vst = 9.0", lines)
        control = lines.index(".control")
        self.assertIn(".ic v(xdut.xlim.n1)=0.25", lines[:control])
        self.assertIn(".ic v(xdut.xlim.n36)=9", lines[:control])
        self.assertEqual(sum(line.startswith(".ic v(xdut.xlim.") for line in lines), 36)

    def test_includes_from_the_root(self):
        lines = self.deck()
        self.assertFalse([line for line in lines if line.startswith(".include benches/")])
        self.assertFalse([line for line in lines if line.startswith(".include spice/cedstore.spice")])
        self.assertIn(".include " + os.path.join(ROOT, "benches/ratings_meas.inc"), lines)

    def test_missing_node_fails(self):
        state = self.state()
        del state["state_n17"]
        with self.assertRaises(MeasureError):
            self.deck(state=state)

    def test_deck_without_start_fails(self):
        work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, work)
        os.makedirs(os.path.join(work, "benches"))
        with open(os.path.join(ROOT, "benches", "ratings.sp")) as handle:
            text = handle.read().replace(".param vst = 9.0", "")
        with open(os.path.join(work, "benches", "ratings.sp"), "w") as handle:
            handle.write(text)
        with self.assertRaises(MeasureError):
            self.deck(root=work)


if __name__ == "__main__":
    unittest.main()
