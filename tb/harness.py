# ============================================================================
# harness.py  dubra_ctrl in closed loop with the edge-by-edge model
# ============================================================================
import json
import os
import sys
from pathlib import Path

from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

HALF_PERIOD_NS = 12.5
SETTLE_NS = 1.0
PERIOD_US = 0.025
RESET_CYCLES = 18

REGISTERS = {"CTRL": 0, "BAND0": 1, "BAND1": 2, "BAND2": 3, "ICP0": 4, "ICP1": 5,
             "ICP2": 6, "TRIM": 7, "STATUS": 8}

OUTPUTS = ["rdata", "band", "icp", "n", "dly", "dcc", "ofs", "ring_en", "pump_en", "preset",
           "lvl", "div_rstb", "out_en", "lock", "flock", "lol", "cal_fail", "search_done"]

STATES = {0: "IDLE", 1: "SETTLE", 2: "COUNT", 3: "DIVIDE", 4: "CLOSE", 5: "WAKE", 6: "RUN",
          7: "STANDBY"}

FIGURES = "DUBRA_FIGURES"


# ---- parameters -------------------------------------------------------------

def params_path():
    """The parameter file of the run: $DUBRA_PARAMS, else the fitted typical file,
    else the model's own test file."""
    named = os.environ.get("DUBRA_PARAMS")
    if named:
        return Path(named)
    for candidate in ("model/nominal_tt.json", "tests/cases/model_params_tt.json"):
        if (ROOT / candidate).exists():
            return ROOT / candidate
    raise FileNotFoundError("no parameter file: neither model/nominal_tt.json nor "
                            "tests/cases/model_params_tt.json exists, and DUBRA_PARAMS is unset")


def load_params(path=None):
    from model import params as model_params
    return model_params.load(str(path or params_path()))


# ---- register fields --------------------------------------------------------

def ctrl_word(ratio, standby=0, cal_en=1, start=1):
    return (ratio & 3) | (standby << 2) | (cal_en << 3) | (start << 4)


def trim_word(dly, dcc, ofs):
    return (dly & 0x3FF) | ((dcc & 0x7F) << 10) | ((ofs & 0x7F) << 17)


def split_trim(word):
    return word & 0x3FF, (word >> 10) & 0x7F, (word >> 17) & 0x7F


def split_status(word):
    return {"lock": word & 1, "flock": (word >> 1) & 1, "lol": (word >> 2) & 1,
            "cal_fail": (word >> 3) & 1, "search_done": (word >> 4) & 1,
            "state": STATES[(word >> 5) & 7], "converged": (word >> 9) & 1,
            "cal_phase": (word >> 10) & 7}


def record_figure(name, value):
    """Appends a figure for the logic bench to collect; a case that dies before
    this leaves its figure missing, which the bench counts as a failure."""
    path = os.environ.get(FIGURES)
    if not path:
        return
    with open(path, "a") as handle:
        handle.write(json.dumps({"name": name, "value": value}) + "\n")


# ---- the loop ---------------------------------------------------------------

class Bench:
    """Drives strobe from the model: one step of the loop per strobe cycle, and no
    strobe while enable is low."""

    def __init__(self, dut, params, seed=1, amplitude="1.2", vctrl0=None, plate0=None,
                 **loop_settings):
        from model.loop import Loop
        self.dut = dut
        self.params = params
        self.loop = Loop(params, seed=seed, amplitude=amplitude, vctrl0=vctrl0, plate0=plate0)
        for name, value in loop_settings.items():
            if not hasattr(self.loop, name):
                raise AttributeError(f"the model's Loop has no setting {name}")
            setattr(self.loop, name, value)
        self.cycle = 0
        self.enabled = False
        self.out = None
        self.obs = None
        self.monitors = []
        self.pending = []
        self.read_addr = REGISTERS["STATUS"]
        self.writes = []

    # ---- pins ----
    def sample(self):
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise AssertionError(f"output {name} is unknown ({value}) at strobe cycle "
                                     f"{self.cycle}")
            values[name] = int(value)
        return values

    def controls(self, out):
        from model.loop import Controls
        return Controls(enable=self.enabled, ring_en=bool(out["ring_en"]),
                        pump_en=bool(out["pump_en"]), preset=bool(out["preset"]),
                        lvl=out["lvl"], div_rstb=bool(out["div_rstb"]),
                        out_en=bool(out["out_en"]), ratio_code=out["n"], band=out["band"],
                        icp=out["icp"], dly=out["dly"], dcc=out["dcc"], ofs=out["ofs"])

    def drive(self, obs):
        s1, s2, s3, s4 = (int(bool(bit)) for bit in obs.s)
        self.dut.s.value = s1 | (s2 << 1) | (s3 << 2) | (s4 << 3)
        self.dut.c.value = int(obs.c) & 0xF
        self.dut.win.value = int(bool(obs.win))

    def drive_bus(self):
        if self.pending:
            name, value = self.pending.pop(0)
            self.dut.addr.value = REGISTERS[name]
            self.dut.wdata.value = value
            self.dut.we.value = 1
            self.writes.append((self.cycle, name, value))
        else:
            self.dut.addr.value = self.read_addr
            self.dut.wdata.value = 0
            self.dut.we.value = 0

    # ---- start-up ----
    async def power_up(self, off_ns=500):
        dut = self.dut
        dut.strobe.value = 0
        dut.enable.value = 0
        dut.s.value = 0
        dut.c.value = 0
        dut.win.value = 0
        dut.addr.value = self.read_addr
        dut.wdata.value = 0
        dut.we.value = 0
        await Timer(off_ns, "ns")
        self.out = self.sample()
        dut.enable.value = 1
        self.enabled = True
        await Timer(HALF_PERIOD_NS, "ns")

    async def power_down(self):
        self.dut.enable.value = 0
        self.enabled = False
        await Timer(HALF_PERIOD_NS, "ns")
        self.out = self.sample()

    # ---- one strobe cycle ----
    async def step(self):
        if not self.enabled:
            raise AssertionError("strobe runs only while enable is high")
        dut = self.dut
        dut.strobe.value = 1
        await Timer(SETTLE_NS, "ns")
        self.cycle += 1
        out = self.sample()
        obs = self.loop.step(self.controls(out))
        self.out, self.obs = out, obs
        for monitor in self.monitors:
            monitor(self)
        self.drive(obs)
        self.drive_bus()
        await Timer(HALF_PERIOD_NS - SETTLE_NS, "ns")
        dut.strobe.value = 0
        await Timer(HALF_PERIOD_NS, "ns")

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def run_until(self, predicate, limit, what):
        """Steps until predicate(bench) holds; returns the strobe cycles taken."""
        for taken in range(1, limit + 1):
            await self.step()
            if predicate(self):
                return taken
        raise AssertionError(f"{what} not within {limit} strobe cycles")

    # ---- bus ----
    async def write(self, name, value):
        """The write is taken on the next strobe edge; returns that edge's cycle number."""
        self.pending.append((name, value))
        while self.pending:
            await self.step()
        await self.step()
        return self.writes[-1][0] + 1

    def queue(self, name, value):
        self.pending.append((name, value))

    async def read(self, name):
        self.read_addr = REGISTERS[name]
        await self.step()
        await self.step()
        return self.out["rdata"]

    async def status(self):
        return split_status(await self.read("STATUS"))

    # ---- sequences ----
    async def start_up(self):
        """Enable with the strobe stopped, then the reset's 16 clean cycles, which
        must pass with the ring's regulator still off."""
        await self.power_up()
        for _ in range(RESET_CYCLES):
            await self.step()
            if self.out["ring_en"]:
                raise AssertionError(f"ring_en rose at strobe cycle {self.cycle}, inside the "
                                     f"reset's clean cycles")

    async def wait_lock(self, limit, what="lock"):
        return await self.run_until(lambda bench: bench.out["lock"], limit, what)

    async def written_start(self, ratio, trims, cal_en=1):
        """Trims written with cal_en low, so they count as converged; band search
        and lock as the sequencer runs them; then cal_en as asked."""
        dly, dcc, ofs = trims
        self.queue("CTRL", ctrl_word(ratio, cal_en=0))
        self.queue("TRIM", trim_word(dly, dcc, ofs))
        if cal_en:
            self.queue("CTRL", ctrl_word(ratio, cal_en=1))
        while self.pending:
            await self.step()
        await self.step()

    async def phase_errors(self, cycles):
        samples = []
        for _ in range(cycles):
            await self.step()
            samples.append(self.obs.phase_error_s)
        return samples


# ---- reference values from the parameters ------------------------------------

def ideal_trims(params, amplitude="1.2", dt1_offset_s=0.0, eps_offset_s=0.0, detector_offset_s=0.0):
    """dly, dcc and ofs nearest to the ideal edges: a calibrated part's codes, for
    cases that start from trims written with cal_en low."""
    quad = params["quad"][amplitude]
    quarter = 1 / params["crystal_hz"] / 4
    best = None
    for coarse, start in enumerate(quad["dt1_s"]):
        fine = round((quarter - start - dt1_offset_s) / quad["fine_step_s"])
        if 0 <= fine <= 255:
            error = abs(start + fine * quad["fine_step_s"] + dt1_offset_s - quarter)
            if best is None or error < best[0]:
                best = (error, coarse * 256 + fine)
    if best is None:
        raise ValueError("no dly code reaches a quarter period")
    dcc = 64 + round(-(quad["eps_s"] + eps_offset_s) / quad["dcc_step_s"])
    detector = params["detector"]
    ofs = 64 - round((detector["offset_s"] + detector_offset_s) / detector["ofs_step_s"])
    if not (0 <= dcc <= 127 and 0 <= ofs <= 127):
        raise ValueError("dcc or ofs would lie outside its range")
    return best[1], dcc, ofs


def edge_offsets(samples):
    """Mean phase error of each edge index less the mean of the four, from a list
    of four-tuples of fb minus ref; an index with no comparison raises ValueError."""
    if not samples:
        raise ValueError("no phase errors to average")
    means = []
    for index in range(4):
        values = [sample[index] for sample in samples if sample[index] == sample[index]]
        if len(values) < len(samples) / 2:
            raise ValueError(f"edge {index + 1} has a comparison in fewer than half of the cycles")
        means.append(sum(values) / len(values))
    centre = sum(means) / 4
    return [mean - centre for mean in means]


def gain_scaled_params(params, gain_scale):
    """A copy of params whose tuning curves carry the model's gain_scale, for the
    frequency-domain figures of a part with another K. The model scales ln f about
    its value at vmid, and a spline through scaled points is the scaled spline."""
    import copy
    import math
    from model.loop import Loop
    ring = Loop(params)
    scaled = copy.deepcopy(params)
    for band, freqs in enumerate(params["ring"]["freq_hz"]):
        pivot = ring.pivot[band]
        scaled["ring"]["freq_hz"][band] = [math.exp(pivot + gain_scale * (math.log(f) - pivot))
                                           for f in freqs]
    return scaled
