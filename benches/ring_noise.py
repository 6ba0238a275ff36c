#!/usr/bin/env python3
# ============================================================================
# ring_noise.py  Ring and ring regulator phase noise estimate
# ============================================================================

import argparse
import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import corner  # noqa: E402
import measure as meas  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
TARGET = corner.RATIO * corner.FREF
NODES = ("osc", "n2", "n3")


class NoiseError(RuntimeError):
    pass


# ============================================================================
# decks
# ============================================================================

def probe_ring(text):
    """The ring's subcircuit from a netlist, as ring_probe with n2 and n3 brought out as ports,
    so that kicks and holding sources can reach them."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(r"^\.subckt\s+ring\s+([^\n]*)\n(.*?)^\.ends\b", text, re.M | re.I | re.S)
    if not found:
        raise NoiseError("no subcircuit ring in the netlist")
    ports, body = found.group(1).split(), found.group(2)
    for node in NODES[1:]:
        if node in ports or not re.search(rf"(?<!\S){node}(?!\S)", body):
            raise NoiseError(f"the ring's subcircuit has no inner node {node}")
    return "\n".join([f".subckt ring_probe {' '.join(ports)} {' '.join(NODES[1:])}", body.rstrip(), ".ends ring_probe"])


def ring_text():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    return Path(netlist).read_text() if netlist else spice.netlist("ring").read_text()


def ring_lines(where, band, vset):
    """The ring on a forced supply with lsring, div and obuf as its load, as the ringcell bench
    runs it."""
    vdd = where["vdd"]
    supply = [f"Vctl vset 0 {vset:.6g}" if line.startswith("Vctl ") else line for line in corner.forced_supply(vdd)]
    return [
        *supply,
        probe_ring(ring_text()),
        "Vsense vreg vring 0",
        corner.code_sources({**corner.bits("band", band, 3), **corner.bits("n", corner.RATIO_BITS[corner.RATIO], 2),
                             "out_en": 1}, vdd),
        *corner.control("div_rstb", f"{vdd:g}"),
        "Xring band0 band1 band2 osc vring 0 n2 n3 ring_probe",
        "Xls osc ck vdd 0 lsring",
        "Xdiv ck n0 n1 div_rstb fb fbb vdd 0 div",
        "Xobuf ck out_en clkout vdd 0 obuf",
        "Cfb fb 0 15f",
        "Cfbb fbb 0 10f",
        "Cclkout clkout 0 200f",
    ]


# ============================================================================
# lock point
# ============================================================================

SEARCH_STEP = 20e-12
SEARCH_START = 6e-9
SEARCH_SETTLE = 4e-9
SEARCH_WINDOW = 8e-9
NOMINAL_GAIN = 2.0
LOCK_TOLERANCE = 2e-4
SECANT_TRIES = 5
GAIN_STEP = 0.01


class RingPoints:
    """The ring on its forced supply in one transient, moved from point to point by altering the
    band and the source behind the supply."""

    def __init__(self, where, folder):
        self.where, self.folder, self.count = where, Path(folder).resolve(), 0
        body = ring_lines(where, 0, corner.VMID) + [".ic v(osc)=0", ".options method=trap klu",
                                                    ".save v(osc) v(vreg) i(vsense)"]
        self.session = spice.Session("\n".join(body), self.folder, "lock", where)
        self.session.command(f"stop when time > {SEARCH_START:.6g}",
                             f"tran {SEARCH_STEP:.3g} 10u 0 {SEARCH_STEP:.3g}")
        self.time = SEARCH_START

    def close(self):
        self.session.close()

    def point(self, band, vset):
        """Frequency, mean vreg and mean ring current at one point, after SEARCH_SETTLE."""
        vdd = self.where["vdd"]
        self.session.command(*(f"alter V{bit} dc = {vdd * level:g}" for bit, level in corner.bits("band", band, 3).items()),
                             f"alter Vctl dc = {vset:.6g}")
        start = self.time + SEARCH_SETTLE
        self.time = start + SEARCH_WINDOW
        self.session.run_to(self.time)
        self.count += 1
        path = self.folder / f"lock_{self.count}.txt"
        self.session.command(f"wrdata {path.name} v(osc) v(vreg) i(vsense)")
        time, wave = meas.read_columns(path, ["osc", "vreg", "current"])
        inside = time >= start
        rises = meas.crossings(time[inside], wave["osc"][inside], float(np.mean(wave["vreg"][inside])) / 2)
        if len(rises) < 4:
            raise NoiseError(f"the ring gave {len(rises)} cycles at band {band}, {vset:.4f} V")
        return {"band": band, "vset": vset, "freq": (len(rises) - 1) / (rises[-1] - rises[0]),
                "vreg": meas.mean_power(time, wave["vreg"], 1.0, rises[0], rises[-1]),
                "current": meas.mean_power(time, wave["current"], 1.0, rises[0], rises[-1])}


def lock_point(where, folder, target=TARGET):
    """The band nearest target at vmid, the supply source that holds it at target by a secant on
    ln f, and two points GAIN_STEP either side for the gain and the ring's conductance."""
    ring = RingPoints(where, folder)
    try:
        at_vmid = []
        for band in range(corner.BANDS):
            at_vmid.append(ring.point(band, corner.VMID))
            if at_vmid[-1]["freq"] < target:
                break
        band = min(range(len(at_vmid)), key=lambda b: abs(at_vmid[b]["freq"] - target))
        tried = [at_vmid[band]]
        vset = corner.VMID + math.log(target / tried[0]["freq"]) / NOMINAL_GAIN
        for _ in range(SECANT_TRIES):
            tried.append(ring.point(band, vset))
            if abs(tried[-1]["freq"] / target - 1) < LOCK_TOLERANCE:
                break
            last, before = tried[-1], tried[-2]
            slope = math.log(last["freq"] / before["freq"]) / (last["vset"] - before["vset"])
            if not slope > 0:
                raise NoiseError(f"band {band} does not speed up with its supply near {vset:.4f} V")
            vset = last["vset"] + math.log(target / last["freq"]) / slope
        else:
            raise NoiseError(f"the ring's lock point did not converge ({tried[-1]['freq'] / target - 1:+.2e})")
        lock = tried[-1]
        low = ring.point(band, vset - GAIN_STEP)
        high = ring.point(band, vset + GAIN_STEP)
    finally:
        ring.close()
    siemens = (high["current"] - low["current"]) / (high["vreg"] - low["vreg"])
    if not siemens > 0:
        raise NoiseError(f"the ring's current does not rise with vreg at band {band}")
    if not corner.WINDOW[0] <= lock["vreg"] <= corner.WINDOW[1]:
        raise NoiseError(f"band {band} holds {target / 1e6:g} MHz only at vreg {lock['vreg']:.3f} V")
    return {**lock, "low": low, "high": high, "searched": len(at_vmid) + len(tried) - 1,
            "hz_per_v": (high["freq"] - low["freq"]) / (high["vreg"] - low["vreg"]),
            "siemens": siemens}


# ============================================================================
# impulse sensitivity: measurement
# ============================================================================

def matched_delays(reference, kicked, period):
    """Delay of each crossing of the kicked run behind the same crossing of the unkicked run, with
    the kicked run's crossing times. Both lists start at the same crossing."""
    reference, kicked = np.asarray(reference, float), np.asarray(kicked, float)
    if reference.ndim != 1 or kicked.ndim != 1 or len(reference) < 2 or len(kicked) < 2:
        raise NoiseError("each run needs two or more crossings of every kind")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(kicked))):
        raise NoiseError("a crossing time is not finite")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(kicked) <= 0):
        raise NoiseError("crossing times must rise")
    count = min(len(reference), len(kicked))
    if abs(len(reference) - len(kicked)) > 1:
        raise NoiseError(f"the runs hold {len(reference)} and {len(kicked)} crossings")
    delays = kicked[:count] - reference[:count]
    if np.max(np.abs(delays)) > period / 4:
        raise NoiseError("a kicked crossing lies more than a quarter period from its unkicked one")
    return kicked[:count], delays


def kick_shifts(crossings, starts, first, period, skip=0.5, guard=10e-12, least=2):
    """Lasting delay (s) that each kick leaves, from the mean delay of every crossing in the
    window before it and in the window after it. crossings holds (kicked times, delays) pairs,
    one per kind of crossing. A window opens skip periods after a kick's start (first, for the
    window before the first kick) and closes guard before the next kick's start.

    Returns the shifts, the delay before each kick and the largest spread (standard deviation)
    of the delays within a window, which shows the numerical floor."""
    starts = np.asarray(starts, float)
    if len(starts) < 1 or np.any(np.diff(starts) <= 0) or not first < starts[0]:
        raise NoiseError("kicks must start in order, after the first window opens")
    if not period > 0 or not 0 < skip < 1:
        raise NoiseError("the period must be positive and the skip within one period")
    times = np.concatenate([np.asarray(t, float) for t, _ in crossings])
    delays = np.concatenate([np.asarray(d, float) for _, d in crossings])
    if len(times) != len(delays):
        raise NoiseError("every crossing needs its delay")
    opens = np.concatenate([[first], starts + skip * period])
    closes = np.concatenate([starts, [starts[-1] + (starts[-1] - starts[-2] if len(starts) > 1 else period)]]) - guard
    offsets, spread = [], 0.0
    for low, high in zip(opens, closes):
        chosen = delays[(times >= low) & (times < high)]
        if len(chosen) < least:
            raise NoiseError(f"{len(chosen)} crossings between {low * 1e9:.3f} and {high * 1e9:.3f} ns")
        offsets.append(chosen.mean())
        spread = max(spread, float(chosen.std()))
    offsets = np.array(offsets)
    return np.diff(offsets), offsets[:-1], spread


def kick_phases(centers, rises, before, period):
    """Phase (rad, 0 to 2 pi) of each kick's centre after the last rising osc crossing of the
    unkicked run, moved by the delay that the kicked run had gathered before it."""
    centers, rises, before = (np.asarray(value, float) for value in (centers, rises, before))
    if centers.shape != before.shape or len(rises) < 2:
        raise NoiseError("each kick needs its delay, and osc needs rising crossings")
    moved = centers - before
    index = np.searchsorted(rises, moved) - 1
    if np.any(index < 0):
        raise NoiseError("a kick comes before the first rising osc crossing")
    return 2 * np.pi * np.mod((moved - rises[index]) / period, 1.0)


def sensitivity(shifts, charge, period):
    """The kicks' phase shifts per charge (rad/C); a later edge is a phase lost."""
    if not charge > 0 or not period > 0:
        raise NoiseError("the kick's charge and the period must be positive")
    return -2 * np.pi * np.asarray(shifts, float) / period / charge


GRID = 720


def on_grid(theta, values, count=GRID):
    """Samples at phases theta (rad), interpolated linearly and periodically onto count even phases."""
    theta, values = np.asarray(theta, float), np.asarray(values, float)
    if theta.ndim != 1 or theta.shape != values.shape or len(theta) < 3:
        raise NoiseError("a periodic function needs three or more samples, one value per phase")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(values))):
        raise NoiseError("a phase or value is not finite")
    wrapped = np.mod(theta, 2 * np.pi)
    if len(np.unique(np.round(wrapped, 12))) != len(wrapped):
        raise NoiseError("two samples share a phase")
    return np.interp(np.arange(count) * 2 * np.pi / count, wrapped, values, period=2 * np.pi)


def isf_figures(theta, gamma):
    """Gamma_dc and Gamma_rms of a sampled impulse sensitivity function."""
    grid = on_grid(theta, gamma)
    return float(grid.mean()), float(np.sqrt(np.mean(grid ** 2)))


# ============================================================================
# phase noise from the sensitivities and the device noise
# ============================================================================

def phase_noise(nodes):
    """a2 and a3 (rad^2/Hz at 1 Hz, single-sided) of S_phi(f) = a2 / f^2 + a3 / f^3.

    Each node holds its sensitivity (phases and rad/C) and its noise at the frozen points of the
    cycle: the white current PSD (A^2/Hz) and, for each device, its flicker PSD times frequency
    (A^2). White noise enters through the mean of the squared product of sensitivity and noise
    amplitude, and each device's flicker through the square of the mean product, since a slow
    source sees only the cycle's average (the dc term of the effective sensitivity)."""
    if not nodes:
        raise NoiseError("no node to combine")
    white, flicker = 0.0, 0.0
    for name, node in nodes.items():
        g = on_grid(node["theta"], node["g"])
        s_white = on_grid(node["points"], node["white"])
        if np.any(s_white < 0):
            raise NoiseError(f"{name}: a white noise level is negative")
        white += np.mean(g ** 2 * s_white)
        devices = node["flicker"]
        if not devices:
            raise NoiseError(f"{name}: no device flicker")
        for device, levels in devices.items():
            levels = np.asarray(levels, float)
            if np.any(levels < 0):
                raise NoiseError(f"{name}: {device} has a negative flicker level")
            flicker += np.mean(g * np.sqrt(on_grid(node["points"], levels))) ** 2
    return white / (2 * np.pi) ** 2, flicker / (2 * np.pi) ** 2


def phase_noise_dbc(a2, a3, offset):
    """L(offset) in dBc/Hz, half the single-sided S_phi."""
    if not offset > 0 or a2 < 0 or a3 < 0 or a2 + a3 == 0:
        raise NoiseError("L needs a positive offset and non-negative, not both zero, coefficients")
    return 10 * math.log10((a2 / offset ** 2 + a3 / offset ** 3) / 2)


def figure_of_merit(l_dbc, offset, frequency, power):
    """L + 10 log(P / 1 mW) - 20 log(f0 / offset), in dBc/Hz."""
    if not (offset > 0 and frequency > 0 and power > 0):
        raise NoiseError("the figure of merit needs a positive offset, frequency and power")
    return l_dbc + 10 * math.log10(power / 1e-3) - 20 * math.log10(frequency / offset)


# ============================================================================
# impulse sensitivity: runs
# ============================================================================

START = 8e-9
KICKS = 20
CYCLES = 1
KICK_WIDTH = 10e-12
KICK_SHARE = 0.003
STEPS = 200
SKIP = 0.5
GUARD = 10e-12
POINTS = 16


def kick_plan(period, nodes=NODES, kicks=KICKS, start=START, cycles=None):
    """Start times of each node's kicks. Kicks follow one another cycles + 1 / kicks periods
    apart, so each train steps once through the cycle."""
    spacing = ((CYCLES if cycles is None else cycles) + 1 / kicks) * period
    return {node: start + (index * kicks + np.arange(kicks)) * spacing for index, node in enumerate(nodes)}


def kick_source(node, starts, charge, width=None):
    """Triangular current pulses of the given charge into node. A zero charge keeps the corners,
    so the unkicked run takes the same breakpoints."""
    width = width or KICK_WIDTH
    peak = 2 * charge / width
    corners = ["0 0"]
    for start in starts:
        corners += [f"{start:.9e} 0", f"{start + width / 2:.9e} {peak:.6e}", f"{start + width:.9e} 0"]
    rows = [" ".join(corners[index:index + 6]) for index in range(0, len(corners), 6)]
    return [f"Ikick_{node} 0 {node} pwl({rows[0]}"] + [f"+ {row}" for row in rows[1:]] + ["+ )"]


def isf_run(where, folder, name, lock, plan, charges, stop, step):
    """One transient of the ring at its lock point with the planned kicks; the node waveforms."""
    body = ring_lines(where, lock["band"], lock["vset"])
    for node, starts in plan.items():
        body += kick_source(node, starts, charges.get(node, 0.0))
    body += [".ic v(osc)=0", ".options method=trap klu", ".save v(osc) v(n2) v(n3) v(vreg)", ".control",
             f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata {name}.txt v(osc) v(n2) v(n3) v(vreg)", ".endc"]
    spice.run("\n".join(body), folder, name, where)
    return meas.read_columns(Path(folder) / f"{name}.txt", [*NODES, "vreg"])


def node_crossings(time, wave, level, after):
    """Rising and falling crossings of each ring node after a time, by kind."""
    found = {}
    for node in NODES:
        for rising in (True, False):
            edges = meas.crossings(time, wave[node], level, rising)
            found[(node, rising)] = edges[edges > after]
    return found


def frozen_points(time, wave, rises, count=POINTS):
    """Node voltages at count even phases of the last whole unkicked cycle, from its rising osc
    crossing."""
    if len(rises) < 2:
        raise NoiseError("the unkicked run has no whole cycle")
    begin, end = rises[-2], rises[-1]
    instants = begin + (end - begin) * np.arange(count) / count
    return [{node: float(np.interp(instant, time, wave[node])) for node in (*NODES, "vreg")} for instant in instants]


# ============================================================================
# device noise at the frozen points
# ============================================================================

F_FLICKER = 1e6
PRINT_CHUNK = 10
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(text, names):
    """Values of 'name = value' lines for each of names; a complex value gives (re, im)."""
    found = {}
    for match in re.finditer(rf"^(\S+) = ({NUMBER})(?:,({NUMBER}))?\s*$", text, re.M):
        value = float(match.group(2))
        found[match.group(1).lower()] = complex(value, float(match.group(3))) if match.group(3) else value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise NoiseError(f"ngspice printed no value for {missing[0]}")
    return {name: found[name.lower()] for name in names}


def flicker_names(listing):
    """The device flicker vectors of a noise plot's listing."""
    names = re.findall(r"^\s*(onoise\.\S+\.1overf)\s*:", listing, re.M)
    if not names:
        raise NoiseError("the noise plot lists no device flicker")
    return names


class Frozen:
    """The ring with every node held by a source at one point of its cycle. The current that
    each holding source takes is the node's short-circuit noise, read through a unit
    transresistance."""

    def __init__(self, where, folder, band):
        vdd = where["vdd"]
        body = [
            probe_ring(ring_text()),
            corner.code_sources(corner.bits("band", band, 3), vdd),
            "Vhold_vreg vreg 0 0",
            *(f"Vhold_{node} {node} 0 0 ac 0" for node in NODES),
            *(f"Hsense_{node} i{node} 0 Vhold_{node} 1" for node in NODES),
            # The noise analysis wants an input source with an AC value; this one drives nothing.
            "Vnoise_in noise_in 0 0 ac 1",
            "Rnoise_in noise_in 0 1k",
            "Xring band0 band1 band2 osc vreg 0 n2 n3 ring_probe",
        ]
        self.session = spice.Session("\n".join(body), Path(folder).resolve(), "frozen", where)
        self.names = None

    def close(self):
        self.session.close()

    def hold(self, point):
        self.session.command(*(f"alter vhold_{node} dc = {value:.9g}" for node, value in point.items()))

    def noise(self, node, frequency):
        """The node's total noise PSD (A^2/Hz) and each device's flicker PSD at one frequency."""
        listing = self.session.command("destroy all", f"noise v(i{node}) vnoise_in lin 1 {frequency:.6g} {frequency:.6g} 1",
                                       *(["display"] if self.names is None else []))
        if self.names is None:
            if "Using SPARSE" not in listing:
                raise NoiseError("the frozen ring's noise run did not use the sparse solver")
            self.names = flicker_names(listing)
        values = {}
        names = ["onoise_spectrum", *self.names]
        for index in range(0, len(names), PRINT_CHUNK):
            chunk = names[index:index + PRINT_CHUNK]
            values.update(printed(self.session.command("print " + " ".join(chunk)), chunk))
        return values["onoise_spectrum"] ** 2, {name: values[name] ** 2 for name in self.names}

    def capacitance(self, node, frequency):
        """Capacitance (F) from the node to every held node, from the imaginary part of its
        admittance."""
        text = self.session.command("destroy all", f"alter @vhold_{node}[acmag] = 1",
                                    f"ac lin 1 {frequency:.6g} {frequency:.6g}", f"print i(vhold_{node})",
                                    f"alter @vhold_{node}[acmag] = 0")
        current = printed(text, [f"i(vhold_{node})"])[f"i(vhold_{node})"]
        if not isinstance(current, complex):
            raise NoiseError(f"the AC current of {node} printed as a real number")
        return -current.imag / (2 * math.pi * frequency)


def device_noise(where, folder, band, points, frequency):
    """At each frozen point and for each node: the white PSD at the ring's frequency, each device's
    flicker PSD times frequency at F_FLICKER and a decade below, and the node's capacitance."""
    frozen = Frozen(where, folder, band)
    found = {node: {"white": [], "flicker": {}, "flicker_low": {}, "capacitance": []} for node in NODES}
    try:
        for point in points:
            frozen.hold(point)
            for node in NODES:
                total, flicker = frozen.noise(node, frequency)
                found[node]["white"].append(total - sum(flicker.values()))
                for key, at in (("flicker", F_FLICKER), ("flicker_low", F_FLICKER / 10)):
                    _, flicker = frozen.noise(node, at)
                    for name, value in flicker.items():
                        found[node][key].setdefault(name, []).append(value * at)
                found[node]["capacitance"].append(frozen.capacitance(node, frequency))
    finally:
        frozen.close()
    return found


# ============================================================================
# ring regulator's output noise
# ============================================================================

REGULATOR_SPAN = (1e4, 1e8)
REGULATOR_PER_DECADE = 10
REGULATOR_TRIES = 3
REGULATOR_TOLERANCE = 0.5e-3


def regulator_noise(where, folder, vreg, current, siemens):
    """Output noise PSD (V^2/Hz) of the ring regulator at vreg_r, fed by the bias cell as in the
    IP, vctrl from a quiet source set so that vreg_r sits at vreg, and the ring as its load: its
    mean current and its conductance (dI/dV at the lock point), both noiseless. The filter's and
    the pump's noise on vctrl belong to the loop, not to this figure."""
    vdd = where["vdd"]
    body = [
        f"Vdd vdd 0 {vdd:g}",
        f"Ven en 0 {vdd:g}",
        "Xbias en ib_cp ib_ldor ib_ldoq ib_dly ib_dcc vref_q vdd 0 bias",
        corner.bias_loads(),
        f"Vctl vctrl 0 {vreg:.6g} ac 1",
        "Xldo en vctrl vreg ib_ldor vdd 0 ldo",
        f"Iring vreg 0 {current - siemens * vreg:.6g}",
        f"Gring vreg 0 vreg 0 {siemens:.6g}",
    ]
    session = spice.Session("\n".join(body), Path(folder).resolve(), "regulator", where)
    try:
        vctrl = vreg
        for _ in range(REGULATOR_TRIES):
            found = printed(session.command(f"alter vctl dc = {vctrl:.9g}", "op", "print v(vreg)"), ["v(vreg)"])["v(vreg)"]
            if abs(found - vreg) < REGULATOR_TOLERANCE:
                break
            vctrl += vreg - found
        else:
            raise NoiseError(f"the regulator gave {found:.4f} V where {vreg:.4f} V was wanted")
        low, high = REGULATOR_SPAN
        decades = round(math.log10(high / low))
        text = session.command(f"noise v(vreg) vctl dec {REGULATOR_PER_DECADE} {low:g} {high:g}",
                               "setplot previous", "wrdata regulator_noise.txt onoise_spectrum")
        if "Using SPARSE" not in text:
            raise NoiseError("the regulator's noise run did not use the sparse solver")
    finally:
        session.close()
    frequency, wave = meas.read_columns(Path(folder) / "regulator_noise.txt", ["noise"])
    if len(frequency) != decades * REGULATOR_PER_DECADE + 1:
        raise NoiseError(f"the regulator's noise run gave {len(frequency)} frequencies")
    return vctrl, [(float(f), float(v) ** 2) for f, v in zip(frequency, wave["noise"])]


def psd_at(pairs, frequency):
    """A PSD given as (f, value) pairs, read at one frequency by log-log interpolation."""
    f, value = (np.array(column, float) for column in zip(*pairs)) if pairs else (np.array([]), np.array([]))
    if len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(value <= 0) or not f[0] <= frequency <= f[-1]:
        raise NoiseError("a PSD needs rising frequencies around the one asked for and positive values")
    return float(np.exp(np.interp(math.log(frequency), np.log(f), np.log(value))))


def regulated_dbc(pairs, hz_per_v, offset):
    """L(offset) of the free-running ring from its regulator's noise alone: the frequency noise
    (hz_per_v)^2 S_v integrates to S_phi = (hz_per_v)^2 S_v / offset^2."""
    if not hz_per_v > 0:
        raise NoiseError("the ring's gain must be positive")
    return 10 * math.log10(hz_per_v ** 2 * psd_at(pairs, offset) / offset ** 2 / 2)


# ============================================================================
# the estimate
# ============================================================================

def plain(value):
    """numpy values as JSON."""
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(where, folder):
    """The ring's and the ring regulator's noise at the running corner, at the 960 MHz lock point."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}
    began = cpu_seconds()
    lock = lock_point(where, folder)
    cpu["lock"] = cpu_seconds() - began

    # unkicked run, the frozen points and the node charges
    guess = 1 / lock["freq"]
    step = guess / STEPS
    spacing = (CYCLES + 1 / KICKS) * guess
    plan = kick_plan(guess)
    starts = np.sort(np.concatenate(list(plan.values())))
    stop = starts[-1] + spacing + guess / 4
    after = START - 2 * guess
    time, wave = isf_run(where, folder, "unkicked", lock, plan, {}, stop, step)
    inside = time > after
    level = float(np.mean(wave["vreg"][inside])) / 2
    reference = node_crossings(time, wave, level, after)
    rises = reference[("osc", True)]
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    swing = {node: float(np.ptp(wave[node][inside])) for node in NODES}
    points = frozen_points(time, wave, rises)
    cpu["unkicked"] = cpu_seconds() - began - sum(cpu.values())
    noise = device_noise(where, folder, lock["band"], points, 1 / period)
    cpu["frozen"] = cpu_seconds() - began - sum(cpu.values())
    q_max = {node: float(np.mean(noise[node]["capacitance"])) * swing[node] for node in NODES}
    charges = {node: KICK_SHARE * q_max[node] for node in NODES}

    # kicked runs: every node, then osc again at twice the charge
    def sensitivities(name, run_plan, run_charges, run_stop):
        time, wave = isf_run(where, folder, name, lock, run_plan, run_charges, run_stop, step)
        kicked = node_crossings(time, wave, level, after)
        pairs = [matched_delays(reference[key][reference[key] < time[-1]], kicked[key], period) for key in reference]
        run_starts = np.sort(np.concatenate(list(run_plan.values())))
        shifts, before, spread = kick_shifts(pairs, run_starts, after, period, SKIP, GUARD)
        theta = kick_phases(run_starts + KICK_WIDTH / 2, rises, before, period)
        found = {}
        for node, node_starts in run_plan.items():
            chosen = np.isin(run_starts, node_starts)
            found[node] = {"theta": theta[chosen], "g": sensitivity(shifts[chosen], run_charges[node], period),
                           "shift_rms": float(np.sqrt(np.mean(shifts[chosen] ** 2))), "spread": spread}
        return found

    isf = sensitivities("kicked", plan, charges, stop)
    cpu["kicked"] = cpu_seconds() - began - sum(cpu.values())
    double = sensitivities("double", {"osc": plan["osc"]}, {"osc": 2 * charges["osc"]},
                           plan["osc"][-1] + spacing + guess / 4)["osc"]
    cpu["double"] = cpu_seconds() - began - sum(cpu.values())
    linearity = float(np.sqrt(np.mean((double["g"] - isf["osc"]["g"]) ** 2) / np.mean(isf["osc"]["g"] ** 2)))

    # phase noise
    phases = 2 * np.pi * np.arange(POINTS) / POINTS
    nodes = {node: {**isf[node], "points": phases, "white": noise[node]["white"], "flicker": noise[node]["flicker"]}
             for node in NODES}
    a2, a3 = phase_noise(nodes)
    _, a3_low = phase_noise({node: {**nodes[node], "flicker": noise[node]["flicker_low"]} for node in NODES})
    gamma = {node: isf_figures(isf[node]["theta"], isf[node]["g"] * q_max[node]) for node in NODES}
    power = lock["vreg"] * lock["current"]
    l_1mhz = phase_noise_dbc(a2, a3, 1e6)

    # regulator
    vctrl, psd = regulator_noise(where, folder, lock["vreg"], lock["current"], lock["siemens"])
    cpu["regulator"] = cpu_seconds() - began - sum(cpu.values())
    samples = {"period_s": period, "lock": lock, "isf": isf, "double": double, "noise": noise, "points": points,
               "q_max": q_max}
    (folder / "samples.json").write_text(json.dumps(samples, indent=1, default=plain))
    return {
        "f_osc_hz": 1 / period,
        "a2": a2,
        "a3": a3,
        "gamma_rms": {node: gamma[node][1] for node in NODES},
        "gamma_dc": {node: gamma[node][0] for node in NODES},
        "l_1mhz_dbc": l_1mhz,
        "regulator_psd": psd,
        "ring_hz_per_v": float(lock["hz_per_v"]),
        "l_100khz_dbc": phase_noise_dbc(a2, a3, 1e5),
        "l_10mhz_dbc": phase_noise_dbc(a2, a3, 1e7),
        "flicker_corner_hz": a3 / a2,
        "flicker_exponent": 1 + math.log10(a3_low / a3),
        "fom_dbc": figure_of_merit(l_1mhz, 1e6, 1 / period, power),
        "band": lock["band"],
        "vreg_v": lock["vreg"],
        "vctrl_v": vctrl,
        "ring_current_a": lock["current"],
        "ring_power_w": power,
        "ring_siemens": float(lock["siemens"]),
        "q_max_c": q_max,
        "kick_charge_c": charges,
        "linearity_pct": 100 * linearity,
        "window_spread_pct": 100 * max(isf[node]["spread"] / isf[node]["shift_rms"] for node in NODES),
        "regulator_1mhz_v2_hz": psd_at(psd, 1e6),
        "regulator_10mhz_v2_hz": psd_at(psd, 1e7),
        "regulator_l_1mhz_dbc": regulated_dbc(psd, lock["hz_per_v"], 1e6),
        "regulator_l_10mhz_dbc": regulated_dbc(psd, lock["hz_per_v"], 1e7),
        "cpu_s": cpu_seconds() - began,
        "cpu_by_run_s": cpu,
    }


# ============================================================================
# figure
# ============================================================================

def plot(samples, path, title):
    """The sensitivity of each node against phase, and its white and flicker noise at the frozen
    points, from the samples that measure() writes."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, dpi=100)
    phases = np.arange(POINTS) / POINTS
    for node in NODES:
        theta, g = np.array(samples["isf"][node]["theta"]), np.array(samples["isf"][node]["g"])
        order = np.argsort(theta)
        line, = top.plot(theta[order] / (2 * np.pi), g[order] * samples["q_max"][node], marker="o", markersize=3,
                         label=node)
        noise = samples["noise"][node]
        bottom.semilogy(phases, noise["white"], color=line.get_color(), marker="o", markersize=3,
                        label=f"{node} white")
        flicker = np.sum(list(noise["flicker"].values()), axis=0) / F_FLICKER
        bottom.semilogy(phases, flicker, color=line.get_color(), linestyle="--", marker="s", markersize=3,
                        label=f"{node} flicker at 1 MHz")
    top.axhline(0, color="gray", linewidth=0.6)
    top.set_ylabel("Gamma")
    top.set_title(title, fontsize=10)
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.set_ylim(bottom=1e-25)
    bottom.set_ylabel("node noise (A^2/Hz)")
    bottom.set_xlabel("phase after the rising osc crossing (cycles)")
    bottom.legend(fontsize=6, ncol=3)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ============================================================================
# command line
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="ring and ring regulator noise at the 960 MHz lock point")
    parser.add_argument("--corner", default="tt", help="outside signoff: the corner to run")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--dir", help="run folder (default build/run/ring_noise_CORNER_TEMP)")
    parser.add_argument("--plot", help="write the sensitivities and the frozen points' noise to this PNG")
    args = parser.parse_args()
    where = spice.corner(args.corner, args.vdd, args.temp)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build/run" / f"ring_noise_{where['name']}_{where['temp']:g}")
    try:
        found = measure(where, folder)
    except (spice.SimulationError, meas.MeasureError, corner.BenchError, NoiseError) as error:
        sys.exit(f"ring noise failed: {error}")
    print(f"f_osc_mhz = {found['f_osc_hz'] / 1e6:.6g}")
    print(f"band = {found['band']}")
    print(f"vreg_v = {found['vreg_v']:.5g}")
    for node in NODES:
        print(f"gamma_rms_{node} = {found['gamma_rms'][node]:.4g}")
        print(f"gamma_dc_{node} = {found['gamma_dc'][node]:.4g}")
        print(f"q_max_fc_{node} = {found['q_max_c'][node] * 1e15:.4g}")
    print(f"kick_linearity_pct = {found['linearity_pct']:.3g}")
    print(f"kick_window_spread_pct = {found['window_spread_pct']:.3g}")
    print(f"a2_rad2_hz = {found['a2']:.4g}")
    print(f"a3_rad2_hz2 = {found['a3']:.4g}")
    print(f"flicker_corner_khz = {found['flicker_corner_hz'] / 1e3:.4g}")
    print(f"flicker_exponent = {found['flicker_exponent']:.3g}")
    print(f"l_100khz_dbc = {found['l_100khz_dbc']:.2f}")
    print(f"l_1mhz_dbc = {found['l_1mhz_dbc']:.2f}")
    print(f"l_10mhz_dbc = {found['l_10mhz_dbc']:.2f}")
    print(f"ring_power_mw = {found['ring_power_w'] * 1e3:.4g}")
    print(f"fom_dbc = {found['fom_dbc']:.2f}")
    print(f"ring_hz_per_v = {found['ring_hz_per_v']:.4g}")
    print(f"regulator_1mhz_nv_rthz = {math.sqrt(found['regulator_1mhz_v2_hz']) * 1e9:.4g}")
    print(f"regulator_10mhz_nv_rthz = {math.sqrt(found['regulator_10mhz_v2_hz']) * 1e9:.4g}")
    print(f"regulator_l_1mhz_dbc = {found['regulator_l_1mhz_dbc']:.2f}")
    print(f"regulator_l_10mhz_dbc = {found['regulator_l_10mhz_dbc']:.2f}")
    for run, seconds in found["cpu_by_run_s"].items():
        print(f"cpu_{run}_s = {seconds:.1f}")
    print(f"cpu_s = {found['cpu_s']:.1f}")
    if args.plot:
        samples = json.loads((folder / "samples.json").read_text())
        plot(samples, args.plot, f"extracted ring at {found['f_osc_hz'] / 1e6:.0f} MHz, {where['name']}, "
                                 f"{where['temp']:g} C: estimate from kicks and .noise")


if __name__ == "__main__":
    main()
