# ============================================================================
# test_ramp.py  Known-answer tests of the supply-ramp measurements
# ============================================================================

import json
import re
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import ramp  # noqa: E402

NS, US = 1e-9, 1e-6
STEP = 0.05 * NS


# ---- synthetic waveforms -----------------------------------------------------

def rail_wave(time, vdd=1.8, rise=10 * US):
    return np.minimum(time / rise, 1.0) * vdd


def square(time, rail, edges, high=10 * NS, top=1.0, bottom=0.0):
    """strobe as a fraction of the rail: top for high seconds after each edge, else bottom,
    with 0.2 ns linear edges."""
    level = np.full_like(time, bottom)
    for edge in edges:
        rise = np.clip((time - edge) / (0.2 * NS) + 0.5, 0, 1)
        fall = np.clip((time - edge - high) / (0.2 * NS) + 0.5, 0, 1)
        level = np.maximum(level, bottom + (top - bottom) * (rise - fall))
    return level * rail


def settling(time, final=1.4, tau=1 * US, start=0.0, above=False):
    shape = np.exp(-np.clip(time - start, 0, None) / tau)
    return final * (1 + shape) if above else final * (1 - shape) * (time >= start)


# ---- settling ----------------------------------------------------------------

class Settling(unittest.TestCase):

    def setUp(self):
        self.time = np.arange(0, 20 * US, 1 * NS)

    def test_known_answer(self):
        found = ramp.settle_time(self.time, settling(self.time, start=2 * US))
        self.assertAlmostEqual(found, 2 * US + np.log(100) * US, delta=2 * NS)

    def test_from_above(self):
        found = ramp.settle_time(self.time, settling(self.time, start=2 * US, above=True))
        self.assertAlmostEqual(found, 2 * US + np.log(100) * US, delta=2 * NS)

    def test_slower_wave_is_later(self):
        fast = ramp.settle_time(self.time, settling(self.time, tau=1 * US))
        slow = ramp.settle_time(self.time, settling(self.time, tau=2 * US))
        self.assertAlmostEqual(slow / fast, 2.0, delta=0.01)

    def test_tolerance_scales(self):
        found = ramp.settle_time(self.time, settling(self.time), tolerance=0.1)
        self.assertAlmostEqual(found, np.log(10) * US, delta=2 * NS)

    def test_negative_wave(self):
        found = ramp.settle_time(self.time, -settling(self.time, start=2 * US))
        self.assertAlmostEqual(found, 2 * US + np.log(100) * US, delta=2 * NS)

    def test_still_moving_fails(self):
        with self.assertRaises(ramp.RampError):
            ramp.settle_time(self.time, self.time / self.time[-1])

    def test_never_settling_fails(self):
        with self.assertRaises(ramp.RampError):
            ramp.settle_time(self.time, settling(self.time, tau=8 * US))

    def test_zero_final_fails(self):
        with self.assertRaises(ramp.RampError):
            ramp.settle_time(self.time, np.zeros_like(self.time))

    def test_short_or_unequal_input_fails(self):
        with self.assertRaises(ramp.RampError):
            ramp.settle_time(self.time[:10], settling(self.time[:10]))
        with self.assertRaises(ramp.RampError):
            ramp.settle_time(self.time, settling(self.time)[:-1])


# ---- strobe edges and cycles -------------------------------------------------------

class Strobe(unittest.TestCase):

    def setUp(self):
        self.time = np.arange(6 * US, 7 * US, STEP)
        self.rail = rail_wave(self.time)

    def test_rising_edges_only(self):
        edges = 6 * US + 3 * NS + np.arange(30) * 25 * NS
        found = ramp.strobe_edges(self.time, square(self.time, self.rail, edges), self.rail)
        self.assertEqual(len(found), len(edges))
        self.assertTrue(np.allclose(found, edges, atol=1e-12))

    def test_edges_follow_the_rail(self):
        # a wave at a fixed 0.9 V sits near the top of a 1.08 V rail but under half of a 1.8 V one
        time = np.arange(0, 20 * US, STEP * 20)
        rail = rail_wave(time)
        edges = 1 * US + np.arange(700) * 25 * NS
        level = square(time, np.ones_like(time), edges) * 0.9
        found = ramp.strobe_edges(time, level, rail)
        self.assertTrue(np.all(np.interp(found, time, rail) <= 1.8 + 1e-9))
        self.assertTrue(np.all(np.interp(found, time, rail) < 1.3))

    def test_no_edge_on_a_dead_rail(self):
        time = np.arange(0, 2 * US, STEP)
        rail = rail_wave(time)
        edges = 0.05 * US + np.arange(60) * 25 * NS
        found = ramp.strobe_edges(time, square(time, rail, edges), rail)
        self.assertTrue(np.all(np.interp(found, time, rail) > ramp.RAIL_FLOOR))
        self.assertAlmostEqual(found[0], edges[edges > 2 * US * 0.2 / 0.36][0], delta=1e-12)
        # a strobe that sits high with the rail gives no edge as the rail passes the floor
        found = ramp.strobe_edges(time, rail.copy(), rail)
        self.assertEqual(len(found), 0)

    def test_runt_is_not_an_edge(self):
        edges = 6 * US + 3 * NS + np.arange(10) * 25 * NS
        runt = square(self.time, self.rail, [6 * US + 265 * NS], top=0.6)
        strobe = np.maximum(square(self.time, self.rail, edges), runt)
        self.assertEqual(len(ramp.strobe_edges(self.time, strobe, self.rail)), 10)

    def test_periods_and_swing(self):
        edges = 6 * US + 3 * NS + np.array([0, 25, 50, 74.5, 100]) * NS
        strobe = square(self.time, self.rail, edges)
        periods, full = ramp.cycles(self.time, strobe, self.rail, ramp.strobe_edges(self.time, strobe, self.rail))
        self.assertTrue(np.allclose(periods / NS, [25, 25, 24.5, 25.5], atol=1e-3))
        self.assertTrue(np.all(full))

    def test_partial_swing_is_not_full(self):
        edges = 6 * US + 3 * NS + np.arange(4) * 25 * NS
        strobe = square(self.time, self.rail, edges, top=0.85)
        periods, full = ramp.cycles(self.time, strobe, self.rail, ramp.strobe_edges(self.time, strobe, self.rail))
        self.assertEqual(len(periods), 3)
        self.assertFalse(np.any(full))

    def test_unequal_input_fails(self):
        with self.assertRaises(ramp.RampError):
            ramp.strobe_edges(self.time, self.rail[:-1], self.rail)


class Clean(unittest.TestCase):

    def test_first_clean_after_a_glitch(self):
        periods = np.full(40, 25 * NS)
        periods[4] = 12 * NS
        self.assertEqual(ramp.first_clean(periods, np.ones(40, bool)), 5)

    def test_first_clean_after_a_low_swing(self):
        full = np.ones(40, bool)
        full[:7] = False
        self.assertEqual(ramp.first_clean(np.full(40, 25 * NS), full), 7)

    def test_tolerance_edge(self):
        periods = np.full(20, 25 * NS)
        periods[2] = 25.6 * NS
        self.assertEqual(ramp.first_clean(periods, np.ones(20, bool)), 3)
        periods[2] = 24.55 * NS
        self.assertEqual(ramp.first_clean(periods, np.ones(20, bool)), 0)

    def test_fifteen_are_not_enough(self):
        periods = np.full(30, 25 * NS)
        periods[15] = 30 * NS
        with self.assertRaises(ramp.RampError):
            ramp.first_clean(periods, np.ones(30, bool))

    def test_unequal_input_fails(self):
        with self.assertRaises(ramp.RampError):
            ramp.first_clean(np.full(20, 25 * NS), np.ones(19, bool))

    def test_period_error_both_orders(self):
        periods = np.full(20, 25 * NS)
        periods[3], periods[9] = 25.1 * NS, 24.8 * NS
        self.assertAlmostEqual(ramp.period_error(periods, 0) / 1e-12, 200, places=3)
        periods[3], periods[9] = 24.8 * NS, 25.1 * NS
        self.assertAlmostEqual(ramp.period_error(periods, 0) / 1e-12, 200, places=3)
        self.assertAlmostEqual(ramp.period_error(periods, 4) / 1e-12, 100, places=3)

    def test_period_error_needs_sixteen(self):
        with self.assertRaises(ramp.RampError):
            ramp.period_error(np.full(20, 25 * NS), 5)


# ---- whole measurement ---------------------------------------------------------

def synthetic_run(bad_cycle=None):
    """A ramp whose bias is up at 10.5 µs, vreg_q at 10.8 µs and strobe full from its edge at 8 µs."""
    time = np.arange(0, 12 * US, STEP * 4)
    rail = rail_wave(time)
    edges = 8 * US + 3 * NS + np.arange(150) * 25 * NS
    if bad_cycle is not None:
        edges = np.insert(edges, bad_cycle + 1, edges[bad_cycle] + 12 * NS)
    wave = {
        "rail": rail,
        "strobe": square(time, rail, edges, high=8 * NS),
        "vref_q": settling(time, 1.4, 0.5 * US / np.log(100), 10 * US),
        "vq": settling(time, 1.4, 0.8 * US / np.log(100), 10 * US),
        "clk40": np.zeros_like(time),
    }
    for index, name in enumerate(ramp.CURRENTS):
        wave[name] = settling(time, 10e-6, (0.3 + 0.01 * index) * US / np.log(100), 10 * US)
    return time, wave


class Figures(unittest.TestCase):

    def test_known_answers(self):
        found, missing = ramp.figures(*synthetic_run())
        self.assertEqual(missing, {})
        self.assertAlmostEqual(found["vref_q_up_us"], 10.5, delta=0.002)
        self.assertAlmostEqual(found["ib_up_us"], 10.34, delta=0.002)
        self.assertAlmostEqual(found["bias_up_us"], 10.5, delta=0.002)
        self.assertAlmostEqual(found["bias_after_ramp_us"], 0.5, delta=0.002)
        self.assertAlmostEqual(found["ldoq_up_us"], 10.8, delta=0.002)
        self.assertAlmostEqual(found["ldoq_after_ramp_us"], 0.8, delta=0.002)
        self.assertLess(found["vq_ripple_mv"], 1)
        self.assertAlmostEqual(found["ldoq_overshoot_pct"], 0, delta=0.01)
        self.assertAlmostEqual(found["first_strobe_us"], 8.003, delta=1e-6)
        self.assertAlmostEqual(found["clean_strobe_us"], 8.003, delta=1e-6)
        self.assertAlmostEqual(found["logic_release_us"], 8.003 + 17 * 0.025, delta=1e-6)
        self.assertAlmostEqual(found["rail_at_first_strobe_v"], 1.8 * 0.8003, delta=1e-4)
        self.assertLess(found["strobe_period_error_ps"], 1)
        self.assertEqual(found["edges_before_clean"], 0)
        self.assertAlmostEqual(found["release_after_ready_us"], 8.003 + 17 * 0.025 - 10.8, delta=0.002)

    def test_regulator_ripple_is_averaged(self):
        time, wave = synthetic_run()
        wave["vq"] = wave["vq"] - 0.035 * (1 + np.sign(np.sin(2 * np.pi * 80e6 * time))) * (time > 10 * US)
        found, missing = ramp.figures(time, wave)
        self.assertNotIn("ldoq_up_us", missing)
        # the mean sits 35 mV low, so 1 % of 1.365 V is reached later by tau ln(1.4 / 1.365)
        tau = 0.8 / np.log(100)
        self.assertAlmostEqual(found["ldoq_up_us"], 10.8 + tau * np.log(1.4 / 1.365), delta=0.002)
        self.assertAlmostEqual(found["vq_ripple_mv"], 70, delta=0.5)

    def test_regulator_overshoot(self):
        time, wave = synthetic_run()
        wave["vq"] = settling(time, 1.4, 0.1 * US, 10 * US, above=True) * (time > 5 * US)
        found, _ = ramp.figures(time, wave)
        self.assertAlmostEqual(found["ldoq_overshoot_pct"], 100, delta=0.1)

    def test_worst_current_either_order(self):
        time, wave = synthetic_run()
        names = list(ramp.CURRENTS)
        for index, name in enumerate(reversed(names)):
            wave[name] = settling(time, 10e-6, (0.3 + 0.01 * index) * US / np.log(100), 10 * US)
        found, _ = ramp.figures(time, wave)
        self.assertAlmostEqual(found["ib_up_us"], 10.34, delta=0.002)
        wave["vref_q"] = settling(time, 1.4, 0.2 * US / np.log(100), 10 * US)
        found, _ = ramp.figures(time, wave)
        self.assertAlmostEqual(found["bias_up_us"], 10.34, delta=0.002)
        self.assertAlmostEqual(found["vref_q_up_us"], 10.2, delta=0.002)

    def test_glitch_moves_the_clean_start(self):
        found, missing = ramp.figures(*synthetic_run(bad_cycle=3))
        self.assertEqual(missing, {})
        self.assertAlmostEqual(found["first_strobe_us"], 8.003, delta=1e-6)
        self.assertAlmostEqual(found["clean_strobe_us"], 8.003 + 4 * 0.025, delta=1e-6)
        self.assertEqual(found["edges_before_clean"], 5)
        self.assertEqual(found["unclean_cycles_before"], 2)
        self.assertAlmostEqual(found["logic_release_us"], 8.003 + 16 * 0.025, delta=1e-6)

    def test_unsettled_bias_is_missing(self):
        time, wave = synthetic_run()
        wave["vref_q"] = time / time[-1]
        found, missing = ramp.figures(time, wave)
        self.assertIn("bias_up_us", missing)
        self.assertNotIn("bias_up_us", found)
        self.assertIn("clean_strobe_us", found)

    def test_dead_strobe_is_missing(self):
        time, wave = synthetic_run()
        wave["strobe"] = np.zeros_like(time)
        found, missing = ramp.figures(time, wave)
        self.assertIn("first_strobe_us", missing)
        self.assertNotIn("clean_strobe_us", found)


# ---- kept runs -------------------------------------------------------------

def write_run(folder, time, wave, stop_us=12.0):
    columns = [time]
    for name in ramp.COLUMNS:
        columns += [time, wave[name]]
    np.savetxt(folder / "ramp.txt", np.column_stack(columns[1:]))
    record = {"corner": "tt", "vdd": 1.8, "temp": 25.0, "stop_us": stop_us, "ramp_us": 10.0,
              "max_step_ps": 200.0, "cpu_s": 100.0, "cpu_s_per_ns": 100 / 12000, "commit": "abc1234"}
    (folder / "run.json").write_text(json.dumps(record))


class KeptRuns(unittest.TestCase):

    def test_measured_folder(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_run(folder, *synthetic_run())
            record = ramp.measured(folder)
            self.assertAlmostEqual(record["figures"]["bias_up_us"], 10.5, delta=0.002)
            self.assertTrue((folder / "figures.json").is_file())

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_run(folder, *synthetic_run())
            (folder / "run.json").unlink()
            with self.assertRaises(ramp.RampError):
                ramp.measured(folder)

    def test_missing_or_garbled_waveform_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_run(folder, *synthetic_run())
            text = (folder / "ramp.txt").read_text().split("\n")
            text[100] = text[100].replace("e", "x", 1)
            (folder / "ramp.txt").write_text("\n".join(text))
            with self.assertRaises(measure.MeasureError):
                ramp.measured(folder)
            (folder / "ramp.txt").unlink()
            with self.assertRaises(measure.MeasureError):
                ramp.measured(folder)

    def test_short_run_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_run(folder, *synthetic_run(), stop_us=13.0)
            with self.assertRaises(ramp.RampError):
                ramp.measured(folder)

    def test_scatter_of_a_short_run(self):
        time = np.arange(0, 1.6 * US, STEP)
        rail = np.full_like(time, 1.8)
        edges = 3 * NS + np.arange(64) * 25 * NS
        edges[50] += 0.3 * NS
        wave = {name: np.ones_like(time) for name in ramp.COLUMNS}
        wave.update(rail=rail, strobe=square(time, rail, edges))
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_run(folder, time, wave)
            self.assertAlmostEqual(ramp.scatter(folder) / NS, 0.3, delta=1e-6)
            edges[50] -= 0.6 * NS
            wave.update(strobe=square(time, rail, edges))
            write_run(folder, time, wave)
            self.assertAlmostEqual(ramp.scatter(folder) / NS, 0.3, delta=1e-6)
            with self.assertRaises(ramp.RampError):
                ramp.scatter(folder, after=1.3 * US)
            (folder / "ramp.txt").unlink()
            with self.assertRaises(measure.MeasureError):
                ramp.scatter(folder)

    def test_datasheet_marks_a_miss(self):
        record = {"corner": "ss", "vdd": 1.71, "temp": -40.0, "stop_us": 12.0, "ramp_us": 10.0,
                  "max_step_ps": 200.0, "cpu_s": 900.0, "cpu_s_per_ns": 0.075, "commit": "abc1234",
                  "folder": "build/ramp/ss_-40", "missing": {},
                  "figures": {"bias_after_ramp_us": 2.5, "strobe_period_error_ps": 3.0, "edges_before_clean": 3,
                              "release_after_ready_us": 0.25}}
        text = ramp.render([record], [])
        self.assertIn("| 2.5, missed |", text)
        self.assertIn("| 3 |", text)
        self.assertIn("| 3, missed |", text)
        self.assertIn("| 0.25 |", text)
        record["figures"].update(edges_before_clean=2, release_after_ready_us=-0.25)
        text = ramp.render([record], [])
        self.assertIn("| 2 |", text)
        self.assertIn("| -0.25, missed |", text)
        self.assertIn("ss, 1.71 V, -40 °C", text)
        with self.assertRaises(ramp.RampError):
            ramp.render([], [])


# ---- deck ------------------------------------------------------------------

class Deck(unittest.TestCase):

    def setUp(self):
        self.text = ramp.deck({"vdd": 1.8})

    def tied(self, net):
        found = re.search(rf"^R{net} (\S+) {net} 1k$", self.text, re.M)
        self.assertIsNotNone(found, net)
        return found.group(1)

    def test_reset_codes(self):
        for index in range(8):
            self.assertEqual(self.tied(f"dly{index}"), "vdd")
        for net in ("dly8", "dly9", "band0", "band1", "band2", "n0", "icp1", "icp3", "ring_en", "pump_en",
                    "div_rstb", "out_en", "lvl0", "lvl1", "dcc0", "dcc5", "ofs5"):
            self.assertEqual(self.tied(net), "0", net)
        for net in ("icp0", "icp2", "n1", "dcc6", "ofs6", "preset", "enable", "qrstb"):
            self.assertEqual(self.tied(net), "vdd", net)

    def test_pins_match_the_ip(self):
        text = re.sub(r"\n\+", " ", (ROOT / "levels/dubra.sp").read_text())
        ports = re.search(r"^\.subckt\s+dubra\s+(.*)$", text, re.M).group(1).split()
        self.assertEqual(len(ports), len(ramp.PINS))
        self.assertEqual([pin if pin != "0" else "vss" for pin in ramp.PINS], ports)

    def test_rail_ramp(self):
        self.assertIn("Vrail rail 0 pwl(0 0 1e-05 1.8)", self.text)
        self.assertIn("tran 2e-10 1.2e-05 0 2e-10", self.text)


if __name__ == "__main__":
    unittest.main()
