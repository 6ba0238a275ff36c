#!/usr/bin/env python3
# ============================================================================
# corner.py  Ring, quadrupler and loop benches at one corner
# ============================================================================

import argparse
import math
import os
import re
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

    def __init__(self, where, folder, name="ring"):
        self.where, self.folder, self.name = where, Path(folder), name
        self.found, self.count = {}, 0
        vdd = where["vdd"]
        body = [
            "* ---- supply and bias ----",
            f"Vdd vdd 0 {vdd:g}",
            f"Ven en 0 {vdd:g}",
            "Xbias en ib_cp ib_ldor ib_ldoq ib_dly ib_dcc vref_q vdd 0 bias",
            bias_loads(),
            "* ---- control voltage through the filter resistance ----",
            f"Vctl vset 0 {VMID}",
            "Rctl vset vctrl 3.8k",
            "Xldo en vctrl vreg ib_ldor vdd 0 ldo",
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
    points = [(band, vctrl) for band in range(BANDS) for vctrl in (WINDOW[0], VMID - 0.1, VMID + 0.1, WINDOW[1])]
    found = dict(zip(points, ring_deck(where, points, folder)[0]))
    bands = [(found[(band, WINDOW[0])], found[(band, WINDOW[1])]) for band in range(BANDS)]
    print(f"band_margin_pct = {measure.band_margin(bands, [ratio * FREF for ratio in RATIOS]):.4g}")
    for band in range(BANDS):
        low, high = bands[band]
        k = measure.gain(found[(band, VMID - 0.1)], found[(band, VMID + 0.1)], VMID - 0.1, VMID + 0.1)
        print(f"f_low_mhz_band{band} = {low / 1e6:.5g}")
        print(f"f_high_mhz_band{band} = {high / 1e6:.5g}")
        print(f"k_per_v_band{band} = {k:.4g}")
    return found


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

QUAD_CYCLE = 2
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


def quad_run(where, folder, dcc, dly, name, state, amplitude, cycle=QUAD_CYCLE):
    """The four reference edges (s) of one crystal cycle of a run from state, with the detector,
    and those of the cycle before. Cycles count from the state's own boundary."""
    shift = state.offset()
    body = quad_lines(where, dcc, dly, True, state, amplitude) + [
        ".options method=trap klu",
        ".control",
        f"tran {QUAD_STEP:.3g} {(cycle + 1) * measure.CRYSTAL + 6e-9 - shift:.5g} 0 {QUAD_STEP:.3g}",
        f"wrdata {name}.txt v(ref)",
        ".endc",
    ]
    spice.run("\n".join(body), folder, name, where)
    time, wave = measure.read_columns(folder / f"{name}.txt", ["ref"])
    edges = measure.crossings(time, wave["ref"], where["vdd"] / 2)
    return (measure.cycle_edges(edges, cycle * measure.CRYSTAL - shift),
            measure.cycle_edges(edges, (cycle - 1) * measure.CRYSTAL - shift))


class Trims:
    """Successive approximation on dly (fine) and dcc, then a linear fit over codes around the best.

    Every trial is two crystal cycles of one transient: the codes change just after a rising
    zero crossing of XIN, one cycle settles and the next is measured. The squaring buffer's
    coupling settles before the first trial and after a change of crystal amplitude, one cycle
    at a time until two cycles in a row give the same edges."""

    SETTLE_LEAST = 3
    SETTLE_MOST = 8
    SETTLED = 1e-12
    CHANGE = 0.5e-9

    def __init__(self, where, folder, amplitude=AMPLITUDES[0]):
        self.where, self.folder, self.amplitude = where, folder, amplitude
        self.session, self.cycle, self.codes = None, 0, None
        self.runs, self.edges, self.settle_moved = {}, {}, {}

    def close(self):
        if self.session:
            self.session.close()

    def _set(self, dcc, dly):
        levels = {**bits("dcc", dcc, 7), **bits("dly", dly, 10)}
        return [f"alter V{name} dc = {self.where['vdd'] * level:g}" for name, level in sorted(levels.items())]

    def _edges(self):
        """The four reference edges of the last whole crystal cycle, and that cycle's start."""
        begin = (self.cycle - 1) * measure.CRYSTAL
        half = self.where["vdd"] / 2
        text = self.session.command(*(f"meas tran edge{k} when v(ref)={half:g} rise={k} td={begin:.6g}" for k in range(1, 5)))
        found = spice.values(text)
        if any(f"edge{k}" not in found for k in range(1, 5)):
            raise BenchError(f"the search found fewer than four reference edges at codes {self.codes}")
        return np.array([found[f"edge{k}"] for k in range(1, 5)]), begin

    def _settle(self):
        """Whole cycles at the present codes until two in a row agree within SETTLED."""
        last, moved = None, math.inf
        for _ in range(self.SETTLE_MOST):
            self.cycle += 1
            self.session.run_to(self.cycle * measure.CRYSTAL + self.CHANGE)
            edges, begin = self._edges()
            offsets = measure.edge_offsets(edges)
            if last is not None:
                moved = float(np.max(np.abs(offsets - last)))
                if moved < self.SETTLED and self.cycle >= self.SETTLE_LEAST:
                    break
            last = offsets
        self.settle_moved[self.amplitude] = moved
        return edges, begin

    def offsets(self, dcc, dly):
        key = (dcc, dly)
        if key in self.runs:
            return self.runs[key]
        previous, self.codes = self.codes, key
        if self.session is None:
            body = quad_lines(self.where, dcc, dly, detector=False, amplitude=self.amplitude)
            self.session = spice.Session("\n".join(body + [".options method=trap klu"]), self.folder, "trims", self.where)
            self.cycle = 1
            self.session.command(f"stop when time > {self.cycle * measure.CRYSTAL + self.CHANGE:.6g}",
                                 f"tran {QUAD_STEP:.3g} 40u 0 {QUAD_STEP:.3g}")
            edges, begin = self._settle()
        else:
            # A coarse change moves dbl1's bias node, so it gets a second cycle to settle.
            wait = 2 if (previous[1] >> 8) != (dly >> 8) else 1
            self.session.command(*self._set(dcc, dly))
            self.cycle += wait + 1
            self.session.run_to(self.cycle * measure.CRYSTAL + self.CHANGE)
            edges, begin = self._edges()
        self.runs[key], self.edges[key] = measure.edge_offsets(edges), edges
        self.times = edges - begin
        return self.runs[key]

    def switch(self, amplitude):
        """Change the crystal amplitude at the next crystal boundary and let the input settle."""
        self.cycle += 1
        self.session.run_to(self.cycle * measure.CRYSTAL)
        self.session.command(f"alter Vxtal sin = [ 0 {amplitude / 2:g} {1 / measure.CRYSTAL:g} 0 0 0 ]")
        self.amplitude, self.runs, self.edges = amplitude, {}, {}
        self._settle()

    def capture(self):
        """Node voltages at the next crystal boundary, where the figure run starts."""
        self.cycle += 1
        self.session.run_to(self.cycle * measure.CRYSTAL)
        self.state = session_state(self.session)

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

    def ranges(self, coarse):
        """dly's coarse step and fine range (s), from trials at dcc 64 next to the chosen coarse setting."""
        other = coarse - 1 if coarse else coarse + 1
        fine_range = self.delay(coarse, 255) - self.delay(coarse, 0)
        step = abs(self.delay(coarse, 255) - self.delay(other, 255))
        return step, fine_range

    def search(self, ranges=False):
        """Codes for the present amplitude: (coarse, dcc, fine, fitted model), and with ranges the
        coarse step and fine range as well. Ends with the state captured at the best codes."""
        coarse = self.coarse()
        found_ranges = self.ranges(coarse) if ranges else None
        dcc, fine = 0, 0
        for step in range(8):
            trial_fine = fine | 1 << (7 - step)
            trial_dcc = dcc | (1 << (6 - step) if step < 7 else 0)
            offsets = self.offsets(trial_dcc, coarse << 8 | trial_fine)
            if offsets[1] - offsets[0] <= 0:
                fine = trial_fine
            if step < 7 and DCC_LATER * (offsets[2] - offsets[0]) <= 0:
                dcc = trial_dcc
        found = self.fit(coarse, dcc, fine)
        self.offsets(found[1], coarse << 8 | found[2])
        self.capture()
        return (*found, found_ranges) if ranges else found

    def fit(self, coarse, dcc, fine, spread=4):
        """Fit each edge linearly in both codes over three trials, then take the best code near the search's."""
        def clip(code, top):
            return min(max(code, 0), top)

        points = [(dcc, fine), (clip(dcc + spread, 127), fine), (dcc, clip(fine + spread, 255))]
        if points[1][0] == dcc:
            points[1] = (dcc - spread, fine)
        if points[2][1] == fine:
            points[2] = (dcc, fine - spread)
        table = np.array([(d, f, *self.offsets(d, coarse << 8 | f)) for d, f in points], float)
        design = np.column_stack([np.ones(len(table)), table[:, 0], table[:, 1]])
        model = np.linalg.solve(design, table[:, 2:])

        def predicted(code):
            edges = model[0] + model[1] * code[0] + model[2] * code[1]
            return np.max(np.abs(edges - edges.mean()))

        grid = [(d, f) for d in range(clip(dcc - 2 * spread, 127), clip(dcc + 2 * spread, 127) + 1)
                for f in range(clip(fine - 2 * spread, 255), clip(fine + 2 * spread, 255) + 1)]
        best = min(grid, key=predicted)
        return coarse, best[0], best[1], model


DCC_LATER = 1


def amplitude_name(amplitude):
    return f"{amplitude:.1f}".replace(".", "v")


def quad(where, folder):
    """Both crystal amplitudes, each trimmed by its own search in one session, then a figure
    run with the detector from each search's state."""
    trims, found = Trims(where, folder, AMPLITUDES[0]), {}
    try:
        for amplitude in AMPLITUDES:
            if amplitude != trims.amplitude:
                trims.switch(amplitude)
            result = trims.search(ranges=not found)
            if not found:
                ranges = result[-1]
            found[amplitude] = (*result[:4], trims.state, dict(trims.edges))
    finally:
        trims.close()

    worst, pretrim = 0.0, 0.0
    for amplitude, (coarse, dcc, fine, model, state, trials) in found.items():
        name = amplitude_name(amplitude)
        dly = coarse << 8 | fine
        edges, before = quad_run(where, folder, dcc, dly, f"quad_{name}", state, amplitude)
        error = measure.edge_error(edges)
        error_mid = measure.edge_error(trials[(64, coarse << 8 | 128)])
        worst, pretrim = max(worst, error), max(pretrim, error_mid)
        offsets = measure.edge_offsets(edges)
        print(f"edge_error_{name}_ps = {error * 1e12:.4g}")
        print(f"edge_error_pretrim_{name}_ps = {error_mid * 1e12:.4g}")
        print(f"settle_{name}_ps = {np.max(np.abs(offsets - measure.edge_offsets(before))) * 1e12:.4g}")
        print(f"search_settle_{name}_ps = {trims.settle_moved[amplitude] * 1e12:.4g}")
        print(f"search_trials_{name} = {len(trials)}")
        for edge in range(measure.EDGES):
            print(f"edge{edge + 1}_offset_{name}_ps = {offsets[edge] * 1e12:.4g}")
            print(f"edge{edge + 1}_per_dcc_step_{name}_ps = {model[1][edge] * 1e12:.4g}")
            print(f"edge{edge + 1}_per_dly_step_{name}_ps = {model[2][edge] * 1e12:.4g}")
        print(f"dcc_step_{name}_ps = {abs(model[1][2] - model[1][0]) * 1e12:.4g}")
        print(f"dly_step_{name}_ps = {abs(model[2][1] - model[2][0]) * 1e12:.4g}")
        print(f"dcc_code_{name} = {dcc}")
        print(f"dly_code_{name} = {dly}")
    print(f"edge_error_ps = {worst * 1e12:.4g}")
    print(f"edge_error_pretrim_ps = {pretrim * 1e12:.4g}")
    print(f"dly_coarse_step_ns = {ranges[0] * 1e9:.4g}")
    print(f"dly_fine_range_ns = {ranges[1] * 1e9:.4g}")


# ============================================================================
# loop: band search, trims, then the whole IP on transistors at 960 MHz
# ============================================================================

CROSSOVER = 7e6
FILTER_R = 3.8e3
PUMP_SLOPE = 1.38
FILTER_NODE = "xdut.xlpf.plate"
LOCK_WINDOW = 0.5e-6
SETTLE_STOP = 1.5e-6
SETTLE_STEP = 1e-9
SETTLE_MAX_STEP = 20e-12
SHORT_STEP = 0.2e-9
SHORT_CYCLES = 10
SHORT_TAIL = 3e-9
SHORT_LEAST_SUM = 100e-12
FILTER_C1 = 48e-12
DIVIDER_DELAY = 0.4e-9
START_CYCLE = 1

# The whole transistor loop took more than 30 minutes of CPU a corner in its first timed run
# (README, CPU time), so every corner takes the specification's two-run form.
TWO_RUN = {"tt", "ss", "ff"}


class Loop:
    """Band, pump code and trims as the sequencer would set them, then the loop runs."""

    def __init__(self, where, folder):
        self.where, self.folder, self.vdd = where, folder, where["vdd"]

    def prepare(self):
        """Band search at vmid, Kvco at vmid +- 0.1 V, the pump code, then the trims."""
        target = RATIO * FREF
        at_vmid = ring_deck(self.where, [(band, VMID) for band in range(BANDS)], self.folder, "search")[0]
        self.band = min(range(BANDS), key=lambda band: abs(at_vmid[band] - target))
        (low, high), files = ring_deck(self.where, [(self.band, VMID - 0.1), (self.band, VMID + 0.1)], self.folder, "gain")
        self.gain = measure.gain(low, high, VMID - 0.1, VMID + 0.1)
        self.vlock = VMID - 0.1 + math.log(target / low) / self.gain
        if not WINDOW[0] <= self.vlock <= WINDOW[1]:
            raise BenchError(f"band {self.band} holds {target / 1e6:g} MHz only at vctrl {self.vlock:.3f} V")
        currents, supplies = zip(*(ring_current(path, self.vdd) for path in files))
        self.iring = float(np.interp(self.vlock, [VMID - 0.1, VMID + 0.1], currents))
        # The fitted oscillator runs on vreg_r, which sits a few mV off vctrl.
        self.vreg = float(np.interp(self.vlock, [VMID - 0.1, VMID + 0.1], supplies))
        # The PFD and pump deliver 1.30 to 1.41 times Icp per unit of phase near zero error (benches/pfd.sp).
        wanted = 2 * math.pi * RATIO * CROSSOVER / (FILTER_R * self.gain * target * PUMP_SLOPE)
        self.icp = min(max(round(wanted / 4e-6) - 1, 0), 15)
        trims = Trims(self.where, self.folder)
        try:
            coarse, self.dcc, fine, _ = trims.search()
        finally:
            trims.close()
        self.dly = coarse << 8 | fine
        self.state = trims.state.renamed(ip_node)
        self.edge1 = START_CYCLE * measure.CRYSTAL - self.state.offset() + trims.times[0]

    def codes(self):
        return {**bits("band", self.band, 3), **bits("icp", self.icp, 4), **bits("n", RATIO_BITS[RATIO], 2),
                **bits("dly", self.dly, 10), **bits("dcc", self.dcc, 7), **bits("ofs", 64, 7),
                "ring_en": 1, "preset": 0, "out_en": 1}

    def sources(self, release):
        """Sources, loads and the quadrupler's state from the end of the trim search."""
        vdd = self.vdd
        return [
            f"Vdd vdd 0 {vdd:g}",
            f"Ven enable 0 {vdd:g}",
            f"Vxtal xtal 0 sin(0 0.4 40e6 0 0 {self.state.phase_deg():.6g})",
            "Rxtal xtal xin 200",
            "Cxtal xin 0 2p",
            code_sources(self.codes(), vdd),
            f"Vqrstb qrstb 0 {vdd:g}",
            *self.state.lines(set()),
            f"Vdiv div_rstb 0 pwl(0 0 {release:.6g} 0 {release + 0.1e-9:.6g} {vdd:g})",
            f"Vpump pump_en 0 pwl(0 0 {release:.6g} 0 {release + 0.1e-9:.6g} {vdd:g})",
            *(f"Cload_{net} {net} 0 5f" for net in ("s1", "s2", "s3", "s4", "c0", "c1", "c2", "c3", "strobe")),
            ".include levels/quad.sp",
        ]

    PINS = ["+ dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9 dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6",
            "+ ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 qrstb ring_en pump_en preset div_rstb"]

    def transistors(self, step, cycles, name):
        """The whole IP on transistors from vctrl at its lock value, fb lagging reference edge 1 by step."""
        period = 1 / (RATIO * FREF)
        release = self.edge1 + step - DIVIDER_DELAY - period / 2
        stop = self.edge1 + cycles * measure.CRYSTAL / measure.EDGES + 2e-9
        body = self.sources(release) + [
            "Xdut xin clkout enable vdd 0 band0 band1 band2 icp0 icp1 icp2 icp3 n0 n1",
            *self.PINS[:1], self.PINS[1] + " out_en",
            "+ s1 s2 s3 s4 c0 c1 c2 c3 strobe dubra",
            "Cclkout clkout 0 200f",
            ".include levels/dubra.sp",
            f".ic v(xdut.vctrl)={self.vlock:.4f} v({FILTER_NODE})={self.vlock:.4f} v(xdut.osc)=0",
            ".options method=trap klu",
            ".control",
            f"tran 20p {stop:.5g} 0 20p",
            f"wrdata {name}.txt v(xdut.ref) v(xdut.fb) v(xdut.vctrl) i(vdd) v(xdut.ck) v({FILTER_NODE})",
            ".endc",
        ]
        spice.run("\n".join(body), self.folder, name, self.where)
        return release, measure.read_columns(self.folder / f"{name}.txt", ["ref", "fb", "vctrl", "supply", "ck", "plate"])

    def behavioural(self, step, delay, name):
        """The settling run: every block on transistors but the ring and divider (benches/settle.sp)."""
        period = 1 / (RATIO * FREF)
        first_fb = self.edge1 + step
        phase0 = (-RATIO * FREF * (first_fb - delay)) % RATIO
        release = first_fb - 0.25 * RATIO * period
        body = self.sources(release) + [
            "Xdut xin enable vdd 0 band0 band1 band2 icp0 icp1 icp2 icp3 n0 n1",
            *self.PINS,
            "+ s1 s2 s3 s4 c0 c1 c2 c3 strobe dubra_settle",
            f"+ flock={RATIO * FREF:.6g} gain={self.gain:.5g} vlock={self.vreg:.5g} ratio={RATIO}",
            f"+ delay={delay:.5g} phase0={phase0:.6g} iring={self.iring:.5g}",
            ".include benches/settle.sp",
            f".ic v(xdut.vctrl)={self.vlock:.4f} v(xdut.xlpf.plate)={self.vlock:.4f} v(xdut.xosc.dphase)=0",
            ".options method=trap klu",
            ".control",
            # The doubler's ramp crossing takes no time-step control of its own, so edges 2 and 4
            # carried 8 ps of numerical jitter with 50 ps steps.
            f"tran {SETTLE_MAX_STEP:.3g} {SETTLE_STOP:.4g} 0 {SETTLE_MAX_STEP:.3g}",
            f"wrdata {name}.txt v(xdut.ref) v(xdut.fb) v(xdut.vctrl)",
            ".endc",
        ]
        spice.run("\n".join(body), self.folder, name, self.where)
        return measure.read_columns(self.folder / f"{name}.txt", ["ref", "fb", "vctrl"])

    def judge(self, time, wave):
        ref = measure.crossings(time, wave["ref"], self.vdd / 2)
        fb = measure.crossings(time, wave["fb"], self.vdd / 2)
        start = time[-1] - LOCK_WINDOW
        edge1 = first_edge(ref, start)
        start = edge1 - measure.CRYSTAL / 8
        stop = start + math.floor((time[-1] - start) / measure.CRYSTAL) * measure.CRYSTAL
        is_locked, drift = measure.locked(ref, fb, start, stop, edge1)
        mean, per_index = measure.static_phase_error(ref, fb, start, stop, edge1)
        return ref, fb, is_locked, drift, mean, per_index, measure.phase_errors(ref, fb)[0][1]


def ip_node(node):
    """A node of the trim search's deck as it is named in the whole IP, or None where the IP differs."""
    if node in ("xbias.cp_mid", "xbias.ldor_mid"):
        return None
    if node.startswith(("xquad.", "xbias.")) or node in ("ref", "clk40", "vref_q", "ib_dly", "ib_dcc", "ib_ldoq"):
        return "xdut." + node
    return "xin" if node == "xin" else None


def first_edge(ref_edges, start):
    """An edge 1: the first reference edge after a rising zero crossing of XIN (at whole crystal periods)."""
    boundary = math.ceil(start / measure.CRYSTAL) * measure.CRYSTAL
    return measure.cycle_edges(ref_edges, boundary)[0]


def short_checks(loop, release, time, wave):
    """Ten reference cycles on transistors: ck edges per fb period, the pump's correction and power."""
    vdd = loop.vdd
    ref = measure.crossings(time, wave["ref"], vdd / 2)
    fb = measure.crossings(time, wave["fb"], vdd / 2)
    ck = measure.crossings(time, wave["ck"], vdd / 2)
    fb = fb[fb > release]
    if len(fb) < SHORT_CYCLES - 2:
        raise BenchError(f"the transistor run gave {len(fb)} fb edges after release")
    counts = [np.count_nonzero((ck > first) & (ck <= second)) for first, second in zip(fb[:-1], fb[1:])]
    # C1 integrates the pump's charge, so its step over the run follows the sum of the phase
    # errors; the last comparison's charge needs about 3 R C2 to reach it.
    pairs = measure.phase_errors(ref, fb)
    pairs = pairs[(pairs[:, 0] > release) & (pairs[:, 0] < time[-1] - SHORT_TAIL)]
    if len(pairs) < SHORT_CYCLES - 3:
        raise BenchError(f"the transistor run gave {len(pairs)} comparisons after release")
    plate = np.interp([pairs[0, 0] - 1e-9, pairs[-1, 0] + SHORT_TAIL], time, wave["plate"])
    start, stop = fb[0], fb[-1]
    power = -measure.mean_power(time, wave["supply"], vdd, start, stop)
    delay = np.mean([edge - ck[ck < edge][-1] for edge in fb])
    return {"counts": counts, "pairs": pairs, "plate_step": plate[1] - plate[0], "error_sum": float(pairs[:, 1].sum()),
            "power": power, "delay": float(delay)}


def loop(where, folder, plot=None):
    run = Loop(where, folder)
    run.prepare()
    for name in ("band", "icp", "dly", "dcc"):
        print(f"{name}_code = {getattr(run, name)}")
    print(f"vlock_v = {run.vlock:.4g}")
    print(f"k_per_v = {run.gain:.4g}")
    print(f"iring_ma = {run.iring * 1e3:.4g}")
    print(f"vreg_lock_v = {run.vreg:.4g}")

    if where["name"] not in TWO_RUN:
        release, (time, wave) = run.transistors(1e-9, 4 * round(1.5e-6 / measure.CRYSTAL), "loop")
        ref, fb, is_locked, drift, mean, per_index, initial = run.judge(time, wave)
        start = time[-1] - LOCK_WINDOW
        power = -measure.mean_power(time, wave["supply"], run.vdd, start, time[-1])
        print("note: every figure below is from the whole IP on transistors")
    else:
        release, (time, wave) = run.transistors(SHORT_STEP, SHORT_CYCLES, "short")
        short = short_checks(run, release, time, wave)
        count_right = all(count == RATIO for count in short["counts"])
        first_error = short["pairs"][0, 1]
        expected = PUMP_SLOPE * 4e-6 * (run.icp + 1) * short["error_sum"] / FILTER_C1
        correction_right = abs(short["error_sum"]) > SHORT_LEAST_SUM and (short["plate_step"] > 0) == (expected > 0)
        power = short["power"]
        print(f"short_ck_per_fb_min = {min(short['counts'])}")
        print(f"short_ck_per_fb_max = {max(short['counts'])}")
        print(f"short_first_error_ps = {first_error * 1e12:.4g}")
        print(f"short_error_sum_ps = {short['error_sum'] * 1e12:.4g}")
        print(f"short_plate_step_mv = {short['plate_step'] * 1e3:.4g}")
        print(f"short_plate_step_expected_mv = {expected * 1e3:.4g}")
        print(f"short_count_right = {int(count_right)}")
        print(f"short_correction_right = {int(correction_right)}")
        print(f"divider_delay_ps = {short['delay'] * 1e12:.4g}")

        time, wave = run.behavioural(SETTLE_STEP, short["delay"], "settle")
        ref, fb, is_locked, drift, mean, per_index, initial = run.judge(time, wave)
        is_locked = is_locked and count_right and correction_right
        print("note: power and the short checks are from ten reference cycles on transistors; "
              "lock and static phase error from the settling run with the fitted ring and divider")

    print(f"phase_step_ps = {initial * 1e12:.4g}")
    print(f"drift_ps = {drift:.4g}")
    for index, value in enumerate(per_index):
        print(f"phase_error_edge{index + 1}_ps = {value * 1e12:.4g}")
    print(f"locked = {int(is_locked)}")
    print(f"static_phase_error_ps = {abs(mean) * 1e12:.4g}")
    print(f"power_mw = {power * 1e3:.4g}")
    if plot:
        import plots
        if where["name"] in TWO_RUN:
            title = f"settling run, {where['name']}, 960 MHz: cells on transistors, ring and divider BEHAVIOURAL"
        else:
            title = f"whole IP on transistors, {where['name']}, 960 MHz"
        plots.lock_transient(time, wave, ref, fb, run.vdd, plot, title)


# ============================================================================
# command line
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="per-corner benches of DUBRA")
    parser.add_argument("bench", choices=["ring", "quad", "loop", "tuning"])
    parser.add_argument("--corner", default="tt", help="outside signoff: the corner to run")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--plot", help="loop only: write the lock transient to this PNG")
    parser.add_argument("--whole", action="store_true", help="loop only: the whole IP on transistors for 1.5 us")
    parser.add_argument("--table", help="tuning only: the CSV to write")
    args = parser.parse_args()
    where = spice.corner(args.corner, args.vdd, args.temp, args.seed)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/run" / f"{args.bench}_{where['name']}_{where['temp']:g}")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if args.bench == "loop":
            if args.whole:
                TWO_RUN.discard(where["name"])
            loop(where, folder, args.plot)
        elif args.bench == "tuning":
            tuning(where, folder, args.table or folder / "tuning.csv")
        else:
            {"ring": ring, "quad": quad}[args.bench](where, folder)
    except (spice.SimulationError, measure.MeasureError, BenchError) as error:
        sys.exit(f"bench {args.bench} failed: {error}")


if __name__ == "__main__":
    main()
