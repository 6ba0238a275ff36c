#!/usr/bin/env python3
# ============================================================================
# run.py  dubra_ctrl through ORFS, then timed at slow and fast
# ============================================================================
import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import FlowError  # noqa: E402

CONFIG = ROOT / "flow/config.mk"
TOOLS = ("make", "yosys", "openroad", "klayout")
ORFS_FOLDERS = ("logs", "objects", "reports", "results")


# ---- environment --------------------------------------------------------------

def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    return Path(home)


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("not found on PATH: " + ", ".join(missing))
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    try:
        import yaml  # noqa: F401
    except ImportError as error:
        raise FlowError(f"{sys.executable} lacks PyYAML, which ORFS reads its defaults with") from error


def orfs_env(**extra):
    """The environment of a tool, without the variables of a make that runs this script."""
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(extra)
    return env


def make_command(home, work):
    return ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"PYTHON_EXE={sys.executable}"]


def flow_variables(home, work, names):
    """Values that ORFS derives from the configuration, so paths live in one place."""
    result = subprocess.run(make_command(home, work) + ["-s"] + [f"print-{name}" for name in names],
                            capture_output=True, text=True, cwd=ROOT, env=orfs_env())
    if result.returncode != 0:
        raise FlowError("ORFS could not read the configuration:\n" + result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"ORFS gives no value for {name}")
    return values


# ---- steps --------------------------------------------------------------------

def run_logged(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT,
                                env=env if env is not None else orfs_env())
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{' '.join(command[:2])} failed with exit code {result.returncode}, "
                        f"see {log}:\n{tail}")
    return Path(log).read_text(errors="replace")


def existing(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def time_corner(corner, liberty, variables, work):
    results = Path(variables["RESULTS_DIR"])
    env = orfs_env(FLOW_LIBERTY=" ".join(str(existing(path)) for path in liberty.split()),
                   FLOW_ODB=str(existing(results / "6_final.odb")),
                   FLOW_SPEF=str(existing(results / "6_final.spef")),
                   FLOW_SDC=str(existing(variables["SDC_FILE"])))
    text = run_logged(["openroad", "-no_init", "-exit", str(ROOT / "flow/sta.tcl")],
                      work / f"sta_{corner}.log", env)
    return figures.timing(text)


def route_violations(variables, work):
    reports = Path(variables["REPORTS_DIR"])
    logs = Path(variables["LOG_DIR"])
    drc = figures.drc_count(existing(reports / "5_route_drc.rpt").read_text(),
                            existing(logs / "5_2_route.log").read_text(errors="replace"))
    env = orfs_env(FLOW_ODB=str(existing(Path(variables["RESULTS_DIR"]) / "6_final.odb")))
    text = run_logged(["openroad", "-no_init", "-exit", str(ROOT / "flow/route.tcl")],
                      work / "route.log", env)
    return drc + figures.unrouted_nets(text)


# ---- main ---------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="dubra_ctrl through OpenROAD-flow-scripts on sky130hd")
    parser.add_argument("--dir", default=str(ROOT / "build/flow"), help="run folder")
    args = parser.parse_args()
    work = Path(args.dir).resolve()
    start = time.time()

    try:
        check_tools()
        home = flow_home()

        # Old results must never be timed, so the flow starts from an empty folder.
        work.mkdir(parents=True, exist_ok=True)
        for folder in ORFS_FOLDERS:
            shutil.rmtree(work / folder, ignore_errors=True)

        names = ("SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR",
                 "LOG_DIR")
        variables = flow_variables(home, work, names)
        run_logged(make_command(home, work) + ["finish"], work / "flow.log")

        corners = [time_corner("slow", variables["SLOW_LIB_FILES"], variables, work),
                   time_corner("fast", variables["FAST_LIB_FILES"], variables, work)]
        violations = route_violations(variables, work)
        derate = figures.derate_pct(corners)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    slow, fast = corners
    print(f"setup_slack_slow_ns = {slow['setup_slack_ns']:.4f}")
    print(f"hold_slack_slow_ns = {slow['hold_slack_ns']:.4f}")
    print(f"setup_slack_fast_ns = {fast['setup_slack_ns']:.4f}")
    print(f"hold_slack_fast_ns = {fast['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {derate:.2f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} s of CPU and {time.time() - start:.0f} s "
          f"of wall time, results in {work}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
