# ============================================================================
# test_relock.py  Relock times of dubra_ctrl with the model
# ============================================================================
import json
import os

import cocotb

from harness import Bench, ctrl_word, load_params, split_trim, trim_word

COLD_LOCK   = 48000
GIVE_UP     = 400      # 10 us without lock ends a case
DWELL       = 400
STANDBY     = 64       # above 5 R C1 at the slow corner

# the six ordered ratio pairs, walked in one circuit from ratio code 2
HOPS = [(2, 0), (0, 1), (1, 2), (2, 1), (1, 0), (0, 2)]
RATIOS = {0: 4, 1: 5, 2: 6}


async def timed(bench, name, value):
    """Cycles from the edge that takes the write to the first with lock set; the
    lock must then hold for DWELL cycles."""
    taken = await bench.write(name, value)
    if bench.out["lock"]:
        raise AssertionError("lock was not cleared on the write's edge")
    await bench.wait_lock(GIVE_UP, f"lock after writing {name} = {value:#x}")
    cycles = bench.cycle - taken
    for _ in range(DWELL):
        await bench.step()
        if not bench.out["lock"]:
            raise AssertionError(f"lock fell {bench.cycle - taken} cycles after writing {name}")
    return cycles


@cocotb.test()
async def relock(dut):
    params = load_params()
    results = {"hops": [], "standby": []}

    # ---- calibrated and locked from cold start ----
    bench = Bench(dut, params)
    await bench.start_up()
    await bench.wait_lock(COLD_LOCK, "phase lock from cold start")
    await bench.run(DWELL)
    bands = [await bench.read(f"BAND{ratio}") for ratio in range(3)]
    icps = [await bench.read(f"ICP{ratio}") for ratio in range(3)]
    trim = split_trim(await bench.read("TRIM"))
    results["start"] = {"bands": [band & 7 for band in bands], "icps": icps, "trim": trim,
                        "cold_start_cycles": bench.cycle}

    # ---- hops ----
    for source, target in HOPS:
        assert bench.out["n"] == source
        cycles = await timed(bench, "CTRL", ctrl_word(target))
        results["hops"].append({"from": RATIOS[source], "to": RATIOS[target], "cycles": cycles})

    # ---- standby exits, filter at a rail ----
    for ratio in range(3):
        for rail in (0.0, params["vdd"]):
            await bench.power_down()
            bench = Bench(dut, params, vctrl0=rail, plate0=rail)
            await bench.start_up()
            bench.queue("CTRL", ctrl_word(ratio, standby=1, cal_en=0))
            for index in range(3):
                bench.queue(f"BAND{index}", bands[index])
                bench.queue(f"ICP{index}", icps[index])
            bench.queue("TRIM", trim_word(*trim))
            while bench.pending:
                await bench.step()
            await bench.run(STANDBY)
            assert not bench.out["ring_en"] and bench.out["preset"], "not in standby"
            cycles = await timed(bench, "CTRL", ctrl_word(ratio, cal_en=0))
            results["standby"].append({"ratio": RATIOS[ratio], "filter_v": rail, "cycles": cycles})

    with open(os.environ["DUBRA_RELOCK"], "w") as handle:
        json.dump(results, handle, indent=1)
