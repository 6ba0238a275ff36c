# ============================================================================
# measure.py  Edge, phase, band and power measurements
# ============================================================================

import math

import numpy as np

CRYSTAL = 25e-9
EDGES = 4


class MeasureError(ValueError):
    pass


# ---- waveforms -------------------------------------------------------------

def read_columns(path, names):
    """Read an ngspice wrdata file: pairs of (time, value) columns, one pair per vector."""
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform file {path}") from error
    if not rows:
        raise MeasureError(f"{path} is empty")
    width = 2 * len(names)
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != width:
        raise MeasureError(f"{path}: expected {width} columns for {', '.join(names)}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("a waveform needs two or more points and one value per time")
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# ---- quadrupler edges ------------------------------------------------------

def edge_offsets(edges, period=CRYSTAL):
    """Offset of each of the four edges of one crystal cycle from the mean grid of step period/4."""
    edges = np.asarray(edges, float)
    if edges.shape != (EDGES,) or not np.all(np.isfinite(edges)):
        raise MeasureError(f"one crystal cycle needs exactly {EDGES} finite edge times")
    step = period / EDGES
    if np.any(np.diff(edges) <= 0) or edges[-1] - edges[0] >= period:
        raise MeasureError("edges must rise in index order within one crystal cycle")
    grid = edges - step * np.arange(EDGES)
    return grid - grid.mean()


def edge_error(edges, period=CRYSTAL):
    """Worst offset of an edge from the mean grid, in seconds (a magnitude)."""
    return float(np.max(np.abs(edge_offsets(edges, period))))


def cycle_edges(ref_edges, start, period=CRYSTAL):
    """The four reference edges of the crystal cycle that begins at start (edge 1 first)."""
    ref_edges = np.asarray(ref_edges, float)
    chosen = ref_edges[(ref_edges >= start) & (ref_edges < start + period)]
    if len(chosen) != EDGES:
        raise MeasureError(f"{len(chosen)} reference edges in the crystal cycle from {start * 1e9:.3f} ns, not {EDGES}")
    return chosen


# ---- loop ------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges):
    """fb minus ref for each reference edge that has an fb edge within half a comparison period."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if len(ref_edges) < 2 or len(fb_edges) < 1:
        raise MeasureError("too few edges to pair reference and feedback")
    half = np.median(np.diff(ref_edges)) / 2
    pairs = []
    for ref in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - ref))]
        if abs(nearest - ref) < half:
            pairs.append((ref, nearest - ref))
    if not pairs:
        raise MeasureError("no feedback edge lies near any reference edge")
    return np.array(pairs)


def static_phase_error(ref_edges, fb_edges, start, stop, first_edge):
    """Mean of fb minus ref over whole crystal cycles in [start, stop), the four indices weighted alike.

    first_edge is the time of any edge 1; returns (mean, per-index means), in seconds.
    """
    pairs = phase_errors(ref_edges, fb_edges)
    chosen = pairs[(pairs[:, 0] >= start) & (pairs[:, 0] < stop)]
    index = np.round((chosen[:, 0] - first_edge) / (CRYSTAL / EDGES)).astype(int) % EDGES
    per_index = []
    for edge in range(EDGES):
        picked = chosen[index == edge, 1]
        if len(picked) == 0:
            raise MeasureError(f"no compared edge of index {edge + 1} in the window")
        per_index.append(float(picked.mean()))
    return float(np.mean(per_index)), per_index


def edges_per_cycle(fb_edges, start, stop, period=CRYSTAL):
    """Count of fb edges in each whole crystal cycle from start to stop."""
    fb_edges = np.asarray(fb_edges, float)
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("the window holds no whole crystal cycle")
    bounds = start + period * np.arange(count + 1)
    return np.histogram(fb_edges, bounds)[0]


def cycle_means(ref_edges, fb_edges, start, cycles, period=CRYSTAL):
    """Mean fb minus ref of each crystal cycle from start, over its compared reference edges.

    A cycle with fewer than four compared edges gives nan."""
    pairs = phase_errors(ref_edges, fb_edges)
    means = []
    for cycle in range(cycles):
        low = start + cycle * period
        chosen = pairs[(pairs[:, 0] >= low) & (pairs[:, 0] < low + period), 1]
        means.append(float(chosen.mean()) if len(chosen) == EDGES else math.nan)
    return np.array(means)


def drift(means):
    """How far the per-cycle mean phase error moves over a window (a magnitude, s)."""
    means = np.asarray(means, float)
    if means.ndim != 1 or len(means) < 2:
        raise MeasureError("drift needs two or more cycle means")
    if not np.all(np.isfinite(means)):
        return math.inf
    return float(means.max() - means.min())


def lock_verdict(counts, means, wins, limit=5e-12):
    """Lock over a window of crystal cycles: exactly four fb edges in each, cycle means that move
    less than limit, and win = 1 from lockdet in each. Returns (locked, drift in s)."""
    counts, wins = np.asarray(counts), np.asarray(wins)
    if len(counts) < 2 or len(counts) != len(means) or len(wins) != len(counts):
        raise MeasureError(f"lock needs one count, mean and win per cycle ({len(counts)}, {len(means)}, {len(wins)})")
    if not np.all(np.isin(wins, (0, 1))):
        raise MeasureError("win must read 0 or 1 in every cycle")
    moved = drift(means)
    return bool(np.all(counts == EDGES) and moved < limit and np.all(wins == 1)), moved


def comparison_slots(ref_edges, fb_edges, first, count, period=CRYSTAL):
    """fb minus ref in count slots of one comparison each, slot 0 at the reference edge nearest
    first; nan where a slot holds no compared edge."""
    pairs = phase_errors(ref_edges, fb_edges)
    spacing = period / EDGES
    slots = np.full(count, np.nan)
    for ref, error in pairs:
        slot = (ref - first) / spacing
        index = int(round(slot))
        if abs(slot - index) < 0.25 and 0 <= index < count:
            slots[index] = error
    return slots


def cycle_gap_pct(model_errors, transistor_errors, step):
    """Largest gap between two phase-error transients, each taken as the mean of every EDGES
    successive comparisons from the step, in percent of the step."""
    model_errors = np.asarray(model_errors, float)
    transistor_errors = np.asarray(transistor_errors, float)
    if model_errors.ndim != 1 or model_errors.shape != transistor_errors.shape:
        raise MeasureError("the two transients must be lists of the same length")
    if len(model_errors) < EDGES or len(model_errors) % EDGES:
        raise MeasureError(f"a transient must hold whole crystal cycles of {EDGES} comparisons")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(transistor_errors))):
        raise MeasureError("a transient has a missing comparison")
    if not math.isfinite(step) or step == 0:
        raise MeasureError("the step must be a finite, non-zero time")
    gaps = model_errors.reshape(-1, EDGES).mean(axis=1) - transistor_errors.reshape(-1, EDGES).mean(axis=1)
    return float(100 * np.max(np.abs(gaps)) / abs(step))


def filter_charges(time, plate, vctrl, instants, c1, c2):
    """Charge that enters the filter between successive instants (C1 on plate, C2 on vctrl)."""
    instants = np.asarray(instants, float)
    if len(instants) < 2 or np.any(np.diff(instants) <= 0):
        raise MeasureError("charge needs two or more rising instants")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("an instant lies outside the waveform")
    held = c1 * np.interp(instants, time, plate) + c2 * np.interp(instants, time, vctrl)
    return np.diff(held)


# ---- loop filter and run length ---------------------------------------------

def filter_values(frequency, v_vctrl, v_plate):
    """R, C1 and C2 of the series R-C1, shunt C2 filter from a 1 A AC current into vctrl."""
    if frequency <= 0 or not all(map(np.isfinite, (v_vctrl, v_plate))) or v_plate == 0:
        raise MeasureError("filter values need a positive frequency and finite, non-zero voltages")
    omega = 2 * math.pi * frequency
    a, b = 1j * omega * v_vctrl, 1j * omega * v_plate
    c2, c1 = np.linalg.solve([[a.real, b.real], [a.imag, b.imag]], [1.0, 0.0])
    r = (v_vctrl - v_plate) / (1j * omega * c1 * v_plate)
    if c1 <= 0 or c2 <= 0 or r.real <= 0 or abs(r.imag) > 1e-3 * r.real:
        raise MeasureError(f"the filter does not read as series R-C1 with shunt C2 ({r}, {c1}, {c2})")
    return float(r.real), float(c1), float(c2)


def time_constants(r, c1, crossover):
    """Slow and fast time constants (s) of the type-II loop with its zero at 1 / (R C1) and
    crossover at crossover (Hz). Complex poles give their common decay time."""
    zero = r * c1
    m = 2 * math.pi * crossover * zero
    if not m > 0:
        raise MeasureError("time constants need a positive crossover and R C1")
    if m < 4:
        return 2 * zero / m, 2 * zero / m
    root = math.sqrt(m * m - 4 * m)
    return 2 * zero / (m - root), 2 * zero / (m + root)


def run_length(slow, fast, step, tolerance_mv, floor=6e-12, tail=0.21, per_mv=96e-12, cycles=10):
    """Length of a step run after the step: the fast settling (three fast time constants), the
    slow tail of amplitude tail x step plus per_mv for each mV of preset tolerance down to floor,
    and the lock window."""
    amplitude = tail * step + per_mv * tolerance_mv
    if slow <= 0 or fast <= 0 or amplitude <= floor:
        raise MeasureError("run length needs positive time constants and a tail above the floor")
    return 3 * fast + slow * math.log(amplitude / floor) + cycles * CRYSTAL


# ---- ring ------------------------------------------------------------------

def band_margin(bands, targets):
    """Worst over targets of the best band's min(f - f_lo, f_hi - f) / f, in percent.

    bands holds (f_lo, f_hi) pairs; a target outside every band has a negative margin.
    """
    if not bands or not targets:
        raise MeasureError("band margin needs bands and targets")
    worst = math.inf
    for target in targets:
        best = -math.inf
        for low, high in bands:
            if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
                raise MeasureError(f"band ({low}, {high}) is not a range of frequencies")
            best = max(best, min(target - low, high - target) / target)
        worst = min(worst, best)
    return 100 * worst


def gain(f_low, f_high, v_low, v_high):
    """K = d ln f / dV from two points."""
    if f_low <= 0 or f_high <= 0 or v_high == v_low:
        raise MeasureError("gain needs two positive frequencies at two voltages")
    return math.log(f_high / f_low) / (v_high - v_low)


# ---- divider ---------------------------------------------------------------

def divided_errors(ck, fb, ratio, periods):
    """How many of the last periods fb periods do not last exactly ratio ck cycles. An fb edge
    that never came counts as a wrong period, so a stopped divider gives periods."""
    ck, fb = np.asarray(ck, float), np.asarray(fb, float)
    if ratio < 1 or periods < 1:
        raise MeasureError("the ratio and the number of periods must be positive")
    if len(ck) < 2 or np.any(np.diff(ck) <= 0) or np.any(np.diff(fb) <= 0):
        raise MeasureError("ck needs two or more edges, and both edge lists must rise in time")
    kept = fb[(fb > ck[0]) & (fb <= ck[-1])][-(periods + 1):]
    counts = [np.count_nonzero((ck >= start) & (ck < stop)) for start, stop in zip(kept[:-1], kept[1:])]
    return periods - len(counts) + sum(count != ratio for count in counts)


# ---- power -----------------------------------------------------------------

def mean_power(time, current, volts, start, stop):
    """Mean of volts x current drawn from the supply over [start, stop), trapezoidal."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or stop <= start:
        raise MeasureError("the power window holds fewer than two points")
    t, i = time[inside], current[inside]
    return float(volts * np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))


# ---- supply rejection ------------------------------------------------------

def running_mean(time, value, width, step):
    """Mean of value over a window of width centred on each point of a uniform grid of step.

    A window of exactly one ring period removes the ring's ripple and all its harmonics.
    Returns (grid, means); the grid keeps half a window clear of either end.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or len(time) < 2 or not np.all(np.isfinite(value)):
        raise MeasureError("running mean needs finite values, one per time")
    if width <= 0 or step <= 0 or time[-1] - time[0] <= width:
        raise MeasureError("the window must be positive and shorter than the waveform")
    area = np.concatenate(([0.0], np.cumsum((value[1:] + value[:-1]) / 2 * np.diff(time))))
    grid = np.arange(time[0] + width / 2, time[-1] - width / 2, step)
    return grid, (np.interp(grid + width / 2, time, area) - np.interp(grid - width / 2, time, area)) / width


def tone(time, value, frequency, start, cycles):
    """Complex amplitude of value at frequency, fitted over whole cycles from start.

    The least-squares fit holds an offset and a linear drift beside the cosine and sine, so
    value ~ a + b t + Re(A exp(j 2 pi f t)) and A is returned.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    stop = start + cycles / frequency
    if cycles < 1 or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the fit window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 * cycles:
        raise MeasureError("too few points for the fit")
    t, v = time[inside], value[inside]
    angle = 2 * np.pi * frequency * t
    basis = np.column_stack([np.ones_like(t), t - start, np.cos(angle), np.sin(angle)])
    weights = np.gradient(t)
    solution = np.linalg.lstsq(basis * weights[:, None] ** 0.5, v * weights ** 0.5, rcond=None)[0]
    return complex(solution[2], -solution[3])


def rejection_db(supply, output):
    """20 log10 of the output tone over the supply tone."""
    if abs(supply) == 0:
        raise MeasureError("no supply tone to compare with")
    if abs(output) == 0:
        raise MeasureError("the output tone is exactly zero, so the fit did not see it")
    return 20 * math.log10(abs(output) / abs(supply))


def worst_rejection(values_db):
    """The weakest rejection (least negative dB) of a set."""
    values = [float(value) for value in values_db]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("rejection needs one or more finite values")
    return max(values)
