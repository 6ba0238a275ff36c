#!/usr/bin/env python3
# ============================================================================
# corner.py  Ring, quadrupler and loop benches at one corner
# ============================================================================

import argparse
import math
import os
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
                 f"wrdata {name}_{index}.txt v(ck) i(vsense)", "destroy all"]
    body.append(".endc")
    spice.run("\n".join(body), folder, name, where)
    return [folder / f"{name}_{index}.txt" for index in range(len(runs))]


def edges_after(path, vdd, settle=SETTLE):
    time, wave = measure.read_columns(path, ["ck", "iring"])
    edges = measure.crossings(time, wave["ck"], vdd / 2)
    return edges[edges > settle], time[-1]


def ring_current(path, vdd, settle=SETTLE):
    """Mean current that the ring draws from its regulator over whole cycles after settle."""
    time, wave = measure.read_columns(path, ["ck", "iring"])
    edges = measure.crossings(time, wave["ck"], vdd / 2)
    edges = edges[edges > settle]
    if len(edges) < 3:
        raise BenchError(f"{path.name}: too few ring cycles to average its current")
    return measure.mean_power(time, wave["iring"], 1.0, edges[0], edges[-1])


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


# ============================================================================
# quad: trim search and edge error
# ============================================================================

QUAD_CYCLE = 3
QUAD_STOP = (QUAD_CYCLE + 1) * measure.CRYSTAL + 6e-9


def quad_lines(where, dcc, dly):
    """The quadrupler with its regulator and bias, XIN through 200 ohm and 2 pF, loaded by pfd and bbpd."""
    vdd = where["vdd"]
    return [
        "* ---- supply, enable and bias ----",
        f"Vdd vdd 0 {vdd:g}",
        f"Ven enable 0 {vdd:g}",
        "Xbias enable ib_cp ib_ldor ib_ldoq ib_dly ib_dcc vref_q vdd 0 bias",
        "XMload_ib_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XMload_ib_ldor ib_ldor ib_ldor 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "* ---- crystal, 0.8 V pk-pk, through 200 ohm and 2 pF ----",
        "Vxtal xtal 0 sin(0 0.4 40e6 0 0 0)",
        "Rxtal xtal xin 200",
        "Cxtal xin 0 2p",
        "* ---- quadrupler, held until the doubler's reset is released ----",
        f"Vqrstb qrstb 0 pwl(0 0 10n 0 10.1n {vdd:g})",
        code_sources({**bits("dcc", dcc, 7), **bits("dly", dly, 10)}, vdd),
        "Xquad xin enable qrstb dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6",
        "+ dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9",
        "+ vref_q ib_ldoq ib_dly ib_dcc ref clk40 vdd 0 quad",
        "* ---- next stages ----",
        "Xpfd ref fbh up upb dn dnb vdd 0 pfd",
        "Vfbh fbh 0 0",
        "Xbbpd ref fbh fbl clk40 ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 s1 s2 s3 s4 c0 c1 c2 c3 strobe vdd 0 bbpd",
        f"Vfbl fbl 0 {vdd:g}",
        code_sources(bits("ofs", 64, 7), vdd),
        *(f"Cload_{net} {net} 0 5f" for net in ("up", "upb", "dn", "dnb", "s1", "s2", "s3", "s4", "c0", "c1", "c2", "c3", "strobe")),
    ]


def quad_run(where, folder, dcc, dly, name):
    """Edge offsets (s) of one crystal cycle at these codes."""
    body = quad_lines(where, dcc, dly) + [
        ".include levels/quad.sp",
        ".options method=trap",
        ".control",
        f"tran 5p {QUAD_STOP:.4g} 0 5p",
        f"wrdata {name}.txt v(ref)",
        ".endc",
    ]
    spice.run("\n".join(body), folder, name, where)
    time, wave = measure.read_columns(folder / f"{name}.txt", ["ref"])
    edges = measure.crossings(time, wave["ref"], where["vdd"] / 2)
    start = QUAD_CYCLE * measure.CRYSTAL
    cycle = measure.cycle_edges(edges, start)
    before = measure.cycle_edges(edges, start - measure.CRYSTAL)
    return measure.edge_offsets(cycle), cycle - start, measure.edge_offsets(before)


class Trims:
    """Successive approximation on dly (fine) and dcc, then a linear fit over codes around the best."""

    def __init__(self, where, folder):
        self.where, self.folder, self.runs = where, folder, {}

    def offsets(self, dcc, dly):
        key = (dcc, dly)
        if key not in self.runs:
            offsets, times, before = quad_run(self.where, self.folder, dcc, dly, f"quad_{len(self.runs)}")
            self.runs[key] = offsets
        return self.runs[key]

    def coarse(self):
        """The shortest coarse setting whose longest fine code reaches the quarter period."""
        for coarse in range(4):
            offsets = self.offsets(64, coarse << 8 | 255)
            if offsets[1] - offsets[0] >= 0:
                return coarse
        raise BenchError("no coarse setting of dly reaches 6.25 ns")

    def search(self):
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
        return self.fit(coarse, dcc, fine)

    def fit(self, coarse, dcc, fine, spread=4):
        """Fit each edge linearly in both codes over four runs, then take the best code near the search's."""
        def clip(code, top):
            return min(max(code, 0), top)

        points = [(dcc, fine), (clip(dcc + spread, 127), fine), (dcc, clip(fine + spread, 255)),
                  (clip(dcc - spread, 127), clip(fine - spread, 255))]
        table = np.array([(d, f, *self.offsets(d, coarse << 8 | f)) for d, f in points], float)
        design = np.column_stack([np.ones(len(table)), table[:, 0], table[:, 1]])
        model = np.linalg.lstsq(design, table[:, 2:], rcond=None)[0]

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
    final = trims.offsets(dcc, coarse << 8 | fine)
    pretrim = trims.offsets(64, coarse << 8 | 128)
    print(f"edge_error_ps = {np.max(np.abs(final)) * 1e12:.4g}")
    print(f"edge_error_pretrim_ps = {np.max(np.abs(pretrim)) * 1e12:.4g}")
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
FILTER_NODE = "xdut.xlpf.plate"
RATIO_BITS = {4: 0, 5: 1, 6: 2}
LOCK_WINDOW = 0.5e-6
SETTLE_STOP = 1.5e-6
SETTLE_STEP = 1e-9
SHORT_STEP = 0.2e-9
SHORT_CYCLES = 10
DIVIDER_DELAY = 0.4e-9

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
        currents = [ring_current(path, self.vdd) for path in files]
        self.iring = float(np.interp(self.vlock, [VMID - 0.1, VMID + 0.1], currents))
        wanted = 2 * math.pi * RATIO * CROSSOVER / (FILTER_R * self.gain * target)
        self.icp = min(max(round(wanted / 4e-6) - 1, 0), 15)
        coarse, self.dcc, fine, _ = Trims(self.where, self.folder).search()
        self.dly = coarse << 8 | fine
        offsets, times, _ = quad_run(self.where, self.folder, self.dcc, self.dly, "quad_final")
        self.edge1 = QUAD_CYCLE * measure.CRYSTAL + times[0] - (QUAD_CYCLE - 1) * measure.CRYSTAL

    def codes(self):
        return {**bits("band", self.band, 3), **bits("icp", self.icp, 4), **bits("n", RATIO_BITS[RATIO], 2),
                **bits("dly", self.dly, 10), **bits("dcc", self.dcc, 7), **bits("ofs", 64, 7),
                "ring_en": 1, "preset": 0, "out_en": 1}

    def sources(self, release):
        vdd = self.vdd
        return [
            f"Vdd vdd 0 {vdd:g}",
            f"Ven enable 0 {vdd:g}",
            "Vxtal xtal 0 sin(0 0.4 40e6 0 0 0)",
            "Rxtal xtal xin 200",
            "Cxtal xin 0 2p",
            code_sources(self.codes(), vdd),
            f"Vqrstb qrstb 0 pwl(0 0 10n 0 10.1n {vdd:g})",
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
            f"+ flock={RATIO * FREF:.6g} gain={self.gain:.5g} vlock={self.vlock:.5g} ratio={RATIO}",
            f"+ delay={delay:.5g} phase0={phase0:.6g} iring={self.iring:.5g}",
            ".include benches/settle.sp",
            f".ic v(xdut.vctrl)={self.vlock:.4f} v(xdut.xlpf.plate)={self.vlock:.4f} v(xdut.xosc.dphase)=0",
            ".options method=trap klu",
            ".control",
            f"tran 50p {SETTLE_STOP:.4g} 0 50p",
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
    pairs = measure.phase_errors(ref, fb)
    start, stop = fb[0], fb[-1]
    plate = np.interp([start, stop], time, wave["plate"])
    power = -measure.mean_power(time, wave["supply"], vdd, start, stop)
    delay = np.mean([edge - ck[ck < edge][-1] for edge in fb])
    return {"counts": counts, "pairs": pairs, "plate_step": plate[1] - plate[0], "power": power, "delay": float(delay)}


def loop(where, folder, plot=None):
    run = Loop(where, folder)
    run.prepare()
    for name in ("band", "icp", "dly", "dcc"):
        print(f"{name}_code = {getattr(run, name)}")
    print(f"vlock_v = {run.vlock:.4g}")
    print(f"k_per_v = {run.gain:.4g}")
    print(f"iring_ma = {run.iring * 1e3:.4g}")

    if where["name"] not in TWO_RUN:
        release, (time, wave) = run.transistors(1e-9, 4 * round(1.5e-6 / measure.CRYSTAL), "loop")
        ref, fb, is_locked, drift, mean, per_index, initial = run.judge(time, wave)
        start = time[-1] - LOCK_WINDOW
        power = -measure.mean_power(time, wave["supply"], run.vdd, start, time[-1])
        print("note: every figure below is from the whole IP on transistors")
    else:
        release, (time, wave) = run.transistors(0.2e-9, SHORT_CYCLES, "short")
        short = short_checks(run, release, time, wave)
        count_right = all(count == RATIO for count in short["counts"])
        lags = short["pairs"][short["pairs"][:, 0] > release][0, 1] > 0
        correction_right = (short["plate_step"] > 0) == lags
        power = short["power"]
        print(f"short_ck_per_fb_min = {min(short['counts'])}")
        print(f"short_ck_per_fb_max = {max(short['counts'])}")
        print(f"short_plate_step_mv = {short['plate_step'] * 1e3:.4g}")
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
        plots.lock_transient(time, wave, ref, fb, run.vdd, plot)


# ============================================================================
# command line
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="per-corner benches of DUBRA")
    parser.add_argument("bench", choices=["ring", "quad", "loop"])
    parser.add_argument("--corner", default="tt", help="outside signoff: the corner to run")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--plot", help="loop only: write the lock transient to this PNG")
    parser.add_argument("--whole", action="store_true", help="loop only: the whole IP on transistors for 1.5 us")
    args = parser.parse_args()
    where = spice.corner(args.corner, args.vdd, args.temp, args.seed)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/run" / f"{args.bench}_{where['name']}_{where['temp']:g}")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if args.bench == "loop":
            if args.whole:
                TWO_RUN.discard(where["name"])
            loop(where, folder, args.plot)
        else:
            {"ring": ring, "quad": quad}[args.bench](where, folder)
    except (spice.SimulationError, measure.MeasureError, BenchError) as error:
        sys.exit(f"bench {args.bench} failed: {error}")


if __name__ == "__main__":
    main()
