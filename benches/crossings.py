#!/usr/bin/env python3
# ============================================================================
# crossings.py  Block decks at the crossings of the specification's ranges
# ============================================================================

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402

ROOT = spice.ROOT
SOURCE = ROOT / "signoff/dubra.toml"
LIMITS = ROOT / "signoff/dubra.limits.toml"
WORK = ROOT / "build/crossings"
CONFIG = WORK / "crossings.toml"
RUNS = WORK / "runs"
TABLE = ROOT / "doc/crossings.md"


class CrossingError(RuntimeError):
    pass


# ============================================================================
# Corners
# ============================================================================

CROSSINGS = {
    "ss_cold":    {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot_low": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low",  "cap": "low"},
    "ss_rc_low":  {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low",  "cap": "low"},
    "ff_rc_high": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
}

# The divider's top speed is checked at 1.71 V and both temperature ends of each process,
# with the passives of that process corner. Two of these points are crossings.
TOP_POINTS = {
    "tt_cold":    {"process": "tt", "vdd": 1.71, "temp": -40, "res": "typ",  "cap": "typ"},
    "tt_hot":     {"process": "tt", "vdd": 1.71, "temp": 125, "res": "typ",  "cap": "typ"},
    "ss_cold":    CROSSINGS["ss_cold"],
    "ss_hot":     {"process": "ss", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"},
    "ff_cold":    {"process": "ff", "vdd": 1.71, "temp": -40, "res": "low",  "cap": "low"},
    "ff_hot_low": CROSSINGS["ff_hot_low"],
}

DECKS = ["bias", "ldo", "sqbuf", "dcc", "lsref", "dbl1", "dbl2", "pfd", "cp", "cp_preset", "pump_start",
         "ring_start", "vctrl_start", "div", "obuf", "bbpd", "lockdet", "ring"]
RING_TOP = {"name": "ring_top", "command": "python3 benches/corner.py ring_top",
            "cell": ["ring", "lsring", "ldo", "bias", "div", "obuf"]}


# ============================================================================
# Rows and budgets
# ============================================================================

@dataclass(frozen=True)
class Budget:
    figure: str                 # a regular expression over the figure's whole name
    low: float = None
    high: float = None
    source: str = ""
    hot_only: bool = False      # held only at 125 C
    pending: str = ""           # the row of signoff/pending that already lists a miss of it

    def holds(self, name, where):
        return re.fullmatch(self.figure, name) is not None and (not self.hot_only or where["temp"] >= 125)

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g}" if self.low == self.high else f"{self.low:g} to {self.high:g}"
        return f"≥ {self.low:g}" if self.low is not None else f"≤ {self.high:g}"


RING_LOADS = "(light|heavy|bottom|top)_(cold|hot)"
WORKS = "sentinel"

BUDGETS = {
    "bias": [
        Budget("vref_q_v", 1.33, 1.47, "A3 bias, vref_q 1.40 V ± 5 %"),
        Budget("bias_settle_us", None, 2, "A3 bias, start within 2 µs of a 10 µs ramp"),
        Budget("bias_enable_us", None, 2, "A3 bias, start within 2 µs"),
    ],
    "ldo": [
        Budget(f"bw_mhz_{RING_LOADS}", 75, None, "A3 ldo, bandwidth 0.2 to 2 mA"),
        Budget(f"pm_deg_{RING_LOADS}", 60, None, "A3 ldo, own phase margin"),
        Budget("vreg_q_v_(cold|hot)", 1.33, 1.47, "A3 ldo, quadrupler copy 1.40 V ± 5 %"),
        Budget("vref_q_v_(cold|hot)", 1.33, 1.47, "A3 bias, vref_q 1.40 V ± 5 %"),
        Budget("psrr_quad(_light)?_20mhz_db_(cold|hot)", None, -40, "A3 ldo, quadrupler copy PSRR",
               pending="budget-ldo-quad-psrr"),
    ],
    "sqbuf": [
        Budget("duty_err_(small|large)_ps", -200, 200, "A3 sqbuf, duty error before trim"),
    ],
    "dcc": [
        Budget("range_(below|above)_ps", 300, None, "A3 dcc, range ±300 ps"),
        Budget("step_max_ps", None, 10, "A3 dcc, step"),
        Budget("monotonic", 1, 1, "A3 dcc, monotonic"),
    ],
    "dbl1": [
        Budget("dt1_max_ns", 6.25, 9, "A3 dbl1, reaches 6.25 ns, below 9 ns"),
        Budget("dly_(fine_step|step_top|step_segment|step_bit4)_ps", None, 10, "A3 dbl1, fine step"),
        Budget("dly_overlap_ns", 0, None, "A3 dbl1, coarse step inside the fine range"),
        Budget("(missequenced|unmeasured|reversals)", 0, 0, WORKS),
    ],
    "dbl2": [
        Budget("width_(rise|fall|min|max)_ns", 1.0, 2.5, "A3 dbl2, pulse 1.0 to 2.5 ns"),
    ],
    "pfd": [
        Budget("reset_width_(up|dn)_ps", 150, 300, "A3 pfd, reset delay"),
        Budget("path_skew_ps", None, 10, "A3 pfd, ref and fb paths match"),
        Budget("pump_linearity_pct", None, 5, "A3 cp, charge linear ±5 to ±400 ps"),
        Budget("charge_offset_ps", None, 25, "A8 static phase error, PFD skew and charge sharing",
               pending="budget-pfd-offset"),
    ],
    "cp": [
        Budget("mismatch_pct", None, 3, "A3 cp, up and down match"),
        Budget("leak_na", None, 1, "A3 cp, leakage at 125 °C", hot_only=True),
        Budget("preset_source_ma", 0.5, None, "A3 cp, preset buffer sources 0.5 mA"),
    ],
    "cp_preset": [
        Budget("preset_level_error_mv", None, 10, "row preset_level_error", pending="dubra:spec:preset_level_error"),
        Budget("(preset|lvl)_settle_ratio", None, 1, "R2, preset settles within 5 R C1"),
    ],
    "ring_start": [
        Budget("ring_start_ns_(cold|hot)", 0, 150, "row ring_start"),
        Budget("band_(cold|hot)", 0, None, WORKS),
    ],
    "div": [
        Budget("period_errors_n[456]", 0, 0, "A3 div, divides by 4, 5 and 6"),
        Budget("hop_errors", 0, 0, "A3 div, ratio change on fb and hold on 11"),
        Budget("duty_40_60_failures_1500mhz", 0, 0, "A3 div, ck duty 40 and 60 %"),
    ],
    "obuf": [
        Budget("out_duty_pct", 45, 55, "A3 obuf, duty 50 ± 5 %"),
    ],
    "bbpd": [
        Budget("ofs_range_(low|high)_ps", 250, None, "A3 bbpd, ofs range ±250 ps", pending="budget-bbpd-ofs"),
        Budget("ofs_step_(mean|63|64)_ps", 0, 4, "A3 bbpd, ofs step, each one forward", pending="budget-bbpd-ofs"),
        Budget("margin_(mid|early|late)_ns", 0, None, "A3 bbpd, strobe between edges 1 and 2"),
        Budget("order_ok", 1, 1, "A3 bbpd, word order"),
        Budget("count_step_lock", 4, 4, "A3 bbpd, four fb edges a crystal cycle"),
        Budget("ofs_brackets", 5, 5, WORKS),
    ],
    "lockdet": [
        Budget("window_(lag|lead)_ps", 250, 400, "rows lockdet_window_lag and _lead"),
        Budget("reset_width_(up|dn)_ps", 150, 300, "A3 pfd, reset delay, lockdet on it"),
        Budget("win_(before_miss|after_clean)", 0.9, None, "A3 lockdet, win high"),
        Budget("win_after_miss", None, 0.1, "A3 lockdet, win low after a miss"),
    ],
    "ring": [
        Budget("band_margin_pct", 5, None, "row band_margin"),
    ],
    "ring_top": [
        Budget("ring_top_fb_errors", 0, 0, "A3 div, in place at ratio 6"),
        Budget("band0_vmid_fb_errors", 0, 0, "A3 div, band search counts band 0 at vmid"),
    ],
    "div_top": [
        Budget("top_errors_n[456]", 0, 0, "A3 div, works to the top of the highest band"),
    ],
}

# Differences of two figures at the same corner: the shortest ΔT1 against strobe's delay after
# edge 1 (L10), and the regulator's output error at the window's top against the bottom's, both at
# 2 mA. The second is its loss of headroom, which the plain errors hide under the follower's offset.
DERIVED = [
    ("dbl1_dt1_min_after_strobe_ns", ("dbl1", "dt1_min_ns"), ("bbpd", "strobe_after_edge1_ns"),
     Budget("dbl1_dt1_min_after_strobe_ns", 0.5, None, "A3 dbl1, shortest ΔT1 0.5 ns past strobe")),
    ("ldo_reach_loss_mv_cold", ("ldo", "reach_error_mv_cold"), ("ldo", "floor_error_mv_cold"),
     Budget("ldo_reach_loss_mv_cold", -10, None, "A3 ldo, reaches 1.35 V")),
    ("ldo_reach_loss_mv_hot", ("ldo", "reach_error_mv_hot"), ("ldo", "floor_error_mv_hot"),
     Budget("ldo_reach_loss_mv_hot", -10, None, "A3 ldo, reaches 1.35 V")),
]

SOURCES = [
    ("A3 NAME", "DUBRA architecture, section 3, the block's function and budget"),
    ("A8", "DUBRA architecture, section 8, the shares of the static phase error"),
    ("row NAME", "a row of the sign-off configuration (the specification's or the project's own)"),
    ("R2", "DUBRA design review of the plan, finding R2"),
    ("sentinel", "a count or code that the deck prints to show that its own measurement ran"),
]


# ============================================================================
# Configuration
# ============================================================================

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise CrossingError(f"no TOML form for {value!r}")


def configuration(source=SOURCE, limits=LIMITS):
    """The sign-off configuration of the crossings: the project's library, models, spice, drawn
    cells and benches, with the crossings and the top-speed points as its corners, and no rows."""
    project = tomllib.loads(Path(source).read_text())
    locked = tomllib.loads(Path(limits).read_text())
    benches = {bench["name"]: bench for bench in project["bench"]}
    missing = [name for name in DECKS if name not in benches]
    if missing:
        raise CrossingError(f"{source} lists no bench {', '.join(missing)}")
    lines = ["# Generated by benches/crossings.py from signoff/dubra.toml; not a CI configuration.",
             f"kind = {toml_value(locked['kind'])}", f"kit = {toml_value(locked['kit'])}", ""]
    for table in ("library", "models", "spice"):
        lines.append(f"[{table}]")
        lines += [f"{key} = {toml_value(value)}" for key, value in project[table].items()]
        lines.append("")
    for name, where in {**CROSSINGS, **TOP_POINTS}.items():
        lines += ["[[corner]]", f"name = {toml_value(name)}"]
        lines += [f"{key} = {toml_value(where[key])}" for key in ("process", "vdd", "temp")]
        if where["res"] != "typ":
            lines += [f"res = {toml_value(where['res'])}", f"cap = {toml_value(where['cap'])}"]
        lines.append("")
    # A drawn cell's entry carries its layout, so the runs simulate whatever netlist signoff
    # makes of it, as the PLL configuration's own runs do.
    for entry in project.get("cell", []):
        lines.append("[[cell]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in entry.items()]
        lines.append("")
    for bench in [benches[name] for name in DECKS] + [RING_TOP]:
        lines.append("[[bench]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in bench.items()]
        lines.append("")
    return "\n".join(lines)


# ============================================================================
# Reading a run
# ============================================================================

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def figures(text):
    """{name: [values]} of the 'name = number' lines of a log, in the order first printed. A
    value that is not a number, and a measure that ngspice reports as failed, give None."""
    found = {}
    for name, word in VALUE.findall(text):
        name = name.lower()
        number = float(word) if NUMBER.fullmatch(word) else None
        found.setdefault(name, []).append(number if number is None or math.isfinite(number) else None)
    for name in spice.failed(text):
        found.setdefault(name, []).append(None)
    return found


def summary(text, bench, corner):
    """The figures of signoff's line for one run, as {name: (least, greatest)}; the names that
    the line leaves out under 'and N more' are absent."""
    found = re.search(rf"^{re.escape(bench)} {re.escape(corner)}(?: [^:\n]*)?: (.*)$", text, re.M)
    if not found:
        raise CrossingError(f"signoff printed no line for {bench} at {corner}")
    items = {}
    for item in re.sub(r",? and \d+ more$", "", found.group(1)).split(", "):
        name, _, value = item.partition("=")
        parts = value.split("..")
        if not name or not all(NUMBER.fullmatch(part) for part in parts) or len(parts) > 2:
            raise CrossingError(f"signoff's line for {bench} at {corner} has an unreadable item '{item}'")
        items[name.lower()] = (float(parts[0]), float(parts[-1]))
    return items


def agree(found, printed):
    """Names whose values in the log do not span what signoff printed for them."""
    wrong = []
    for name, (least, greatest) in printed.items():
        values = [value for value in found.get(name, []) if value is not None]
        if not values or not (math.isclose(min(values), least, rel_tol=1e-3, abs_tol=1e-15)
                              and math.isclose(max(values), greatest, rel_tol=1e-3, abs_tol=1e-15)):
            wrong.append(name)
    return wrong


def reached(folder, where):
    """What of the corner is missing from a run folder's header and log; empty when all of it
    reached the simulation."""
    header = "".join(path.read_text(errors="replace") for path in sorted(folder.glob("*"))
                     if path.name in ("run.sp", "header.spice"))
    logs = "".join(path.read_text(errors="replace") for path in sorted(folder.glob("*.log")))
    rescap = "typical" if where["res"] == "typ" else where["res"], "typical" if where["cap"] == "typ" else where["cap"]
    problems = []
    if not header:
        return ["no header in the run folder"]
    if not re.search(rf"/corners/{where['process']}\.spice\s*$", header, re.M):
        problems.append(f"process {where['process']}")
    if not re.search(rf"/rescap/res_{rescap[0]}__cap_{rescap[1]}\.spice\s*$", header, re.M):
        problems.append(f"res {where['res']} and cap {where['cap']}")
    # signoff repeats the corner's parameters after the deck, so every copy must agree.
    temps = {float(value) for value in re.findall(r"^\.temp\s+(\S+)", header, re.M)}
    if temps != {float(where["temp"])}:
        problems.append(f"temperature {where['temp']} in the header")
    supplies = {float(value) for value in re.findall(r"^\.param vdd\s*=\s*(\S+)", header, re.M)}
    if supplies != {float(where["vdd"])}:
        problems.append(f"supply {where['vdd']}")
    analysed = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", logs)}
    if float(where["temp"]) not in analysed:
        problems.append(f"temperature {where['temp']} in the log")
    return problems


# ============================================================================
# Judging
# ============================================================================

@dataclass
class Row:
    name: str
    values: list
    budget: Budget = None
    status: str = "printed"


@dataclass
class Result:
    bench: str
    corner: str
    status: str
    rows: list
    reason: str = ""
    cpu: float = None
    commit: str = ""


def judge(budget, values):
    """pass, miss, or failed where a value is missing or unreadable. Every printed value is held."""
    if not values or any(value is None for value in values):
        return "failed"
    low = budget.low if budget.low is not None else -math.inf
    high = budget.high if budget.high is not None else math.inf
    return "pass" if low <= min(values) and max(values) <= high else "miss"


def rows_of(bench, found, where):
    """Every printed figure with the budget it is held to, and each budgeted figure that was not
    printed as a failed row."""
    budgets = BUDGETS.get(bench, [])
    rows = []
    for name, values in found.items():
        budget = next((budget for budget in budgets if budget.holds(name, where)), None)
        rows.append(Row(name, values, budget, judge(budget, values) if budget else "printed"))
    for budget in budgets:
        if not budget.hot_only or where["temp"] >= 125:
            if not any(re.fullmatch(budget.figure, row.name) for row in rows):
                rows.append(Row(budget.figure, [], budget, "failed"))
    return rows


def verdict(rows):
    states = {row.status for row in rows}
    if states & {"failed", "failed to run"}:
        return "failed to run"
    return "miss" if "miss" in states else "pass"


def collect(folder, bench, corner, where, label=None):
    """The result of one kept run: its figures judged, or why it failed to run."""
    label = label or bench
    try:
        record = json.loads((folder / "run.json").read_text())
        output = (folder / "sim.txt").read_text(errors="replace")
    except (OSError, ValueError):
        return Result(label, corner, "failed to run", [], "not run")
    try:
        found = run_figures(folder, bench, corner, where, record, output)
    except CrossingError as error:
        return Result(label, corner, "failed to run", [], str(error), record["cpu"], record.get("commit", ""))
    rows = rows_of(label, found, where)
    return Result(label, corner, verdict(rows), rows, "", record["cpu"], record.get("commit", ""))


def run_figures(folder, bench, corner, where, record, output):
    """The figures of a run that signoff completed at the right corner."""
    if record["returncode"] != 0:
        line = next((line for line in output.splitlines() if line.startswith(f"{bench} ")), output.strip()[-300:])
        raise CrossingError(f"signoff exit {record['returncode']}: {line}")
    runs = sorted(path for path in (folder / "spec" / bench).glob(f"{corner}*") if path.is_dir())
    if len(runs) != 1:
        raise CrossingError(f"expected one run folder for {bench} at {corner}, found {len(runs)}")
    problems = reached(runs[0], where)
    if problems:
        raise CrossingError("the corner did not reach the run: " + ", ".join(problems))
    log = runs[0] / ("command.log" if (runs[0] / "command.log").exists() else "run.log")
    if not log.exists():
        raise CrossingError(f"no {log.name} in {runs[0]}")
    found = figures(log.read_text(errors="replace"))
    wrong = agree(found, summary(output, bench, corner))
    if wrong:
        raise CrossingError(f"the log and signoff's line differ on {', '.join(wrong)}")
    return found


def derived(results):
    """Rows computed from two decks at the same corner."""
    rows = []
    for name, (bench_a, figure_a), (bench_b, figure_b), budget in DERIVED:
        values = []
        first, second = results.get(bench_a), results.get(bench_b)
        if first and second and first.status != "failed to run" and second.status != "failed to run":
            a = next((row.values for row in first.rows if row.name == figure_a), [])
            b = next((row.values for row in second.rows if row.name == figure_b), [])
            if len(a) == 1 and len(b) == 1 and None not in (a[0], b[0]):
                values = [a[0] - b[0]]
        rows.append(Row(name, values, budget, judge(budget, values)))
    return rows


# ============================================================================
# Running
# ============================================================================

def simulate(folder, bench, corner, parameters=None, jobs=1):
    """One signoff sim run kept in folder, with its exit code and CPU time."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner,
               "--out", str(folder.relative_to(ROOT)), "-j", str(jobs)]
    for name, value in (parameters or {}).items():
        command += ["--at", f"{name}={value:.6g}"]
    output = WORK / "sim" / f"{folder.relative_to(RUNS).as_posix().replace('/', '_')}.txt"
    output.parent.mkdir(parents=True, exist_ok=True)
    made_on = commit()
    with open(output, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU time, with every process that it waited for.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    (folder / "sim.txt").write_text(output.read_text())
    record = {"command": " ".join(command), "returncode": process.returncode,
              "cpu": usage.ru_utime + usage.ru_stime, "commit": made_on}
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def deck_task(bench, corner):
    simulate(RUNS / bench / corner, bench, corner)


def top_task(corner):
    """The ring's top at one point, then the div deck with ck at that frequency."""
    simulate(RUNS / "ring_top" / corner, "ring_top", corner)
    ring = collect(RUNS / "ring_top" / corner, "ring_top", corner, TOP_POINTS[corner])
    values = next((row.values for row in ring.rows if row.name == "ring_top_mhz"), [])
    if ring.status == "failed to run" or len(values) != 1 or values[0] is None:
        return
    simulate(RUNS / "div_top" / corner, "div", corner, {"ftop": values[0] * 1e6})


def run_all(jobs, only=None):
    WORK.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(configuration())
    tasks = []
    if not only or "div_top" in only:
        tasks += [(top_task, (corner,)) for corner in TOP_POINTS]
    tasks += [(deck_task, (bench, corner)) for bench in DECKS for corner in CROSSINGS if not only or bench in only]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(task, *args) for task, args in tasks]:
            future.result()


def results_all():
    decks = {(bench, corner): collect(RUNS / bench / corner, bench, corner, where)
             for bench in DECKS for corner, where in CROSSINGS.items()}
    for corner in CROSSINGS:
        rows = derived({bench: decks[(bench, corner)] for bench in DECKS})
        decks[("derived", corner)] = Result("derived", corner, verdict(rows), rows)
    top = {}
    for corner, where in TOP_POINTS.items():
        top[("ring_top", corner)] = collect(RUNS / "ring_top" / corner, "ring_top", corner, where)
        top[("div_top", corner)] = collect(RUNS / "div_top" / corner, "div", corner, where, "div_top")
    return decks, top


# ============================================================================
# Table
# ============================================================================

def number(value):
    if value is None:
        return "unreadable"
    return f"{value:.4g}" if abs(value) < 1e5 else f"{value:.3e}"


def shown(row):
    if not row.values:
        return "missing"
    least = min((value for value in row.values if value is not None), default=None)
    greatest = max((value for value in row.values if value is not None), default=None)
    text = number(least) if number(least) == number(greatest) else f"{number(least)} to {number(greatest)}"
    if None in row.values:
        text += ", unreadable"
    return text + {"miss": ", **miss**", "failed": ", **failed**"}.get(row.status, "")


def cell(result, name):
    return next((shown(row) for row in result.rows if row.name == name), "")


def cpu_text(seconds):
    return "" if seconds is None else f"{seconds:.0f}"


def render(decks, top, meta):
    corners = list(CROSSINGS)
    out = ["<!-- Generated by benches/crossings.py (make crossings); edit the script, not this file. -->",
           "# DUBRA block decks at the crossings", "",
           "Each block deck of the sign-off configuration runs once at each crossing of the specification's",
           "ranges, and the divider runs at the top of the ring's highest band. This datasheet is written by",
           "`make crossings` (benches/crossings.py) from the runs it keeps under build/crossings/, and every",
           "figure is from the schematic, with the drawn ring taken from its extraction. " + provenance(list(decks.values()) + list(top.values())), ""]

    out += ["## 1. Corners", "", "The crossings are listed below.", "",
            "| Name | Process | Supply | Temperature | Resistors and capacitors |",
            "|------|---------|--------|-------------|--------------------------|"]
    out += [f"| {name} | {where['process']} | {where['vdd']} V | {where['temp']} °C | {where['res']} |"
            for name, where in CROSSINGS.items()]
    out += ["", "Each run's folder is checked for the process, passives, supply and temperature in its header",
            "and for the temperature in ngspice's log. The ldo and ring_start decks run both temperature ends",
            "themselves at every corner, so their figures carry the end in their names.", ""]

    out += ["## 2. Results", "", "The verdict and CPU time (s) of each deck at each crossing are listed below. A deck that",
            "errors, times out, or leaves a held figure unprinted has failed to run.", "",
            "| Deck | " + " | ".join(corners) + " | CPU (s) |", "|---" * (len(corners) + 2) + "|"]
    for bench in DECKS + ["derived"]:
        cells = [decks[(bench, corner)] for corner in corners]
        total = sum(result.cpu or 0 for result in cells)
        out.append(f"| {bench} | " + " | ".join(
            result.status + (f" ({cpu_text(result.cpu)})" if result.cpu is not None else "") for result in cells)
            + f" | {total:.0f} |")
    out.append("")

    out += ["## 3. Misses and failures", "", "Every held figure that missed or failed, and every deck that failed to run, is listed below.",
            "Where signoff/pending already lists the budget as unmet, its row is named.", "",
            "| Deck | Crossing | Figure | Value | Held to | Source | Pending row |", "|---|---|---|---|---|---|---|"]
    listed = 0
    for result in list(decks.values()) + list(top.values()):
        if result.status == "failed to run":
            out.append(f"| {result.bench} | {result.corner} | | failed to run | | {result.reason} | |")
            listed += 1
        for row in result.rows:
            if row.status in ("miss", "failed"):
                out.append(f"| {result.bench} | {result.corner} | {row.name} | {shown(row)} | "
                           f"{row.budget.limit()} | {row.budget.source} | {row.budget.pending} |")
                listed += 1
    if not listed:
        out.append("| none | | | | | | |")
    out.append("")

    out += ["## 4. Divider at the top of the ring's highest band", "",
            "The top is band 0 with vctrl at the window's top of 1.35 V, on the ring regulator from 1.71 V, with",
            "lsring loaded by div and obuf (`python3 benches/corner.py ring_top` under signoff). Band 0 is also run",
            "at vmid, where band search counts it. Each of the two points goes on for eight fb periods of the",
            "divider in place at ratio 6. The div deck then runs with ck at the top (its parameter ftop) at 40, 50",
            "and 60 % duty for each ratio. The results are listed below.", "",
            "| Point | Process | Temperature | Ring top (MHz) | vreg_r (V) | In place, wrong fb periods of 8 "
            "| div deck, failed duties n = 4, 5, 6 | Band 0 at vmid (MHz) | In place at vmid, wrong of 8 "
            "| Verdict | CPU (s) |", "|---" * 11 + "|"]
    for corner, where in TOP_POINTS.items():
        ring, div = top[("ring_top", corner)], top[("div_top", corner)]
        state = verdict([Row("", [], None, status) for status in (ring.status, div.status)])
        out.append(f"| {corner} | {where['process']} | {where['temp']} °C | {cell(ring, 'ring_top_mhz')} | "
                   f"{cell(ring, 'ring_top_vreg_v')} | {cell(ring, 'ring_top_fb_errors')} | "
                   + ", ".join(cell(div, f"top_errors_n{ratio}") for ratio in (4, 5, 6))
                   + f" | {cell(ring, 'band0_vmid_mhz')} | {cell(ring, 'band0_vmid_fb_errors')} | {state} | "
                   f"{(ring.cpu or 0) + (div.cpu or 0):.0f} |")
    failed = [result for result in top.values() if result.status == "failed to run"]
    out += [""] + [f"At {result.corner} the {result.bench} run failed: {result.reason}" for result in failed]
    out += [""] if failed else []

    out += ["## 5. Figures", "", "Every figure that each deck printed is listed below with what it is held to. The sources are:", ""]
    out += [f"- {key}: {text}" for key, text in SOURCES]
    out += ["", "The architecture gives the regulator's reach and win's levels without a tolerance. The table",
            "holds the regulator's output error at 1.35 V, less its error at 0.75 V with the same 2 mA, to",
            "-10 mV, and win within 10 % of vdd.", ""]
    for index, bench in enumerate(DECKS + ["derived"], 1):
        out += [f"### 5.{index} {bench}", "", f"The figures of the {bench} " + ("deck" if bench != "derived" else
                "rows, from two decks at the same crossing,") + " are listed below.", "",
                "| Figure | Held to | " + " | ".join(corners) + " |", "|---" * (len(corners) + 2) + "|"]
        names = []
        for corner in corners:
            names += [row.name for row in decks[(bench, corner)].rows if row.name not in names]
        for name in names:
            cells, held = [], ""
            for corner in corners:
                row = next((row for row in decks[(bench, corner)].rows if row.name == name), None)
                cells.append(shown(row) if row else "")
                if row and row.budget:
                    held = f"{row.budget.limit()} ({row.budget.source})"
            out.append(f"| {name} | {held} | " + " | ".join(cells) + " |")
        failed = [result for result in (decks[(bench, corner)] for corner in corners) if result.status == "failed to run"]
        out += [""] + [f"At {result.corner} the deck failed to run: {result.reason}" for result in failed]
        out += [""] if failed else []

    out += ["## 6. CPU time", "", "The CPU time of the target is listed below, one ngspice thread a run and "
            f"{meta['jobs']} runs at once.", "",
            "| Part | CPU (min) |", "|---|---|"]
    deck_total = sum(result.cpu or 0 for result in decks.values())
    top_total = sum(result.cpu or 0 for result in top.values())
    out.append(f"| block decks at the crossings | {deck_total / 60:.1f} |")
    out.append(f"| ring top and div deck at the six points | {top_total / 60:.1f} |")
    out.append(f"| whole target, as last run in full | {meta['target_cpu'] / 60:.1f} |" if meta.get("target_cpu")
               else "| whole target | not run in full |")
    out.append("")
    return "\n".join(out)


def commit():
    """The commit that a run starts on, marked when what the runs read (cells, levels, benches
    other than this script, the sign-off configuration) differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "levels", "signoff",
                            ":!benches/crossings.py"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def provenance(results):
    """Which commits the kept runs were made on."""
    counts = {}
    for result in results:
        if result.commit:
            counts[result.commit] = counts.get(result.commit, 0) + 1
    if not counts:
        return "No run has been kept."
    parts = [f"{name} ({count} run{'s' if count > 1 else ''})"
             for name, count in sorted(counts.items(), key=lambda item: -item[1])]
    return "The runs were made on the tree of commit " + ", ".join(parts) + "."


# ============================================================================
# Command line
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="block decks at the crossings, and the divider at the ring's top")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs at once, one ngspice thread each")
    parser.add_argument("--only", nargs="+", choices=DECKS + ["div_top"], help="run these parts alone")
    parser.add_argument("--table", action="store_true", help="rewrite the table from the kept runs alone")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    meta_path = WORK / "target.json"
    meta = json.loads(meta_path.read_text()) if meta_path.exists() else {}
    if not args.table:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run_all(args.jobs, args.only)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        meta["jobs"] = args.jobs
        if not args.only:
            meta["target_cpu"] = spent
        meta_path.write_text(json.dumps(meta, indent=1) + "\n")
        print(f"crossings: {spent / 60:.1f} CPU-minutes of runs")
    if "jobs" not in meta:
        sys.exit("crossings: no kept runs to tabulate")

    decks, top = results_all()
    TABLE.write_text(render(decks, top, meta))
    bad = [result for result in list(decks.values()) + list(top.values()) if result.status != "pass"]
    for result in bad:
        print(f"{result.bench} {result.corner}: {result.status} {result.reason}".rstrip())
    print(f"crossings: {TABLE.relative_to(ROOT)} written, {len(bad)} of {len(decks) + len(top)} results not passed")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
