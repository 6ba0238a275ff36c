# ============================================================================
# test_logic.py  Known-answer tests of the logic bench's measurements
# ============================================================================

import copy
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

import constants  # noqa: E402
import logic_bench  # noqa: E402
import relock  # noqa: E402
from harness import edge_offsets, gain_scaled_params, ideal_trims  # noqa: E402
from model import params as model_params  # noqa: E402

CASE = ROOT / "tests/cases/model_params_tt.json"
PARAMS = model_params.load(CASE)
NOMINAL = ROOT / "model/nominal_tt.json"
PS = 1e-12


def fresh():
    return copy.deepcopy(PARAMS)


# ---- design constants ---------------------------------------------------------

class DesignConstants(unittest.TestCase):

    def test_pump_gain_known_answer(self):
        # 2 pi 7 MHz x 64 x 0.2 V x 6 / (3.8 kOhm x 40 MHz x 1.38 x 24 uA)
        expected = 2 * math.pi * 7e6 * 64 * 0.2 * 6 / (3.8e3 * 40e6 * 1.38 * 24e-6)
        self.assertAlmostEqual(constants.pump_gain(fresh()), expected, delta=0.5)

    def test_pump_gain_follows_slope_and_levels(self):
        params = fresh()
        params["pump"]["charge_c"] = [2 * q for q in params["pump"]["charge_c"]]
        self.assertAlmostEqual(constants.pump_gain(params), constants.pump_gain(fresh()) / 2, delta=0.5)
        params = fresh()
        low, high = params["preset_levels_v"][1], params["preset_levels_v"][2]
        params["preset_levels_v"][1], params["preset_levels_v"][2] = high, low
        with self.assertRaises(ValueError):
            constants.pump_gain(params)

    def test_coarse_step_known_answer(self):
        self.assertAlmostEqual(constants.coarse_step(fresh()), 1e-9 / 8.9e-12, places=6)
        params = fresh()
        params["quad"]["0.4"]["dt1_s"][2], params["quad"]["0.4"]["dt1_s"][3] = \
            params["quad"]["0.4"]["dt1_s"][3], params["quad"]["0.4"]["dt1_s"][2]
        with self.assertRaises(ValueError):
            constants.coarse_step(params)

    def test_dcc_to_fine_known_answer(self):
        # 7 ps of dcc over 8.9 ps of fine step
        self.assertAlmostEqual(constants.dcc_to_fine(fresh()), 7 / 8.9, places=9)
        self.assertEqual(constants.derived(fresh())["DCC_TO_FINE_Q4"], 13)
        params = fresh()
        params["quad"]["1.2"]["dcc_step_s"] *= 2
        self.assertAlmostEqual(constants.dcc_to_fine(params), 1.5 * 7 / 8.9, places=9)
        for quad in params["quad"].values():
            quad["dcc_step_s"] = -abs(quad["dcc_step_s"])
        self.assertLess(constants.derived(params)["DCC_TO_FINE_Q4"], 0)
        params["quad"]["0.4"]["fine_step_s"] = 0.0
        with self.assertRaises(ValueError):
            constants.dcc_to_fine(params)

    def test_senses_follow_signs(self):
        self.assertEqual(constants.senses(fresh()), {"DCC_SENSE": 1, "DLY_SENSE": -1, "OFS_SENSE": 1})
        params = fresh()
        for quad in params["quad"].values():
            quad["dcc_step_s"] = -quad["dcc_step_s"]
        params["detector"]["ofs_step_s"] *= -1
        self.assertEqual(constants.senses(params), {"DCC_SENSE": -1, "DLY_SENSE": -1, "OFS_SENSE": -1})
        params["quad"]["0.4"]["dcc_step_s"] *= -1
        with self.assertRaises(ValueError):
            constants.senses(params)

    def test_rtl_matches_parameters(self):
        # the RTL's constants come from the fitted typical file once it exists
        design = model_params.load(NOMINAL if NOMINAL.exists() else CASE)
        self.assertEqual(constants.compare(design), [])
        design["detector"]["ofs_step_s"] *= -1
        self.assertEqual(len(constants.compare(design)), 1)

    def test_missing_key_fails(self):
        params = fresh()
        del params["filter"]["r"]
        with self.assertRaises(KeyError):
            constants.pump_gain(params)


# ---- edges and trims ------------------------------------------------------------

class Edges(unittest.TestCase):

    def test_known_answer(self):
        samples = [(10 * PS, -5 * PS, 0.0, 3 * PS)] * 8
        offsets = edge_offsets(samples)
        for got, want in zip(offsets, (8, -7, -2, 1)):
            self.assertAlmostEqual(got / PS, want, places=9)

    def test_order_and_scale(self):
        samples = [(3 * PS, 0.0, -5 * PS, 10 * PS)] * 4
        for got, want in zip(edge_offsets(samples), (1, -2, -7, 8)):
            self.assertAlmostEqual(got / PS, want, places=9)
        doubled = [tuple(2 * value for value in sample) for sample in samples]
        for got, want in zip(edge_offsets(doubled), (2, -4, -14, 16)):
            self.assertAlmostEqual(got / PS, want, places=9)

    def test_missing_comparisons_fail(self):
        with self.assertRaises(ValueError):
            edge_offsets([])
        nan = float("nan")
        with self.assertRaises(ValueError):
            edge_offsets([(1e-12, nan, 0.0, 0.0)] * 3 + [(1e-12, 2e-12, 0.0, 0.0)])

    def test_ideal_trims(self):
        dly, dcc, ofs = ideal_trims(fresh())
        # 6.25 ns is 4.7 ns + 174 x 8.9 ps (1.4 ps short), nearer than 5.7 ns + 62 steps (1.8 ps
        # long); eps -133 ps over 7 ps; offset 10 ps over 4 ps
        self.assertEqual((dly >> 8, dly & 255), (1, 174))
        self.assertEqual(dcc, 64 + 19)
        self.assertEqual(ofs, 64 - 2)
        with self.assertRaises(ValueError):
            ideal_trims(fresh(), eps_offset_s=1e-9)

    def test_gain_scaled_curves(self):
        from model.loop import Loop
        plain, scaled = Loop(fresh()), Loop(gain_scaled_params(fresh(), 1.5))
        plain.gain_scale = 1.5
        for vreg in (0.85, 1.157, 1.3):
            self.assertAlmostEqual(plain.frequency(vreg, 3)[0] / scaled.frequency(vreg, 3)[0], 1.0, places=9)
            self.assertAlmostEqual(plain.frequency(vreg, 3)[1], scaled.frequency(vreg, 3)[1], places=6)


# ---- bench results ----------------------------------------------------------------

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="test_cases">
<testcase classname="test_cases" name="hop_schedule" time="1.0" />
<testcase classname="test_cases" name="cold_start_quiet" time="1.0"><failure message="lock" /></testcase>
</testsuite></testsuites>
"""


class BenchResults(unittest.TestCase):

    def test_reset_output(self):
        text = "unknown output dly\nreset_checks = 403\nreset_unknown_outputs = 2\n"
        self.assertEqual(logic_bench.parse_reset(text), 2)
        for bad in ("reset_checks = 403\n", "reset_checks = 403\nreset_unknown_outputs = x\n",
                    "reset_checks = 0\nreset_unknown_outputs = 0\n", ""):
            with self.assertRaises(ValueError):
                logic_bench.parse_reset(bad)

    def test_results(self):
        self.assertTrue(logic_bench.parse_results(RESULTS, "hop_schedule"))
        self.assertFalse(logic_bench.parse_results(RESULTS, "cold_start_quiet"))
        with self.assertRaises(ValueError):
            logic_bench.parse_results(RESULTS, "pump_code_k2")
        with self.assertRaises(ValueError):
            logic_bench.parse_results(RESULTS[:120], "hop_schedule")

    def test_figures(self):
        text = '{"name": "hop_pairs", "value": 5}\n\n{"name": "hop_pairs", "value": 6}\n'
        self.assertEqual(logic_bench.parse_figures(text), {"hop_pairs": 6})
        for bad in ('{"name": "hop_pairs"}\n', '{"name": "hop_pairs", "value": true}\n', "hop_pairs = 6\n"):
            with self.assertRaises(ValueError):
                logic_bench.parse_figures(bad)

    def test_summary_counts_failures(self):
        passed = {"hop_schedule": True, "cal_fail_flagged_and_standby_relock": False}
        figures = {"hop_pairs": 6, "standby_exits": 3, "cal_fail_flagged": 1}
        result = logic_bench.summary(passed, 0, figures)
        self.assertEqual(result, {"failures": 1, "reset_unknown_outputs": 0, "cal_fail_flagged": 0,
                                  "hop_pairs": 6, "standby_exits": 3})
        result = logic_bench.summary({"hop_schedule": False}, None, figures)
        self.assertEqual(result["failures"], 2)
        self.assertEqual(result["reset_unknown_outputs"], logic_bench.OUTPUTS)
        self.assertEqual(result["hop_pairs"], 0)

    def test_case_names(self):
        names = logic_bench.case_names()
        self.assertIn("hop_schedule", names)
        self.assertIn("cal_fail_flagged_and_standby_relock", names)
        self.assertEqual(len(names), len(set(names)))
        with tempfile.TemporaryDirectory() as folder:
            empty = Path(folder) / "test_none.py"
            empty.write_text("async def helper(dut):\n    pass\n")
            self.assertEqual(logic_bench.case_names(empty), [])


# ---- the reset test catches an output left unreset ----------------------------------

@unittest.skipIf(shutil.which("iverilog") is None, "iverilog is not installed")
class ResetTest(unittest.TestCase):

    def test_clean_design(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(logic_bench.run_reset(Path(folder)), 0)

    def test_planted_unreset_output(self):
        text = logic_bench.RTL.read_text()
        reset_line = "            out_en          <= 1'b0;\n"
        self.assertEqual(text.count(reset_line), 1)
        with tempfile.TemporaryDirectory() as folder:
            patched = Path(folder) / "dubra_ctrl.sv"
            patched.write_text(text.replace(reset_line, ""))
            self.assertGreaterEqual(logic_bench.run_reset(Path(folder) / "run", patched), 1)

    def test_missing_design_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertIsNone(logic_bench.run_reset(Path(folder), Path(folder) / "none.sv"))


# ---- relock figures ------------------------------------------------------------------

def relock_results(hops, standby):
    return {"start": {"cold_start_cycles": 100, "bands": [6, 4, 3], "icps": [6, 6, 6], "trim": [1, 2, 3]},
            "hops": [{"from": 6, "to": 4, "cycles": cycles} for cycles in hops],
            "standby": [{"ratio": 6, "filter_v": 0.0, "cycles": cycles} for cycles in standby]}


class Relock(unittest.TestCase):

    def test_worst_in_both_orders(self):
        forward = relock.report(relock_results([10, 20, 30, 40, 50, 60], [1, 2, 3, 4, 5, 36]))
        backward = relock.report(relock_results([60, 50, 40, 30, 20, 10], [36, 5, 4, 3, 2, 1]))
        for lines in (forward, backward):
            self.assertEqual(lines[-2], "relock_ratio_us = 1.500")
            self.assertEqual(lines[-1], "relock_standby_us = 0.900")

    def test_garbled_or_short_runs_fail(self):
        with self.assertRaises(ValueError):
            relock.report(relock_results([10] * 5, [1] * 6))
        with self.assertRaises(ValueError):
            relock.report(relock_results([10] * 5 + ["x"], [1] * 6))
        with self.assertRaises(ValueError):
            relock.report(relock_results([10] * 6, [1] * 5 + [0]))


if __name__ == "__main__":
    unittest.main()
