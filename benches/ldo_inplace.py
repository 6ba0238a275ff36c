#!/usr/bin/env python3
# ============================================================================
# ldo_inplace.py  Ring regulator's supply rejection in the IP
# ============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import corner  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

RIPPLE = 25e-3
RIPPLE_FREQ = 20e6
SUPPLY_R = 1.0
SETTLE = 100e-9
CYCLES = 3
STEP = 20e-12
SEARCH_STOP = 40e-9
SEARCH_SETTLE = 25e-9
SEARCH_STEP = 20e-12
NOMINAL_GAIN = 2.0
LEAST_STEP = 0.03


class BenchError(RuntimeError):
    pass


# ============================================================================
# circuit
# ============================================================================

def ring_and_loads(where, band, ratio):
    """Bias, ring regulator, ring, lsring and the divider and buffer that load it, as in the IP."""
    vdd = where["vdd"]
    return [
        "Xbias en ib_cp ib_ldor ib_ldoq ib_dly ib_dcc vref_q vdd 0 bias",
        corner.bias_loads(),
        "Vldo_sense vdd ldo_vdd 0",
        "Xldo en vctrl vreg ib_ldor ldo_vdd 0 ldo",
        "Vsense vreg vring 0",
        corner.code_sources({**corner.bits("band", band, 3), **corner.bits("n", corner.RATIO_BITS[ratio], 2),
                             "en": 1, "rstb": 1, "out_en": 1}, vdd),
        "Xring band0 band1 band2 osc vring 0 ring",
        "Xls osc ck vdd 0 lsring",
        "Xdiv ck n0 n1 rstb fb fbb vdd 0 div",
        "Xobuf ck out_en clkout vdd 0 obuf",
        # pfd and bbpd on fb and fbb, the pad on clkout
        "Cfb fb 0 15f",
        "Cfbb fbb 0 10f",
        "Cclkout clkout 0 200f",
        ".options method=trap",
    ]


# ============================================================================
# lock points
# ============================================================================

def search(where, runs, folder, name):
    """Ring frequency at each (band, vctrl), with vctrl set through the filter's resistance."""
    vdd = where["vdd"]
    body = [f"Vdd vdd 0 {vdd:g}", f"Vctl vset 0 {corner.VMID}", "Rctl vset vctrl 3.8k",
            *ring_and_loads(where, 0, 6), ".ic v(osc)=0", ".control"]
    for index, (band, vctrl) in enumerate(runs):
        for bit, level in corner.bits("band", band, 3).items():
            body.append(f"alter V{bit} dc = {vdd * level:g}")
        body += [f"alter Vctl dc = {vctrl:.5g}", f"tran {SEARCH_STEP:.3g} {SEARCH_STOP:.3g} 0 {SEARCH_STEP:.3g}",
                 f"wrdata {name}_{index}.txt v(ck)", "destroy all"]
    body.append(".endc")
    spice.run("\n".join(body), folder, name, where)
    found = []
    for index, (band, vctrl) in enumerate(runs):
        time, wave = measure.read_columns(folder / f"{name}_{index}.txt", ["ck"])
        edges = measure.crossings(time, wave["ck"], vdd / 2)
        edges = edges[edges > SEARCH_SETTLE]
        if len(edges) < 4:
            raise BenchError(f"band {band} at vctrl {vctrl:.3f} V gave {len(edges)} ring edges")
        found.append((len(edges) - 1) / (edges[-1] - edges[0]))
    return found


def lock_points(where, folder):
    """For each ratio, the band nearest its frequency at vmid and the vctrl that holds it there.

    One run per ratio at the vctrl that a nominal gain predicts gives the band's own gain by a
    secant from vmid, and the lock point follows from it. The two points lie close together
    near the lock point, so the bend of the tuning curve costs about 1 mV.
    """
    at_vmid = search(where, [(band, corner.VMID) for band in range(corner.BANDS)], folder, "bands")
    chosen = {ratio: min(range(corner.BANDS), key=lambda band: abs(at_vmid[band] - ratio * corner.FREF))
              for ratio in corner.RATIOS}
    steps = {}
    for ratio, band in chosen.items():
        step = math.log(ratio * corner.FREF / at_vmid[band]) / NOMINAL_GAIN
        steps[ratio] = math.copysign(max(abs(step), LEAST_STEP), step)
    found = search(where, [(chosen[ratio], corner.VMID + steps[ratio]) for ratio in chosen], folder, "secant")
    points = {}
    for (ratio, band), frequency in zip(chosen.items(), found):
        gain = measure.gain(at_vmid[band], frequency, corner.VMID, corner.VMID + steps[ratio])
        vlock = corner.VMID + math.log(ratio * corner.FREF / at_vmid[band]) / gain
        if not corner.WINDOW[0] <= vlock <= corner.WINDOW[1]:
            raise BenchError(f"band {band} holds {ratio * corner.FREF / 1e6:g} MHz only at vctrl {vlock:.3f} V")
        points[ratio] = (band, vlock, gain)
    return points


# ============================================================================
# rejection in place
# ============================================================================

def in_place(where, folder, ratio, band, vlock):
    """Ripple on vdd through the source resistance, vctrl on the filter from its lock value.

    The ripple starts with the run, and the regulator's answer to its onset takes about 100 ns
    to die away; a fit from 40 ns read up to 1.4 dB off.
    """
    vdd = where["vdd"]
    name = f"inplace_{ratio}"
    stop = SETTLE + (CYCLES + 0.5) / RIPPLE_FREQ
    body = [
        f"Vsupply supply 0 sin({vdd:g} {RIPPLE:g} {RIPPLE_FREQ:g})",
        f"Rsupply supply vdd {SUPPLY_R:g}",
        "Xlpf vctrl 0 lpf",
        *ring_and_loads(where, band, ratio),
        f".ic v(vctrl)={vlock:.5f} v(xlpf.plate)={vlock:.5f} v(osc)=0",
        ".control",
        f"tran {STEP:.3g} {stop:.4g} 0 {STEP:.3g}",
        f"wrdata {name}.txt v(vdd) v(vreg) v(ck) v(vctrl) i(Vsense) i(Vldo_sense)",
        ".endc",
    ]
    spice.run("\n".join(body), folder, name, where)
    time, wave = measure.read_columns(folder / f"{name}.txt", ["vdd", "vreg", "ck", "vctrl", "iring", "ildo"])
    edges = measure.crossings(time, wave["ck"], vdd / 2)
    edges = edges[edges > SETTLE]
    if len(edges) < 10:
        raise BenchError(f"ratio {ratio}: the ring gave {len(edges)} edges after settling")
    period = float(np.median(np.diff(edges)))
    tones = {}
    for node in ("vdd", "vreg", "vctrl"):
        grid, mean = measure.running_mean(time, wave[node], period, STEP)
        tones[node] = measure.tone(grid, mean, RIPPLE_FREQ, SETTLE, CYCLES)
    window = (time >= SETTLE) & (time <= SETTLE + CYCLES / RIPPLE_FREQ)

    # regulator's own power: what it draws less what it hands the ring
    drawn = wave["vdd"] * wave["ildo"] - wave["vreg"] * wave["iring"]
    return {
        "rejection": measure.rejection_db(tones["vdd"], tones["vreg"]),
        "vctrl_rejection": measure.rejection_db(tones["vdd"], tones["vctrl"]),
        "ring_mhz": (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6,
        "vreg": float(wave["vreg"][window].mean()),
        "iring": float(wave["iring"][window].mean()),
        "vctrl_drift": float(wave["vctrl"][window][-1] - vlock),
        "ldo_power": measure.mean_power(time, drawn, 1.0, SETTLE, SETTLE + CYCLES / RIPPLE_FREQ),
    }


def main():
    parser = argparse.ArgumentParser(description="ring regulator's rejection at each ratio's lock point")
    parser.add_argument("--corner", default="tt", help="outside signoff: the corner to run")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args()
    where = spice.corner(args.corner, args.vdd, args.temp)
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build/run" / f"ldo_inplace_{where['name']}_{where['temp']:g}")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results = {}
        for ratio, (band, vlock, gain) in lock_points(where, folder).items():
            result = in_place(where, folder, ratio, band, vlock)
            results[ratio] = result
            print(f"band_ratio{ratio} = {band}")
            print(f"vlock_v_ratio{ratio} = {vlock:.4g}")
            print(f"k_per_v_ratio{ratio} = {gain:.4g}")
            print(f"ring_mhz_ratio{ratio} = {result['ring_mhz']:.5g}")
            print(f"vreg_v_ratio{ratio} = {result['vreg']:.4g}")
            print(f"iring_ma_ratio{ratio} = {result['iring'] * 1e3:.4g}")
            print(f"ldo_power_mw_ratio{ratio} = {result['ldo_power'] * 1e3:.4g}")
            print(f"vctrl_drift_mv_ratio{ratio} = {result['vctrl_drift'] * 1e3:.3g}")
            print(f"vctrl_rejection_db_ratio{ratio} = {result['vctrl_rejection']:.4g}")
            print(f"rejection_db_ratio{ratio} = {result['rejection']:.4g}")
            print(f"k_psrr_per_v_ratio{ratio} = {gain * 10 ** (result['rejection'] / 20):.4g}")
        print(f"rejection_db = {measure.worst_rejection(result['rejection'] for result in results.values()):.4g}")
    except (spice.SimulationError, measure.MeasureError, BenchError) as error:
        sys.exit(f"bench ldo_inplace failed: {error}")


if __name__ == "__main__":
    main()
