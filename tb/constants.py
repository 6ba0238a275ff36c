#!/usr/bin/env python3
# ============================================================================
# constants.py  dubra_ctrl design constants from a parameter file
# ============================================================================
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/dubra_ctrl.sv"

CROSSOVER_HZ = 7e6
COUNT_CYCLES = 64
SLOPE_SPAN_S = 5e-12


# ---- derivations ------------------------------------------------------------

def interpolate(xs, ys, x):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"{x!r} lies outside the charge curve")


def charge_slope(params, span_s=SLOPE_SPAN_S):
    """Charge per second of phase error (A) at the pump's charge code, from the
    measured curve at plus and minus span_s, as the model's analysis takes it."""
    pump = params["pump"]
    errors, charges = pump["charge_error_s"], pump["charge_c"]
    if any(b <= a for a, b in zip(errors, errors[1:])):
        raise ValueError("the pump's charge errors must rise")
    slope = (interpolate(errors, charges, span_s) - interpolate(errors, charges, -span_s)) / (2 * span_s)
    if slope <= 0:
        raise ValueError("the pump's charge slope is not positive")
    return slope


def level_step(params):
    low, high = params["preset_levels_v"][1], params["preset_levels_v"][2]
    if high <= low:
        raise ValueError("preset level 10 must lie above level 01")
    return high - low


def pump_gain(params, crossover_hz=CROSSOVER_HZ):
    """PUMP_GAIN such that code + 1 = PUMP_GAIN / D puts the crossover at crossover_hz."""
    slope = charge_slope(params)
    code = params["pump"]["charge_code"]
    r = params["filter"]["r"]
    fxtal = params["crystal_hz"]
    return 2 * math.pi * crossover_hz * COUNT_CYCLES * level_step(params) * (code + 1) / (
        r * fxtal * slope)


def coarse_step(params):
    """Mean coarse step of dly in fine codes, over coarse codes and both amplitudes."""
    steps = []
    for amplitude, quad in params["quad"].items():
        dt1, fine = quad["dt1_s"], quad["fine_step_s"]
        if len(dt1) != 4 or fine <= 0:
            raise ValueError(f"quad {amplitude}: dt1_s needs four values and fine_step_s must be positive")
        for low, high in zip(dt1, dt1[1:]):
            if high <= low:
                raise ValueError(f"quad {amplitude}: dt1_s must rise with the coarse code")
            steps.append((high - low) / fine)
    if any(step >= 255 for step in steps):
        raise ValueError("a coarse step exceeds the fine range, so the ranges do not overlap")
    return sum(steps) / len(steps)


def dcc_to_fine(params):
    """Fine codes of dly that move ΔT1 as far as one dcc code moves ε, mean over both
    amplitudes, with its sign."""
    ratios = []
    for amplitude, quad in params["quad"].items():
        if quad["fine_step_s"] == 0:
            raise ValueError(f"quad {amplitude}: fine_step_s is zero")
        ratios.append(quad["dcc_step_s"] / quad["fine_step_s"])
    return sum(ratios) / len(ratios)


def senses(params):
    """Code step for a positive pattern, per trim."""
    def one_sign(values, name):
        signs = {1 if v > 0 else -1 for v in values if v != 0}
        if len(signs) != 1:
            raise ValueError(f"{name} has no single sign across the parameter file")
        return signs.pop()
    quads = params["quad"].values()
    return {"DCC_SENSE": one_sign([q["dcc_step_s"] for q in quads], "dcc_step_s"),
            "DLY_SENSE": -one_sign([q["fine_step_s"] for q in quads], "fine_step_s"),
            "OFS_SENSE": one_sign([params["detector"]["ofs_step_s"]], "ofs_step_s")}


def settle_cycles(params):
    """5 R C1 in strobe cycles, at the parameter file's own R and C1."""
    return 5 * params["filter"]["r"] * params["filter"]["c1"] * params["crystal_hz"]


def derived(params):
    values = {"PUMP_GAIN": round(pump_gain(params)), "COARSE_STEP": round(coarse_step(params)),
              "DCC_TO_FINE_Q4": round(16 * dcc_to_fine(params))}
    values.update(senses(params))
    return values


# ---- the RTL ----------------------------------------------------------------

def rtl_constants(path=RTL):
    text = Path(path).read_text()
    found = {}
    for name, value in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(-?\d+)\s*;", text):
        found[name] = int(value)
    return found


def compare(params, path=RTL):
    rtl = rtl_constants(path)
    problems = []
    for name, value in derived(params).items():
        if name not in rtl:
            problems.append(f"{name} is not a localparam of {Path(path).name}")
        elif rtl[name] != value:
            problems.append(f"{name} is {rtl[name]} in the RTL, {value} from the parameters")
    settle = settle_cycles(params)
    if rtl.get("SETTLE_CYCLES", 0) < settle:
        problems.append(f"SETTLE_CYCLES {rtl.get('SETTLE_CYCLES')} is below 5 R C1 = {settle:.1f} cycles")
    return problems


def main():
    parser = argparse.ArgumentParser(description="dubra_ctrl design constants against a parameter file")
    parser.add_argument("--params", required=True)
    args = parser.parse_args()
    sys.path.insert(0, str(ROOT))
    from model import params as model_params
    params = model_params.load(args.params)

    print(f"charge_slope_ua = {charge_slope(params) * 1e6:.3f}")
    print(f"level_step_v = {level_step(params):.4f}")
    print(f"pump_gain = {pump_gain(params):.1f}")
    print(f"coarse_step_codes = {coarse_step(params):.2f}")
    print(f"dcc_to_fine_codes = {dcc_to_fine(params):.3f}")
    print(f"settle_cycles = {settle_cycles(params):.1f}")
    for name, value in senses(params).items():
        print(f"{name.lower()} = {value}")
    problems = compare(params)
    for problem in problems:
        print(f"mismatch: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
