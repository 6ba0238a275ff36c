# ============================================================================
# test_ring_noise.py  Known-answer tests of the ring noise estimate
# ============================================================================

import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ring_noise  # noqa: E402
from ring_noise import NoiseError  # noqa: E402

PERIOD = 1.04e-9
START = 8e-9
WIDTH = ring_noise.KICK_WIDTH
CHARGE = 0.45e-15
Q_MAX = 150e-15
KINDS = {("osc", True): 0.0, ("osc", False): 0.5, ("n2", True): 1 / 6, ("n2", False): 4 / 6,
         ("n3", True): 5 / 6, ("n3", False): 2 / 6}


def isf_true(theta):
    return 0.2 + 0.9 * np.cos(theta)


def edge_runs(gamma=isf_true, kicks=20):
    """Unkicked crossings of six kinds on a grid, and the kicked run, whose crossings each carry
    the delay gathered from the kicks that ended before them. Returns both runs, the kick starts,
    and the phase and delay (s) of every kick."""
    starts = ring_noise.kick_plan(PERIOD, nodes=("osc",), kicks=kicks)["osc"]
    cycles = np.arange(-2, int((starts[-1] - START) / PERIOD) + 6)
    reference = {kind: START + 0.013e-9 + (cycles + share) * PERIOD for kind, share in KINDS.items()}
    rises = reference[("osc", True)]
    gathered, phases, delays = 0.0, [], []
    for start in starts:
        center = start + WIDTH / 2 - gathered
        theta = 2 * np.pi * (((center - rises[rises <= center][-1]) / PERIOD) % 1)
        delay = -gamma(theta) * (CHARGE / Q_MAX) * PERIOD / (2 * np.pi)
        phases.append(theta)
        delays.append(delay)
        gathered += delay
    kicked = {}
    for kind, times in reference.items():
        moved = times.copy()
        for start, delay in zip(starts, delays):
            moved[times >= start + WIDTH] += delay
        kicked[kind] = moved
    return reference, kicked, starts, np.array(phases), np.array(delays)


def measured(reference, kicked, starts, charge=CHARGE):
    pairs = [ring_noise.matched_delays(reference[kind], kicked[kind], PERIOD) for kind in KINDS]
    shifts, before, _ = ring_noise.kick_shifts(pairs, starts, START - 2 * PERIOD, PERIOD)
    theta = ring_noise.kick_phases(starts + WIDTH / 2, reference[("osc", True)], before, PERIOD)
    return theta, ring_noise.sensitivity(shifts, charge, PERIOD) * Q_MAX


# ---- impulse sensitivity from edge times ---------------------------------------

class Sensitivity(unittest.TestCase):

    def test_known_shifts_and_phases(self):
        reference, kicked, starts, phases, delays = edge_runs()
        pairs = [ring_noise.matched_delays(reference[kind], kicked[kind], PERIOD) for kind in KINDS]
        shifts, _, spread = ring_noise.kick_shifts(pairs, starts, START - 2 * PERIOD, PERIOD)
        np.testing.assert_allclose(shifts, delays, rtol=0, atol=1e-18)
        self.assertLess(spread, 1e-18)
        theta, gamma = measured(reference, kicked, starts)
        np.testing.assert_allclose(theta, phases, rtol=0, atol=1e-9)
        np.testing.assert_allclose(gamma, isf_true(phases), rtol=1e-6, atol=1e-9)

    def test_figures_of_the_known_isf(self):
        theta, gamma = measured(*edge_runs()[:3])
        dc, rms = ring_noise.isf_figures(theta, gamma)
        self.assertAlmostEqual(dc, 0.2, delta=0.01)
        self.assertAlmostEqual(rms, math.sqrt(0.2 ** 2 + 0.9 ** 2 / 2), delta=0.01)

    def test_later_edges_are_a_phase_lost(self):
        # a kick that delays every later edge has a negative sensitivity
        self.assertLess(ring_noise.sensitivity([1e-13], CHARGE, PERIOD)[0], 0)
        reference, kicked, starts = edge_runs()[:3]
        dc, _ = ring_noise.isf_figures(*measured(kicked, reference, starts))
        self.assertAlmostEqual(dc, -0.2, delta=0.01)

    def test_charge_scales_the_sensitivity(self):
        reference, kicked, starts = edge_runs()[:3]
        _, single = measured(reference, kicked, starts)
        _, double = measured(reference, kicked, starts, 2 * CHARGE)
        np.testing.assert_allclose(double, single / 2, rtol=1e-12)

    def test_window_spread(self):
        # two crossings of one window moved 0.1 ps apart leave the mean and spread that window
        reference, kicked, starts = edge_runs()[:3]
        low, high = starts[3] + 0.5 * PERIOD, starts[4] - 10e-12
        inside = [(kind, int(np.nonzero((times >= low) & (times < high))[0][0])) for kind, times in kicked.items()
                  if np.any((times >= low) & (times < high))]
        count = sum(np.count_nonzero((times >= low) & (times < high)) for times in kicked.values())
        for (kind, index), sign in zip(inside[:2], (1, -1)):
            kicked[kind] = kicked[kind].copy()
            kicked[kind][index] += sign * 0.1e-12
        pairs = [ring_noise.matched_delays(reference[kind], kicked[kind], PERIOD) for kind in KINDS]
        shifts, _, spread = ring_noise.kick_shifts(pairs, starts, START - 2 * PERIOD, PERIOD)
        np.testing.assert_allclose(shifts, edge_runs()[4], rtol=0, atol=1e-18)
        self.assertAlmostEqual(spread / (0.1e-12 * math.sqrt(2 / count)), 1, places=3)

    def test_kick_inside_a_window_is_left_out(self):
        # a crossing during a pulse takes part of the kick; the window must close before it
        reference, kicked, starts = edge_runs()[:3]
        for kind in KINDS:
            kicked[kind] = kicked[kind].copy()
        hit = ("osc", True)
        index = np.searchsorted(reference[hit], starts[5]) - 1
        reference[hit][index] = starts[5] + WIDTH / 2 - 3e-12
        kicked[hit][index] = reference[hit][index] + 0.5e-12
        _, gamma = measured(reference, kicked, starts)
        _, clean = measured(*edge_runs()[:3])
        np.testing.assert_allclose(gamma, clean, rtol=1e-6, atol=1e-9)


class BadEdges(unittest.TestCase):

    def test_missing_crossings_fail(self):
        with self.assertRaises(NoiseError):
            ring_noise.matched_delays([], [1e-9, 2e-9], PERIOD)
        with self.assertRaises(NoiseError):
            ring_noise.matched_delays([1e-9, 2e-9, 3e-9, 4e-9], [1e-9, 2e-9], PERIOD)

    def test_garbled_crossings_fail(self):
        with self.assertRaises(NoiseError):
            ring_noise.matched_delays([1e-9, 2e-9, float("nan")], [1e-9, 2e-9, 3e-9], PERIOD)
        with self.assertRaises(NoiseError):
            ring_noise.matched_delays([1e-9, 3e-9, 2e-9], [1e-9, 2e-9, 3e-9], PERIOD)

    def test_slipped_crossing_fails(self):
        with self.assertRaises(NoiseError):
            ring_noise.matched_delays([1e-9, 2e-9, 3e-9], [1e-9, 2e-9, 3.3e-9], 1e-9)

    def test_empty_window_fails(self):
        reference, kicked, starts = edge_runs()[:3]
        pairs = [ring_noise.matched_delays(reference[kind], kicked[kind], PERIOD) for kind in KINDS]
        thinned = [(times[(times < starts[3]) | (times > starts[4])], delays[(times < starts[3]) | (times > starts[4])])
                   for times, delays in pairs]
        with self.assertRaises(NoiseError):
            ring_noise.kick_shifts(thinned, starts, START - 2 * PERIOD, PERIOD)

    def test_kicks_out_of_order_fail(self):
        reference, kicked, starts = edge_runs()[:3]
        pairs = [ring_noise.matched_delays(reference[kind], kicked[kind], PERIOD) for kind in KINDS]
        with self.assertRaises(NoiseError):
            ring_noise.kick_shifts(pairs, starts[::-1], START - 2 * PERIOD, PERIOD)

    def test_shared_or_few_phases_fail(self):
        with self.assertRaises(NoiseError):
            ring_noise.on_grid([0.1, 0.1, 2.0], [1.0, 2.0, 3.0])
        with self.assertRaises(NoiseError):
            ring_noise.on_grid([0.1, 2.0], [1.0, 2.0])
        with self.assertRaises(NoiseError):
            ring_noise.on_grid([0.1, 1.0, 2.0], [1.0, float("inf"), 3.0])

    def test_non_positive_charge_fails(self):
        with self.assertRaises(NoiseError):
            ring_noise.sensitivity([1e-13], 0.0, PERIOD)


# ---- kicks ---------------------------------------------------------------------

class Kicks(unittest.TestCase):

    @staticmethod
    def corners(lines):
        text = " ".join(line.lstrip("+") for line in lines)
        numbers = [float(word) for word in text[text.index("(") + 1:text.rindex(")")].split()]
        return np.array(numbers[0::2]), np.array(numbers[1::2])

    def test_each_pulse_holds_its_charge(self):
        starts = ring_noise.kick_plan(PERIOD, nodes=("n2",), kicks=20)["n2"]
        time, current = self.corners(ring_noise.kick_source("n2", starts, CHARGE))
        self.assertAlmostEqual(np.trapezoid(current, time) / (20 * CHARGE), 1.0, places=9)
        self.assertTrue(ring_noise.kick_source("n2", starts, CHARGE)[0].startswith("Ikick_n2 0 n2 pwl("))

    def test_zero_charge_keeps_the_corners(self):
        starts = ring_noise.kick_plan(PERIOD, nodes=("osc",))["osc"]
        kicked, _ = self.corners(ring_noise.kick_source("osc", starts, CHARGE))
        quiet, current = self.corners(ring_noise.kick_source("osc", starts, 0.0))
        np.testing.assert_array_equal(kicked, quiet)
        self.assertFalse(np.any(current))

    def test_plan_steps_once_through_the_cycle(self):
        plan = ring_noise.kick_plan(PERIOD, kicks=20)
        self.assertEqual(list(plan), list(ring_noise.NODES))
        phases = np.sort(((np.concatenate(list(plan.values())) - START) / PERIOD) % 1)
        np.testing.assert_allclose(phases, np.repeat(np.arange(20) / 20, 3), atol=1e-9)
        self.assertGreater(plan["n2"][0], plan["osc"][-1])


# ---- phase noise from sensitivity and noise --------------------------------------

G = 8e12
S = 4e-23
K = 1e-16


def node(g, white, flicker, count=48):
    theta = 2 * np.pi * (np.arange(count) + 0.5) / count
    return {"theta": theta, "g": g(theta), "points": theta, "white": white(theta),
            "flicker": {name: level(theta) for name, level in flicker.items()}}


class PhaseNoise(unittest.TestCase):

    def test_stationary_white_noise(self):
        nodes = {"osc": node(lambda t: G * np.cos(t) + 0.1 * G, lambda t: np.full_like(t, S), {"m": lambda t: 0 * t})}
        a2, a3 = ring_noise.phase_noise(nodes)
        self.assertAlmostEqual(a2 / (S * G ** 2 * (0.5 + 0.01) / (2 * np.pi) ** 2), 1, delta=0.005)
        self.assertEqual(a3, 0)

    def test_nodes_add(self):
        one = node(lambda t: G * np.cos(t), lambda t: np.full_like(t, S), {"m": lambda t: 0 * t})
        single, _ = ring_noise.phase_noise({"osc": one})
        triple, _ = ring_noise.phase_noise({"osc": one, "n2": one, "n3": one})
        self.assertAlmostEqual(triple / single, 3, places=9)

    def test_cyclostationary_white_weighting(self):
        # <cos^2 (1 + cos 2t)> = 3/4, where the plain means would give 1/2
        nodes = {"osc": node(lambda t: G * np.cos(t), lambda t: S * (1 + np.cos(2 * t)), {"m": lambda t: 0 * t})}
        a2, _ = ring_noise.phase_noise(nodes)
        self.assertAlmostEqual(a2 / (0.75 * S * G ** 2 / (2 * np.pi) ** 2), 1, delta=0.01)

    def test_flicker_through_the_dc_term(self):
        # m = sqrt(K) (1 + cos t) and g = G cos t give <g m> = G sqrt(K) / 2
        nodes = {"osc": node(lambda t: G * np.cos(t), lambda t: 0 * t, {"m": lambda t: K * (1 + np.cos(t)) ** 2})}
        _, a3 = ring_noise.phase_noise(nodes)
        self.assertAlmostEqual(a3 / (G ** 2 * K / 4 / (2 * np.pi) ** 2), 1, delta=0.01)

    def test_devices_add_in_power(self):
        # opposite modulations give opposite dc terms, which must not cancel
        nodes = {"osc": node(lambda t: G * np.cos(t), lambda t: 0 * t,
                             {"mn": lambda t: K * (1 + np.cos(t)) ** 2, "mp": lambda t: K * (1 - np.cos(t)) ** 2})}
        _, a3 = ring_noise.phase_noise(nodes)
        self.assertAlmostEqual(a3 / (2 * G ** 2 * K / 4 / (2 * np.pi) ** 2), 1, delta=0.01)

    def test_bad_noise_fails(self):
        flat = lambda t: np.full_like(t, S)  # noqa: E731
        for name, nodes in (("no nodes", {}),
                            ("no devices", {"osc": node(np.cos, flat, {})}),
                            ("negative white", {"osc": node(np.cos, lambda t: -flat(t), {"m": flat})}),
                            ("negative flicker", {"osc": node(np.cos, flat, {"m": lambda t: -flat(t)})})):
            with self.subTest(name), self.assertRaises(NoiseError):
                ring_noise.phase_noise(nodes)

    def test_phase_noise_in_dbc(self):
        self.assertAlmostEqual(ring_noise.phase_noise_dbc(200.0, 0.0, 1e6), -100.0, places=9)
        self.assertAlmostEqual(ring_noise.phase_noise_dbc(100.0, 1e8, 1e6), -100.0, places=9)
        self.assertAlmostEqual(ring_noise.phase_noise_dbc(200.0, 0.0, 1e7), -120.0, places=9)
        self.assertAlmostEqual(ring_noise.phase_noise_dbc(0.0, 2e8, 1e7), -130.0, places=9)
        with self.assertRaises(NoiseError):
            ring_noise.phase_noise_dbc(0.0, 0.0, 1e6)

    def test_figure_of_merit(self):
        self.assertAlmostEqual(ring_noise.figure_of_merit(-100.0, 1e6, 1e9, 1e-3), -160.0, places=9)
        self.assertAlmostEqual(ring_noise.figure_of_merit(-100.0, 1e6, 1e9, 2e-3), -160.0 + 10 * math.log10(2), places=9)


# ---- ngspice output and netlists -----------------------------------------------

class Printed(unittest.TestCase):

    TEXT = ("ngspice 10011 -> print onoise_spectrum onoise.m.xring.x1.msky130_fd_pr__nfet_01v8_lvt.1overf\n"
            "onoise_spectrum = 3.4208683874e-12\n"
            "onoise.m.xring.x1.msky130_fd_pr__nfet_01v8_lvt.1overf = 5.8436851934e-15\n"
            "i(vhold_osc) = 9.3808838224e-08,5.5485956011e-05\n")

    def test_values(self):
        found = ring_noise.printed(self.TEXT, ["onoise_spectrum", "onoise.m.xring.x1.msky130_fd_pr__nfet_01v8_lvt.1overf",
                                               "i(vhold_osc)"])
        self.assertEqual(found["onoise_spectrum"], 3.4208683874e-12)
        self.assertEqual(found["onoise.m.xring.x1.msky130_fd_pr__nfet_01v8_lvt.1overf"], 5.8436851934e-15)
        self.assertEqual(found["i(vhold_osc)"], complex(9.3808838224e-08, 5.5485956011e-05))

    def test_missing_or_garbled_value_fails(self):
        with self.assertRaises(NoiseError):
            ring_noise.printed(self.TEXT, ["onoise_total"])
        with self.assertRaises(NoiseError):
            ring_noise.printed("onoise_spectrum = 3.42.08e-12\n", ["onoise_spectrum"])
        with self.assertRaises(NoiseError):
            ring_noise.printed("", ["onoise_spectrum"])

    def test_flicker_names(self):
        listing = ("    onoise.m.xring.x1.msky130_fd_pr__nfet_01v8_lvt.1overf: voltage-density, real, 1 long\n"
                   "    onoise.m.xring.x1.msky130_fd_pr__nfet_01v8_lvt.id: voltage-density, real, 1 long\n"
                   "    onoise_rnoise_in_1overf: voltage-density, real, 1 long\n")
        self.assertEqual(ring_noise.flicker_names(listing), ["onoise.m.xring.x1.msky130_fd_pr__nfet_01v8_lvt.1overf"])
        with self.assertRaises(NoiseError):
            ring_noise.flicker_names("    onoise_spectrum: voltage-density, real, 1 long\n")


class ProbeRing(unittest.TestCase):

    RING = (".subckt ring band0 band1 band2 osc vreg vss\n"
            "X1 vss osc n2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15\n"
            "X2 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5\n+ l=0.15\n"
            "X3 osc n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15\n"
            ".ends ring\n")

    def test_inner_nodes_become_ports(self):
        text = ring_noise.probe_ring("* other\n" + self.RING)
        self.assertTrue(text.startswith(".subckt ring_probe band0 band1 band2 osc vreg vss n2 n3\n"))
        self.assertIn("X2 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5  l=0.15", text)
        self.assertTrue(text.endswith(".ends ring_probe"))

    def test_bad_netlists_fail(self):
        for name, text in (("no ring", self.RING.replace("subckt ring ", "subckt tiny ")),
                           ("no n3", self.RING.replace("n3", "n4")),
                           ("n2 a port", self.RING.replace("vreg vss\n", "vreg vss n2\n", 1))):
            with self.subTest(name), self.assertRaises(NoiseError):
                ring_noise.probe_ring(text)


class FrozenPoints(unittest.TestCase):

    def test_points_of_the_last_cycle(self):
        time = np.linspace(0, 10e-9, 20001)
        wave = {"osc": 0.5 + 0.5 * np.sin(2 * np.pi * time / PERIOD), "vreg": np.full_like(time, 1.1)}
        wave["n2"] = 0.5 + 0.5 * np.sin(2 * np.pi * time / PERIOD - 2 * np.pi / 3)
        wave["n3"] = 0.5 + 0.5 * np.sin(2 * np.pi * time / PERIOD + 2 * np.pi / 3)
        rises = np.arange(9) * PERIOD
        points = ring_noise.frozen_points(time, wave, rises, count=4)
        self.assertEqual(len(points), 4)
        for index, point in enumerate(points):
            self.assertAlmostEqual(point["osc"], 0.5 + 0.5 * math.sin(math.pi * index / 2), places=4)
            self.assertAlmostEqual(point["n2"], 0.5 + 0.5 * math.sin(math.pi * index / 2 - 2 * math.pi / 3), places=4)
            self.assertAlmostEqual(point["vreg"], 1.1)
        with self.assertRaises(NoiseError):
            ring_noise.frozen_points(time, wave, rises[:1])


class Spectrum(unittest.TestCase):

    def test_log_interpolation(self):
        pairs = [(f, 1e-16 * (1e4 / f)) for f in (1e4, 1e5, 1e6)]
        self.assertAlmostEqual(ring_noise.psd_at(pairs, 10 ** 4.5) / (1e-16 / 10 ** 0.5), 1, places=9)
        self.assertAlmostEqual(ring_noise.psd_at(pairs, 1e6) / 1e-18, 1, places=9)

    def test_regulator_through_the_ring_gain(self):
        # 10 nV/rtHz on 2 GHz/V is 20 Hz/rtHz, so S_phi(1 MHz) = 4e-10 and L = -97 dBc/Hz
        pairs = [(1e5, 1e-16), (1e6, 1e-16), (1e7, 1e-16)]
        self.assertAlmostEqual(ring_noise.regulated_dbc(pairs, 2e9, 1e6), 10 * math.log10(2e-10), places=9)
        self.assertAlmostEqual(ring_noise.regulated_dbc(pairs, 2e9, 1e7), 10 * math.log10(2e-12), places=9)
        with self.assertRaises(NoiseError):
            ring_noise.regulated_dbc(pairs, -2e9, 1e6)

    def test_bad_spectrum_fails(self):
        for name, pairs, at in (("empty", [], 1e5), ("outside", [(1e4, 1.0), (1e5, 1.0)], 1e6),
                                ("falling", [(1e5, 1.0), (1e4, 1.0)], 5e4), ("zero", [(1e4, 0.0), (1e5, 1.0)], 5e4)):
            with self.subTest(name), self.assertRaises(NoiseError):
                ring_noise.psd_at(pairs, at)


if __name__ == "__main__":
    unittest.main()
