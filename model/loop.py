# ============================================================================
# loop.py  Edge-by-edge time-domain model of the DUBRA loop
# ============================================================================

import bisect
import cmath
import math
import numbers
import random
from dataclasses import dataclass

import numpy as np

from .params import AMPLITUDES, BANDS, CODES, EDGES, validate
from .statespace import Modal, matrices, phi1, regulator_row

RATIOS = {0: 4, 1: 5, 2: 6}
NAN = float("nan")
REFINE_V = 4e-3
PANELS = 4
CROSSING_ITERATIONS = 60
CROSSING_RESOLUTION = 1e-15


@dataclass
class Controls:            # what dubra_ctrl drives, held from one strobe to the next
    enable: bool = True    # the IP's enable pin (bias, quadrupler's regulator, quadrupler)
    ring_en: bool = False
    pump_en: bool = False
    preset: bool = True
    lvl: int = 0           # lvl1 lvl0: 0 vmid, 1 vmid - 0.1 V, 2 vmid + 0.1 V
    div_rstb: bool = False
    out_en: bool = False
    ratio_code: int = 2    # n1 n0: 0 -> 4, 1 -> 5, 2 -> 6, 3 holds the last ratio
    band: int = 0
    icp: int = 5
    dly: int = 0           # dly[9:8] coarse, dly[7:0] fine
    dcc: int = 64
    ofs: int = 64


@dataclass
class Observation:         # what dubra_ctrl reads at the next strobe
    s: tuple               # (s1, s2, s3, s4): s_i = 1 when fb leads reference edge i
    c: int                 # 4-bit Gray code of the free-running fb edge count at this strobe
    win: int               # lockdet: 1 when none of the four comparisons of the last crystal cycle missed
    count: int             # fb edges since the last strobe (diagnostic)
    phase_error_s: tuple   # fb minus ref at the last four comparisons, edges 1 to 4 (nan where none)
    vctrl: float
    vreg: float
    f_ring: float
    time_s: float


FIELDS = (("lvl", 0, 2), ("ratio_code", 0, 3), ("band", 0, BANDS - 1), ("icp", 0, CODES - 1),
          ("dly", 0, 1023), ("dcc", 0, 127), ("ofs", 0, 127))


def check_controls(controls):
    for name, low, high in FIELDS:
        value = getattr(controls, name)
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not low <= value <= high:
            raise ValueError(f"control {name} must be an integer from {low} to {high}, not {value!r}")


def gray(count):
    """4-bit Gray code of a count."""
    count &= 15
    return count ^ (count >> 1)


def spline_curvature(xs, ys):
    """Second derivatives of the natural cubic spline through (xs, ys)."""
    count = len(xs)
    if count < 3:
        return [0.0] * count
    matrix = np.zeros((count, count))
    rhs = np.zeros(count)
    matrix[0, 0] = matrix[-1, -1] = 1.0
    for i in range(1, count - 1):
        left, right = xs[i] - xs[i - 1], xs[i + 1] - xs[i]
        matrix[i, i - 1], matrix[i, i], matrix[i, i + 1] = left / 6, (left + right) / 3, right / 6
        rhs[i] = (ys[i + 1] - ys[i]) / right - (ys[i] - ys[i - 1]) / left
    return [float(value) for value in np.linalg.solve(matrix, rhs)]


def spline_cubics(xs, ys):
    """Per interval, (c0, c1, c2, c3) of y = c0 + c1 t + c2 t^2 + c3 t^3 with t = x - xs[i]."""
    curvature = spline_curvature(xs, ys)
    cubics = []
    for i in range(len(xs) - 1):
        width = xs[i + 1] - xs[i]
        m0, m1 = curvature[i], curvature[i + 1]
        cubics.append((ys[i], (ys[i + 1] - ys[i]) / width - width * (2 * m0 + m1) / 6,
                       m0 / 2, (m1 - m0) / (6 * width)))
    return cubics


def interpolate(xs, ys, x):
    """Piecewise-linear y(x), extended past both ends with the end segments' slopes."""
    index = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    slope = (ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index])
    return ys[index] + slope * (x - xs[index])


class Loop:
    """The loop advanced from strobe to strobe, one crystal cycle per step."""

    def __init__(self, params, seed=1, amplitude="1.2", vctrl0=None, plate0=None):
        validate(params)
        if amplitude not in AMPLITUDES:
            raise ValueError(f"amplitude must be one of {AMPLITUDES}, not {amplitude!r}")
        self.params = params

        # attributes that a testbench may change between steps
        self.ring_scale = 1.0
        self.gain_scale = 1.0
        self.pump_scale = 1.0
        self.detector_offset_s = 0.0
        self.detector_jitter_s = 0.0
        self.dt1_offset_s = 0.0
        self.eps_offset_s = 0.0
        self.supply_pp_v = 0.0
        self.trace = None
        self.output_edges = None

        # timing
        self.period = 1 / params["crystal_hz"]
        self.spacing = self.period / EDGES
        self.vmid = params["vmid"]
        self.levels = params["preset_levels_v"]
        self.vdd = params["vdd"]

        # filter and regulator
        rows = {"vctrl": [1, 0, 0, 0], "plate": [0, 1, 0, 0], "vreg": regulator_row(params)}
        self.systems = {preset: Modal(*matrices(params, preset), rows) for preset in (False, True)}
        self.vbase = self.vmid + params["regulator"]["offset_v"]
        self.start_s = params["regulator"]["start_s"]

        # ring tables: ln f against vreg_r per band, as natural cubic splines, so that K is
        # continuous and the phase integral sees no kinks between grid points
        ring = params["ring"]
        self.grid = list(ring["vreg_v"])
        self.log_freq = [[math.log(f) for f in band] for band in ring["freq_hz"]]
        self.cubics = [spline_cubics(self.grid, values) for values in self.log_freq]

        # gain_scale pivots ln f about vreg_r at vctrl = vmid; frequency() reads the pivot, and
        # with gain_scale at 1 a pivot of zero gives the plain curve to find it
        self.pivot = [0.0] * BANDS
        self.pivot = [math.log(self.frequency(self.vbase, band)[0]) for band in range(BANDS)]

        # pump and PFD
        pump = params["pump"]
        self.charge_error = list(pump["charge_error_s"])
        self.charge = list(pump["charge_c"])
        self.currents = list(pump["current_a"])
        self.charge_code = pump["charge_code"]
        self.leak = pump["leak_a"]
        errors, charges = self.charge_error, self.charge
        self.up_slope = (charges[-1] - charges[-2]) / (errors[-1] - errors[-2])
        self.down_slope = (charges[1] - charges[0]) / (errors[1] - errors[0])
        pfd = params["pfd"]
        self.reset = pfd["reset_s"]
        self.ref_delay = pfd["ref_delay_s"]
        self.fb_delay = pfd["fb_delay_s"]

        # divider, detector, lockdet, quadrupler, supply
        self.fb_path = params["divider"]["delay_s"] + params["divider"]["lsring_delay_s"]
        self.lsring_delay = params["divider"]["lsring_delay_s"]
        detector = params["detector"]
        self.detector_offset = detector["offset_s"]
        self.ofs_step = detector["ofs_step_s"]
        self.strobe_delay = detector["strobe_delay_s"]
        self.window = params["lockdet"]["window_s"]
        self.quad = params["quad"][amplitude]
        supply = params["supply"]
        self.omega = 2 * math.pi * supply["f_hz"]
        self.ref_supply = [shift + supply["lsref_s_per_v"] + supply["pfd_s_per_v"]
                           for shift in self.quad["supply_s_per_v"]]
        self.fb_supply = supply["lsring_s_per_v"] + supply["div_s_per_v"]
        self.out_supply = supply["lsring_s_per_v"] + supply["obuf_s_per_v"]
        self.psrr = params["regulator"]["psrr_20mhz"]

        # state: filter and regulator
        self.rng = random.Random(seed)
        self.cycle = 0
        self.time = self.strobe_delay
        vctrl0 = self.vmid if vctrl0 is None else float(vctrl0)
        plate0 = vctrl0 if plate0 is None else float(plate0)
        self.preset = False
        self.system = self.systems[False]
        self.modes = self.system.modal([vctrl0 - self.vmid, plate0 - self.vmid, vctrl0 - self.vmid, 0.0])
        self.now = None
        self.controls = None

        # state: ring and divider
        self.ring_on = False
        self.ring_running = False
        self.ring_start_at = None
        self.phase = 0.0
        self.target = None
        self.divider_on = False
        self.ratio = 6
        self.ratio_next = 6
        self.band = 0

        # state: PFD, pump, fb, detector, lockdet
        self.pending = None
        self.pump_current = 0.0
        self.pump_events = []
        self.pump_hold = False
        self.pfd_armed_at = -math.inf
        self.first_reference = None
        self.fb_flight = []
        self.fb_times = []
        self.fb_total = 0
        self.signs = [0] * EDGES
        self.missed = False

    # ---- ring --------------------------------------------------------------

    def frequency(self, vreg, band=None):
        """Ring frequency and d ln f / dV at vreg_r, with ring_scale and gain_scale applied.

        Outside the grid the frequency holds its end value, as the regulator tops out.
        """
        band = self.band if band is None else band
        grid = self.grid
        if vreg <= grid[0]:
            value, slope = self.log_freq[band][0], 0.0
        elif vreg >= grid[-1]:
            value, slope = self.log_freq[band][-1], 0.0
        else:
            index = bisect.bisect_right(grid, vreg) - 1
            c0, c1, c2, c3 = self.cubics[band][index]
            t = vreg - grid[index]
            value = c0 + t * (c1 + t * (c2 + t * c3))
            slope = c1 + t * (2 * c2 + 3 * t * c3)
        pivot = self.pivot[band]
        return self.ring_scale * math.exp(pivot + self.gain_scale * (value - pivot)), self.gain_scale * slope

    # ---- supply ------------------------------------------------------------

    def ripple(self, time):
        return 0.5 * self.supply_pp_v * math.sin(self.omega * time)

    def _regulator_ripple(self):
        """Amplitude and phase of the ripple on vreg_r at the present ratio."""
        magnitude, phase = self.psrr[str(self.ratio)]
        return 0.5 * self.supply_pp_v * magnitude, math.radians(phase)

    # ---- reference edges ---------------------------------------------------

    def edge_times(self, cycle):
        """The four reference edges of a crystal cycle at the PFD and detector inputs."""
        controls, quad, period = self.controls, self.quad, self.period
        dt1 = quad["dt1_s"][controls.dly >> 8] + (controls.dly & 255) * quad["fine_step_s"] + self.dt1_offset_s
        eps = quad["eps_s"] + (controls.dcc - 64) * quad["dcc_step_s"] + self.eps_offset_s
        start = cycle * period
        nominal = (0.0, dt1, period / 2 + eps, period / 2 + eps + dt1)
        edges = []
        for index in range(EDGES):
            time = start + nominal[index]
            edges.append((time + quad["residual_s"][index] + self.ref_supply[index] * self.ripple(time), index + 1))
        return edges

    # ---- filter and regulator ----------------------------------------------

    def _state(self):
        return self.system.state(self.modes)

    def _set_state(self, state):
        self.modes = self.system.modal(state)
        self.now = None

    def _switch(self, preset, level=None):
        state = self._state()
        self.preset = preset
        self.system = self.systems[preset]
        if level is not None:
            state[0] = level - self.vmid
        self._set_state(state)

    def vctrl(self):
        return self.vmid + self.system.output("vctrl", self.modes)

    def plate(self):
        return self.vmid + self.system.output("plate", self.modes)

    def vreg(self):
        if not self.ring_running:
            return 0.0
        vreg = self.vbase + self.system.output("vreg", self.modes)
        if self.supply_pp_v:
            amplitude, phase = self._regulator_ripple()
            vreg += amplitude * math.sin(self.omega * self.time + phase)
        return vreg

    def _input(self):
        if self.preset:
            return 0.0
        pumping = self.controls is not None and self.controls.pump_en and not self.pump_hold
        return (self.pump_current if pumping else 0.0) - self.leak

    def _segment(self, h, u, v0, f0, k0):
        """Modes, ring phase gained, vreg and f after h seconds with input u held.

        The phase integral is exact for the part of f that is linear in vreg about the
        segment's start, v0, and adds the rest by Simpson's rule. That rest is second order in
        the change of vreg. When vreg moves by more than REFINE_V within the segment, the rest
        is summed over PANELS panels. The error stays below 1e-6 cycles of the ring per
        segment for vctrl kicks up to 30 mV (a 1 ns pump pulse), checked against fine steps.
        """
        half = 0.5 * h
        y_mid = y_end = y_int = vctrl = 0.0
        modes = self.modes
        end = list(modes)
        for rate, b, c, row, index, partner in self.system.terms:
            z = modes[index]
            drive = b * u
            if rate == 0:
                z_mid = z + drive * half
                z_end = z + drive * h
                z_int = (z + drive * half) * h
            else:
                x = rate * h
                grow_half = cmath.exp(0.5 * x)
                grow = grow_half * grow_half
                if abs(x) < 1e-3:
                    p1_half = 1 + x / 4 + x * x / 24
                    p1 = 1 + x / 2 + x * x / 6 + x * x * x / 24
                    p2 = 0.5 + x / 6 + x * x / 24 + x * x * x / 120
                else:
                    p1_half = (grow_half - 1) / (0.5 * x)
                    p1 = (grow - 1) / x
                    p2 = (grow - 1 - x) / (x * x)
                z_mid = grow_half * z + drive * p1_half * half
                z_end = grow * z + drive * p1 * h
                z_int = (z * p1 + drive * p2 * h) * h
            end[index] = z_end
            if partner is not None:
                end[partner] = z_end.conjugate()
            vctrl += (row * z_end).real
            y_mid += (c * z_mid).real
            y_end += (c * z_end).real
            y_int += (c * z_int).real

        v_mid = self.vbase + y_mid
        v_end = self.vbase + y_end
        excess = (self.vbase - v0) * h + y_int
        if self.supply_pp_v:
            amplitude, shift = self._regulator_ripple()
            start, omega = self.time, self.omega
            v_mid += amplitude * math.sin(omega * (start + half) + shift)
            v_end += amplitude * math.sin(omega * (start + h) + shift)
            excess += amplitude * (math.cos(omega * start + shift) - math.cos(omega * (start + h) + shift)) / omega

        f_end, k_end = self.frequency(v_end)
        rest_end = f_end - f0 - f0 * k0 * (v_end - v0)
        if abs(v_mid - v0) < REFINE_V and abs(v_end - v0) < REFINE_V:
            rest_mid = self.frequency(v_mid)[0] - f0 - f0 * k0 * (v_mid - v0)
            rest = h / 6 * (4 * rest_mid + rest_end)
        else:
            points = 2 * PANELS
            weights = [4 if j % 2 else 2 for j in range(1, points)]
            rest = rest_end
            for j, weight in enumerate(weights, start=1):
                v = self._vreg_after(j * h / points, u)
                rest += weight * (self.frequency(v)[0] - f0 - f0 * k0 * (v - v0))
            rest *= h / (3 * points)
        gained = f0 * h + f0 * k0 * excess + rest
        return end, gained, (v_end, f_end, k_end, self.vmid + vctrl)

    def _vreg_after(self, h, u):
        """vreg_r h seconds ahead with input u held."""
        y = 0.0
        for rate, b, c, _, index, _ in self.system.terms:
            z = self.modes[index]
            x = rate * h
            if x == 0:
                y += (c * (z + b * u * h)).real
            else:
                y += (c * (cmath.exp(x) * z + b * u * phi1(x) * h)).real
        vreg = self.vbase + y
        if self.supply_pp_v:
            amplitude, shift = self._regulator_ripple()
            vreg += amplitude * math.sin(self.omega * (self.time + h) + shift)
        return vreg

    def _crossing(self, goal, h_max, u, v0, f0, k0):
        """Time into the segment at which the ring phase reaches goal, by Newton's method kept
        inside a bracket.

        Returns None when the phase does not reach goal within h_max.
        """
        low, high = 0.0, None
        h = min(max((goal - self.phase) / f0, 0.0), h_max)
        for _ in range(CROSSING_ITERATIONS):
            modes, gained, now = self._segment(h, u, v0, f0, k0)
            miss = self.phase + gained - goal
            if abs(miss) < 1e-6:
                return h, modes, now
            if miss < 0:
                if h >= h_max:
                    return None
                low = h
            else:
                high = h

            # The gained phase can jump within a segment (0.04 cycles in a cold start on the ff
            # fit), so a bracket narrowed to CROSSING_RESOLUTION takes its late end as the crossing.
            if high is not None and high - low <= CROSSING_RESOLUTION:
                modes, _, now = self._segment(high, u, v0, f0, k0)
                return high, modes, now

            # A bend of f(vreg) can throw Newton's step past the root and back, so a step
            # that leaves the bracket is replaced by its midpoint.
            step = h - miss / now[1]
            if high is None:
                h = min(step, h_max) if step > low else (low + h_max) / 2
            else:
                h = step if low < step < high else (low + high) / 2
        raise RuntimeError(f"ring phase crossing did not converge ({miss:.3g} cycles off)")

    def _advance(self, until):
        """Advance to until, or stop at the divider's next edge; True if it stopped there."""
        h = until - self.time
        if h <= 0:
            return False
        u = self._input()
        if not self.ring_running:
            self.modes = self.system.advance(self.modes, u, h)
            self.time = until
            self._clamp()
            return False

        if self.now is None:
            v0 = self.vreg()
            f0, k0 = self.frequency(v0)
        else:
            v0, f0, k0, _ = self.now

        # output edges
        if self.output_edges is not None and self.controls.out_en:
            _, gained, _ = self._segment(h, u, v0, f0, k0)
            last = self.phase + gained if self.target is None else min(self.phase + gained, self.target)
            edge = math.floor(self.phase) + 1
            while edge <= last:
                found = self._crossing(edge, h, u, v0, f0, k0)
                if found is None:
                    break
                time = self.time + found[0]
                self.output_edges.append(time + self.lsring_delay + self.out_supply * self.ripple(time))
                edge += 1

        # divider edge
        if self.target is not None and self.target - self.phase <= 1.2 * f0 * h:
            found = self._crossing(self.target, h, u, v0, f0, k0)
            if found is not None:
                offset, self.modes, self.now = found
                self.time += offset
                self.phase = 0.0
                self.ratio = self.ratio_next
                self.target = self.ratio
                arrival = self.time + self.fb_path + self.fb_supply * self.ripple(self.time)
                bisect.insort(self.fb_flight, arrival)
                self._clamp(self.now[3])
                return True

        modes, gained, now = self._segment(h, u, v0, f0, k0)
        self.modes, self.now = modes, now
        self.phase += gained
        self.time = until
        self._clamp(now[3])
        return False

    def _clamp(self, vctrl=None):
        """The pump cannot drive vctrl past the rails."""
        vctrl = self.vctrl() if vctrl is None else vctrl
        if 0.0 <= vctrl <= self.vdd:
            return
        state = self._state()
        state[0] = min(max(vctrl, 0.0), self.vdd) - self.vmid
        self._set_state(state)

    # ---- PFD and pump ------------------------------------------------------

    def pump_charge(self, error):
        """Net charge into vctrl for one comparison at fb minus ref = error, at the present code."""
        return self._pump_scale() * interpolate(self.charge_error, self.charge, error)

    def _pump_scale(self):
        return self.pump_scale * self.currents[self.controls.icp] / self.currents[self.charge_code]

    def _schedule(self, time, delta, release=False):
        event = [time, delta, release]
        index = bisect.bisect_right([e[0] for e in self.pump_events], time)
        self.pump_events.insert(index, event)
        return event

    def _start_pulse(self, kind, time, index):
        if kind == "ref":
            current = self._pump_scale() * self.up_slope
            asserted = time + self.ref_delay
        else:
            current = -self._pump_scale() * self.down_slope
            asserted = time + self.fb_delay
        event = self._schedule(asserted, current)
        self.pending = {"kind": kind, "time": time, "index": index, "asserted": asserted,
                        "current": current, "event": event, "missed": False}

    def _pair(self, ref, fb, index):
        """Close a comparison: the charge of the measured curve, exactly, in the pulse's time.

        The first edge's pulse carries the curve's far-end current from its assertion, and what
        is left of the curve's charge flows from the second edge to the end of the reset. The
        charge per comparison is then exactly the measured one, and it lands within its own
        pulse, at most about 1.2 ns long for a 1 ns error. Even moving the whole charge to the
        pulse's end changes a 1 ns step's transient by only about 1 % of the step, because the
        filter's fast time constant, R C1 C2 / (C1 + C2) near 2.8 ns, is over twice the pulse.
        """
        pending, now = self.pending, self.time
        self.pending = None
        error = fb - ref
        charge = self.pump_charge(error)
        end = max(ref + self.ref_delay, fb + self.fb_delay) + self.reset

        event = pending["event"]
        if any(e is event for e in self.pump_events):
            self.pump_events = [e for e in self.pump_events if e is not event]
            delivered = 0.0
        else:
            delivered = pending["current"] * (now - pending["asserted"])
            self.pump_current -= pending["current"]
        rest = (charge - delivered) / (end - now)
        self.pump_current += rest
        self._schedule(end, -rest, release=self.pump_hold)

        self.errors[index - 1] = error
        if abs(error) > self.window and not pending["missed"]:
            self.missed = True
        if self.trace is not None:
            self.trace.append((now, index, ref, fb, self.vctrl(), self.vreg()))

    def _reference(self, time, index):
        jitter = self.rng.gauss(0.0, self.detector_jitter_s) if self.detector_jitter_s > 0 else 0.0
        offset = (self.detector_offset + (self.controls.ofs - 64) * self.ofs_step
                  + self.detector_offset_s + jitter)
        self.samples.append((time, offset))
        if time < self.pfd_armed_at:
            return
        if self.pending is None:
            self._start_pulse("ref", time, index)
        elif self.pending["kind"] == "fb":
            self._pair(time, self.pending["time"], index)

    def _feedback(self, time):
        self.count += 1
        self.fb_total += 1
        self.fb_times = self.fb_times[-7:] + [time]
        if time < self.pfd_armed_at:
            return
        if self.pending is None:
            self._start_pulse("fb", time, None)
        elif self.pending["kind"] == "ref":
            self._pair(self.pending["time"], time, self.pending["index"])

    # ---- detector ----------------------------------------------------------

    def _sign(self, time, offset):
        """1 when fb, as the detector sees it, is high at the reference edge."""
        seen = [t + offset for t in self.fb_times]
        before = [t for t in seen if t <= time]
        if not before:
            return 0
        last = before[-1]
        index = seen.index(last)
        high = 0.5 * (seen[index] - seen[index - 1]) if index > 0 else 0.5 * self.spacing
        return 1 if time - last < high else 0

    # ---- controls ----------------------------------------------------------

    def _apply(self, controls):
        check_controls(controls)
        self.controls = controls
        now = self.time

        if controls.preset:
            level = self.levels[controls.lvl]
            if not self.preset or abs(self.vctrl() - level) > 1e-12:
                self._switch(True, level)
        elif self.preset:
            self._switch(False)

        # The ring is held so that, running near lock, its third fb edge falls half a comparison
        # before the strobe that ends regulator.start_s, which the deck measures to a strobe.
        if controls.ring_en and not self.ring_on:
            self.ring_on = True
            self.ring_start_at = now + max(0.0, self.start_s - 3.5 * self.spacing - self.fb_path)
        elif not controls.ring_en and self.ring_on:
            self.ring_on = self.ring_running = False
            self.ring_start_at = None

        if controls.ratio_code != 3:
            self.ratio_next = RATIOS[controls.ratio_code]
        if controls.div_rstb and not self.divider_on:
            self.divider_on = True
            if self.ring_running:
                self.ratio = self.ratio_next
                self.target = math.floor(self.phase) + self.ratio
        elif not controls.div_rstb and self.divider_on:
            self.divider_on = False
            self.target = None
        self.band = controls.band

    def _start_ring(self):
        state = self._state()
        state[2], state[3] = state[0], 0.0
        self._set_state(state)
        self.ring_running = True
        self.ring_start_at = None
        self.now = None
        self.phase = 0.0
        if self.divider_on:
            self.ratio = self.ratio_next
            self.target = self.ratio

    def start_running(self, controls, phase_step_s=0.0, first_edge=None):
        """Put the loop in the running state at this strobe, for benches that start near lock.

        The ring runs with its regulator settled, the divider counts, and the first fb edge
        arrives phase_step_s after the first reference edge of index first_edge (the next edge
        if None). The PFD ignores earlier reference edges. Call step(controls) after this.
        """
        self._apply(controls)
        if not (controls.ring_en and controls.div_rstb):
            raise ValueError("start_running needs ring_en and div_rstb high")
        self._start_ring()
        edges = self.edge_times(self.cycle) + self.edge_times(self.cycle + 1)
        edges = [edge for edge in edges if edge[0] > self.time and (first_edge is None or edge[1] == first_edge)]
        if not edges:
            raise ValueError(f"no reference edge {first_edge} in the next crystal cycle")
        first = edges[0][0]
        self.first_reference = first
        self.pfd_armed_at = min(first, first + phase_step_s) - 1e-15

        # phase that puts the divider's edge at the wanted time, with the pump quiet until then
        crossing = first + phase_step_s - self.fb_path - self.fb_supply * self.ripple(first + phase_step_s)
        if crossing <= self.time:
            raise ValueError("the phase step puts the first fb edge before the start")
        v0 = self.vreg()
        f0, k0 = self.frequency(v0)
        _, gained, _ = self._segment(crossing - self.time, -self.leak, v0, f0, k0)
        self.phase = self.target - gained

    # ---- one crystal cycle -------------------------------------------------

    def step(self, controls):
        """One crystal cycle, strobe to strobe, with controls applied at this strobe."""
        if not controls.enable:
            raise ValueError("no strobe exists while enable is low, so the loop cannot step")
        self.now = None
        self._apply(controls)
        end = (self.cycle + 1) * self.period + self.strobe_delay
        refs = [edge for edge in self.edge_times(self.cycle) + self.edge_times(self.cycle + 1)
                if self.time < edge[0] <= end]
        refs.sort()
        self.samples = []
        self.errors = [NAN] * EDGES
        self.count = 0

        next_ref = 0
        while True:
            until, kind = end, "strobe"
            if next_ref < len(refs) and refs[next_ref][0] < until:
                until, kind = refs[next_ref][0], "ref"
            if self.fb_flight and self.fb_flight[0] < until:
                until, kind = self.fb_flight[0], "fb"
            if self.pump_events and self.pump_events[0][0] < until:
                until, kind = self.pump_events[0][0], "pump"
            if self.ring_start_at is not None and self.ring_start_at < until:
                until, kind = self.ring_start_at, "start"
            if self._advance(until):
                continue
            if kind == "ref":
                self._reference(*refs[next_ref])
                next_ref += 1
            elif kind == "fb":
                self._feedback(self.fb_flight.pop(0))
            elif kind == "pump":
                _, delta, release = self.pump_events.pop(0)
                self.pump_current += delta
                if release:
                    self.pump_hold = False
            elif kind == "start":
                self._start_ring()
            else:
                break
        return self._strobe()

    def _strobe(self):
        pending = self.pending
        if pending is not None and not pending["missed"] and self.time - pending["time"] > self.window:
            pending["missed"] = True
            self.missed = True
        win = 0 if self.missed else 1
        self.missed = False

        for time, offset in self.samples:
            self.signs = self.signs[1:] + [self._sign(time, offset)]
        newest = self.signs
        word = (newest[3], newest[0], newest[1], newest[2])

        self.cycle += 1
        vreg = self.vreg()
        return Observation(s=word, c=gray(self.fb_total), win=win, count=self.count,
                           phase_error_s=tuple(self.errors), vctrl=self.vctrl(), vreg=vreg,
                           f_ring=self.frequency(vreg)[0] if self.ring_running else 0.0,
                           time_s=self.time)
