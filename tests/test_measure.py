# ============================================================================
# test_measure.py  Known-answer tests of the bench measurements
# ============================================================================

import json
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CASES = ROOT / "tests/cases"
DATA = json.loads((CASES / "edges.json").read_text())
PS, NS = 1e-12, 1e-9


def quad_edges(case):
    return case["start_ns"] * NS + np.arange(4) * 6.25 * NS + np.array(case["offsets_ps"]) * PS


def ramp_edges(ps_per_comparison, cycles):
    """Reference edges on a 6.25 ns grid and fb edges whose error moves by a fixed amount at each comparison."""
    ref = 2 * NS + np.arange(4 * cycles) * 6.25 * NS
    return ref, ref + 100 * PS + np.arange(4 * cycles) * ps_per_comparison * PS


def loop_edges(offsets_ps, cycles):
    data = DATA["loop"]
    ref = data["first_edge_ns"] * NS + np.arange(4 * cycles) * 6.25 * NS
    return ref, ref + np.tile(np.array(offsets_ps) * PS, cycles)


# ---- waveforms -------------------------------------------------------------

class Waveforms(unittest.TestCase):

    def test_crossings(self):
        time, wave = measure.read_columns(CASES / "wave_good.txt", ["v", "i"])
        self.assertAlmostEqual(measure.crossings(time, wave["v"], 0.9, True)[0], 0.55 * NS, delta=1e-15)
        self.assertAlmostEqual(measure.crossings(time, wave["v"], 0.9, False)[0], 1.45 * NS, delta=1e-15)

    def test_power(self):
        time, wave = measure.read_columns(CASES / "wave_good.txt", ["v", "i"])
        self.assertAlmostEqual(measure.mean_power(time, wave["i"], 1.8, 0, 2 * NS) * 1e3, 5.49, places=6)
        self.assertAlmostEqual(measure.mean_power(time, wave["i"], 1.8, 1 * NS, 2 * NS) * 1e3, 7.2, places=6)

    def test_bad_files_fail(self):
        for name in ("wave_garbled.txt", "wave_short_row.txt", "wave_time_backwards.txt", "wave_empty.txt", "no_such_file.txt"):
            with self.subTest(name=name), self.assertRaises(measure.MeasureError):
                measure.read_columns(CASES / name, ["v", "i"])

    def test_wrong_column_count_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_columns(CASES / "wave_good.txt", ["v"])


# ---- quadrupler edge error -------------------------------------------------

class EdgeError(unittest.TestCase):

    def test_known_answers(self):
        for case in DATA["quad"]:
            with self.subTest(case=case["name"]):
                self.assertAlmostEqual(measure.edge_error(quad_edges(case)) / PS, case["error_ps"], places=6)

    def test_offsets_keep_sign_and_index(self):
        offsets = measure.edge_offsets(quad_edges(DATA["quad"][0])) / PS
        np.testing.assert_allclose(offsets, [10, -20, 5, 5], atol=1e-6)

    def test_worst_in_either_order(self):
        forward = measure.edge_error(quad_edges(DATA["quad"][1]))
        backward_case = dict(DATA["quad"][1], offsets_ps=list(reversed(DATA["quad"][1]["offsets_ps"])))
        self.assertAlmostEqual(forward, measure.edge_error(quad_edges(backward_case)), delta=1e-18)

    def test_unique_worst_at_edge_1_and_edge_4(self):
        for case in DATA["quad_unique"]:
            for order in ("forward", "reversed"):
                offsets = case["offsets_ps"] if order == "forward" else case["offsets_ps"][::-1]
                with self.subTest(case=case["name"], order=order):
                    edges = quad_edges(dict(case, offsets_ps=offsets))
                    self.assertAlmostEqual(measure.edge_error(edges) / PS, case["error_ps"], places=6)
                    worst = int(np.argmax(np.abs(measure.edge_offsets(edges))))
                    self.assertEqual(worst, case["worst_edge"] - 1 if order == "forward" else 4 - case["worst_edge"])

    def test_swapped_edge_fails(self):
        edges = quad_edges(DATA["quad"][0])
        edges[[1, 2]] = edges[[2, 1]]
        with self.assertRaises(measure.MeasureError):
            measure.edge_error(edges)

    def test_wrong_count_or_nan_fails(self):
        edges = quad_edges(DATA["quad"][0])
        for bad in (edges[:3], np.append(edges, edges[-1] + 6.25 * NS), np.where(np.arange(4) == 2, np.nan, edges)):
            with self.subTest(bad=bad), self.assertRaises(measure.MeasureError):
                measure.edge_error(bad)

    def test_cycle_edges(self):
        edges = np.concatenate([quad_edges(DATA["quad"][0]) + k * 25 * NS for k in range(3)])
        chosen = measure.cycle_edges(edges, 27 * NS)
        self.assertAlmostEqual(chosen[0], edges[4], delta=1e-18)
        with self.assertRaises(measure.MeasureError):
            measure.cycle_edges(edges, 60 * NS)


# ---- loop ------------------------------------------------------------------

class Loop(unittest.TestCase):

    def test_static_phase_error(self):
        data = DATA["loop"]
        ref, fb = loop_edges(data["fb_minus_ref_ps"], data["cycles"])
        mean, per_index = measure.static_phase_error(ref, fb, 0, 1e-6, data["first_edge_ns"] * NS)
        self.assertAlmostEqual(mean / PS, data["static_ps"], places=6)
        np.testing.assert_allclose(np.array(per_index) / PS, data["fb_minus_ref_ps"], atol=1e-6)

    def test_sign_follows_lead(self):
        data = DATA["loop"]
        ref, fb = loop_edges([-value for value in data["fb_minus_ref_ps"]], data["cycles"])
        mean, _ = measure.static_phase_error(ref, fb, 0, 1e-6, data["first_edge_ns"] * NS)
        self.assertAlmostEqual(mean / PS, -data["static_ps"], places=6)

    def test_index_order(self):
        data = DATA["loop"]
        ref, fb = loop_edges(data["fb_minus_ref_ps"], data["cycles"])
        _, per_index = measure.static_phase_error(ref, fb, 0, 1e-6, data["first_edge_ns"] * NS + 6.25 * NS)
        np.testing.assert_allclose(np.array(per_index) / PS, np.roll(data["fb_minus_ref_ps"], -1), atol=1e-6)

    def test_drift_known_answers(self):
        for case in DATA["drift"]:
            with self.subTest(case=case["name"]):
                ref, fb = ramp_edges(case["ps_per_comparison"], case["cycles"])
                means = measure.cycle_means(ref, fb, ref[0] - 25 * NS / 8, case["cycles"])
                self.assertAlmostEqual(measure.drift(means) / PS, case["drift_ps"], places=6)

    def test_drift_missing_cycle(self):
        ref, fb = ramp_edges(0.1, 10)
        means = measure.cycle_means(ref, np.delete(fb, 13), ref[0] - 25 * NS / 8, 10)
        self.assertTrue(np.isnan(means[3]))
        self.assertEqual(measure.drift(means), float("inf"))
        with self.assertRaises(measure.MeasureError):
            measure.drift([1e-12])

    def test_lock_verdict(self):
        counts, wins = [4] * 10, [1] * 10
        still = np.linspace(100, 104, 10) * PS
        locked, moved = measure.lock_verdict(counts, still, wins)
        self.assertTrue(locked)
        self.assertAlmostEqual(moved / PS, 4, places=9)
        moving = np.linspace(100, 106, 10) * PS
        self.assertFalse(measure.lock_verdict(counts, moving, wins)[0])
        self.assertFalse(measure.lock_verdict(counts, moving[::-1], wins)[0])
        self.assertFalse(measure.lock_verdict([4] * 9 + [5], still, wins)[0])
        self.assertFalse(measure.lock_verdict([3] + [4] * 9, still, wins)[0])
        self.assertFalse(measure.lock_verdict(counts, still, [1] * 9 + [0])[0])
        self.assertFalse(measure.lock_verdict(counts, np.where(np.arange(10) == 5, np.nan, still), wins)[0])

    def test_lock_verdict_bad_input_fails(self):
        counts, still = [4] * 10, np.full(10, 100 * PS)
        for wins in ([1] * 9, [1] * 9 + [2], []):
            with self.subTest(wins=wins), self.assertRaises(measure.MeasureError):
                measure.lock_verdict(counts, still, wins)

    def test_filter_charges(self):
        time = np.linspace(0, 50 * NS, 501)
        plate = 1.15 + 1e-3 * np.floor(time / (10 * NS))
        vctrl = plate + 2e-3 * (np.floor(time / (10 * NS)) % 2)
        charges = measure.filter_charges(time, plate, vctrl, [5 * NS, 15 * NS, 25 * NS, 35 * NS], 48e-12, 0.75e-12)
        np.testing.assert_allclose(charges / 1e-15, [48 + 0.75 * 3, 48 - 0.75 * 1, 48 + 0.75 * 3], atol=1e-6)
        with self.assertRaises(measure.MeasureError):
            measure.filter_charges(time, plate, vctrl, [5 * NS, 60 * NS], 48e-12, 0.75e-12)

    def test_filter_values(self):
        r, c1, c2, frequency = 3.8e3, 48e-12, 0.75e-12, 1e6
        omega = 2 * np.pi * frequency
        branch = r + 1 / (1j * omega * c1)
        v_vctrl = 1 / (1j * omega * c2 + 1 / branch)
        v_plate = v_vctrl / branch / (1j * omega * c1)
        found = measure.filter_values(frequency, v_vctrl, v_plate)
        np.testing.assert_allclose(found, (r, c1, c2), rtol=1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.filter_values(frequency, v_plate, v_vctrl)
        with self.assertRaises(measure.MeasureError):
            measure.filter_values(frequency, complex("nan"), v_plate)

    def test_time_constants_and_length(self):
        slow, fast = measure.time_constants(3.8e3, 48e-12, 8 / (2 * np.pi * 3.8e3 * 48e-12))
        self.assertAlmostEqual(slow / (3.8e3 * 48e-12), 2 / (8 - np.sqrt(32)), places=9)
        self.assertAlmostEqual(fast / (3.8e3 * 48e-12), 2 / (8 + np.sqrt(32)), places=9)
        length = measure.run_length(155e-9, 29e-9, 1e-9, 3)
        self.assertAlmostEqual(length / NS, 87 + 155 * np.log(498 / 6) + 250, places=6)
        with self.assertRaises(measure.MeasureError):
            measure.time_constants(3.8e3, 48e-12, 0)

    def test_counts(self):
        ref, fb = loop_edges([0, 0, 0, 0], 8)
        np.testing.assert_array_equal(measure.edges_per_cycle(fb, 0, 200 * NS), [4] * 8)
        np.testing.assert_array_equal(measure.edges_per_cycle(np.delete(fb, 5), 0, 200 * NS), [4, 3] + [4] * 6)

    def test_no_pairs_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.static_phase_error([1 * NS], [2 * NS], 0, 1e-6, 1 * NS)


# ---- model agreement -------------------------------------------------------

class Agreement(unittest.TestCase):

    def setUp(self):
        case = DATA["agreement"]
        self.step = case["step_ps"] * PS
        self.model = np.array(case["model_ps"]) * PS
        self.transistor = np.array(case["transistor_ps"]) * PS

    def test_known_answer(self):
        gap = measure.cycle_gap_pct(self.model, self.transistor, self.step)
        self.assertAlmostEqual(gap, DATA["agreement"]["gap_pct"], places=9)

    def test_both_orders(self):
        forward = measure.cycle_gap_pct(self.model, self.transistor, self.step)
        self.assertAlmostEqual(measure.cycle_gap_pct(self.transistor, self.model, self.step), forward, places=12)
        cycles = len(self.model) // 4
        reversed_cycles = lambda values: values.reshape(cycles, 4)[::-1].ravel()
        self.assertAlmostEqual(measure.cycle_gap_pct(reversed_cycles(self.model), reversed_cycles(self.transistor),
                                                     self.step), forward, places=12)

    def test_index_offsets_cancel_within_a_cycle(self):
        offsets = np.tile([30, -30, 10, -10], len(self.transistor) // 4) * PS
        self.assertAlmostEqual(measure.cycle_gap_pct(self.transistor + offsets, self.transistor, self.step), 0,
                               places=9)

    def test_factor_of_two(self):
        self.assertAlmostEqual(measure.cycle_gap_pct(self.model, self.transistor, 2 * self.step), 1.75, places=9)
        self.assertAlmostEqual(measure.cycle_gap_pct(2 * self.transistor, self.transistor, self.step), 73.75,
                               places=9)

    def test_swapped_sign(self):
        self.assertAlmostEqual(measure.cycle_gap_pct(self.transistor, self.transistor, self.step), 0, places=12)
        self.assertAlmostEqual(measure.cycle_gap_pct(-self.transistor, self.transistor, self.step), 147.5, places=9)
        self.assertAlmostEqual(measure.cycle_gap_pct(self.model, self.transistor, -self.step), 3.5, places=9)

    def test_garbled_input_fails(self):
        model, transistor, step = self.model, self.transistor, self.step
        spoilt = transistor.copy()
        spoilt[5] = np.nan
        for name, arguments in (("lengths differ", (model[:8], transistor, step)),
                                ("part of a cycle", (model[:10], transistor[:10], step)),
                                ("empty", ([], [], step)),
                                ("missing comparison", (model, spoilt, step)),
                                ("zero step", (model, transistor, 0.0)),
                                ("two dimensions", (model.reshape(3, 4), transistor.reshape(3, 4), step))):
            with self.subTest(name), self.assertRaises(measure.MeasureError):
                measure.cycle_gap_pct(*arguments)

    def test_slots(self):
        ref = 2 * NS + np.arange(16) * 6.25 * NS
        errors = (1000 - 50 * np.arange(16)) * PS
        fb = np.delete(ref + errors, 6)
        slots = measure.comparison_slots(ref, fb, ref[4] + 0.3 * NS, 8)
        np.testing.assert_allclose(slots[[0, 1, 3, 4, 5, 6, 7]] / PS, (errors[[4, 5, 7, 8, 9, 10, 11]]) / PS, atol=1e-6)
        self.assertTrue(np.isnan(slots[2]))
        late = measure.comparison_slots(ref, ref - errors, ref[0], 4)
        np.testing.assert_allclose(late / PS, -errors[:4] / PS, atol=1e-6)
        with self.assertRaises(measure.MeasureError):
            measure.comparison_slots(ref[:1], fb, ref[0], 4)


# ---- ring ------------------------------------------------------------------

class Bands(unittest.TestCase):

    def test_known_answer(self):
        self.assertAlmostEqual(measure.band_margin(DATA["bands_mhz"], DATA["targets_mhz"]), DATA["band_margin_pct"], places=6)

    def test_either_order(self):
        value = measure.band_margin(list(reversed(DATA["bands_mhz"])), list(reversed(DATA["targets_mhz"])))
        self.assertAlmostEqual(value, DATA["band_margin_pct"], places=6)

    def test_outside_is_negative(self):
        value = measure.band_margin(DATA["bands_mhz"], [DATA["outside_target_mhz"]])
        self.assertAlmostEqual(value, DATA["outside_margin_pct"], places=5)

    def test_bad_bands_fail(self):
        for bands in ([], [[900, 800]], [[float("nan"), 900]]):
            with self.subTest(bands=bands), self.assertRaises(measure.MeasureError):
                measure.band_margin(bands, DATA["targets_mhz"])

    def test_gain(self):
        self.assertAlmostEqual(measure.gain(800, 800 * np.e ** 0.4, 1.05, 1.25), 2.0, places=9)
        with self.assertRaises(measure.MeasureError):
            measure.gain(800, 900, 1.1, 1.1)


# ---- divider ---------------------------------------------------------------

def divided(ratios, period=0.32 * NS, delay=0.3 * NS):
    """ck edges on a fixed grid and fb edges a fixed delay after every ratio-th of them."""
    starts = np.concatenate([[0], np.cumsum(ratios)])
    ck = 1 * NS + np.arange(starts[-1] + 3) * period
    return ck, ck[starts] + delay


class Divider(unittest.TestCase):

    def test_clean_division_known_answer(self):
        ck, fb = divided([6] * 10)
        self.assertEqual(measure.divided_errors(ck, fb, 6, 8), 0)

    def test_wrong_ratio_counts_every_period(self):
        ck, fb = divided([3] * 20)
        self.assertEqual(measure.divided_errors(ck, fb, 6, 8), 8)
        ck, fb = divided([12] * 10)
        self.assertEqual(measure.divided_errors(ck, fb, 6, 8), 8)

    def test_one_slipped_period(self):
        ck, fb = divided([6, 6, 6, 5, 6, 6, 6, 6, 6, 6])
        self.assertEqual(measure.divided_errors(ck, fb, 6, 8), 1)
        ck, fb = divided([6, 6, 6, 7, 6, 6, 6, 6, 6, 6])
        self.assertEqual(measure.divided_errors(ck, fb, 6, 8), 1)

    def test_missing_fb_edges_count(self):
        ck, fb = divided([6] * 10)
        self.assertEqual(measure.divided_errors(ck, fb[:4], 6, 8), 5)
        self.assertEqual(measure.divided_errors(ck, fb[:0], 6, 8), 8)

    def test_swapped_inputs_fail(self):
        ck, fb = divided([6] * 10)
        self.assertEqual(measure.divided_errors(fb, ck, 6, 8), 8)

    def test_bad_input_fails(self):
        ck, fb = divided([6] * 10)
        for name, args in (("ck backwards", (ck[::-1], fb, 6, 8)), ("fb backwards", (ck, fb[::-1], 6, 8)),
                           ("one ck edge", (ck[:1], fb, 6, 8)), ("zero ratio", (ck, fb, 0, 8)),
                           ("no periods", (ck, fb, 6, 0))):
            with self.subTest(name), self.assertRaises(measure.MeasureError):
                measure.divided_errors(*args)


# ---- supply rejection ------------------------------------------------------

def rippled(ripple_mv=2.5, phase=0.7, ring_mv=20.0):
    """vreg-like wave: offset, slow drift, a 20 MHz tone and a 937 MHz square ripple."""
    time = np.arange(0, 300 * NS, 5 * PS)
    ring = ring_mv * 1e-3 * np.sign(np.sin(2 * np.pi * 937e6 * time))
    wave = 1.15 + 1e-3 * time / (300 * NS) + ripple_mv * 1e-3 * np.cos(2 * np.pi * 20e6 * time + phase) + ring
    return time, wave


class Rejection(unittest.TestCase):

    def test_running_mean_removes_ring(self):
        time, wave = rippled(ripple_mv=0.0)
        grid, mean = measure.running_mean(time, wave, 1 / 937e6, 20 * PS)
        drift = 1.15 + 1e-3 * grid / (300 * NS)
        self.assertLess(np.max(np.abs(mean - drift)), 0.2e-3)

    def test_tone_known_answer(self):
        time, wave = rippled()
        grid, mean = measure.running_mean(time, wave, 1 / 937e6, 20 * PS)
        found = measure.tone(grid, mean, 20e6, 90 * NS, 4)
        self.assertAlmostEqual(abs(found) * 1e3, 2.5, delta=0.02)
        self.assertAlmostEqual(np.angle(found), 0.7, delta=0.01)

    def test_tone_sign(self):
        time, wave = rippled(ripple_mv=-2.5)
        grid, mean = measure.running_mean(time, wave, 1 / 937e6, 20 * PS)
        self.assertAlmostEqual(np.angle(measure.tone(grid, mean, 20e6, 90 * NS, 4)), 0.7 - np.pi, delta=0.01)

    def test_rejection_and_order(self):
        self.assertAlmostEqual(measure.rejection_db(25e-3, 0.25e-3j), -40.0, places=9)
        self.assertAlmostEqual(measure.rejection_db(0.25e-3, 25e-3), 40.0, places=9)

    def test_worst_in_either_order(self):
        self.assertEqual(measure.worst_rejection([-47.6, -42.9, -45.7]), -42.9)
        self.assertEqual(measure.worst_rejection([-42.9, -45.7, -47.6]), -42.9)

    def test_bad_input_fails(self):
        time, wave = rippled()
        cases = [
            lambda: measure.tone(time, wave, 20e6, 150 * NS, 4),
            lambda: measure.tone(time[:10], wave[:10], 20e6, 0, 1),
            lambda: measure.running_mean(time, np.where(time > 100 * NS, np.nan, wave), 1e-9, 20 * PS),
            lambda: measure.running_mean(time, wave, 400 * NS, 20 * PS),
            lambda: measure.rejection_db(0, 1e-3),
            lambda: measure.rejection_db(25e-3, 0),
            lambda: measure.worst_rejection([]),
            lambda: measure.worst_rejection([-40.0, float("nan")]),
        ]
        for index, case in enumerate(cases):
            with self.subTest(case=index), self.assertRaises(measure.MeasureError):
                case()


if __name__ == "__main__":
    unittest.main()
