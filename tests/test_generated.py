#!/usr/bin/env python3
# ============================================================================
# test_generated.py  committed generated files match their generators
# ============================================================================

import filecmp
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class Generated(unittest.TestCase):

    def test_pump_netlist_is_current(self):
        with tempfile.TemporaryDirectory() as work:
            fresh = os.path.join(work, "cedstore_pump.spice")
            subprocess.run([sys.executable, "scripts/gen_pump.py", fresh], cwd=ROOT, check=True)
            self.assertTrue(filecmp.cmp(fresh, os.path.join(ROOT, "spice/cedstore_pump.spice"),
                                        shallow=False), "spice/cedstore_pump.spice is stale")

    def test_bench_includes_are_current(self):
        with tempfile.TemporaryDirectory() as work:
            subprocess.run([sys.executable, "scripts/gen_bench_includes.py",
                            "spice/cedstore_pump.spice", work], cwd=ROOT, check=True)
            written = sorted(os.listdir(work))
            self.assertIn("pump_profile.inc", written)
            for name in written:
                self.assertTrue(filecmp.cmp(os.path.join(work, name), os.path.join(ROOT, "benches", name),
                                            shallow=False), f"benches/{name} is stale")


if __name__ == "__main__":
    unittest.main()
