#!/usr/bin/env python3
# ============================================================================
# fit.py  Per-corner fit of the edge-by-edge model
# ============================================================================

import argparse
import cmath
import json
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import corner  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
CRYSTAL = measure.CRYSTAL
FREF = corner.FREF
RATIOS = corner.RATIOS
VMID = corner.VMID
BANDS = corner.BANDS
GRID = (0.75, 0.95, 1.05, 1.15, 1.25, 1.35)
RIPPLE_HZ = 20e6
RIPPLE_PP = 0.05
SUPPLY_OHMS = 1.0
AMPLITUDES = ("0.4", "1.2")


class FitError(RuntimeError):
    pass


# ============================================================================
# measurements
# ============================================================================

def fit_filter(freq, admittance):
    """R, C1 and C2 of a series R-C1 branch beside C2, from the admittance at each frequency.

    For a trial C2 the branch's impedance 1/(Y - jwC2) is R + 1/(jwC1), so R and C1 follow by
    least squares; C2 is the trial with the smallest relative error in Y."""
    freq, admittance = np.asarray(freq, float), np.asarray(admittance, complex)
    if freq.shape != admittance.shape or len(freq) < 4 or np.any(freq <= 0):
        raise measure.MeasureError("the filter fit needs four or more frequencies with one admittance each")
    if not np.all(np.isfinite(admittance)):
        raise measure.MeasureError("an admittance of the filter is not finite")
    omega = 2 * np.pi * freq

    def solve(c2):
        branch = 1 / (admittance - 1j * omega * c2)
        r = float(np.mean(branch.real))
        inverse_c1 = float(np.mean(-branch.imag * omega))
        if r <= 0 or inverse_c1 <= 0:
            return math.inf, r, math.inf
        model = 1j * omega * c2 + 1 / (r + 1 / (1j * omega / inverse_c1))
        error = float(np.sum(np.abs(model / admittance - 1) ** 2))
        return error, r, 1 / inverse_c1

    top = float(np.max(admittance.imag / omega))
    trials = np.linspace(0, top, 401)
    errors = [solve(c2)[0] for c2 in trials]
    best = int(np.argmin(errors))
    low, high = trials[max(best - 1, 0)], trials[min(best + 1, len(trials) - 1)]
    for _ in range(60):
        first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
        if solve(first)[0] < solve(second)[0]:
            high = second
        else:
            low = first
    c2 = (low + high) / 2
    error, r, c1 = solve(c2)
    if not math.isfinite(error) or error / len(freq) > 1e-3:
        raise measure.MeasureError(f"the filter's admittance does not fit R, C1 and C2 (error {error:.3g})")
    return r, c1, c2


def cycle_means(time, value, edges):
    """Mean of value over each interval between consecutive edges, and the interval's middle."""
    time, value, edges = np.asarray(time, float), np.asarray(value, float), np.asarray(edges, float)
    if len(edges) < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise measure.MeasureError("cycle means need two or more edges inside the waveform")
    integral = np.concatenate([[0], np.cumsum((value[1:] + value[:-1]) / 2 * np.diff(time))])
    at_edges = np.interp(edges, time, integral)
    return (edges[1:] + edges[:-1]) / 2, np.diff(at_edges) / np.diff(edges)


def second_order_step(t, f0, zeta):
    """Unit step response of w0^2 / (s^2 + 2 zeta w0 s + w0^2), zero before t = 0."""
    t = np.asarray(t, float)
    omega = 2 * np.pi * f0
    if abs(zeta - 1) < 1e-4:
        zeta = 1 + 1e-4
    root = cmath.sqrt(zeta * zeta - 1)
    p1, p2 = omega * (-zeta + root), omega * (-zeta - root)
    positive = np.clip(t, 0, None)
    response = 1 - (p2 * np.exp(p1 * positive) - p1 * np.exp(p2 * positive)) / (p2 - p1)
    return np.where(t > 0, response.real, 0.0)


def fit_step(centers, means, bounds, step_time, step):
    """dc gain, f0 and zeta of a second-order response from cycle means after an input step.

    centers and means come from cycle_means, and bounds holds the edges that close each cycle, so
    the model is averaged over the same cycles as the waveform."""
    centers, means, bounds = np.asarray(centers, float), np.asarray(means, float), np.asarray(bounds, float)
    if len(bounds) != len(means) + 1 or len(means) < 8 or step == 0:
        raise measure.MeasureError("the step fit needs eight or more cycles and a step")
    before = centers < step_time
    if np.count_nonzero(before) < 2 or np.count_nonzero(~before) < 6:
        raise measure.MeasureError("the step fit needs cycles both before and after the step")
    fine = (np.arange(16) + 0.5) / 16
    points = bounds[:-1, None] + np.diff(bounds)[:, None] * fine[None, :]

    def shape(f0, zeta):
        return second_order_step(points - step_time, f0, zeta).mean(axis=1)

    def solve(f0, zeta):
        design = np.column_stack([np.ones(len(means)), shape(f0, zeta)])
        coefficients, *_ = np.linalg.lstsq(design, means, rcond=None)
        return float(np.sum((design @ coefficients - means) ** 2)), coefficients

    grid = [(f0, zeta) for f0 in np.geomspace(3e6, 1e9, 61) for zeta in np.linspace(0.1, 3, 59)]
    f0, zeta = min(grid, key=lambda point: solve(*point)[0])
    scale = [0.1, 0.05]
    for _ in range(40):
        improved = False
        for log_f, dz in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            trial = (f0 * math.exp(log_f * scale[0]), max(zeta + dz * scale[1], 0.02))
            if solve(*trial)[0] < solve(f0, zeta)[0]:
                f0, zeta, improved = trial[0], trial[1], True
        if not improved:
            scale = [value / 2 for value in scale]
    error, (offset, height) = solve(f0, zeta)
    spread = float(np.sqrt(error / len(means)))
    if spread > 0.1 * abs(height):
        raise measure.MeasureError(f"the response does not fit a second-order step (rms error {spread:.3g})")
    return {"dc_gain": float(height / step), "f0_hz": float(f0), "zeta": float(zeta), "offset": float(offset),
            "rms": spread}


def ripple_phasor(times, values, freq):
    """Complex amplitude A of values = a + b t + Re(A exp(j w t)), by least squares."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.shape != values.shape or len(times) < 5 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a ripple fit needs five or more finite samples")
    omega = 2 * np.pi * freq
    if omega * (times.max() - times.min()) < np.pi:
        raise measure.MeasureError("a ripple fit needs at least half a ripple cycle")
    middle = times.mean()
    design = np.column_stack([np.ones(len(times)), times - middle, np.cos(omega * times), np.sin(omega * times)])
    (_, _, a, b), *_ = np.linalg.lstsq(design, values, rcond=None)
    return complex(a, -b)


def waveform_phasor(time, value, freq, start, cycles):
    """ripple_phasor of a waveform over whole ripple cycles from start, on an even grid."""
    stop = start + cycles / freq
    if start < time[0] or stop > time[-1] + 1e-15:
        raise measure.MeasureError(f"the waveform ends before {cycles} ripple cycles from {start * 1e9:.2f} ns")
    grid = np.linspace(start, stop, 64 * cycles, endpoint=False)
    return ripple_phasor(grid, np.interp(grid, time, value), freq)


def signed_gain(ratio):
    """A complex gain as a magnitude that takes the sign of its real part."""
    return abs(ratio) * (1 if ratio.real >= 0 else -1)


def edge_delays(source, target, longest):
    """(source time, delay) for each source edge with a target edge within longest after it."""
    source, target = np.asarray(source, float), np.asarray(target, float)
    if len(source) == 0 or len(target) == 0:
        raise measure.MeasureError("delays need edges on both nodes")
    index = np.searchsorted(target, source, side="right")
    inside = index < len(target)
    delay = np.full(len(source), np.inf)
    delay[inside] = target[index[inside]] - source[inside]
    keep = delay <= longest
    if not np.any(keep):
        raise measure.MeasureError("no target edge follows a source edge within the window")
    return np.column_stack([source[keep], delay[keep]])


def window_integrals(time, value, starts, stops):
    """Integral of value over each window [start, stop), trapezoidal with interpolated ends."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    integral = np.concatenate([[0], np.cumsum((value[1:] + value[:-1]) / 2 * np.diff(time))])
    starts, stops = np.asarray(starts, float), np.asarray(stops, float)
    if np.any(starts < time[0]) or np.any(stops > time[-1]) or np.any(stops <= starts):
        raise measure.MeasureError("an integration window lies outside the waveform")
    return np.interp(stops, time, integral) - np.interp(starts, time, integral)


def start_time(fb_edges, enable, least=3, period=CRYSTAL, cycles=16):
    """From enable to the end of the first crystal cycle (counted from enable) with least fb edges."""
    fb_edges = np.asarray(fb_edges, float)
    for cycle in range(cycles):
        begin = enable + cycle * period
        if np.count_nonzero((fb_edges >= begin) & (fb_edges < begin + period)) >= least:
            return (cycle + 1) * period
    raise measure.MeasureError(f"no crystal cycle within {cycles} holds {least} fb edges")


def lock_point(levels, freqs, target):
    """The level at which ln f, linear between measured levels, reaches target."""
    levels, freqs = np.asarray(levels, float), np.asarray(freqs, float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0) or np.any(freqs <= 0):
        raise measure.MeasureError("a lock point needs two or more ascending levels with positive frequencies")
    logs = np.log(freqs)
    if np.any(np.diff(logs) <= 0):
        raise measure.MeasureError("the frequency does not rise with the level")
    if not logs[0] <= math.log(target) <= logs[-1]:
        raise measure.MeasureError(f"{target / 1e6:g} MHz lies outside {freqs[0] / 1e6:.4g} to {freqs[-1] / 1e6:.4g} MHz")
    return float(np.interp(math.log(target), logs, levels))


def onto_grid(levels, values, grid, reach=0.03):
    """values (linear between levels) at each grid point; beyond the ends by at most reach, extended."""
    levels, values, grid = np.asarray(levels, float), np.asarray(values, float), np.asarray(grid, float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("grid interpolation needs two or more ascending levels")
    if grid[0] < levels[0] - reach or grid[-1] > levels[-1] + reach:
        raise measure.MeasureError(f"the grid {grid[0]:g} to {grid[-1]:g} V reaches past the levels "
                                   f"{levels[0]:.3f} to {levels[-1]:.3f} V")
    inside = np.interp(grid, levels, values)
    low = values[0] + (grid - levels[0]) * (values[1] - values[0]) / (levels[1] - levels[0])
    high = values[-1] + (grid - levels[-1]) * (values[-1] - values[-2]) / (levels[-1] - levels[-2])
    return np.where(grid < levels[0], low, np.where(grid > levels[-1], high, inside))


def edge_sensitivity(phasors, times, values=None, groups=None):
    """Complex shift per volt of supply ripple for each of four edges, over crystal cycles.

    phasors holds each cycle's supply ripple as a complex amplitude, times the cycle's four edge
    times, and values what moves (the edge times themselves unless given, or each edge's time
    from the start of its cycle, or a delay). Each
    column is fitted as base + Re(S V exp(j w t)), with one base for each group of cycles (one
    group unless given), so a steady shift that the ripple leaves on the edges stays out of S."""
    phasors = np.asarray(phasors, complex)
    times = np.asarray(times, float)
    values = times if values is None else np.asarray(values, float)
    groups = np.zeros(len(phasors), int) if groups is None else np.asarray(groups)
    labels = sorted(set(groups.tolist()))
    if times.shape != (len(phasors), measure.EDGES) or values.shape != times.shape or len(groups) != len(phasors):
        raise measure.MeasureError("edge sensitivity needs four edges and one phasor for every cycle")
    if len(phasors) < len(labels) + 2:
        raise measure.MeasureError("edge sensitivity needs two more cycles than groups")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values)) and np.all(np.isfinite(phasors))):
        raise measure.MeasureError("an edge time, value or phasor is not finite")
    omega = 2 * np.pi * RIPPLE_HZ
    gains = []
    for index in range(measure.EDGES):
        rotation = phasors * np.exp(1j * omega * times[:, index])
        design = np.column_stack([*(groups == label for label in labels), rotation.real, -rotation.imag])
        if np.linalg.matrix_rank(design) < design.shape[1]:
            raise measure.MeasureError("the ripple phases do not separate the two parts of the sensitivity")
        solution, *_ = np.linalg.lstsq(design.astype(float), values[:, index], rcond=None)
        gains.append(complex(solution[-2], solution[-1]))
    return gains


class Bisection:
    """Threshold of a decision that reads 1 below it and 0 above, by halving a bracket."""

    def __init__(self, low, high, resolution):
        if not low < high or resolution <= 0:
            raise measure.MeasureError("a bisection needs a bracket and a resolution")
        self.low, self.high, self.resolution = low, high, resolution
        self.checked = {"low": None, "high": None}

    def probe(self):
        """The next value to try, or None when the bracket is narrower than the resolution."""
        if self.checked["low"] is None:
            return self.low
        if self.checked["high"] is None:
            return self.high
        if self.high - self.low <= self.resolution:
            return None
        return (self.low + self.high) / 2

    def record(self, value, decision):
        if self.checked["low"] is None:
            if not decision:
                raise measure.MeasureError(f"the decision reads 0 already at the bracket's low end {value:.4g}")
            self.checked["low"] = True
        elif self.checked["high"] is None:
            if decision:
                raise measure.MeasureError(f"the decision reads 1 still at the bracket's high end {value:.4g}")
            self.checked["high"] = True
        elif decision:
            self.low = value
        else:
            self.high = value

    def threshold(self):
        if self.probe() is not None:
            raise measure.MeasureError("the bisection has not finished")
        return (self.low + self.high) / 2


def best_codes(base, per_fine, per_dcc, fine, dcc, reach=24):
    """Codes with fine within reach of fine, and any dcc, whose edges, linear in both codes, lie
    closest to their mean grid; and that worst offset.

    base holds the edge offsets at (fine, dcc); per_fine and per_dcc each edge's move per code."""
    base, per_fine, per_dcc = (np.asarray(value, float) for value in (base, per_fine, per_dcc))
    if base.shape != (measure.EDGES,) or per_fine.shape != base.shape or per_dcc.shape != base.shape:
        raise measure.MeasureError("best codes need four offsets and four moves per code")
    if not (np.all(np.isfinite(base)) and np.all(np.isfinite(per_fine)) and np.all(np.isfinite(per_dcc))):
        raise measure.MeasureError("best codes need finite offsets and moves")
    fines = np.arange(max(fine - reach, 0), min(fine + reach, 255) + 1)
    dccs = np.arange(128)
    edges = (base[None, None, :] + per_fine[None, None, :] * (fines - fine)[:, None, None]
             + per_dcc[None, None, :] * (dccs - dcc)[None, :, None])
    worst = np.max(np.abs(edges - edges.mean(axis=2, keepdims=True)), axis=2)
    row, column = np.unravel_index(np.argmin(worst), worst.shape)
    return int(fines[row]), int(dccs[column]), float(worst[row, column])


# ============================================================================
# netlist helpers
# ============================================================================

def bias_lines(enable="en", suffix="", vdd="vdd", used=("ib_cp", "ib_ldor")):
    """The bias cell, with a diode load on every output that the deck leaves unused."""
    nets = {net: f"{net}{suffix}" for net in ("ib_cp", "ib_ldor", "ib_ldoq", "ib_dly", "ib_dcc", "vref_q")}
    lines = [f"Xbias{suffix} {enable} {nets['ib_cp']} {nets['ib_ldor']} {nets['ib_ldoq']} {nets['ib_dly']} "
             f"{nets['ib_dcc']} {nets['vref_q']} {vdd} 0 bias"]
    for line in corner.bias_loads().split("\n"):
        net = line.split()[1]
        if net not in used:
            lines.append(line.replace(net, f"{net}{suffix}"))
    return lines


def run_values(body, folder, name, where, expected):
    """Run a deck and return the named values that it prints; a missing one fails."""
    text = spice.run("\n".join(body), folder, name, where)
    found = spice.values(text)
    missing = [key for key in expected if key.lower() not in found]
    if missing or spice.failed(text):
        raise FitError(f"{name}: no value for {', '.join(missing or spice.failed(text))}")
    return {key: found[key.lower()] for key in expected}


def echo(name, expression):
    return [f"let result = {expression}", f'echo "{name} = $&result"']


# ============================================================================
# pump and filter
# ============================================================================

AC_RANGE = (1e5, 2e8)
# The pump's legs are binary weighted, so its current is an offset plus one weight per bit. The
# codes below fit that within 0.09 % at tt, ss and ff; code 15 comes last, where the leakage is read.
PUMP_CODES = (0, 1, 2, 4, 7, 8, 15)
PUMP_FIT_LIMIT = 3e-3


def code_fit(codes, values, bits=4, limit=PUMP_FIT_LIMIT):
    """Values at every code of a binary-weighted DAC, as an offset plus one weight per bit fitted
    to the measured codes, which keep their own values. A measured value more than limit
    (relative) from the fit fails."""
    codes, values = np.asarray(codes), np.asarray(values, float)
    top = 1 << bits
    if (codes.shape != values.shape or len(set(codes.tolist())) != len(codes) or len(codes) < bits + 2
            or np.any(codes < 0) or np.any(codes >= top) or not np.all(np.isfinite(values)) or np.any(values <= 0)):
        raise measure.MeasureError(f"a code fit needs {bits + 2} or more distinct codes with positive values")

    def design(points):
        return np.column_stack([np.ones(len(points))] + [(points >> bit) & 1 for bit in range(bits)])

    if np.linalg.matrix_rank(design(codes)) < bits + 1:
        raise measure.MeasureError("the measured codes do not set every bit's weight")
    weights, *_ = np.linalg.lstsq(design(codes), values, rcond=None)
    straying = np.max(np.abs(design(codes) @ weights / values - 1))
    if straying > limit:
        raise measure.MeasureError(f"a measured code lies {straying * 100:.2g} % from the per-bit fit")
    every = design(np.arange(top)) @ weights
    every[codes] = values
    return every


def preset_levels(where, folder):
    """vctrl with preset held, into the filter, at lvl 00, 01 and 10."""
    vdd = where["vdd"]
    body = [
        f"Vdd vdd 0 {vdd:g}",
        f"Ven en 0 {vdd:g}",
        *bias_lines(used=("ib_cp",)),
        "Vlvl0 lvl0 0 0",
        "Vlvl1 lvl1 0 0",
        "Xcp 0 vdd 0 vdd 0 0 0 0 0 vdd lvl0 lvl1 vctrl ib_cp vdd 0 cp",
        "Xlpf vctrl 0 lpf",
        "Xldo en vctrl vreg ib_ldor vdd 0 ldo",
        ".options klu",
        ".control",
        "op",
        *echo("level00", "v(vctrl)"),
        f"alter Vlvl0 dc = {vdd:g}",
        "op",
        *echo("level01", "v(vctrl)"),
        "alter Vlvl0 dc = 0",
        f"alter Vlvl1 dc = {vdd:g}",
        "op",
        *echo("level10", "v(vctrl)"),
        ".endc",
    ]
    found = run_values(body, folder, "preset", where, ["level00", "level01", "level10"])
    levels = [found[name] for name in ("level00", "level01", "level10")]
    if not levels[1] < levels[0] < levels[2]:
        raise FitError(f"the preset levels {levels} do not fall in the order vmid - 0.1, vmid, vmid + 0.1 V")
    return levels


def pump_and_filter(where, folder):
    """Pump current per code, up and down at the preset level, leakage at the top code, the three
    preset levels, and the filter by AC, alone and as it sits on vctrl."""
    vdd = where["vdd"]
    levels = preset_levels(where, folder)
    body = [
        "* ---- supply and bias ----",
        f"Vdd vdd 0 {vdd:g}",
        f"Ven en 0 {vdd:g}",
        *bias_lines(used=("ib_cp", "ib_ldor")),
        "* ---- pump under static test, with the filter and the regulator's input on vctrl ----",
        "Vup up 0 0",
        f"Vupb upb 0 {vdd:g}",
        "Vdn dn 0 0",
        f"Vdnb dnb 0 {vdd:g}",
        corner.code_sources(corner.bits("icp", 0, 4), vdd),
        f"Vpump pump_en 0 {vdd:g}",
        "Vpreset preset 0 0",
        "Xcp up upb dn dnb icp0 icp1 icp2 icp3 pump_en preset 0 0 vctrl ib_cp vdd 0 cp",
        f"Vhold vctrl 0 dc {levels[0]:.6g} ac 1",
        "Xlpf vctrl 0 lpf",
        "Xldo en vctrl vreg ib_ldor vdd 0 ldo",
        "Vband band 0 0",
        "Xring band band band osc vreg 0 ring",
        "* ---- filter alone ----",
        f"Vfilter alone 0 dc {levels[0]:.6g} ac 1",
        "Xalone alone 0 lpf",
        ".options klu",
        ".control",
    ]
    for code in PUMP_CODES:
        body += [f"alter V{name} dc = {vdd * level:g}" for name, level in corner.bits("icp", code, 4).items()]
        body += [f"alter Vup dc = {vdd:g}", "alter Vupb dc = 0", "op", *echo(f"up{code}", "i(vhold)"),
                 "alter Vup dc = 0", f"alter Vupb dc = {vdd:g}",
                 f"alter Vdn dc = {vdd:g}", "alter Vdnb dc = 0", "op", *echo(f"down{code}", "-i(vhold)"),
                 "alter Vdn dc = 0", f"alter Vdnb dc = {vdd:g}"]
    body += [
        "op",
        *echo("leak", "i(vhold)"),
        f"ac dec 10 {AC_RANGE[0]:g} {AC_RANGE[1]:g}",
        "let loaded_re = -real(i(vhold))",
        "let loaded_im = -imag(i(vhold))",
        "let alone_re = -real(i(vfilter))",
        "let alone_im = -imag(i(vfilter))",
        "wrdata filter.txt loaded_re loaded_im alone_re alone_im",
        ".endc",
    ]
    names = ["leak"] + [f"{kind}{code}" for code in PUMP_CODES for kind in ("up", "down")]
    found = run_values(body, folder, "pump", where, names)
    freq, columns = measure.read_columns(folder / "filter.txt", ["loaded_re", "loaded_im", "alone_re", "alone_im"])
    loaded = fit_filter(freq, columns["loaded_re"] + 1j * columns["loaded_im"])
    alone = fit_filter(freq, columns["alone_re"] + 1j * columns["alone_im"])
    measured = {kind: np.array([found[f"{kind}{code}"] for code in PUMP_CODES]) for kind in ("up", "down")}
    if np.any(measured["up"] <= 0) or np.any(measured["down"] <= 0):
        raise FitError("the pump's current does not flow in both directions at every measured code")
    up, down = (code_fit(PUMP_CODES, measured[kind]) for kind in ("up", "down"))
    if np.any(np.diff((up + down) / 2) <= 0):
        raise FitError("the pump's current does not rise with its code in both directions")
    return {"preset": levels[0], "levels": levels, "up": up, "down": down, "leak": found["leak"],
            "loaded": loaded, "alone": alone}


# ---- charge per comparison ---------------------------------------------------

CHARGE_ERRORS_PS = (-400, -100, -20, -5, 0, 5, 20, 100, 400)
CHARGE_REPEATS = 2
HELD_ERROR_PS = 20
CHARGE_STEP = 10e-12
COMPARISON = 1 / FREF
FIRST_EDGE = 2e-9
EDGE = 50e-12


def clock_driver(name, source, out, supply):
    """Two inverters, as a logic gate would drive a clock pin."""
    return [
        f"XM{name}a {name}_mid {source} {supply} {supply} sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"XM{name}b {name}_mid {source} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"XM{name}c {out} {name}_mid {supply} {supply} sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"XM{name}d {out} {name}_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    ]


def pulse_points(rises, high, vdd):
    """PWL points of pulses whose rising edges cross half way at each time in rises."""
    points = ["0 0"]
    for rise in rises:
        start = rise - EDGE / 2
        points += [f"{start:.6g} 0", f"{start + EDGE:.6g} {vdd:g}", f"{start + EDGE + high:.6g} {vdd:g}",
                   f"{start + 2 * EDGE + high:.6g} 0"]
    return " ".join(points)


def pump_charge(where, folder, code, vmid):
    """Charge into vctrl per comparison against phase error at one code, and the PFD's delays and
    reset width. Each error up to 20 ps is held for two comparisons and the second is taken,
    because the pump's charge follows the previous comparison's by up to 0.1 fC."""
    vdd = where["vdd"]
    repeats = [CHARGE_REPEATS if abs(error) <= HELD_ERROR_PS else 1 for error in CHARGE_ERRORS_PS]
    errors = [0.0] + [error * 1e-12 for error, count in zip(CHARGE_ERRORS_PS, repeats) for _ in range(count)]
    refs = FIRST_EDGE + COMPARISON * np.arange(len(errors))
    stop = refs[-1] + COMPARISON
    body = [
        "* ---- supplies and bias ----",
        f"Vdd vdd 0 {vdd:g}",
        f"Vclean clean 0 {vdd:g}",
        f"Ven en 0 {vdd:g}",
        *bias_lines(used=("ib_cp",)),
        "* ---- reference and feedback with real edges ----",
        f"Vref_src ref_src 0 pwl({pulse_points(refs, COMPARISON / 2, vdd)})",
        f"Vfb_src fb_src 0 pwl({pulse_points(refs + np.array(errors), COMPARISON / 2, vdd)})",
        *clock_driver("ref", "ref_src", "ref", "clean"),
        *clock_driver("fb", "fb_src", "fb", "clean"),
        "Cw_ref ref 0 5f",
        "Cw_fb fb 0 5f",
        "* ---- detector into the pump, vctrl held at the preset level ----",
        "Xpfd ref fb up upb dn dnb vdd 0 pfd",
        corner.code_sources(corner.bits("icp", code, 4), vdd),
        f"Vpump pump_en 0 {vdd:g}",
        "Vpreset preset 0 0",
        "Xcp up upb dn dnb icp0 icp1 icp2 icp3 pump_en preset 0 0 vctrl ib_cp vdd 0 cp",
        f"Vhold vctrl 0 {vmid:.6g}",
        "Xlockdet up dn strobe win vdd 0 lockdet",
        "Vstrobe strobe 0 0",
        "Cwin win 0 5f",
        # reltol 1e-4 holds the charge near zero error within 0.02 fC of a 1 ps, 1e-5 run
        ".options method=trap klu reltol=1e-4",
        ".save v(ref) v(fb) v(up) v(dn) i(vhold)",
        ".control",
        f"tran 1p {stop:.6g} 0 {CHARGE_STEP:.3g}",
        "wrdata charge.txt v(ref) v(fb) v(up) v(dn) i(vhold)",
        ".endc",
    ]
    spice.run("\n".join(body), folder, "charge", where)
    time, wave = measure.read_columns(folder / "charge.txt", ["ref", "fb", "up", "dn", "current"])
    half = vdd / 2
    ref = measure.crossings(time, wave["ref"], half)
    fb = measure.crossings(time, wave["fb"], half)
    if len(ref) != len(errors) or len(fb) != len(errors):
        raise FitError(f"the charge run gave {len(ref)} reference and {len(fb)} feedback edges, not {len(errors)}")
    charges = window_integrals(time, wave["current"], ref - 0.25 * COMPARISON, ref + 0.75 * COMPARISON)
    last = np.cumsum(repeats)
    pairs = sorted(zip(fb[last] - ref[last], charges[last]))

    # The lead-in comparison starts the PFD from its power-up state and gives no pulse.
    up = edge_delays(ref[1:], measure.crossings(time, wave["up"], half), 1e-9)
    dn = edge_delays(fb[1:], measure.crossings(time, wave["dn"], half), 1e-9)
    zero = [ref[index] for index, error in enumerate(errors) if index and abs(error) < 1e-13]
    up_rise = measure.crossings(time, wave["up"], half)
    widths = edge_delays(up_rise[np.abs(up_rise[:, None] - np.array(zero)[None, :] - 0.2e-9).min(axis=1) < 0.2e-9],
                         measure.crossings(time, wave["up"], half, rising=False), COMPARISON / 2)
    if len(up) != len(errors) - 1 or len(dn) != len(errors) - 1 or len(widths) != len(zero):
        raise FitError("the charge run lost an up or down pulse")
    return {"error_s": [pair[0] for pair in pairs], "charge_c": [pair[1] for pair in pairs],
            "charges": charges, "reset_s": float(np.mean(widths[:, 1])),
            "ref_delay_s": float(np.mean(up[:, 1])), "fb_delay_s": float(np.mean(dn[:, 1]))}


# ============================================================================
# ring and regulator
# ============================================================================

RING_STEP = 10e-12
# The two lowest levels take this step or fifty steps a cycle of the fastest ratio band at vmid,
# whichever is less. The ring runs slower there than at vmid, so every cycle gets more than fifty.
LOW_STEP = 20e-12
LOW_LEVELS = 2
STEPS_PER_CYCLE = 50
RING_START = 25e-9
LEVEL_WINDOW = 10e-9
LEVEL_SETTLE = 25e-9
BAND_SETTLE = 6e-9
LOCK_SETTLE = 25e-9
TOP_SETTLE = 45e-9
BOTTOM_SETTLE = 15e-9
BOTTOM_BAND_SETTLE = 40e-9
LEAST_CYCLES = 6
WINDOW_TRIES = 4
DRIFT_LIMIT = 5e-3
REGULATOR_STEP = 0.01
REGULATOR_RECORD = 30e-9
STEP_RATIO = 6
RATIO_BITS = {4: 0, 5: 1, 6: 2}
RING_COLUMNS = ["osc", "ck", "vreg", "current", "vctrl"]

# Gate loads on fb and fbb of the PFD and detector inputs.
def feedback_loads(suffix=""):
    return [f"Cload_fb{suffix} fb{suffix} 0 11f", f"Cload_fbb{suffix} fbb{suffix} 0 6f"]

# obuf's input gates, where the rejection copies leave obuf out; its supply sensitivity comes
# from the delay run.
OBUF_INPUT = "Cobuf_ck ck 0 4f"

# The divider's clock input, where the ring runs leave the divider out: its 127 devices all
# switch at the ring's rate and made each run four times longer. Against the divider itself the
# ring ran 0.06 % faster after 130 ns at tt, band 3, vmid.
DIVIDER_INPUT = "Cdiv_ck ck 0 6f"


def before_delays(target, source):
    """For each target edge after the first source edge, the time since the last source edge."""
    target, source = np.asarray(target, float), np.asarray(source, float)
    index = np.searchsorted(source, target, side="left") - 1
    keep = index >= 0
    if not np.any(keep):
        raise measure.MeasureError("no source edge comes before a target edge")
    return target[keep] - source[index[keep]]


def window_extension(edges, start, now, least=LEAST_CYCLES):
    """Time to run on from now until the window from start holds least + 2 edges, at the period
    of the last two edges, which the ring already runs at after its settling.

    The last edge may lie a little past now, because a transient stops at its first point past
    the time asked for."""
    edges = np.asarray(edges, float)
    if len(edges) < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("a window extension needs two or more rising edges")
    missing = least + 2 - np.count_nonzero(edges >= start)
    if missing <= 0:
        return 0.0
    period = edges[-1] - edges[-2]
    return max(edges[-1] + (missing + 0.25) * period - now, 0.25 * period)


def level_stats(time, wave, start, stop, vdd):
    """Frequency, regulated supply, current and path delays of the ring over [start, stop).

    Frequency and vreg_r are means over the same ring cycles, so a pair stays consistent while
    the regulator's slow tail moves vreg_r by a few mV; more than DRIFT_LIMIT fails."""
    inside = (time >= start) & (time <= stop)
    ck = measure.crossings(time[inside], wave["ck"][inside], vdd / 2)
    if len(ck) < LEAST_CYCLES + 1:
        raise FitError(f"the ring gave {len(ck)} edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    centers, vreg = cycle_means(time, wave["vreg"], ck)
    _, current = cycle_means(time, wave["current"], ck)
    drift = np.polyfit(centers - centers.mean(), vreg, 1)[0] * (ck[-1] - ck[0])
    if abs(drift) > DRIFT_LIMIT:
        raise FitError(f"vreg_r still moved {drift * 1e3:.2f} mV from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    osc = measure.crossings(time[inside], wave["osc"][inside], vreg.mean() / 2, rising=False)
    stats = {"freq": (len(ck) - 1) / (ck[-1] - ck[0]), "vreg": float(vreg.mean()), "drift": float(drift),
             "current": float(current.mean()), "vctrl": float(np.mean(wave["vctrl"][inside])),
             "lsring": float(np.median(before_delays(ck, osc)))}
    return stats


class RingSession:
    """The ring on its regulator, with lsring and obuf as loads, visiting bands and levels."""

    def __init__(self, where, folder):
        self.where, self.folder, self.vdd = where, folder, where["vdd"]
        vdd = self.vdd
        body = [
            "* ---- supply and bias ----",
            f"Vdd vdd 0 {vdd:g}",
            f"Ven en 0 {vdd:g}",
            *bias_lines(used=("ib_ldor",)),
            "* ---- filter voltage, regulator and ring ----",
            f"Vctl vctrl 0 {VMID}",
            "Xldo en vctrl vreg ib_ldor vdd 0 ldo",
            "Vsense vreg vring 0",
            corner.code_sources(corner.bits("band", BANDS - 1, 3), vdd),
            "Xring band0 band1 band2 osc vring 0 ring",
            "* ---- level shifter and its loads ----",
            "Xls osc ck vdd 0 lsring",
            DIVIDER_INPUT,
            "Xobuf ck en clkout vdd 0 obuf",
            "Cclkout clkout 0 200f",
            ".ic v(osc)=0",
            ".options method=trap klu",
            ".save v(osc) v(ck) v(vreg) i(vsense) v(vctrl)",
        ]
        self.session = spice.Session("\n".join(body), folder, "ring", where)
        self.runs = 0

    def start(self, step=RING_STEP):
        """A new transient from the operating point at the sources' present values."""
        self.runs += 1
        self.session.command("destroy all", f"stop when time > {RING_START:.6g}", f"tran {step:.3g} 10u 0 {step:.3g}")
        self.time = RING_START

    def set(self, band=None, vctrl=None):
        lines = []
        if band is not None:
            lines += [f"alter V{bit} dc = {self.vdd * level:g}" for bit, level in corner.bits("band", band, 3).items()]
        if vctrl is not None:
            lines.append(f"alter Vctl dc = {vctrl:.6g}")
        self.session.command(*lines)

    def run(self, span):
        self.time += span
        self.session.run_to(self.time)
        return self.time

    def window(self, settle):
        """Settle, then run until the window holds LEAST_CYCLES ring cycles; return the window."""
        start = self.run(settle)
        self.run(LEVEL_WINDOW)
        for _ in range(WINDOW_TRIES):
            self.session.command(f"wrdata ring_ck_{self.runs}.txt v(ck)")
            time, wave = measure.read_columns(self.folder / f"ring_ck_{self.runs}.txt", ["ck"])
            edges = measure.crossings(time, wave["ck"], self.vdd / 2)
            if np.count_nonzero(edges >= start) > LEAST_CYCLES:
                return start, self.time
            self.run(window_extension(edges, start, self.time))
        raise FitError(f"the ring gave fewer than {LEAST_CYCLES} cycles from {start * 1e9:.1f} ns")

    def waves(self):
        self.session.command(f"wrdata ring_{self.runs}.txt v(osc) v(ck) v(vreg) i(vsense) v(vctrl)")
        return measure.read_columns(self.folder / f"ring_{self.runs}.txt", RING_COLUMNS)

    def close(self):
        self.session.close()


def ring_and_regulator(where, folder):
    """Every band at vmid, then the bands that hold the ratios over the window and at each lock
    point, with a small vctrl step up and back at one of them.

    The level sweep starts at the bottom of the window, because the regulator's output falls only
    as fast as the ring discharges it (130 ns from vmid at tt), and climbs level by level. The two
    lowest levels run in a transient of their own at a longer step, and the rest from a new
    operating point at RING_STEP. Ratios that share a band share its windows."""
    vdd = where["vdd"]
    session = RingSession(where, folder)
    windows, waves = {}, {}

    def sweep(levels):
        for level in levels:
            session.set(vctrl=level)
            settle = BOTTOM_SETTLE if level == GRID[0] else LEVEL_SETTLE
            visited = {}
            for ratio in RATIOS:
                band = chosen[ratio]
                if band not in visited:
                    session.set(band=band)
                    visited[band] = session.window(settle)
                    # at the bottom of the window the ring draws a tenth of its current at vmid,
                    # and the regulator takes some 40 ns to settle after a band change at ss
                    settle = BOTTOM_BAND_SETTLE if level == GRID[0] else BAND_SETTLE
                windows[(ratio, level)] = visited[band]
        found = session.waves()
        waves.update({level: found for level in levels})

    try:
        session.start()
        for band in reversed(range(BANDS)):
            session.set(band=band)
            windows[("vmid", band)] = session.window(BAND_SETTLE if band < BANDS - 1 else 0)
        time, wave = session.waves()
        at_vmid = [level_stats(time, wave, *windows[("vmid", band)], vdd) for band in range(BANDS)]
        chosen = {ratio: min(range(BANDS), key=lambda band: abs(at_vmid[band]["freq"] - ratio * FREF))
                  for ratio in RATIOS}
        fastest = max(at_vmid[band]["freq"] for band in chosen.values())

        for levels, step in ((GRID[:LOW_LEVELS], max(min(LOW_STEP, 1 / (STEPS_PER_CYCLE * fastest)), RING_STEP)),
                             (GRID[LOW_LEVELS:], RING_STEP)):
            session.set(band=chosen[RATIOS[0]], vctrl=levels[0])
            session.start(step)
            sweep(levels)
        levels = {ratio: [level_stats(*waves[level], *windows[(ratio, level)], vdd) for level in GRID]
                  for ratio in RATIOS}
        vlock = {ratio: lock_point(GRID, [stats["freq"] for stats in levels[ratio]], ratio * FREF)
                 for ratio in RATIOS}
        # The step ratio comes last, so its lock window also leads into the step.
        settle = TOP_SETTLE
        others = sorted((ratio for ratio in RATIOS if ratio != STEP_RATIO), key=lambda ratio: -vlock[ratio])
        for ratio in [*others, STEP_RATIO]:
            session.set(band=chosen[ratio], vctrl=vlock[ratio])
            windows[(ratio, "lock")] = session.window(settle)
            settle = LOCK_SETTLE
        windows["step"] = windows[(STEP_RATIO, "lock")]
        session.set(vctrl=vlock[STEP_RATIO] + REGULATOR_STEP)
        rise = session.time
        session.run(REGULATOR_RECORD)
        session.set(vctrl=vlock[STEP_RATIO])
        fall = session.time
        session.run(REGULATOR_RECORD)
        time, wave = session.waves()
    finally:
        session.close()

    lock = {ratio: level_stats(time, wave, *windows[(ratio, "lock")], vdd) for ratio in RATIOS}
    begin, end = windows["step"][0], session.time
    inside = (time >= begin) & (time <= end)
    osc = measure.crossings(time[inside], wave["osc"][inside], lock[STEP_RATIO]["vreg"] / 2, rising=False)
    steps = []
    for step_time, size, stop in ((rise, REGULATOR_STEP, fall), (fall, -REGULATOR_STEP, end)):
        bounds = osc[(osc >= step_time - 10e-9) & (osc <= stop)]
        centers, means = cycle_means(time, wave["vreg"], bounds)
        steps.append(fit_step(centers, means, bounds, step_time, size))
    return {"bands": chosen, "vmid": at_vmid, "levels": levels, "vlock": vlock, "lock": lock, "steps": steps}


# ---- in place: supply rejection, start and vdd-domain delays -----------------

PLACE_SETTLE = 30e-9
# The rejection is a mean over ring cycles and reads the same at 20 ps as at 10 ps (within 0.3 %,
# against a 1.4 to 1.7 % fit error), but lsring's delay moves 2.6 %, so the copy at the step ratio,
# which also gives lsring, keeps RING_STEP.
PLACE_STEP = 20e-12
START_AT = 5e-9
VDD_LEAD = 5e-9
# The start is counted in whole crystal cycles, so the run takes 25 ps steps, some forty a ring
# cycle; at ff with 10 ps it took two minutes.
START_STEP = 25e-12


def ring_copy(suffix, vdd, band, ratio, enable, level, preset, ripple, divider, output=True):
    """One copy of the ring path as it sits in the IP, on its own supply pin behind 1 ohm: bias,
    the pump with the filter from a level, the regulator, ring, lsring and obuf.

    The PFD's outputs are tied to the rails that it holds them at between comparisons. An idle
    PFD cell with its inputs held low tripled the run time."""
    pump = "0 preset_on" if preset else "pump_on 0"
    lines = [
        f"* ---- copy {suffix} ----",
        f"Vdd{suffix} source{suffix} 0 sin({vdd:g} {ripple:g} {RIPPLE_HZ:g})",
        f"Rdd{suffix} source{suffix} vdd{suffix} {SUPPLY_OHMS:g}",
        *bias_lines(enable="enable", suffix=suffix, vdd=f"vdd{suffix}", used=("ib_cp", "ib_ldor")),
        f"Xcp{suffix} 0 vdd{suffix} 0 vdd{suffix} {' '.join(f'icp{bit}' for bit in range(4))} "
        f"{pump} 0 0 vctrl{suffix} ib_cp{suffix} vdd{suffix} 0 cp",
        f"Xlpf{suffix} vctrl{suffix} 0 lpf",
        f"Xldo{suffix} {enable} vctrl{suffix} vreg{suffix} ib_ldor{suffix} vdd{suffix} 0 ldo",
        *(f"Vb{bit}{suffix} b{bit}{suffix} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(3)),
        f"Xring{suffix} b0{suffix} b1{suffix} b2{suffix} osc{suffix} vreg{suffix} 0 ring",
        f"Xls{suffix} osc{suffix} ck{suffix} vdd{suffix} 0 lsring",
        f".ic v(vctrl{suffix})={level:.5f} v(xlpf{suffix}.plate)={level:.5f} v(osc{suffix})=0",
    ]
    if output:
        lines += [f"Xobuf{suffix} ck{suffix} enable clkout{suffix} vdd{suffix} 0 obuf", f"Cclkout{suffix} clkout{suffix} 0 200f"]
    else:
        lines.append(OBUF_INPUT.replace("ck", f"ck{suffix}").replace("Cobuf_ck", f"Cobuf_ck{suffix}"))
    if divider:
        lines += [*(f"Vn{bit}{suffix} n{bit}{suffix} 0 {vdd * ((RATIO_BITS[ratio] >> bit) & 1):g}" for bit in range(2)),
                  f"Xdiv{suffix} ck{suffix} n0{suffix} n1{suffix} {enable} fb{suffix} fbb{suffix} vdd{suffix} 0 div",
                  *feedback_loads(suffix)]
    else:
        lines.append(DIVIDER_INPUT.replace("ck", f"ck{suffix}").replace("Cdiv_ck", f"Cdiv_ck{suffix}"))
    return lines


def logic_levels(vdd, code):
    return [
        "* ---- logic levels ----",
        f"Venable enable 0 {vdd:g}",
        f"Vpump pump_on 0 {vdd:g}",
        f"Vpreset preset_on 0 {vdd:g}",
        corner.code_sources(corner.bits("icp", code, 4), vdd),
    ]


def supply_rejection(where, folder, name, bands, vlock, code, ratios, step):
    """Rejection from vdd to vreg_r at the lock point of each ratio given, with the filter on vctrl
    and the ring as load, and the supply sensitivity of lsring beside it at the step ratio."""
    vdd = where["vdd"]
    body = logic_levels(vdd, code)
    for ratio in ratios:
        body += ring_copy(f"_{ratio}", vdd, bands[ratio], ratio, "enable", vlock[ratio], False, RIPPLE_PP / 2, False,
                          output=False)
    stop = PLACE_SETTLE + 1 / RIPPLE_HZ
    columns = [f"{kind}_{ratio}" for ratio in ratios
               for kind in ("vreg", "vdd", "ck", "vctrl") + (("osc",) if ratio == STEP_RATIO else ())]
    names = " ".join(f"v({column})" for column in columns)
    body += [".options method=trap klu", f".save {names}", ".control", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
             f"wrdata {name}.txt {names}", ".endc"]
    spice.run("\n".join(body), folder, name, where)
    time, wave = measure.read_columns(folder / f"{name}.txt", columns)
    window = (PLACE_SETTLE, stop)
    inside = (time >= window[0]) & (time <= window[1])
    found = {}
    for ratio in ratios:
        supply = waveform_phasor(time, wave[f"vdd_{ratio}"], RIPPLE_HZ, PLACE_SETTLE, 1)
        # vreg_r is averaged over each ring cycle first: the ring's own ripple on it is several
        # times the 20 MHz part and does not average out over whole ripple cycles.
        ck = measure.crossings(time[inside], wave[f"ck_{ratio}"][inside], vdd / 2)
        centers, vreg = cycle_means(time, wave[f"vreg_{ratio}"], ck)
        found[ratio] = {
            "psrr": ripple_phasor(centers, vreg, RIPPLE_HZ) / supply,
            "freq": (len(ck) - 1) / (ck[-1] - ck[0]), "vreg": float(vreg.mean()),
            "vctrl": float(np.mean(wave[f"vctrl_{ratio}"][inside]))}
        if ratio == STEP_RATIO:
            found[ratio]["lsring"] = delay_sensitivity(time, wave, f"osc_{ratio}", f"ck_{ratio}", f"vreg_{ratio}",
                                                       window, supply, vdd)
    return found


def ring_start(where, folder, band, preset_level, code):
    """From ring_en rising, vctrl held by preset, to the end of the first crystal cycle with three
    fb edges."""
    vdd = where["vdd"]
    body = logic_levels(vdd, code) + [f"Vring_en ring_en 0 pwl(0 0 {START_AT:.4g} 0 {START_AT + 0.1e-9:.4g} {vdd:g})"]
    body += ring_copy("_start", vdd, band, STEP_RATIO, "ring_en", preset_level, True, 0, True)
    body += [".options method=trap klu", ".save v(fb_start)"]
    session = spice.Session("\n".join(body), folder, "start", where)
    try:
        stop = START_AT + CRYSTAL
        session.command(f"stop when time > {stop:.6g}", f"tran {START_STEP:.3g} 2u 0 {START_STEP:.3g}")
        for cycles in range(1, 17):
            session.command("wrdata start.txt v(fb_start)")
            time, wave = measure.read_columns(folder / "start.txt", ["fb"])
            try:
                return start_time(measure.crossings(time, wave["fb"], vdd / 2), START_AT, cycles=cycles)
            except measure.MeasureError:
                stop += CRYSTAL
                session.run_to(stop)
    finally:
        session.close()
    raise FitError("the ring gave no crystal cycle with three fb edges within 16 cycles of ring_en")


def vdd_delays(where, folder, ratio):
    """Delay and supply sensitivity of the divider and obuf, on a supply pin with 50 mV pk-pk at
    20 MHz behind 1 ohm, clocked at the ratio's frequency by a driver as strong as lsring's output
    stage, which sits on the same pin, so that ck's edges change with the ripple as lsring's do."""
    vdd = where["vdd"]
    period = 1 / (ratio * FREF)
    body = [
        f"Vclean clean 0 {vdd:g}",
        f"Vdd source 0 sin({vdd:g} {RIPPLE_PP / 2:g} {RIPPLE_HZ:g})",
        f"Rdd source vdd {SUPPLY_OHMS:g}",
        f"Ven enable 0 {vdd:g}",
        f"Vck_src ck_src 0 pulse(0 {vdd:g} 0.5n {EDGE:g} {EDGE:g} {period / 2 - EDGE:.6g} {period:.6g})",
        "XMcka ck_mid ck_src clean clean sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XMckb ck_mid ck_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "XMckc ck ck_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16",
        "XMckd ck ck_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        *(f"Vn{bit} n{bit} 0 {vdd * ((RATIO_BITS[ratio] >> bit) & 1):g}" for bit in range(2)),
        "Xdiv ck n0 n1 enable fb fbb vdd 0 div",
        *feedback_loads(),
        "Xobuf ck enable clkout vdd 0 obuf",
        "Cclkout clkout 0 200f",
        ".options method=trap klu",
        ".save v(ck) v(fb) v(clkout) v(vdd)",
        ".control",
        f"tran {RING_STEP:.3g} {VDD_LEAD + 1 / RIPPLE_HZ:.6g} 0 {RING_STEP:.3g}",
        "wrdata delays.txt v(ck) v(fb) v(clkout) v(vdd)",
        ".endc",
    ]
    spice.run("\n".join(body), folder, "delays", where)
    time, wave = measure.read_columns(folder / "delays.txt", ["ck", "fb", "clkout", "vdd"])
    window = (VDD_LEAD, VDD_LEAD + 1 / RIPPLE_HZ)
    supply = waveform_phasor(time, wave["vdd"], RIPPLE_HZ, VDD_LEAD, 1)
    return {"div": delay_sensitivity(time, wave, "ck", "fb", None, window, supply, vdd),
            "obuf": delay_sensitivity(time, wave, "ck", "clkout", None, window, supply, vdd)}


def delay_sensitivity(time, wave, source, target, swing, window, supply, vdd):
    """Mean delay from source to target edges in window, and its move per volt of supply ripple.

    A ring node swings to vreg_r, so its edges are taken at half the regulated supply and falling,
    since lsring inverts; every other node rises through vdd / 2."""
    inside = (time >= window[0]) & (time <= window[1])
    if swing:
        level = float(np.mean(wave[swing][inside])) / 2
        first = measure.crossings(time[inside], wave[source][inside], level, rising=False)
    else:
        first = measure.crossings(time[inside], wave[source][inside], vdd / 2)
    second = measure.crossings(time[inside], wave[target][inside], vdd / 2)
    second = second[second > first[0]]
    delays = before_delays(second, first)
    return {"delay_s": float(np.mean(delays)),
            "s_per_v": signed_gain(ripple_phasor(second, delays, RIPPLE_HZ) / supply)}


# ============================================================================
# quadrupler
# ============================================================================

QUAD_STEP = corner.QUAD_STEP
CHANGE = 0.5e-9
QUARTER = CRYSTAL / measure.EDGES
FINE_PROBE = 24
DCC_PROBE = 16
REFINE_LIMIT = 2e-12
COARSE_UNITS = 150
FINE_MARGIN = 8
JUMP_SETTLE = 2
START_CYCLES = 2
AMPLITUDE_SETTLE = 4
BEST_TRIALS = 1


def replace_line(lines, prefix, new):
    """lines with the one line that starts with prefix replaced by the lines in new."""
    found = [index for index, line in enumerate(lines) if line.startswith(prefix)]
    if len(found) != 1:
        raise FitError(f"the quadrupler's deck has {len(found)} lines that start with {prefix!r}")
    return lines[:found[0]] + list(new) + lines[found[0] + 1:]


def structure(edges):
    """dt1 (edge 2 after edge 1), eps (edge 3 after edge 1 less T/2) and what the two leave on
    the edges: the offsets of (0, dt1, T/2 + eps, T/2 + eps + dt1) from the edges, mean removed."""
    edges = np.asarray(edges, float)
    dt1 = edges[1] - edges[0]
    eps = edges[2] - edges[0] - CRYSTAL / 2
    nominal = edges[0] + np.array([0, dt1, CRYSTAL / 2 + eps, CRYSTAL / 2 + eps + dt1])
    residual = edges - nominal
    return dt1, eps, residual - residual.mean()


class QuadSession:
    """The quadrupler, its regulator and bias in one transient: the crystal through 200 ohm and
    2 pF, vdd behind 1 ohm with a ripple source in series, codes changed just after a crystal
    boundary and each trial measured in the cycle after its settling cycles."""

    def __init__(self, where, folder, dly=0, name="quad"):
        self.where, self.folder, self.vdd, self.name = where, folder, where["vdd"], name
        vdd = self.vdd
        lines = corner.quad_lines(where, 64, dly, detector=False)
        lines = replace_line(lines, "Vxtal ", [self.crystal(1.2)])
        lines = replace_line(lines, "Vdd vdd 0", [f"Vdd supply 0 {vdd:g}", f"Vripple rippled supply sin(0 0 {RIPPLE_HZ:g})",
                                                  f"Rsupply rippled vdd {SUPPLY_OHMS:g}"])
        body = lines + [".options method=trap klu", ".save v(ref) v(xquad.y) v(clk40) v(vdd) v(xquad.vq)"]
        self.session = spice.Session("\n".join(body), folder, name, where)
        self.cycle = 0
        self.codes = (64, dly)
        self.session.command(f"stop when time > {CHANGE:.6g}", f"tran {QUAD_STEP:.3g} 20u 0 {QUAD_STEP:.3g}")
        self.trials = []

    @staticmethod
    def crystal(amplitude, phase=0.0):
        return f"Vxtal xtal 0 sin(0 {amplitude / 2:g} {1 / CRYSTAL:g} 0 0 {phase:g})"

    def trial(self, dcc, dly, settle=1):
        """Edge times of the cycle after settle cycles at (dcc, dly)."""
        levels = {**corner.bits("dcc", dcc, 7), **corner.bits("dly", dly, 10)}
        self.session.command(*(f"alter V{name} dc = {self.vdd * level:g}" for name, level in sorted(levels.items())))
        self.codes = (dcc, dly)
        measured = self.cycle + settle
        self.cycle = measured + 1
        self.session.run_to(self.cycle * CRYSTAL + CHANGE)
        begin = measured * CRYSTAL
        text = self.session.command(*(f"meas tran edge{k} when v(ref)={self.vdd / 2:g} rise={k} td={begin:.6g}"
                                      for k in range(1, 5)))
        found = spice.values(text)
        edges = [found.get(f"edge{k}", math.nan) for k in range(1, 5)]
        if spice.failed(text) or not all(begin <= edge < begin + CRYSTAL for edge in edges):
            raise FitError(f"cycle {measured} at dcc {dcc}, dly {dly} did not give four reference edges")
        self.trials.append({"cycle": measured, "dcc": dcc, "dly": dly, "edges": np.array(edges)})
        return np.array(edges)

    def hold(self, cycles):
        """Keep the codes for more cycles; the last one is measured."""
        return self.trial(*self.codes, settle=cycles - 1)

    def ripple(self, start, phase):
        self.session.command(f"alter @Vripple[sin] = [ 0 {RIPPLE_PP / 2:g} {RIPPLE_HZ:g} {start:.6g} 0 {phase:g} ]")

    def ripple_off(self):
        self.session.command(f"alter @Vripple[sin] = [ 0 0 {RIPPLE_HZ:g} 0 0 0 ]")

    def pause(self, time):
        self.session.run_to(time)

    def amplitude(self, amplitude):
        """Change the crystal's amplitude at the next crystal boundary, where the sine is zero."""
        self.session.run_to(self.cycle * CRYSTAL)
        self.session.command(f"alter @Vxtal[sin] = [ 0 {amplitude / 2:g} {1 / CRYSTAL:g} 0 0 0 ]")
        self.session.run_to(self.cycle * CRYSTAL + CHANGE)

    def waves(self):
        self.session.command(f"wrdata {self.name}.txt v(ref) v(xquad.y) v(clk40) v(vdd) v(xquad.vq)")
        return measure.read_columns(self.folder / f"{self.name}.txt", ["ref", "y", "clk40", "vdd", "vq"])

    def close(self):
        self.session.close()


def ripple_cycles(session, onset_cycle, last=False):
    """50 mV pk-pk at 20 MHz from just after a crystal boundary, two measured cycles, then the same
    ripple shifted by 90 degrees from a moment where both sines agree, two more; ripple off at a
    zero of the second sine, unless this is the session's last use. Returns the measured cycles;
    the session is left paused mid-cycle."""
    onset = onset_cycle * CRYSTAL + CHANGE
    session.ripple(onset, 0)
    session.hold(2)
    session.hold(1)
    # sin(x) equals sin(x + 90 deg) at x = 225 deg, 13/8 of a ripple period after the onset
    session.pause(onset + 13 / 8 / RIPPLE_HZ)
    session.ripple(onset, 90)
    session.cycle = session.trials[-1]["cycle"] + 2
    session.pause(session.cycle * CRYSTAL + CHANGE)
    session.hold(1)
    session.hold(1)
    if last:
        return [trial["cycle"] for trial in session.trials[-4:]]
    session.pause(onset + (math.ceil((session.cycle * CRYSTAL - onset) * RIPPLE_HZ - 0.25) + 0.25) / RIPPLE_HZ)
    session.ripple_off()
    session.cycle += 1
    return [trial["cycle"] for trial in session.trials[-4:]]


def coarse_choice(dt1, units=None):
    """Where dt1 reaches T/4, and the coarse and fine codes that the calibrator ends at there.

    dly's coarse bits steer whole groups of the fine code's own units, so dt1 at fine code 0 of
    each coarse code lies on one curve in u = COARSE_UNITS coarse + fine. The calibrator starts
    at the shortest coarse code and carries up while the fine code is at its end, so it stops at
    the first coarse code whose fine range reaches T/4."""
    dt1 = np.asarray(dt1, float)
    units = COARSE_UNITS * np.arange(len(dt1)) if units is None else np.asarray(units, float)
    if len(dt1) != 4 or not np.all(np.isfinite(dt1)) or np.any(np.diff(dt1) <= 0):
        raise measure.MeasureError("dt1 must rise over the four coarse codes")
    if dt1[0] >= QUARTER:
        raise measure.MeasureError(f"dly's shortest setting gives dt1 {dt1[0] * 1e9:.3f} ns, past T/4")
    if dt1[-1] >= QUARTER:
        target = float(np.interp(QUARTER, dt1, units))
    else:
        target = units[-1] + (QUARTER - dt1[-1]) * (units[-1] - units[-2]) / (dt1[-1] - dt1[-2])
    if target + FINE_MARGIN > units[-1] + 255:
        raise measure.MeasureError("dly's longest code does not reach T/4")
    coarse = max(0, math.ceil((target + FINE_MARGIN - 255) / COARSE_UNITS))
    return target, coarse, int(round(target - COARSE_UNITS * coarse))


def quadrupler(where, folder):
    """dt1 per coarse code, fine and dcc steps, eps, best codes and their residual, and the edge
    shift per volt of vdd ripple, at 1.2 V pk-pk and then 0.4 V pk-pk in the same transient."""
    session = QuadSession(where, folder)
    found = {"1.2": {}, "0.4": {}}
    try:
        # coarse codes at fine code 0, while the squaring buffer's bias settles
        dt1 = []
        for coarse in range(4):
            edges = session.trial(64, coarse << 8, settle=START_CYCLES if coarse == 0 else 1)
            dt1.append(edges[1] - edges[0])
        _, coarse, guess = coarse_choice(dt1)
        guess = min(max(guess, FINE_PROBE), 255 - FINE_PROBE)

        # local steps: fine and dcc moved together, since fine moves edges 2 and 4 and dcc 3 and 4;
        # the move to the calibrator's codes steers many units, and dbl1's bias line then drifts
        # for a few cycles, so the first trial there waits longer
        first = session.trial(64, coarse << 8 | guess, settle=JUMP_SETTLE)
        second = session.trial(64 + DCC_PROBE, coarse << 8 | (guess + FINE_PROBE))
        dt1_first, eps_first, _ = structure(first)
        dt1_second, eps_second, _ = structure(second)
        fine_step = (dt1_second - dt1_first) / FINE_PROBE
        dcc_step = (eps_second - eps_first) / DCC_PROBE
        if fine_step <= 0 or dcc_step == 0:
            raise FitError(f"dly or dcc does not move its edges (fine {fine_step * 1e12:.3g} ps, "
                           f"dcc {dcc_step * 1e12:.3g} ps a code)")
        moves = (np.array([0, fine_step, 0, fine_step]), np.array([0, 0, dcc_step, dcc_step]))

        for amplitude in ("1.2", "0.4"):
            if amplitude == "0.4":
                session.amplitude(0.4)
                base = session.trial(*session.codes, settle=AMPLITUDE_SETTLE)
                fine, dcc = session.codes[1] & 255, session.codes[0]
            else:
                base, fine, dcc = second, guess + FINE_PROBE, 64 + DCC_PROBE
            start, best = base, None
            for _ in range(BEST_TRIALS):
                fine, dcc, predicted = best_codes(measure.edge_offsets(base), *moves, fine, dcc, reach=40)
                edges = session.trial(dcc, coarse << 8 | fine)
                error = float(np.max(np.abs(measure.edge_offsets(edges))))
                if best is None or error < best["error"]:
                    best = {"dcc": dcc, "fine": fine, "edges": edges, "error": error}
                if error - predicted < REFINE_LIMIT:
                    break
                base = edges
            if (session.codes[0], session.codes[1] & 255) != (best["dcc"], best["fine"]):
                session.trial(best["dcc"], coarse << 8 | best["fine"])
            ripple = ripple_cycles(session, session.cycle, last=amplitude == "0.4")
            found[amplitude] = {"best": best, "start": start, "ripple": ripple}
        time, wave = session.waves()
    finally:
        session.close()
    found.update({"dt1": dt1, "coarse": coarse, "fine_step": fine_step, "dcc_step": dcc_step, "eps64": eps_first,
                  "trials": session.trials, "time": time, "wave": wave})
    return found


def quad_figures(found, vdd):
    """The model's quad section and the supply sensitivity of lsref from a quadrupler run."""
    time, wave = found["time"], found["wave"]
    ref = measure.crossings(time, wave["ref"], vdd / 2)
    y = measure.crossings(time, wave["y"], float(np.mean(wave["vq"])) / 2)
    clk40 = measure.crossings(time, wave["clk40"], vdd / 2)
    base12 = found["1.2"]["best"]
    # The fine step is the mean over the coarse codes, so that a carry moves the fine code by
    # exactly the units that a coarse step steers; near the calibrator's codes the step is
    # larger (fine_step_local_s), because dt1 grows as one over the ramp current.
    chord = float((found["dt1"][-1] - found["dt1"][0]) / (COARSE_UNITS * (len(found["dt1"]) - 1)))
    section, lsref, gaps, report = {}, [], [], {}
    for amplitude in AMPLITUDES:
        run = found[amplitude]
        best = run["best"]
        dt1, eps, residual = structure(best["edges"])
        if amplitude == "1.2":
            dt1_list = list(found["dt1"])
            eps64 = found["eps64"]
        else:
            # the squaring buffer's bias settles for some cycles after the amplitude changes, so the
            # settled best codes, not the first run at 0.4 V pk-pk, give the shift from 1.2 V pk-pk
            expected = structure(base12["edges"])[0] + found["fine_step"] * (best["fine"] - base12["fine"])
            dt1_list = [value + dt1 - expected for value in found["dt1"]]
            eps64 = eps - found["dcc_step"] * (best["dcc"] - 64)

        cycles = run["ripple"]
        phasors = [waveform_phasor(time, wave["vdd"], RIPPLE_HZ, cycles[first] * CRYSTAL, 1)
                   for first in (0, 0, 2, 2)]
        groups = [0, 0, 1, 1]
        y_edges = np.array([measure.cycle_edges(y, cycle * CRYSTAL) for cycle in cycles])
        ref_edges = np.array([measure.cycle_edges(ref, cycle * CRYSTAL) for cycle in cycles])
        starts = np.array(cycles)[:, None] * CRYSTAL
        shifts = edge_sensitivity(phasors, y_edges, y_edges - starts, groups=groups)
        lsref += edge_sensitivity(phasors, y_edges, ref_edges - y_edges, groups=groups)
        first = best["edges"][0]
        gaps.append(first - clk40[clk40 < first][-1])
        section[amplitude] = {"dt1_s": dt1_list, "fine_step_s": chord, "eps_s": eps64,
                              "dcc_step_s": found["dcc_step"], "residual_s": [float(value) for value in residual],
                              "supply_s_per_v": [signed_gain(value) for value in shifts]}
        report[amplitude] = {"dly": found["coarse"] << 8 | best["fine"], "dcc": best["dcc"],
                             "edge_error_s": best["error"], "dt1_best_s": dt1, "eps_best_s": eps,
                             "shift_abs_s_per_v": [abs(value) for value in shifts],
                             "shift_phase_deg": [math.degrees(cmath.phase(value)) for value in shifts]}
    lsref_gain = complex(np.mean(lsref))
    return section, {"lsref_s_per_v": signed_gain(lsref_gain), "clk40_to_edge1_s": float(np.mean(gaps)),
                     "local": float(found["fine_step"]), "coarse": found["coarse"],
                     "amplitudes": report}


# ============================================================================
# detector
# ============================================================================

OFFSET_BRACKET = 200e-12
OFFSET_GUESS = 48e-12
OFFSET_RESOLUTION = 1.5e-12
STEP_CODES = 24
STEP_BRACKET = 40e-12
NOMINAL_OFS_STEP = 4.5e-12
DECIDE_AFTER = 4.5e-9
LEAD_IN = 1
# The pump's switch gates (6 x 0.35 um lvt) on each PFD output.
PUMP_GATES = "18f"


class DetectorSession:
    """The detector with the PFD beside it on ref and fb, ref at 160 MHz and clk40 at 40 MHz from
    logic drivers, and fb and fbb whose edges move against ref from one comparison to the next.
    The PFD's own supply carries 50 mV pk-pk at 20 MHz behind 1 ohm."""

    def __init__(self, where, folder, clk40_lead):
        self.where, self.folder, self.vdd = where, folder, where["vdd"]
        vdd = self.vdd
        high = COMPARISON / 2
        body = [
            "* ---- supplies ----",
            f"Vdd vdd 0 {vdd:g}",
            f"Vclean clean 0 {vdd:g}",
            f"Vpfd pfd_source 0 sin({vdd:g} {RIPPLE_PP / 2:g} {RIPPLE_HZ:g})",
            f"Rpfd pfd_source vdd_pfd {SUPPLY_OHMS:g}",
            "* ---- clocks with real edges ----",
            f"Vref_src ref_src 0 pulse(0 {vdd:g} {FIRST_EDGE - EDGE / 2:.6g} {EDGE:g} {EDGE:g} {high:.6g} {COMPARISON:.6g})",
            f"Vclk_src clk_src 0 pulse(0 {vdd:g} {FIRST_EDGE - clk40_lead - EDGE / 2:.6g} {EDGE:g} {EDGE:g} "
            f"{CRYSTAL / 2:.6g} {CRYSTAL:.6g})",
            self.feedback_source("fb", 0.0),
            self.feedback_source("fbb", 0.0),
            *clock_driver("ref", "ref_src", "ref", "clean"),
            *clock_driver("clk", "clk_src", "clk40", "clean"),
            *clock_driver("fb", "fb_src", "fb", "clean"),
            *clock_driver("fbb", "fbb_src", "fbb", "clean"),
            "* ---- detector and PFD ----",
            corner.code_sources(corner.bits("ofs", 64, 7), vdd),
            "Xbbpd ref fb fbb clk40 ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 s1 s2 s3 s4 c0 c1 c2 c3 strobe vdd 0 bbpd",
            *(f"Cload_{net} {net} 0 5f" for net in ("s1", "s2", "s3", "s4", "c0", "c1", "c2", "c3", "strobe")),
            "Xpfd ref fb up upb dn dnb vdd_pfd 0 pfd",
            *(f"Cpump_{net} {net} 0 {PUMP_GATES}" for net in ("up", "upb", "dn", "dnb")),
            "Xlockdet up dn strobe win vdd 0 lockdet",
            "Cwin win 0 5f",
            ".options method=trap klu",
            ".save v(xbbpd.sign) v(ref) v(fb) v(up) v(dn) v(clk40) v(strobe) v(vdd_pfd)",
        ]
        self.session = spice.Session("\n".join(body), folder, "detector", where)
        self.index = 0
        self.gaps = []
        self.session.command(f"stop when time > {FIRST_EDGE + DECIDE_AFTER:.6g}",
                             f"tran 1p {100 * COMPARISON:.6g} 0 {RING_STEP:.3g}")

    def feedback_source(self, name, gap, index=0):
        """fb rises (fbb falls) gap after reference edge index and every comparison after it."""
        vdd = self.vdd
        low, high = (0, vdd) if name == "fb" else (vdd, 0)
        start = FIRST_EDGE + index * COMPARISON + gap - EDGE / 2
        return (f"V{name}_src {name}_src 0 pulse({low:g} {high:g} {start:.6g} {EDGE:g} {EDGE:g} "
                f"{COMPARISON / 2:.6g} {COMPARISON:.6g})")

    def set_code(self, code):
        self.session.command(*(f"alter V{bit} dc = {self.vdd * level:g}"
                               for bit, level in corner.bits("ofs", code, 7).items()))

    def compare(self, gap):
        """The detector's sign (1 when it takes fb as leading) at the next comparison, fb gap after ref."""
        self.index += 1
        vdd = self.vdd
        for name in ("fb", "fbb"):
            low, high = (0, vdd) if name == "fb" else (vdd, 0)
            start = FIRST_EDGE + self.index * COMPARISON + gap - EDGE / 2
            self.session.command(f"alter @V{name}_src[pulse] = [ {low:g} {high:g} {start:.6g} {EDGE:g} {EDGE:g} "
                                 f"{COMPARISON / 2:.6g} {COMPARISON:.6g} ]")
        at = FIRST_EDGE + self.index * COMPARISON + DECIDE_AFTER
        self.session.run_to(at)
        text = self.session.command(f"meas tran sign_now find v(xbbpd.sign) at={at - 0.1e-9:.6g}")
        found = spice.values(text)
        if "sign_now" not in found or spice.failed(text):
            raise FitError(f"the detector's sign could not be read at comparison {self.index}")
        self.gaps.append((self.index, gap))
        return found["sign_now"] > vdd / 2

    def threshold(self, low, high, check=True):
        search = Bisection(low, high, OFFSET_RESOLUTION)
        if not check:
            search.checked = {"low": True, "high": True}
        while (probe := search.probe()) is not None:
            search.record(probe, self.compare(probe))
        found = search.threshold()
        if not check and (found - low < 2 * OFFSET_RESOLUTION or high - found < 2 * OFFSET_RESOLUTION):
            raise FitError(f"the detector's threshold {found * 1e12:.1f} ps lies at an end of its bracket")
        return found

    def waves(self):
        self.session.command("wrdata detector.txt v(ref) v(fb) v(up) v(dn) v(clk40) v(strobe) v(vdd_pfd)")
        return measure.read_columns(self.folder / "detector.txt", ["ref", "fb", "up", "dn", "clk40", "strobe", "supply"])

    def close(self):
        self.session.close()


def detector(where, folder, clk40_lead):
    """Offset at ofs 64 and the ofs step against fb minus ref at the pins, strobe after clk40,
    and the PFD's delays and their supply sensitivity."""
    session = DetectorSession(where, folder, clk40_lead)
    try:
        for _ in range(LEAD_IN):
            session.compare(0.0)
        # Most corners put the offset within OFFSET_GUESS, which saves three comparisons. An end
        # that reads wrong sends the search to the whole bracket.
        try:
            middle = session.threshold(-OFFSET_GUESS, OFFSET_GUESS)
        except measure.MeasureError:
            middle = session.threshold(-OFFSET_BRACKET, OFFSET_BRACKET)
        thresholds = {64: middle}
        session.set_code(64 + STEP_CODES)
        session.compare(0.0)
        guess = middle - STEP_CODES * NOMINAL_OFS_STEP
        thresholds[64 + STEP_CODES] = session.threshold(guess - STEP_BRACKET, guess + STEP_BRACKET, check=False)
        time, wave = session.waves()
    finally:
        session.close()

    vdd = where["vdd"]
    ref = measure.crossings(time, wave["ref"], vdd / 2)
    fb = measure.crossings(time, wave["fb"], vdd / 2)
    up = edge_delays(ref, measure.crossings(time, wave["up"], vdd / 2), 1e-9)
    dn = edge_delays(fb, measure.crossings(time, wave["dn"], vdd / 2), 1e-9)
    supply = waveform_phasor(time, wave["supply"], RIPPLE_HZ, FIRST_EDGE, math.floor((time[-1] - FIRST_EDGE) * RIPPLE_HZ))
    clk40 = measure.crossings(time, wave["clk40"], vdd / 2)
    strobe = measure.crossings(time, wave["strobe"], vdd / 2)
    after = edge_delays(clk40, strobe, CRYSTAL / 2)
    if len(after) < 2:
        raise FitError("the detector run gave fewer than two strobes")
    return {"offset_s": -thresholds[64],
            "ofs_step_s": (thresholds[64] - thresholds[64 + STEP_CODES]) / STEP_CODES,
            "thresholds": thresholds, "strobe_after_clk40_s": float(np.mean(after[1:, 1])),
            "comparisons": session.index,
            "pfd_ref_s_per_v": signed_gain(ripple_phasor(up[:, 0], up[:, 1], RIPPLE_HZ) / supply),
            "pfd_fb_s_per_v": signed_gain(ripple_phasor(dn[:, 0], dn[:, 1], RIPPLE_HZ) / supply)}


# ============================================================================
# lock detector
# ============================================================================

WINDOW_BRACKET = (150e-12, 600e-12)
WINDOW_RESOLUTION = 2e-12
WINDOW_READ = 5.0e-9


class WindowSession:
    """The PFD into the pump's switch gates and lockdet, with fb moved against ref from one
    comparison to the next and strobe midway after every comparison, so each one is judged
    on its own."""

    def __init__(self, where, folder):
        self.where, self.folder, self.vdd = where, folder, where["vdd"]
        vdd = self.vdd
        body = [
            f"Vdd vdd 0 {vdd:g}",
            f"Vclean clean 0 {vdd:g}",
            f"Vref_src ref_src 0 pulse(0 {vdd:g} {FIRST_EDGE - EDGE / 2:.6g} {EDGE:g} {EDGE:g} "
            f"{COMPARISON / 2:.6g} {COMPARISON:.6g})",
            f"Vfb_src fb_src 0 pulse(0 {vdd:g} {FIRST_EDGE - EDGE / 2:.6g} {EDGE:g} {EDGE:g} "
            f"{COMPARISON / 2:.6g} {COMPARISON:.6g})",
            f"Vst_src st_src 0 pulse(0 {vdd:g} {FIRST_EDGE + COMPARISON / 2 - EDGE / 2:.6g} {EDGE:g} {EDGE:g} "
            f"{COMPARISON / 4:.6g} {COMPARISON:.6g})",
            *clock_driver("ref", "ref_src", "ref", "clean"),
            *clock_driver("fb", "fb_src", "fb", "clean"),
            *clock_driver("st", "st_src", "strobe", "clean"),
            "Xpfd ref fb up upb dn dnb vdd 0 pfd",
            *(f"Cpump_{net} {net} 0 {PUMP_GATES}" for net in ("up", "upb", "dn", "dnb")),
            "Xlockdet up dn strobe win vdd 0 lockdet",
            "Cwin win 0 5f",
            ".options method=trap klu",
            ".save v(win)",
        ]
        self.session = spice.Session("\n".join(body), folder, "window", where)
        self.index = 0
        self.session.command(f"stop when time > {FIRST_EDGE + WINDOW_READ:.6g}",
                             f"tran 1p {200 * COMPARISON:.6g} 0 {RING_STEP:.3g}")

    def compare(self, error):
        """win after one comparison with fb error after ref: 1 when lockdet did not mark a miss."""
        self.index += 1
        vdd = self.vdd
        start = FIRST_EDGE + self.index * COMPARISON + error - EDGE / 2
        self.session.command(f"alter @Vfb_src[pulse] = [ 0 {vdd:g} {start:.6g} {EDGE:g} {EDGE:g} "
                             f"{COMPARISON / 2:.6g} {COMPARISON:.6g} ]")
        at = FIRST_EDGE + self.index * COMPARISON + WINDOW_READ
        self.session.run_to(at)
        text = self.session.command(f"meas tran win_now find v(win) at={at - 0.1e-9:.6g}")
        found = spice.values(text)
        if "win_now" not in found or spice.failed(text):
            raise FitError(f"lockdet's win could not be read at comparison {self.index}")
        return found["win_now"] > vdd / 2

    def close(self):
        self.session.close()


def lockdet_window(where, folder):
    """The phase error above which lockdet marks a miss, with fb late and with fb early."""
    session = WindowSession(where, folder)
    try:
        for _ in range(LEAD_IN):
            if not session.compare(0.0):
                raise FitError("lockdet marks a miss with no phase error")
        found = {}
        for side in (1, -1):
            search = Bisection(*WINDOW_BRACKET, WINDOW_RESOLUTION)
            while (probe := search.probe()) is not None:
                search.record(probe, session.compare(side * probe))
            found["late" if side > 0 else "early"] = search.threshold()
    finally:
        session.close()
    return found


# ============================================================================
# parameter file
# ============================================================================

GENERATED = "generated by benches/fit.py from block runs at its corner; do not edit"


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def rtl_pump_gain():
    sys.path.insert(0, str(ROOT / "tb"))
    import constants
    return constants.rtl_constants()["PUMP_GAIN"]


def logic_pump_code(frequency_low, frequency_high, ratio, crystal_hz=1 / CRYSTAL, gain=None):
    """The pump code that dubra_ctrl sets after band search: D is the difference of the fb counts
    over 64 crystal cycles at the two preset levels, and the code is round(PUMP_GAIN / D) - 1,
    worked out by repeated addition as the RTL does, 15 when D is not positive or the quotient
    reaches 16."""
    gain = rtl_pump_gain() if gain is None else gain
    counts = [math.floor(64 * frequency / (ratio * crystal_hz)) for frequency in (frequency_low, frequency_high)]
    difference = counts[1] - counts[0]
    if difference <= 0:
        return 15, difference
    total, quotient = (difference + 1) >> 1, 0
    while total <= gain and quotient != 16:
        total += difference
        quotient += 1
    return (15 if quotient == 16 else max(quotient - 1, 0)), difference


def model_pump_code(params, ratio, band, gain=None):
    """logic_pump_code with the ring's frequencies at the preset levels read from the model."""
    sys.path.insert(0, str(ROOT))
    from model.loop import Loop
    ring = Loop(params)
    regulator = params["regulator"]
    low, high = (ring.frequency(ring.vbase + regulator["dc_gain"] * (level - params["vmid"]), band)[0]
                 for level in params["preset_levels_v"][1:])
    return logic_pump_code(low, high, ratio, params["crystal_hz"], gain)


def ring_table(ring):
    """ln f of every band over the grid in vreg_r: the ratio bands from their levels, the others
    from their one point at vmid along the nearest ratio band's curve."""
    grid = np.array(GRID)
    curves = {}
    for ratio in RATIOS:
        levels = ring["levels"][ratio]
        curves[ring["bands"][ratio]] = onto_grid([stats["vreg"] for stats in levels],
                                                 [math.log(stats["freq"]) for stats in levels], grid)
    table, scaled = [], []
    for band in range(BANDS):
        if band in curves:
            table.append(curves[band])
            continue
        nearest = min(curves, key=lambda other: abs(other - band))
        point = ring["vmid"][band]
        shape = curves[nearest] - np.interp(point["vreg"], grid, curves[nearest])
        table.append(math.log(point["freq"]) + shape)
        scaled.append(band)
    return [[float(math.exp(value)) for value in band] for band in table], scaled


def parameters(where, blocks):
    """The model's parameter file from the block runs at one corner."""
    pump, ring, charge, quad, place, start, delays, found = (
        blocks[name] for name in ("pump", "ring", "charge", "quad", "place", "start", "delays", "detector"))
    code = blocks["charge_code"]
    vmid = pump["preset"]
    currents = (pump["up"] + pump["down"]) / 2
    steps = ring["steps"]
    dc_gain = float(np.mean([fit["dc_gain"] for fit in steps]))
    offsets = [place[ratio]["vreg"] - vmid - dc_gain * (place[ratio]["vctrl"] - vmid) for ratio in RATIOS]
    freq_hz, scaled = ring_table(ring)
    quad_section, quad_other = quad
    r, c1, c2 = pump["loaded"]
    unmeasured = []
    return {
        "extra": {
            "generated": GENERATED,
            "unmeasured": unmeasured,
            "notes": {
                "lockdet.window_s": "the smaller of the windows with fb late and fb early (lockdet_window_s)",
                "filter": "fitted at vctrl with the pump and the regulator's input on it; filter_alone is the cell alone",
                "ring.freq_hz": f"bands {scaled} are measured at vmid only and follow the nearest ratio band's curve",
                "quad.0.4": "dt1_s is the 1.2 V pk-pk list moved by the change of dt1 at the same codes; "
                            "fine_step_s and dcc_step_s are from the 1.2 V pk-pk run",
                "quad.fine_step_s": "the mean step from coarse 0 to coarse 3 at fine code 0, so a carry moves "
                                    "150 fine codes; fine_step_local_s is the step at the calibrator's codes",
                "supply.pfd_s_per_v": "ref path minus fb path, since a shift common to both moves no charge",
                "regulator.offset_v": "in place, with the filter on vctrl; offset_source_v is with vctrl from a source",
            },
            "filter_alone": dict(zip(("r", "c1", "c2"), pump["alone"])),
            "bands": {str(ratio): band for ratio, band in ring["bands"].items()},
            "vlock_source_v": {str(ratio): value for ratio, value in ring["vlock"].items()},
            "offset_source_v": float(np.mean([ring["lock"][ratio]["vreg"] - ring["lock"][ratio]["vctrl"]
                                              for ratio in RATIOS])),
            "ring_in_place_hz": {str(ratio): place[ratio]["freq"] for ratio in RATIOS},
            "regulator_steps": steps,
            "fine_step_local_s": quad_other["local"],
            "quad_best": quad_other["amplitudes"],
            "detector_thresholds_s": {str(code_): value for code_, value in found["thresholds"].items()},
            "pfd_ref_s_per_v": found["pfd_ref_s_per_v"],
            "pfd_fb_s_per_v": found["pfd_fb_s_per_v"],
            "strobe_after_clk40_s": found["strobe_after_clk40_s"],
            "clk40_to_edge1_s": quad_other["clk40_to_edge1_s"],
            "lockdet_window_s": blocks["lockdet"],
            "cpu_s": blocks["cpu"],
        },
        "corner": where["name"],
        "vdd": where["vdd"],
        "temp": where["temp"],
        "crystal_hz": 1 / CRYSTAL,
        "vmid": vmid,
        "preset_levels_v": list(pump["levels"]),
        "filter": {"r": r, "c1": c1, "c2": c2},
        "pump": {"current_a": [float(value) for value in currents],
                 "mismatch": float((pump["up"][code] - pump["down"][code]) / currents[code]),
                 "charge_code": code, "charge_error_s": charge["error_s"], "charge_c": charge["charge_c"],
                 "leak_a": float(-pump["leak"])},
        "pfd": {"reset_s": charge["reset_s"], "ref_delay_s": charge["ref_delay_s"], "fb_delay_s": charge["fb_delay_s"]},
        "regulator": {"dc_gain": dc_gain, "offset_v": float(np.mean(offsets)),
                      "f0_hz": float(np.mean([fit["f0_hz"] for fit in steps])),
                      "zeta": float(np.mean([fit["zeta"] for fit in steps])), "zero_hz": None,
                      "start_s": start,
                      "psrr_20mhz": {str(ratio): [abs(place[ratio]["psrr"]),
                                                  math.degrees(cmath.phase(place[ratio]["psrr"]))] for ratio in RATIOS}},
        "ring": {"vreg_v": list(GRID), "freq_hz": freq_hz},
        "divider": {"delay_s": delays["div"]["delay_s"], "lsring_delay_s": place[STEP_RATIO]["lsring"]["delay_s"]},
        "quad": quad_section,
        "detector": {"offset_s": found["offset_s"], "ofs_step_s": found["ofs_step_s"],
                     "strobe_delay_s": found["strobe_after_clk40_s"] - quad_other["clk40_to_edge1_s"]},
        "lockdet": {"window_s": min(blocks["lockdet"].values())},
        "supply": {"f_hz": RIPPLE_HZ, "pp_v": RIPPLE_PP, "lsref_s_per_v": quad_other["lsref_s_per_v"],
                   "pfd_s_per_v": found["pfd_ref_s_per_v"] - found["pfd_fb_s_per_v"],
                   "lsring_s_per_v": place[STEP_RATIO]["lsring"]["s_per_v"], "div_s_per_v": delays["div"]["s_per_v"],
                   "obuf_s_per_v": delays["obuf"]["s_per_v"]},
    }


def measure_blocks(where, folder):
    """Every block run at the corner, one after another, with the CPU time of each."""
    blocks, cpu = {}, {}

    def timed(name, run, *args):
        before = cpu_seconds()
        blocks[name] = run(*args)
        cpu[name] = round(cpu_seconds() - before, 1)
        return blocks[name]

    ring = timed("ring", ring_and_regulator, where, folder)
    pump = timed("pump", pump_and_filter, where, folder)
    levels = pump["levels"][1:]
    lock = ring["levels"][STEP_RATIO]
    low, high = (math.exp(np.interp(level, [stats["vctrl"] for stats in lock],
                                    [math.log(stats["freq"]) for stats in lock])) for level in levels)
    blocks["charge_code"] = logic_pump_code(low, high, STEP_RATIO)[0]
    timed("charge", pump_charge, where, folder, blocks["charge_code"], pump["preset"])
    others = [ratio for ratio in RATIOS if ratio != STEP_RATIO]
    place = timed("place", supply_rejection, where, folder, "psrr", ring["bands"], ring["vlock"], blocks["charge_code"],
                  others, PLACE_STEP)
    place.update(timed("place6", supply_rejection, where, folder, "psrr6", ring["bands"], ring["vlock"],
                       blocks["charge_code"], [STEP_RATIO], RING_STEP))
    blocks["place"] = place
    timed("start", ring_start, where, folder, ring["bands"][STEP_RATIO], pump["preset"], blocks["charge_code"])
    timed("delays", vdd_delays, where, folder, STEP_RATIO)
    found = timed("quad", quadrupler, where, folder)
    blocks["quad"] = quad_figures(found, where["vdd"])
    timed("detector", detector, where, folder, blocks["quad"][1]["clk40_to_edge1_s"])
    timed("lockdet", lockdet_window, where, folder)
    blocks["cpu"] = cpu
    return blocks


def write(params, path):
    sys.path.insert(0, str(ROOT))
    from model import params as model_params
    model_params.validate(params)
    Path(path).write_text(json.dumps(params, indent=1) + "\n")


# ============================================================================
# the model's rows
# ============================================================================

RELOCK_ROWS = ("relock_ratio_us", "relock_standby_us")


def relock(path, folder):
    """relock_ratio_us and relock_standby_us from the logic's relock bench on the parameter file,
    the bands and pump codes that its cold start chose, and its other lines."""
    done = subprocess.run([sys.executable, str(ROOT / "tb/relock.py"), "--params", str(path), "--dir",
                           str(Path(folder) / "relock")], capture_output=True, text=True, cwd=ROOT)
    found = spice.values(done.stdout)
    chosen = re.search(r"bands \[([\d, ]+)\], pump codes \[([\d, ]+)\]", done.stdout)
    if done.returncode or any(row not in found for row in RELOCK_ROWS) or not chosen:
        raise FitError(f"the relock bench failed: {(done.stderr or done.stdout).strip().splitlines()[-1:]}")
    bands, codes = ([int(value) for value in group.split(",")] for group in chosen.groups())
    if len(bands) != len(RATIOS) or len(codes) != len(RATIOS):
        raise FitError(f"the relock bench chose {len(bands)} bands and {len(codes)} pump codes")
    lines = [line for line in done.stdout.splitlines() if not line.startswith(RELOCK_ROWS)]
    return {row: found[row] for row in RELOCK_ROWS}, dict(zip(RATIOS, zip(bands, codes))), lines


def figures(params, chosen=None):
    """Band, pump code, K, crossover and margin for each ratio, each ratio's supply jitter at both
    crystal amplitudes with its three paths, and its spur. chosen holds the (band, code) that
    the logic set for each ratio; without it both come from the logic's rule on the model."""
    sys.path.insert(0, str(ROOT))
    from model import analysis
    gain = rtl_pump_gain()
    rows = {}
    for ratio in RATIOS:
        band = analysis.band_for_ratio(params, ratio)
        rule, difference = model_pump_code(params, ratio, band, gain)
        if chosen:
            band, code = chosen[ratio]
        else:
            code = rule
        fc, margin = analysis.crossover_and_margin(params, ratio, code)
        constants = analysis.loop_constants(params, ratio, code, band)
        jitter = {amplitude: analysis.supply_jitter_pp(params, ratio, code, amplitude) for amplitude in AMPLITUDES}
        worse = max(jitter, key=jitter.get)
        paths = {path: analysis.supply_jitter_sum_pp(params, ratio, code, worse, (path,))
                 for path in ("ring", "reference", "vdd")}
        rows[ratio] = {"band": band, "icp": code, "rule": rule, "count_difference": difference, "fc": fc,
                       "margin": margin, "k": constants["gain"], "jitter": jitter, "paths": paths,
                       "spur": analysis.spur_40mhz_dbc(params, ratio, code)}
    return rows


def report(params, rows, lines=print):
    regulator, pump = params["regulator"], params["pump"]
    slope = (np.interp(5e-12, pump["charge_error_s"], pump["charge_c"])
             - np.interp(-5e-12, pump["charge_error_s"], pump["charge_c"])) / 10e-12
    lines("note: every figure below is from the model, fitted to block runs on the schematic at this corner")
    for ratio, row in rows.items():
        if row.get("rule", row["icp"]) != row["icp"]:
            lines(f"note: at N = {ratio} the logic chose pump code {row['icp']}, where its rule on the model's "
                  f"counts (D = {row['count_difference']}) gives {row['rule']}")
    for key in params["extra"]["unmeasured"]:
        lines(f"note: {key} is nominal, not measured: {params['extra']['notes'].get(key.split('[')[0], '')}")
    for ratio, row in rows.items():
        lines(f"n{ratio}_band = {row['band']}")
        lines(f"n{ratio}_icp_code = {row['icp']}")
        lines(f"n{ratio}_icp_ua = {pump['current_a'][row['icp']] * 1e6:.4g}")
        lines(f"n{ratio}_k_per_v = {row['k']:.4g}")
        lines(f"n{ratio}_bandwidth_mhz = {row['fc'] / 1e6:.4g}")
        lines(f"n{ratio}_phase_margin_deg = {row['margin']:.4g}")
        for amplitude in AMPLITUDES:
            lines(f"n{ratio}_supply_jitter_{amplitude.replace('.', 'v')}_pp_ps = {row['jitter'][amplitude] * 1e12:.4g}")
        for path, value in row.get("paths", {}).items():
            lines(f"n{ratio}_supply_jitter_{path}_only_pp_ps = {value * 1e12:.4g}")
        lines(f"n{ratio}_spur_40mhz_dbc = {row['spur']:.4g}")
        magnitude, phase = regulator["psrr_20mhz"][str(ratio)]
        lines(f"n{ratio}_psrr_in_place_db = {20 * math.log10(magnitude):.4g}")
    lines(f"charge_slope_ua = {slope * 1e6:.4g}")
    lines(f"charge_code = {pump['charge_code']}")
    lines(f"ring_start_ns = {regulator['start_s'] * 1e9:.4g}")
    lines(f"regulator_f0_mhz = {regulator['f0_hz'] / 1e6:.4g}")
    lines(f"regulator_zeta = {regulator['zeta']:.4g}")
    lines(f"filter_c2_pf = {params['filter']['c2'] * 1e12:.4g}")
    for amplitude in AMPLITUDES:
        quad = params["quad"][amplitude]
        name = amplitude.replace(".", "v")
        lines(f"quad_{name}_residual_max_ps = {max(map(abs, quad['residual_s'])) * 1e12:.4g}")
        lines(f"quad_{name}_supply_max_ps_per_v = {max(map(abs, quad['supply_s_per_v'])) * 1e12:.4g}")
    lines(f"lockdet_window_ps = {params['lockdet']['window_s'] * 1e12:.4g}")
    lines(f"detector_offset_ps = {params['detector']['offset_s'] * 1e12:.4g}")
    lines(f"detector_ofs_step_ps = {params['detector']['ofs_step_s'] * 1e12:.4g}")
    lines(f"bandwidth_min_mhz = {min(row['fc'] for row in rows.values()) / 1e6:.4g}")
    lines(f"bandwidth_max_mhz = {max(row['fc'] for row in rows.values()) / 1e6:.4g}")
    lines(f"phase_margin_deg = {min(row['margin'] for row in rows.values()):.4g}")
    lines(f"supply_jitter_pp_ps = {max(max(row['jitter'].values()) for row in rows.values()) * 1e12:.4g}")
    lines(f"spur_40mhz_dbc = {max(row['spur'] for row in rows.values()):.4g}")


# ---- lock window, dly overlap and preset levels ------------------------------

FINE_CODES = 255
PRESET_STEP = 0.1
PRESET_CODES = ("00", "01", "10")


def review_figures(params):
    """lockdet's window each way, dbl1's fine range against its largest coarse step, the pump's
    preset level errors, as (name, value) pairs in the printed units.

    The fine range takes the smaller of the two measured fine steps (the mean over the coarse
    codes and the local one at the calibrator's codes), so the overlap is not flattered."""
    extra, quad = params["extra"], params["quad"]["1.2"]
    window = extra["lockdet_window_s"]
    dt1 = np.asarray(quad["dt1_s"], float)
    steps = np.array([quad["fine_step_s"], extra["fine_step_local_s"]], float)
    levels = np.asarray(params["preset_levels_v"], float)
    values = [window["late"], window["early"], *dt1, *steps, *levels]
    if not np.all(np.isfinite(np.asarray(values, float))):
        raise FitError("a figure of the review cases is not finite")
    if len(dt1) != 4 or np.any(np.diff(dt1) <= 0) or np.any(steps <= 0):
        raise FitError("dt1 must rise over the four coarse codes and the fine steps must be positive")
    if len(levels) != len(PRESET_CODES):
        raise FitError(f"{len(levels)} preset levels, not {len(PRESET_CODES)}")
    coarse_step = float(np.max(np.diff(dt1)))
    fine_range = FINE_CODES * float(np.min(steps))
    targets = np.array([VMID, VMID - PRESET_STEP, VMID + PRESET_STEP])
    errors = np.abs(levels - targets)
    found = [("lockdet_window_lag_ps", window["late"] * 1e12),
             ("lockdet_window_lead_ps", window["early"] * 1e12),
             ("dbl1_coarse_step_ps", coarse_step * 1e12),
             ("dbl1_fine_range_ps", fine_range * 1e12),
             ("dbl1_fine_overlap_ps", (fine_range - coarse_step) * 1e12)]
    found += [(f"pump_preset_error_{code}_mv", error * 1e3) for code, error in zip(PRESET_CODES, errors)]
    found.append(("pump_preset_error_max_mv", float(np.max(errors)) * 1e3))
    return found


def review(params, lines=print):
    for name, value in review_figures(params):
        lines(f"{name} = {value:.4g}")


# ============================================================================
# random jitter, an estimate
# ============================================================================

JITTER_CORNER = "tt"
JITTER_RATIO = 6


def noise_codes(params, row):
    """The 960 MHz operating point of the noise decks: the logic's band and pump code, the lock
    point, the model's best trims at 1.2 V pk-pk, and the share of each comparison that the
    pump's legs conduct into vctrl (the PFD's reset width plus the static phase error)."""
    sys.path.insert(0, str(ROOT))
    from model import analysis
    vlock, vreg = analysis.lock_point(params, JITTER_RATIO, row["band"])
    dly, dcc, _, _ = analysis.best_codes(params, "1.2")
    fcmp = analysis.comparison_hz(params)
    duty = (params["pfd"]["reset_s"] + abs(analysis.static_error(params, row["icp"]))) * fcmp
    return {"dcc": dcc, "dly": dly, "icp": row["icp"], "band": row["band"], "vlock": vlock, "vreg": vreg,
            "duty": duty}


def ring_sources(found):
    """The ring's and its regulator's parts from ring_noise.measure."""
    sys.path.insert(0, str(ROOT))
    from model import noise as model_noise
    missing = [key for key in ("f_osc_hz", "a2", "a3", "regulator_psd", "ring_hz_per_v") if key not in found]
    if missing:
        raise FitError(f"the ring's noise lacks {', '.join(missing)}")
    return {"ring": model_noise.ring_parts(found["a2"], found["a3"], found["f_osc_hz"]),
            "regulator": model_noise.regulator_parts(found["regulator_psd"], found["ring_hz_per_v"], found["f_osc_hz"])}


def random_jitter(params, row, where, folder, cpu):
    """Random jitter at 960 MHz over 10 kHz to 40 MHz from the noise decks and the ring's ISF,
    through the fitted loop, at the worse crystal amplitude; the curves go to phase_noise.json."""
    sys.path.insert(0, str(ROOT))
    import noise
    import ring_noise
    from model import analysis
    from model import noise as model_noise
    before = cpu_seconds()
    found = noise.measure_sources(where, Path(folder) / "noise", noise_codes(params, row))
    cpu["noise"] = round(cpu_seconds() - before, 1)
    before = cpu_seconds()
    ring = ring_noise.measure(where, Path(folder) / "ring_noise")
    cpu["ring_noise"] = round(cpu_seconds() - before, 1)

    common = {**ring_sources(ring), "pump": found["pump"], "divider": found["divider"],
              "crystal": model_noise.crystal_parts(params["crystal_hz"])}
    each = {amplitude: analysis.jitter_rms(params, JITTER_RATIO, row["icp"],
                                           {**common, "reference": list(reference["parts"].values())})
            for amplitude, reference in found["reference"].items()}
    amplitude, _ = noise.worst({key: value["total_s"] for key, value in each.items()})
    result = each[amplitude]

    transfers = model_noise.model_transfers(params, JITTER_RATIO, row["icp"])
    parts = {"reference": found["reference"][amplitude]["parts"].values(), "pump": found["pump"],
             "divider": found["divider"]}
    curves = {"run": str(folder), "corner": where["name"], "ratio": JITTER_RATIO, "icp": row["icp"],
              "amplitude_v": amplitude,
              "freq_hz": [float(value) for value in result["freq"]],
              "dbc": {name: [float(value) for value in values] for name, values in result["dbc"].items()},
              "jitter_ps": {name: value * 1e12 for name, value in result["each_s"].items()},
              "total_ps": result["total_s"] * 1e12,
              "total_by_amplitude_ps": {str(key): value["total_s"] * 1e12 for key, value in each.items()},
              "parts_ps": {group: {part.label: model_noise.part_jitter(part, transfers) * 1e12 for part in members}
                           for group, members in parts.items()},
              "edges_ps": {str(key): {str(edge): value * 1e12 for edge, value in reference["edges_s"].items()}
                           for key, reference in found["reference"].items()},
              "ring": {key: ring[key] for key in ("f_osc_hz", "a2", "a3", "gamma_rms", "gamma_dc", "l_1mhz_dbc",
                                                  "ring_hz_per_v") if key in ring},
              "codes": noise_codes(params, row),
              "stages": found["stages"], "sqbuf": {str(key): value for key, value in found["sqbuf"].items()},
              "cpu_s": {"noise": cpu["noise"], "ring_noise": cpu["ring_noise"]}}
    (Path(folder) / "phase_noise.json").write_text(json.dumps(curves, indent=1) + "\n")
    return result, amplitude


def report_jitter(result, amplitude, lines=print):
    lines("note: jitter_rms_ps and the jitter_*_ps lines are an estimate of random jitter, from .noise of each "
          "block at its switching point and the ring's impulse sensitivity function, through the fitted loop")
    lines(f"note: random jitter at {amplitude:g} V pk-pk crystal, the worse of the two amplitudes")
    for name, value in result["each_s"].items():
        lines(f"jitter_{name}_ps = {value * 1e12:.4g}")
    lines(f"jitter_rms_ps = {result['total_s'] * 1e12:.4g}")


def bench(where, folder):
    """The model bench: block runs, the parameter file, the relock bench, then the model's rows
    with the bands and pump codes that the logic chose in its cold start.

    A failed relock run leaves its two rows unprinted, so they fail as not measured, while the
    other rows are still judged."""
    folder = Path(folder)
    try:
        blocks = measure_blocks(where, folder)
        params = parameters(where, blocks)
        path = folder / "params.json"
        write(params, path)
        before = cpu_seconds()
        try:
            found, chosen, notes = relock(path, folder)
            print("note: bands and pump codes are those that the logic chose in the relock bench's cold start")
        except FitError as error:
            found, chosen, notes = None, None, [f"error: {error}"]
            print("note: the relock bench failed, so bands and pump codes follow the logic's rule on the model")
        blocks["cpu"]["relock"] = round(cpu_seconds() - before, 1)
        rows = figures(params, chosen)
        report(params, rows)
        review(params)
        if where["name"] == JITTER_CORNER:
            try:
                report_jitter(*random_jitter(params, rows[JITTER_RATIO], where, folder, blocks["cpu"]))
            except (ImportError, spice.SimulationError, measure.MeasureError, FitError, ValueError,
                    RuntimeError) as error:
                print(f"note: no random jitter estimate: {error}")
                print(f"bench model: no random jitter estimate: {error}", file=sys.stderr)
        else:
            print(f"note: random jitter is estimated at {JITTER_CORNER} only, where the specification gives it")
        for line in notes:
            print(f"note: {line}")
        if found:
            for row in RELOCK_ROWS:
                print(f"{row} = {found[row]:.4g}")
        print("note: CPU seconds " + ", ".join(f"{name} {value:g}" for name, value in blocks["cpu"].items())
              + f", in all {cpu_seconds():.0f}")
    except (spice.SimulationError, measure.MeasureError, FitError, ValueError) as error:
        sys.exit(f"bench model failed: {error}")


def main():
    parser = argparse.ArgumentParser(description="fit the loop model's parameters at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--write", required=True, help="the parameter file to write")
    parser.add_argument("--dir", help="run folder (default build/run/fit_CORNER)")
    args = parser.parse_args()
    where = spice.corner(args.corner, args.vdd, args.temp)
    folder = Path(args.dir or ROOT / "build/run" / f"fit_{where['name']}")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        params = parameters(where, measure_blocks(where, folder))
        params["extra"]["generated"] = (f"generated by `make model-params` (python3 benches/fit.py --corner "
                                        f"{where['name']} --write {args.write}); do not edit")
        write(params, args.write)
        print("note: bands and pump codes follow the logic's rule on the model")
        report(params, figures(params))
        review(params)
    except (spice.SimulationError, measure.MeasureError, FitError, ValueError) as error:
        sys.exit(f"fit failed: {error}")


if __name__ == "__main__":
    main()
