#!/usr/bin/env python3
# ============================================================================
# corner.py  Ring, quadrupler and loop benches at one corner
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

import measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
RATIOS = (4, 5, 6)
RATIO = 6
RATIO_BITS = {4: 0, 5: 1, 6: 2}
FREF = 160e6
WINDOW = (0.75, 1.35)
VMID = 1.15
BANDS = 8


class BenchError(RuntimeError):
    pass


def bits(prefix, value, count):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(count)}


def code_sources(levels, vdd):
    """DC sources for control bits, as the logic drives them (0 or vdd)."""
    return "\n".join(f"V{name} {name} 0 {vdd * level:g}" for name, level in sorted(levels.items()))


def control(net, source):
    """A logic control driven with a real edge: its source through 1 kohm into 50 fF."""
    return [f"V{net} {net}_set 0 {source}", f"R{net} {net}_set {net} 1k", f"C{net} {net} 0 50f"]


def bias_loads():
    """Diode loads on bias outputs that the bench leaves unused."""
    return "\n".join(f"XMload_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
                     for net in ("ib_cp", "ib_dly", "ib_dcc", "ib_ldoq"))


# ============================================================================
# ring: band edges, gain and band margin
# ============================================================================

SETTLE = 25e-9
RING_CYCLES = 10
RING_STEPS = 50
RING_COLUMNS = ["ck", "iring", "vreg"]


class RingRuns:
    """The ring on its regulator, lsring loaded by div and obuf as in the IP, visited one
    (band, vctrl) point at a time in one ngspice session.

    Each point's time step and length come from the points already run, so most points take
    fifty steps a cycle for SETTLE and ten cycles. A point faster than its guess is run again,
    and one slower than its guess is resumed until it has ten cycles."""

    PROBE_STEP = 10e-12
    PROBE_STOP = 70e-9
    LONGEST = 5e-6
    MAX_STEP = 50e-12

    def __init__(self, where, folder, name="ring", forced=False):
        self.where, self.folder, self.name = where, Path(folder), name
        self.found, self.count = {}, 0
        vdd = where["vdd"]
        if forced:
            supply = forced_supply(vdd)
        else:
            supply = [
                "* ---- supply and bias ----",
                f"Vdd vdd 0 {vdd:g}",
                f"Ven en 0 {vdd:g}",
                "Xbias en ib_cp ib_ldor ib_ldoq ib_dly ib_dcc vref_q vdd 0 bias",
                bias_loads(),
                "* ---- control voltage through the filter resistance ----",
                f"Vctl vset 0 {VMID}",
                "Rctl vset vctrl 3.8k",
                "Xldo en vctrl vreg ib_ldor vdd 0 ldo",
            ]
        body = [
            *supply,
            "Vsense vreg vring 0",
            "* ---- ring, lsring, and its loads as in the IP ----",
            code_sources({**bits("band", 0, 3), **bits("n", RATIO_BITS[RATIO], 2), "out_en": 1}, vdd),
            *control("div_rstb", f"{vdd:g}"),
            "Xring band0 band1 band2 osc vring 0 ring",
            "Xls osc ck vdd 0 lsring",
            "Xdiv ck n0 n1 div_rstb fb fbb vdd 0 div",
            "Xobuf ck out_en clkout vdd 0 obuf",
            "Cfb fb 0 15f",
            "Cfbb fbb 0 10f",
            "Cclkout clkout 0 200f",
            ".ic v(osc)=0",
            ".options method=trap klu",
        ]
        self.session = spice.Session("\n".join(body), self.folder, name, where)

    def close(self):
        self.session.close()

    def guess(self, band, vctrl):
        """An estimate of the frequency, high rather than low, from the points already run; None
        before there is one to go by."""
        found = self.found
        below = [b for (b, v) in found if v == vctrl and b < band]
        if below:
            near = max(below)
            # The band ratio seen at another vctrl carries over, with a little to spare.
            ratios = [found[(band, v)] / found[(near, v)] for (b, v) in found if b == band and (near, v) in found]
            return found[(near, vctrl)] * (1.05 * ratios[-1] if ratios else 1.0)
        higher = [v for (b, v) in found if b == band and v > vctrl]
        if higher:
            return found[(band, min(higher))]
        lower = [v for (b, v) in found if b == band and v < vctrl]
        if lower:
            near = max(lower)
            return found[(band, near)] * math.exp(4.0 * (vctrl - near))
        return None

    def _write(self, index):
        path = self.folder / f"{self.name}_{index}.txt"
        self.session.command(f"wrdata {path.name} v(ck) i(vsense) v(vreg)")
        time, wave = measure.read_columns(path, RING_COLUMNS)
        edges = measure.crossings(time, wave["ck"], self.where["vdd"] / 2)
        return path, edges[edges > SETTLE], time[-1]

    def _start(self, band, vctrl, step, stop):
        vdd = self.where["vdd"]
        alters = [f"alter V{bit} dc = {vdd * level:g}" for bit, level in bits("band", band, 3).items()]
        self.session.command(*alters, f"alter Vctl dc = {vctrl:g}", "delete all", "destroy all",
                             f"stop when time > {stop:.6g}", f"tran {step:.4g} {self.LONGEST:g} 0 {step:.4g}")

    def _now(self):
        text = self.session.command("print time[length(time) - 1]")
        return float(re.search(r"=\s*(\S+)", text).group(1))

    def _run_for(self, length):
        self.session.command("delete all", f"stop when time > {self._now() + length:.6g}", "resume")

    def _run_to(self, time):
        self.session.command("delete all", f"stop when time > {time:.6g}", "resume")
        return self._now()

    def _rises(self, name):
        """Rising edges of ck and fb in the run so far."""
        path = self.folder / f"{self.name}_{name}.txt"
        self.session.command(f"wrdata {path.name} v(ck) v(fb)")
        time, wave = measure.read_columns(path, ["ck", "fb"])
        half = self.where["vdd"] / 2
        return measure.crossings(time, wave["ck"], half), measure.crossings(time, wave["fb"], half)

    def lock(self, band, vlock, target):
        """The ring at vlock, run on from its point. The divider is held and released half a ck
        cycle after a ck edge, which times its first fb edge. The state is then taken where a
        run started from it, with the divider released the same way, gives its first fb at target."""
        frequency, _ = self.point(band, vlock)
        period = 1 / frequency
        vdd = self.where["vdd"]

        # release
        self.session.command("alter Vdiv_rstb dc = 0")
        self._run_for(3e-9)
        ck, _ = self._rises("hold")
        release = self._run_to(ck[-1] + 2.5 * period)
        self.session.command(f"alter Vdiv_rstb dc = {vdd:g}")
        self._run_for(RATIO * period + 3e-9)
        ck, fb = self._rises("release")
        fb = fb[fb > release]
        if len(fb) == 0 or not np.any(ck < release):
            raise BenchError("the divider gave no fb edge after its release at the lock point")
        phase = (release - ck[ck < release][-1]) / period
        before = ck[(ck > release) & (ck < fb[0])]
        if len(before) == 0 or not 0 < fb[0] - before[-1] < period:
            raise BenchError("the first fb edge after the release does not follow a ck edge within one cycle")

        # state
        delay = fb[0] - release
        placement = (target - delay - phase * period) % period
        taken = self._run_to(ck[-1] + 3 * period - placement)
        state = session_state(self.session)
        self._run_for(2 * period)
        ck, _ = self._rises("after")
        return RingLock(state.renamed(ring_node), ck[ck > taken][0] - taken, period, delay, phase,
                        fb[0] - before[-1], len(before))

    def point(self, band, vctrl):
        """Frequency (Hz) at one point, and the file with ck, the ring's current and vreg."""
        index, self.count = self.count, self.count + 1
        guess = self.guess(band, vctrl)
        if guess:
            step = min(1 / (RING_STEPS * guess), self.MAX_STEP)
            stop = SETTLE + (RING_CYCLES + 1) / guess
        else:
            step, stop = self.PROBE_STEP, self.PROBE_STOP
        self._start(band, vctrl, step, stop)
        path, edges, end = self._write(index)
        for _ in range(3):
            rate = (len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) >= 3 else 0.5 / (end - SETTLE)
            if rate * step * 0.9 * RING_STEPS > 1:
                # Faster than its guess: run again at fifty steps a cycle.
                step = min(1 / (RING_STEPS * rate), self.MAX_STEP)
                self._start(band, vctrl, step, SETTLE + (RING_CYCLES + 1) / rate)
            elif len(edges) <= RING_CYCLES:
                self.session.command("delete all", f"stop when time > {SETTLE + (RING_CYCLES + 1.5) / rate:.6g}",
                                     "resume")
            else:
                break
            path, edges, end = self._write(index)
        else:
            raise BenchError(f"{path.name}: the ring gave {len(edges)} clean edges at band {band}, vctrl {vctrl:g} V")
        edges = edges[:RING_CYCLES + 1]
        self.found[(band, vctrl)] = (len(edges) - 1) / (edges[-1] - edges[0])
        return self.found[(band, vctrl)], path


# The drawn ring's own configuration holds the ring alone, so its loads come from cells/.
RING_LOADS = ("lsring", "div", "obuf")
SOURCE_OHMS = 10
SOURCE_FARADS = 2e-12


def forced_supply(vdd):
    """vreg set by a source behind a regulator's output resistance and decoupling, in place of
    the ring regulator. Vctl is named as in the regulated bench, so the points alter it alike."""
    return [
        "* ---- forced ring supply ----",
        f"Vdd vdd 0 {vdd:g}",
        f"Vctl vset 0 {VMID}",
        f"Rsource vset vreg {SOURCE_OHMS}",
        f"Cdecouple vreg 0 {SOURCE_FARADS:g}",
        *(f'.include "{ROOT / "cells" / f"{cell}.sp"}"' for cell in RING_LOADS if not held(cell)),
    ]


def held(cell):
    """Whether the cells that the run includes already hold this one."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return True
    return re.search(rf"^\.subckt\s+{cell}\s", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE) is not None


def ringcell(where, folder):
    """Band margin of the ring alone on a forced supply at the window's ends."""
    points = [(band, vctrl) for band in range(BANDS) for vctrl in WINDOW]
    runs = RingRuns(where, folder, "ringcell", forced=True)
    try:
        found = {point: runs.point(*point)[0] for point in points}
    finally:
        runs.close()
    bands = [(found[(band, WINDOW[0])], found[(band, WINDOW[1])]) for band in range(BANDS)]
    print(f"band_margin_pct = {measure.band_margin(bands, [ratio * FREF for ratio in RATIOS]):.4g}")
    for band, (low, high) in enumerate(bands):
        print(f"f_low_mhz_band{band} = {low / 1e6:.5g}")
        print(f"f_high_mhz_band{band} = {high / 1e6:.5g}")


def ring_node(node):
    """A node of the ring runs as it is named in the whole IP, or None where the IP sets it otherwise."""
    top = {"osc": "xdut.osc", "ck": "xdut.ck", "vreg": "xdut.vreg_r", "clkout": "clkout"}
    if node in top:
        return top[node]
    inner = {"xring.": "xdut.xring.", "xls.": "xdut.xlsr.", "xldo.": "xdut.xldo.", "xobuf.": "xdut.xobuf."}
    for prefix, renamed in inner.items():
        if node.startswith(prefix):
            return renamed + node[len(prefix):]
    return None


class RingLock:
    """The ring at its lock point: the state to start the loop from and where its edges fall."""

    def __init__(self, state, first_ck, period, release_delay, release_phase, ck_to_fb, ck_count):
        self.state, self.first_ck, self.period = state, first_ck, period
        self.release_delay, self.release_phase = release_delay, release_phase
        self.ck_to_fb, self.ck_count = ck_to_fb, ck_count

    def release(self, target, earliest):
        """When to release the divider so that its first fb edge rises at target, the first fb
        from a release at the measured phase of ck that is no earlier than earliest."""
        lead = self.release_delay + self.release_phase * self.period
        cycles = round((target - lead - self.first_ck) / self.period)
        release = self.first_ck + (cycles + self.release_phase) * self.period
        if release < earliest:
            raise BenchError(f"the divider would be released at {release * 1e9:.2f} ns, before {earliest * 1e9:.2f} ns")
        return release, release + self.release_delay


def ring_current(path, vdd, settle=SETTLE):
    """Mean current that the ring draws from its regulator, and the regulator's mean output, over
    whole cycles after settle."""
    time, wave = measure.read_columns(path, RING_COLUMNS)
    edges = measure.crossings(time, wave["ck"], vdd / 2)
    edges = edges[edges > settle]
    if len(edges) < 3:
        raise BenchError(f"{path.name}: too few ring cycles to average its current")
    return (measure.mean_power(time, wave["iring"], 1.0, edges[0], edges[-1]),
            measure.mean_power(time, wave["vreg"], 1.0, edges[0], edges[-1]))


def ring_deck(where, points, folder, name="ring"):
    """Frequency at each (band, vctrl), and the file of each run."""
    runs = RingRuns(where, folder, name)
    try:
        found = [runs.point(band, vctrl) for band, vctrl in points]
    finally:
        runs.close()
    return [frequency for frequency, _ in found], [path for _, path in found]


def ring(where, folder):
    """Band margin from each band's edges at the window's ends. The gain near vmid is the model
    bench's to measure, so this bench runs the two ends alone."""
    points = [(band, vctrl) for band in range(BANDS) for vctrl in WINDOW]
    found = dict(zip(points, ring_deck(where, points, folder)[0]))
    bands = [(found[(band, WINDOW[0])], found[(band, WINDOW[1])]) for band in range(BANDS)]
    print(f"band_margin_pct = {measure.band_margin(bands, [ratio * FREF for ratio in RATIOS]):.4g}")
    for band, (low, high) in enumerate(bands):
        print(f"f_low_mhz_band{band} = {low / 1e6:.5g}")
        print(f"f_high_mhz_band{band} = {high / 1e6:.5g}")
    return found


TOP_PERIODS = 8


def divided_point(runs, band, vctrl, name):
    """One ring point run on until the divider in place, fed by lsring at ratio 6, has made
    TOP_PERIODS more fb periods: its frequency, file and wrong fb periods."""
    frequency, path = runs.point(band, vctrl)
    runs._run_for((TOP_PERIODS + 2) * RATIO / frequency)
    ck, fb = runs._rises(name)
    return frequency, path, measure.divided_errors(ck[ck > SETTLE], fb[fb > SETTLE], RATIO, TOP_PERIODS)


def ring_top(where, folder):
    """Top of the highest band (band 0 with vctrl at the window's top), and band 0 at vmid, where
    band search counts it, each with the divider in place."""
    runs = RingRuns(where, folder, "ring_top")
    try:
        top, path, top_errors = divided_point(runs, 0, WINDOW[1], "divided_top")
        search, _, search_errors = divided_point(runs, 0, VMID, "divided_vmid")
    finally:
        runs.close()
    _, vreg = ring_current(path, where["vdd"])
    print(f"ring_top_mhz = {top / 1e6:.5g}")
    print(f"ring_top_vreg_v = {vreg:.4f}")
    print(f"ring_top_fb_errors = {top_errors}")
    print(f"band0_vmid_mhz = {search / 1e6:.5g}")
    print(f"band0_vmid_fb_errors = {search_errors}")


def tuning(where, folder, table):
    """Every band over the window in 0.1 V steps, written as a table for the tuning-curve plot."""
    points = [(band, round(WINDOW[0] + 0.1 * step, 2)) for band in range(BANDS) for step in range(7)]
    found = ring_deck(where, points, folder, "tuning")[0]
    with open(table, "w") as stream:
        stream.write("band,vctrl_v,freq_mhz\n")
        for (band, vctrl), frequency in zip(points, found):
            stream.write(f"{band},{vctrl:.2f},{frequency / 1e6:.2f}\n")
    for ratio in RATIOS:
        target = ratio * FREF
        band = min(range(BANDS), key=lambda band: abs(found[points.index((band, VMID))] - target))
        low, high = (found[points.index((band, level))] for level in (1.05, 1.25))
        print(f"ratio{ratio}_band = {band}")
        print(f"ratio{ratio}_k_per_v = {measure.gain(low, high, 1.05, 1.25):.4g}")


# ============================================================================
# quad: trim search and edge error
# ============================================================================

QUAD_STEP = 20e-12
AMPLITUDES = (0.4, 1.2)


class State:
    """Node voltages of a running transient at one instant, to start another run from."""

    def __init__(self, time, voltages):
        self.time, self.voltages = time, voltages

    def offset(self):
        """Time (s) past the crystal boundary at which the state was taken."""
        return self.time - round(self.time / measure.CRYSTAL) * measure.CRYSTAL

    def phase_deg(self):
        return 360 * self.offset() / measure.CRYSTAL

    def renamed(self, rename):
        """The state with each node renamed by rename, which returns None for a node to drop."""
        pairs = ((rename(node), value) for node, value in self.voltages.items())
        return State(self.time, {node: value for node, value in pairs if node})

    def lines(self, driven):
        pairs = [f"v({node})={value:.9g}" for node, value in sorted(self.voltages.items()) if node not in driven]
        return [".ic " + " ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]


def session_state(session):
    """Every node voltage of a paused transient at its last time point."""
    listing = session.command("display")
    nodes = [match.group(1) for match in re.finditer(r"^\s*(\S+)\s*:\s*voltage,", listing, re.M)
             if "#" not in match.group(1)]
    if not nodes:
        raise BenchError("the session lists no node voltages")
    session.command("let last = length(time) - 1")
    found = {}
    for start in range(0, len(nodes), 16):
        text = session.command("print " + " ".join(f"v({node})[last]" for node in nodes[start:start + 16]))
        for match in re.finditer(r"^v\((\S+)\)\[last\]\s*=\s*(\S+)", text, re.M):
            found[match.group(1)] = float(match.group(2))
    time = re.search(r"^time\[last\]\s*=\s*(\S+)", session.command("print time[last]"), re.M)
    if time is None or set(found) != set(nodes):
        raise BenchError("the session's state could not be read in full")
    return State(float(time.group(1)), found)


def crystal(amplitude, phase=0.0):
    """The crystal as a sine of amplitude (V pk-pk) through 200 ohm and 2 pF into xin."""
    return [f"Vxtal xtal 0 sin(0 {amplitude / 2:g} {1 / measure.CRYSTAL:g} 0 0 {phase:.6g})",
            "Rxtal xtal xin 200",
            "Cxtal xin 0 2p"]


def quad_lines(where, dcc, dly, detector=True, state=None, amplitude=AMPLITUDES[0]):
    """The quadrupler with its regulator and bias, XIN through 200 ohm and 2 pF, loaded by pfd and bbpd.

    Without the detector its two inputs are stood in for by their gate capacitance. A load on ref or
    clk40 moves every edge alike, so the search runs this way and the figure run with the cell. A run
    from a state starts with the crystal at that state's phase and the doubler already released."""
    vdd = where["vdd"]
    phase = state.phase_deg() if state else 0
    release = f"{vdd:g}" if state else f"pwl(0 0 10n 0 10.1n {vdd:g})"
    lines = [
        "* ---- supply, enable and bias ----",
        f"Vdd vdd 0 {vdd:g}",
        f"Ven enable 0 {vdd:g}",
        "Xbias enable ib_cp ib_ldor ib_ldoq ib_dly ib_dcc vref_q vdd 0 bias",
        "XMload_ib_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XMload_ib_ldor ib_ldor ib_ldor 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "* ---- crystal ----",
        *crystal(amplitude, phase),
        "* ---- quadrupler, held until the doubler's reset is released ----",
        f"Vqrstb qrstb 0 {release}",
        code_sources({**bits("dcc", dcc, 7), **bits("dly", dly, 10)}, vdd),
        "Xquad xin enable qrstb dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6",
        "+ dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9",
        "+ vref_q ib_ldoq ib_dly ib_dcc ref clk40 vdd 0 quad",
        ".include levels/quad.sp",
        "* ---- next stages ----",
        "Xpfd ref fbh up upb dn dnb vdd 0 pfd",
        "Vfbh fbh 0 0",
        *(f"Cload_{net} {net} 0 5f" for net in ("up", "upb", "dn", "dnb")),
    ]
    if detector:
        lines += [
            "Xbbpd ref fbh fbl clk40 ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 s1 s2 s3 s4 c0 c1 c2 c3 strobe vdd 0 bbpd",
            f"Vfbl fbl 0 {vdd:g}",
            code_sources(bits("ofs", 64, 7), vdd),
            *(f"Cload_{net} {net} 0 5f" for net in ("s1", "s2", "s3", "s4", "c0", "c1", "c2", "c3", "strobe")),
        ]
    else:
        lines += ["Cbbpd_ref ref 0 6f", "Cbbpd_clk40 clk40 0 3f"]
    if state:
        driven = {line.split()[1] for line in "\n".join(lines).splitlines() if line.startswith("V")}
        lines += state.lines(driven)
    return lines


def quad_run(where, folder, dcc, dly, name, state, amplitude, last_edge):
    """The four reference edges (s) of the first crystal cycle of a run from state, with the
    detector, run until 0.5 ns after last_edge (s past the crystal boundary). The cycle counts
    from the state's own boundary."""
    shift = state.offset()
    if not 0 < last_edge < measure.CRYSTAL:
        raise BenchError("the last edge of the figure run's cycle lies outside the cycle")
    body = quad_lines(where, dcc, dly, True, state, amplitude) + [
        ".options method=trap klu",
        ".control",
        f"tran {QUAD_STEP:.3g} {min(last_edge + 0.5e-9, measure.CRYSTAL) - shift:.5g} 0 {QUAD_STEP:.3g}",
        f"wrdata {name}.txt v(ref)",
        ".endc",
    ]
    spice.run("\n".join(body), folder, name, where)
    time, wave = measure.read_columns(folder / f"{name}.txt", ["ref"])
    edges = measure.crossings(time, wave["ref"], where["vdd"] / 2)
    return measure.cycle_edges(edges, -shift)


class Trims:
    """A root search on dly (fine) and dcc, then a linear fit over codes around the best.

    Every trial is two crystal cycles of one transient: the codes change just after a rising
    zero crossing of XIN, one cycle settles and the next is measured. The squaring buffer's
    coupling settles before the first trial and after a change of crystal amplitude, one cycle
    at a time until two cycles in a row give the same edges. The node voltages at the start of
    a kept trial's measured cycle are saved, for runs that start from them."""

    SETTLE_LEAST = 3
    SETTLE_MOST = 8
    SETTLED = 3e-12
    CHANGE = 0.5e-9

    def __init__(self, where, folder, amplitude=AMPLITUDES[0]):
        self.where, self.folder, self.amplitude = where, folder, amplitude
        self.session, self.cycle, self.codes = None, 0, None
        self.runs, self.edges, self.settle_moved, self.fitted, self.states = {}, {}, {}, {}, {}
        self.state = None

    def close(self):
        if self.session:
            self.session.close()

    def _set(self, dcc, dly):
        levels = {**bits("dcc", dcc, 7), **bits("dly", dly, 10)}
        return [f"alter V{name} dc = {self.where['vdd'] * level:g}" for name, level in sorted(levels.items())]

    def _edges(self):
        """The four reference edges of the last whole crystal cycle."""
        begin = (self.cycle - 1) * measure.CRYSTAL
        half = self.where["vdd"] / 2
        text = self.session.command(*(f"meas tran edge{k} when v(ref)={half:g} rise={k} td={begin:.6g}" for k in range(1, 5)))
        found = spice.values(text)
        if any(f"edge{k}" not in found for k in range(1, 5)):
            raise BenchError(f"the search found fewer than four reference edges at codes {self.codes}")
        return np.array([found[f"edge{k}"] for k in range(1, 5)])

    def _settle(self):
        """Whole cycles at the present codes until two in a row agree within SETTLED."""
        last, moved = None, math.inf
        for _ in range(self.SETTLE_MOST):
            self.cycle += 1
            self.session.run_to(self.cycle * measure.CRYSTAL + self.CHANGE)
            edges = self._edges()
            offsets = measure.edge_offsets(edges)
            if last is not None:
                moved = float(np.max(np.abs(offsets - last)))
                if moved < self.SETTLED and self.cycle >= self.SETTLE_LEAST:
                    break
            last = offsets
        self.settle_moved[self.amplitude] = moved
        return edges

    def offsets(self, dcc, dly, again=False, keep=False):
        """Edge offsets of one trial; again applies and measures codes already tried, and keep
        saves the state at the start of the measured cycle."""
        key = (dcc, dly)
        if key in self.runs and not again and (key in self.states or not keep):
            return self.runs[key]
        previous, self.codes = self.codes, key
        if self.session is None:
            body = quad_lines(self.where, dcc, dly, detector=False, amplitude=self.amplitude)
            self.session = spice.Session("\n".join(body + [".options method=trap klu"]), self.folder, "trims", self.where)
            self.cycle = 1
            self.session.command(f"stop when time > {self.cycle * measure.CRYSTAL + self.CHANGE:.6g}",
                                 f"tran {QUAD_STEP:.3g} 40u 0 {QUAD_STEP:.3g}")
            edges = self._settle()
        else:
            # A coarse change moves dbl1's bias node, so it gets a second cycle to settle.
            wait = 2 if (previous[1] >> 8) != (dly >> 8) else 1
            self.session.command(*self._set(dcc, dly))
            self.cycle += wait
            if keep:
                self.session.run_to(self.cycle * measure.CRYSTAL)
                self.states[key] = session_state(self.session)
            self.cycle += 1
            self.session.run_to(self.cycle * measure.CRYSTAL + self.CHANGE)
            edges = self._edges()
        self.runs[key], self.edges[key] = measure.edge_offsets(edges), edges
        return self.runs[key]

    def switch(self, amplitude, dcc, dly):
        """Change the crystal amplitude and the codes together, and let the input settle."""
        # The amplitude changes CHANGE after a zero crossing, a step of some 50 mV at XIN
        # that the input's settle absorbs, rather than a cycle later.
        self.session.command(*self._set(dcc, dly),
                             f"alter Vxtal sin = [ 0 {amplitude / 2:g} {1 / measure.CRYSTAL:g} 0 0 0 ]")
        self.amplitude, self.codes, self.runs, self.edges, self.states = amplitude, (dcc, dly), {}, {}, {}
        edges = self._settle()
        self.runs[self.codes], self.edges[self.codes] = measure.edge_offsets(edges), edges

    def capture(self, coarse, dcc, fine):
        """The saved state of the chosen codes, where the figure run starts."""
        self.state = self.states[(dcc, coarse << 8 | fine)]

    def delay(self, coarse, fine):
        """ΔT1, the time from edge 1 to edge 2, at dcc 64 (s)."""
        offsets = self.offsets(64, coarse << 8 | fine)
        return measure.CRYSTAL / measure.EDGES + offsets[1] - offsets[0]

    def coarse(self):
        """The shortest coarse setting whose longest fine code reaches the quarter period."""
        for coarse in range(4):
            if self.delay(coarse, 255) >= measure.CRYSTAL / measure.EDGES:
                return coarse
        raise BenchError("no coarse setting of dly reaches 6.25 ns")

    def search(self):
        """Codes for the present amplitude: (coarse, dcc, fine, fitted model). Ends with the
        state captured at the best codes."""
        coarse = self.coarse()
        self.offsets(64, coarse << 8 | 128)
        dcc, fine = self.roots(coarse)
        found = self.fit(coarse, dcc, fine)
        self.capture(*found[:3])
        return found

    def follow(self, previous, reference):
        """Codes for the present amplitude, starting from another amplitude's result (coarse, dcc,
        fine, fitted model) and its offsets at mid codes (reference). The move between the two
        amplitudes at mid codes, mostly the squaring buffer's duty, is added to the model's
        intercept to choose dcc, while the fine code starts where it was, because that move
        differs with the fine code by some tens of ps. The start is then refined as in fit."""
        coarse, _, fine, model = previous
        moved = model.copy()
        moved[0] += self.offsets(64, coarse << 8 | 128) - reference
        start = min(((dcc, fine) for dcc in range(128)), key=lambda code: self.predicted(moved, code))
        self.fitted[self.amplitude] = False
        found = self.refine(coarse, moved, start)
        self.capture(*found[:3])
        return found

    def _tried(self, coarse):
        return {(d, dly & 255): offsets for (d, dly), offsets in self.runs.items() if dly >> 8 == coarse}

    def roots(self, coarse):
        """dcc and fine codes nearest the roots of edge 3's and edge 2's offsets against edge 1.

        Edge 2 against edge 1 is ΔT1 and depends on the fine code alone, and edge 3 against
        edge 1 is the duty error and depends on dcc alone, so every trial at this coarse setting
        is a point on both curves and one trial moves both searches."""
        for trial in range(ROOT_TRIALS + 1):
            tried = self._tried(coarse)
            fine, fine_done = next_code([(f, o[1] - o[0]) for (_, f), o in tried.items()], 255, FINE_GUESS)
            dcc, dcc_done = next_code([(d, DCC_LATER * (o[2] - o[0])) for (d, _), o in tried.items()], 127, DCC_GUESS)
            if fine_done and dcc_done:
                break
            if trial < ROOT_TRIALS:
                self.offsets(dcc, coarse << 8 | fine)
        return dcc, fine

    SPREAD = 4

    @staticmethod
    def predicted(model, code):
        """The model's worst edge offset at (dcc, fine)."""
        edges = model[0] + model[1] * code[0] + model[2] * code[1]
        return np.max(np.abs(edges - edges.mean()))

    @classmethod
    def best(cls, model, dcc, fine, spread=SPREAD):
        """The codes within two spreads of (dcc, fine) whose predicted worst edge is smallest."""
        def clip(code, top):
            return min(max(code, 0), top)

        grid = [(d, f) for d in range(clip(dcc - 2 * spread, 127), clip(dcc + 2 * spread, 127) + 1)
                for f in range(clip(fine - 2 * spread, 255), clip(fine + 2 * spread, 255) + 1)]
        return min(grid, key=lambda code: cls.predicted(model, code))

    def fit(self, coarse, dcc, fine, spread=SPREAD):
        """Fit each edge linearly in both codes over the trials within two spreads of (dcc, fine),
        then refine from the best codes near the start. Where those trials do not span both
        codes, the one nearest the start (or the start itself) is joined by trials a spread away
        from it in dcc and in fine."""
        tried = self._tried(coarse)
        model = local_model(tried, (dcc, fine), 2 * spread)
        if model is None:
            near = [code for code in tried if max(abs(code[0] - dcc), abs(code[1] - fine)) <= spread]
            anchor = min(near, key=lambda code: abs(code[0] - dcc) + abs(code[1] - fine)) if near else (dcc, fine)
            for d, f in (anchor,
                         (anchor[0] + spread if anchor[0] + spread <= 127 else anchor[0] - spread, anchor[1]),
                         (anchor[0], anchor[1] + spread if anchor[1] + spread <= 255 else anchor[1] - spread)):
                self.offsets(d, coarse << 8 | f)
            model = local_model(self._tried(coarse), (dcc, fine), 2 * spread)
        if model is None:
            raise BenchError(f"the trials near codes {dcc}, {fine} do not span both codes")
        self.fitted[self.amplitude] = True
        return self.refine(coarse, model, self.best(model, dcc, fine))

    def refine(self, coarse, model, first):
        """Try the model's best codes, move the model onto that trial, and try the codes that it
        then predicts as well. The better of the two trials is kept and applied last."""
        measured = self.offsets(first[0], coarse << 8 | first[1], keep=True)
        model = model.copy()
        model[0] += measured - (model[0] + model[1] * first[0] + model[2] * first[1])
        second = self.best(model, *first)
        if second == first:
            return coarse, first[0], first[1], model
        if np.max(np.abs(self.offsets(second[0], coarse << 8 | second[1], keep=True))) < np.max(np.abs(measured)):
            return coarse, second[0], second[1], model
        self.offsets(first[0], coarse << 8 | first[1], again=True, keep=True)
        return coarse, first[0], first[1], model


ROOT_TRIALS = 6
CLOSE = 16
NEAR = 4e-12
FINE_GUESS = 32
DCC_GUESS = 16


def next_code(points, top, guess, close=CLOSE, near=NEAR):
    """The next code to try for the root of a rising function of one code (0 to top), from
    (code, value) points, and whether the search is done. It is done once a tried code gives
    near (s) or less, which is then returned, once the root is bracketed by tried codes close or
    fewer apart, the interpolated root being returned, or once it lies beyond an end code that
    has been tried."""
    if not points:
        raise BenchError("a root search needs one or more trials")
    values = dict(points)
    nearest = min(values, key=lambda code: abs(values[code]))
    if abs(values[nearest]) <= near:
        return nearest, True
    below = [code for code, value in values.items() if value <= 0]
    above = [code for code, value in values.items() if value > 0]
    if below and above:
        low, high = max(below), min(above)
        if high < low:
            raise BenchError("the trim curve does not rise with its code")

        # The secant through the two points nearest the root converges faster than the
        # bracket's own chord on a curved delay. Where it leaves the bracket, the chord is used.
        first, second = sorted(values, key=lambda code: abs(values[code]))[:2]
        guess = math.nan
        if values[first] != values[second]:
            guess = first - values[first] * (first - second) / (values[first] - values[second])
        if not low <= guess <= high:
            guess = low - values[low] * (high - low) / (values[high] - values[low])
        if high - low <= close:
            return min(max(round(guess), low), high), True
        return min(max(round(guess), low + 1), high - 1), False
    if not above and top in values:
        return top, True
    if not below and 0 in values:
        return 0, True

    # one side only: step from the point nearest the root along the secant, or by guess
    ordered = sorted(values, key=lambda code: abs(values[code]))
    nearest = ordered[0]
    step = guess if below else -guess
    if len(ordered) > 1 and values[ordered[1]] != values[nearest]:
        slope = (values[nearest] - values[ordered[1]]) / (nearest - ordered[1])
        if slope > 0:
            step = -values[nearest] / slope
    code = min(max(round(nearest + step), 0), top)
    if code == nearest:
        code = min(max(nearest + (1 if below else -1), 0), top)
    return code, False


def local_model(tried, center, reach):
    """Each edge's offset as a + b dcc + c fine, by least squares over the trials within reach
    codes of center in both codes, or None where those trials do not span both codes by two or
    more codes each way."""
    near = [(d, f, *offsets) for (d, f), offsets in tried.items()
            if abs(d - center[0]) <= reach and abs(f - center[1]) <= reach]
    if len(near) < 3:
        return None
    table = np.array(near, float)
    codes = table[:, :2] - table[:, :2].mean(axis=0)
    if np.linalg.svd(codes, compute_uv=False)[-1] < 2:
        return None
    design = np.column_stack([np.ones(len(table)), table[:, 0], table[:, 1]])
    return np.linalg.lstsq(design, table[:, 2:], rcond=None)[0]


DCC_LATER = 1


def amplitude_name(amplitude):
    return f"{amplitude:.1f}".replace(".", "v")


def quad(where, folder):
    """Both crystal amplitudes trimmed in one session, the second from the first's codes, then
    a figure run with the detector from each amplitude's state."""
    trims, found = Trims(where, folder, AMPLITUDES[0]), {}
    try:
        for amplitude in AMPLITUDES:
            if found:
                first = found[AMPLITUDES[0]]
                middle = first[0] << 8 | 128
                trims.switch(amplitude, 64, middle)
                result = trims.follow(first[:4], measure.edge_offsets(first[5][(64, middle)]))
            else:
                result = trims.search()
            found[amplitude] = (*result[:4], trims.state, dict(trims.edges))
    finally:
        trims.close()

    worst, pretrim = 0.0, 0.0
    for amplitude, (coarse, dcc, fine, model, state, trials) in found.items():
        name = amplitude_name(amplitude)
        dly = coarse << 8 | fine
        searched_edges = trials[(dcc, dly)]
        last_edge = searched_edges[-1] - math.floor(searched_edges[0] / measure.CRYSTAL) * measure.CRYSTAL
        edges = quad_run(where, folder, dcc, dly, f"quad_{name}", state, amplitude, last_edge)
        error = measure.edge_error(edges)
        error_mid = measure.edge_error(trials[(64, coarse << 8 | 128)])
        worst, pretrim = max(worst, error), max(pretrim, error_mid)
        offsets = measure.edge_offsets(edges)
        searched = measure.edge_offsets(searched_edges)
        print(f"edge_error_{name}_ps = {error * 1e12:.4g}")
        print(f"edge_error_pretrim_{name}_ps = {error_mid * 1e12:.4g}")
        print(f"detector_shift_{name}_ps = {np.max(np.abs(offsets - searched)) * 1e12:.4g}")
        print(f"search_settle_{name}_ps = {trims.settle_moved[amplitude] * 1e12:.4g}")
        print(f"search_trials_{name} = {len(trials)}")
        for edge in range(measure.EDGES):
            print(f"edge{edge + 1}_offset_{name}_ps = {offsets[edge] * 1e12:.4g}")

        # steps only where the amplitude has a fit of its own
        if trims.fitted[amplitude]:
            for edge in range(measure.EDGES):
                print(f"edge{edge + 1}_per_dcc_step_{name}_ps = {model[1][edge] * 1e12:.4g}")
                print(f"edge{edge + 1}_per_dly_step_{name}_ps = {model[2][edge] * 1e12:.4g}")
            print(f"dcc_step_{name}_ps = {abs(model[1][2] - model[1][0]) * 1e12:.4g}")
            print(f"dly_step_{name}_ps = {abs(model[2][1] - model[2][0]) * 1e12:.4g}")
        print(f"dcc_code_{name} = {dcc}")
        print(f"dly_code_{name} = {dly}")
    print(f"edge_error_ps = {worst * 1e12:.4g}")
    print(f"edge_error_pretrim_ps = {pretrim * 1e12:.4g}")


# ============================================================================
# loop: the whole IP on transistors at 960 MHz
# ============================================================================

CROSSOVER = 7e6
FILTER_R = 3.8e3
PUMP_SLOPE = 1.38
PUMP_UNIT = 4e-6
STEP = 1e-9
PRESET_TOLERANCE_MV = 3
LOCK_TOLERANCE = 2e-4
LOOP_STEP = 20e-12
LOCK_CYCLES = 10
CHARGE_COMPARISONS = 10
EARLIEST_RELEASE = 3e-9
EARLIEST_STEP = 10e-9
PUMP_LEAD = 1e-9
WIN_READ = measure.CRYSTAL / 2
FILTER_NODE = "xdut.xlpf.plate"
LOOP_COLUMNS = ["ref", "fb", "vctrl", "plate", "supply", "ck", "strobe", "win"]
PINS = ("xin clkout enable vdd 0 band0 band1 band2 icp0 icp1 icp2 icp3 n0 n1 "
        "dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9 dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 "
        "ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 qrstb ring_en pump_en preset lvl0 lvl1 div_rstb out_en "
        "s1 s2 s3 s4 c0 c1 c2 c3 strobe win").split()


def filter_values(where, folder, vctrl):
    """R, C1 and C2 of the loop filter cell at the corner, from a 1 A AC current into vctrl at 1 MHz."""
    body = [
        "Iac 0 vctrl dc 0 ac 1",
        f"Vbias vbias 0 {vctrl:.4f}",
        "Rbias vbias vctrl 1g",
        "Xlpf vctrl 0 lpf",
        ".control",
        "ac lin 1 1meg 1meg",
        "let vctrl_re = real(v(vctrl))",
        "let vctrl_im = imag(v(vctrl))",
        "let plate_re = real(v(xlpf.plate))",
        "let plate_im = imag(v(xlpf.plate))",
        "print vctrl_re vctrl_im plate_re plate_im",
        ".endc",
    ]
    found = spice.values(spice.run("\n".join(body), folder, "lpf", where))
    names = ("vctrl_re", "vctrl_im", "plate_re", "plate_im")
    if any(name not in found for name in names):
        raise BenchError("the filter's AC run printed no voltages")
    return measure.filter_values(1e6, complex(found["vctrl_re"], found["vctrl_im"]),
                                 complex(found["plate_re"], found["plate_im"]))


def pump_current(where, folder, code, vctrl):
    """Up and down currents (A) of the pump at a code, with vctrl held at the lock point."""
    vdd = where["vdd"]
    body = [
        f"Vdd vdd 0 {vdd:g}",
        f"Ven en 0 {vdd:g}",
        "Xbias en ib_cp ib_ldor ib_ldoq ib_dly ib_dcc vref_q vdd 0 bias",
        *(f"XMload_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
          for net in ("ib_ldor", "ib_ldoq", "ib_dly", "ib_dcc")),
        code_sources({**bits("icp", code, 4), **bits("lvl", 0, 2), "preset": 0, "up": 1, "upb": 0, "dn": 0, "dnb": 1}, vdd),
        f"Vctl vctrl 0 {vctrl:.4f}",
        # by port name, since the pump's preset levels are being added to its ports
        "Xcp " + " ".join({"ib": "ib_cp", "vss": "0"}.get(port, port) for port in spice.ports("cp")) + " cp",
        ".control",
        "op",
        "let up_ua = i(Vctl) * 1e6",
        "print up_ua",
        "alter Vup dc = 0",
        f"alter Vupb dc = {vdd:g}",
        f"alter Vdn dc = {vdd:g}",
        "alter Vdnb dc = 0",
        "op",
        "let dn_ua = -i(Vctl) * 1e6",
        "print dn_ua",
        ".endc",
    ]
    found = spice.values(spice.run("\n".join(body), folder, "pump", where))
    if "up_ua" not in found or "dn_ua" not in found:
        raise BenchError("the pump's DC run printed no currents")
    return found["up_ua"] * 1e-6, found["dn_ua"] * 1e-6


def ip_node(node):
    """A node of the trim search's deck as it is named in the whole IP, or None where the IP differs.

    The search's PFD has fb held low, so its up output is latched, as the IP's is while the
    divider is held. Taking its state keeps the pump's switches still until the first fb edge."""
    if node in ("xbias.cp_mid", "xbias.ldor_mid"):
        return None
    if node.startswith(("xquad.", "xbias.", "xpfd.")) or node in ("ref", "clk40", "vref_q", "ib_dly", "ib_dcc",
                                                                    "ib_ldoq", "up", "upb", "dn", "dnb"):
        return "xdut." + node
    return "xin" if node == "xin" else None


class Loop:
    """Band, pump code and trims as the sequencer would set them, then the whole IP runs from a
    1 ns phase step (fb late) with the filter at the ring's lock point."""

    def __init__(self, where, folder, step_limit=LOOP_STEP):
        self.where, self.folder, self.vdd = where, Path(folder), where["vdd"]
        self.step_limit = step_limit

    def prepare(self):
        """Trims first, since the quadrupler's state fixes when the step lands; then band, gain,
        lock point and the ring's own state, the filter's values and the pump code."""
        self.trim()
        self.tune()

    def trim(self):
        trims = Trims(self.where, self.folder, AMPLITUDES[0])
        try:
            coarse, self.dcc, fine, _ = trims.search()
        finally:
            trims.close()
        self.dly = coarse << 8 | fine
        self.quad_state = trims.state.renamed(ip_node)
        self.shift = trims.state.offset()

        # step edge: the first reference edge late enough to release the divider before it
        edges = trims.edges[(self.dcc, self.dly)]
        edges = edges - math.floor(edges[0] / measure.CRYSTAL) * measure.CRYSTAL - self.shift
        times = sorted(edge + cycle * measure.CRYSTAL for cycle in range(3) for edge in edges)
        position = next(index for index, time in enumerate(times) if time >= EARLIEST_STEP)
        self.step_edge, self.step_index = times[position], position % measure.EDGES + 1

    def tune(self):
        # band, gain and lock point on the ring bench's deck
        target = RATIO * FREF
        ring = RingRuns(self.where, self.folder, "ring")
        try:
            # Each band adds capacitance, so the search stops at the first band below the target.
            at_vmid = []
            for band in range(BANDS):
                at_vmid.append(ring.point(band, VMID)[0])
                if band and at_vmid[-1] >= at_vmid[-2]:
                    raise BenchError(f"band {band} runs no slower than band {band - 1} at vmid")
                if at_vmid[-1] < target:
                    break
            self.band = min(range(len(at_vmid)), key=lambda band: abs(at_vmid[band] - target))
            low, _ = ring.point(self.band, VMID - 0.1)
            high, _ = ring.point(self.band, VMID + 0.1)
            self.gain = measure.gain(low, high, VMID - 0.1, VMID + 0.1)
            self.vlock_interpolated = VMID - 0.1 + math.log(target / low) / self.gain

            # ln f bends over the window, so the chord through vmid +- 0.1 V misses the lock point
            # by several mV: a parabola through the three points starts a secant search on the
            # ring at the lock point itself.
            levels = [VMID - 0.1, VMID, VMID + 0.1]
            curve = np.polyfit(levels, np.log([low, at_vmid[self.band], high]), 2)
            roots = np.roots(curve - [0, 0, math.log(target)])
            roots = roots[np.isreal(roots)].real
            self.vlock = float(roots[np.argmin(np.abs(roots - self.vlock_interpolated))]) if len(roots) else self.vlock_interpolated
            tried = [(VMID, math.log(at_vmid[self.band]))]
            for _ in range(4):
                lock = ring.lock(self.band, self.vlock, self.step_edge + STEP)
                error = lock.period * target - 1
                if abs(error) < LOCK_TOLERANCE:
                    break
                tried.append((self.vlock, -math.log(lock.period)))
                (v0, f0), (v1, f1) = sorted(tried, key=lambda point: abs(point[0] - self.vlock))[:2]
                slope = (f1 - f0) / (v1 - v0) if v1 != v0 else self.gain
                self.vlock += (math.log(target) - (-math.log(lock.period))) / slope
            else:
                raise BenchError(f"the ring's lock point did not converge ({error * 100:.3f} % off)")
            self.lock, self.ring_error = lock, error
            self.tuning = [(VMID - 0.1, low), (VMID, at_vmid[self.band]), (VMID + 0.1, high),
                           (self.vlock, 1 / lock.period)]
        finally:
            ring.close()
        if not WINDOW[0] <= self.vlock <= WINDOW[1]:
            raise BenchError(f"band {self.band} holds {target / 1e6:g} MHz only at vctrl {self.vlock:.3f} V")

        # filter, pump code and the run's length
        self.r, self.c1, self.c2 = filter_values(self.where, self.folder, self.vlock)
        wanted = 2 * math.pi * RATIO * CROSSOVER / (FILTER_R * self.gain * target * PUMP_SLOPE)
        self.icp = min(max(round(wanted / PUMP_UNIT) - 1, 0), 15)
        self.up, self.down = pump_current(self.where, self.folder, self.icp, self.vlock)
        self.pump = (self.up + self.down) / 2
        crossover = PUMP_SLOPE * self.pump * self.r * self.gain * FREF / (2 * math.pi)
        self.slow, self.fast = measure.time_constants(self.r, self.c1, crossover)
        self.length = measure.run_length(self.slow, self.fast, STEP, PRESET_TOLERANCE_MV)

    def codes(self):
        return {**bits("band", self.band, 3), **bits("icp", self.icp, 4), **bits("n", RATIO_BITS[RATIO], 2),
                **bits("dly", self.dly, 10), **bits("dcc", self.dcc, 7), **bits("ofs", 64, 7),
                "ring_en": 1, "preset": 0, "lvl0": 0, "lvl1": 0, "out_en": 1, "qrstb": 1}

    def run(self, name="loop"):
        """The whole IP from the quadrupler's and the ring's states, the divider released so that
        its first fb edge lands STEP after a reference edge, the pump enabled after that edge."""
        vdd = self.vdd
        self.release, self.first_fb = self.lock.release(self.step_edge + STEP, EARLIEST_RELEASE)
        # The first fb edge resets the PFD, whose switching kicks vctrl by a few mV through the
        # disabled pump. The pump is enabled 1 ns before the next reference edge, by when most of
        # the kick has passed on to C1.
        self.enable = self.step_edge + measure.CRYSTAL / measure.EDGES - PUMP_LEAD
        # win for a crystal cycle is loaded at the strobe after it, so the run goes on past the window.
        self.stop = self.enable + self.length + WIN_READ
        state = State(0.0, {**self.quad_state.voltages, **self.lock.state.voltages,
                            "xdut.vctrl": self.vlock, FILTER_NODE: self.vlock})
        edge = f"pwl(0 0 {{at:.6g}} 0 {{end:.6g}} {vdd:g})"
        body = [
            "* ---- supply, enable and crystal ----",
            f"Vdd vdd 0 {vdd:g}",
            f"Ven enable 0 {vdd:g}",
            *crystal(AMPLITUDES[0], 360 * self.shift / measure.CRYSTAL),
            "* ---- codes as the logic holds them, and its two timed enables ----",
            code_sources(self.codes(), vdd),
            *control("div_rstb", edge.format(at=self.release, end=self.release + 10e-12)),
            *control("pump_en", edge.format(at=self.enable, end=self.enable + 10e-12)),
            *(f"Cload_{net} {net} 0 5f" for net in ("s1", "s2", "s3", "s4", "c0", "c1", "c2", "c3", "strobe", "win")),
            "Cclkout clkout 0 200f",
            "* ---- the IP ----",
            ".include levels/quad.sp",
            ".include levels/dubra.sp",
            "Xdut " + " ".join(PINS) + " dubra",
            *state.lines({"vdd", "enable"}),
            ".options method=trap klu",
            ".control",
            f"tran {self.step_limit:.3g} {self.stop:.6g} 0 {self.step_limit:.3g}",
            f"wrdata {name}.txt v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v({FILTER_NODE}) i(vdd) v(xdut.ck) v(strobe) v(win)",
            ".endc",
        ]
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        spice.run("\n".join(body), self.folder, name, self.where)
        self.cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        return measure.read_columns(self.folder / f"{name}.txt", LOOP_COLUMNS)

    def edge1_times(self, ref):
        """Every edge 1: the first reference edge after each rising zero crossing of XIN."""
        crossings = np.arange(1, math.floor(ref[-1] / measure.CRYSTAL) + 1) * measure.CRYSTAL - self.shift
        found = [ref[ref >= crossing][0] for crossing in crossings if np.any(ref >= crossing)]
        return np.array([edge for edge, crossing in zip(found, crossings) if edge < crossing + measure.CRYSTAL / 4])

    def judge(self, time, wave):
        """Figures of the run: the step, start errors, first charges, and lock over the last ten
        crystal cycles whose win can be read."""
        vdd, figures = self.vdd, {}
        ref = measure.crossings(time, wave["ref"], vdd / 2)
        fb = measure.crossings(time, wave["fb"], vdd / 2)
        strobe = measure.crossings(time, wave["strobe"], vdd / 2)
        pairs = measure.phase_errors(ref, fb)

        first = pairs[np.argmin(np.abs(pairs[:, 0] - self.step_edge))]
        if abs(first[0] - self.step_edge) > 0.1e-9 or first[0] + first[1] > self.enable:
            raise BenchError("the first fb edge is not paired with the step's reference edge before the pump's enable")
        figures["phase_step"] = first[1]
        at_enable = np.interp(self.enable, time, wave["vctrl"]), np.interp(self.enable, time, wave["plate"])
        figures["start_error_vctrl"], figures["start_error_plate"] = (value - self.vlock for value in at_enable)

        # charge of the first comparisons after the pump's enable
        compared = pairs[pairs[:, 0] > self.enable][:CHARGE_COMPARISONS + 1]
        if len(compared) < CHARGE_COMPARISONS + 1:
            raise BenchError("fewer than eleven comparisons after the pump's enable")
        charges = measure.filter_charges(time, wave["plate"], wave["vctrl"], compared[:, 0] - 1e-9, self.c1, self.c2)
        figures["charges"] = charges
        figures["expected"] = self.pump * compared[:-1, 1]

        # The strobe after edge 1 of a cycle loads win for the comparisons since the strobe
        # before, so the strobes one cycle on read the window's cycles, one comparison late.
        def loads(start):
            after = [strobe[strobe > start + (cycle + 1) * measure.CRYSTAL + measure.CRYSTAL / 8]
                     for cycle in range(LOCK_CYCLES)]
            return np.array([found[0] for found in after]) if all(len(found) for found in after) else None

        starts = [start for start in self.edge1_times(ref) - measure.CRYSTAL / 8
                  if loads(start) is not None and loads(start)[-1] + WIN_READ / 2 < time[-1]]
        if not starts:
            raise BenchError("the run is shorter than its lock window")
        start = starts[-1]
        stop = start + LOCK_CYCLES * measure.CRYSTAL
        wins = np.interp(loads(start) + WIN_READ / 2, time, wave["win"]) > vdd / 2
        counts = measure.edges_per_cycle(fb, start, stop)
        means = measure.cycle_means(ref, fb, start, LOCK_CYCLES)
        figures["locked"], figures["drift"] = measure.lock_verdict(counts, means, wins.astype(int))
        figures["counts"], figures["wins"] = counts, wins
        figures["static"], figures["per_index"] = measure.static_phase_error(ref, fb, start, stop, start + measure.CRYSTAL / 8)
        inside = (time >= start) & (time <= stop)
        figures["vctrl_locked"] = float(np.mean(wave["vctrl"][inside]))
        figures["power"] = -measure.mean_power(time, wave["supply"], vdd, start, stop)
        figures["window"] = (start, stop)
        return ref, fb, figures


# ============================================================================
# loop: the model's step response against the transistor run
# ============================================================================

MODEL_BASE = ROOT / "model/nominal_tt.json"
MODEL_AMPLITUDE = "0.4"


def tuning_parabola(points, vlock):
    """ln f against vctrl as a parabola about the lock point, exact at the point whose level is
    vlock and a least-squares fit through the others. Returns (ln f at vlock, slope, curvature)."""
    anchor = [frequency for level, frequency in points if level == vlock]
    others = [(level, frequency) for level, frequency in points if level != vlock]
    if len(anchor) != 1 or len(others) < 2 or min(frequency for _, frequency in points) <= 0:
        raise BenchError("the tuning parabola needs the lock point and two other positive frequencies")
    offsets = np.array([level - vlock for level, _ in others])
    rise = np.log([frequency for _, frequency in others]) - math.log(anchor[0])
    slope, curvature = np.linalg.lstsq(np.column_stack([offsets, offsets ** 2]), rise, rcond=None)[0]
    return math.log(anchor[0]), float(slope), float(curvature)


def band_curve(points, vlock, grid, vmid, offset, dc_gain):
    """The band's frequency on the model's vreg_r grid, from the parabola over the measured span
    of vctrl and its end tangents beyond, through the model's static regulator."""
    center, slope, curvature = tuning_parabola(points, vlock)
    low, high = min(level for level, _ in points), max(level for level, _ in points)

    def log_frequency(vctrl):
        edge = min(max(vctrl, low), high)
        value = center + slope * (edge - vlock) + curvature * (edge - vlock) ** 2
        return value + (slope + 2 * curvature * (edge - vlock)) * (vctrl - edge)

    return [math.exp(log_frequency(vmid + (vreg - vmid - offset) / dc_gain)) for vreg in grid]


def model_parameters(run, where, base):
    """The nominal parameter file with what the loop bench measured at this corner put in.

    Overridden: filter R, C1 and C2; the pump's charge curve and currents scaled to the mean of
    the measured up and down currents at its code, and its mismatch from them; the band's tuning
    curve through the ring runs and the lock point; the divider's delay from ck to fb."""
    params = json.loads(json.dumps(base))
    params["corner"], params["vdd"], params["temp"] = where["name"], where["vdd"], where["temp"]
    params["filter"] = {"r": run.r, "c1": run.c1, "c2": run.c2}

    pump = params["pump"]
    scale = run.pump / pump["current_a"][run.icp]
    pump["current_a"] = [current * scale for current in pump["current_a"]]
    pump["charge_c"] = [charge * scale for charge in pump["charge_c"]]
    pump["mismatch"] = (run.up - run.down) / run.pump

    regulator = params["regulator"]
    params["ring"]["freq_hz"][run.band] = band_curve(run.tuning, run.vlock, params["ring"]["vreg_v"], params["vmid"],
                                                     regulator["offset_v"], regulator["dc_gain"])
    params["ring"].pop("current_a", None)
    params["divider"]["delay_s"] = run.lock.ck_to_fb
    params.setdefault("extra", {})["overrides"] = ("filter, pump.current_a, pump.charge_c, pump.mismatch, "
                                                   f"ring.freq_hz[{run.band}], divider.delay_s from the loop bench")
    return params


def model_comparison(run, figures, ref, fb):
    """The model's phase error after the same step, from the transistor run's own start, against
    the transistors' one, each as its mean over every crystal cycle from the step to the end of
    the lock window."""
    sys.path.insert(0, str(ROOT))
    from model import analysis
    from model.params import load, validate

    try:
        params = validate(model_parameters(run, run.where, load(MODEL_BASE)))
    except (OSError, ValueError) as error:
        raise BenchError(f"the model's parameters: {error}") from None
    cycles = int(math.floor((figures["window"][1] - run.step_edge) / measure.CRYSTAL))
    transistor = measure.comparison_slots(ref, fb, run.step_edge, measure.EDGES * cycles)
    try:
        model = analysis.step_response(params, RATIO, run.icp, figures["phase_step"], cycles, band=run.band,
                                       amplitude=MODEL_AMPLITUDE,
                                       vctrl0=run.vlock + figures["start_error_vctrl"],
                                       plate0=run.vlock + figures["start_error_plate"],
                                       first_edge=run.step_index)
    except ValueError as error:
        raise BenchError(f"the model's step response: {error}") from None
    gap = measure.cycle_gap_pct(model, transistor, figures["phase_step"])
    means = [errors.reshape(-1, measure.EDGES).mean(axis=1) for errors in (model, transistor)]
    worst = int(np.argmax(np.abs(means[0] - means[1])))
    center, slope, _ = tuning_parabola(run.tuning, run.vlock)
    return {"gap": gap, "worst_cycle": worst + 1, "cycles": cycles, "model_means": means[0],
            "transistor_means": means[1], "k_lock": slope}


def loop(where, folder, plot=None, step=LOOP_STEP):
    run = Loop(where, folder, step)
    run.prepare()
    print(f"band_code = {run.band}")
    print(f"icp_code = {run.icp}")
    print(f"dly_code = {run.dly}")
    print(f"dcc_code = {run.dcc}")
    print(f"k_per_v = {run.gain:.4g}")
    print(f"vlock_interpolated_v = {run.vlock_interpolated:.5g}")
    print(f"vlock_v = {run.vlock:.5g}")
    print(f"ring_error_ppm = {run.ring_error * 1e6:.4g}")
    print(f"filter_r_kohm = {run.r / 1e3:.5g}")
    print(f"filter_c1_pf = {run.c1 * 1e12:.5g}")
    print(f"filter_c2_pf = {run.c2 * 1e12:.5g}")
    print(f"pump_up_ua = {run.up * 1e6:.5g}")
    print(f"pump_down_ua = {run.down * 1e6:.5g}")
    print(f"tau_slow_ns = {run.slow * 1e9:.4g}")
    print(f"tau_fast_ns = {run.fast * 1e9:.4g}")
    print(f"run_length_ns = {run.length * 1e9:.5g}")
    print(f"divider_release_to_fb_ps = {run.lock.release_delay * 1e12:.4g}")
    print(f"divider_ck_to_fb_ps = {run.lock.ck_to_fb * 1e12:.4g}")
    print(f"divider_ck_edges_to_fb = {run.lock.ck_count}")

    time, wave = run.run()
    ref, fb, figures = run.judge(time, wave)
    print(f"pump_enable_ns = {run.enable * 1e9:.5g}")
    print(f"stop_ns = {run.stop * 1e9:.5g}")
    print(f"phase_step_ps = {figures['phase_step'] * 1e12:.4g}")
    print(f"start_error_vctrl_mv = {figures['start_error_vctrl'] * 1e3:.4g}")
    print(f"start_error_plate_mv = {figures['start_error_plate'] * 1e3:.4g}")
    for index, (charge, expected) in enumerate(zip(figures["charges"], figures["expected"])):
        print(f"charge{index + 1}_fc = {charge * 1e15:.4g}")
        print(f"charge{index + 1}_expected_fc = {expected * 1e15:.4g}")
    print(f"vctrl_locked_v = {figures['vctrl_locked']:.5g}")
    print(f"vlock_agreement_pct = {(figures['vctrl_locked'] / run.vlock - 1) * 100:.4g}")
    print(f"fb_per_cycle_min = {min(figures['counts'])}")
    print(f"fb_per_cycle_max = {max(figures['counts'])}")
    print(f"win_cycles = {int(np.count_nonzero(figures['wins']))}")
    print(f"drift_ps = {figures['drift'] * 1e12:.4g}")
    for index, value in enumerate(figures["per_index"]):
        print(f"phase_error_edge{index + 1}_ps = {value * 1e12:.4g}")
    print(f"whole_run_cpu_min = {run.cpu / 60:.4g}")
    print(f"locked = {int(figures['locked'])}")
    print(f"static_phase_error_ps = {abs(figures['static']) * 1e12:.4g}")
    print(f"power_mw = {figures['power'] * 1e3:.4g}")

    # A model that cannot run leaves model_error_pct unprinted, so its row fails as not
    # measured while the transistor rows above are still judged.
    try:
        compared = model_comparison(run, figures, ref, fb)
    except (BenchError, measure.MeasureError) as error:
        print(f"note: no model comparison: {error}")
        print(f"bench loop: no model comparison: {error}", file=sys.stderr)
    else:
        print(f"k_lock_per_v = {compared['k_lock']:.4g}")
        print(f"model_cycles = {compared['cycles']}")
        for cycle in range(min(CHARGE_COMPARISONS, compared["cycles"])):
            print(f"model_cycle{cycle + 1}_ps = {compared['model_means'][cycle] * 1e12:.4g}")
            print(f"transistor_cycle{cycle + 1}_ps = {compared['transistor_means'][cycle] * 1e12:.4g}")
        print(f"model_error_worst_cycle = {compared['worst_cycle']}")
        print(f"model_error_pct = {compared['gap']:.4g}")
    if plot:
        import plots
        plots.lock_transient(time, wave, ref, fb, run.vdd, plot, f"whole IP on transistors, {where['name']}, 960 MHz")


# ============================================================================
# command line
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="per-corner benches of DUBRA")
    parser.add_argument("bench", choices=["ring", "ringcell", "ring_top", "quad", "loop", "tuning", "model"])
    parser.add_argument("--corner", default="tt", help="outside signoff: the corner to run")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--plot", help="loop only: write the lock transient to this PNG")
    parser.add_argument("--table", help="tuning only: the CSV to write")
    parser.add_argument("--loop-step", type=float, default=LOOP_STEP,
                        help="loop only: largest time step of the IP run (s)")
    args = parser.parse_args()
    where = spice.corner(args.corner, args.vdd, args.temp, args.seed)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/run" / f"{args.bench}_{where['name']}_{where['temp']:g}")
    folder.mkdir(parents=True, exist_ok=True)
    if args.bench == "model":
        import fit
        fit.bench(where, folder)
        return
    try:
        if args.bench == "loop":
            loop(where, folder, args.plot, args.loop_step)
        elif args.bench == "tuning":
            tuning(where, folder, args.table or folder / "tuning.csv")
        else:
            {"ring": ring, "ringcell": ringcell, "ring_top": ring_top, "quad": quad}[args.bench](where, folder)
    except (spice.SimulationError, measure.MeasureError, BenchError) as error:
        sys.exit(f"bench {args.bench} failed: {error}")


if __name__ == "__main__":
    main()
