# ============================================================================
# test_model.py  Known-answer tests of the loop model
# ============================================================================

import copy
import json
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import analysis, params  # noqa: E402
from model.loop import Controls, Loop, gray  # noqa: E402
from model.statespace import Modal, matrices, regulator_row  # noqa: E402

CASE = ROOT / "tests/cases/model_params_tt.json"
PARAMS = params.load(CASE)
PS, NS = 1e-12, 1e-9


def fresh():
    return copy.deepcopy(PARAMS)


def settled(ratio=6, icp=5, cycles=120, **attributes):
    loop, controls = analysis.locked_loop(PARAMS, ratio, icp)
    for name, value in attributes.items():
        setattr(loop, name, value)
    for _ in range(cycles):
        observation = loop.step(controls)
    return loop, controls, observation


def rk4(a, b, u, x, h, steps):
    dt = h / steps
    x = np.array(x, float)
    f = lambda y: a @ y + b * u  # noqa: E731
    for _ in range(steps):
        k1 = f(x)
        k2 = f(x + 0.5 * dt * k1)
        k3 = f(x + 0.5 * dt * k2)
        k4 = f(x + dt * k3)
        x = x + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return x


# ---- parameter files ---------------------------------------------------------

class ParameterFiles(unittest.TestCase):

    def write(self, data, text=None):
        handle = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
        handle.write(text if text is not None else json.dumps(data))
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_test_file_loads(self):
        self.assertEqual(params.load(CASE)["corner"], "tt")

    def test_missing_key_fails_and_is_named(self):
        cases = [(("filter",), "filter"), (("filter", "c2"), "filter.c2"), (("quad", "0.4", "eps_s"), "eps_s"),
                 (("regulator", "psrr_20mhz", "5"), "psrr_20mhz.5"), (("lockdet", "window_s"), "window_s"),
                 (("pump", "charge_code"), "charge_code")]
        for path, name in cases:
            with self.subTest(key=name):
                data = fresh()
                parent = data
                for key in path[:-1]:
                    parent = parent[key]
                del parent[path[-1]]
                with self.assertRaisesRegex(ValueError, name):
                    params.load(self.write(data))

    def test_garbled_value_fails(self):
        def edit(function):
            data = fresh()
            function(data)
            return data

        cases = {
            "text for a number": edit(lambda d: d["filter"].update(r="3.8k")),
            "boolean for a number": edit(lambda d: d["filter"].update(c1=True)),
            "15 pump codes": edit(lambda d: d["pump"].update(current_a=d["pump"]["current_a"][:15])),
            "code out of range": edit(lambda d: d["pump"].update(charge_code=16)),
            "falling error grid": edit(lambda d: d["pump"]["charge_error_s"].reverse()),
            "one-sided error grid": edit(lambda d: d["pump"].update(
                charge_error_s=[abs(e) + 1e-12 * i for i, e in enumerate(d["pump"]["charge_error_s"])])),
            "PSRR in dB": edit(lambda d: d["regulator"]["psrr_20mhz"].update({"6": [-40.0, 90.0]})),
            "misspelt key": edit(lambda d: d["regulator"].update(zero_Hz=None)),
            "seven bands": edit(lambda d: d["ring"]["freq_hz"].pop()),
            "swapped preset levels": edit(lambda d: d.update(preset_levels_v=[1.15, 1.25, 1.05])),
            "no dcc step": edit(lambda d: d["quad"]["1.2"].update(dcc_step_s=0)),
            "three residuals": edit(lambda d: d["quad"]["0.4"].update(residual_s=[0.0] * 3)),
        }
        for name, data in cases.items():
            with self.subTest(case=name), self.assertRaises(ValueError):
                params.load(self.write(data))

    def test_not_json_fails(self):
        with self.assertRaises(ValueError):
            params.load(self.write(None, text='{"corner": "tt", '))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            params.load(ROOT / "tests/cases/model_no_such_file.json")


# ---- filter and regulator ------------------------------------------------------

class ExactUpdate(unittest.TestCase):

    def test_matches_fine_step_integration(self):
        rows = {"vreg": regulator_row(PARAMS)}
        start = [0.012, -0.004, 0.006, -0.002]
        for preset in (False, True):
            a, b = matrices(PARAMS, preset)
            system = Modal(a, b, rows)
            for current, h in ((24e-6, 0.4 * NS), (-3e-6, 6.25 * NS), (0.0, 40 * NS)):
                with self.subTest(preset=preset, current=current, h=h):
                    exact = system.state(system.advance(system.modal(start), current, h))
                    reference = rk4(a, b, current, start, h, 20000)
                    np.testing.assert_allclose(exact, reference, rtol=1e-7, atol=1e-10)

    def test_integral_matches_fine_steps(self):
        a, b = matrices(PARAMS, False)
        system = Modal(a, b, {"vreg": regulator_row(PARAMS)})
        modes = system.modal([0.01, 0.0, 0.0, 0.0])
        h, count = 5 * NS, 4000
        samples = [system.state(system.advance(modes, 10e-6, h * i / count)) for i in range(count + 1)]
        trapezoid = np.trapezoid(np.array(samples), dx=h / count, axis=0)
        exact = np.real(system.vectors @ np.array(system.integral(modes, 10e-6, h)))
        np.testing.assert_allclose(exact, trapezoid, rtol=1e-6, atol=1e-16)

    def test_state_matrices_match_the_transfer_functions(self):
        data = fresh()
        data["regulator"]["zero_hz"] = 300e6
        a, b = matrices(data, False)
        row = regulator_row(data)
        for freq in (1e6, 20e6, 75e6, 400e6):
            with self.subTest(freq=freq):
                s = 2j * math.pi * freq
                response = np.linalg.solve(s * np.eye(4) - a, b)
                impedance = response[0]
                self.assertAlmostEqual(abs(impedance / analysis._filter_impedance(data, s) - 1), 0, delta=1e-9)
                regulator = (row @ response) / impedance
                self.assertAlmostEqual(abs(regulator / analysis._regulator(data, s) - 1), 0, delta=1e-9)

    def test_charge_steps_vctrl_by_c2_then_shares_with_c1(self):
        a, b = matrices(PARAMS, False)
        system = Modal(a, b, {"vreg": regulator_row(PARAMS)})
        r, c1, c2 = (PARAMS["filter"][key] for key in ("r", "c1", "c2"))
        charge, width = 24e-15, 1e-12
        kicked = system.advance(system.modal([0, 0, 0, 0]), charge / width, width)
        self.assertAlmostEqual(system.state(kicked)[0], charge / c2, delta=0.002 * charge / c2)
        shared = system.state(system.advance(kicked, 0.0, 50 * r * c1 * c2 / (c1 + c2)))
        self.assertAlmostEqual(shared[0], charge / (c1 + c2), delta=1e-3 * charge / (c1 + c2))


# ---- ring phase ----------------------------------------------------------------

class RingPhase(unittest.TestCase):

    def test_phase_integral_against_fine_steps(self):
        loop, controls = analysis.locked_loop(PARAMS, 6, 5)
        loop.supply_pp_v = 0.05
        for kick, current, h in ((0.002, 0.0, 6.25 * NS), (0.0, 30e-6, 0.8 * NS), (0.03, 0.0, 2 * NS),
                                 (0.03, 0.0, 6.25 * NS)):
            with self.subTest(kick=kick, current=current, h=h):
                loop, controls = analysis.locked_loop(PARAMS, 6, 5)
                loop.supply_pp_v = 0.05
                state = loop._state()
                state[0] += kick
                loop._set_state(state)
                v0 = loop.vreg()
                f0, k0 = loop.frequency(v0)
                _, gained, _ = loop._segment(h, current, v0, f0, k0)
                count = 20000
                times = np.linspace(0, h, count + 1)
                freq = []
                for t in times:
                    modes = loop.system.advance(loop.modes, current, t)
                    amplitude, shift = loop._regulator_ripple()
                    vreg = (loop.vbase + loop.system.output("vreg", modes)
                            + amplitude * math.sin(loop.omega * (loop.time + t) + shift))
                    freq.append(loop.frequency(vreg)[0])
                reference = np.trapezoid(freq, times)
                self.assertLess(abs(gained - reference), 1e-6)

    def test_gain_scale_and_ring_scale(self):
        loop = Loop(PARAMS)
        pivot = loop.vbase
        base_f, base_k = loop.frequency(pivot + 0.05, 3)
        loop.gain_scale, loop.ring_scale = 1.5, 1.02
        scaled_f, scaled_k = loop.frequency(pivot + 0.05, 3)
        centre = loop.frequency(pivot, 3)[0]
        self.assertAlmostEqual(scaled_k / base_k, 1.5, places=9)
        self.assertAlmostEqual(centre, 1.02 * Loop(PARAMS).frequency(pivot, 3)[0], delta=1.0)
        expected = 1.02 * Loop(PARAMS).frequency(pivot, 3)[0] * (base_f / Loop(PARAMS).frequency(pivot, 3)[0]) ** 1.5
        self.assertAlmostEqual(scaled_f / expected, 1.0, places=9)


# ---- frequency domain ------------------------------------------------------------

class Crossover(unittest.TestCase):

    @staticmethod
    def set_gain(data, gain, lock=1.164):
        grid = data["ring"]["vreg_v"]
        data["ring"]["freq_hz"] = [[960e6 * math.exp(gain * (v - lock)) for v in grid]] * 8

    def textbook(self, gain=2.0, b=65.0):
        """A loop with no regulator lag or path delay, sized so fc lies midway between zero and pole."""
        data = fresh()
        r, c1 = 3.8e3, 48e-12
        c2 = c1 / (b - 1)
        data["filter"] = {"r": r, "c1": c1, "c2": c2}
        data["regulator"].update(f0_hz=1e12, zeta=0.7, zero_hz=None, dc_gain=1.0)
        data["pfd"].update(ref_delay_s=0.0, fb_delay_s=0.0)
        data["divider"].update(delay_s=0.0, lsring_delay_s=0.0)
        self.set_gain(data, gain)
        fcmp = 160e6
        wz = 1 / (r * c1)
        wc = wz * math.sqrt(b)
        slope = wc ** 2 * (c1 + c2) / (fcmp * gain * math.sqrt(b))
        errors = data["pump"]["charge_error_s"]
        data["pump"].update(charge_c=[slope * e for e in errors], leak_a=0.0)
        margin = math.degrees(math.atan(math.sqrt(b)) - math.atan(1 / math.sqrt(b)) - wc * 0.5 / fcmp)
        return params.validate(data), wc / (2 * math.pi), margin

    def test_textbook_crossover_and_margin(self):
        for b in (30.0, 65.0):
            with self.subTest(b=b):
                data, fc, margin = self.textbook(b=b)
                model_fc, model_margin = analysis.crossover_and_margin(data, 6, 5)
                self.assertAlmostEqual(model_fc / fc, 1.0, delta=0.02)
                self.assertAlmostEqual(model_margin / margin, 1.0, delta=0.02)

    def test_doubled_pump_or_gain_moves_crossover(self):
        data, fc, _ = self.textbook()
        data["pump"]["charge_c"] = [2 * q for q in data["pump"]["charge_c"]]
        self.assertGreater(analysis.crossover_and_margin(data, 6, 5)[0], 1.3 * fc)
        data, fc, _ = self.textbook()
        self.set_gain(data, 1.0)
        self.assertLess(analysis.crossover_and_margin(data, 6, 5)[0], 0.75 * fc)

    def test_delay_costs_its_phase(self):
        data, fc, margin = self.textbook()
        data["divider"]["delay_s"] = 1 * NS
        model_fc, model_margin = analysis.crossover_and_margin(data, 6, 5)
        self.assertAlmostEqual(margin - model_margin, 360 * model_fc * 1 * NS, delta=0.2)

    def test_pump_code_scales_slope(self):
        self.assertAlmostEqual(analysis.pump_slope(PARAMS, 11) / analysis.pump_slope(PARAMS, 5), 2.0, delta=0.002)

    def test_slope_comes_from_the_curve(self):
        icp = PARAMS["pump"]["current_a"][5]
        self.assertAlmostEqual(analysis.pump_slope(PARAMS, 5) / icp, 1.38 * (1 - 0.015), delta=0.01)

    def test_bands_of_the_first_loop(self):
        self.assertEqual([analysis.band_for_ratio(PARAMS, ratio) for ratio in (4, 5, 6)], [6, 4, 3])
        vctrl, _ = analysis.lock_point(PARAMS, 6, 3)
        self.assertAlmostEqual(vctrl, 1.157, delta=0.002)


# ---- step response -----------------------------------------------------------------

class StepResponse(unittest.TestCase):

    @staticmethod
    def linear():
        """The test loop with a pump of one slope, 1.38 Icp, and no leakage or edge residuals."""
        data = fresh()
        icp = data["pump"]["current_a"][data["pump"]["charge_code"]]
        data["pump"]["charge_c"] = [1.38 * icp * e for e in data["pump"]["charge_error_s"]]
        data["pump"]["leak_a"] = 0.0
        for amplitude in ("0.4", "1.2"):
            data["quad"][amplitude]["residual_s"] = [0.0] * 4
        return data

    def slow_pole(self, data):
        """Time constant of the closed loop's real pole near the zero, delays left out."""
        r, c1, c2 = (data["filter"][key] for key in ("r", "c1", "c2"))
        regulator = data["regulator"]
        w0 = 2 * math.pi * regulator["f0_hz"]
        constants = analysis.loop_constants(data, 6, 5)
        gain = constants["slope"] * constants["fcmp"] * constants["gain"] * regulator["dc_gain"] * w0 ** 2
        open_den = np.polymul(np.polymul([c1 + c2, 0, 0], [r * c1 * c2 / (c1 + c2), 1]),
                              [1, 2 * regulator["zeta"] * w0, w0 ** 2])
        closed = np.polyadd(open_den, gain * np.array([r * c1, 1]))
        roots = np.roots(closed)
        real = roots[np.abs(roots.imag) < 1e-6 * np.abs(roots)].real
        nearest = real[np.argmin(np.abs(real + 1 / (r * c1)))]
        return -1 / nearest

    def test_step_decays_with_the_slow_pole(self):
        data = self.linear()
        errors = analysis.step_response(data, 6, 5, 1 * NS, 80)
        self.assertAlmostEqual(errors[0], 1 * NS, delta=1 * PS)
        means = errors.reshape(-1, 4).mean(axis=1)
        tail = np.abs(means[10:40] - means[-1])
        slope = np.polyfit(np.arange(10, 40) * 25 * NS, np.log(tail), 1)[0]
        tau = self.slow_pole(data)
        self.assertAlmostEqual(-1 / slope / tau, 1.0, delta=0.02)
        self.assertTrue(140 * NS < tau < 180 * NS)

    def test_step_is_corrected_in_the_right_direction(self):
        for step in (1 * NS, -1 * NS):
            with self.subTest(step=step):
                errors = analysis.step_response(PARAMS, 6, 5, step, 4)
                self.assertLess(abs(errors[8]), 0.5 * abs(errors[0]))
                self.assertEqual(np.sign(errors[0]), np.sign(step))

    def test_pump_held_until_first_fb_loses_the_first_charge(self):
        held = analysis.step_response(PARAMS, 6, 5, 1 * NS, 2)
        free = analysis.step_response(PARAMS, 6, 5, 1 * NS, 2, pump_after_first_fb=False)
        self.assertAlmostEqual(held[0], free[0], delta=1 * PS)
        self.assertGreater(held[1], free[1] + 50 * PS)

    def test_charge_placement_is_exact_enough(self):
        """Moving every comparison's whole charge to the end of its pulse changes a 1 ns step's
        transient by less than 2 % of the step, a tenth of what the transistor comparison allows."""
        placed = analysis.step_response(PARAMS, 6, 5, 1 * NS, 30)
        loop_class = analysis.Loop
        original = loop_class._start_pulse

        def late(loop, kind, time, index):
            original(loop, kind, time, index)
            loop.pending["current"] = 0.0
            loop.pending["event"][1] = 0.0

        loop_class._start_pulse = late
        try:
            moved = analysis.step_response(PARAMS, 6, 5, 1 * NS, 30)
        finally:
            loop_class._start_pulse = original
        gap = analysis.agreement_pct(placed, moved, 1 * NS)
        self.assertGreater(gap, 0.1)
        self.assertLess(gap, 2.0)

    def test_agreement(self):
        model = [1e-9, 0.5e-9, 0.2e-9]
        self.assertEqual(analysis.agreement_pct(model, model, 1e-9), 0.0)
        self.assertAlmostEqual(analysis.agreement_pct(model, [1e-9, 0.4e-9, 0.25e-9], 1e-9), 10.0)
        self.assertAlmostEqual(analysis.agreement_pct([1e-9, 0.4e-9, 0.25e-9], model, -1e-9), 10.0)
        for bad in ([1e-9, 0.5e-9], [1e-9, float("nan"), 0.2e-9], []):
            with self.subTest(bad=bad), self.assertRaises(ValueError):
                analysis.agreement_pct(model, bad, 1e-9)
        with self.assertRaises(ValueError):
            analysis.agreement_pct(model, model, 0.0)


# ---- detector, count and lock window ------------------------------------------------

class Detector(unittest.TestCase):

    def test_signs_follow_each_edge(self):
        cases = {("eps_offset_s", 60 * PS): (0, 0, 1, 1), ("eps_offset_s", -60 * PS): (1, 1, 0, 0),
                 ("dt1_offset_s", 60 * PS): (0, 1, 0, 1), ("dt1_offset_s", -60 * PS): (1, 0, 1, 0)}
        for (name, shift), word in cases.items():
            with self.subTest(name=name, shift=shift):
                loop, controls = analysis.locked_loop(PARAMS, 6, 5)
                setattr(loop, name, getattr(loop, name) + shift)
                for _ in range(100):
                    observation = loop.step(controls)
                self.assertEqual(observation.s, word)

    def test_offset_and_ofs_signs(self):
        for offset, ofs, word in ((100 * PS, 64, (0, 0, 0, 0)), (-100 * PS, 64, (1, 1, 1, 1)),
                                  (0.0, 94, (0, 0, 0, 0)), (0.0, 34, (1, 1, 1, 1))):
            with self.subTest(offset=offset, ofs=ofs):
                loop, controls = analysis.locked_loop(PARAMS, 6, 5)
                loop.detector_offset_s = offset
                controls.ofs = ofs
                for _ in range(60):
                    observation = loop.step(controls)
                self.assertEqual(observation.s, word)

    def test_jitter_is_seeded(self):
        words = []
        for seed in (3, 3, 4):
            loop, controls = analysis.locked_loop(PARAMS, 6, 5)
            loop.rng.seed(seed)
            loop.detector_jitter_s = 20 * PS
            words.append([loop.step(controls).s for _ in range(60)])
        self.assertEqual(words[0], words[1])
        self.assertNotEqual(words[0], words[2])


class Counting(unittest.TestCase):

    def test_gray_code(self):
        self.assertEqual([gray(n) for n in range(16)], [0, 1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10, 11, 9, 8])
        self.assertEqual(gray(16), 0)
        for n in range(40):
            self.assertEqual(bin(gray(n) ^ gray(n + 1)).count("1"), 1)

    def test_count_in_lock(self):
        loop, controls, first = settled(cycles=40)
        total = loop.fb_total
        for _ in range(6):
            observation = loop.step(controls)
            total += 4
            self.assertEqual(observation.count, 4)
            self.assertEqual(observation.c, gray(total))
            self.assertEqual(observation.win, 1)

    def test_trace_holds_each_comparison(self):
        loop, controls, _ = settled(cycles=20)
        loop.trace = []
        observation = loop.step(controls)
        self.assertEqual([entry[1] for entry in loop.trace], [2, 3, 4, 1])
        for time, index, ref, fb, vctrl, vreg in loop.trace:
            self.assertAlmostEqual(fb - ref, observation.phase_error_s[index - 1], delta=1e-18)
            self.assertGreaterEqual(time, max(ref, fb))
            self.assertAlmostEqual(vctrl, 1.157, delta=0.002)
            self.assertAlmostEqual(vreg, vctrl + PARAMS["regulator"]["offset_v"], delta=0.002)

    def test_lock_window_misses(self):
        loop, controls, observation = settled(cycles=60)
        self.assertEqual(observation.win, 1)
        loop.eps_offset_s = 900 * PS
        misses = [loop.step(controls).win for _ in range(80)]
        self.assertEqual(misses[-10:], [0] * 10)


# ---- controls ----------------------------------------------------------------------

class ControlPins(unittest.TestCase):

    def preset_running(self, band, ratio_code=2):
        loop = Loop(PARAMS)
        controls = Controls(ring_en=True, div_rstb=True, preset=True, band=band, ratio_code=ratio_code)
        for _ in range(14):
            observation = loop.step(controls)
        return loop, controls, observation

    def test_band_and_ratio_move_the_frequency(self):
        f3 = self.preset_running(3)[2].f_ring
        f4 = self.preset_running(4)[2].f_ring
        f6 = self.preset_running(6)[2].f_ring
        self.assertGreater(f3, f4)
        self.assertGreater(f4, f6)
        counts = {}
        for code, ratio in ((2, 6), (0, 4)):
            loop, controls, _ = self.preset_running(3, code)
            counts[ratio] = sum(loop.step(controls).count for _ in range(20))
        f3 = self.preset_running(3)[2].f_ring
        self.assertAlmostEqual(counts[6], 20 * f3 / 6 / 40e6, delta=1)
        self.assertAlmostEqual(counts[4], 20 * f3 / 4 / 40e6, delta=1)

    def test_ratio_hop_relocks(self):
        loop, controls, _ = settled(cycles=40)
        controls.ratio_code, controls.band = 0, 6
        for _ in range(120):
            observation = loop.step(controls)
        self.assertAlmostEqual(observation.f_ring / 640e6, 1.0, delta=0.001)
        self.assertEqual(observation.count, 4)
        self.assertEqual(observation.win, 1)

    def test_preset_holds_each_level_and_c1_follows(self):
        r, c1 = PARAMS["filter"]["r"], PARAMS["filter"]["c1"]
        for level in range(3):
            with self.subTest(level=level):
                loop = Loop(PARAMS, vctrl0=0.5, plate0=0.5)
                controls = Controls(lvl=level)
                observation = loop.step(controls)
                target = PARAMS["preset_levels_v"][level]
                self.assertAlmostEqual(observation.vctrl, target, delta=1e-9)
                expected = target + (0.5 - target) * math.exp(-25 * NS / (r * c1))
                self.assertAlmostEqual(loop.plate(), expected, delta=2e-4)

    def test_ring_starts_after_the_regulator(self):
        loop = Loop(PARAMS)
        controls = Controls(band=3)
        loop.step(controls)
        controls.ring_en = controls.div_rstb = True
        enabled = loop.time
        counts = []
        for _ in range(10):
            observation = loop.step(controls)
            counts.append((observation.time_s, observation.count))
        first = next(time for time, count in counts if count >= 3)
        self.assertAlmostEqual(first - enabled, PARAMS["regulator"]["start_s"], delta=1e-12)

    def test_ring_en_and_div_rstb_stop_fb(self):
        loop, controls, _ = settled(cycles=10)
        controls.div_rstb = False
        loop.step(controls)
        self.assertEqual(loop.step(controls).count, 0)
        loop, controls, _ = settled(cycles=10)
        controls.ring_en = False
        loop.step(controls)
        observation = loop.step(controls)
        self.assertEqual((observation.count, observation.f_ring, observation.s), (0, 0.0, (0, 0, 0, 0)))

    def test_pump_en_low_delivers_no_charge(self):
        loop, controls = analysis.locked_loop(PARAMS, 6, 5, phase_step_s=1 * NS)
        controls.pump_en = False
        before = loop.vctrl()
        for _ in range(4):
            observation = loop.step(controls)
        c = PARAMS["filter"]["c1"] + PARAMS["filter"]["c2"]
        leak, r = PARAMS["pump"]["leak_a"], PARAMS["filter"]["r"]
        self.assertAlmostEqual(observation.vctrl - before, -leak * (100 * NS / c + r), delta=0.3e-6)
        self.assertAlmostEqual(observation.phase_error_s[0], 1 * NS, delta=10 * PS)

    def test_dead_pump_never_locks(self):
        loop, controls, _ = settled(cycles=10)
        loop.pump_scale, loop.ring_scale = 0.0, 1.02
        windows = [loop.step(controls).win for _ in range(100)]
        self.assertEqual(windows[-20:], [0] * 20)

    def test_no_strobe_without_enable(self):
        with self.assertRaises(ValueError):
            Loop(PARAMS).step(Controls(enable=False))

    def test_bad_control_fails(self):
        for name, value in (("band", 8), ("icp", 16), ("dly", 1024), ("lvl", 3), ("ofs", -1)):
            with self.subTest(name=name), self.assertRaises(ValueError):
                Loop(PARAMS).step(Controls(**{name: value}))


# ---- supply jitter and spur ------------------------------------------------------------

class Figures(unittest.TestCase):

    def test_supply_jitter_time_domain_against_sum(self):
        for amplitude in ("0.4", "1.2"):
            with self.subTest(amplitude=amplitude):
                time_domain = analysis.supply_jitter_pp(PARAMS, 6, 5, amplitude)
                summed = analysis.supply_jitter_sum_pp(PARAMS, 6, 5, amplitude)
                self.assertAlmostEqual(time_domain / summed, 1.0, delta=0.05)

    def test_each_supply_path_counts(self):
        total = analysis.supply_jitter_sum_pp(PARAMS, 6, 5, "0.4")
        for paths in (("reference", "vdd"), ("ring", "vdd"), ("ring", "reference")):
            with self.subTest(paths=paths):
                self.assertNotAlmostEqual(analysis.supply_jitter_sum_pp(PARAMS, 6, 5, "0.4", paths), total,
                                          delta=0.02 * total)

    def test_ring_time_grid_against_direct_sum(self):
        offsets = np.array([3, -1, 0, 2, -4, 1, 0, -1], float) * 1e-12
        loop = analysis.PeriodicLoop(PARAMS, 6, 5, 2, offsets, lambda t: 1e-12 * np.sin(2e7 * np.asarray(t, float)))
        fast, grid = loop.ring_time_grid(400)
        self.assertAlmostEqual(grid[1] * 400 / loop.span, 1, places=12)
        np.testing.assert_allclose(fast, loop.ring_time(grid), rtol=0, atol=1e-6 * np.ptp(fast))
        self.assertGreater(np.ptp(fast), 1e-13)

    def test_ring_path_grows_with_psrr(self):
        data = fresh()
        quiet = analysis.supply_jitter_sum_pp(data, 6, 5, "1.2", ("ring",))
        data["regulator"]["psrr_20mhz"]["6"][0] *= 2
        self.assertAlmostEqual(analysis.supply_jitter_sum_pp(data, 6, 5, "1.2", ("ring",)) / quiet, 2.0, delta=1e-6)

    def test_spur_time_domain_against_sum(self):
        time_domain = analysis.spur_40mhz_dbc(PARAMS, 6, 5, "1.2")
        summed = analysis.spur_40mhz_sum_dbc(PARAMS, 6, 5, "1.2")
        self.assertAlmostEqual(time_domain, summed, delta=1.0)

    def test_spur_follows_the_residuals(self):
        data = fresh()
        base = analysis.spur_40mhz_sum_dbc(data, 6, 5, "1.2")
        data["quad"]["1.2"]["residual_s"] = [2 * r for r in data["quad"]["1.2"]["residual_s"]]
        self.assertAlmostEqual(analysis.spur_40mhz_sum_dbc(data, 6, 5, "1.2") - base, 20 * math.log10(2), delta=0.05)

    def test_jitter_rms_without_its_sources_fails(self):
        from model import noise
        with self.assertRaises(noise.NoiseError):
            analysis.jitter_rms(PARAMS, 6, 5, {})


if __name__ == "__main__":
    unittest.main()
