# ============================================================================
# test_corner.py  Known-answer tests of the loop bench's model inputs
# ============================================================================

import json
import math
import sys
import unittest
from pathlib import Path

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
