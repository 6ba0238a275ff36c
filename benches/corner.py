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


def bias_loads():
    """Diode loads on bias outputs that the bench leaves unused."""
    return "\n".join(f"XMload_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
                     for net in ("ib_cp", "ib_dly", "ib_dcc", "ib_ldoq"))


# ============================================================================
# ring: band edges, gain and band margin
# ============================================================================

LSRING_LOAD = "10f"
SETTLE = 25e-9


def ring_session(where, runs, folder, name):
    """One ngspice run that visits (band, vctrl, stop, step) with alter and writes ck for each."""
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
        "* ---- ring, and lsring loaded as by div and obuf ----",
        code_sources(bits("band", 0, 3), vdd),
        "Xring band0 band1 band2 osc vring 0 ring",
        "Xls osc ck vdd 0 lsring",
        f"Cck ck 0 {LSRING_LOAD}",
        ".ic v(osc)=0",
        ".options method=trap",
        ".control",
    ]
    for index, (band, vctrl, stop, step) in enumerate(runs):
        for bit, level in bits("band", band, 3).items():
            body.append(f"alter V{bit} dc = {vdd * level:g}")
        body += [f"alter Vctl dc = {vctrl:g}", f"tran {step:.3g} {stop:.4g} 0 {step:.3g}",
                 f"wrdata {name}_{index}.txt v(ck) i(vsense) v(vreg)", "destroy all"]
    body.append(".endc")
    spice.run("\n".join(body), folder, name, where)
    return [folder / f"{name}_{index}.txt" for index in range(len(runs))]


RING_COLUMNS = ["ck", "iring", "vreg"]


def edges_after(path, vdd, settle=SETTLE):
    time, wave = measure.read_columns(path, RING_COLUMNS)
    edges = measure.crossings(time, wave["ck"], vdd / 2)
    return edges[edges > settle], time[-1]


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
    """Frequency at each (band, vctrl). A first pass of 70 ns finds the rate; slow or fast points
    are run again, long enough for fifteen cycles and with fifty steps a cycle."""
    vdd = where["vdd"]
    first = ring_session(where, [(band, vctrl, 70e-9, 10e-12) for band, vctrl in points], folder, name)
    found, files, again = {}, dict(enumerate(first)), []
    for index, path in enumerate(first):
        edges, stop = edges_after(path, vdd)
        if len(edges) >= 16 and (len(edges) - 1) / (edges[-1] - edges[0]) <= 2e9:
            found[index] = (len(edges) - 1) / (edges[-1] - edges[0])
            continue
        rate = (len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) >= 3 else 1 / (stop - SETTLE)
        rate = max(rate, 30e6)
        again.append((index, SETTLE + 16 / rate, min(1 / (50 * rate), 50e-12)))
    if again:
        runs = [(*points[index], stop, step) for index, stop, step in again]
        for (index, _, _), path in zip(again, ring_session(where, runs, folder, name + "_again")):
            edges, _ = edges_after(path, vdd)
            if len(edges) < 6:
                raise BenchError(f"{path.name}: the ring gave {len(edges)} clean edges at band {points[index][0]}, "
                                 f"vctrl {points[index][1]:g} V")
            found[index], files[index] = (len(edges) - 1) / (edges[-1] - edges[0]), path
    return [found[index] for index in range(len(points))], [files[index] for index in range(len(points))]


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


def quad_lines(where, dcc, dly, detector=True, state=None):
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
        "* ---- crystal, 0.8 V pk-pk, through 200 ohm and 2 pF ----",
        f"Vxtal xtal 0 sin(0 0.4 40e6 0 0 {phase:.6g})",
        "Rxtal xtal xin 200",
        "Cxtal xin 0 2p",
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


def quad_run(where, folder, dcc, dly, name, state, cycle=QUAD_CYCLE):
    """Edge offsets and times (s) in a crystal cycle of a run from state, with the detector, and the
    offsets of the cycle before. Cycles count from the state's own boundary."""
    shift = state.offset()
    body = quad_lines(where, dcc, dly, True, state) + [
        ".options method=trap klu",
        ".control",
        f"tran {QUAD_STEP:.3g} {(cycle + 1) * measure.CRYSTAL + 6e-9 - shift:.5g} 0 {QUAD_STEP:.3g}",
        f"wrdata {name}.txt v(ref)",
        ".endc",
    ]
    spice.run("\n".join(body), folder, name, where)
    time, wave = measure.read_columns(folder / f"{name}.txt", ["ref"])
    edges = measure.crossings(time, wave["ref"], where["vdd"] / 2)
    chosen = measure.cycle_edges(edges, cycle * measure.CRYSTAL - shift)
    before = measure.cycle_edges(edges, (cycle - 1) * measure.CRYSTAL - shift)
    return measure.edge_offsets(chosen), chosen - cycle * measure.CRYSTAL + shift, measure.edge_offsets(before)


class Trims:
    """Successive approximation on dly (fine) and dcc, then a linear fit over codes around the best.

    Every trial is two crystal cycles of one transient: the codes change just after a rising
    zero crossing of XIN, one cycle settles and the next is measured. The squaring buffer's
    coupling settles once, over SETTLE_CYCLES, before the first trial."""

    SETTLE_CYCLES = 8
    CHANGE = 0.5e-9

    def __init__(self, where, folder):
        self.where, self.folder, self.runs = where, folder, {}
        self.session, self.cycle, self.codes = None, 0, None

    def _set(self, dcc, dly):
        levels = {**bits("dcc", dcc, 7), **bits("dly", dly, 10)}
        return [f"alter V{name} dc = {self.where['vdd'] * level:g}" for name, level in sorted(levels.items())]

    def offsets(self, dcc, dly):
        key = (dcc, dly)
        if key in self.runs:
            return self.runs[key]
        if self.session is None:
            body = quad_lines(self.where, dcc, dly, detector=False) + [".options method=trap klu"]
            self.session = spice.Session("\n".join(body), self.folder, "trims", self.where)
            self.cycle = self.SETTLE_CYCLES
            self.session.command(f"stop when time > {self.cycle * measure.CRYSTAL + self.CHANGE:.6g}",
                                 f"tran {QUAD_STEP:.3g} 20u 0 {QUAD_STEP:.3g}")
        else:
            # A coarse change moves dbl1's bias node, so it gets a second cycle to settle.
            wait = 2 if self.codes and (self.codes[1] >> 8) != (dly >> 8) else 1
            self.session.command(*self._set(dcc, dly))
            self.cycle += wait + 1
            self.session.run_to(self.cycle * measure.CRYSTAL + self.CHANGE)
        self.codes = key
        begin = (self.cycle - 1) * measure.CRYSTAL
        half = self.where["vdd"] / 2
        text = self.session.command(*(f"meas tran edge{k} when v(ref)={half:g} rise={k} td={begin:.6g}" for k in range(1, 5)))
        found = spice.values(text)
        if any(f"edge{k}" not in found for k in range(1, 5)):
            raise BenchError(f"the search found fewer than four reference edges at dcc {dcc}, dly {dly}")
        edges = np.array([found[f"edge{k}"] for k in range(1, 5)])
        self.runs[key] = measure.edge_offsets(edges)
        self.times = edges - begin
        return self.runs[key]

    def capture(self):
        """Node voltages at the next crystal boundary, where the figure run starts."""
        self.cycle += 1
        self.session.run_to(self.cycle * measure.CRYSTAL)
        listing = self.session.command("display")
        nodes = [match.group(1) for match in re.finditer(r"^\s*(\S+)\s*:\s*voltage,", listing, re.M)
                 if "#" not in match.group(1)]
        if not nodes:
            raise BenchError("the search session lists no node voltages")
        self.session.command("let last = length(time) - 1")
        found = {}
        for start in range(0, len(nodes), 16):
            text = self.session.command("print " + " ".join(f"v({node})[last]" for node in nodes[start:start + 16]))
            for match in re.finditer(r"^v\((\S+)\)\[last\]\s*=\s*(\S+)", text, re.M):
                found[match.group(1)] = float(match.group(2))
        time = re.search(r"^time\[last\]\s*=\s*(\S+)", self.session.command("print time[last]"), re.M)
        if time is None or set(found) != set(nodes):
            raise BenchError("the search session's state could not be read in full")
        self.state = State(float(time.group(1)), found)

    def coarse(self):
        """The shortest coarse setting whose longest fine code reaches the quarter period."""
        for coarse in range(4):
            offsets = self.offsets(64, coarse << 8 | 255)
            if offsets[1] - offsets[0] >= 0:
                return coarse
        raise BenchError("no coarse setting of dly reaches 6.25 ns")

    def search(self):
        try:
            coarse = self.coarse()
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
            return found
        finally:
            if self.session:
                self.session.close()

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


def quad(where, folder):
    trims = Trims(where, folder)
    coarse, dcc, fine, slopes = trims.search()
    dly = coarse << 8 | fine
    final, _, before = quad_run(where, folder, dcc, dly, "quad_final", trims.state)
    pretrim = trims.runs[(64, coarse << 8 | 128)]
    print(f"edge_error_ps = {np.max(np.abs(final)) * 1e12:.4g}")
    print(f"edge_error_pretrim_ps = {np.max(np.abs(pretrim)) * 1e12:.4g}")
    print(f"settle_ps = {np.max(np.abs(final - before)) * 1e12:.4g}")
    print(f"search_trials = {len(trims.runs)}")
    print(f"search_edge_error_ps = {np.max(np.abs(trims.runs[(dcc, dly)])) * 1e12:.4g}")
    for edge in range(measure.EDGES):
        print(f"edge{edge + 1}_offset_ps = {final[edge] * 1e12:.4g}")
        print(f"edge{edge + 1}_per_dcc_step_ps = {slopes[1][edge] * 1e12:.4g}")
        print(f"edge{edge + 1}_per_dly_step_ps = {slopes[2][edge] * 1e12:.4g}")
    print(f"dcc_step_ps = {abs(slopes[1][2] - slopes[1][0]) * 1e12:.4g}")
    print(f"dly_step_ps = {abs(slopes[2][1] - slopes[2][0]) * 1e12:.4g}")
    print(f"dcc_code = {dcc}")
    print(f"dly_code = {coarse << 8 | fine}")
    return coarse << 8 | fine, dcc


# ============================================================================
# loop: band search, trims, then the whole IP on transistors at 960 MHz
# ============================================================================

RATIO = 6
CROSSOVER = 7e6
FILTER_R = 3.8e3
PUMP_SLOPE = 1.38
FILTER_NODE = "xdut.xlpf.plate"
RATIO_BITS = {4: 0, 5: 1, 6: 2}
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
        coarse, self.dcc, fine, _ = trims.search()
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
    parser.add_argument("bench", choices=["ring", "quad", "loop", "tuning", "model"])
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
    if args.bench == "model":
        import fit
        fit.bench(where, folder)
        return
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
