#!/usr/bin/env python3
# ============================================================================
# model_params_tt.py  Writes the model's test parameters at tt
# ============================================================================
"""Writes model_params_tt.json beside this file: python3 tests/cases/model_params_tt.py"""

import json
import math
from pathlib import Path

PS, NS = 1e-12, 1e-9
VMID = 1.15
OFFSET = 0.007
ICP = [4e-6 * (code + 1) for code in range(16)]
CHARGE_CODE = 5
MISMATCH = 0.03
RESET = 200 * PS

# ---- ring: bands with 1/f linear in the bank code, K falling with vreg_r ---
# Band 0 runs at 2.16 GHz at vmid and band 3 gives 960 MHz at vctrl 1.157 V.
PIVOT = VMID + OFFSET
GRID = [round(0.70 + 0.01 * i, 2) for i in range(71)]
CURVATURE = -5.0
LOCK_ABOVE_VMID = 0.007
F_BAND0 = 2.16e9
F_BAND3 = 960e6 / math.exp(2.056 * LOCK_ABOVE_VMID + 0.5 * CURVATURE * LOCK_ABOVE_VMID ** 2)
STEP = (1 / F_BAND3 - 1 / F_BAND0) / 3


def band_frequencies(band):
    at_pivot = 1 / (1 / F_BAND0 + band * STEP)
    gain = 2.065 - 0.003 * band
    return [at_pivot * math.exp(gain * (v - PIVOT) + 0.5 * CURVATURE * (v - PIVOT) ** 2) for v in GRID]


# ---- PFD and pump: 1.38 Icp within 20 ps, 1.0 Icp beyond -------------------
ERRORS_PS = [-800, -400, -100, -20, -10, -5, 0, 5, 10, 20, 100, 400, 800]


def charge(error_ps):
    error = error_ps * PS
    near = min(abs(error), 20 * PS)
    shape = math.copysign(1.38 * near + 1.0 * (abs(error) - near), error)
    side = 1 + math.copysign(MISMATCH / 2, error) if error else 1
    return ICP[CHARGE_CODE] * (shape * side + MISMATCH * RESET)


def quad(residual_ps, supply_ps_per_v):
    return {
        "dt1_s": [3.7 * NS, 4.7 * NS, 5.7 * NS, 6.7 * NS],
        "fine_step_s": 8.9 * PS,
        "eps_s": -133 * PS,
        "dcc_step_s": 7 * PS,
        "residual_s": [value * PS for value in residual_ps],
        "supply_s_per_v": [value * PS for value in supply_ps_per_v],
    }


PARAMS = {
    "corner": "tt",
    "vdd": 1.8,
    "temp": 25.0,
    "crystal_hz": 40e6,
    "vmid": VMID,
    "preset_levels_v": [VMID, VMID - 0.1, VMID + 0.1],
    "filter": {"r": 3.8e3, "c1": 48e-12, "c2": 0.75e-12},
    "pump": {
        "current_a": ICP,
        "mismatch": MISMATCH,
        "charge_code": CHARGE_CODE,
        "charge_error_s": [value * PS for value in ERRORS_PS],
        "charge_c": [charge(value) for value in ERRORS_PS],
        "leak_a": 1e-9,
    },
    "pfd": {"reset_s": RESET, "ref_delay_s": 150 * PS, "fb_delay_s": 150 * PS},
    "regulator": {
        "dc_gain": 1.0,
        "offset_v": OFFSET,
        "f0_hz": 75e6,
        "zeta": 0.6,
        "zero_hz": None,
        "start_s": 150 * NS,
        "psrr_20mhz": {ratio: [0.01, 90.0] for ratio in ("4", "5", "6")},
    },
    "ring": {"vreg_v": GRID, "freq_hz": [band_frequencies(band) for band in range(8)]},
    "divider": {"delay_s": 250 * PS, "lsring_delay_s": 100 * PS},
    "quad": {
        "0.4": quad([3.0, -4.5, 2.5, -1.0], [100, 100, -100, -100]),
        "1.2": quad([2.0, -3.0, 1.5, -0.5], [33, 33, -33, -33]),
    },
    "detector": {"offset_s": 10 * PS, "ofs_step_s": 4 * PS, "strobe_delay_s": 3.125 * NS},
    "lockdet": {"window_s": 300 * PS},
    "supply": {
        "f_hz": 20e6,
        "pp_v": 0.05,
        "lsref_s_per_v": -40 * PS,
        "pfd_s_per_v": -30 * PS,
        "lsring_s_per_v": -40 * PS,
        "div_s_per_v": -60 * PS,
        "obuf_s_per_v": -50 * PS,
    },
    "extra": {
        "generator": "tests/cases/model_params_tt.py",
        "source": "the first loop's figures at tt (K, bands, R, C1, C2, Icp, PFD and pump slope, reset width, "
                  "vctrl at 960 MHz, regulator offset); the rest from the architecture's nominal values",
        "unmeasured": [
            "pump.mismatch", "pump.leak_a", "pfd.ref_delay_s", "pfd.fb_delay_s", "regulator.f0_hz",
            "regulator.zeta", "regulator.start_s", "regulator.psrr_20mhz", "ring.freq_hz", "divider.delay_s",
            "divider.lsring_delay_s", "quad", "detector", "lockdet.window_s", "supply",
        ],
    },
}


if __name__ == "__main__":
    path = Path(__file__).with_suffix(".json")
    path.write_text(json.dumps(PARAMS, indent=1) + "\n")
    print(f"wrote {path}")
