# ============================================================================
# test_crossings.py  Reading, judging and tabulating the crossing runs
# ============================================================================

import json
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
from crossings import Budget, Result, Row  # noqa: E402

COLD = crossings.CROSSINGS["ss_cold"]
HOT = crossings.CROSSINGS["ff_hot_low"]

LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
grise               =  3.014956e-08
iq                  =  1.851526e-05 from=  2.900000e-08 to=  4.150553e-08
width_min_ns = 1.39733
width_min_ns = 1.2
Width_Max_NS = 2.4
skew_ps = 1.2.3
"""

HEADER = """* run at ss, 1.71 V, -40 C, res high, cap high
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.temp -40
.param vdd=1.71
.include cells.spice
.param vdd=1.71
"""


def run_folder(root, header=HEADER, log="Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"):
    folder = Path(root)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(header)
    (folder / "run.log").write_text(log)
    return folder


# ---- judging ---------------------------------------------------------------

class Judging(unittest.TestCase):

    window = Budget("width_.*", 1.0, 2.5, "A3 dbl2")

    def test_inside_passes(self):
        self.assertEqual(crossings.judge(self.window, [1.4, 2.49]), "pass")
        self.assertEqual(crossings.judge(self.window, [1.0]), "pass")

    def test_just_outside_misses(self):
        for values in ([0.999], [2.501], [1.5, 2.6], [0.9, 1.5]):
            with self.subTest(values):
                self.assertEqual(crossings.judge(self.window, values), "miss")

    def test_order_of_values_free(self):
        self.assertEqual(crossings.judge(self.window, [2.6, 1.5]), "miss")
        self.assertEqual(crossings.judge(self.window, [1.5, 2.6]), "miss")
        self.assertEqual(crossings.judge(self.window, [0.5, 1.5]), "miss")
        self.assertEqual(crossings.judge(self.window, [1.5, 0.5]), "miss")

    def test_one_sided_limits(self):
        self.assertEqual(crossings.judge(Budget("x", None, 10), [9.9]), "pass")
        self.assertEqual(crossings.judge(Budget("x", None, 10), [10.1]), "miss")
        self.assertEqual(crossings.judge(Budget("x", 75, None), [74.9]), "miss")
        self.assertEqual(crossings.judge(Budget("x", -10, 10), [-10.5]), "miss")

    def test_unreadable_or_missing_fails(self):
        self.assertEqual(crossings.judge(self.window, [None]), "failed")
        self.assertEqual(crossings.judge(self.window, [1.5, None]), "failed")
        self.assertEqual(crossings.judge(self.window, []), "failed")

    def test_missing_budgeted_figure_is_a_failed_row(self):
        rows = crossings.rows_of("dbl2", {"width_min_ns": [1.5], "width_max_ns": [2.0]}, COLD)
        self.assertEqual([row.name for row in rows if row.status == "failed"], [])
        self.assertEqual(crossings.verdict(rows), "pass")
        rows = crossings.rows_of("cp_preset", {"preset_settle_ratio": [0.5]}, COLD)
        self.assertIn("failed", {row.status for row in rows})
        self.assertEqual(crossings.verdict(rows), "failed to run")

    def test_hot_only_budget(self):
        cold = crossings.rows_of("cp", {"leak_na": [3.0], "mismatch_pct": [1], "preset_source_ma": [0.6]}, COLD)
        hot = crossings.rows_of("cp", {"leak_na": [3.0], "mismatch_pct": [1], "preset_source_ma": [0.6]}, HOT)
        self.assertEqual(next(row for row in cold if row.name == "leak_na").status, "printed")
        self.assertEqual(next(row for row in hot if row.name == "leak_na").status, "miss")
        self.assertEqual(crossings.verdict(cold), "pass")
        self.assertEqual(crossings.verdict(hot), "miss")

    def test_unheld_figure_is_printed(self):
        rows = crossings.rows_of("lsref", {"ref_delay_ps": [250.0]}, COLD)
        self.assertEqual([(row.name, row.status) for row in rows], [("ref_delay_ps", "printed")])

    def test_derived_strobe_margin(self):
        def deck(bench, name, value):
            return Result(bench, "ss_cold", "pass", [Row(name, [value])])
        cases = ((2.0, 1.2, "pass", 0.8), (1.5, 1.2, "miss", 0.3), (1.2, 2.0, "miss", -0.8))
        for dt1, strobe, status, value in cases:
            with self.subTest(dt1=dt1, strobe=strobe):
                row = crossings.derived({"dbl1": deck("dbl1", "dt1_min_ns", dt1),
                                         "bbpd": deck("bbpd", "strobe_after_edge1_ns", strobe)})[0]
                self.assertEqual(row.status, status)
                self.assertAlmostEqual(row.values[0], value)
        row = crossings.derived({"dbl1": deck("dbl1", "dt1_min_ns", 2.0),
                                 "bbpd": Result("bbpd", "ss_cold", "failed to run", [])})[0]
        self.assertEqual(row.status, "failed")


# ---- reading ---------------------------------------------------------------

class Reading(unittest.TestCase):

    def test_log_figures(self):
        found = crossings.figures(LOG)
        self.assertEqual(found["grise"], [3.014956e-08])
        self.assertEqual(found["iq"], [1.851526e-05])
        self.assertEqual(found["width_min_ns"], [1.39733, 1.2])
        self.assertEqual(found["width_max_ns"], [2.4])
        self.assertEqual(found["skew_ps"], [None])
        self.assertNotIn("doing", found)

    def test_failed_measure_is_unreadable(self):
        found = crossings.figures("t1 = 2e-9\nError: measure  t1  : ... failed!\n")
        self.assertIn(None, found["t1"])

    def test_summary_line(self):
        text = ("dbl2 ss_cold: grise=3.0164e-08..3.0165e-08, width_min_ns=1.3973, current=-0.00012296..-9.3588e-05"
                " and 20 more\nNot a sign-off.\n")
        printed = crossings.summary(text, "dbl2", "ss_cold")
        self.assertEqual(printed["grise"], (3.0164e-08, 3.0165e-08))
        self.assertEqual(printed["width_min_ns"], (1.3973, 1.3973))
        self.assertEqual(printed["current"], (-0.00012296, -9.3588e-05))
        swept = crossings.summary("div tt_cold ftop=3143900000.0: top_errors_n4=3, top_mhz=3143.9\n", "div", "tt_cold")
        self.assertEqual(swept, {"top_errors_n4": (3.0, 3.0), "top_mhz": (3143.9, 3143.9)})

    def test_summary_missing_or_garbled_fails(self):
        with self.assertRaises(crossings.CrossingError):
            crossings.summary("dbl2 ff_hot_low: width_min_ns=1.1\n", "dbl2", "ss_cold")
        with self.assertRaises(crossings.CrossingError):
            crossings.summary("dbl2 ss_cold: width_min_ns=1.1.1\n", "dbl2", "ss_cold")
        with self.assertRaises(crossings.CrossingError):
            crossings.summary("", "dbl2", "ss_cold")

    def test_log_against_summary(self):
        found = {"width_min_ns": [1.39733, 1.2], "power_uw": [25.92]}
        self.assertEqual(crossings.agree(found, {"width_min_ns": (1.2, 1.3973), "power_uw": (25.921, 25.921)}), [])
        self.assertEqual(crossings.agree(found, {"width_min_ns": (1.2, 2.7946)}), ["width_min_ns"])
        self.assertEqual(crossings.agree(found, {"skew_ps": (1.0, 1.0)}), ["skew_ps"])

    def test_corner_reached(self):
        with tempfile.TemporaryDirectory() as root:
            self.assertEqual(crossings.reached(run_folder(root), COLD), [])

    def test_corner_not_reached(self):
        cases = (("process", HEADER.replace("corners/ss.spice", "corners/ff.spice"), None),
                 ("passives", HEADER.replace("res_high__cap_high", "res_low__cap_low"), None),
                 ("temperature in the header", HEADER.replace(".temp -40", ".temp 125"), None),
                 ("supply", HEADER.replace(".param vdd=1.71\n.include", ".param vdd=1.8\n.include"), None),
                 ("temperature in the log", HEADER, "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"),
                 ("no header", "", None))
        for name, header, log in cases:
            with self.subTest(name), tempfile.TemporaryDirectory() as root:
                folder = run_folder(root, header, log or "Doing analysis at TEMP = -40.000000\n")
                self.assertNotEqual(crossings.reached(folder, COLD), [])

    def test_typical_passives_name(self):
        header = HEADER.replace("res_high__cap_high", "res_typical__cap_typical").replace("ss.spice", "tt.spice")
        with tempfile.TemporaryDirectory() as root:
            self.assertEqual(crossings.reached(run_folder(root, header), crossings.TOP_POINTS["tt_cold"]), [])

    def test_run_that_failed_or_never_ran(self):
        with tempfile.TemporaryDirectory() as root:
            folder = Path(root)
            self.assertEqual(crossings.collect(folder, "dbl2", "ss_cold", COLD).status, "failed to run")
            (folder / "run.json").write_text(json.dumps({"returncode": 1, "cpu": 3.0}))
            (folder / "sim.txt").write_text("dbl2 ss_cold: the measure t1 found nothing\n")
            result = crossings.collect(folder, "dbl2", "ss_cold", COLD)
            self.assertEqual(result.status, "failed to run")
            self.assertIn("found nothing", result.reason)

    def test_completed_run(self):
        with tempfile.TemporaryDirectory() as root:
            folder = Path(root)
            log = "Doing analysis at TEMP = -40.000000\n" + "".join(
                f"width_{edge}_ns = {value}\n" for edge, value in (("rise", 1.4), ("fall", 1.5), ("min", 1.4), ("max", 2.6)))
            run_folder(folder / "spec/dbl2/ss_cold", log=log)
            (folder / "run.json").write_text(json.dumps({"returncode": 0, "cpu": 7.0}))
            (folder / "sim.txt").write_text("dbl2 ss_cold: width_rise_ns=1.4, width_max_ns=2.6\n")
            result = crossings.collect(folder, "dbl2", "ss_cold", COLD)
            self.assertEqual(result.status, "miss")
            self.assertEqual([row.name for row in result.rows if row.status == "miss"], ["width_max_ns"])
            (folder / "sim.txt").write_text("dbl2 ss_cold: width_rise_ns=1.4, width_max_ns=5.2\n")
            self.assertEqual(crossings.collect(folder, "dbl2", "ss_cold", COLD).status, "failed to run")


# ---- configuration and table -------------------------------------------------

class Output(unittest.TestCase):

    def test_configuration(self):
        config = tomllib.loads(crossings.configuration())
        corners = {corner["name"]: corner for corner in config["corner"]}
        self.assertEqual(config["kind"], "models")
        self.assertEqual(set(crossings.CROSSINGS) | set(crossings.TOP_POINTS), set(corners))
        self.assertEqual((corners["ss_rc_low"]["process"], corners["ss_rc_low"]["res"], corners["ss_rc_low"]["temp"]),
                         ("ss", "low", 125))
        self.assertEqual((corners["ff_rc_high"]["process"], corners["ff_rc_high"]["cap"], corners["ff_rc_high"]["vdd"]),
                         ("ff", "high", 1.89))
        self.assertNotIn("res", corners["tt_cold"])
        self.assertEqual([bench["name"] for bench in config["bench"]], crossings.DECKS + ["ring_top"])
        self.assertNotIn("spec", config)

    def test_drawn_cell_is_kept(self):
        with tempfile.TemporaryDirectory() as root:
            source = Path(root) / "dubra.toml"
            drawn = '\n[[cell]]\nname = "obuf"\nlayout = "build/layout/obuf.gds"\nparasitics = "c"\n'
            source.write_text((ROOT / "signoff/dubra.toml").read_text() + drawn)
            config = tomllib.loads(crossings.configuration(source))
            self.assertIn({"name": "obuf", "layout": "build/layout/obuf.gds", "parasitics": "c"}, config["cell"])
        own = tomllib.loads((ROOT / "signoff/dubra.toml").read_text()).get("cell", [])
        self.assertEqual(tomllib.loads(crossings.configuration()).get("cell", []), own)

    def test_configuration_without_a_deck_fails(self):
        with tempfile.TemporaryDirectory() as root:
            source = Path(root) / "dubra.toml"
            text = (ROOT / "signoff/dubra.toml").read_text().replace('name = "lockdet"', 'name = "lockdet_old"')
            source.write_text(text)
            with self.assertRaises(crossings.CrossingError):
                crossings.configuration(source)

    def test_table(self):
        decks = {(bench, corner): Result(bench, corner, "pass", [], "", 1.0)
                 for bench in crossings.DECKS + ["derived"] for corner in crossings.CROSSINGS}
        width = Budget("width_.*", 1.0, 2.5, "A3 dbl2, pulse")
        decks[("dbl2", "ss_cold")] = Result("dbl2", "ss_cold", "miss", [Row("width_max_ns", [2.6], width, "miss")], "", 9.0)
        decks[("bias", "ff_rc_high")] = Result("bias", "ff_rc_high", "failed to run", [], "signoff exit 1: timed out", 30.0)
        top = {(part, corner): Result(part, corner, "pass", [], "", 2.0)
               for part in ("ring_top", "div_top") for corner in crossings.TOP_POINTS}
        text = crossings.render(decks, top, {"jobs": 2, "target_cpu": 600})
        self.assertTrue(text.startswith("<!-- Generated by benches/crossings.py"))
        self.assertIn("| Deck | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | CPU (s) |", text)
        self.assertIn("| dbl2 | ss_cold | width_max_ns | 2.6, **miss** | 1 to 2.5 | A3 dbl2, pulse |  |", text)
        self.assertIn("| bias | ff_rc_high | | failed to run | | signoff exit 1: timed out | |", text)
        self.assertIn("| whole target, as last run in full | 10.0 |", text)

    def test_provenance(self):
        results = [Result("dbl2", "ss_cold", "pass", [], commit=name) for name in ("a1", "b2", "b2", "")]
        self.assertEqual(crossings.provenance(results), "The runs were made on the tree of commit b2 (2 runs), a1 (1 run).")
        self.assertEqual(crossings.provenance(results[3:]), "No run has been kept.")


if __name__ == "__main__":
    unittest.main()
