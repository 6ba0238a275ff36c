# ============================================================================
# analysis.py  Loop figures from the fitted parameters
# ============================================================================

import math

import numpy as np

from . import noise
from .loop import EDGES, Controls, Loop
from .params import AMPLITUDES, BANDS, validate

RATIO_CODES = {4: 0, 5: 1, 6: 2}
SLOPE_SPAN = 5e-12
SETTLE_CYCLES = 300
MEASURE_CYCLES = 40


# ---- lock point -------------------------------------------------------------

def comparison_hz(params):
    return EDGES * params["crystal_hz"]


def _ring(params):
    return Loop(params)


def band_for_ratio(params, ratio):
    """The band that band search picks: the one nearest ratio x 160 MHz at vmid."""
    ring = _ring(params)
    target = math.log(ratio * comparison_hz(params))
    return min(range(BANDS), key=lambda band: abs(math.log(ring.frequency(ring.vbase, band)[0]) - target))


def lock_point(params, ratio, band):
    """(vctrl, vreg_r) at which the ring runs at ratio x 160 MHz."""
    ring = _ring(params)
    target = ratio * comparison_hz(params)
    low, high = ring.grid[0], ring.grid[-1]
    if not ring.frequency(low, band)[0] < target < ring.frequency(high, band)[0]:
        raise ValueError(f"band {band} does not reach {target / 1e6:.0f} MHz within ring.vreg_v")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if ring.frequency(middle, band)[0] < target:
            low = middle
        else:
            high = middle
    vreg = 0.5 * (low + high)
    vctrl = params["vmid"] + (vreg - ring.vbase) / params["regulator"]["dc_gain"]
    return vctrl, vreg


def ring_gain(params, band, vreg, span=5e-3):
    """d ln f / d vreg_r about vreg, as a centred difference."""
    ring = _ring(params)
    high, low = ring.frequency(vreg + span, band)[0], ring.frequency(vreg - span, band)[0]
    return math.log(high / low) / (2 * span)


# ---- pump -------------------------------------------------------------------

def _charge(params, icp, error):
    pump = params["pump"]
    scale = pump["current_a"][icp] / pump["current_a"][pump["charge_code"]]
    return scale * float(np.interp(error, pump["charge_error_s"], pump["charge_c"]))


def static_error(params, icp):
    """fb minus ref at which the pump's charge per comparison cancels the leakage."""
    needed = params["pump"]["leak_a"] / comparison_hz(params)
    errors = params["pump"]["charge_error_s"]
    low, high = errors[0], errors[-1]
    if not _charge(params, icp, low) < needed < _charge(params, icp, high):
        raise ValueError("the charge curve does not cancel the leakage within its range")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if _charge(params, icp, middle) < needed:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def pump_slope(params, icp):
    """Small-signal charge per second of phase error (A) at the static phase error."""
    centre = static_error(params, icp)
    rise = _charge(params, icp, centre + SLOPE_SPAN) - _charge(params, icp, centre - SLOPE_SPAN)
    return rise / (2 * SLOPE_SPAN)


# ---- frequency domain -------------------------------------------------------

def _filter_impedance(params, s):
    r, c1, c2 = (params["filter"][key] for key in ("r", "c1", "c2"))
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def _regulator(params, s):
    regulator = params["regulator"]
    w0 = 2 * math.pi * regulator["f0_hz"]
    zero = regulator.get("zero_hz")
    lead = 1 if zero is None else 1 + s / (2 * math.pi * zero)
    return regulator["dc_gain"] * w0 * w0 * lead / (s * s + 2 * regulator["zeta"] * w0 * s + w0 * w0)


def filter_impedance(params, s):
    """The filter's impedance on vctrl at s (rad/s, complex)."""
    return _filter_impedance(params, s)


def regulator_response(params, s):
    """vreg_r against vctrl at s (rad/s, complex)."""
    return _regulator(params, s)


def path_delay(params):
    """Ring edge to the pump's action: lsring, divider and the PFD's fb path."""
    return params["divider"]["lsring_delay_s"] + params["divider"]["delay_s"] + params["pfd"]["fb_delay_s"]


def loop_constants(params, ratio, icp, band=None):
    """Band, ring gain at the lock point, pump slope and loop delay of the open loop."""
    band = band_for_ratio(params, ratio) if band is None else band
    _, vreg = lock_point(params, ratio, band)
    fcmp = comparison_hz(params)
    return {"band": band, "vreg": vreg, "gain": ring_gain(params, band, vreg), "slope": pump_slope(params, icp),
            "delay": 0.5 / fcmp + path_delay(params), "fcmp": fcmp}


def open_loop(params, ratio, icp, freq, constants=None):
    """Open-loop gain L at freq (Hz or an array), in time units, so the ratio enters through K only.

    The sampling of the PFD is taken as a delay of half the comparison period.
    """
    constants = loop_constants(params, ratio, icp) if constants is None else constants
    s = 2j * math.pi * np.asarray(freq, float)
    return (constants["slope"] * constants["fcmp"] * _filter_impedance(params, s) * _regulator(params, s)
            * constants["gain"] / s * np.exp(-s * constants["delay"]))


def _phase_deg(params, freq, delay):
    """Unwrapped phase of L in degrees."""
    r, c1, c2 = (params["filter"][key] for key in ("r", "c1", "c2"))
    regulator = params["regulator"]
    w = 2 * math.pi * freq
    w0 = 2 * math.pi * regulator["f0_hz"]
    phase = -math.pi + math.atan(w * r * c1) - math.atan(w * r * c1 * c2 / (c1 + c2))
    phase -= math.atan2(2 * regulator["zeta"] * w0 * w, w0 * w0 - w * w)
    if regulator.get("zero_hz") is not None:
        phase += math.atan(freq / regulator["zero_hz"])
    return math.degrees(phase - w * delay)


def crossover_and_margin(params, ratio, icp):
    """(fc in Hz, phase margin in degrees) at the ratio's band and lock point.

    fc is the lowest unity crossing of |L|; the margin is the least over every crossing.
    """
    validate(params)
    constants = loop_constants(params, ratio, icp)
    freqs = np.logspace(4, 9.5, 2201)
    magnitude = np.abs(open_loop(params, ratio, icp, freqs, constants))
    above = magnitude > 1
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if len(changes) == 0:
        raise ValueError("the open loop has no unity crossing between 10 kHz and 3 GHz")
    crossings = []
    for index in changes:
        low, high = math.log(freqs[index]), math.log(freqs[index + 1])
        for _ in range(60):
            middle = 0.5 * (low + high)
            value = abs(open_loop(params, ratio, icp, math.exp(middle), constants)) > 1
            if value == above[index]:
                low = middle
            else:
                high = middle
        crossings.append(math.exp(0.5 * (low + high)))
    margin = min(180 + _phase_deg(params, fc, constants["delay"]) for fc in crossings)
    return crossings[0], margin


# ---- time-domain runs -------------------------------------------------------

def best_codes(params, amplitude):
    """dly and dcc nearest the ideal edges, with the offsets that remove what is left of each step.

    With the offsets applied, the edges lie on the ideal grid plus the fitted residuals.
    """
    quad = params["quad"][amplitude]
    period = 1 / params["crystal_hz"]
    quarter = period / EDGES
    best = None
    for coarse, start in enumerate(quad["dt1_s"]):
        fine = min(max(round((quarter - start) / quad["fine_step_s"]), 0), 255)
        value = start + fine * quad["fine_step_s"]
        if best is None or abs(value - quarter) < abs(best[1] - quarter):
            best = (coarse * 256 + fine, value)
    dcc = min(max(64 + round(-quad["eps_s"] / quad["dcc_step_s"]), 0), 127)
    eps = quad["eps_s"] + (dcc - 64) * quad["dcc_step_s"]
    return best[0], dcc, quarter - best[1], -eps


def locked_loop(params, ratio, icp, amplitude="1.2", band=None, phase_step_s=0.0, vctrl0=None, plate0=None,
                dly=None, dcc=None, ofs=64, first_edge=None):
    """A Loop running at ratio near lock, with its controls; trims at their best unless given."""
    band = band_for_ratio(params, ratio) if band is None else band
    if vctrl0 is None:
        vctrl0, _ = lock_point(params, ratio, band)
    loop = Loop(params, amplitude=amplitude, vctrl0=vctrl0, plate0=plate0)
    if dly is None or dcc is None:
        best_dly, best_dcc, loop.dt1_offset_s, loop.eps_offset_s = best_codes(params, amplitude)
        dly = best_dly if dly is None else dly
        dcc = best_dcc if dcc is None else dcc
    controls = Controls(enable=True, ring_en=True, pump_en=True, preset=False, div_rstb=True, out_en=True,
                        ratio_code=RATIO_CODES[ratio], band=band, icp=icp, dly=dly, dcc=dcc, ofs=ofs)
    loop.start_running(controls, phase_step_s, first_edge)
    return loop, controls


def _output_edges(params, ratio, icp, amplitude, supply_pp_v):
    """Output edges over the last MEASURE_CYCLES crystal cycles after settling."""
    loop, controls = locked_loop(params, ratio, icp, amplitude)
    loop.supply_pp_v = supply_pp_v
    for _ in range(SETTLE_CYCLES):
        loop.step(controls)
    start = loop.time
    loop.output_edges = []
    for _ in range(MEASURE_CYCLES):
        loop.step(controls)
    return np.array(loop.output_edges), start, loop.time


def time_interval_error(edges, start, stop, freq):
    """Edge times less the straight line of the ideal clock fitted to them."""
    index = np.round((edges - edges[0]) * freq)
    if np.any(np.diff(index) != 1):
        raise ValueError("output edges skip or repeat a cycle")
    line = np.polyfit(index, edges, 1)
    return edges - np.polyval(line, index)


def supply_jitter_pp(params, ratio, icp, amplitude):
    """Supply-induced jitter, pk-pk of the output edges, in seconds.

    The run with ripple is compared edge by edge with the same run without it, so only the
    supply's share is counted, not the quadrupler's residual pattern.
    """
    validate(params)
    if amplitude not in AMPLITUDES:
        raise ValueError(f"amplitude must be one of {AMPLITUDES}")
    quiet, _, _ = _output_edges(params, ratio, icp, amplitude, 0.0)
    noisy, _, _ = _output_edges(params, ratio, icp, amplitude, params["supply"]["pp_v"])
    nearest = np.clip(np.searchsorted(quiet, noisy), 1, len(quiet) - 1)
    pick = np.where(np.abs(quiet[nearest] - noisy) < np.abs(quiet[nearest - 1] - noisy), nearest, nearest - 1)
    shift = noisy - quiet[pick]
    spacing = 1 / (ratio * comparison_hz(params))
    inner = (noisy > quiet[0] + spacing) & (noisy < quiet[-1] - spacing)
    if np.count_nonzero(inner) < ratio * EDGES * (MEASURE_CYCLES - 2) or np.max(np.abs(shift[inner])) > spacing / 4:
        raise ValueError("the runs with and without ripple do not pair edge for edge")
    return float(np.ptp(shift[inner]))


# ---- frequency-domain sums --------------------------------------------------

class PeriodicLoop:
    """Periodic steady state of the sampled loop, by harmonic balance over whole crystal cycles.

    Each comparison's charge is an impulse at its time plus the PFD's fb delay, linear in its
    phase error with the pump's slope. offsets[n] is what sources outside the ring add to fb
    minus ref at comparison n, and ring_shift(t) is the ring's own time shift from vreg_r.
    The ring's response to each impulse is summed over the harmonics of the whole span.
    """

    def __init__(self, params, ratio, icp, cycles, offsets, ring_shift=None, harmonics=4000):
        constants = loop_constants(params, ratio, icp)
        self.params, self.constants = params, constants
        self.span = cycles / params["crystal_hz"]
        count = EDGES * cycles
        self.times = np.arange(count) * self.span / count
        self.charge_delay = params["pfd"]["fb_delay_s"]
        divider = params["divider"]["lsring_delay_s"] + params["divider"]["delay_s"]
        self.ring_shift = ring_shift if ring_shift is not None else (lambda t: np.zeros_like(np.asarray(t, float)))

        k = np.concatenate([np.arange(-harmonics, 0), np.arange(1, harmonics + 1)])
        self.s = 2j * math.pi * k / self.span
        self.response = -_filter_impedance(params, self.s) * _regulator(params, self.s) * constants["gain"] / self.s

        # fb minus ref: d_m - slope sum_i M_mi d_i - c = offsets_m + ring shift, with sum d = 0
        lag = self.times[:, None] - divider - self.times[None, :] - self.charge_delay
        moves = (self.response * np.exp(self.s * lag[:, :, None])).sum(axis=2).real / self.span
        system = np.zeros((count + 1, count + 1))
        system[:count, :count] = np.eye(count) - constants["slope"] * moves
        system[:count, count] = -1
        system[count, :count] = 1
        rhs = np.concatenate([np.asarray(offsets, float) + self.ring_shift(self.times - divider), [0.0]])
        self.deviation = np.linalg.solve(system, rhs)[:count]
        charges = constants["slope"] * self.deviation
        self.lines = (charges[None, :] * np.exp(-self.s[:, None] * (self.times + self.charge_delay)[None, :])).sum(axis=1) / self.span

    def ring_time(self, t):
        """Ring edge time shift at each time of t, less a constant."""
        t = np.atleast_1d(np.asarray(t, float))
        weights = self.response * self.lines
        shift = np.concatenate([(weights * np.exp(self.s * part[:, None])).sum(axis=1).real
                                for part in np.array_split(t, max(1, len(t) // 100))])
        return shift + self.ring_shift(t)

    def ring_time_grid(self, points):
        """ring_time at points times evenly spaced over the span from 0, and those times. On that
        grid harmonic k lands on bin k mod points, so one inverse FFT gives the same sum."""
        k = np.rint(self.s.imag * self.span / (2 * math.pi)).astype(int)
        bins = np.zeros(points, complex)
        np.add.at(bins, k % points, self.response * self.lines)
        grid = np.arange(points) * self.span / points
        return np.fft.ifft(bins).real * points + self.ring_shift(grid), grid

    def line(self, freq):
        """Complex amplitude of the ring's time shift at the harmonic freq, from the charges."""
        index = int(np.argmin(np.abs(self.s.imag - 2 * math.pi * freq)))
        return self.response[index] * self.lines[index]


def supply_jitter_sum_pp(params, ratio, icp, amplitude, paths=("ring", "reference", "vdd")):
    """Supply-induced jitter by the harmonic balance of the sampled loop, pk-pk in seconds.

    paths picks the disturbances: ring (vreg_r through the regulator's PSRR), reference (the
    quadrupler's edges, lsref and the PFD) and vdd (lsring, divider and output buffer).
    """
    supply, quad = params["supply"], params["quad"][amplitude]
    ripple_hz, xtal = supply["f_hz"], params["crystal_hz"]
    for candidate in range(1, 65):
        if abs(candidate * ripple_hz / xtal - round(candidate * ripple_hz / xtal)) < 1e-9:
            cycles = candidate
            break
    else:
        raise ValueError("supply.f_hz repeats over no whole number of crystal cycles up to 64")
    amplitude_v = 0.5 * supply["pp_v"]
    omega = 2 * math.pi * ripple_hz
    count = EDGES * cycles
    times = np.arange(count) / (EDGES * xtal)
    ripple = amplitude_v * np.sin(omega * times)

    offsets = np.zeros(count)
    if "reference" in paths:
        reference = np.array([quad["supply_s_per_v"][n % EDGES] for n in range(count)])
        offsets -= (reference + supply["lsref_s_per_v"] + supply["pfd_s_per_v"]) * ripple
    divider = params["divider"]["lsring_delay_s"] + params["divider"]["delay_s"]
    if "vdd" in paths:
        offsets += (supply["lsring_s_per_v"] + supply["div_s_per_v"]) * amplitude_v * np.sin(omega * (times - divider))

    ring_shift = None
    if "ring" in paths:
        magnitude, phase = params["regulator"]["psrr_20mhz"][str(ratio)]
        gain = loop_constants(params, ratio, icp)["gain"]
        # vreg_r moves by a |P| sin(wt + psi), and the ring's edges by -K times its integral
        phasor = gain * amplitude_v * magnitude * np.exp(1j * math.radians(phase)) / omega

        def ring_shift(t):
            return (phasor * np.exp(1j * omega * np.asarray(t, float))).real

    loop = PeriodicLoop(params, ratio, icp, cycles, offsets, ring_shift)
    output, grid = loop.ring_time_grid(4000)
    if "vdd" in paths:
        output = output + (supply["lsring_s_per_v"] + supply["obuf_s_per_v"]) * amplitude_v * np.sin(omega * grid)
    return float(np.ptp(output))


def _dbc(amplitude_s, ratio, params):
    theta = 2 * math.pi * ratio * comparison_hz(params) * amplitude_s
    return -math.inf if theta == 0 else 20 * math.log10(theta / 2)


def spur_40mhz_dbc(params, ratio, icp, amplitude=None):
    """Reference spur at the crystal offset, in dBc, by a DFT of the output edges.

    Without amplitude, the worse of the two crystal amplitudes.
    """
    validate(params)
    if amplitude is None:
        return max(spur_40mhz_dbc(params, ratio, icp, value) for value in AMPLITUDES)
    edges, start, stop = _output_edges(params, ratio, icp, amplitude, 0.0)
    fout = ratio * comparison_hz(params)
    error = time_interval_error(edges, start, stop, fout)
    tone = 2 * np.mean(error * np.exp(-2j * math.pi * params["crystal_hz"] * edges))
    return _dbc(abs(tone), ratio, params)


def spur_40mhz_sum_dbc(params, ratio, icp, amplitude=None, harmonics=4000):
    """The same spur from the harmonic balance of the sampled loop over one crystal cycle."""
    if amplitude is None:
        return max(spur_40mhz_sum_dbc(params, ratio, icp, value, harmonics) for value in AMPLITUDES)
    residual = np.array(params["quad"][amplitude]["residual_s"])
    loop = PeriodicLoop(params, ratio, icp, 1, -residual, harmonics=harmonics)
    return _dbc(2 * abs(loop.line(params["crystal_hz"])), ratio, params)


def step_response(params, ratio, icp, step_s, cycles, band=None, amplitude="1.2", vctrl0=None, plate0=None,
                  dly=None, dcc=None, ofs=64, first_edge=None, pump_after_first_fb=True):
    """fb minus ref at each reference edge from the first comparison after a phase step.

    The run starts with fb step_s late at the first reference edge (of index first_edge, or the
    next one) and, as in the transistor run, the pump is enabled only after the first fb edge,
    so the first comparison delivers no charge. Returns 4 x cycles values, nan where an edge
    had no comparison.
    """
    validate(params)
    if cycles < 1:
        raise ValueError("step_response needs one or more cycles")
    loop, controls = locked_loop(params, ratio, icp, amplitude, band, step_s, vctrl0, plate0, dly, dcc, ofs,
                                 first_edge)
    loop.pump_hold = pump_after_first_fb
    loop.trace = []
    for _ in range(cycles + 1):
        loop.step(controls)
    first = loop.first_reference
    spacing = loop.spacing
    errors = np.full(EDGES * cycles, np.nan)
    for _, _, ref, fb, _, _ in loop.trace:
        slot = int(round((ref - first) / spacing))
        if 0 <= slot < len(errors):
            errors[slot] = fb - ref
    return errors


def agreement_pct(model_errors, transistor_errors, step_s):
    """Largest gap between two phase-error transients at the reference edges, in % of the step."""
    model_errors = np.asarray(model_errors, float)
    transistor_errors = np.asarray(transistor_errors, float)
    if model_errors.ndim != 1 or model_errors.shape != transistor_errors.shape or len(model_errors) == 0:
        raise ValueError("the two transients must be equal-length lists of phase errors")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(transistor_errors))):
        raise ValueError("a transient has a missing comparison")
    if not math.isfinite(step_s) or step_s == 0:
        raise ValueError("the step must be a nonzero time")
    return float(100 * np.max(np.abs(model_errors - transistor_errors)) / abs(step_s))


def jitter_rms(params, ratio, icp, sources, band=noise.BAND):
    """Random jitter at the output over band, an estimate from the measured noise sources.

    sources maps each name of noise.SOURCES to its list of noise.Part. Each part reaches the
    output through the loop at the ratio's band and lock point with pump code icp. Returns the
    rms of each source and their root-sum-square in s, and the output densities in dBc/Hz."""
    validate(params)
    transfers = noise.model_transfers(params, ratio, icp)
    return noise.jitter(sources, transfers, ratio * comparison_hz(params), band)
