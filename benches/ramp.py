#!/usr/bin/env python3
# ============================================================================
# ramp.py  Supply ramp from enable to the first clean strobe
# ============================================================================

import argparse
import json
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
RAMP = 10e-6
STOP = 12e-6
# The quad and loop benches limit the step to 20 ps for edges to the ps. The ramp's figures are
# read to tenths of a ns, and at 200 ps the strobe periods scatter no more than at 50 ps.
MAX_STEP = 200e-12
AMPLITUDE = 0.4
RAIL_OHMS = 1.0
SETTLED = 0.01
TAIL = 0.5e-6
TAIL_DRIFT = 0.002
CLEAN_CYCLES = 16
PERIOD_TOLERANCE = 0.02
SWING = 0.1
RAIL_FLOOR = 0.2
SYNC_EDGES = 2
RELEASE_EDGE = SYNC_EDGES + CLEAN_CYCLES
BIAS_BUDGET = 2e-6

# Each bias output is read as the drain current of its cascode device.
CURRENTS = {
    "ib_cp":   "xdut.xbias.xma2",
    "ib_dly":  "xdut.xbias.xmb2",
    "ib_dcc":  "xdut.xbias.xmc2",
    "ib_ldor": "xdut.xbias.xmd2",
    "ib_ldoq": "xdut.xbias.xme2",
}
COLUMNS = ["rail", "strobe", "vref_q", "vq", "clk40", *CURRENTS]

# Codes that the logic holds in reset (the logic datasheet, section 2): band 0, icp 5, n 2,
# dly 0x0ff, dcc 64, ofs 64, preset 1, every enable and div_rstb low.
RESET = {
    **{f"band{index}": 0 for index in range(3)},
    **{f"icp{index}": (5 >> index) & 1 for index in range(4)},
    "n0": 0, "n1": 1,
    **{f"dly{index}": (0x0ff >> index) & 1 for index in range(10)},
    **{f"dcc{index}": (64 >> index) & 1 for index in range(7)},
    **{f"ofs{index}": (64 >> index) & 1 for index in range(7)},
    "ring_en": 0, "pump_en": 0, "preset": 1, "lvl0": 0, "lvl1": 0, "div_rstb": 0, "out_en": 0,
}
PINS = ("xin clkout enable vdd 0 band0 band1 band2 icp0 icp1 icp2 icp3 n0 n1 "
        "dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9 dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 "
        "ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 qrstb ring_en pump_en preset lvl0 lvl1 div_rstb out_en "
        "s1 s2 s3 s4 c0 c1 c2 c3 strobe win").split()
OUTPUTS = ("s1", "s2", "s3", "s4", "c0", "c1", "c2", "c3", "strobe", "win")


class RampError(RuntimeError):
    pass


# ============================================================================
# deck
# ============================================================================

def pin(name, level):
    """A logic output: a high one follows the rail, since the logic runs from it."""
    source = "vdd" if level else "0"
    return [f"R{name} {source} {name} 1k", f"C{name} {name} 0 50f"]


def deck(where, stop=STOP, max_step=MAX_STEP, ramp=RAMP):
    vdd = where["vdd"]
    current_saves = " ".join(f"@m.{device}.msky130_fd_pr__pfet_01v8_lvt[id]" for device in CURRENTS.values())
    lines = [
        "* ---- rail through the tile's grid, and the enable pin on it ----",
        f"Vrail rail 0 pwl(0 0 {ramp:.6g} {vdd:g})",
        f"Rrail rail vdd {RAIL_OHMS:g}",
        *pin("enable", 1),
        "* dbl1's reset has no driver in the logic, so it follows the enable pin that starts the quadrupler.",
        *pin("qrstb", 1),
        "* ---- crystal, 0.4 V pk-pk through 200 ohm and 2 pF ----",
        f"Vxtal xtal 0 sin(0 {AMPLITUDE / 2:g} {1 / measure.CRYSTAL:g})",
        "Rxtal xtal xin 200",
        "Cxtal xin 0 2p",
        "* ---- codes as the logic holds them in reset ----",
        *(line for name, level in RESET.items() for line in pin(name, level)),
        "* ---- the logic's inputs and the output pin ----",
        *(f"Cload_{net} {net} 0 5f" for net in OUTPUTS),
        "Cclkout clkout 0 200f",
        "* ---- the IP ----",
        ".include levels/quad.sp",
        ".include levels/dubra.sp",
        "Xdut " + " ".join(PINS) + " dubra",
        f".save v(vdd) v(strobe) v(xdut.vref_q) v(xdut.xquad.vq) v(xdut.clk40) {current_saves}",
        ".options method=trap klu",
        ".control",
        f"tran {max_step:.3g} {stop:.6g} 0 {max_step:.3g}",
        *(f"let {name} = @m.{device}.msky130_fd_pr__pfet_01v8_lvt[id]" for name, device in CURRENTS.items()),
        "wrdata ramp.txt v(vdd) v(strobe) v(xdut.vref_q) v(xdut.xquad.vq) v(xdut.clk40) " + " ".join(CURRENTS),
        ".endc",
    ]
    return "\n".join(lines)


# ============================================================================
# measurements
# ============================================================================

def settle_time(time, wave, tolerance=SETTLED, tail=TAIL, drift=TAIL_DRIFT):
    """The last time at which wave lies outside tolerance of its final value, the mean over the
    run's last tail seconds. A wave that still moves by more than drift over the tail fails."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if len(time) != len(wave) or len(time) < 2:
        raise RampError("a waveform needs two or more points and one value per time")
    if time[-1] - time[0] <= tail:
        raise RampError("the run is no longer than its settling tail")
    last = time >= time[-1] - tail
    final = float(np.mean(wave[last]))
    if final == 0 or not np.isfinite(final):
        raise RampError("the final value is zero or not finite")
    if np.ptp(wave[last]) > drift * abs(final):
        raise RampError(f"the wave still moves {np.ptp(wave[last]) / abs(final) * 100:.2f} % over the tail")
    outside = np.nonzero(np.abs(wave - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return float(time[0])
    index = outside[-1]
    if index + 1 >= len(time):
        raise RampError("the wave is outside its band at the end of the run")
    # interpolate the step into the band
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    edge = final + np.sign(v0 - final) * tolerance * abs(final)
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0)) if v1 != v0 else float(t1)


def cycle_mean(time, wave, period=measure.CRYSTAL):
    """The wave's mean over one crystal cycle, on a grid of a fifth of a cycle. The quadrupler's
    load ripple on vreg_q repeats every cycle and is not part of its settling."""
    return measure.running_mean(time, wave, period, period / 5)


def strobe_edges(time, strobe, rail, low=0.3, high=0.7, floor=RAIL_FLOOR):
    """Rising edges of strobe, each a crossing of half the rail that follows a low under low times
    the rail and reaches high times the rail before the next low. The rail is taken at each point,
    and no edge is taken while it lies under floor, where no gate of the kit switches."""
    time, strobe, rail = (np.asarray(array, float) for array in (time, strobe, rail))
    if not len(time) == len(strobe) == len(rail) or len(time) < 2:
        raise RampError("strobe and rail need one value per time and two or more points")
    level = strobe / np.where(rail > floor, rail, np.inf)
    edges, armed, pending = [], False, None
    for index in range(1, len(time)):
        if rail[index] <= floor:
            armed, pending = False, None
        elif level[index] <= low:
            armed, pending = True, None
        elif armed and pending is None and level[index - 1] < 0.5 <= level[index]:
            v0, v1 = level[index - 1], level[index]
            pending = time[index - 1] + (0.5 - v0) * (time[index] - time[index - 1]) / (v1 - v0)
        if pending is not None and level[index] >= high:
            edges.append(pending)
            armed, pending = False, None
    return np.array(edges)


def cycles(time, strobe, rail, edges, swing=SWING):
    """For each pair of rising edges: the period, and whether strobe went within swing of both
    rails (at the rail of the moment) in between."""
    time, strobe, rail, edges = (np.asarray(array, float) for array in (time, strobe, rail, edges))
    periods, full = [], []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise RampError("a strobe cycle holds fewer than two points")
        fraction = strobe[inside] / rail[inside]
        periods.append(end - start)
        full.append(bool(np.min(fraction) <= swing and np.max(fraction) >= 1 - swing))
    return np.array(periods), np.array(full, bool)


def first_clean(periods, full, count=CLEAN_CYCLES, period=measure.CRYSTAL, tolerance=PERIOD_TOLERANCE):
    """Index of the first of count consecutive cycles within tolerance of period and at full swing."""
    periods, full = np.asarray(periods, float), np.asarray(full, bool)
    if len(periods) != len(full):
        raise RampError("one swing verdict is needed for each period")
    clean = (np.abs(periods - period) <= tolerance * period) & full
    run = 0
    for index, good in enumerate(clean):
        run = run + 1 if good else 0
        if run == count:
            return index - count + 1
    raise RampError(f"no {count} consecutive clean strobe cycles in {len(periods)}")


def period_error(periods, start, count=CLEAN_CYCLES, period=measure.CRYSTAL):
    """Worst |period - 25 ns| over count cycles from start (s)."""
    chosen = np.asarray(periods, float)[start:start + count]
    if len(chosen) != count:
        raise RampError(f"{count} cycles are needed from cycle {start}")
    return float(np.max(np.abs(chosen - period)))


def figures(time, wave, ramp=RAMP):
    """The ramp's figures from its waveforms (s and V), in µs and ps, and the reason for each
    group of figures that could not be measured."""
    found, missing = {}, {}

    # bias and the quadrupler's regulator, as means over each crystal cycle
    try:
        bias = {name: settle_time(*cycle_mean(time, wave[name])) for name in ("vref_q", *CURRENTS)}
        found["vref_q_up_us"] = bias["vref_q"] * 1e6
        found["ib_up_us"] = max(bias[name] for name in CURRENTS) * 1e6
        found["bias_up_us"] = max(bias.values()) * 1e6
        found["bias_after_ramp_us"] = found["bias_up_us"] - ramp * 1e6
    except (RampError, measure.MeasureError) as error:
        missing["bias_up_us"] = str(error)
    try:
        grid, mean = cycle_mean(time, wave["vq"])
        found["ldoq_up_us"] = settle_time(grid, mean) * 1e6
        found["ldoq_after_ramp_us"] = found["ldoq_up_us"] - ramp * 1e6
        final = np.mean(mean[grid >= grid[-1] - TAIL])
        found["ldoq_overshoot_pct"] = float(np.max(mean) / final - 1) * 100
    except (RampError, measure.MeasureError) as error:
        missing["ldoq_up_us"] = str(error)
    tail = time >= time[-1] - TAIL
    found["vq_ripple_mv"] = float(np.ptp(wave["vq"][tail])) * 1e3

    # strobe
    edges = strobe_edges(time, wave["strobe"], wave["rail"])
    if len(edges) == 0:
        missing["first_strobe_us"] = "strobe never rose"
        return found, missing
    found["first_strobe_us"] = edges[0] * 1e6
    found["rail_at_first_strobe_v"] = float(np.interp(edges[0], time, wave["rail"]))
    if len(edges) >= RELEASE_EDGE:
        found["logic_release_us"] = edges[RELEASE_EDGE - 1] * 1e6
        found["rail_at_logic_release_v"] = float(np.interp(edges[RELEASE_EDGE - 1], time, wave["rail"]))
    try:
        periods, full = cycles(time, wave["strobe"], wave["rail"], edges)
        start = first_clean(periods, full)
    except RampError as error:
        missing["clean_strobe_us"] = str(error)
        return found, missing
    found["clean_strobe_us"] = edges[start] * 1e6
    found["rail_at_clean_strobe_v"] = float(np.interp(edges[start], time, wave["rail"]))
    found["strobe_period_error_ps"] = period_error(periods, start) * 1e12
    found["edges_before_clean"] = float(start)
    good = (np.abs(periods[:start] - measure.CRYSTAL) <= PERIOD_TOLERANCE * measure.CRYSTAL) & full[:start]
    found["unclean_cycles_before"] = float(start - np.count_nonzero(good))
    if "logic_release_us" in found and "bias_up_us" in found and "ldoq_up_us" in found:
        ready = max(found["bias_up_us"], found["ldoq_up_us"])
        found["release_after_ready_us"] = found["logic_release_us"] - ready
    return found, missing


# ============================================================================
# run
# ============================================================================

def simulate(where, folder, stop=STOP, max_step=MAX_STEP, ramp=RAMP):
    """Run the deck and keep its CPU time (user and system, s) beside the waveform."""
    folder = Path(folder)
    tree = commit()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck(where, stop, max_step, ramp), folder, "ramp", where)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    record = {"corner": where["name"], "vdd": where["vdd"], "temp": where["temp"], "stop_us": stop * 1e6,
              "ramp_us": ramp * 1e6, "max_step_ps": max_step * 1e12, "cpu_s": cpu,
              "cpu_s_per_ns": cpu / (stop * 1e9), "commit": tree}
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def measured(folder):
    """Figures of a kept run folder, from its waveform and its run record."""
    folder = Path(folder)
    try:
        record = json.loads((folder / "run.json").read_text())
    except (OSError, ValueError) as error:
        raise RampError(f"{folder}: no readable run record ({error})") from None
    time, wave = measure.read_columns(folder / "ramp.txt", COLUMNS)
    if time[-1] < record["stop_us"] * 1e-6 * 0.999:
        raise RampError(f"the run stopped at {time[-1] * 1e6:.3f} µs of {record['stop_us']:.3f}")
    found, missing = figures(time, wave, record["ramp_us"] * 1e-6)
    record.update(figures=found, missing=missing)
    (folder / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def commit():
    """HEAD, marked where the cells, levels or benches differ from it."""
    done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    changed = subprocess.run(["git", "-C", str(ROOT), "diff", "--quiet", "HEAD", "--", "cells", "levels", "benches"])
    return (done.stdout.strip() or "unknown") + (" with local changes" if changed.returncode else "")


# ============================================================================
# datasheet
# ============================================================================

LIMITS = {
    "bias_after_ramp_us": ("≤ 2", lambda value: value <= BIAS_BUDGET * 1e6),
    "strobe_period_error_ps": (f"≤ {PERIOD_TOLERANCE * measure.CRYSTAL * 1e12:g}",
                               lambda value: value <= PERIOD_TOLERANCE * measure.CRYSTAL * 1e12),
    "edges_before_clean": (f"≤ {SYNC_EDGES}", lambda value: value <= SYNC_EDGES),
    "release_after_ready_us": ("≥ 0", lambda value: value >= 0),
}
ROWS = [
    ("vref_q_up_us", "vref_q within 1 % of its final value (µs)"),
    ("ib_up_us", "every ib line within 1 % (µs)"),
    ("bias_up_us", "bias up (µs)"),
    ("bias_after_ramp_us", "bias up after the rail reaches its value (µs)"),
    ("ldoq_up_us", "vreg_q within 1 % (µs)"),
    ("ldoq_after_ramp_us", "vreg_q up after the rail reaches its value (µs)"),
    ("ldoq_overshoot_pct", "vreg_q's highest cycle mean above its final value (%)"),
    ("vq_ripple_mv", "vreg_q ripple over the last 0.5 µs, pk-pk (mV)"),
    ("first_strobe_us", "first strobe edge (µs)"),
    ("rail_at_first_strobe_v", "rail at the first strobe edge (V)"),
    ("logic_release_us", "18th strobe edge, the logic's release (µs)"),
    ("rail_at_logic_release_v", "rail at the logic's release (V)"),
    ("clean_strobe_us", "first of 16 clean strobe cycles (µs)"),
    ("rail_at_clean_strobe_v", "rail at the first clean cycle (V)"),
    ("strobe_period_error_ps", "worst period error over the 16 cycles (ps)"),
    ("edges_before_clean", "strobe edges ahead of the clean cycles"),
    ("unclean_cycles_before", "unclean cycles among them"),
    ("release_after_ready_us", "logic's release after the bias and vreg_q are up (µs)"),
]


def kept_runs(base):
    """Measured runs of the full ramp under base, slow and cold last."""
    runs = []
    for path in sorted(Path(base).glob("*/figures.json")):
        record = json.loads(path.read_text())
        if record.get("ramp_us") == RAMP * 1e6 and record.get("stop_us") == STOP * 1e6:
            record["folder"] = str(path.parent.relative_to(ROOT))
            runs.append(record)
    return sorted(runs, key=lambda record: (record["corner"] != "tt", record["temp"]))


def scatter(folder, after=1e-6):
    """Worst |period - 25 ns| of strobe after the given time in a kept short run (s)."""
    time, wave = measure.read_columns(Path(folder) / "ramp.txt", COLUMNS)
    edges = strobe_edges(time, wave["strobe"], wave["rail"])
    periods = np.diff(edges[edges > after])
    if len(periods) < CLEAN_CYCLES:
        raise RampError(f"{folder}: fewer than {CLEAN_CYCLES} strobe cycles after {after * 1e6:g} µs")
    return float(np.max(np.abs(periods - measure.CRYSTAL)))


def probes(base):
    """Shorter runs of the same deck, kept for their CPU time and strobe scatter."""
    found = []
    for path in sorted(Path(base).glob("*/run.json")):
        record = json.loads(path.read_text())
        if record.get("ramp_us") != RAMP * 1e6:
            record["folder"] = str(path.parent.relative_to(ROOT))
            record["scatter_ns"] = scatter(path.parent) * 1e9
            found.append(record)
    return found


def label(record):
    return f"{record['corner']}, {record['vdd']:g} V, {record['temp']:g} °C"


def provenance(commits):
    """A sentence naming the commits whose cells and levels the runs used."""
    if len(commits) == 1:
        return f"The runs were made with the cells and levels of commit {commits[0]}."
    names = ", ".join(commits[:-1]) + f" and {commits[-1]}"
    plain = [commit.split()[0] for commit in commits]
    same = all(subprocess.run(["git", "-C", str(ROOT), "diff", "--quiet", plain[0], other, "--", "cells", "levels"]
                              ).returncode == 0 for other in plain[1:])
    tail = ", whose cells and levels are the same" if same else ", whose cells or levels differ"
    return f"The runs were made with the cells and levels of commits {names}{tail}."


def render(runs, short):
    if not runs:
        raise RampError("no measured ramp run to write")
    head = "| Figure | Limit | " + " | ".join(label(record) for record in runs) + " |"
    rule = "|---|---|" + "---|" * len(runs)
    rows = []
    for name, text in ROWS:
        limit, check = LIMITS.get(name, ("", None))
        cells = []
        for record in runs:
            value = record["figures"].get(name)
            if value is None:
                cells.append("not measured")
            else:
                verdict = "" if check is None or check(value) else ", missed"
                cells.append(f"{value:.4g}{verdict}")
        rows.append(f"| {text} | {limit} | " + " | ".join(cells) + " |")
    missing = [f"- {label(record)}: {name} not measured ({reason})."
               for record in runs for name, reason in record.get("missing", {}).items()]
    costs = [f"| {label(record)} | {record['ramp_us']:g} µs | {record['stop_us']:g} µs | {record['max_step_ps']:g} ps | "
             f"{record['cpu_s']:.0f} | {record['cpu_s_per_ns']:.3f} | "
             f"{record['scatter_ns']:.2f} | {record['folder']} |" if "scatter_ns" in record else
             f"| {label(record)} | {record['ramp_us']:g} µs | {record['stop_us']:g} µs | {record['max_step_ps']:g} ps | "
             f"{record['cpu_s']:.0f} | {record['cpu_s_per_ns']:.3f} | | {record['folder']} |" for record in runs + short]
    lines = [
        "<!-- Generated by benches/ramp.py (make ramp); edit the script, not this file. -->",
        "# DUBRA supply ramp",
        "",
        "## 1. Bench",
        "",
        "The 1.8 V rail rises from 0 V to its corner value over 10 µs through 1 Ω, and the run goes on",
        "to 12 µs. The IP is levels/dubra.sp whole, on transistors, with the drawn ring taken from its",
        "extraction. The enable pin and dbl1's reset (qrstb) follow the rail through 1 kΩ, and every",
        "control pin sits at the level that the logic holds in reset, a high bit on the rail and a low",
        "one on vss, each through 1 kΩ into 50 fF. The crystal is a 40 MHz sine of 0.4 V pk-pk through",
        "200 Ω and 2 pF. The logic's inputs are loaded with 5 fF each and clkout with 200 fF.",
        "",
        "The bias, the quadrupler's regulator and the quadrupler run from enable. The ring's regulator",
        "is off, so the ring, lsring, divider and output buffer are still, and the pump holds vctrl",
        "through its preset buffer with its legs parked. Each of these blocks stays in the deck as the",
        "load that it puts on the bias lines, ref and the rail, so no block is left out.",
        "",
        "Each bias output is read as the drain current of its cascode device, and vref_q and vreg_q as",
        "node voltages, each averaged over every 25 ns crystal cycle, since the quadrupler's load",
        "ripple on vreg_q repeats every cycle. A signal is up at the last time its mean lies more",
        "than 1 % from its final value, the mean over the last 0.5 µs, and a signal whose mean still",
        "moves more than 0.2 % over those 0.5 µs is not measured.",
        "",
        "A strobe edge is a crossing of half the rail that follows a low under 30 % of the rail and",
        "reaches 70 % of it, on a rail above 0.2 V. A clean cycle lasts 25 ns within 2 % (0.5 ns) and swings within 10 % of",
        "both rails, taken at the moment. The tolerance lies above the period scatter of the short",
        "runs of section 3, with the blocks still settling, and far below a glitch or a wrong rate.",
        "The logic counts two synchronizer edges and 16 strobe cycles, so it leaves reset on the",
        "18th strobe edge after enable. Every counted cycle is clean when no more than two edges come",
        "ahead of the clean cycles, and the logic starts on settled blocks when its release comes",
        "after the bias and vreg_q are up.",
        "",
        "## 2. Figures",
        "",
        "The figures of each kept run are listed below. The bias row of the architecture holds the",
        "bias start to 2 µs after the rail reaches its value.",
        "",
        head,
        rule,
        *rows,
        "",
        *(missing and [*missing, ""]),
        "## 3. Runs",
        "",
        "The runs and their CPU time (user and system, one ngspice thread) are listed below. The",
        "shorter runs rise over the stated time and were kept to measure the CPU time of the deck",
        "and the scatter of its strobe periods after 1 µs, their worst distance from 25 ns, at two",
        "step limits.",
        "",
        "| Corner | Rail rise | Length | Max step | CPU (s) | CPU per simulated ns (s) | Scatter (ns) | Folder |",
        "|---|---|---|---|---|---|---|---|",
        *costs,
        "",
        provenance(sorted({record["commit"] for record in runs})),
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="10 µs supply ramp to the first clean strobe")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--ramp", type=float, default=RAMP)
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    parser.add_argument("--dir", default=None, help="run folder (default build/ramp/CORNER_TEMP)")
    parser.add_argument("--measure", metavar="DIR", help="measure a kept run folder again, no simulation")
    parser.add_argument("--doc", metavar="FILE", help="write the datasheet from the runs kept under build/ramp")
    args = parser.parse_args()
    try:
        if args.doc:
            base = ROOT / "build/ramp"
            Path(args.doc).write_text(render(kept_runs(base), probes(base)))
            return
        if args.measure:
            folder = Path(args.measure)
        else:
            where = spice.corner(args.corner, args.vdd, args.temp)
            folder = Path(args.dir or ROOT / "build/ramp" / f"{where['name']}_{where['temp']:g}")
            simulate(where, folder, args.stop, args.max_step, args.ramp)
        record = measured(folder)
    except (spice.SimulationError, measure.MeasureError, RampError) as error:
        sys.exit(f"ramp failed: {error}")
    for name, value in {**record["figures"], "cpu_s": record["cpu_s"], "cpu_s_per_ns": record["cpu_s_per_ns"]}.items():
        print(f"{name} = {value:.6g}")
    for name, reason in record["missing"].items():
        print(f"{name}: not measured, {reason}", file=sys.stderr)
    if record["missing"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
