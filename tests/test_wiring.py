# ============================================================================
# test_wiring.py  Known-answer tests of the wiring capacitance per net
# ============================================================================

import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import wiring  # noqa: E402

CASES = ROOT / "tests/cases"
FF = 1e-15


class Totals(unittest.TestCase):
    def setUp(self):
        self.totals = wiring.per_net((CASES / "extracted_small.spice").read_text())

    def test_each_capacitor_counts_once_on_each_of_its_nets(self):
        expected = {"osc": 5.5, "n2": 3.5, "n3": 3.5, "vss": 9.5}
        self.assertEqual(set(self.totals), set(expected))
        for net, value in expected.items():
            self.assertAlmostEqual(self.totals[net] / FF, value, places=9, msg=net)

    def test_suffixes(self):
        self.assertAlmostEqual(wiring.farads("3f") / FF, 3.0)
        self.assertAlmostEqual(wiring.farads("2p") / FF, 2000.0)
        self.assertAlmostEqual(wiring.farads("2.5e-15") / FF, 2.5)

    def test_spread_of_the_case(self):
        self.assertAlmostEqual(wiring.spread_pct(self.totals, ["osc", "n2", "n3"]), 48.0, places=6)


class Spread(unittest.TestCase):
    def test_either_order(self):
        self.assertAlmostEqual(wiring.spread_pct({"a": 10.0, "b": 12.0}, ["a", "b"]), 200 / 11)
        self.assertAlmostEqual(wiring.spread_pct({"a": 12.0, "b": 10.0}, ["a", "b"]), 200 / 11)

    def test_equal_nets(self):
        self.assertEqual(wiring.spread_pct({"a": 3.0, "b": 3.0, "c": 3.0}, ["a", "b", "c"]), 0.0)

    def test_missing_net_fails(self):
        with self.assertRaises(wiring.WiringError):
            wiring.spread_pct({"osc": 1.0, "n2": 1.0}, ["osc", "n2", "n3"])


class BadInput(unittest.TestCase):
    def test_garbled_value_fails(self):
        with self.assertRaises(wiring.WiringError):
            wiring.per_net((CASES / "extracted_garbled.spice").read_text())

    def test_short_line_fails(self):
        with self.assertRaises(wiring.WiringError):
            wiring.per_net("Cw0 osc 1f\n")

    def test_no_wiring_fails(self):
        with self.assertRaises(wiring.WiringError):
            wiring.per_net("")

    def test_missing_file_fails(self):
        done = subprocess.run([sys.executable, str(ROOT / "layout/wiring.py"), str(CASES / "nokit.spice")],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_netlist_without_bank_nodes_fails(self):
        done = subprocess.run([sys.executable, str(ROOT / "layout/wiring.py"), str(CASES / "extracted_small.spice")],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no wiring on", done.stderr)


if __name__ == "__main__":
    unittest.main()
