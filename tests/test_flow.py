# ============================================================================
# test_flow.py  Known-answer tests of the flow's figures
# ============================================================================

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
import run  # noqa: E402
from figures import FlowError  # noqa: E402

CASES = ROOT / "tests/cases"


def case(name):
    return (CASES / name).read_text()


# ---- timing ---------------------------------------------------------------------

class Timing(unittest.TestCase):
    def test_known_log(self):
        values = figures.timing(case("flow_sta_slow.log"))
        self.assertAlmostEqual(values["setup_slack_ns"], 1.2317, places=4)
        self.assertAlmostEqual(values["hold_slack_ns"], 0.4891, places=4)
        self.assertAlmostEqual(values["derate_late"], 1.05, places=5)
        self.assertAlmostEqual(values["derate_early"], 0.95, places=5)

    def test_negative_slack_stays_negative(self):
        values = figures.timing(case("flow_sta_negative.log"))
        self.assertAlmostEqual(values["setup_slack_ns"], -0.8123, places=4)
        self.assertAlmostEqual(values["hold_slack_ns"], -0.0412, places=4)

    def test_missing_hold_line_fails(self):
        with self.assertRaises(FlowError):
            figures.timing(case("flow_sta_no_hold.log"))

    def test_garbled_number_fails(self):
        with self.assertRaises(FlowError):
            figures.timing(case("flow_sta_garbled.log"))

    def test_repeated_line_fails(self):
        text = case("flow_sta_slow.log") + "setup_slack_ns = 9.0\n"
        with self.assertRaises(FlowError):
            figures.timing(text)

    def test_unconstrained_slack_fails(self):
        text = case("flow_sta_slow.log").replace("setup_slack_ns = 1.2317", "setup_slack_ns = 1e+30")
        with self.assertRaises(FlowError):
            figures.timing(text)

    def test_empty_log_fails(self):
        with self.assertRaises(FlowError):
            figures.timing("")


class Derate(unittest.TestCase):
    full = {"derate_late": 1.05, "derate_early": 0.95}
    short_early = {"derate_late": 1.05, "derate_early": 0.96}
    short_late = {"derate_late": 1.03, "derate_early": 0.95}

    def test_both_derates_at_five_percent(self):
        self.assertAlmostEqual(figures.derate_pct([self.full, self.full]), 5.0, places=9)

    def test_smaller_derate_in_either_order(self):
        self.assertAlmostEqual(figures.derate_pct([self.full, self.short_early]), 4.0, places=9)
        self.assertAlmostEqual(figures.derate_pct([self.short_early, self.full]), 4.0, places=9)
        self.assertAlmostEqual(figures.derate_pct([self.short_late, self.full]), 3.0, places=9)
        self.assertAlmostEqual(figures.derate_pct([self.full, self.short_late]), 3.0, places=9)

    def test_a_derate_the_wrong_way_is_negative(self):
        swapped = {"derate_late": 0.95, "derate_early": 1.05}
        self.assertAlmostEqual(figures.derate_pct([swapped]), -5.0, places=9)

    def test_no_corner_fails(self):
        with self.assertRaises(FlowError):
            figures.derate_pct([])


# ---- routing --------------------------------------------------------------------

class Routing(unittest.TestCase):
    def test_report_and_log_agree(self):
        self.assertEqual(figures.drc_count(case("flow_drc_three.rpt"), case("flow_route_three.log")), 3)

    def test_clean_route(self):
        self.assertEqual(figures.drc_count("", case("flow_route_clean.log")), 0)

    def test_report_that_disagrees_with_the_log_fails(self):
        with self.assertRaises(FlowError):
            figures.drc_count(case("flow_drc_three.rpt"), case("flow_route_clean.log"))
        with self.assertRaises(FlowError):
            figures.drc_count("", case("flow_route_three.log"))

    def test_log_without_a_count_fails(self):
        with self.assertRaises(FlowError):
            figures.drc_count("", "detailed_route -output_drc 5_route_drc.rpt\n")

    def test_unrouted_nets(self):
        self.assertEqual(figures.unrouted_nets(case("flow_unrouted.log")), 2)

    def test_unrouted_without_nets_fails(self):
        with self.assertRaises(FlowError):
            figures.unrouted_nets("signal_nets = 0\nunrouted_nets = 0\n")
        with self.assertRaises(FlowError):
            figures.unrouted_nets("signal_nets = 3512\n")


# ---- the script's own checks -----------------------------------------------------

class Script(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(FlowError):
            run.existing(CASES / "nothing_here.rpt")

    def test_failed_step_fails(self):
        log = ROOT / "build/test_flow_false.log"
        log.parent.mkdir(exist_ok=True)
        with self.assertRaises(FlowError):
            run.run_logged(["false"], log)


if __name__ == "__main__":
    unittest.main()
