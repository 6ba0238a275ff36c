# ============================================================================
# test_corner.py  Known-answer tests of the loop bench's model inputs
# ============================================================================

import json
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import corner  # noqa: E402
from model.params import validate  # noqa: E402

BASE = json.loads((ROOT / "tests/cases/model_params_tt.json").read_text())
VLOCK = 1.1567


def parabola(level, slope=2.1, curvature=-0.8):
    return 960e6 * math.exp(slope * (level - VLOCK) + curvature * (level - VLOCK) ** 2)


def points(**shape):
    return [(level, parabola(level, **shape)) for level in (1.05, 1.15, 1.25, VLOCK)]


class Tuning(unittest.TestCase):

    def test_parabola_known_answer(self):
        center, slope, curvature = corner.tuning_parabola(points(), VLOCK)
        self.assertAlmostEqual(center, math.log(960e6), places=9)
        self.assertAlmostEqual(slope, 2.1, places=6)
        self.assertAlmostEqual(curvature, -0.8, places=6)

    def test_parabola_sign_and_scale(self):
        _, falling, _ = corner.tuning_parabola(points(slope=-2.1), VLOCK)
        _, doubled, _ = corner.tuning_parabola(points(slope=4.2), VLOCK)
        self.assertAlmostEqual(falling, -2.1, places=6)
        self.assertAlmostEqual(doubled, 4.2, places=6)

    def test_parabola_order_free(self):
        forward = corner.tuning_parabola(points(), VLOCK)
        backward = corner.tuning_parabola(points()[::-1], VLOCK)
        for a, b in zip(forward, backward):
            self.assertAlmostEqual(a, b, places=9)

    def test_parabola_bad_input_fails(self):
        for name, given in (("no lock point", points()[:3]),
                            ("one other point", points()[2:]),
                            ("negative frequency", points()[:2] + [(1.25, -1.0), (VLOCK, 960e6)])):
            with self.subTest(name), self.assertRaises(corner.BenchError):
                corner.tuning_parabola(given, VLOCK)

    def test_band_curve_through_regulator(self):
        # vreg_r = vmid + offset + gain (vctrl - vmid), so vreg 1.2 V is vctrl 1.15 + 0.043 / 0.9
        grid = [0.9, 1.2, 1.5]
        curve = corner.band_curve(points(), VLOCK, grid, 1.15, 0.007, 0.9)
        self.assertAlmostEqual(curve[1] / parabola(1.15 + 0.043 / 0.9), 1, places=9)
        low_level = 1.15 + (0.9 - 1.157) / 0.9
        low_slope = 2.1 - 1.6 * (1.05 - VLOCK)
        self.assertAlmostEqual(math.log(curve[0] / parabola(1.05)), low_slope * (low_level - 1.05), places=9)
        self.assertLess(curve[0], curve[1])
        self.assertLess(curve[1], curve[2])


class TrimSearch(unittest.TestCase):

    @staticmethod
    def search(curve, top, guess, start):
        points = [(code, curve(code)) for code in start]
        for trial in range(12):
            code, done = corner.next_code(points, top, guess)
            if done:
                return code, trial
            points.append((code, curve(code)))
        return code, None

    def test_root_of_a_curved_delay(self):
        # 1/I delay of a starved stage, 2.8 ps a code near its root at code 183.4
        curve = lambda code: 2.8e-12 * (1 / 256 - 1 / (256 + code) - (1 / 256 - 1 / 439.4)) / (1 / 439.4 - 1 / 440.4)
        code, trials = self.search(curve, 255, 32, [128, 255])
        self.assertLessEqual(abs(code - 183.4), 2)
        self.assertLessEqual(trials, 4)

    def test_root_from_one_side(self):
        for root in (20.7, 100.2):
            with self.subTest(root=root):
                code, trials = self.search(lambda code: 6.5e-12 * (code - root), 127, 16, [64])
                self.assertLessEqual(abs(code - root), 1)
                self.assertLessEqual(trials, 3)

    def test_root_beyond_an_end(self):
        self.assertEqual(self.search(lambda code: (code + 10.0) * 1e-12, 127, 16, [64])[0], 0)
        self.assertEqual(self.search(lambda code: (code - 200.0) * 1e-12, 127, 16, [64])[0], 127)

    def test_done_near_the_root(self):
        self.assertEqual(corner.next_code([(40, -30e-12), (70, 3e-12)], 127, 16), (70, True))
        self.assertEqual(corner.next_code([(40, -30e-12), (70, 5e-12)], 127, 16), (66, False))
        self.assertEqual(corner.next_code([(60, -30e-12), (70, 5e-12)], 127, 16), (69, True))

    def test_falling_curve_fails(self):
        with self.assertRaises(corner.BenchError):
            corner.next_code([(10, 5e-11), (20, -5e-11)], 127, 16)
        with self.assertRaises(corner.BenchError):
            corner.next_code([], 127, 16)

    def test_local_model(self):
        truth = np.array([[1.0, -2.0, 3.0, -2.0], [-3.0, -3.0, 3.0, 3.0], [-1.0, 1.0, -1.0, 1.0]]) * 1e-12
        trials = {(d, f): truth[0] + truth[1] * d + truth[2] * f for d, f in ((60, 180), (64, 180), (60, 184), (90, 90))}
        model = corner.local_model(trials, (61, 181), 8)
        np.testing.assert_allclose(model, truth, atol=1e-18)
        in_line = {code: trials[code] for code in ((60, 180), (64, 180), (90, 90))}
        self.assertIsNone(corner.local_model(in_line, (61, 181), 8))
        diagonal = {(60 + k, 180 + k): truth[0] for k in range(3)}
        self.assertIsNone(corner.local_model(diagonal, (61, 181), 8))


class Parameters(unittest.TestCase):

    class Lock:
        ck_to_fb = 281e-12

    class Run:
        band, icp, vlock = 3, 5, VLOCK
        r, c1, c2 = 4.5e3, 53e-12, 0.8e-12
        up, down = 21.3e-6, 21.1e-6
        pump = 21.2e-6

    def test_overrides(self):
        run = self.Run()
        run.lock, run.tuning = self.Lock(), points()
        where = {"name": "ss", "vdd": 1.71, "temp": -40.0}
        params = validate(corner.model_parameters(run, where, BASE))
        self.assertEqual((params["corner"], params["vdd"], params["temp"]), ("ss", 1.71, -40.0))
        self.assertEqual(params["filter"], {"r": 4.5e3, "c1": 53e-12, "c2": 0.8e-12})
        scale = 21.2e-6 / BASE["pump"]["current_a"][5]
        self.assertAlmostEqual(params["pump"]["current_a"][5], 21.2e-6, places=15)
        for given, taken in zip(BASE["pump"]["charge_c"], params["pump"]["charge_c"]):
            self.assertAlmostEqual(taken, given * scale, places=24)
        self.assertAlmostEqual(params["pump"]["mismatch"], 0.2 / 21.2, places=12)
        self.assertEqual(params["divider"]["delay_s"], 281e-12)
        self.assertEqual(params["ring"]["freq_hz"][4], BASE["ring"]["freq_hz"][4])
        self.assertNotEqual(params["ring"]["freq_hz"][3], BASE["ring"]["freq_hz"][3])
        self.assertEqual(BASE["filter"]["r"], 3800.0)


if __name__ == "__main__":
    unittest.main()
