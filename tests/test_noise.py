# ============================================================================
# test_noise.py  Known-answer tests of the random-jitter estimate
# ============================================================================

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import noise as bench  # noqa: E402
from model import analysis, params  # noqa: E402
from model import noise  # noqa: E402

CASE = ROOT / "tests/cases/model_params_tt.json"
BAND = noise.BAND


def first_order(fc):
    """A loop L = wc / s, so 1 / (1 + L) = s / (s + wc) and L / (1 + L) = wc / (s + wc)."""
    return noise.Transfers(lambda f: fc / (1j * np.asarray(f, float)), lambda f: np.ones(len(np.atleast_1d(f))))


def flat(level, shape, band=BAND):
    freq = noise.band_grid(band, 20)
    return [noise.Part(freq, np.full(len(freq), level), shape, "flat")]


def every(parts_of):
    return {name: parts_of(name) for name in noise.SOURCES}


# ---- spectra -------------------------------------------------------------------

class Spectra(unittest.TestCase):

    def test_flat_density_integrates_to_its_bandwidth(self):
        freq = np.geomspace(1e3, 1e9, 61)
        self.assertAlmostEqual(noise.integrate(freq, np.full(61, 4e-30), 1e4, 40e6) / (4e-30 * (40e6 - 1e4)), 1, places=9)

    def test_power_laws_integrate_exactly(self):
        freq = np.geomspace(1e3, 1e9, 13)
        self.assertAlmostEqual(noise.integrate(freq, 1 / freq ** 2, 1e4, 1e6) / (1e-4 - 1e-6), 1, places=9)
        self.assertAlmostEqual(noise.integrate(freq, 1 / freq, 1e4, 1e6) / math.log(100), 1, places=9)

    def test_limits_outside_the_spectrum_fail(self):
        freq = np.geomspace(1e5, 1e9, 13)
        with self.assertRaises(noise.NoiseError):
            noise.integrate(freq, np.ones(13), 1e4, 1e6)

    def test_nan_or_negative_density_fails(self):
        freq = np.geomspace(1e3, 1e9, 13)
        for bad in (math.nan, -1.0, math.inf):
            density = np.ones(13)
            density[5] = bad
            with self.assertRaises(noise.NoiseError):
                noise.integrate(freq, density)

    def test_folding_keeps_the_power(self):
        rate = 160e6
        freq = np.geomspace(1e3, 2e9, 400)
        onto = np.linspace(1e3, 80e6, 4001)
        folded = noise.fold(freq, np.full(400, 1e-30), rate, onto)
        # 2 GHz of flat density folds 2e9 / 80e6 = 25 times onto each point below 80 MHz
        self.assertAlmostEqual(float(np.median(folded)) / 25e-30, 1, delta=0.01)
        self.assertAlmostEqual(float(np.sum((folded[1:] + folded[:-1]) / 2 * np.diff(onto))) / (1e-30 * (2e9 - 1e3)), 1, delta=0.01)

    def test_folding_past_half_the_rate_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.fold(np.geomspace(1e3, 1e9, 10), np.ones(10), 40e6, np.array([1e6, 30e6]))

    def test_sampled_noise_on_every_edge_once_a_cycle(self):
        # white noise of variance s2, one sample a crystal cycle moving all four edges: a hold at
        # 40 MHz, 2 s2 / 40 MHz at low offsets
        period, freq = 25e-9, np.geomspace(1e3, 4e10, 400)
        edges = [0, period / 4, period / 2, 3 * period / 4]
        found = noise.sampled(freq, np.full(400, 1e-24 / 4e10), period, period / 4, [(0.0, edges)], np.array([1e4]))
        self.assertAlmostEqual(found[0] / (2 * 1e-24 * period), 1, delta=1e-3)

    def test_sampled_noise_on_each_edge_alone(self):
        # a sample at each edge that moves that edge alone is white at the comparison rate
        period, freq = 25e-9, np.geomspace(1e3, 4e10, 400)
        edges = [0, period / 4, period / 2, 3 * period / 4]
        found = noise.sampled(freq, np.full(400, 1e-24 / 4e10), period, period / 4,
                              [(time, [time]) for time in edges], np.array([1e4, 1e6]))
        self.assertAlmostEqual(found[0] / (2 * 1e-24 * period / 4), 1, delta=1e-3)
        self.assertAlmostEqual(found[1] / (2 * 1e-24 * period / 4), 1, delta=1e-3)

    def test_slow_noise_on_two_edges_of_four_counts_a_quarter(self):
        period, freq = 25e-9, np.geomspace(1e3, 4e10, 400)
        slow = np.where(freq < 1e6, 1e-20, 1e-40)
        found = noise.sampled(freq, slow, period, period / 4,
                              [(period / 4, [period / 4]), (3 * period / 4, [3 * period / 4])], np.array([1e4, 1e5]))
        self.assertAlmostEqual(found[0] / 1e-20, 0.25, delta=1e-3)
        self.assertAlmostEqual(found[1] / 1e-20, 0.25, delta=1e-3)

    def test_sampled_without_transitions_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.sampled(np.geomspace(1e3, 1e9, 10), np.ones(10), 25e-9, 6.25e-9, [], np.array([1e4]))

    def test_crystal_profile(self):
        dbc = noise.crystal_dbc(np.array([1e4, 2e4, 1e5, 40e6]))
        self.assertAlmostEqual(dbc[0], -150)
        self.assertAlmostEqual(dbc[1], -150 - 20 * math.log10(2))
        self.assertAlmostEqual(dbc[2], -160)
        self.assertAlmostEqual(dbc[3], -160)

    def test_dbc_and_phase_round_trip(self):
        self.assertAlmostEqual(noise.dbc_to_phase(-100.0), 2e-10)
        self.assertAlmostEqual(float(noise.phase_to_dbc(2e-10)), -100.0)

    def test_crystal_at_the_output_is_raised_by_the_ratio(self):
        # 20 log 24 = 27.6 dB from 40 MHz to 960 MHz, through a loop of unity gain in band
        freq = np.array([1e5])
        time = noise.phase_to_time(noise.dbc_to_phase(noise.crystal_dbc(freq)), 40e6)
        self.assertAlmostEqual(float(noise.phase_to_dbc(noise.time_to_phase(time, 960e6))[0]),
                               -160 + 20 * math.log10(24), places=9)


# ---- shaping -------------------------------------------------------------------

class Shaping(unittest.TestCase):

    def test_direct_flat_source_gives_the_known_rms(self):
        found = noise.jitter(every(lambda name: flat(1e-30 if name == "divider" else 0.0, "direct")),
                             first_order(1e6), 960e6)
        self.assertAlmostEqual(found["each_s"]["divider"] / math.sqrt(1e-30 * (40e6 - 1e4)), 1, delta=1e-6)
        self.assertAlmostEqual(found["total_s"], found["each_s"]["divider"])

    def test_high_pass_of_a_one_over_f_squared_source(self):
        # c / f^2 through f^2 / (f^2 + fc^2) integrates to (c / fc) (atan(f2 / fc) - atan(f1 / fc))
        fc, c = 2e6, 1e-18
        freq = noise.band_grid(BAND, 50)
        ring = [noise.Part(freq, c / freq ** 2, "high_pass", "ring")]
        found = noise.jitter({**every(lambda name: flat(0.0, "direct")), "ring": ring}, first_order(fc), 960e6)
        known = math.sqrt(c / fc * (math.atan(BAND[1] / fc) - math.atan(BAND[0] / fc)))
        self.assertAlmostEqual(found["each_s"]["ring"] / known, 1, delta=2e-3)

    def test_low_pass_of_a_flat_source(self):
        # S fc^2 / (f^2 + fc^2) integrates to S fc (atan(f2 / fc) - atan(f1 / fc))
        fc, level = 5e6, 1e-31
        found = noise.jitter({**every(lambda name: flat(0.0, "direct")), "reference": flat(level, "low_pass")},
                             first_order(fc), 960e6)
        known = math.sqrt(level * fc * (math.atan(BAND[1] / fc) - math.atan(BAND[0] / fc)))
        self.assertAlmostEqual(found["each_s"]["reference"] / known, 1, delta=2e-3)

    def test_swapped_transfer_is_caught(self):
        fc, level = 5e6, 1e-31
        low = noise.jitter({**every(lambda name: flat(0.0, "direct")), "reference": flat(level, "low_pass")},
                           first_order(fc), 960e6)["each_s"]["reference"]
        high = noise.jitter({**every(lambda name: flat(0.0, "direct")), "reference": flat(level, "high_pass")},
                            first_order(fc), 960e6)["each_s"]["reference"]
        self.assertGreater(abs(high / low - 1), 0.5)

    def test_sum_is_root_sum_square(self):
        levels = {"ring": 1e-30, "regulator": 2e-30, "reference": 0.0, "pump": 0.0, "divider": 4e-30, "crystal": 0.0}
        found = noise.jitter({name: flat(level, "direct") for name, level in levels.items()}, first_order(1e6), 960e6)
        each = [found["each_s"][name] for name in noise.SOURCES]
        self.assertAlmostEqual(found["total_s"], math.sqrt(sum(value ** 2 for value in each)))
        self.assertAlmostEqual(found["each_s"]["divider"] / found["each_s"]["ring"], 2, places=6)

    def test_missing_source_fails(self):
        sources = every(lambda name: flat(1e-30, "direct"))
        del sources["crystal"]
        with self.assertRaises(noise.NoiseError):
            noise.jitter(sources, first_order(1e6), 960e6)

    def test_nan_in_a_source_fails(self):
        sources = every(lambda name: flat(1e-30, "direct"))
        sources["pump"][0].density[3] = math.nan
        with self.assertRaises(noise.NoiseError):
            noise.jitter(sources, first_order(1e6), 960e6)

    def test_source_short_of_the_band_fails(self):
        sources = every(lambda name: flat(1e-30, "direct"))
        sources["regulator"] = flat(1e-30, "direct", (1e5, 40e6))
        with self.assertRaises(noise.NoiseError):
            noise.jitter(sources, first_order(1e6), 960e6)

    def test_ring_and_regulator_parts(self):
        # a2 / f^2 at 960 MHz: 1e3 / f^2 rad^2/Hz; a regulator of 1e-16 V^2/Hz at 1 GHz/V is 1e2 / f^2
        ring = noise.ring_parts(1e3, 0.0, 960e6)[0]
        freq = np.array([1e6])
        self.assertAlmostEqual(float(noise.resample(ring.freq, ring.density, freq, "ring")[0]
                                     * (2 * math.pi * 960e6) ** 2 * 1e12), 1e3, delta=1e-6)
        regulator = noise.regulator_parts([(1e4, 1e-16), (1e8, 1e-16)], 1e9, 960e6)[0]
        self.assertAlmostEqual(float(noise.resample(regulator.freq, regulator.density, freq, "regulator")[0]
                                     * (2 * math.pi * 960e6) ** 2 * 1e12), 1e2, delta=1e-9)
        with self.assertRaises(noise.NoiseError):
            noise.regulator_parts([(1e4, math.nan), (1e8, 1e-16)], 1e9, 960e6)
        with self.assertRaises(noise.NoiseError):
            noise.ring_parts(-1.0, 0.0, 960e6)


class FittedLoop(unittest.TestCase):

    def test_transfers_of_the_fitted_loop(self):
        data = params.load(CASE)
        transfers = noise.model_transfers(data, 6, 5)
        freq = np.array([1e4, 1e9])
        low = transfers.magnitude("low_pass", freq)
        high = transfers.magnitude("high_pass", freq)
        self.assertAlmostEqual(low[0], 1, delta=1e-3)
        self.assertLess(low[1], 1e-3)
        self.assertLess(high[0], 1e-3)
        self.assertAlmostEqual(high[1], 1, delta=0.05)

    def test_jitter_rms_names_every_source(self):
        data = params.load(CASE)
        found = analysis.jitter_rms(data, 6, 5, every(lambda name: flat(1e-31, "low_pass")))
        self.assertEqual(set(found["each_s"]), set(noise.SOURCES))
        with self.assertRaises(noise.NoiseError):
            analysis.jitter_rms(data, 6, 5, {"ring": flat(1e-31, "low_pass")})


# ---- edge jitter of one stage ----------------------------------------------------

class EdgeJitter(unittest.TestCase):

    freq = np.geomspace(1e4, 1e11, 57)

    def test_input_view_below_the_corner(self):
        # an interval of 1 ps puts the corner at 159 GHz, so the input view holds everywhere
        density = bench.edge_density(self.freq, np.full(57, 1e-12), 1e9, 1e-12, np.full(57, 1e-16), 1e8)
        known = math.sqrt(1e-16 * (1e11 - 1e4)) / 1e8
        self.assertAlmostEqual(bench.edge_jitter(self.freq, density) / known, 1, delta=1e-6)

    def test_output_view_above_the_corner(self):
        # an interval of 1 s puts the corner at 0.16 Hz and the weight at its mean, 2
        density = bench.edge_density(self.freq, np.full(57, 1e-12), 5e9, 1.0, np.full(57, 1.0), 1.0)
        known = math.sqrt(2 * 1e-12 * (1e11 - 1e4)) / 5e9
        self.assertAlmostEqual(bench.edge_jitter(self.freq, density) / known, 1, delta=1e-6)

    def test_ramp_integrates_current_noise_over_its_interval(self):
        # white current noise S on C: the node moves by S T / (2 C^2) over T, so the time error is
        # sqrt(S T / 2) / I for a ramp of slope I / C
        current, capacitance, interval, level = 30e-6, 0.2e-12, 2e-9, 1e-23
        freq = np.geomspace(1e2, 1e12, 2001)
        out = level / (2 * math.pi * freq * capacitance) ** 2
        density = bench.edge_density(freq, out, current / capacitance, interval)
        known = math.sqrt(level * interval / 2) / current
        self.assertAlmostEqual(bench.edge_jitter(freq, density) / known, 1, delta=0.03)

    def test_slow_current_noise_scales_the_interval(self):
        # a slow change dI of the ramp current moves the trip by T dI / I
        current, capacitance, interval = 30e-6, 0.2e-12, 2e-9
        freq = np.geomspace(1e4, 1e5, 11)
        out = 1e-20 / (2 * math.pi * freq * capacitance) ** 2
        density = bench.edge_density(freq, out, current / capacitance, interval)
        self.assertAlmostEqual(density[0] / (1e-20 * interval ** 2 / current ** 2), 1, delta=1e-3)

    def test_bad_inputs_fail(self):
        with self.assertRaises(bench.NoiseError):
            bench.edge_density(self.freq, np.full(57, 1e-12), 0.0, 1e-9)
        with self.assertRaises(bench.NoiseError):
            bench.edge_density(self.freq, np.full(57, math.nan), 1e9, 1e-9)
        with self.assertRaises(bench.NoiseError):
            bench.edge_density(self.freq, np.full(57, 1e-12), 1e9, 1e-9, np.full(57, 1e-16), None)
        with self.assertRaises(bench.NoiseError):
            bench.edge_density(self.freq, np.full(57, 1e-12), 1e9, -1e-9)


class Slopes(unittest.TestCase):

    def triangle(self):
        # up at 2 V/ns from 0 to 1 ns, down at 1 V/ns to 3 ns
        time = np.linspace(0, 3e-9, 301)
        value = np.where(time <= 1e-9, 2e9 * time, 2 - 1e9 * (time - 1e-9))
        return time, value

    def test_rising_and_falling_slopes(self):
        rising, falling = bench.crossing_slopes(*self.triangle(), 1.0)
        self.assertAlmostEqual(rising[0] / 2e9, 1, delta=1e-6)
        self.assertAlmostEqual(falling[0] / 1e9, 1, delta=1e-6)

    def test_least_slope_either_order(self):
        time, value = self.triangle()
        self.assertAlmostEqual(bench.least_slope(time, value, 1.0, "v") / 1e9, 1, delta=1e-6)
        self.assertAlmostEqual(bench.least_slope(time, value[::-1], 1.0, "v") / 1e9, 1, delta=1e-6)

    def test_no_crossing_fails(self):
        time, value = self.triangle()
        with self.assertRaises(bench.NoiseError):
            bench.least_slope(time, value, 5.0, "v")


class Picks(unittest.TestCase):

    def test_worst_either_order(self):
        self.assertEqual(bench.worst({1: 2e-12, 2: 5e-12}), (2, 5e-12))
        self.assertEqual(bench.worst({2: 5e-12, 1: 2e-12}), (2, 5e-12))

    def test_worst_of_nothing_or_nan_fails(self):
        with self.assertRaises(bench.NoiseError):
            bench.worst({})
        with self.assertRaises(bench.NoiseError):
            bench.worst({1: 1e-12, 2: math.nan})

    def test_duty_weighting(self):
        found = bench.duty_weighted(np.array([5.0, 3.0]), np.array([1.0, 1.0]), 0.25)
        self.assertEqual(list(found), [2.0, 1.5])
        with self.assertRaises(bench.NoiseError):
            bench.duty_weighted(np.array([5.0]), np.array([1.0]), 0.0)
        with self.assertRaises(bench.NoiseError):
            bench.duty_weighted(np.array([5.0]), np.array([math.nan]), 0.5)

    def test_path_with_a_missing_stage_fails(self):
        with self.assertRaises(bench.NoiseError):
            bench.path_density({}, ["sqbuf_gain"])

    def test_every_path_names_known_stages(self):
        for names in [*bench.EDGE_PATHS.values(), bench.FEEDBACK, bench.LSRING, bench.OBUF]:
            self.assertTrue(all(name in bench.STAGES for name in names))


class Figure(unittest.TestCase):

    def test_phase_noise_plot_needs_every_source(self):
        import plots
        freq = list(np.geomspace(1e4, 4e7, 5))
        curves = {"freq_hz": freq, "dbc": {name: [-120.0] * 5 for name in noise.SOURCES}, "corner": "tt",
                  "amplitude_v": 0.4, "run": "a run", "jitter_ps": {name: 1.0 for name in noise.SOURCES},
                  "total_ps": 2.45}
        with self.assertRaises(ValueError):
            plots.phase_noise(curves, "/dev/null")
        curves["dbc"]["total"] = [-112.0] * 5
        del curves["dbc"]["crystal"]
        with self.assertRaises(ValueError):
            plots.phase_noise(curves, "/dev/null")

    def test_phase_noise_plot_is_written(self):
        import plots
        freq = list(np.geomspace(1e4, 4e7, 5))
        curves = {"freq_hz": freq, "dbc": {name: [-120.0] * 5 for name in [*noise.SOURCES, "total"]},
                  "corner": "tt", "amplitude_v": 0.4, "run": "a run", "jitter_ps": {name: 1.0 for name in noise.SOURCES},
                  "total_ps": 2.45}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "phase_noise.png"
            plots.phase_noise(curves, path)
            self.assertGreater(path.stat().st_size, 1000)


class Files(unittest.TestCase):

    def test_spectrum_file(self):
        freq, out, referred = bench.read_spectrum(ROOT / "tests/cases/noise_spectrum_good.txt")
        self.assertEqual(len(freq), 6)
        self.assertAlmostEqual(out[0], 4e-18)
        self.assertAlmostEqual(referred[0], 1e-18)

    def test_garbled_missing_or_empty_spectrum_fails(self):
        for name in ("noise_spectrum_garbled.txt", "no_such_spectrum.txt", "wave_empty.txt"):
            with self.assertRaises((bench.NoiseError, bench.measure.MeasureError)):
                bench.read_spectrum(ROOT / "tests/cases" / name)


class Frozen(unittest.TestCase):

    lines = [".subckt inv in out vdd vss",
             "XMn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
             "XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15",
             "XMk out hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1",
             ".ends inv"]

    def test_gates_move(self):
        copy, ports = bench.frozen_cell(self.lines, "inv_frozen", {"XMn": ("in", "x"), "XMk": ("hold", "lo")},
                                        "vdd", ["mid"])
        self.assertEqual(copy[0], ".subckt inv_frozen in out vdd vss frz frzb mid")
        self.assertEqual(copy[1].split()[2], "frz")
        self.assertEqual(copy[2].split()[2], "in")
        self.assertEqual(copy[3].split()[2], "vss")
        self.assertEqual(ports, ["in", "out", "vdd", "vss", "frz", "frzb", "mid"])

    def test_wrong_net_or_device_fails(self):
        with self.assertRaises(bench.NoiseError):
            bench.frozen_cell(self.lines, "copy", {"XMn": ("out", "x")}, "vdd")
        with self.assertRaises(bench.NoiseError):
            bench.frozen_cell(self.lines, "copy", {"XMq": ("in", "x")}, "vdd")
        with self.assertRaises(bench.NoiseError):
            bench.frozen_cell(self.lines, "copy", {"XMn": ("in", "x")}, "vq")

    def test_every_stage_cuts_its_cell(self):
        for stage in bench.STAGES.values():
            lines = bench.subcircuit(bench.cell_text(stage.block), stage.block)
            bench.frozen_cell(lines, "copy", stage.cuts, bench.BLOCK_SUPPLY[stage.block]
                              if stage.block != "lsref" else "vdd", [stage.out])
