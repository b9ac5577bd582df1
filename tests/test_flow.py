# ============================================================================
# test_flow.py  checks of the flow figures and the logic netlist generator
# ============================================================================

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import flow_figures  # noqa: E402
import gen_ctrl_spice  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run_figures(*paths):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "flow_figures.py"),
                             *paths], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# ----------------------------------------------------------------------------
# Flow figures
# ----------------------------------------------------------------------------

class FlowFigures(unittest.TestCase):

    def test_known_reports(self):
        code, figures = run_figures(case("flow_slack_slow.log"), case("flow_slack_fast.log"),
                                    case("flow_route_drc.rpt"), case("flow_antenna.log"))
        self.assertEqual(code, 0)
        self.assertEqual(figures["setup_slack_slow_ns"], 96.8893)
        self.assertEqual(figures["hold_slack_slow_ns"], 6.4505)
        self.assertEqual(figures["setup_slack_fast_ns"], 99.4376)
        self.assertEqual(figures["hold_slack_fast_ns"], -0.25)
        self.assertEqual(figures["route_drc"], 2)
        self.assertEqual(figures["violations"], 3)

    def test_corners_follow_their_logs(self):
        code, figures = run_figures(case("flow_slack_fast.log"), case("flow_slack_slow.log"),
                                    case("flow_route_drc.rpt"), case("flow_antenna.log"))
        self.assertEqual(code, 0)
        self.assertEqual(figures["hold_slack_slow_ns"], -0.25)
        self.assertEqual(figures["hold_slack_fast_ns"], 6.4505)

    def test_clean_route_report_is_empty(self):
        self.assertEqual(flow_figures.route_violations(""), 0)

    def test_unreadable_route_report_fails(self):
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.route_violations("some text with no marker\n")

    def test_missing_report_fails(self):
        code, figures = run_figures(case("flow_slack_slow.log"), case("no_such.log"),
                                    case("flow_route_drc.rpt"), case("flow_antenna.log"))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_or_garbled_slack_fails(self):
        for text in ("setup_slack_ns = 1.0\ntimed_paths = 3\n",
                     "setup_slack_ns = 1.0\nhold_slack_ns = INF\ntimed_paths = 3\n",
                     "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 1\ntimed_paths = 3\n",
                     "setup_slack_ns = 1e30\nhold_slack_ns = 1\ntimed_paths = 3\n",
                     "setup_slack_ns = 1.0\nhold_slack_ns = 1.0\ntimed_paths = 0\n"):
            with self.assertRaises(flow_figures.FlowError):
                flow_figures.slack(text, "case")

    def test_missing_antenna_figure_fails(self):
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n", "case")


# ----------------------------------------------------------------------------
# Netlist generator
# ----------------------------------------------------------------------------

class ControlNetlist(unittest.TestCase):

    def generate(self, text):
        orders = gen_ctrl_spice.read_pin_orders(case("ctrl_cells.spice"))
        ports, instances = gen_ctrl_spice.read_netlist(text)
        return gen_ctrl_spice.subcircuit(ports, instances, orders, "case")

    def good(self):
        with open(case("ctrl_netlist_good.v")) as handle:
            return handle.read()

    def test_pins_in_kit_order_with_supplies(self):
        lines = self.generate(self.good()).splitlines()
        calls = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("x")}
        self.assertEqual(calls["x_07_"], ["full", "_01_", "vss", "vss", "rail", "rail", "run",
                                          "sky130_fd_sc_hd__nor2_1"])
        self.assertEqual(calls["xheld__DFFSR_PPP_"],
                         ["clk", "net1", "full", "rail_hi", "vss", "vss", "rail", "rail", "held",
                          "open_held__dffsr_ppp__q_n", "sky130_fd_sc_hd__dfbbp_1"])
        self.assertEqual(calls["xheld__DFFSR_PPP__1"][:4], ["vss", "vss", "rail", "rail"])
        self.assertEqual(calls["xheld__DFFSR_PPP__1"][5], "net1")
        self.assertEqual(len(calls), 4)

    def test_header_and_ports(self):
        lines = self.generate(self.good()).splitlines()
        self.assertIn("Generated by scripts/gen_ctrl_spice.py", "\n".join(lines[:6]))
        self.assertIn(".subckt cedstore_ctrl rail clk rail_hi full test_en run vss", lines)

    def test_unknown_cell_fails(self):
        text = self.good().replace("sky130_fd_sc_hd__nor2_1 _08_", "sky130_fd_sc_hd__nor2_4 _08_")
        with self.assertRaises(gen_ctrl_spice.NetlistError):
            self.generate(text)

    def test_unknown_pin_fails(self):
        with self.assertRaises(gen_ctrl_spice.NetlistError):
            self.generate(self.good().replace(".Y(run)", ".Z(run)"))

    def test_assign_and_missing_port_fail(self):
        with self.assertRaises(gen_ctrl_spice.NetlistError):
            self.generate(self.good().replace(" wire held;", " wire held;\n assign held = net1;"))
        with self.assertRaises(gen_ctrl_spice.NetlistError):
            self.generate(self.good().replace("    test_en);", "    test);").replace(
                " input test_en;", " input test;"))

    def test_garbled_statement_fails(self):
        with self.assertRaises(gen_ctrl_spice.NetlistError):
            self.generate(self.good().replace("sky130_fd_sc_hd__nor2_1 _08_ (", "nor2 _08_ ("))

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as work:
            result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "gen_ctrl_spice.py"),
                                     os.path.join(work, "none.v"), os.path.join(work, "out.spice"),
                                     case("ctrl_cells.spice")], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse(os.path.exists(os.path.join(work, "out.spice")))


if __name__ == "__main__":
    unittest.main()
