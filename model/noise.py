# ============================================================================
# noise.py  Random jitter from the noise sources through the loop
# ============================================================================

import math

import numpy as np

BAND = (1e4, 40e6)
GRID_PER_DECADE = 200
SOURCES = ("ring", "regulator", "reference", "pump", "divider", "crystal")
SHAPES = ("low_pass", "high_pass", "vctrl", "direct")

# Crystal at 40 MHz, from the architecture's model section
CRYSTAL_AT_10K_DBC = -150.0
CRYSTAL_FLOOR_DBC = -160.0


class NoiseError(ValueError):
    pass


# ============================================================================
# spectra
# ============================================================================

def band_grid(band=BAND, per_decade=GRID_PER_DECADE):
    low, high = band
    count = int(math.ceil(math.log10(high / low) * per_decade)) + 1
    return np.geomspace(low, high, count)


def checked(freq, psd, name):
    """freq and psd as arrays, rising and positive, or NoiseError naming the source."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    if freq.ndim != 1 or freq.shape != psd.shape or len(freq) < 2:
        raise NoiseError(f"{name}: a spectrum needs two or more frequencies with one density each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise NoiseError(f"{name}: a frequency or density is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0) or np.any(psd < 0):
        raise NoiseError(f"{name}: frequencies must rise from above zero and densities must not be negative")
    return freq, psd


def resample(freq, psd, onto, name):
    """psd on the frequencies onto, linear in log-log between points; onto must lie inside freq."""
    freq, psd = checked(freq, psd, name)
    onto = np.asarray(onto, float)
    if onto[0] < freq[0] * (1 - 1e-9) or onto[-1] > freq[-1] * (1 + 1e-9):
        raise NoiseError(f"{name}: the spectrum covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, "
                         f"not {onto[0]:.3g} to {onto[-1]:.3g} Hz")
    floor = np.max(psd) * 1e-30 + 1e-300
    return np.exp(np.interp(np.log(onto), np.log(freq), np.log(np.maximum(psd, floor))))


def integrate(freq, psd, low=None, high=None):
    """Integral of a density over [low, high], each segment a power law through its ends."""
    freq, psd = checked(freq, psd, "integrand")
    low = freq[0] if low is None else low
    high = freq[-1] if high is None else high
    if not freq[0] * (1 - 1e-9) <= low < high <= freq[-1] * (1 + 1e-9):
        raise NoiseError(f"the limits {low:.3g} to {high:.3g} Hz lie outside the spectrum")
    inside = (freq > low) & (freq < high)
    points = np.concatenate([[low], freq[inside], [high]])
    values = resample(freq, psd, points, "integrand")
    f0, f1, s0, s1 = points[:-1], points[1:], values[:-1], values[1:]
    total = 0.0
    for a, b, sa, sb in zip(f0, f1, s0, s1):
        if sa <= 0 or sb <= 0:
            total += 0.5 * (sa + sb) * (b - a)
            continue
        slope = math.log(sb / sa) / math.log(b / a)
        if abs(slope + 1) < 1e-9:
            total += sa * a * math.log(b / a)
        else:
            total += sa * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return total


def fold(freq, psd, rate, onto):
    """One-sided density of a quantity sampled at rate, on onto (below rate / 2): every alias of
    psd above rate / 2 lands on its image, so the folded density integrates to the same power."""
    freq, psd = checked(freq, psd, "folded spectrum")
    onto = np.asarray(onto, float)
    if onto[-1] > rate / 2:
        raise NoiseError(f"folding at {rate:.4g} Hz reaches only {rate / 2:.4g} Hz")
    images = [onto]
    for index in range(1, int(math.ceil(freq[-1] / rate)) + 2):
        images += [index * rate - onto, index * rate + onto]
    total = np.zeros(len(onto))
    for image in images:
        keep = (image >= freq[0]) & (image <= freq[-1])
        if np.any(keep):
            total[keep] += resample(freq, psd, image[keep], "folded spectrum")
    return total


def sampled(freq, psd, period, comparison, transitions, onto):
    """One-sided density of the comparisons' time error that a noise n(t) makes, on onto.

    n has the one-sided density psd and is sampled once a period at each transition (tau, edges):
    the sample at tau + c T shifts every edge of cycle c whose time within the cycle is in edges.
    Each comparison weighs its edge by comparison (s), so that a steady error e reads as e. With
    G_j(f) = comparison sum_k exp(-j 2 pi f t_k), the cyclostationary mean density is

        S(f) = (1/T^2) sum_m S_n(f - m/T) |sum_j G_j(f) exp(j 2 pi (f - m/T) tau_j)|^2

    (two-sided), doubled to one side. A noise slower than the period moves every edge that its
    transitions shift together, and a white one adds its variance once per sample. Below the
    spectrum's lowest frequency the density is taken as flat, and above its highest as zero."""
    freq, psd = checked(freq, psd, "sampled spectrum")
    onto = np.asarray(onto, float)
    if not transitions or period <= 0 or comparison <= 0:
        raise NoiseError("a sampled noise needs a period, a comparison and one or more transitions")
    images = np.arange(-int(math.ceil(freq[-1] * period)) - 1, int(math.ceil(freq[-1] * period)) + 2)
    shifted = onto[None, :] - images[:, None] / period
    inside = np.abs(shifted) <= freq[-1]
    level = np.zeros(shifted.shape)
    level[inside] = resample(freq, psd, np.clip(np.abs(shifted[inside]), freq[0], None), "sampled spectrum") / 2
    total = np.zeros(shifted.shape, complex)
    for tau, edges in transitions:
        gain = comparison * np.sum(np.exp(-2j * math.pi * onto[:, None] * np.asarray(edges, float)[None, :]), axis=1)
        total += gain[None, :] * np.exp(2j * math.pi * shifted * tau)
    return 2 * np.sum(level * np.abs(total) ** 2, axis=0) / period ** 2


def crystal_dbc(freq, at_10k=CRYSTAL_AT_10K_DBC, floor=CRYSTAL_FLOOR_DBC):
    """The crystal's phase noise in dBc/Hz: 1/f^2 from its value at 10 kHz down to the floor."""
    freq = np.asarray(freq, float)
    return np.maximum(at_10k - 20 * np.log10(freq / 1e4), floor)


def dbc_to_phase(dbc):
    """Single-sideband dBc/Hz to the one-sided phase density in rad^2/Hz."""
    return 2 * 10 ** (np.asarray(dbc, float) / 10)


def phase_to_dbc(phase):
    return 10 * np.log10(np.asarray(phase, float) / 2)


def phase_to_time(phase, carrier):
    return np.asarray(phase, float) / (2 * math.pi * carrier) ** 2


def time_to_phase(time, carrier):
    return np.asarray(time, float) * (2 * math.pi * carrier) ** 2


# ============================================================================
# loop transfers
# ============================================================================

class Transfers:
    """The loop's transfers to the output's time error, each a function of frequency (Hz).

    open_loop is L in time units; vctrl_to_time is the forward path from vctrl to the ring's
    time shift (the regulator and the ring's gain over s). A source at the reference side sees
    L / (1 + L), one inside the loop after the pump sees 1 / (1 + L), a voltage on vctrl sees
    the forward path over 1 + L, and one after the loop sees nothing."""

    def __init__(self, open_loop, vctrl_to_time):
        self.open_loop = open_loop
        self.vctrl_to_time = vctrl_to_time

    def magnitude(self, shape, freq):
        loop = np.asarray(self.open_loop(freq), complex)
        if shape == "low_pass":
            gain = loop / (1 + loop)
        elif shape == "high_pass":
            gain = 1 / (1 + loop)
        elif shape == "vctrl":
            gain = np.asarray(self.vctrl_to_time(freq), complex) / (1 + loop)
        elif shape == "direct":
            gain = np.ones(len(np.atleast_1d(freq)))
        else:
            raise NoiseError(f"unknown shaping {shape!r}; one of {', '.join(SHAPES)}")
        magnitude = np.abs(gain) ** 2
        if not np.all(np.isfinite(magnitude)):
            raise NoiseError(f"the {shape} transfer is not finite")
        return magnitude


def model_transfers(params, ratio, icp, constants=None):
    """Transfers of the fitted loop at one ratio and pump code."""
    from . import analysis
    constants = analysis.loop_constants(params, ratio, icp) if constants is None else constants

    def open_loop(freq):
        return analysis.open_loop(params, ratio, icp, freq, constants)

    def vctrl_to_time(freq):
        s = 2j * math.pi * np.asarray(freq, float)
        return analysis.regulator_response(params, s) * constants["gain"] / s * np.exp(-s * constants["delay"])

    return Transfers(open_loop, vctrl_to_time)


# ============================================================================
# sources and the sum
# ============================================================================

class Part:
    """One noise density on its way to the output: its frequencies, its density in s^2/Hz of
    time error (or V^2/Hz on vctrl for the vctrl shaping) where it enters, and its shaping."""

    def __init__(self, freq, density, shape, label=""):
        if shape not in SHAPES:
            raise NoiseError(f"unknown shaping {shape!r}; one of {', '.join(SHAPES)}")
        self.freq, self.density, self.shape, self.label = freq, density, shape, label


def output_density(parts, transfers, grid, name):
    """Sum of the parts' densities at the output, s^2/Hz, on grid."""
    if not parts:
        raise NoiseError(f"{name}: no spectrum")
    total = np.zeros(len(grid))
    for part in parts:
        total += resample(part.freq, part.density, grid, f"{name} {part.label}".strip()) \
                 * transfers.magnitude(part.shape, grid)
    return total


def part_jitter(part, transfers, band=BAND):
    """rms jitter (s) at the output of one part over band."""
    grid = band_grid(band)
    return math.sqrt(integrate(grid, output_density([part], transfers, grid, part.label), *band))


def jitter(sources, transfers, carrier, band=BAND):
    """rms jitter in s of each source and of their root-sum-square over band, and each source's
    output density as dBc/Hz at carrier. sources maps each name of SOURCES to its parts."""
    missing = [name for name in SOURCES if name not in sources]
    unknown = [name for name in sources if name not in SOURCES]
    if missing or unknown:
        raise NoiseError(f"sources missing: {', '.join(missing) or 'none'}; unknown: {', '.join(unknown) or 'none'}")
    grid = band_grid(band)
    each, curves = {}, {}
    for name in SOURCES:
        density = output_density(sources[name], transfers, grid, name)
        each[name] = math.sqrt(integrate(grid, density, *band))
        curves[name] = density
    total = math.sqrt(sum(value ** 2 for value in each.values()))
    curves["total"] = sum(curves[name] for name in SOURCES)
    dbc = {name: phase_to_dbc(np.maximum(time_to_phase(value, carrier), 1e-300)) for name, value in curves.items()}
    return {"total_s": total, "each_s": each, "freq": grid, "dbc": dbc}


# ============================================================================
# the measured sources as parts
# ============================================================================

def ring_parts(a2, a3, f_osc, band=BAND):
    """The free-running ring's phase density a2/f^2 + a3/f^3 as time error, high-passed."""
    for value, name in ((a2, "a2"), (a3, "a3"), (f_osc, "f_osc")):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise NoiseError(f"ring: {name} must be a finite number of zero or more, not {value!r}")
    if f_osc <= 0:
        raise NoiseError("ring: the oscillation frequency must be positive")
    freq = band_grid(band, 20)
    phase = a2 / freq ** 2 + a3 / freq ** 3
    return [Part(freq, phase_to_time(phase, f_osc), "high_pass", "ring")]


def regulator_parts(psd, hz_per_v, f_osc):
    """vreg_r's noise (pairs of Hz and V^2/Hz) through the ring's gain as time error, high-passed."""
    table = np.asarray(psd, float)
    if table.ndim != 2 or table.shape[1] != 2:
        raise NoiseError("regulator: the spectrum must be pairs of frequency and density")
    if not math.isfinite(hz_per_v) or hz_per_v <= 0 or not math.isfinite(f_osc) or f_osc <= 0:
        raise NoiseError("regulator: the ring's gain and frequency must be positive")
    freq, density = checked(table[:, 0], table[:, 1], "regulator")
    phase = hz_per_v ** 2 * density / freq ** 2
    return [Part(freq, phase_to_time(phase, f_osc), "high_pass", "regulator")]


def crystal_parts(crystal_hz, band=BAND):
    freq = band_grid(band, 20)
    return [Part(freq, phase_to_time(dbc_to_phase(crystal_dbc(freq)), crystal_hz), "low_pass", "crystal")]
