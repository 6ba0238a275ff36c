#!/usr/bin/env python3
# ============================================================================
# noise.py  Noise decks of the random-jitter estimate
# ============================================================================

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import corner  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
sys.path.insert(0, str(ROOT))

from model import noise as model_noise  # noqa: E402

NOISE_FROM = 1e4
NOISE_TO = 1e11
NOISE_PER_DECADE = 8
HOLD_HENRY = 1e6
# Without a shunt every operating point of the bias cell fell back to gmin stepping, and a frozen
# deck took several times longer. 1 Gohm from each node to ground is a pole below 1 kHz on any
# node of more than 0.2 pF, out of the band, and ngspice gives it no noise.
RSHUNT = ".options rshunt=1e9"
SWEEP_SPAN = 100e-9
SWEEP_STEPS = 50
BRACKET_LEAST = 5e-3
BRACKET_TRIES = 3
BISECTIONS = 24
MID_TOLERANCE = 0.05
RATIO = 6
AMPLITUDES = (0.4, 1.2)


class NoiseError(RuntimeError):
    pass


# ============================================================================
# measurements
# ============================================================================

def ramp_weight(freq, interval):
    """|1 - exp(-j w T)|^2: noise on an integrating node counts only as it changes over the
    interval T in which the node swings to its trip. Past 10 / T the weight's mean, 2, is
    taken, because a sparse grid cannot follow its ripple."""
    freq = np.asarray(freq, float)
    weight = 4 * np.sin(math.pi * freq * interval) ** 2
    return np.where(freq * interval > 10, 2.0, weight)


def edge_density(freq, out_psd, out_slope, interval, in_psd=None, in_slope=None):
    """Time-error density (s^2/Hz) of one switching.

    Above 1 / (2 pi T) the output's noise builds up on its node only over the switching interval
    T, so it is weighted by ramp_weight and divided by the output's slope. Below that corner the
    stage follows its noise quasi-statically, and the noise referred to its input (in_psd) shifts
    the input's crossing, over the input's slope. A ramp has no input view (in_psd None): slow
    noise of its current already enters through the weight."""
    freq, out_psd = np.asarray(freq, float), np.asarray(out_psd, float)
    if freq.shape != out_psd.shape or len(freq) < 2 or not np.all(np.isfinite(out_psd)) or np.any(out_psd < 0):
        raise NoiseError("an edge density needs a finite output spectrum of two or more points")
    for value, name in ((out_slope, "output slope"), (interval, "interval")):
        if not math.isfinite(value) or value <= 0:
            raise NoiseError(f"the {name} must be a positive number, not {value!r}")
    density = out_psd * ramp_weight(freq, interval) / out_slope ** 2
    if in_psd is not None:
        in_psd = np.asarray(in_psd, float)
        if in_psd.shape != freq.shape or not np.all(np.isfinite(in_psd)) or np.any(in_psd < 0):
            raise NoiseError("the input-referred spectrum must match the output's")
        if in_slope is None or not math.isfinite(in_slope) or in_slope <= 0:
            raise NoiseError(f"the input slope must be a positive number, not {in_slope!r}")
        below = freq < 1 / (2 * math.pi * interval)
        density = np.where(below, in_psd / in_slope ** 2, density)
    return density


def edge_jitter(freq, density):
    """rms of a time-error density over its whole spectrum."""
    try:
        return math.sqrt(model_noise.integrate(freq, density))
    except model_noise.NoiseError as error:
        raise NoiseError(str(error)) from None


def crossing_slopes(time, value, level):
    """|dV/dt| (V/s) at each rising and each falling crossing of level, from the two points
    that bracket it: (rising, falling) arrays."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise NoiseError("a slope needs a waveform on rising time points")
    above = value >= level
    slopes = np.diff(value) / np.diff(time)
    rising = slopes[np.nonzero(~above[:-1] & above[1:])[0]]
    falling = -slopes[np.nonzero(above[:-1] & ~above[1:])[0]]
    return rising, falling


def least_slope(time, value, level, name):
    """The smallest slope over every crossing of level either way, the worse case of a stage."""
    rising, falling = crossing_slopes(time, value, level)
    slopes = np.concatenate([rising, falling])
    if len(slopes) == 0:
        raise NoiseError(f"{name} never crosses {level:.4g} V")
    if np.any(slopes <= 0):
        raise NoiseError(f"{name} crosses {level:.4g} V with no slope")
    return float(np.min(slopes))


def worst(candidates):
    """The name and value of the largest value in a dict; a missing or non-finite value fails."""
    if not candidates:
        raise NoiseError("nothing to pick the worst of")
    for name, value in candidates.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseError(f"{name} is not a finite number")
    name = max(candidates, key=candidates.get)
    return name, candidates[name]


def duty_weighted(on, off, duty):
    """Density of a node whose legs add (on - off) for a share duty of the time."""
    on, off = np.asarray(on, float), np.asarray(off, float)
    if on.shape != off.shape or not (np.all(np.isfinite(on)) and np.all(np.isfinite(off))):
        raise NoiseError("the on and off spectra must be finite and of one length")
    if not 0 < duty <= 1:
        raise NoiseError(f"the duty must lie in (0, 1], not {duty!r}")
    return off + duty * np.maximum(on - off, 0)


def read_spectrum(path):
    """(freq, output density V^2/Hz, input-referred density V^2/Hz) from a wrdata of
    onoise_spectrum and inoise_spectrum."""
    freq, columns = measure.read_columns(path, ["onoise", "inoise"])
    if len(freq) < 4 or np.any(columns["onoise"] <= 0) or np.any(columns["inoise"] < 0):
        raise NoiseError(f"{path}: the noise spectrum is empty or not positive")
    return freq, columns["onoise"] ** 2, columns["inoise"] ** 2


# ============================================================================
# frozen copies of a cell
# ============================================================================

def subcircuit(text, cell):
    """The lines of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise NoiseError(f"no subcircuit {cell} in the netlist")
    return found.group(0).split("\n")


def cell_text(cell):
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return spice.netlist(cell).read_text()


def frozen_cell(lines, name, cuts, supply, exposed=()):
    """A copy of a subcircuit named name whose listed devices have their gate moved.

    cuts maps a device to (the net its gate is on, the new net): "x" is the frozen input frz,
    "xb" its complement frzb, "hi" and "lo" the supply and ground ports. The copy's ports are the
    cell's, then frz and frzb, then the internal nets in exposed."""
    header = lines[0].split()
    ports = [word for word in header[2:] if "=" not in word and word.lower() != "params:"]
    ground = ports[-1]
    if supply not in ports:
        raise NoiseError(f"{header[1]} has no supply port {supply}")
    targets = {"x": "frz", "xb": "frzb", "hi": supply, "lo": ground}
    added = [net for net in exposed if net not in ports]
    body, done = [], set()
    for line in lines[1:]:
        words = line.split()
        if words and words[0] in cuts:
            net, target = cuts[words[0]]
            if words[2] != net:
                raise NoiseError(f"{words[0]} has its gate on {words[2]}, not {net}")
            if target not in targets:
                raise NoiseError(f"{words[0]}: unknown gate target {target!r}")
            words[2] = targets[target]
            done.add(words[0])
            line = " ".join(words)
        body.append(line)
    missing = set(cuts) - done
    if missing:
        raise NoiseError(f"no device {', '.join(sorted(missing))} in {header[1]}")
    first = " ".join([".subckt", name, *ports, "frz", "frzb", *added])
    return [first, *body], ports + ["frz", "frzb"] + added


# ============================================================================
# stages
# ============================================================================

class Stage:
    """One switching stage of a cell, frozen at its mid point for .noise.

    kind "gate": the devices in cuts take their gate from frz, which is set where out sits at half
    the supply; the first net cut to frz is the stage's input. kind "natural": nothing is cut, and
    the block's own operating point is the switching point (a self-biased input driven from
    source). kind "ramp": frz holds the ramp's switch on while out is held at the trip stage's
    level through a noiseless resistor and a large inductor, so the current's noise integrates on
    the node as in the ramp."""

    def __init__(self, name, block, cuts, out, kind="gate", trip=None, source=None):
        self.name, self.block, self.cuts, self.out, self.kind, self.trip = name, block, cuts, out, kind, trip
        frozen = [net for net, target in cuts.values() if target == "x"]
        self.input = frozen[0] if frozen else None
        self.source = source


def cut(devices, net, target):
    return {device: (net, target) for device in devices}


def merged(*parts):
    """One cut dict from several; a device cut twice fails."""
    found = {}
    for part in parts:
        twice = set(found) & set(part)
        if twice:
            raise NoiseError(f"{', '.join(sorted(twice))} cut twice")
        found.update(part)
    return found


# Latches and flops downstream of a frozen stage hold their data at fixed levels: with a clock
# at mid swing they are otherwise metastable, and the operating point falls back to a transient
# of some minutes. Their clock gates stay on the clock, as its load. Data and hold agree on one
# state (s high, ma high), since a latch whose two paths fight converges several times slower.
DBL1_MASTER = merged(cut(("XMman", "XMmap"), "s", "lo"), cut(("XMmbn", "XMmbp"), "sb", "hi"),
                     cut(("XMmkan", "XMmkap"), "mb", "lo"), cut(("XMmkbn", "XMmkbp"), "ma", "hi"))
DBL1_SLAVE = merged(cut(("XMsan", "XMsap"), "mb", "lo"), cut(("XMsbn", "XMsbp"), "ma", "hi"),
                    cut(("XMskan", "XMskap"), "sb", "lo"), cut(("XMskbn", "XMskbp"), "s", "hi"))
DBL1_PINS = merged(DBL1_MASTER, DBL1_SLAVE)
# The PFD's other side stays idle through an edge, so its q holds the reset NAND open.
PFD_REF_PINS = cut(("XMr2", "XMr4"), "q_dn", "lo")
PFD_FB_PINS = cut(("XMr1", "XMr3"), "q_up", "lo")
DIV_PINS = merged(cut(("XMa1p1", "XMa1n1"), "q2b", "hi"), cut(("XMa1p2", "XMa1n2"), "r1", "lo"),
                  cut(("XMa1p3", "XMa1n3"), "q1", "lo"), cut(("XMa1p4", "XMa1n4"), "four", "lo"),
                  cut(("XMa1p5", "XMa1n5"), "q3b", "hi"), cut(("XMa2p1", "XMa2n"), "q1", "lo"),
                  cut(("XMa3p1", "XMa3n"), "q2", "lo"),
                  cut(("XMrckp", "XMrckn", "XMm0tp", "XMm0fn", "XMm1tp", "XMm1fn"), "q1", "lo"))


# ---- blocks: the cell, its supply port, the deck's supply net and the next stage ----

def bias_block(where, used):
    """The bias cell with a diode load on each current that the deck does not use."""
    lines = ["Xbias enable ib_cp ib_ldor ib_ldoq ib_dly ib_dcc vref_q vdd 0 bias"]
    for net in ("ib_cp", "ib_ldor", "ib_ldoq", "ib_dly", "ib_dcc"):
        if net not in used:
            lines.append(f"XMload_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    return lines


def supplies(where, used=(), quad=False):
    vdd = where["vdd"]
    lines = [f"Vdd vdd 0 {vdd:g}", f"Ven enable 0 {vdd:g}", *bias_block(where, used + (("ib_ldoq",) if quad else ()))]
    if quad:
        lines.append("Xldoq enable vref_q vq ib_ldoq vdd 0 ldo")
    return lines


class Block:
    """A cell in its place: the ports of the instance under test, the lines around it, the next
    stage as its load, and the gate capacitance that stands in for that load in the decks of
    stages that do not drive it."""

    def __init__(self, cell, supply, net, ports, lines, load, light, source=None):
        self.cell, self.supply, self.net, self.ports, self.lines = cell, supply, net, ports, lines
        self.load, self.light, self.source = load, light, source


def blocks(where, codes):
    """Every block of the estimate at the codes of the run: dcc and dly (the model's best at
    1.2 V pk-pk), icp, band, n0 n1 (ratio 6), vlock and vreg (the 960 MHz lock point)."""
    vdd = where["vdd"]
    dcc_bits = corner.code_sources(corner.bits("dcc", codes["dcc"], 7), vdd)
    dly_bits = corner.code_sources(corner.bits("dly", codes["dly"], 10), vdd)
    ratio_bits = corner.code_sources(corner.bits("n", corner.RATIO_BITS[RATIO], 2), vdd)
    icp_bits = corner.code_sources(corner.bits("icp", codes["icp"], 4), vdd)
    dcc_ports = "dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6"
    dly_ports = "dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9"
    return {
        "sqbuf": Block("sqbuf", "vq", "vq", "xin ck vq 0",
                       [*supplies(where, ("ib_dcc",), quad=True),
                        "Vxtal xtal 0 dc 0 ac 0 sin(0 0.6 40e6)", "Rxtal xtal xin 200", "Cxtal xin 0 2p"],
                       [f"Xnext ck {dcc_ports} a ab ib_dcc vq 0 dcc", dcc_bits], ["Cck ck 0 8f"], source="Vxtal"),
        "dcc": Block("dcc", "vq", "vq", f"ck {dcc_ports} a ab ib_dcc vq 0",
                     [*supplies(where, ("ib_dcc", "ib_dly"), quad=True), "Vck ck 0 0", dcc_bits],
                     [f"Xnext a ab qrstb {dly_ports} g ib_dly vq 0 dbl1", dly_bits, f"Vqrstb qrstb 0 {vdd:g}",
                      "Xlsa a clk40 vq vdd 0 lsref", "Cclk40 clk40 0 3f"], ["Ca a 0 15f", "Cab ab 0 10f"]),
        "dbl1": Block("dbl1", "vq", "vq", f"a ab qrstb {dly_ports} g ib_dly vq 0",
                      [*supplies(where, ("ib_dly",), quad=True), f"Va a 0 {vdd:g}", "Vab ab 0 0", dly_bits,
                       f"Vqrstb qrstb 0 {vdd:g}"],
                      ["Xnext g y vq 0 dbl2", "Xlsy y ref vq vdd 0 lsref", "Cref ref 0 20f"], ["Cg g 0 10f"]),
        "dbl2": Block("dbl2", "vq", "vq", "g y vq 0", [*supplies(where, (), quad=True), "Vg g 0 0"],
                      ["Xnext y ref vq vdd 0 lsref", "Cref ref 0 20f"], ["Cy y 0 8f"]),
        "lsref": Block("lsref", "vdd", "vdd", "y ref vq vdd 0", [*supplies(where, (), quad=True), "Vy y 0 0"],
                       ["Xpfd ref fbh up upb dn dnb vdd 0 pfd", "Vfbh fbh 0 0", "Cbbpd_ref ref 0 6f",
                        *(f"Cload_{net} {net} 0 5f" for net in ("up", "upb", "dn", "dnb"))], ["Cref ref 0 15f"]),
        "pfd": Block("pfd", "vdd", "vdd", "ref fb up upb dn dnb vdd 0",
                     [*supplies(where, ("ib_cp",)), "Vref ref 0 0", "Vfb fb 0 0"],
                     [icp_bits, f"Vpump pump_en 0 {vdd:g}",
                      "Xcp up upb dn dnb icp0 icp1 icp2 icp3 pump_en 0 0 0 vctrl ib_cp vdd 0 cp",
                      f"Vhold vctrl 0 {codes['vlock']:.6g}"],
                     [f"Cload_{net} {net} 0 20f" for net in ("up", "upb", "dn", "dnb")]),
        "lsring": Block("lsring", "vdd", "vdd", "osc ck vdd 0",
                        [*supplies(where, ()), f"Vosc osc 0 dc {codes['vreg'] / 2:.6g} ac 0"],
                        [ratio_bits, f"Vrstb rstb 0 {vdd:g}", "Xdiv ck n0 n1 rstb fb fbb vdd 0 div",
                         "Xobuf ck enable clkout vdd 0 obuf", "Cclkout clkout 0 200f", "Cload_fb fb 0 11f",
                         "Cload_fbb fbb 0 6f"], ["Cck ck 0 15f"], source="Vosc"),
        "div": Block("div", "vdd", "vdd", "ck n0 n1 rstb fb fbb vdd 0",
                     [*supplies(where, ()), "Vck ck 0 0", ratio_bits, f"Vrstb rstb 0 {vdd:g}"],
                     ["Cload_fb fb 0 11f", "Cload_fbb fbb 0 6f"], ["Cload_fb fb 0 11f", "Cload_fbb fbb 0 6f"]),
        "obuf": Block("obuf", "vdd", "vdd", "ck enable clkout vdd 0", [*supplies(where, ()), "Vck ck 0 0"],
                      ["Cclkout clkout 0 200f"], ["Cclkout clkout 0 200f"]),
    }


# ---- the stages of each path ------------------------------------------------

STAGES = {stage.name: stage for stage in [
    # squaring buffer: the gain stage sits at its replica's trip point
    Stage("sqbuf_gain", "sqbuf", {}, "o1", kind="natural", source="xtal"),
    Stage("sqbuf_slicer", "sqbuf", cut(("XMsn", "XMsp"), "o1", "x"), "o2"),
    Stage("sqbuf_driver", "sqbuf", cut(("XMbn", "XMbp"), "o2", "x"), "o3"),
    Stage("sqbuf_out", "sqbuf", cut(("XMdn", "XMdp"), "o3", "x"), "ck"),

    # duty corrector, a path (edges 1 and 2) and ab path (edges 3 and 4)
    Stage("dcc_split", "dcc", cut(("XMsn", "XMsp"), "ck", "x"), "ckb"),
    Stage("dcc_ramp_a", "dcc", cut(("XMpa", "XMsa"), "ck", "x"), "xa", kind="ramp", trip="dcc_trip_a"),
    Stage("dcc_trip_a", "dcc", cut(("XMtan", "XMtap"), "xa", "x"), "da1"),
    Stage("dcc_inv_a", "dcc", cut(("XMuan", "XMuap"), "da1", "x"), "da2"),
    Stage("dcc_out_a", "dcc", cut(("XMoan", "XMoap"), "da2", "x"), "a"),
    Stage("dcc_ramp_b", "dcc", cut(("XMpb", "XMsb"), "ckb", "x"), "xb", kind="ramp", trip="dcc_trip_b"),
    Stage("dcc_trip_b", "dcc", cut(("XMtbn", "XMtbp"), "xb", "x"), "db1"),
    Stage("dcc_inv_b", "dcc", cut(("XMubn", "XMubp"), "db1", "x"), "db2"),
    Stage("dcc_out_b", "dcc", cut(("XMobn", "XMobp"), "db2", "x"), "ab"),

    # doubler 1: the mux on a, then the delay that moves the mux to ab
    Stage("dbl1_mux_a", "dbl1", merged(cut(("XMnanb", "XMnapb"), "a", "x"), cut(("XMnana", "XMnapa"), "selb", "hi"),
                                       DBL1_PINS), "n1"),
    Stage("dbl1_g", "dbl1", merged(cut(("XMngn1", "XMngn4", "XMngpa"), "n1", "x"),
                                   cut(("XMngn2", "XMngn3", "XMngpb"), "n2", "hi"), DBL1_PINS), "g"),
    Stage("dbl1_restore_nand", "dbl1", merged(cut(("XMgb1n", "XMgb1p"), "g", "x"), DBL1_PINS), "gr1"),
    Stage("dbl1_restore", "dbl1", merged(cut(("XMgb2n", "XMgb2p"), "gr1", "x"), DBL1_PINS), "gr"),
    Stage("dbl1_ramp", "dbl1", merged(cut(("XMrst",), "gr", "x"), DBL1_PINS), "r", kind="ramp", trip="dbl1_compare"),
    Stage("dbl1_compare", "dbl1", merged(cut(("XMcmpr",), "r", "x"), DBL1_PINS), "co"),
    Stage("dbl1_clock_gate", "dbl1", merged(cut(("XMckgnb", "XMckgpb"), "co", "x"), DBL1_PINS), "ckb"),
    Stage("dbl1_clock", "dbl1", merged(cut(("XMckn", "XMckp"), "ckb", "x"), DBL1_PINS), "ck"),
    # The slave's hold inverters keep their pre-edge data, so s is a static function of the clock.
    Stage("dbl1_slave", "dbl1", merged(cut(("XMsanc", "XMsbnc", "XMskapc", "XMskbpc"), "ck", "x"),
                                       cut(("XMsapc", "XMsbpc", "XMskanc", "XMskbnc"), "ckb", "xb"),
                                       cut(("XMsan", "XMsap"), "mb", "hi"), cut(("XMsbn", "XMsbp"), "ma", "lo"),
                                       cut(("XMskan", "XMskap"), "sb", "lo"), cut(("XMskbn", "XMskbp"), "s", "hi"),
                                       DBL1_MASTER), "s"),
    Stage("dbl1_select", "dbl1", merged(cut(("XMseln", "XMselp"), "sb", "x"), DBL1_PINS), "sel"),
    Stage("dbl1_mux_select", "dbl1", merged(cut(("XMnana", "XMnapa"), "selb", "x"), cut(("XMnanb", "XMnapb"), "a", "hi"),
                                            DBL1_PINS), "n1"),

    # doubler 2, fast path of the XOR
    Stage("dbl2_in", "dbl2", cut(("XMt1n", "XMt1p"), "g", "x"), "gi"),
    Stage("dbl2_true", "dbl2", cut(("XMt2n", "XMt2p"), "gi", "x"), "gt"),
    Stage("dbl2_nand", "dbl2", merged(cut(("XMnanb", "XMnapb"), "gt", "x"), cut(("XMnana", "XMnapa"), "ea", "hi")), "n1"),
    Stage("dbl2_out", "dbl2", merged(cut(("XMnyn1", "XMnyn4", "XMnypa"), "n1", "x"),
                                     cut(("XMnyn2", "XMnyn3", "XMnypb"), "n2", "hi")), "y"),

    # level shifter to vdd
    Stage("lsref_in", "lsref", cut(("XMn1", "XMp1"), "in", "x"), "mid"),
    Stage("lsref_out", "lsref", cut(("XMn2", "XMp2"), "mid", "x"), "out"),

    # PFD, reference side to upb and feedback side to dnb; each keeper holds its pre-edge level
    Stage("pfd_ref_state", "pfd", merged(cut(("XMus1",), "ref", "x"), cut(("XMuk1", "XMuk2"), "chain1_up", "lo"),
                                         PFD_REF_PINS), "state_up"),
    Stage("pfd_ref_chain1", "pfd", merged(cut(("XMu1n", "XMu1p"), "state_up", "x"), PFD_REF_PINS), "chain1_up"),
    Stage("pfd_ref_chain2", "pfd", merged(cut(("XMu2n", "XMu2p"), "chain1_up", "x"), PFD_REF_PINS), "chain2_up"),
    Stage("pfd_ref_chain3", "pfd", merged(cut(("XMu3n", "XMu3p"), "chain2_up", "x"), PFD_REF_PINS), "chain3_up"),
    Stage("pfd_ref_upb", "pfd", merged(cut(("XMu4n", "XMu4p"), "chain3_up", "x"), PFD_REF_PINS), "upb"),
    Stage("pfd_fb_state", "pfd", merged(cut(("XMds1",), "fb", "x"), cut(("XMdk1", "XMdk2"), "chain1_dn", "lo"),
                                        PFD_FB_PINS), "state_dn"),
    Stage("pfd_fb_chain1", "pfd", merged(cut(("XMd1n", "XMd1p"), "state_dn", "x"), PFD_FB_PINS), "chain1_dn"),
    Stage("pfd_fb_chain2", "pfd", merged(cut(("XMd2n", "XMd2p"), "chain1_dn", "x"), PFD_FB_PINS), "chain2_dn"),
    Stage("pfd_fb_chain3", "pfd", merged(cut(("XMd3n", "XMd3p"), "chain2_dn", "x"), PFD_FB_PINS), "chain3_dn"),
    Stage("pfd_fb_dnb", "pfd", merged(cut(("XMd4n", "XMd4p"), "chain3_dn", "x"), PFD_FB_PINS), "dnb"),

    # ring level shifter: the first inverter is held at its trip point by its feedback resistor
    Stage("lsring_in", "lsring", {}, "stage1", kind="natural", source="osc"),
    Stage("lsring_mid", "lsring", cut(("XM3", "XM4"), "stage1", "x"), "stage2"),
    Stage("lsring_out", "lsring", cut(("XM5", "XM6"), "stage2", "x"), "out"),

    # divider's fb edge: clock buffer, flop 1's output stage, fb driver. q1b is a dynamic node,
    # frozen as an inverter whose pull-up takes the clock in place of y1.
    Stage("div_clockb", "div", merged(cut(("XMckap", "XMckan"), "ck", "x"), DIV_PINS), "clockb"),
    Stage("div_clock", "div", merged(cut(("XMckbp", "XMckbn"), "clockb", "x"), DIV_PINS), "clock"),
    Stage("div_q1b", "div", merged(cut(("XMc1n2",), "clock", "x"), cut(("XMc1p",), "y1", "x"),
                                   cut(("XMc1n1",), "y1", "hi"), DIV_PINS), "q1b"),
    Stage("div_fb", "div", merged(cut(("XMobp", "XMobn"), "fbp", "x"), cut(("XMxbp", "XMxbn"), "fbb", "hi"),
                                  DIV_PINS), "fb"),

    # output buffer
    Stage("obuf_gate", "obuf", cut(("XMgp1", "XMgn1"), "in", "x"), "gate"),
    Stage("obuf_drive2", "obuf", cut(("XMs2p", "XMs2n"), "gate", "x"), "drive2"),
    Stage("obuf_drive3", "obuf", cut(("XMs3p", "XMs3n"), "drive2", "x"), "drive3"),
    Stage("obuf_out", "obuf", cut(("XMs4p", "XMs4n"), "drive3", "x"), "out"),
]}


# ============================================================================
# frozen runs
# ============================================================================

class FrozenRun:
    """One stage's deck in an ngspice session: the frozen copy of its cell in its block."""

    def __init__(self, where, folder, stage, block, trip=None):
        self.where, self.folder, self.stage, self.block = where, Path(folder), stage, block
        self.name = stage.name
        lines = subcircuit(cell_text(block.cell), block.cell)
        copy, ports = frozen_cell(lines, f"{block.cell}_{stage.name}", stage.cuts, block.supply, [stage.out])
        outer = block.ports.split()
        wiring = dict(zip(ports, outer))
        self.out = wiring.get(stage.out, "out")
        extra = ["out"] if stage.out not in wiring else []
        natural = stage.kind == "natural"
        around = [line.replace(" ac 0", " ac 1") if natural and line.split()[0] == block.source else line
                  for line in block.lines]
        around += block.load if stage.out in wiring else block.light
        body = [*copy, *around, RSHUNT,
                f"Xdut {block.ports} frz frzb {' '.join(extra)} {block.cell}_{stage.name}",
                f"Vfrz frz 0 dc 0 ac {0 if natural else 1} pwl(0 0 1 0)",
                f"Efrzb frzb 0 {block.net} frz 1"]
        if stage.kind == "ramp":
            body += [f"Rhold {self.out} hold 1 noisy=0", f"Lhold hold held {HOLD_HENRY:g}",
                     f"Vhold held 0 dc {trip:.6g} ac 1"]
        self.session = spice.Session("\n".join(body), self.folder, stage.name, where)
        self.level = None

    def values(self, *expressions):
        text = self.session.command(*(f"print {expression}" for expression in expressions))
        found = re.findall(r"=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if len(found) != len(expressions):
            raise NoiseError(f"{self.name}: could not read {', '.join(expressions)}")
        return [float(value) for value in found]

    def output_at(self, level):
        """The output at frz = level. The PWL is set to the level as well, because ngspice falls
        back to a transient operating point, which reads the PWL, when its steppings fail."""
        self.session.command(f"alter vfrz dc = {level:.9g}", f"alter @vfrz[pwl] = [ 0 {level:.9g} 1 {level:.9g} ]", "op")
        output, held, self.supply = self.values(f"v({self.out})", "v(frz)", f"v({self.block.net})")
        if abs(held - level) > 1e-6:
            raise NoiseError(f"{self.name}: the operating point holds frz at {held:.6g} V, not {level:.6g} V")
        return output

    def sweep(self, top):
        """frz up from 0 to top and back down, slowly: the mean of the two inputs at which the
        output crosses half its supply, their difference (the stage's lag) and the gain there."""
        pairs = f"0 0 {SWEEP_SPAN:g} {top:.6g} {2 * SWEEP_SPAN:g} 0"
        self.session.command(f"alter @vfrz[pwl] = [ {pairs} ]",
                             f"tran {SWEEP_SPAN / SWEEP_STEPS:.4g} {2 * SWEEP_SPAN:g} 0 {SWEEP_SPAN / SWEEP_STEPS:.4g}",
                             f"wrdata {self.name}_sweep.txt v({self.out}) v(frz) v({self.block.net})")
        time, wave = measure.read_columns(self.folder / f"{self.name}_sweep.txt", ["out", "frz", "supply"])
        self.supply = float(np.median(wave["supply"]))
        found = [measure.crossings(time, wave["out"], self.supply / 2, rising=edge) for edge in (True, False)]
        if [len(crossings) for crossings in found] != [1, 1]:
            raise NoiseError(f"{self.name}: the output crosses half its supply {len(found[0])} times up and "
                             f"{len(found[1])} times down over the sweep")
        up, down = (float(np.interp(crossings[0], time, wave["frz"])) for crossings in found)
        first = min(crossings[0] for crossings in found)
        index = int(np.searchsorted(time, first))
        span = slice(max(index - 1, 0), min(index + 1, len(time) - 1) + 1)
        gain = np.polyfit(wave["frz"][span], wave["out"][span], 1)[0] if np.ptp(wave["frz"][span]) > 0 else 0.0
        return (up + down) / 2, abs(up - down), float(gain)

    def freeze(self):
        """Set frz where the output sits at half its supply; return that input level.

        A slow sweep up and back gives a first level, the mean of its two crossings, and the gain
        there. A Newton step on the operating point usually finishes; failing that, operating
        points halve a bracket about the level, widened until it holds the switching point. Each
        operating point of the larger cells costs about a second, so their number is kept low."""
        top = self.where["vdd"] + 0.05
        centre, lag, gain = self.sweep(top)
        tolerance = MID_TOLERANCE * self.supply
        offset = self.output_at(centre) - self.supply / 2
        if abs(offset) < tolerance:
            self.level, self.threshold = centre, self.supply / 2
            return centre
        width = lag / 2 + BRACKET_LEAST
        if gain != 0:
            step = min(max(-offset / gain, -width), width)
            second = self.output_at(centre + step) - self.supply / 2
            if abs(second) < tolerance:
                self.level, self.threshold = centre + step, self.supply / 2
                return self.level
            if second * offset < 0:
                low, high = sorted([centre, centre + step])
                below = offset if low == centre else second
                return self.bisect(low, high, below)
        for _ in range(BRACKET_TRIES):
            low, high = max(centre - width, 0.0), min(centre + width, top)
            below = self.output_at(low) - self.supply / 2
            above = self.output_at(high) - self.supply / 2
            if below * above < 0:
                return self.bisect(low, high, below)
            width *= 2
        raise NoiseError(f"{self.name}: no bracket about {centre:.4g} V holds the switching point")

    def bisect(self, low, high, below):
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            offset = self.output_at(middle) - self.supply / 2
            if abs(offset) < MID_TOLERANCE * self.supply:
                self.level, self.threshold = middle, self.supply / 2
                return middle
            if (offset < 0) == (below < 0):
                low, below = middle, offset
            else:
                high = middle
        raise NoiseError(f"{self.name}: the output is {offset:+.3g} V from half its supply after "
                         f"{BISECTIONS} halvings")

    def hold(self, trip):
        """The ramp's switch on, and its node held at trip."""
        self.output_at(self.where["vdd"])
        node, = self.values(f"v({self.out})")
        if abs(node - trip) > 1e-3:
            raise NoiseError(f"{self.name}: the held node sits at {node:.4g} V, not {trip:.4g} V")
        self.level, self.threshold = self.where["vdd"], trip

    def natural(self):
        self.session.command("op")
        self.threshold, self.supply = self.values(f"v({self.out})", f"v({self.block.net})")

    def noise(self, source="vfrz"):
        """(freq, output density, input-referred density) at the present operating point."""
        self.session.command(f"noise v({self.out}) {source.lower()} dec {NOISE_PER_DECADE} {NOISE_FROM:g} {NOISE_TO:g}",
                             "setplot previous", f"wrdata {self.name}_noise.txt onoise_spectrum inoise_spectrum")
        return read_spectrum(self.folder / f"{self.name}_noise.txt")

    def close(self):
        self.session.close()


# ============================================================================
# switching transients of the real blocks
# ============================================================================

def instance_nets(text, instance, cell_ports):
    """{cell port: net} of one instance line in a netlist."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^{instance}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise NoiseError(f"no instance {instance}")
    nets = found.group(1).split()[:-1]
    if len(nets) != len(cell_ports):
        raise NoiseError(f"{instance} has {len(nets)} nets for {len(cell_ports)} ports")
    return dict(zip(cell_ports, nets))


def cell_ports(cell):
    header = subcircuit(cell_text(cell), cell)[0].split()
    return [word for word in header[2:] if "=" not in word and word.lower() != "params:"]


class Placed:
    """Where a block's nets are in a transient: an instance path and its port nets."""

    def __init__(self, prefix, ports):
        self.prefix, self.ports = prefix, ports

    def vector(self, net):
        return self.ports.get(net) or f"{self.prefix}.{net}"


def quad_places(lines):
    """The quadrupler's cells in the deck lines of corner.quad_lines, as vectors of the top level."""
    text = (ROOT / "levels/quad.sp").read_text()
    top = instance_nets("\n".join(lines), "Xquad", subcircuit(text, "quad")[0].split()[2:])
    places = {}
    for block, instance in (("sqbuf", "Xsq"), ("dcc", "Xdcc"), ("dbl1", "Xd1"), ("dbl2", "Xd2"), ("lsref", "Xlsy")):
        nets = instance_nets(text, instance, cell_ports(block))
        places[block] = Placed(f"xquad.{instance.lower()}",
                               {port: top.get(net) or f"xquad.{net}" for port, net in nets.items()})
    return places


TRANSIENT_CPU = {}


def transient(where, folder, name, body, stop, step, vectors):
    """Run a transient and return time and {vector: values}."""
    names = " ".join(f"v({vector})" for vector in vectors)
    before = cpu_seconds()
    spice.run("\n".join(body + [".options method=trap", ".control", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
                                f"wrdata {name}.txt {names}", ".endc"]), folder, name, where)
    TRANSIENT_CPU[name] = cpu_seconds() - before
    time, wave = measure.read_columns(Path(folder) / f"{name}.txt", list(vectors))
    return time, wave


QUAD_STOP = 17e-9
QUAD_RELEASE = 0.3e-9
RING_STOP = 12e-9
PFD_EDGE = 0.5e-9
PFD_LAG = 60e-12
PFD_PERIOD = 2e-9
TRANSIENT_STEP = 10e-12
QUAD_STEP = corner.QUAD_STEP
SETTLED = 1e-9


def quad_transient(where, folder, codes, amplitude, stages):
    """The quadrupler in its place, from the doubler's release through one crystal cycle."""
    lines = corner.quad_lines(where, codes["dcc"], codes["dly"], detector=False, amplitude=amplitude)
    lines = [f"Vqrstb qrstb 0 pwl(0 0 {QUAD_RELEASE:g} 0 {QUAD_RELEASE + 0.1e-9:g} {where['vdd']:g})"
             if line.startswith("Vqrstb ") else line for line in lines]
    places = quad_places(lines)
    vectors = {"xtal", "xquad.vq"}
    for stage in stages:
        place = places[stage.block]
        vectors |= {place.vector(stage.out)} | ({place.vector(stage.input)} if stage.input else set())
    time, wave = transient(where, folder, f"switching_{amplitude:g}", lines, QUAD_STOP, QUAD_STEP, sorted(vectors))
    return time, wave, places


def sqbuf_transient(where, folder, block, amplitude, stages):
    """The squaring buffer alone with the duty corrector as its load, the crystal at amplitude."""
    lines = [line.replace("sin(0 0.6 ", f"sin(0 {amplitude / 2:g} ") for line in block.lines]
    lines += block.load + [f"Xdut {block.ports} sqbuf"]
    places = {"sqbuf": Placed("xdut", {"xin": "xin", "ck": "ck", "vq": "vq"})}
    vectors = {"xtal", "vq"}
    for stage in stages:
        vectors |= {places["sqbuf"].vector(stage.out)} | ({places["sqbuf"].vector(stage.input)} if stage.input else set())
    time, wave = transient(where, folder, f"switching_{amplitude:g}", lines, QUAD_STOP, QUAD_STEP, sorted(vectors))
    return time, wave, places


def ring_transient(where, folder, codes, stages):
    """The ring at the 960 MHz lock point on a quiet supply, lsring, the divider and obuf."""
    vdd = where["vdd"]
    lines = [f"Vdd vdd 0 {vdd:g}", f"Vreg vreg 0 {codes['vreg']:.6g}",
             corner.code_sources({**corner.bits("band", codes["band"], 3), **corner.bits("n", corner.RATIO_BITS[RATIO], 2)}, vdd),
             f"Ven enable 0 {vdd:g}", "Xring band0 band1 band2 osc vreg 0 ring", "Xls osc ck vdd 0 lsring",
             "Xdiv ck n0 n1 enable fb fbb vdd 0 div", "Xobuf ck enable clkout vdd 0 obuf", "Cclkout clkout 0 200f",
             "Cload_fb fb 0 11f", "Cload_fbb fbb 0 6f", ".ic v(osc)=0"]
    places = {"lsring": Placed("xls", {"in": "osc", "out": "ck"}),
              "div": Placed("xdiv", {"ck": "ck", "fb": "fb", "fbb": "fbb"}),
              "obuf": Placed("xobuf", {"in": "ck", "out": "clkout"})}
    vectors = {"osc"}
    for stage in stages:
        place = places[stage.block]
        vectors |= {place.vector(stage.out)} | ({place.vector(stage.input)} if stage.input else set())
    time, wave = transient(where, folder, "switching_ring", lines, RING_STOP, TRANSIENT_STEP / 2, sorted(vectors))
    return time, wave, places


def pulse_points(starts, width, level, slope):
    """PWL points of pulses from 0 to level, each edge at slope, rising at each of starts."""
    edge = level / slope
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.6g} 0", f"{start + edge:.6g} {level:g}", f"{start + edge + width:.6g} {level:g}",
                   f"{start + 2 * edge + width:.6g} 0"]
    return " ".join(points)


def pfd_transient(where, folder, codes, ref_slope, fb_slope, stages):
    """The PFD into the pump, ref and then fb rising at their own slopes, twice: the first
    comparison starts the PFD from its power-up state and gives no pulse."""
    vdd = where["vdd"]
    starts = [PFD_EDGE, PFD_EDGE + PFD_PERIOD]
    lines = [*supplies(where, ("ib_cp",)), f"Vref ref 0 pwl({pulse_points(starts, PFD_PERIOD / 2, vdd, ref_slope)})",
             f"Vfb fb 0 pwl({pulse_points([start + PFD_LAG for start in starts], PFD_PERIOD / 2, vdd, fb_slope)})",
             "Xpfd ref fb up upb dn dnb vdd 0 pfd",
             corner.code_sources(corner.bits("icp", codes["icp"], 4), vdd), f"Vpump pump_en 0 {vdd:g}",
             "Xcp up upb dn dnb icp0 icp1 icp2 icp3 pump_en 0 0 0 vctrl ib_cp vdd 0 cp",
             f"Vhold vctrl 0 {codes['vlock']:.6g}"]
    places = {"pfd": Placed("xpfd", {"ref": "ref", "fb": "fb", "upb": "upb", "dnb": "dnb"})}
    vectors = set()
    for stage in stages:
        vectors |= {places["pfd"].vector(stage.out), places["pfd"].vector(stage.input)}
    time, wave = transient(where, folder, "switching_pfd", lines, PFD_EDGE + 2 * PFD_PERIOD, TRANSIENT_STEP / 2,
                           sorted(vectors))
    return time, wave, places


# ============================================================================
# stages measured
# ============================================================================

class Switching:
    """A stage's figures: its densities at the frozen point, its slopes and its interval."""

    def __init__(self, stage, freq, out_psd, in_psd, threshold, level):
        self.stage, self.freq, self.out_psd, self.in_psd = stage, freq, out_psd, in_psd
        self.threshold, self.level = threshold, level
        self.out_slope = self.in_slope = self.interval = None
        self.cpu = 0.0

    def density(self):
        if self.stage.kind == "ramp":
            return edge_density(self.freq, self.out_psd, self.out_slope, self.interval)
        return edge_density(self.freq, self.out_psd, self.out_slope, self.interval, self.in_psd, self.in_slope)

    def jitter(self):
        return edge_jitter(self.freq, self.density())

    def row(self):
        return {"jitter_s": self.jitter(), "out_slope_v_per_s": self.out_slope,
                "in_slope_v_per_s": self.in_slope, "interval_s": self.interval, "level_v": self.level,
                "threshold_v": self.threshold, "cpu_s": self.cpu}


BLOCK_SUPPLY = {"sqbuf": "vq", "dcc": "vq", "dbl1": "vq", "dbl2": "vq", "lsref": "vdd", "pfd": "vdd",
                "lsring": "vdd", "div": "vdd", "obuf": "vdd"}


def slopes(result, time, wave, place, supply):
    """Output slope, input slope and interval of one stage from its block's transient."""
    stage = result.stage
    keep = time > SETTLED
    out = wave[place.vector(stage.out)][keep]
    when = time[keep]
    result.out_slope = least_slope(when, out, result.threshold, f"{stage.name} output")
    if stage.kind == "ramp":
        switch = wave[place.vector(stage.input)]
        trips = measure.crossings(when, out, result.threshold, rising=False)
        starts = np.sort(np.concatenate([measure.crossings(time, switch, supply / 2, rising=edge) for edge in (True, False)]))
        before = starts[starts < trips[0]] if len(trips) else []
        if len(before) == 0:
            raise NoiseError(f"{stage.name}: no switch edge before the ramp's trip")
        result.interval = float(trips[0] - before[-1])
        return
    result.interval = supply / result.out_slope
    if stage.kind == "natural":
        source = wave[stage.source][keep]
        result.in_slope = least_slope(when, source, float(np.mean(source)), f"{stage.name} source")
    else:
        result.in_slope = least_slope(when, wave[place.vector(stage.input)][keep], result.level, f"{stage.name} input")


def frozen_figures(where, folder, stage, block, trip=None):
    """Run one stage's frozen deck: its switching point and its densities there."""
    run = FrozenRun(where, folder, stage, block, trip)
    try:
        if stage.kind == "gate":
            run.freeze()
            freq, out_psd, in_psd = run.noise()
        elif stage.kind == "ramp":
            run.hold(trip)
            freq, out_psd, in_psd = run.noise("vhold")
        else:
            # A self-biased stage's bias network blocks its source at low frequencies, so ngspice's
            # input-referred noise there is not what shifts the crossing. The signal passes at the
            # peak of the source's gain, and the output's noise is referred back through that.
            run.natural()
            freq, out_psd, referred = run.noise(block.source)
            gain = np.sqrt(out_psd / np.maximum(referred, 1e-300))
            in_psd = out_psd / np.max(gain) ** 2
    finally:
        run.close()
    return Switching(stage, freq, out_psd, in_psd, run.threshold, run.level), run.supply


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def stage_figures(where, folder, names, block_map, time, wave, places):
    """Every named stage, trip stages before their ramps, with slopes from the transient."""
    results = {}
    order = sorted(names, key=lambda name: STAGES[name].kind == "ramp")
    for name in order:
        stage = STAGES[name]
        place = places[stage.block]
        trip = results[stage.trip].level if stage.kind == "ramp" else None
        before = cpu_seconds()
        result, supply = frozen_figures(where, folder, stage, block_map[stage.block], trip)
        result.cpu = cpu_seconds() - before
        slopes(result, time, wave, place, supply)
        results[name] = result
    return results


# ============================================================================
# paths of the edges
# ============================================================================

SQBUF = ["sqbuf_gain", "sqbuf_slicer", "sqbuf_driver", "sqbuf_out"]
A_SIDE = ["dcc_ramp_a", "dcc_trip_a", "dcc_inv_a", "dcc_out_a"]
B_SIDE = ["dcc_split", "dcc_ramp_b", "dcc_trip_b", "dcc_inv_b", "dcc_out_b"]
# The mux on ab and its g are drawn as those on a, so edges 3 and 4 take the a side's figures.
RISE = ["dbl1_mux_a", "dbl1_g"]
DELAY = ["dbl1_restore_nand", "dbl1_restore", "dbl1_ramp", "dbl1_compare", "dbl1_clock_gate", "dbl1_clock",
         "dbl1_slave", "dbl1_select", "dbl1_mux_select", "dbl1_g"]
TO_PUMP = ["dbl2_in", "dbl2_true", "dbl2_nand", "dbl2_out", "lsref_in", "lsref_out",
           "pfd_ref_state", "pfd_ref_chain1", "pfd_ref_chain2", "pfd_ref_chain3", "pfd_ref_upb"]
EDGE_PATHS = {1: SQBUF + A_SIDE + RISE + TO_PUMP, 2: SQBUF + A_SIDE + RISE + DELAY + TO_PUMP,
              3: SQBUF + B_SIDE + RISE + TO_PUMP, 4: SQBUF + B_SIDE + RISE + DELAY + TO_PUMP}
FEEDBACK = ["div_clockb", "div_clock", "div_q1b", "div_fb",
            "pfd_fb_state", "pfd_fb_chain1", "pfd_fb_chain2", "pfd_fb_chain3", "pfd_fb_dnb"]
LSRING = ["lsring_in", "lsring_mid", "lsring_out"]
OBUF = ["obuf_gate", "obuf_drive2", "obuf_drive3", "obuf_out"]
QUAD = [name for name in STAGES if STAGES[name].block in ("sqbuf", "dcc", "dbl1", "dbl2", "lsref")]
PFD_REF = [name for name in STAGES if name.startswith("pfd_ref")]
PFD_FB = [name for name in STAGES if name.startswith("pfd_fb")]


def path_density(results, names):
    """Sum of the stages' time-error densities along a path (a stage may switch twice)."""
    missing = [name for name in names if name not in results]
    if missing or not names:
        raise NoiseError(f"no figures for stage {', '.join(missing) or 'of an empty path'}")
    freq = results[names[0]].freq
    total = np.zeros(len(freq))
    for name in names:
        if results[name].freq.shape != freq.shape or np.any(results[name].freq != freq):
            raise NoiseError(f"{name} has its spectrum on another grid")
        total += results[name].density()
    return freq, total


def edge_jitters(results):
    """Each reference edge's rms (s), its path's stages summed."""
    return {edge: edge_jitter(*path_density(results, names)) for edge, names in EDGE_PATHS.items()}


# Each process is a group of stages that switch together, with the moments of the crystal cycle
# at which they switch and the reference edges that each switching moves. The same devices
# switching at two moments carry one noise, so their slow noise moves both edges alike.
QUARTER = measure.CRYSTAL / 4
EDGE_TIMES = [0.0, QUARTER, 2 * QUARTER, 3 * QUARTER]
PROCESSES = {
    "sqbuf": (SQBUF, [(0.0, EDGE_TIMES[:2]), (2 * QUARTER, EDGE_TIMES[2:])]),
    "dcc a": (A_SIDE, [(0.0, EDGE_TIMES[:2])]),
    "dcc ab": (B_SIDE, [(2 * QUARTER, EDGE_TIMES[2:])]),
    "dbl1 mux a": (RISE, [(0.0, EDGE_TIMES[:2])]),
    "dbl1 mux ab": (RISE, [(2 * QUARTER, EDGE_TIMES[2:])]),
    "dbl1 delay": (DELAY, [(QUARTER, [QUARTER]), (3 * QUARTER, [3 * QUARTER])]),
    "to the pump": (TO_PUMP, [(time, [time]) for time in EDGE_TIMES]),
}


def reference_parts(results):
    """The reference edges' time error as the loop's comparisons see it, one part a process."""
    grid = model_noise.band_grid()
    parts = {}
    for name, (stages, transitions) in PROCESSES.items():
        freq, density = path_density(results, stages)
        try:
            found = model_noise.sampled(freq, density, measure.CRYSTAL, QUARTER, transitions, grid)
        except model_noise.NoiseError as error:
            raise NoiseError(f"{name}: {error}") from None
        parts[name] = model_noise.Part(grid, found, "low_pass", name)
    return parts


def folded_part(results, names, rate, shape, label):
    freq, density = path_density(results, names)
    grid = model_noise.band_grid()
    try:
        folded = model_noise.fold(freq, density, rate, grid)
    except model_noise.NoiseError as error:
        raise NoiseError(str(error)) from None
    return model_noise.Part(grid, folded, shape, label)


# ============================================================================
# pump and filter
# ============================================================================

def pump_noise(where, folder, codes):
    """vctrl's density with the pump's legs into vctrl (up and down on) and on dump (off), the
    filter and the regulator's input on vctrl, which a large inductor holds at the lock point."""
    vdd = where["vdd"]
    body = [
        *supplies(where, ("ib_cp", "ib_ldor")),
        corner.code_sources(corner.bits("icp", codes["icp"], 4), vdd),
        f"Vpump pump_en 0 {vdd:g}",
        "Vup up 0 0", f"Vupb upb 0 {vdd:g}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd:g}",
        "Xcp up upb dn dnb icp0 icp1 icp2 icp3 pump_en 0 0 0 vctrl ib_cp vdd 0 cp",
        "Xlpf vctrl 0 lpf",
        "Xldo enable vctrl vreg ib_ldor vdd 0 ldo",
        corner.code_sources(corner.bits("band", codes["band"], 3), vdd),
        "Xring band0 band1 band2 osc vreg 0 ring",
        f"Lhold vctrl held {HOLD_HENRY:g}",
        f"Vhold held 0 dc {codes['vlock']:.6g} ac 1",
        RSHUNT,
        ".control",
        f"noise v(vctrl) vhold dec {NOISE_PER_DECADE} {NOISE_FROM:g} {NOISE_TO:g}",
        "setplot previous",
        "wrdata pump_off.txt onoise_spectrum inoise_spectrum",
        f"alter vup dc = {vdd:g}", "alter vupb dc = 0", f"alter vdn dc = {vdd:g}", "alter vdnb dc = 0",
        f"noise v(vctrl) vhold dec {NOISE_PER_DECADE} {NOISE_FROM:g} {NOISE_TO:g}",
        "setplot previous",
        "wrdata pump_on.txt onoise_spectrum inoise_spectrum",
        ".endc",
    ]
    spice.run("\n".join(body), folder, "pump_noise", where)
    freq, off, _ = read_spectrum(Path(folder) / "pump_off.txt")
    again, on, _ = read_spectrum(Path(folder) / "pump_on.txt")
    if again.shape != freq.shape or np.any(again != freq):
        raise NoiseError("the pump's two spectra lie on different grids")
    return freq, on, off


# ============================================================================
# the estimate's sources
# ============================================================================

def measure_sources(where, folder, codes):
    """Every stage's figures, the reference edges' parts at each crystal amplitude, the pump's
    vctrl density and the divider's parts, as model parts; with a table of every stage.

    codes holds dcc, dly, icp, band, vlock and vreg (the 960 MHz lock point), and duty, the share
    of each comparison that the pump's legs conduct into vctrl."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    where_blocks = blocks(where, codes)
    fcmp = 4 / measure.CRYSTAL
    fout = RATIO * fcmp

    # The full quadrupler runs at the larger amplitude; at the smaller one only the squaring
    # buffer's stages are taken, since its output edge is as sharp at both.
    runs = {}
    for amplitude in sorted(AMPLITUDES, reverse=True):
        if amplitude == max(AMPLITUDES):
            names = QUAD
            time, wave, places = quad_transient(where, folder, codes, amplitude, [STAGES[name] for name in names])
        else:
            names = SQBUF
            time, wave, places = sqbuf_transient(where, folder, where_blocks["sqbuf"], amplitude,
                                                 [STAGES[name] for name in names])
        runs[amplitude] = stage_figures(where, folder / f"stages_{amplitude:g}", names, where_blocks, time, wave, places)
        if amplitude == max(AMPLITUDES):
            keep = time > SETTLED
            ref_slope = least_slope(time[keep], wave["ref"][keep], where["vdd"] / 2, "ref")
    ring_names = LSRING + FEEDBACK[:4] + OBUF
    time, wave, places = ring_transient(where, folder, codes, [STAGES[name] for name in ring_names])
    ring = stage_figures(where, folder / "stages_ring", ring_names, where_blocks, time, wave, places)
    keep = time > SETTLED
    fb_slope = least_slope(time[keep], wave["fb"][keep], where["vdd"] / 2, "fb")
    quad = runs[max(AMPLITUDES)]
    time, wave, places = pfd_transient(where, folder, codes, ref_slope, fb_slope, [STAGES[name] for name in PFD_REF + PFD_FB])
    pfd = stage_figures(where, folder / "stages_pfd", PFD_REF + PFD_FB, where_blocks, time, wave, places)

    stages = {**quad, **ring, **pfd}
    reference, table = {}, {}
    for amplitude in AMPLITUDES:
        results = {**stages, **runs[amplitude]}
        reference[amplitude] = {"edges_s": edge_jitters(results), "parts": reference_parts(results)}
        table[amplitude] = {name: results[name].row() for name in SQBUF}
    divider = [folded_part(stages, FEEDBACK, fcmp, "low_pass", "divider and PFD feedback side"),
               folded_part(stages, LSRING, fout, "high_pass", "lsring"),
               folded_part(stages, OBUF, fout, "direct", "obuf")]

    freq, on, off = pump_noise(where, folder, codes)
    pump = [model_noise.Part(freq, off, "vctrl", "filter and the pump's steady parts"),
            model_noise.Part(freq, duty_weighted(on, off, codes["duty"]) - off, "vctrl", "the pump's legs")]
    rows = {name: result.row() for name, result in stages.items()}
    return {"reference": reference, "divider": divider, "pump": pump, "stages": rows, "sqbuf": table}


# ============================================================================
# command line
# ============================================================================

def main():
    """The noise decks alone at one corner, on the loop of a parameter file: every stage's jitter
    and the reference, pump and divider parts at the output. The ring's part is ring_noise's."""
    import argparse
    import json

    import fit
    from model import noise as shaping
    from model import params as model_params
    parser = argparse.ArgumentParser(description="noise decks of the random-jitter estimate")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--params", default=str(ROOT / "model/nominal_tt.json"), help="the loop's parameter file")
    parser.add_argument("--dir", help="run folder (default build/run/noise_CORNER)")
    args = parser.parse_args()
    where = spice.corner(args.corner)
    folder = Path(args.dir or ROOT / "build/run" / f"noise_{where['name']}")
    params = model_params.load(args.params)
    row = fit.figures(params)[RATIO]
    try:
        found = measure_sources(where, folder, fit.noise_codes(params, row))
    except (spice.SimulationError, measure.MeasureError, NoiseError) as error:
        sys.exit(f"noise decks failed: {error}")
    transfers = shaping.model_transfers(params, RATIO, row["icp"])
    print("note: every figure below is an estimate from .noise at each stage's switching point")
    for name, values in found["stages"].items():
        print(f"{name}_ps = {values['jitter_s'] * 1e12:.4g}")
    for amplitude, reference in found["reference"].items():
        for name, part in reference["parts"].items():
            print(f"reference_{amplitude:g}v_{name.replace(' ', '_')}_ps = {shaping.part_jitter(part, transfers) * 1e12:.4g}")
    for part in found["pump"] + found["divider"]:
        label = re.sub(r"\W+", "_", part.label).strip("_")
        print(f"{label}_ps = {shaping.part_jitter(part, transfers) * 1e12:.4g}")
    (folder / "stages.json").write_text(json.dumps(found["stages"], indent=1) + "\n")


if __name__ == "__main__":
    main()
