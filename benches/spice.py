# ============================================================================
# spice.py  ngspice runs at one corner of the kit
# ============================================================================
"""Runs ngspice on a deck body with the kit's models for one corner.

Under signoff the header and the cells come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Outside it (block work, make sim) the same corner is built
from signoff/dubra.limits.toml and the kit, and every cell in cells/ is read,
a drawn one from its extraction in build/extracted/ (make extract).
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|"
                    r"^Undefined parameter|Unable to open input file|could not find a valid modelname", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)
INIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]


class SimulationError(RuntimeError):
    pass


# ---- corners ---------------------------------------------------------------

def corners():
    limits = tomllib.loads((ROOT / "signoff/dubra.limits.toml").read_text())
    return {entry["name"]: entry for entry in limits["corner"]}


def corner(name=None, vdd=None, temp=None, seed=None):
    """The running corner: signoff's environment first, then the arguments."""
    env = os.environ
    if "SIGNOFF_CORNER" in env:
        return {"name": env["SIGNOFF_CORNER"], "process": env["SIGNOFF_PROCESS"],
                "vdd": float(env["SIGNOFF_VDD"]), "temp": float(env["SIGNOFF_TEMP"]),
                "res": env.get("SIGNOFF_RES", "typ"), "cap": env.get("SIGNOFF_CAP", "typ"),
                "seed": int(env["SIGNOFF_SEED"]) if env.get("SIGNOFF_SEED") else None}
    entry = dict(corners()[name or "tt"])
    entry.setdefault("res", "typ")
    entry.setdefault("cap", "typ")
    if vdd is not None:
        entry["vdd"] = vdd
    if temp is not None:
        entry["temp"] = temp
    entry["seed"] = seed
    return entry


def _section(path, name):
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(where):
    """Model and corner lines. The kit's .lib is expanded, which loads in a second instead of twelve."""
    if os.environ.get("SIGNOFF_HEADER"):
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
    section = where["process"] + ("_mm" if where.get("seed") else "")
    text = "\n".join(_section(KIT / "sky130.lib.spice", section))
    if where["res"] != "typ":
        text = text.replace("res_nom", f"res_{where['res']}").replace("cap_nom", f"cap_{where['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{where['res']}__cap_{where['cap']}")
    lines = [text, f".option seed={where.get('seed') or 1}", f".temp {where['temp']}", f".param vdd={where['vdd']}"]
    return "\n".join(lines) + "\n"


def drawn():
    """Cells of the PLL configuration that have a layout."""
    config = tomllib.loads((ROOT / "signoff/dubra.toml").read_text())
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def netlist(cell):
    """A drawn cell's extraction from `signoff extract`, where one was made, else its schematic."""
    extracted = ROOT / "build/extracted" / f"{cell}.spice"
    if cell in drawn() and extracted.is_file():
        return extracted
    if cell in drawn():
        print(f"note: {cell} simulated from its schematic, since {extracted.relative_to(ROOT)} is missing "
              "(make extract)", file=sys.stderr)
    return ROOT / "cells" / f"{cell}.sp"


def cells():
    """The leaf blocks: signoff's netlist, or each file in cells/ with drawn cells extracted."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    return "".join(f'.include "{netlist(path.stem)}"\n' for path in sorted((ROOT / "cells").glob("*.sp")))


def ports(cell):
    """The port names of a cell's subcircuit, from signoff's netlist or from cells/."""
    if os.environ.get("SIGNOFF_NETLIST"):
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        text = netlist(cell).read_text()
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise SimulationError(f"no subcircuit {cell} in the netlist")
    return [word for word in found.group(1).split() if "=" not in word and word.lower() != "params:"]


# ---- runs ------------------------------------------------------------------

def environment(folder):
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        (folder / ".spiceinit").write_text("\n".join(INIT + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(body, folder, name, where, with_cells=True):
    """Simulate one deck body; return the log text. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    parts = [f"* {name} at {where['name']} {where['vdd']} V {where['temp']} C", header(where)]
    if with_cells:
        parts.append(cells())
    deck.write_text("\n".join(parts + [body, ".end", ""]))
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=stream, stderr=subprocess.STDOUT,
                              cwd=folder, env=environment(folder))
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.split("\n") if ERRORS.search(line)]
    if found or done.returncode:
        raise SimulationError(f"{deck}: {found[0] if found else f'exit code {done.returncode}'}")
    return text


class Session:
    """ngspice in pipe mode, for one transient that stops, has a source changed and resumes."""

    MARK = "@@done"

    def __init__(self, body, folder, name, where):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / f"{name}.sp"
        parts = [f"* {name} at {where['name']} {where['vdd']} V {where['temp']} C", header(where), cells()]
        deck.write_text("\n".join(parts + [body, ".end", ""]))
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, cwd=self.folder,
                                        env=environment(self.folder))
        self.command()

    def command(self, *lines):
        """Send lines and return what ngspice printed for them. Any error raises."""
        self.process.stdin.write("\n".join([*lines, f"echo {self.MARK}", ""]))
        self.process.stdin.flush()
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"{self.log.name}: ngspice ended during {' / '.join(lines)}")
            if line.strip() == self.MARK:
                break
            printed.append(line.rstrip("\n"))
        text = "\n".join(printed)
        self.log.write(text + "\n")
        self.log.flush()
        found = [line.strip() for line in printed if ERRORS.search(line) or re.search(r"\bfailed!", line)]
        if found:
            raise SimulationError(f"{self.log.name}: {found[0]}")
        return text

    def run_to(self, stop):
        """Run or resume the transient until stop (s)."""
        return self.command("delete all", f"stop when time > {stop:.6g}", "resume")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()


def values(text):
    """{name: last value} of the 'name = number' lines that meas and print write."""
    found = {}
    for match in VALUE.finditer(text):
        found[match[1].lower()] = float(match[2])
    return found


def failed(text):
    return [match.lower() for match in re.findall(r"(?im)^\s*(?:error: measure\s+|\.?meas\w*\s+\w+\s+)(\w+).*failed", text)]


# ---- command line ----------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="run a block deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--dir", default=None, help="run folder (default build/run/DECK)")
    args = parser.parse_args()
    deck = Path(args.deck).resolve()
    folder = Path(args.dir or ROOT / "build/run" / deck.stem)
    where = corner(args.corner, args.vdd, args.temp, args.seed)
    try:
        text = run(f'.include "{deck}"', folder, deck.stem, where, with_cells=False)
    except SimulationError as error:
        sys.exit(f"simulation failed: {error}")
    for name in failed(text):
        print(f"{name} = failed")
    for name, value in values(text).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
