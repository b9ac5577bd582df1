# ============================================================================
# test_bench_loads.py  comparator testbench loads against the logic
# ============================================================================

import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CTRL = os.path.join(ROOT, "spice", "cedstore_ctrl.spice")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import cedstore_empty  # noqa: E402
from cedstore_model import Decks  # noqa: E402


class LoadError(Exception):
    pass


def gate_inputs(path, net):
    """Standard cells whose pins touch net, as (cell, pin position) pairs."""
    if not os.path.isfile(path):
        raise LoadError(f"{path}: no such file")
    found = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].lower().startswith("x"):
                continue
            cell = fields[-1]
            if not cell.startswith("sky130_fd_sc_hd__"):
                continue
            pins = fields[1:-1]
            if not pins:
                raise LoadError(f"{path}: instance with no pins: {line.strip()}")
            found += [(cell, index) for index, pin in enumerate(pins) if pin == net]
    return sorted(found)


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

class Parser(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_known_gates(self):
        path = self.write("x1 a b 0 0 vdd vdd y sky130_fd_sc_hd__nand2_1\n"
                          "x2 y 0 0 vdd vdd a sky130_fd_sc_hd__inv_1\n"
                          "xdut vdd a b mine\n")
        self.assertEqual(gate_inputs(path, "a"),
                         [("sky130_fd_sc_hd__inv_1", 5), ("sky130_fd_sc_hd__nand2_1", 0)])
        self.assertEqual(gate_inputs(path, "b"), [("sky130_fd_sc_hd__nand2_1", 1)])

    def test_swapped_pins_differ(self):
        first = self.write("x1 a b 0 0 vdd vdd y sky130_fd_sc_hd__nand2_1\n")
        second = self.write("x1 b a 0 0 vdd vdd y sky130_fd_sc_hd__nand2_1\n")
        self.assertNotEqual(gate_inputs(first, "a"), gate_inputs(second, "a"))

    def test_missing_file_fails(self):
        with self.assertRaises(LoadError):
            gate_inputs(os.path.join(ROOT, "tests", "cases", "nofile.spice"), "a")

    def test_garbled_instance_fails(self):
        path = self.write("x1 sky130_fd_sc_hd__inv_1\n")
        with self.assertRaises(LoadError):
            gate_inputs(path, "a")


# ----------------------------------------------------------------------------
# Testbenches
# ----------------------------------------------------------------------------

class Loads(unittest.TestCase):

    def check(self, deck, bench_net, ctrl_net):
        logic = gate_inputs(CTRL, ctrl_net)
        self.assertTrue(logic, f"{ctrl_net} drives no gate in the logic")
        self.assertEqual(gate_inputs(os.path.join(ROOT, "benches", deck), bench_net), logic)

    def test_detector_drives_the_request_gate(self):
        self.check("det.sp", "rail_hi", "rail_hi")
        self.check("det.sp", "powerhi", "rail_hi")

    def test_limit_drives_the_full_inverter(self):
        self.check("lim.sp", "full", "full")

    def test_comparator_drives_the_request_gate(self):
        self.check("cmp.sp", "out", "rail_hi")

    def test_fill_drives_the_full_inverter(self):
        work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, work)
        deck = cedstore_empty.fill_deck(Decks(work, "header.spice", "cells.spice", ROOT))
        self.assertEqual(gate_inputs(os.path.join(work, deck), "full"), gate_inputs(CTRL, "full"))


if __name__ == "__main__":
    unittest.main()
