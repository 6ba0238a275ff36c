# ============================================================================
# test_cases.py  dubra_ctrl cases in closed loop with the model
# ============================================================================
import math

import cocotb

from harness import (RESET_CYCLES, Bench, ctrl_word, edge_offsets, gain_scaled_params,
                     ideal_trims, load_params, record_figure, split_trim, trim_word)

# ---- limits, in strobe cycles ----------------------------------------------
COLD_LOCK      = 48000   # cold start to phase lock, band search and calibration included
SEARCH_DONE    = 3000    # band search of the three ratios
HOP_RELOCK     = 80      # 2 us
STANDBY_RELOCK = 40      # 1 us
WINDOW         = 288     # calibrator's blank and count
FLOCK          = 64
WAKE           = 16
DWELL          = 120
AVERAGE        = 64
SETTLE_WINDOWS = 40      # windows after lock for the edges to reach EDGE_LIMIT_PS

EDGE_LIMIT_PS  = 15
PS             = 1e-12

RATIOS = {0: 4, 1: 5, 2: 6}


# ---- helpers -----------------------------------------------------------------

def quarter(params):
    return 1 / params["crystal_hz"] / 4


def dt1_offset_for(params, coarse, fine, amplitude="1.2"):
    """ΔT1 offset that puts the ideal dly code at coarse, fine."""
    quad = params["quad"][amplitude]
    return quarter(params) - quad["dt1_s"][coarse] - fine * quad["fine_step_s"]


def top_fine(params, wanted, amplitude="1.2"):
    """A fine code at coarse 3 that coarse 2 cannot reach, no higher than wanted,
    and low enough that the sequencer's first code (coarse 0, fine 255) keeps edge
    2 at least 0.5 ns after strobe."""
    quad = params["quad"][amplitude]
    step, dt1 = quad["fine_step_s"], quad["dt1_s"]
    margin = params["detector"]["strobe_delay_s"] + 0.5e-9 - quarter(params) + dt1[3] - dt1[0]
    fine = min(wanted, 255 - int(margin / step + 1))
    assert fine > 255 - (dt1[3] - dt1[2]) / step, "no code at coarse 3 suits the case"
    return fine


def eps_offset_for(params, eps_s, amplitude="1.2"):
    """40 MHz duty error offset that gives eps_s at dcc 64."""
    return eps_s - params["quad"][amplitude]["eps_s"]


def lock_held(bench):
    if not bench.out["lock"]:
        raise AssertionError(f"lock fell at strobe cycle {bench.cycle}")


def trims(bench):
    return bench.out["dly"], bench.out["dcc"], bench.out["ofs"]


def check_edges(samples, what):
    offsets = edge_offsets(samples)
    worst = max(abs(value) for value in offsets)
    shown = ", ".join(f"{value / PS:.1f}" for value in offsets)
    assert worst <= EDGE_LIMIT_PS * PS, f"{what}: edge offsets {shown} ps exceed {EDGE_LIMIT_PS} ps"
    return worst


async def cold_start(dut, name, amplitude="1.2", seed=1, **settings):
    """Cold start to phase lock; the lock must then hold while the calibrator
    brings every edge within EDGE_LIMIT_PS of the four's mean."""
    params = load_params()
    bench = Bench(dut, params, seed=seed, amplitude=amplitude, **settings)
    await bench.start_up()
    return await calibrated_lock(bench, name)


async def calibrated_lock(bench, name):
    """Phase lock from wherever the bench stands, then the edge check of a cold start."""
    await bench.wait_lock(COLD_LOCK, "phase lock from cold start")
    locked_at = bench.cycle
    status = await bench.status()
    assert status["converged"], "lock without a converged calibration"
    assert not status["cal_fail"], "cal_fail on a part that calibrates"
    bench.monitors.append(lock_held)
    at_lock = None
    for window in range(SETTLE_WINDOWS + 1):
        samples = await bench.phase_errors(AVERAGE)
        worst = max(abs(value) for value in edge_offsets(samples))
        at_lock = worst if at_lock is None else at_lock
        if worst <= EDGE_LIMIT_PS * PS:
            break
        await bench.run(WINDOW - AVERAGE)
    check_edges(samples, name)
    assert not bench.out["cal_fail"]
    record_figure(f"{name}_lock_cycles", locked_at)
    record_figure(f"{name}_edge_at_lock_ps", at_lock / PS)
    record_figure(f"{name}_windows_to_edge_limit", window)
    return bench


# ---- cold start ----------------------------------------------------------------

@cocotb.test()
async def cold_start_edge_errors_low(dut):
    """ε at -200 ps and ΔT1 long, so dly ends near its short end."""
    params = load_params()
    await cold_start(dut, "edges_low", eps_offset_s=eps_offset_for(params, -200 * PS),
                     dt1_offset_s=dt1_offset_for(params, 0, 40))


@cocotb.test()
async def cold_start_edge_errors_high(dut):
    """ε at +200 ps and ΔT1 short, so dly ends near its long end."""
    params = load_params()
    bench = await cold_start(dut, "edges_high", eps_offset_s=eps_offset_for(params, 200 * PS),
                             dt1_offset_s=dt1_offset_for(params, 3, top_fine(params, 200)))
    assert bench.out["dly"] >> 8 == 3, f"dly {bench.out['dly']:#x} is not on the top coarse setting"


@cocotb.test()
async def cold_start_quiet(dut):
    """C1: no detector jitter, so every count of a window is 0 or 256."""
    await cold_start(dut, "quiet")


@cocotb.test()
async def cold_start_detector_jitter(dut):
    """C1: 5 ps rms of detector jitter."""
    await cold_start(dut, "jitter", detector_jitter_s=5 * PS, seed=3)


@cocotb.test()
async def top_coarse_setting(dut):
    """P2: ΔT1 that only the top coarse setting reaches, at 0.4 V pk-pk."""
    params = load_params()
    offset = dt1_offset_for(params, 3, top_fine(params, 220, "0.4"), amplitude="0.4")
    quad = params["quad"]["0.4"]
    assert quad["dt1_s"][2] + 255 * quad["fine_step_s"] + offset < quarter(params), \
        "the case must need the top coarse setting"
    bench = await cold_start(dut, "top_coarse", amplitude="0.4", dt1_offset_s=offset)
    assert bench.out["dly"] >> 8 == 3, f"dly {bench.out['dly']:#x} is not on the top coarse setting"


@cocotb.test()
async def detector_offset_150ps(dut):
    """R4: a 150 ps static detector offset taken up by ofs."""
    params = load_params()
    bench = await cold_start(dut, "offset_150ps", detector_offset_s=150 * PS)
    step = params["detector"]["ofs_step_s"]
    moved = (64 - bench.out["ofs"]) * step
    assert moved >= 150 * PS - 3 * abs(step), f"ofs {bench.out['ofs']} took up only {moved / PS:.0f} ps"


# ---- calibration that cannot succeed -------------------------------------------

@cocotb.test()
async def cal_fail_flagged_and_standby_relock(dut):
    """ε beyond dcc's range: cal_fail, then lock by count alone and a standby
    relock within 1 us (C3)."""
    params = load_params()
    quad = params["quad"]["1.2"]
    beyond = 100 * PS - quad["eps_s"] - min(-64 * quad["dcc_step_s"], 63 * quad["dcc_step_s"])
    bench = Bench(dut, params, eps_offset_s=beyond)
    await bench.start_up()
    await bench.run_until(lambda b: b.out["cal_fail"], COLD_LOCK, "cal_fail")
    assert bench.out["dcc"] in (0, 127), f"cal_fail with dcc at {bench.out['dcc']}"
    record_figure("cal_fail_cycles", bench.cycle)
    await bench.wait_lock(FLOCK + DWELL, "lock by count after cal_fail")

    await bench.write("CTRL", ctrl_word(2, standby=1))
    await bench.run(DWELL)
    assert not bench.out["lock"] and not bench.out["ring_en"]
    exit_cycle = await bench.write("CTRL", ctrl_word(2))
    assert not bench.out["lock"], "lock was not cleared at standby exit"
    await bench.wait_lock(STANDBY_RELOCK, "standby relock with cal_fail set")
    assert bench.out["cal_fail"]
    record_figure("cal_fail_standby_relock_cycles", bench.cycle - exit_cycle)
    record_figure("cal_fail_flagged", 1)


# ---- lock detection ---------------------------------------------------------------

@cocotb.test()
async def fast_ring_dead_pump_never_locks(dut):
    """P1: leave standby with the ring 2 % fast and the pump dead; lock must never rise."""
    params = load_params()
    bench = Bench(dut, params)
    await bench.start_up()
    await bench.written_start(2, ideal_trims(params))
    await bench.wait_lock(SEARCH_DONE + DWELL, "lock from written trims")

    await bench.write("CTRL", ctrl_word(2, standby=1))
    await bench.run(DWELL)
    band = bench.out["band"]
    bench.loop.ring_scale = 1.02 * 6 * 160e6 / bench.loop.frequency(bench.loop.vbase, band)[0]
    bench.loop.pump_scale = 0.0
    await bench.write("CTRL", ctrl_word(2))

    counts, flagged = [], []

    def watch(b):
        counts.append(b.obs.count)
        if b.out["lock"]:
            flagged.append(b.cycle)
    bench.monitors.append(watch)
    await bench.run(160 * 25)
    assert not flagged, f"lock rose at strobe cycles {flagged[:5]}"

    # the count alone would have passed: runs of eight fours and the odd five
    longest = run = 0
    for count in counts[WAKE:]:
        run = run + 1 if count == 4 else 0
        longest = max(longest, run)
    assert longest >= 8 and 5 in counts, "the case never showed the count-only false lock"


# ---- calibration dropped over hops and standby --------------------------------------

@cocotb.test()
async def calibration_dropped_over_hops_and_standby(dut):
    """R11: a window touched by a hop or by standby is dropped, and a long
    standby leaves every trim and cal_fail alone."""
    params = load_params()
    bench = Bench(dut, params)
    await bench.start_up()
    dly, dcc, ofs = ideal_trims(params)
    await bench.written_start(2, (dly, dcc + 12 if dcc < 64 else dcc - 12, ofs))
    await bench.wait_lock(SEARCH_DONE + DWELL, "lock from written trims")

    changes = []

    def watch(b):
        if changes and changes[-1][1] == trims(b):
            return
        changes.append((b.cycle, trims(b)))
    bench.monitors.append(watch)

    async def next_change(limit):
        count = len(changes)
        await bench.run_until(lambda b: len(changes) > count, limit, "a trim step")
        return changes[-1][0]

    first = await next_change(FLOCK + 2 * WINDOW)
    await bench.run(WINDOW // 2)

    # ---- hop in mid-window ----
    hop = await bench.write("CTRL", ctrl_word(1))
    await bench.wait_lock(HOP_RELOCK, "relock after the hop")
    after_hop = await next_change(FLOCK + 3 * WINDOW)
    assert after_hop >= hop + FLOCK + WINDOW - 1, \
        f"a trim stepped {after_hop - hop} cycles after the hop, inside the touched window"

    # ---- long standby in mid-window ----
    await bench.run(WINDOW // 2)
    entry = await bench.write("CTRL", ctrl_word(1, standby=1))
    held = trims(bench)
    await bench.run(4000)
    assert trims(bench) == held and not bench.out["cal_fail"], "trims or cal_fail moved in standby"
    leave = await bench.write("CTRL", ctrl_word(1))
    await bench.wait_lock(STANDBY_RELOCK, "relock after standby")
    after_standby = await next_change(FLOCK + 3 * WINDOW)
    assert after_standby >= leave + FLOCK + WINDOW - 1, \
        f"a trim stepped {after_standby - leave} cycles after standby, inside the touched window"
    assert not any(entry < cycle < leave for cycle, _ in changes), "a trim stepped in standby"
    record_figure("r11_first_step_after_hop_cycles", after_hop - hop)
    record_figure("r11_first_step_after_standby_cycles", after_standby - leave)
    assert first > 0


# ---- ΔT1 drift across a coarse boundary -----------------------------------------------

async def drift(dut, params, start, direction, steps):
    """Lock at dly code start, then ΔT1 moved one fine step every two windows."""
    coarse, fine = start
    quad = params["quad"]["1.2"]
    offset = dt1_offset_for(params, coarse, fine)
    bench = Bench(dut, params, dt1_offset_s=offset)
    await bench.start_up()
    _, dcc, ofs = ideal_trims(params)
    await bench.written_start(2, (coarse * 256 + fine, dcc, ofs))
    await bench.wait_lock(SEARCH_DONE + DWELL, "lock from written trims")
    await bench.run(2 * WINDOW)

    bench.monitors.append(lock_held)
    seen = set()
    for _ in range(steps):
        bench.loop.dt1_offset_s += direction * quad["fine_step_s"]
        for _ in range(2 * WINDOW):
            await bench.step()
            seen.add(bench.out["dly"] >> 8)
    await bench.run(4 * WINDOW)
    assert not bench.out["lol"]
    return bench, seen


@cocotb.test()
async def dt1_drift_across_coarse_boundary(dut):
    """C2: ΔT1 drifts down across a coarse boundary, then a second part drifts up
    across one, and neither loses lock."""
    params = load_params()
    bench, seen = await drift(dut, params, (1, 250), -1, 12)
    assert seen == {1, 2}, f"no carry up: coarse settings seen {sorted(seen)}"
    record_figure("c2_carry_up_dly", bench.out["dly"])

    await bench.power_down()
    bench, seen = await drift(dut, params, (2, 5), +1, 12)
    assert seen == {1, 2}, f"no carry down: coarse settings seen {sorted(seen)}"
    record_figure("c2_carry_down_dly", bench.out["dly"])


# ---- band search ---------------------------------------------------------------------

def model_counts(params, ratio, ring_scale=1.0, gain_scale=1.0):
    """fb edges over 64 crystal cycles at vmid for every band, from the model's ring."""
    from model.loop import Loop
    ring = Loop(params)
    ring.ring_scale, ring.gain_scale = ring_scale, gain_scale
    return [64 * ring.frequency(ring.vbase, band)[0] / RATIOS[ratio] / params["crystal_hz"]
            for band in range(8)]


@cocotb.test()
async def band_search_above_1p2ghz_at_n4(dut):
    """R10: at N = 4 one band runs near 12 fb edges a crystal cycle, which a 3-bit
    count would read as 4; the 4-bit count must not pick it."""
    params = load_params()
    fastest = model_counts(params, 0)[0]
    scale = 12 * 64 / fastest
    counts = model_counts(params, 0, ring_scale=scale)
    right = min(range(8), key=lambda band: abs(counts[band] - 256))
    aliased = min(range(8), key=lambda band: abs((counts[band] / 64 % 8) * 64 - 256))
    spread = sorted(abs(count - 256) for count in counts)
    assert aliased != right and spread[1] - spread[0] > 8, "the case does not separate the counts"
    assert counts[0] * 40e6 * 4 / 64 > 1.2e9, "no band above 1.2 GHz"

    bench = Bench(dut, params, ring_scale=scale)
    await bench.start_up()
    await bench.run_until(lambda b: b.out["n"] != 0, SEARCH_DONE, "the end of the N = 4 search")
    chosen = await bench.read("BAND0")
    assert chosen & 8, "BAND0 not marked found"
    assert chosen & 7 == right, f"band {chosen & 7} chosen, {right} expected (counts {counts})"
    record_figure("r10_band", chosen & 7)


async def pump_codes(dut, k_per_volt):
    """P3: the pump code that band search sets for a part of gain K, and its crossover."""
    from model.analysis import crossover_and_margin, loop_constants
    params = load_params()
    nominal = loop_constants(params, 6, 5)["gain"]
    scale = k_per_volt / nominal
    bench = Bench(dut, params, gain_scale=scale)
    await bench.start_up()
    await bench.run_until(lambda b: b.out["pump_en"], SEARCH_DONE + 2 * 64, "the loop closing")
    scaled = gain_scaled_params(params, scale)
    worst = []
    for ratio in range(3):
        icp = await bench.read(f"ICP{ratio}")
        fc, margin = crossover_and_margin(scaled, RATIOS[ratio], icp)
        record_figure(f"p3_k{k_per_volt}_n{RATIOS[ratio]}_icp", icp)
        record_figure(f"p3_k{k_per_volt}_n{RATIOS[ratio]}_fc_mhz", fc / 1e6)
        record_figure(f"p3_k{k_per_volt}_n{RATIOS[ratio]}_margin_deg", margin)
        if not 5.5e6 <= fc <= 9e6:
            worst.append(f"N = {RATIOS[ratio]}: code {icp}, fc {fc / 1e6:.2f} MHz")
    assert not worst, "crossover outside 5.5 to 9 MHz: " + "; ".join(worst)


@cocotb.test()
async def pump_code_k2(dut):
    await pump_codes(dut, 2)


@cocotb.test()
async def pump_code_k3(dut):
    await pump_codes(dut, 3)


# ---- standby during band search -------------------------------------------------------

@cocotb.test()
async def standby_during_band_search(dut):
    """C4: standby abandons the search, the ratio stays without a band and is searched
    first on exit; a ring too slow for three fb edges a cycle restarts the search
    after 16 cycles."""
    params = load_params()
    bench = Bench(dut, params)
    await bench.start_up()
    await bench.run(400 - bench.cycle)
    assert bench.out["ring_en"] and bench.out["preset"] and bench.out["n"] == 0
    await bench.write("CTRL", ctrl_word(2, standby=1))
    await bench.run(DWELL)
    assert not (bench.out["ring_en"] or bench.out["pump_en"] or bench.out["out_en"])
    assert bench.out["preset"]
    assert not (await bench.read("BAND0")) & 8, "the abandoned ratio has a band"

    await bench.write("CTRL", ctrl_word(2))
    status = await bench.status()
    assert status["state"] in ("SETTLE", "COUNT") and bench.out["n"] == 0, \
        f"no search of ratio N = 4 on exit ({status['state']}, n {bench.out['n']})"
    await bench.wait_lock(COLD_LOCK, "lock after the abandoned search")

    # ---- a ring too slow for fb to run ----
    # N = 4, whose band lies furthest below band 0, so that band 0 can run at twice its rate.
    good = await bench.read("BAND0")
    counts = model_counts(params, 0)
    scale = 256 / counts[0]
    assert counts[good & 7] * scale <= 2 * 64, "the case needs band 0 at twice the chosen band"
    await bench.write("CTRL", ctrl_word(0, standby=1))
    await bench.run(DWELL)
    bench.loop.ring_scale = scale
    leave = await bench.write("CTRL", ctrl_word(0))
    await bench.run_until(lambda b: b.out["lvl"] != 0 or b.out["band"] != good & 7, WAKE + 4,
                          "band search after the wait for fb")
    assert bench.cycle - leave > WAKE - 2, "search began before the wait for fb ran out"
    assert bench.out["preset"] and not bench.out["pump_en"], "the pump ran while fb was not running"
    await bench.wait_lock(SEARCH_DONE + DWELL, "lock after the second search")
    assert (await bench.read("BAND0")) & 7 < good & 7, "the second search did not find a faster band"


# ---- standby from lock -------------------------------------------------------------------

def standby_hold(params):
    """Strobe cycles for 7 R C1 with R 25 % and C1 20 % above the parameter file's."""
    rc = 1.25 * params["filter"]["r"] * 1.2 * params["filter"]["c1"]
    return math.ceil(7 * rc * params["crystal_hz"])


def plate(bench):
    """C1's plate voltage in the model."""
    loop = bench.loop
    return loop.vmid + loop.system.output("plate", loop.modes)


async def locked_part(dut, params, ratio=2):
    bench = Bench(dut, params)
    await bench.start_up()
    await bench.written_start(ratio, ideal_trims(params))
    await bench.wait_lock(SEARCH_DONE + DWELL, "lock from written trims")
    await bench.run(DWELL)
    return bench


def watch_exit(bench):
    """Records, per strobe cycle, the enables that standby exit must order."""
    seen = {}

    def watch(b):
        seen[b.cycle] = {"ring_en": b.out["ring_en"], "preset": b.out["preset"],
                         "pump_en": b.out["pump_en"], "lock": b.out["lock"], "count": b.obs.count}
    bench.monitors.append(watch)
    return seen


def check_wake(seen, leave, relocked, label):
    """Preset held and the pump off from the exit edge until a crystal cycle has
    shown three or more fb edges."""
    assert seen[leave]["ring_en"] and seen[leave]["preset"] and not seen[leave]["pump_en"], \
        f"{label}: exit edge gives {seen[leave]}"
    assert not seen[leave]["lock"], f"{label}: lock was not cleared at the exit"
    pumped = [cycle for cycle in range(leave, relocked + 1) if seen[cycle]["pump_en"]]
    assert pumped, f"{label}: lock without the pump"
    first = pumped[0]
    assert seen[first - 1]["count"] >= 3, \
        f"{label}: pump enabled at cycle {first} after a cycle of {seen[first - 1]['count']} fb edges"
    assert all(seen[cycle]["preset"] for cycle in range(leave, first)), \
        f"{label}: preset released before the pump was enabled"


async def standby_and_exit(bench, ratio, hold, label):
    """Standby for hold cycles from lock, then the exit timed to lock, which must
    hold for DWELL cycles with the trims unchanged."""
    seen = watch_exit(bench)
    held = trims(bench)
    bench.queue("CTRL", ctrl_word(ratio, standby=1))
    await bench.step()
    await bench.run(hold - 1)
    bench.queue("CTRL", ctrl_word(ratio))
    await bench.step()
    await bench.step()
    entry, leave = bench.writes[-2][0] + 1, bench.writes[-1][0] + 1
    assert leave - entry == hold, f"{label}: standby lasted {leave - entry} cycles, {hold} wanted"
    assert not seen[entry]["ring_en"] and seen[entry]["preset"] and not seen[entry]["pump_en"], \
        f"{label}: standby edge gives {seen[entry]}"
    await bench.wait_lock(STANDBY_RELOCK, f"{label}: relock")
    check_wake(seen, leave, bench.cycle, label)
    assert trims(bench) == held, f"{label}: trims {trims(bench)} after standby, {held} before"
    cycles = bench.cycle - leave
    bench.monitors.append(lock_held)
    await bench.run(DWELL)
    bench.monitors.remove(lock_held)
    return cycles


@cocotb.test()
async def standby_one_strobe(dut):
    """Standby set and cleared on consecutive edges from lock at N = 6 and N = 4: the
    ring stops for one cycle, and its exit must still wait for fb and relock in 1 us."""
    params = load_params()
    bench = await locked_part(dut, params)
    for ratio in (2, 0):
        if bench.out["n"] != ratio:
            await bench.write("CTRL", ctrl_word(ratio))
            await bench.wait_lock(HOP_RELOCK, "lock after the hop")
            await bench.run(DWELL)
        cycles = await standby_and_exit(bench, ratio, 1, f"one-strobe standby at N = {RATIOS[ratio]}")
        record_figure(f"standby_one_strobe_n{RATIOS[ratio]}_cycles", cycles)


@cocotb.test()
async def standby_long_from_lock(dut):
    """Standby of 7 R C1 at the high ends of R and C1, from lock at N = 6 and N = 4:
    preset must bring C1's plate to vmid, and the exit relocks from there in 1 us."""
    params = load_params()
    hold = standby_hold(params)
    bench = await locked_part(dut, params)
    for ratio in (2, 0):
        if bench.out["n"] != ratio:
            await bench.write("CTRL", ctrl_word(ratio))
            await bench.wait_lock(HOP_RELOCK, "lock after the hop")
            await bench.run(DWELL)
        label = f"standby of {hold} cycles at N = {RATIOS[ratio]}"
        locked_plate = plate(bench)
        ends = []

        def before_exit(b):
            if not b.out["ring_en"] and not b.out["div_rstb"]:
                ends.append(plate(b))
        bench.monitors.append(before_exit)
        cycles = await standby_and_exit(bench, ratio, hold, label)
        bench.monitors.remove(before_exit)
        assert len(ends) == hold, f"{label}: {len(ends)} cycles in standby"
        assert abs(ends[-1] - params["vmid"]) < 1e-3, \
            f"{label}: C1 at {ends[-1]:.4f} V at the exit, vmid {params['vmid']:.3f} V"
        record_figure(f"standby_long_n{RATIOS[ratio]}_cycles", cycles)
        record_figure(f"standby_long_n{RATIOS[ratio]}_plate_step_mv", 1e3 * (locked_plate - ends[-1]))


@cocotb.test()
async def standby_exit_filter_at_rails(dut):
    """A part given its codes in standby while the filter starts at 0 V and at vdd
    (R2): after 7 R C1 of standby the exit at N = 6 relocks in 1 us."""
    params = load_params()
    hold = standby_hold(params)
    bench = await locked_part(dut, params)
    bands = [await bench.read(f"BAND{ratio}") for ratio in range(3)]
    icps = [await bench.read(f"ICP{ratio}") for ratio in range(3)]
    trim = split_trim(await bench.read("TRIM"))
    await bench.power_down()

    for rail in (0.0, params["vdd"]):
        label = f"exit with the filter from {rail:.2f} V"
        bench = Bench(dut, params, vctrl0=rail, plate0=rail)
        await bench.start_up()
        bench.queue("CTRL", ctrl_word(2, standby=1, cal_en=0))
        for index in range(3):
            bench.queue(f"BAND{index}", bands[index])
            bench.queue(f"ICP{index}", icps[index])
        bench.queue("TRIM", trim_word(*trim))
        while bench.pending:
            await bench.step()
        await bench.run(hold)
        assert abs(plate(bench) - params["vmid"]) < 1e-3, f"{label}: C1 at {plate(bench):.4f} V"
        seen = watch_exit(bench)
        leave = await bench.write("CTRL", ctrl_word(2, cal_en=0))
        await bench.wait_lock(STANDBY_RELOCK, f"{label}: relock")
        check_wake(seen, leave, bench.cycle, label)
        record_figure(f"standby_rail_{rail:.1f}v_cycles", bench.cycle - leave)
        bench.monitors.append(lock_held)
        await bench.run(DWELL)
        await bench.power_down()


# ---- first strobe after reset ---------------------------------------------------------------

async def write_at_first_edge(dut, params, value):
    """Enable, then a CTRL write presented to the first strobe edge out of reset,
    the edge on which start's reset level also starts the sequencer."""
    bench = Bench(dut, params)
    await bench.power_up()
    await bench.run(RESET_CYCLES - 1)
    bench.queue("CTRL", value)
    await bench.run(2)
    assert bench.writes[-1][0] + 1 == RESET_CYCLES + 1 == bench.cycle
    return bench


async def loop_closes_from_cold_code(bench, label):
    """The first cycle with the pump on must carry the cold-start dly code."""
    await bench.run_until(lambda b: b.out["pump_en"], SEARCH_DONE + 2 * 64, f"{label}: the loop closing")
    assert bench.out["dly"] == 0x0FF, \
        f"{label}: the loop closed at dly {bench.out['dly']:#05x}, not the cold-start code 0x0ff"


@cocotb.test()
async def first_strobe_after_reset(dut):
    """A write on the first edge out of reset meets start's reset level on that
    edge. start low must keep the ring off, and standby must not cost the
    calibrator its cold-start code, so each part then calibrates and locks."""
    params = load_params()

    # ---- start low on the first edge ----
    bench = await write_at_first_edge(dut, params, ctrl_word(2, start=0))
    rose = []
    bench.monitors.append(lambda b: rose.append(b.cycle) if b.out["ring_en"] else None)
    await bench.run(DWELL)
    assert not rose, f"ring_en rose at cycle {rose[0]} with start written low on the first edge"
    assert (await bench.status())["state"] == "IDLE"
    await bench.write("CTRL", ctrl_word(2))
    await loop_closes_from_cold_code(bench, "start low")
    await bench.power_down()

    # ---- standby on the first edge ----
    bench = await write_at_first_edge(dut, params, ctrl_word(2, standby=1))
    assert not bench.out["ring_en"], "ring_en rose with standby written on the first edge"
    await bench.run(DWELL)
    await bench.write("CTRL", ctrl_word(2))
    await loop_closes_from_cold_code(bench, "standby")
    await calibrated_lock(bench, "first_edge_standby")


# ---- start-up ---------------------------------------------------------------------------

@cocotb.test()
async def startup_waits_for_enable(dut):
    """R12: no strobe until enable, 16 clean cycles before the regulator, and an
    enable drop resets every output without a strobe."""
    params = load_params()
    bench = Bench(dut, params)
    await bench.start_up()
    await bench.run(4)
    assert bench.out["ring_en"] and bench.out["preset"], "the sequencer did not start"
    await bench.run(200)
    await bench.power_down()
    out = bench.out
    assert not (out["ring_en"] or out["pump_en"] or out["div_rstb"] or out["out_en"]
                or out["lock"] or out["flock"]) and out["preset"], f"outputs after enable fell: {out}"
    bench = Bench(dut, params)
    await bench.start_up()
    await bench.run(4)
    assert bench.out["ring_en"], "no restart after enable returned"


# ---- hop schedule -----------------------------------------------------------------------

def schedule():
    """The register sequence of the hop schedule: label, writes, what follows, and
    its limit in strobe cycles."""
    return [
        ("hop 6 to 4",        [("CTRL", ctrl_word(0))],             "lock",    HOP_RELOCK),
        ("hop 4 to 5",        [("CTRL", ctrl_word(1))],             "lock",    HOP_RELOCK),
        ("hop 5 to 6",        [("CTRL", ctrl_word(2))],             "lock",    HOP_RELOCK),
        ("hop 6 to 5",        [("CTRL", ctrl_word(1))],             "lock",    HOP_RELOCK),
        ("hop 5 to 4",        [("CTRL", ctrl_word(0))],             "lock",    HOP_RELOCK),
        ("hop 4 to 6",        [("CTRL", ctrl_word(2))],             "lock",    HOP_RELOCK),
        ("standby at 6",      [("CTRL", ctrl_word(2, standby=1))],  "standby", DWELL),
        ("exit at 6",         [("CTRL", ctrl_word(2))],             "lock",    STANDBY_RELOCK),
        ("standby at 6",      [("CTRL", ctrl_word(2, standby=1))],  "standby", DWELL),
        ("ratio 4 in standby", [("CTRL", ctrl_word(0, standby=1))], "standby", DWELL),
        ("exit at 4",         [("CTRL", ctrl_word(0))],             "lock",    STANDBY_RELOCK),
        ("standby at 4",      [("CTRL", ctrl_word(0, standby=1))],  "standby", DWELL),
        ("ratio 5 in standby", [("CTRL", ctrl_word(1, standby=1))], "standby", DWELL),
        ("exit at 5",         [("CTRL", ctrl_word(1))],             "lock",    STANDBY_RELOCK),
    ]


@cocotb.test()
async def hop_schedule(dut):
    """Every ordered ratio pair and a standby exit at every ratio, each relocked in
    time, with n, band and icp switching on one strobe edge."""
    params = load_params()
    bench = Bench(dut, params)
    await bench.start_up()
    await bench.written_start(2, ideal_trims(params))
    await bench.wait_lock(SEARCH_DONE + DWELL, "first lock")
    await bench.run(DWELL)
    bands = [await bench.read(f"BAND{ratio}") & 7 for ratio in range(3)]
    icps = [await bench.read(f"ICP{ratio}") for ratio in range(3)]

    pairs, exits = set(), set()
    ratio = 2
    for label, writes, expect, limit in schedule():
        before = (bench.out["n"], bench.out["band"], bench.out["icp"])
        for name, value in writes:
            taken = await bench.write(name, value)
        new_ratio = writes[-1][1] & 3
        after = (bench.out["n"], bench.out["band"], bench.out["icp"])
        if expect == "standby":
            await bench.run(limit)
            assert not bench.out["ring_en"] and bench.out["preset"], f"{label}: not in standby"
            ratio = new_ratio
            continue

        assert not bench.out["lock"], f"{label}: lock not cleared on the write's edge"
        wanted = (new_ratio, bands[new_ratio], icps[new_ratio])
        if label.startswith("hop"):
            assert after == wanted, f"{label}: n, band, icp {after} on the write's edge, {wanted} wanted"
            assert before == (ratio, bands[ratio], icps[ratio])
        await bench.wait_lock(limit, label)
        cycles = bench.cycle - taken
        record_figure(f"{label.replace(' ', '_')}_cycles", cycles)
        if label.startswith("hop"):
            pairs.add((ratio, new_ratio))
        else:
            exits.add(new_ratio)
        ratio = new_ratio
        bench.monitors.append(lock_held)
        await bench.run(DWELL)
        bench.monitors.remove(lock_held)
        assert (bench.out["n"], bench.out["band"], bench.out["icp"]) == wanted

    with open("register_sequence.txt", "w") as handle:
        handle.write("# strobe cycle of the write, register, value\n")
        for cycle, name, value in bench.writes:
            handle.write(f"{cycle + 1:6d}  {name:6s}  {value:#08x}\n")
    assert len(pairs) == 6 and exits == {0, 1, 2}
    record_figure("hop_pairs", len(pairs))
    record_figure("standby_exits", len(exits))
