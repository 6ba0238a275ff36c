#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  Closed-loop cases and reset test of dubra_ctrl
# ============================================================================
import argparse
import ast
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/dubra_ctrl.sv"
CASES = ROOT / "tb/test_cases.py"
RESET_TB = ROOT / "tb/reset_tb.sv"
OUTPUTS = 18
WORKERS = 2
SEED = 1


# ---- reading results ----------------------------------------------------------

def parse_reset(text):
    """reset_unknown_outputs from the reset test's output; a missing or garbled
    line raises ValueError."""
    unknown = re.findall(r"^reset_unknown_outputs = (\S+)$", text, re.M)
    checks = re.findall(r"^reset_checks = (\S+)$", text, re.M)
    if len(unknown) != 1 or len(checks) != 1:
        raise ValueError("the reset test printed no single reset_unknown_outputs and reset_checks")
    if not unknown[0].isdigit() or not checks[0].isdigit():
        raise ValueError(f"garbled reset test figures: {unknown[0]!r}, {checks[0]!r}")
    if int(checks[0]) == 0:
        raise ValueError("the reset test checked nothing")
    return int(unknown[0])


def parse_results(text, case):
    """True when the cocotb results hold exactly one passing test named case."""
    try:
        tree = ET.fromstring(text)
    except ET.ParseError as error:
        raise ValueError(f"garbled results: {error}") from error
    found = [test for test in tree.iter("testcase") if test.get("name") == case]
    if len(found) != 1:
        raise ValueError(f"the results hold {len(found)} tests named {case}")
    test = found[0]
    return not any(test.find(tag) is not None for tag in ("failure", "error", "skipped"))


def parse_figures(text):
    """Figures that the cases recorded, one JSON object a line; the last value of
    a name stands."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            name, value = entry["name"], entry["value"]
        except (ValueError, KeyError, TypeError) as error:
            raise ValueError(f"figure line {number} is garbled: {line!r}") from error
        if not isinstance(name, str) or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"figure line {number} is garbled: {line!r}")
        figures[name] = value
    return figures


def case_names(path=CASES):
    """Functions of the case module decorated with cocotb.test, in file order."""
    tree = ast.parse(Path(path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) in ("cocotb.test", "test"):
                    names.append(node.name)
    return names


def summary(case_passed, reset_unknown, figures):
    """The bench's figures. A case that did not pass, or a figure that no passing
    case recorded, reads as its failing value."""
    failures = sum(1 for passed in case_passed.values() if not passed)
    if reset_unknown is None:
        failures += 1
        reset_unknown = OUTPUTS
    def figure(name, case):
        return int(figures.get(name, 0)) if case_passed.get(case) else 0
    return {"failures": failures,
            "reset_unknown_outputs": reset_unknown,
            "cal_fail_flagged": figure("cal_fail_flagged", "cal_fail_flagged_and_standby_relock"),
            "hop_pairs": figure("hop_pairs", "hop_schedule"),
            "standby_exits": figure("standby_exits", "hop_schedule")}


# ---- runs ---------------------------------------------------------------------

def run_reset(folder, rtl=RTL):
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"reset test: {tool} is not installed")
            return None
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "reset.vvp"), str(rtl),
                            str(RESET_TB)], capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        print(f"reset test: iverilog failed, see {folder / 'build.log'}")
        return None
    run = subprocess.run(["vvp", "-n", str(folder / "reset.vvp")], capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    try:
        unknown = parse_reset(run.stdout)
    except ValueError as error:
        print(f"reset test: {error}")
        return None
    for line in run.stdout.splitlines():
        if line.startswith("unknown output"):
            print(f"reset test: {line}")
    return unknown


def build(folder):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[str(RTL)], hdl_toplevel="dubra_ctrl", build_args=["-g2012"],
                 build_dir=str(folder), always=True, log_file=str(folder / "build.log"))


def run_one(case, folder, params):
    """Runs one case in its own simulator; the child process is this script."""
    case_dir = folder / case
    shutil.rmtree(case_dir, ignore_errors=True)
    case_dir.mkdir(parents=True)
    command = [sys.executable, str(Path(__file__).resolve()), "--child", case,
               "--build", str(folder / "sim")]
    env = dict(os.environ)
    env["DUBRA_FIGURES"] = str(case_dir / "figures.jsonl")
    if params:
        env["DUBRA_PARAMS"] = str(Path(params).resolve())
    with open(case_dir / "log.txt", "w") as log:
        child = subprocess.run(command, cwd=case_dir, env=env, stdout=log, stderr=subprocess.STDOUT)
    results = case_dir / "results.xml"
    try:
        if child.returncode != 0 and not results.exists():
            raise ValueError(f"the simulator exited with {child.returncode}")
        passed = parse_results(results.read_text(), case)
        figures_file = case_dir / "figures.jsonl"
        figures = parse_figures(figures_file.read_text()) if figures_file.exists() else {}
    except (OSError, ValueError) as error:
        print(f"{case}: could not run ({error}), see {case_dir / 'log.txt'}")
        return False, {}
    return passed, figures


def child(case, sim_build):
    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT / "tb"), str(ROOT)]
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.test(test_module="test_cases", hdl_toplevel="dubra_ctrl", hdl_toplevel_lang="verilog",
                testcase=case, build_dir=sim_build, test_dir=os.getcwd(),
                results_xml="results.xml", seed=SEED)
    return 0


def main():
    parser = argparse.ArgumentParser(description="dubra_ctrl closed-loop cases and reset test")
    parser.add_argument("--params", help="parameter file (default: the harness's choice)")
    parser.add_argument("--only", nargs="*", help="run these cases alone")
    parser.add_argument("--dir", default=str(ROOT / "build/logic"))
    parser.add_argument("--child", help=argparse.SUPPRESS)
    parser.add_argument("--build", help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.child:
        return child(args.child, args.build)

    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()

    # ---- reset test ----
    reset_unknown = run_reset(folder / "reset")

    # ---- closed-loop cases ----
    names = case_names()
    if args.only:
        missing = [name for name in args.only if name not in names]
        if missing:
            print(f"no such case: {', '.join(missing)}")
            return 2
        names = [name for name in names if name in args.only]
    case_passed = {}
    figures = {}
    try:
        build(folder / "sim")
    except Exception as error:
        print(f"cocotb build failed: {error}")
        case_passed = {name: False for name in names}
    else:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = {name: pool.submit(run_one, name, folder, args.params) for name in names}
            for name in names:
                passed, case_figures = runs[name].result()
                case_passed[name] = passed
                figures.update(case_figures)
                print(f"{'PASS' if passed else 'FAIL'} {name}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    print(f"cpu time {cpu / 60:.1f} min, wall time {(time.time() - start) / 60:.1f} min")
    for name, value in summary(case_passed, reset_unknown, figures).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
