# ============================================================================
# test_bench_includes.py  checks of the generated testbench includes
# ============================================================================

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "gen_bench_includes.py")
PUMP = os.path.join(ROOT, "tests", "cases", "pump_two_stages.spice")


def generate(folder, pump=PUMP):
    return subprocess.run([sys.executable, SCRIPT, pump, folder], cwd=ROOT,
                          capture_output=True, text=True)


def lines(folder, name):
    with open(os.path.join(folder, name)) as handle:
        return [line for line in handle.read().splitlines() if not line.startswith("*")]


class Includes(unittest.TestCase):

    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.assertEqual(generate(self.work.name).returncode, 0)

    def tearDown(self):
        self.work.cleanup()

    def test_profiles_follow_the_stage_count(self):
        for name, prefix in (("pump_profile.inc", "xdut.xcore.xpump_"),
                             ("pump_profile_core.inc", "xcore.xpump."),
                             ("pump_profile_alone.inc", "xpump.")):
            body = lines(self.work.name, name)
            self.assertEqual(body[0], ".csparam pump_stages = 2")
            self.assertIn(f".ic v({prefix}s2)={{(vrl - 0.85 + 1 * (vst + 1.7 - 1.97 * vrl) / 1)}}", body)
            self.assertIn(f".ic v({prefix}m2)={{(vrl - 0.85 + 1 * (vst + 1.7 - 1.97 * vrl) / 1) / 2}}", body)

    def test_split_halves_name_the_right_nodes(self):
        body = lines(self.work.name, "split_meas.inc")
        self.assertEqual(body[0:4], ["let across = v(xpump.s2) - v(xpump.m2)",
                                     'echo "half_xc2a_$case = $&across"',
                                     "let across = v(xpump.m2) - v(p1)",
                                     'echo "half_xc2b_$case = $&across"'])
        self.assertIn('echo "half_xcstore2_$case = $&across"', body)
        self.assertNotIn('echo "half_xc1_$case = $&across"', body)

    def test_split_defects_and_holds(self):
        body = lines(self.work.name, "split_hold.inc")
        self.assertIn("rtop_xc2a xpump.m2 xpump.s2 {rtop}", body)
        self.assertIn("rbottom_xc2b xpump.m2 p1 {rbottom}", body)
        self.assertEqual(sum(1 for line in body if line.startswith("vhold_")), 2)

    def test_missing_pump_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = generate(folder, pump=os.path.join(folder, "none.spice"))
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
