# ============================================================================
# params.py  Parameter files of the loop model
# ============================================================================

import json
import math

BANDS = 8
CODES = 16
EDGES = 4
RATIOS = ("4", "5", "6")
AMPLITUDES = ("0.4", "1.2")


class _Missing:
    pass


# ---- checks of one value ----------------------------------------------------

def _number(value, name, positive=False, nonnegative=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    if nonnegative and value < 0:
        raise ValueError(f"{name} must not be negative, not {value!r}")
    return float(value)


def _numbers(value, name, length=None, positive=False, ascending=False):
    if not isinstance(value, list) or not value:
        raise ValueError(f"{name} must be a list of numbers")
    if length is not None and len(value) != length:
        raise ValueError(f"{name} must hold {length} values, not {len(value)}")
    values = [_number(item, f"{name}[{index}]", positive=positive) for index, item in enumerate(value)]
    if ascending and any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"{name} must rise strictly")
    return values


def _section(parent, key, name, fields, optional=()):
    value = parent.get(key, _Missing) if isinstance(parent, dict) else _Missing
    if value is _Missing:
        raise ValueError(f"missing key {name}")
    if not isinstance(value, dict):
        raise ValueError(f"{name} must be an object")
    for field in fields:
        if field not in value:
            raise ValueError(f"missing key {name}.{field}")
    unknown = set(value) - set(fields) - set(optional)
    if unknown:
        raise ValueError(f"unknown key {name}.{sorted(unknown)[0]}")
    return value


# ---- the schema -------------------------------------------------------------

TOP = ("corner", "vdd", "temp", "crystal_hz", "vmid", "preset_levels_v", "filter", "pump", "pfd",
       "regulator", "ring", "divider", "quad", "detector", "lockdet", "supply")


def validate(params):
    """Check every key of a parameter dict; raise ValueError naming the first bad one."""
    if not isinstance(params, dict):
        raise ValueError("parameters must be a JSON object")
    for key in TOP:
        if key not in params:
            raise ValueError(f"missing key {key}")
    unknown = set(params) - set(TOP) - {"extra"}
    if unknown:
        raise ValueError(f"unknown key {sorted(unknown)[0]}")

    if not isinstance(params["corner"], str) or not params["corner"]:
        raise ValueError("corner must be a name")
    _number(params["vdd"], "vdd", positive=True)
    _number(params["temp"], "temp")
    _number(params["crystal_hz"], "crystal_hz", positive=True)
    vmid = _number(params["vmid"], "vmid", positive=True)
    levels = _numbers(params["preset_levels_v"], "preset_levels_v", 3, positive=True)
    if abs(levels[0] - vmid) > 0.01 or not levels[1] < levels[0] < levels[2]:
        raise ValueError("preset_levels_v must be vmid, vmid - 0.1 V and vmid + 0.1 V, in that order")

    # filter and pump
    loop_filter = _section(params, "filter", "filter", ("r", "c1", "c2"))
    for key in ("r", "c1", "c2"):
        _number(loop_filter[key], f"filter.{key}", positive=True)

    pump = _section(params, "pump", "pump",
                    ("current_a", "mismatch", "charge_code", "charge_error_s", "charge_c", "leak_a"))
    _numbers(pump["current_a"], "pump.current_a", CODES, positive=True)
    _number(pump["mismatch"], "pump.mismatch")
    code = pump["charge_code"]
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"pump.charge_code must be an integer code 0 to {CODES - 1}")
    errors = _numbers(pump["charge_error_s"], "pump.charge_error_s", ascending=True)
    if len(errors) < 3 or errors[0] >= 0 or errors[-1] <= 0:
        raise ValueError("pump.charge_error_s needs three or more points on both sides of zero")
    charges = _numbers(pump["charge_c"], "pump.charge_c", len(errors))
    if charges[0] >= charges[-1]:
        raise ValueError("pump.charge_c must rise from its first to its last point")
    _number(pump["leak_a"], "pump.leak_a")

    pfd = _section(params, "pfd", "pfd", ("reset_s", "ref_delay_s", "fb_delay_s"))
    _number(pfd["reset_s"], "pfd.reset_s", positive=True)
    _number(pfd["ref_delay_s"], "pfd.ref_delay_s", nonnegative=True)
    _number(pfd["fb_delay_s"], "pfd.fb_delay_s", nonnegative=True)

    # regulator and ring
    regulator = _section(params, "regulator", "regulator",
                         ("dc_gain", "offset_v", "f0_hz", "zeta", "start_s", "psrr_20mhz"), ("zero_hz",))
    _number(regulator["dc_gain"], "regulator.dc_gain", positive=True)
    _number(regulator["offset_v"], "regulator.offset_v")
    _number(regulator["f0_hz"], "regulator.f0_hz", positive=True)
    _number(regulator["zeta"], "regulator.zeta", positive=True)
    if regulator.get("zero_hz") is not None:
        _number(regulator["zero_hz"], "regulator.zero_hz", positive=True)
    _number(regulator["start_s"], "regulator.start_s", nonnegative=True)
    psrr = _section(regulator, "psrr_20mhz", "regulator.psrr_20mhz", RATIOS)
    for ratio in RATIOS:
        pair = _numbers(psrr[ratio], f"regulator.psrr_20mhz.{ratio}", 2)
        if pair[0] < 0:
            raise ValueError(f"regulator.psrr_20mhz.{ratio} magnitude is a ratio in V/V, not dB")

    ring = _section(params, "ring", "ring", ("vreg_v", "freq_hz"), ("current_a",))
    grid = _numbers(ring["vreg_v"], "ring.vreg_v", ascending=True)
    if len(grid) < 2:
        raise ValueError("ring.vreg_v needs two or more points")
    for key in ("freq_hz", "current_a"):
        if key not in ring or (key == "current_a" and ring[key] is None):
            continue
        if not isinstance(ring[key], list) or len(ring[key]) != BANDS:
            raise ValueError(f"ring.{key} must hold {BANDS} lists, one per band")
        for band, values in enumerate(ring[key]):
            _numbers(values, f"ring.{key}[{band}]", len(grid), positive=(key == "freq_hz"))

    divider = _section(params, "divider", "divider", ("delay_s", "lsring_delay_s"))
    _number(divider["delay_s"], "divider.delay_s", nonnegative=True)
    _number(divider["lsring_delay_s"], "divider.lsring_delay_s", nonnegative=True)

    # quadrupler
    quad = _section(params, "quad", "quad", AMPLITUDES)
    for amplitude in AMPLITUDES:
        name = f"quad.{amplitude}"
        edges = _section(quad, amplitude, name, ("dt1_s", "fine_step_s", "eps_s", "dcc_step_s",
                                                 "residual_s", "supply_s_per_v"))
        _numbers(edges["dt1_s"], f"{name}.dt1_s", 4, positive=True)
        _number(edges["fine_step_s"], f"{name}.fine_step_s", positive=True)
        _number(edges["eps_s"], f"{name}.eps_s")
        step = _number(edges["dcc_step_s"], f"{name}.dcc_step_s")
        if step == 0:
            raise ValueError(f"{name}.dcc_step_s must not be zero")
        _numbers(edges["residual_s"], f"{name}.residual_s", EDGES)
        _numbers(edges["supply_s_per_v"], f"{name}.supply_s_per_v", EDGES)

    # detector, lockdet, supply
    detector = _section(params, "detector", "detector", ("offset_s", "ofs_step_s", "strobe_delay_s"))
    _number(detector["offset_s"], "detector.offset_s")
    _number(detector["ofs_step_s"], "detector.ofs_step_s")
    strobe = _number(detector["strobe_delay_s"], "detector.strobe_delay_s", positive=True)
    if strobe >= 1 / params["crystal_hz"] / EDGES:
        raise ValueError("detector.strobe_delay_s must fall before a quarter crystal cycle")

    lockdet = _section(params, "lockdet", "lockdet", ("window_s",))
    _number(lockdet["window_s"], "lockdet.window_s", positive=True)

    supply = _section(params, "supply", "supply", ("f_hz", "pp_v", "lsref_s_per_v", "pfd_s_per_v",
                                                   "lsring_s_per_v", "div_s_per_v", "obuf_s_per_v"))
    _number(supply["f_hz"], "supply.f_hz", positive=True)
    _number(supply["pp_v"], "supply.pp_v", nonnegative=True)
    for key in ("lsref_s_per_v", "pfd_s_per_v", "lsring_s_per_v", "div_s_per_v", "obuf_s_per_v"):
        _number(supply[key], f"supply.{key}")

    if "extra" in params and not isinstance(params["extra"], dict):
        raise ValueError("extra must be an object")
    return params


def load(path):
    """Read and check a parameter file."""
    with open(path) as stream:
        text = stream.read()
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    try:
        return validate(params)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
