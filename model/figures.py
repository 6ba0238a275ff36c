# ============================================================================
# figures.py  Prints the model's loop figures for a parameter file
# ============================================================================
"""python3 -m model.figures PARAMS.json [--icp CODE] [--speed CYCLES]"""

import argparse
import math
import sys
import time

from . import analysis, params
from .params import AMPLITUDES

RATIOS = (4, 5, 6)


def speed(data, cycles):
    """Crystal cycles a second of one Loop in lock at ratio 6, over a fixed count of cycles."""
    loop, controls = analysis.locked_loop(data, 6, 5)
    for _ in range(50):
        loop.step(controls)
    start = time.process_time()
    for _ in range(cycles):
        loop.step(controls)
    return cycles / (time.process_time() - start)


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop figures of the DUBRA model")
    parser.add_argument("params")
    parser.add_argument("--icp", type=int, default=5, help="pump code for every ratio")
    parser.add_argument("--speed", type=int, default=0, help="also time this many crystal cycles")
    args = parser.parse_args(argv)
    data = params.load(args.params)

    print(f"corner = {data['corner']}")
    for ratio in RATIOS:
        band = analysis.band_for_ratio(data, ratio)
        vctrl, vreg = analysis.lock_point(data, ratio, band)
        fc, margin = analysis.crossover_and_margin(data, ratio, args.icp)
        print(f"ratio {ratio}: band = {band}, vctrl_lock_v = {vctrl:.4f}, "
              f"K_per_v = {analysis.ring_gain(data, band, vreg):.3f}")
        print(f"ratio {ratio}: crossover_mhz = {fc / 1e6:.3f}, phase_margin_deg = {margin:.2f}")
        for amplitude in AMPLITUDES:
            jitter = analysis.supply_jitter_pp(data, ratio, args.icp, amplitude)
            summed = analysis.supply_jitter_sum_pp(data, ratio, args.icp, amplitude)
            print(f"ratio {ratio}, {amplitude} V: supply_jitter_pp_ps = {jitter * 1e12:.2f} "
                  f"(harmonic sum {summed * 1e12:.2f})")
            spur = analysis.spur_40mhz_dbc(data, ratio, args.icp, amplitude)
            spur_sum = analysis.spur_40mhz_sum_dbc(data, ratio, args.icp, amplitude)
            print(f"ratio {ratio}, {amplitude} V: spur_40mhz_dbc = {spur:.2f} (harmonic sum {spur_sum:.2f})")
    if args.speed:
        print(f"speed_cycles_per_s = {speed(data, args.speed):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
