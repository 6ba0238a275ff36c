# ============================================================================
# test_fit.py  Known-answer tests of the model fit's measurements
# ============================================================================

import cmath
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
import measure  # noqa: E402

PS, NS = 1e-12, 1e-9
Error = (measure.MeasureError, fit.FitError)


def admittance(freq, r, c1, c2):
    s = 2j * np.pi * np.asarray(freq)
    return s * c2 + s * c1 / (1 + s * r * c1)


def step_cycles(f0, zeta, gain, step, period=1 * NS, before=10, after=40, offset=1.15):
    bounds = np.arange(-before, after + 1) * period
    fine = np.linspace(0, 1, 201)
    means = [offset + gain * step * np.mean(fit.second_order_step(low + (high - low) * fine, f0, zeta))
             for low, high in zip(bounds[:-1], bounds[1:])]
    return (bounds[1:] + bounds[:-1]) / 2, np.array(means), bounds


# ---- filter ------------------------------------------------------------------

class Filter(unittest.TestCase):

    def test_known_values(self):
        freq = np.geomspace(1e5, 2e8, 34)
        r, c1, c2 = fit.fit_filter(freq, admittance(freq, 3800, 48e-12, 0.75e-12))
        self.assertAlmostEqual(r / 3800, 1, places=4)
        self.assertAlmostEqual(c1 / 48e-12, 1, places=4)
        self.assertAlmostEqual(c2 / 0.75e-12, 1, places=3)

    def test_c2_not_confused_with_c1(self):
        freq = np.geomspace(1e5, 2e8, 34)
        _, c1, c2 = fit.fit_filter(freq, admittance(freq, 3800, 24e-12, 1.5e-12))
        self.assertAlmostEqual(c1 / 24e-12, 1, places=3)
        self.assertAlmostEqual(c2 / 1.5e-12, 1, places=3)

    def test_other_network_fails(self):
        freq = np.geomspace(1e5, 2e8, 34)
        with self.assertRaises(Error):
            fit.fit_filter(freq, 1 / 3800 + 0 * freq + 1j * 2 * np.pi * freq * 1e-15 * (freq / 1e6) ** 2)

    def test_garbled_input_fails(self):
        freq = np.geomspace(1e5, 2e8, 34)
        values = admittance(freq, 3800, 48e-12, 0.75e-12)
        values[5] = np.nan
        for bad in ((freq, values), (freq[:3], values[:3]), (freq, values[:-1])):
            with self.subTest(size=len(bad[0])), self.assertRaises(Error):
                fit.fit_filter(*bad)


# ---- waveforms ---------------------------------------------------------------

class Waveforms(unittest.TestCase):

    def test_cycle_means(self):
        time = np.linspace(0, 10 * NS, 20001)
        value = 1.2 + 0.1 * np.sin(2 * np.pi * time / NS) + 0.01 * (time > 5 * NS)
        centers, means = fit.cycle_means(time, value, np.arange(1, 10) * NS)
        np.testing.assert_allclose(means, [1.2] * 4 + [1.21] * 4, atol=5e-6)
        np.testing.assert_allclose(centers, np.arange(1.5, 9.5) * NS)

    def test_cycle_means_outside_fails(self):
        time = np.linspace(0, 10 * NS, 101)
        with self.assertRaises(Error):
            fit.cycle_means(time, time, [5 * NS, 11 * NS])

    def test_window_integrals(self):
        time = np.linspace(0, 10 * NS, 1001)
        current = np.where((time > 2 * NS) & (time < 3 * NS), 20e-6, 0.0) - np.where(time > 7 * NS, 10e-6, 0.0)
        charges = fit.window_integrals(time, current, [1 * NS, 6 * NS], [4 * NS, 9 * NS])
        np.testing.assert_allclose(charges, [20e-15, -20e-15], rtol=1e-2)
        with self.assertRaises(Error):
            fit.window_integrals(time, current, [9 * NS], [11 * NS])

    def test_edge_delays_and_before(self):
        source = np.array([1.0, 2.0, 3.0]) * NS
        target = np.array([1.2, 2.3, 5.0]) * NS
        np.testing.assert_allclose(fit.edge_delays(source, target, 0.5 * NS)[:, 1], [0.2 * NS, 0.3 * NS])
        np.testing.assert_allclose(fit.before_delays(target, source), [0.2 * NS, 0.3 * NS, 2.0 * NS])
        with self.assertRaises(Error):
            fit.edge_delays(source, [], 1 * NS)
        with self.assertRaises(Error):
            fit.before_delays([0.5 * NS], source)


# ---- second-order step ---------------------------------------------------------

class Step(unittest.TestCase):

    def test_response_shape(self):
        self.assertEqual(fit.second_order_step(-1e-9, 1e8, 0.5), 0)
        self.assertAlmostEqual(float(fit.second_order_step(1e-6, 1e8, 0.5)), 1, places=6)
        peak = np.max(fit.second_order_step(np.linspace(0, 50 * NS, 5001), 1e8, 0.5))
        self.assertAlmostEqual(peak, 1 + math.exp(-math.pi * 0.5 / math.sqrt(0.75)), places=3)
        self.assertAlmostEqual(float(fit.second_order_step(3 * NS, 1e8, 1.0)),
                               1 - math.exp(-2 * math.pi * 0.3) * (1 + 2 * math.pi * 0.3), places=4)

    def test_fit_known_response(self):
        for f0, zeta, gain, step in ((180e6, 0.85, 0.99, 0.01), (60e6, 0.4, 1.02, -0.01)):
            with self.subTest(f0=f0, zeta=zeta):
                centers, means, bounds = step_cycles(f0, zeta, gain, step)
                found = fit.fit_step(centers, means, bounds, 0.0, step)
                self.assertAlmostEqual(found["f0_hz"] / f0, 1, places=2)
                self.assertAlmostEqual(found["zeta"], zeta, delta=0.02)
                self.assertAlmostEqual(found["dc_gain"], gain, delta=0.005)

    def test_missing_cycles_fail(self):
        centers, means, bounds = step_cycles(180e6, 0.85, 1.0, 0.01)
        with self.assertRaises(Error):
            fit.fit_step(centers[:5], means[:5], bounds[:6], 0.0, 0.01)
        with self.assertRaises(Error):
            fit.fit_step(centers, means, bounds[:-1], 0.0, 0.01)
        with self.assertRaises(Error):
            fit.fit_step(centers, means, bounds, 0.0, 0.0)

    def test_noise_fails(self):
        centers, _, bounds = step_cycles(180e6, 0.85, 1.0, 0.01)
        noise = 1.15 + 0.01 * np.random.default_rng(3).standard_normal(len(centers))
        with self.assertRaises(Error):
            fit.fit_step(centers, noise, bounds, 0.0, 0.01)


# ---- ripple ------------------------------------------------------------------

class Ripple(unittest.TestCase):

    def test_phasor_with_offset_and_drift(self):
        time = np.linspace(0, 50 * NS, 333)
        omega = 2 * np.pi * fit.RIPPLE_HZ
        value = 1.15 + 2e3 * time + 0.8e-3 * np.cos(omega * time + 0.6)
        found = fit.ripple_phasor(time, value, fit.RIPPLE_HZ)
        self.assertAlmostEqual(abs(found), 0.8e-3, delta=1e-8)
        self.assertAlmostEqual(cmath.phase(found), 0.6, delta=1e-5)

    def test_waveform_phasor_and_gain(self):
        time = np.linspace(0, 200 * NS, 40001)
        omega = 2 * np.pi * fit.RIPPLE_HZ
        supply = 1.8 + 0.025 * np.sin(omega * time)
        output = 1.15 + 0.025 * 0.03 * np.sin(omega * time + 1.0)
        ratio = (fit.waveform_phasor(time, output, fit.RIPPLE_HZ, 30 * NS, 2)
                 / fit.waveform_phasor(time, supply, fit.RIPPLE_HZ, 30 * NS, 2))
        self.assertAlmostEqual(abs(ratio), 0.03, places=6)
        self.assertAlmostEqual(math.degrees(cmath.phase(ratio)), math.degrees(1.0), places=3)
        with self.assertRaises(Error):
            fit.waveform_phasor(time, output, fit.RIPPLE_HZ, 150 * NS, 2)

    def test_signed_gain(self):
        self.assertAlmostEqual(fit.signed_gain(complex(-3, 4)), -5)
        self.assertAlmostEqual(fit.signed_gain(complex(3, -4)), 5)

    def test_bad_ripple_input_fails(self):
        time = np.linspace(0, 50 * NS, 100)
        with self.assertRaises(Error):
            fit.ripple_phasor(time[:3], time[:3], fit.RIPPLE_HZ)
        with self.assertRaises(Error):
            fit.ripple_phasor(time[:20], np.sin(time[:20]), fit.RIPPLE_HZ)
        values = np.sin(time)
        values[4] = np.inf
        with self.assertRaises(Error):
            fit.ripple_phasor(time, values, fit.RIPPLE_HZ)

    def test_delay_sensitivity(self):
        time = np.linspace(0, 100 * NS, 100001)
        omega = 2 * np.pi * fit.RIPPLE_HZ
        supply = 1.8 + 0.025 * np.sin(omega * time)
        period = 1 * NS
        delay = 200 * PS - 300 * PS * 0.025 * np.sin(omega * time)
        source = 0.9 + 0.9 * np.sin(2 * np.pi * time / period)
        target = 0.9 + 0.9 * np.sin(2 * np.pi * (time - delay) / period)
        wave = {"a": source, "b": target, "vdd": supply}
        phasor = fit.waveform_phasor(time, supply, fit.RIPPLE_HZ, 0, 2)
        found = fit.delay_sensitivity(time, wave, "a", "b", None, (0, 100 * NS), phasor, 1.8)
        self.assertAlmostEqual(found["delay_s"] / PS, 200, delta=0.5)
        self.assertAlmostEqual(found["s_per_v"] / PS, -300, delta=5)


# ---- start, lock point and grid ----------------------------------------------

class Ring(unittest.TestCase):

    def test_start_time(self):
        fb = np.array([41, 48.5, 55, 61.6, 68.2, 74.8]) * NS
        self.assertAlmostEqual(fit.start_time(fb, 5 * NS) / NS, 75)
        self.assertAlmostEqual(fit.start_time(fb, 0) / NS, 75)
        self.assertAlmostEqual(fit.start_time(fb, 17 * NS) / NS, 50)
        with self.assertRaises(Error):
            fit.start_time(fb[:2], 5 * NS)

    def test_lock_point(self):
        levels = np.array([0.95, 1.05, 1.15, 1.25])
        freqs = 960e6 * np.exp(2.0 * (levels - 1.12))
        self.assertAlmostEqual(fit.lock_point(levels, freqs, 960e6), 1.12, places=9)
        with self.assertRaises(Error):
            fit.lock_point(levels, freqs, 2e9)
        with self.assertRaises(Error):
            fit.lock_point(levels, freqs[::-1], 960e6)

    def test_onto_grid(self):
        levels = [0.76, 0.96, 1.06]
        values = [1.0, 2.0, 2.5]
        np.testing.assert_allclose(fit.onto_grid(levels, values, [0.75, 0.96, 1.08]), [0.95, 2.0, 2.6])
        with self.assertRaises(Error):
            fit.onto_grid(levels, values, [0.7, 1.0])
        with self.assertRaises(Error):
            fit.onto_grid([0.76, 0.76], values[:2], [0.76])

    def test_level_stats(self):
        time = np.linspace(0, 20 * NS, 40001)
        period = 1 * NS
        wave = {"osc": 0.6 + 0.6 * np.sin(2 * np.pi * time / period),
                "ck": 0.9 - 0.9 * np.sin(2 * np.pi * (time - 0.2 * NS) / period),
                "vreg": 1.2 + 0.005 * np.sin(2 * np.pi * time / period), "current": 0.5e-3 + 0 * time,
                "vctrl": 1.19 + 0 * time}
        found = fit.level_stats(time, wave, 2 * NS, 18 * NS, 1.8)
        self.assertAlmostEqual(found["freq"] / 1e9, 1, places=6)
        self.assertAlmostEqual(found["vreg"], 1.2, places=5)
        self.assertAlmostEqual(found["lsring"] / PS, 200, delta=1)
        wave["vreg"] = 1.2 + 1e6 * time
        with self.assertRaises(Error):
            fit.level_stats(time, wave, 2 * NS, 18 * NS, 1.8)

    def test_window_extension(self):
        edges = 3 * NS + 6.5 * NS * np.arange(5)
        # three edges from 12 ns; five more at 6.5 ns and a quarter period to spare
        self.assertAlmostEqual(fit.window_extension(edges, 12 * NS, 30 * NS) / NS, 29 + 5.25 * 6.5 - 30)
        self.assertAlmostEqual(fit.window_extension(edges, 0, 30 * NS, least=3), 0)
        self.assertAlmostEqual(fit.window_extension(edges, 12 * NS, 30 * NS, least=2) / NS, 7.125)
        # past the edge that the last period predicts, a quarter period at least
        self.assertAlmostEqual(fit.window_extension(edges, 12 * NS, 38 * NS, least=2) / NS, 1.625)
        # an edge just past now, where the transient stopped, still counts
        self.assertAlmostEqual(fit.window_extension(np.append(edges, 35.5 * NS), 12 * NS, 35.49 * NS, least=3) / NS,
                               35.5 + 1.25 * 6.5 - 35.49)
        for bad in (edges[:1], edges[::-1], np.append(edges, np.nan)):
            with self.subTest(count=len(bad)), self.assertRaises(Error):
                fit.window_extension(bad, 12 * NS, 30 * NS)

    def test_ring_table_follows_nearest_band(self):
        grid = np.array(fit.GRID)
        levels = {ratio: [{"vreg": v, "freq": ratio * 160e6 * math.exp(2 * (v - 1.15))} for v in grid]
                  for ratio in fit.RATIOS}
        vmid = [{"vreg": 1.16, "freq": 2e9 / (1 + band * 0.3)} for band in range(fit.BANDS)]
        table, scaled = fit.ring_table({"levels": levels, "bands": {4: 6, 5: 4, 6: 3}, "vmid": vmid})
        self.assertEqual(scaled, [0, 1, 2, 5, 7])
        self.assertAlmostEqual(table[6][3] / 640e6, 1, places=9)
        self.assertAlmostEqual(table[0][3] / (2e9 * math.exp(2 * -0.01)), 1, places=9)


# ---- quadrupler ----------------------------------------------------------------

class Quadrupler(unittest.TestCase):

    def test_structure(self):
        start = 3 * NS
        edges = start + np.array([0, 6.3 * NS, 12.48 * NS, 18.8 * NS])
        dt1, eps, residual = fit.structure(edges)
        self.assertAlmostEqual(dt1 / PS, 6300, places=6)
        self.assertAlmostEqual(eps / PS, -20, places=6)
        np.testing.assert_allclose(residual / PS, [-5, -5, -5, 15], atol=1e-6)

    def test_edge_sensitivity(self):
        omega = 2 * np.pi * fit.RIPPLE_HZ
        gains = np.array([-300 + 100j, 150 - 50j, -600 + 0j, 20 + 400j]) * PS
        phasors, times, values = [], [], []
        grid = np.array([3.0, 9.3, 15.5, 21.8]) * NS
        for cycle, phasor in zip((16, 17, 19, 20), (0.025j, 0.025j, 0.025, 0.025)):
            start = cycle * 25 * NS
            shift = (gains * phasor * np.exp(1j * omega * (start + grid))).real + (2 * PS if cycle > 18 else 0)
            phasors.append(phasor)
            times.append(start + grid + shift)
            values.append(grid + shift)
        found = fit.edge_sensitivity(phasors, times, values, groups=[0, 0, 1, 1])
        np.testing.assert_allclose(np.array(found) / PS, gains / PS, atol=0.5)
        with self.assertRaises(Error):
            fit.edge_sensitivity(phasors[:2] * 2, times[:2] * 2, values[:2] * 2, groups=[0, 0, 1, 1])
        with self.assertRaises(Error):
            fit.edge_sensitivity(phasors, [time[:3] for time in times])

    def test_best_codes(self):
        per_fine = np.array([0, 8, 0, 8]) * PS
        per_dcc = np.array([0, 0, 6, 6]) * PS
        target = np.array([0, 0, 0, 0])
        base = target - per_fine * (210 - 200) - per_dcc * (70 - 64)
        fine, dcc, worst = fit.best_codes(base, per_fine, per_dcc, 200, 64)
        self.assertEqual((fine, dcc), (210, 70))
        self.assertLess(worst, 1e-15)
        fine, dcc, _ = fit.best_codes(-base, per_fine, per_dcc, 200, 64)
        self.assertEqual((fine, dcc), (190, 58))
        with self.assertRaises(Error):
            fit.best_codes(base[:3], per_fine, per_dcc, 200, 64)

    def test_coarse_choice(self):
        dt1 = np.array([5.06, 5.42, 5.80, 6.34]) * NS
        target, coarse, fine = fit.coarse_choice(dt1)
        self.assertAlmostEqual(target, 300 + 150 * (6.25 - 5.80) / (6.34 - 5.80), places=6)
        self.assertEqual((coarse, fine), (2, round(target - 300)))
        target, coarse, fine = fit.coarse_choice(np.array([4.5, 4.9, 5.3, 6.0]) * NS)
        self.assertAlmostEqual(target, 450 + 150 * 0.25 / 0.7, places=6)
        self.assertEqual(coarse, 2)
        self.assertEqual(fine, round(target - 300))
        for bad in ([6.3, 6.4, 6.5, 6.6], [3.0, 3.1, 3.2, 3.3], [5.0, 5.5, 5.4, 6.4], [5.0, 5.5, 6.0]):
            with self.subTest(bad=bad), self.assertRaises(Error):
                fit.coarse_choice(np.array(bad) * NS)

    def test_replace_line(self):
        lines = ["Vdd vdd 0 1.8", "Vxtal xtal 0 sin(0 0.4 40e6)"]
        self.assertEqual(fit.replace_line(lines, "Vxtal ", ["A", "B"]), ["Vdd vdd 0 1.8", "A", "B"])
        with self.assertRaises(Error):
            fit.replace_line(lines, "Vnone", ["A"])
        with self.assertRaises(Error):
            fit.replace_line(lines + lines, "Vdd", ["A"])


# ---- detector and pump code --------------------------------------------------

class Decisions(unittest.TestCase):

    def test_bisection(self):
        for threshold in (-37.3 * PS, 81.9 * PS):
            with self.subTest(threshold=threshold):
                search = fit.Bisection(-200 * PS, 200 * PS, 1 * PS)
                while (probe := search.probe()) is not None:
                    search.record(probe, probe < threshold)
                self.assertAlmostEqual(search.threshold() / PS, threshold / PS, delta=0.5)

    def test_bisection_wrong_sense_or_unfinished_fails(self):
        search = fit.Bisection(-200 * PS, 200 * PS, 1 * PS)
        with self.assertRaises(Error):
            search.record(search.probe(), False)
        search = fit.Bisection(-200 * PS, 200 * PS, 1 * PS)
        search.record(search.probe(), True)
        with self.assertRaises(Error):
            search.record(search.probe(), True)
        with self.assertRaises(Error):
            search.threshold()

    def test_code_fit(self):
        weights = np.array([4.1, 3.9, 8.2, 15.8]) * 1e-6
        every = 4.0e-6 + np.array([weights @ [(code >> bit) & 1 for bit in range(4)] for code in range(16)])
        codes = np.array(fit.PUMP_CODES)
        found = fit.code_fit(codes, every[codes])
        np.testing.assert_allclose(found, every, rtol=1e-12)
        # a measured code keeps its own value, and one 0.1 % off stays inside the limit
        nudged = every[codes] * np.where(codes == 7, 1.001, 1)
        found = fit.code_fit(codes, nudged)
        self.assertEqual(found[7], nudged[list(codes).index(7)])
        self.assertAlmostEqual(found[3] / every[3], 1, delta=1e-3)
        with self.assertRaises(Error):
            fit.code_fit(codes, every[codes] * np.where(codes == 8, 2, 1))
        with self.assertRaises(Error):
            fit.code_fit(codes, every[codes] * (1 + 0.01 * codes ** 2 / 225))

    def test_code_fit_garbled_input_fails(self):
        values = np.arange(1, 8) * 4e-6
        for codes, given in (([0, 1, 2, 4, 7, 8], values), ([0, 1, 2, 4, 7, 7, 15], values),
                             ([0, 1, 2, 3, 5, 6, 7], values), ([0, 1, 2, 4, 7, 8, 16], values),
                             ([0, 1, 2, 4, 7, 8, 15], np.append(values[:-1], np.nan)),
                             ([0, 1, 2, 4, 7, 8, 15], -values)):
            with self.subTest(codes=codes), self.assertRaises(Error):
                fit.code_fit(codes, given)

    def test_logic_pump_code(self):
        ratio, crystal = 6, 40e6
        low = 960e6 * math.exp(-0.2)
        count = math.floor(64 * low / (ratio * crystal))
        high = (count + 112 + 0.5) * ratio * crystal / 64
        self.assertEqual(fit.logic_pump_code(low, high, ratio, crystal, gain=671), (5, 112))
        self.assertEqual(fit.logic_pump_code(low, high, ratio, crystal, gain=671 * 2)[0], 11)
        self.assertEqual(fit.logic_pump_code(high, low, ratio, crystal, gain=671)[0], 15)
        self.assertEqual(fit.logic_pump_code(low, (count + 2000.5) * ratio * crystal / 64, ratio, crystal,
                                             gain=671)[0], 0)


# ---- printed rows ------------------------------------------------------------

class Report(unittest.TestCase):

    def params(self):
        import json
        params = json.loads((ROOT / "tests/cases/model_params_tt.json").read_text())
        params["extra"] = {"unmeasured": ["lockdet.window_s"], "notes": {"lockdet.window_s": "nominal"}}
        return params

    def rows(self, order):
        rows = {4: {"band": 6, "icp": 5, "k": 2.0, "fc": 5.5e6, "margin": 61.0,
                    "jitter": {"0.4": 30e-12, "1.2": 20e-12}, "spur": -50.0},
                6: {"band": 3, "icp": 6, "k": 2.1, "fc": 9.5e6, "margin": 55.0,
                    "jitter": {"0.4": 25e-12, "1.2": 35e-12}, "spur": -45.0}}
        return {ratio: rows[ratio] for ratio in order}

    def test_worst_in_either_order(self):
        for order in ((4, 6), (6, 4)):
            with self.subTest(order=order):
                lines = []
                fit.report(self.params(), self.rows(order), lines.append)
                found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line
                         and not line.startswith("note")}
                self.assertAlmostEqual(found["bandwidth_min_mhz"], 5.5)
                self.assertAlmostEqual(found["bandwidth_max_mhz"], 9.5)
                self.assertAlmostEqual(found["phase_margin_deg"], 55)
                self.assertAlmostEqual(found["supply_jitter_pp_ps"], 35)
                self.assertAlmostEqual(found["spur_40mhz_dbc"], -45)
                self.assertTrue(any("lockdet.window_s is nominal" in line for line in lines))

    def test_missing_row_fails(self):
        rows = self.rows((4, 6))
        del rows[6]["margin"]
        with self.assertRaises(KeyError):
            fit.report(self.params(), rows, lambda line: None)


class ReviewCases(unittest.TestCase):

    def params(self, chord=7.2 * PS, local=8.0 * PS, levels=(1.152, 1.045, 1.257)):
        return {"extra": {"lockdet_window_s": {"late": 320 * PS, "early": 290 * PS}, "fine_step_local_s": local},
                "quad": {"1.2": {"dt1_s": [3.5 * NS, 4.5 * NS, 5.7 * NS, 6.8 * NS], "fine_step_s": chord}},
                "preset_levels_v": list(levels)}

    def found(self, params):
        return dict(fit.review_figures(params))

    def test_known_values(self):
        found = self.found(self.params())
        self.assertAlmostEqual(found["lockdet_window_lag_ps"], 320)
        self.assertAlmostEqual(found["lockdet_window_lead_ps"], 290)
        self.assertAlmostEqual(found["dbl1_coarse_step_ps"], 1200)
        self.assertAlmostEqual(found["dbl1_fine_range_ps"], 255 * 7.2)
        self.assertAlmostEqual(found["dbl1_fine_overlap_ps"], 255 * 7.2 - 1200)
        self.assertAlmostEqual(found["pump_preset_error_00_mv"], 2)
        self.assertAlmostEqual(found["pump_preset_error_01_mv"], 5)
        self.assertAlmostEqual(found["pump_preset_error_10_mv"], 7)
        self.assertAlmostEqual(found["pump_preset_error_max_mv"], 7)

    def test_smaller_fine_step_in_either_order(self):
        for chord, local in ((4 * PS, 6 * PS), (6 * PS, 4 * PS)):
            with self.subTest(chord=chord, local=local):
                found = self.found(self.params(chord, local))
                self.assertAlmostEqual(found["dbl1_fine_range_ps"], 1020)
                self.assertAlmostEqual(found["dbl1_fine_overlap_ps"], -180)

    def test_worst_level_in_either_order(self):
        for levels in ((1.158, 1.051, 1.250), (1.150, 1.058, 1.249)):
            with self.subTest(levels=levels):
                self.assertAlmostEqual(self.found(self.params(levels=levels))["pump_preset_error_max_mv"], 8)

    def test_swapped_levels_fail_their_row(self):
        found = self.found(self.params(levels=(1.15, 1.25, 1.05)))
        self.assertAlmostEqual(found["pump_preset_error_01_mv"], 200)
        self.assertAlmostEqual(found["pump_preset_error_max_mv"], 200)

    def test_missing_or_garbled_input_fails(self):
        params = self.params()
        del params["extra"]["lockdet_window_s"]["early"]
        with self.assertRaises(KeyError):
            fit.review_figures(params)
        params = self.params()
        params["quad"]["1.2"]["dt1_s"][2] = math.nan
        with self.assertRaises(Error):
            fit.review_figures(params)
        params = self.params()
        params["quad"]["1.2"]["dt1_s"].reverse()
        with self.assertRaises(Error):
            fit.review_figures(params)
        with self.assertRaises(Error):
            fit.review_figures(self.params(levels=(1.15, 1.05)))


if __name__ == "__main__":
    unittest.main()


# ---- random jitter -----------------------------------------------------------

class Jitter(unittest.TestCase):

    ring = {"f_osc_hz": 960e6, "a2": 100.0, "a3": 1e8, "regulator_psd": [(1e4, 1e-16), (1e8, 1e-16)],
            "ring_hz_per_v": 2e9}

    def test_ring_sources(self):
        found = fit.ring_sources(self.ring)
        self.assertEqual(set(found), {"ring", "regulator"})
        self.assertEqual(found["ring"][0].shape, "high_pass")
        self.assertEqual(found["regulator"][0].shape, "high_pass")

    def test_ring_sources_with_a_missing_key_fail(self):
        for key in self.ring:
            broken = {name: value for name, value in self.ring.items() if name != key}
            with self.assertRaises(fit.FitError):
                fit.ring_sources(broken)

    def test_noise_codes(self):
        sys.path.insert(0, str(ROOT))
        from model import params
        data = params.load(ROOT / "tests/cases/model_params_tt.json")
        codes = fit.noise_codes(data, {"band": 3, "icp": 5})
        self.assertEqual((codes["band"], codes["icp"]), (3, 5))
        # the legs conduct for the case's 200 ps reset width and a few ps of static error in 6.25 ns
        self.assertAlmostEqual(codes["duty"], 0.2e-9 * 160e6, delta=0.002)
        self.assertTrue(0.75 < codes["vlock"] < 1.35)
