#!/usr/bin/env python3
# ============================================================================
# relock.py  Relock after ratio changes and standby, logic with the model
# ============================================================================
import argparse
import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/dubra_ctrl.sv"
PERIOD_US = 0.025
SEED = 1


def worst(cases):
    """The case with the most cycles; the first such in list order."""
    if not cases:
        raise ValueError("no relock cases")
    for case in cases:
        cycles = case.get("cycles")
        if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= 0:
            raise ValueError(f"garbled relock case {case!r}")
    return max(cases, key=lambda case: case["cycles"])


def report(results):
    """Lines to print: each case, then the two figures, in microseconds."""
    if len(results["hops"]) != 6 or len(results["standby"]) != 6:
        raise ValueError("the run holds fewer than six hops or six standby exits")
    ratio, standby = worst(results["hops"]), worst(results["standby"])
    lines = [f"start: cold start to lock in {results['start']['cold_start_cycles']} strobe cycles, "
             f"bands {results['start']['bands']}, pump codes {results['start']['icps']}, "
             f"trims dly dcc ofs {results['start']['trim']}"]
    for case in results["hops"]:
        lines.append(f"hop N = {case['from']} to {case['to']}: {case['cycles']} strobe cycles, "
                     f"{case['cycles'] * PERIOD_US:.3f} us")
    for case in results["standby"]:
        lines.append(f"standby exit at N = {case['ratio']}, filter from {case['filter_v']:.2f} V: "
                     f"{case['cycles']} strobe cycles, {case['cycles'] * PERIOD_US:.3f} us")
    lines.append(f"relock_ratio_us = {ratio['cycles'] * PERIOD_US:.3f}")
    lines.append(f"relock_standby_us = {standby['cycles'] * PERIOD_US:.3f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="relock times of dubra_ctrl with the model")
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--dir", help="run folder (default: build/relock/NAME_PID)")
    args = parser.parse_args()

    params = Path(args.params).resolve()
    if not params.exists():
        print(f"no parameter file {params}", file=sys.stderr)
        return 1
    if args.dir:
        folder = Path(args.dir).resolve()
    else:
        folder = ROOT / "build/relock" / f"{params.stem}_{os.getpid()}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    output = folder / "relock.json"

    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT / "tb"), str(ROOT)]
    os.environ["DUBRA_PARAMS"] = str(params)
    os.environ["DUBRA_RELOCK"] = str(output)
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[str(RTL)], hdl_toplevel="dubra_ctrl", build_args=["-g2012"],
                 build_dir=str(folder / "sim"), always=True, log_file=str(folder / "build.log"))
    runner.test(test_module="test_relock", hdl_toplevel="dubra_ctrl", hdl_toplevel_lang="verilog",
                build_dir=str(folder / "sim"), test_dir=str(folder), results_xml="results.xml",
                seed=SEED, log_file=str(folder / "run.log"))

    try:
        results = json.loads(output.read_text())
        lines = report(results)
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"relock run failed ({error}), see {folder / 'run.log'}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
