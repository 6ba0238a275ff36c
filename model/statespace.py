# ============================================================================
# statespace.py  Exact updates of the filter and regulator
# ============================================================================

import cmath
import math

import numpy as np

STATES = ("vctrl", "plate", "q1", "q2")


def matrices(params, preset):
    """A and B of the filter and the ring's regulator, states relative to vmid.

    States are vctrl - vmid, plate - vmid and the regulator's q1 and q2, where q1 follows
    vctrl through the regulator's poles and q2 is dq1/dt / w0. The input is the current into
    vctrl. With preset, vctrl is held by the buffer and the pump's current has no effect.
    """
    loop_filter, regulator = params["filter"], params["regulator"]
    r, c1, c2 = loop_filter["r"], loop_filter["c1"], loop_filter["c2"]
    w0 = 2 * math.pi * regulator["f0_hz"]
    zeta = regulator["zeta"]

    # A critically damped regulator has a repeated pole and no eigenbasis, so it is moved off
    # 1 by 1e-4, which changes its response by about that much.
    if abs(zeta - 1) < 1e-4:
        zeta = 1 + 1e-4

    a = np.zeros((4, 4))
    b = np.zeros(4)
    if not preset:
        a[0, 0], a[0, 1] = -1 / (r * c2), 1 / (r * c2)
        b[0] = 1 / c2
    a[1, 0], a[1, 1] = 1 / (r * c1), -1 / (r * c1)
    a[2, 3] = w0
    a[3, 0], a[3, 2], a[3, 3] = w0, -w0, -2 * zeta * w0
    return a, b


def regulator_row(params):
    """Output row of the regulator: vreg - (vmid + offset) = row . x."""
    regulator = params["regulator"]
    w0 = 2 * math.pi * regulator["f0_hz"]
    zero = regulator.get("zero_hz")
    lead = 0.0 if zero is None else w0 / (2 * math.pi * zero)
    gain = regulator["dc_gain"]
    return np.array([0.0, 0.0, gain, gain * lead])


class Modal:
    """x' = A x + B u in the eigenbasis of A, advanced exactly for a constant u."""

    def __init__(self, a, b, rows):
        eigenvalues, vectors = np.linalg.eig(a)
        scale = np.max(np.abs(eigenvalues))
        eigenvalues = np.where(np.abs(eigenvalues) < 1e-9 * scale, 0, eigenvalues)

        # complex modes come in conjugate pairs, and only the first of each is advanced
        partner = [None] * len(eigenvalues)
        for i, value in enumerate(eigenvalues):
            if value.imag > 0 and partner[i] is None:
                j = int(np.argmin(np.abs(eigenvalues - np.conj(value)) + (np.arange(len(eigenvalues)) == i)))
                eigenvalues[j], vectors[:, j] = np.conj(value), np.conj(vectors[:, i])
                partner[i], partner[j] = j, i
        if np.linalg.cond(vectors) > 1e8:
            raise ValueError("the filter and regulator share a pole; no eigenbasis to advance them in")
        inverse = np.linalg.inv(vectors)
        self.vectors, self.inverse = vectors, inverse
        self.rates = [complex(value) for value in eigenvalues]
        self.inputs = [complex(value) for value in inverse @ b]
        self.rows = {name: [complex(value) for value in np.asarray(row) @ vectors] for name, row in rows.items()}
        # (rate, input, vreg row, vctrl row, index, partner index) of each mode that is advanced
        if "vreg" in self.rows and "vctrl" in self.rows:
            self.terms = [(self.rates[i], self.inputs[i], self.rows["vreg"][i] * (1 if partner[i] is None else 2),
                           self.rows["vctrl"][i] * (1 if partner[i] is None else 2), i, partner[i])
                          for i in range(len(self.rates)) if partner[i] is None or partner[i] > i]

    def modal(self, state):
        return [complex(value) for value in self.inverse @ np.asarray(state, float)]

    def state(self, modes):
        return [float(value) for value in (self.vectors @ np.array(modes)).real]

    def output(self, name, modes):
        return sum(c * z for c, z in zip(self.rows[name], modes)).real

    def advance(self, modes, u, h):
        """Modes after h seconds with input u held."""
        out = []
        for rate, z, b in zip(self.rates, modes, self.inputs):
            x = rate * h
            out.append(cmath.exp(x) * z + b * u * phi1(x) * h)
        return out

    def integral(self, modes, u, h):
        """Integral of each mode over h seconds with input u held."""
        out = []
        for rate, z, b in zip(self.rates, modes, self.inputs):
            x = rate * h
            out.append(z * phi1(x) * h + b * u * phi2(x) * h * h)
        return out


# ---- exponential integrals ---------------------------------------------------

def phi1(x):
    """(exp(x) - 1) / x, by its series near zero."""
    if abs(x) < 1e-3:
        return 1 + x / 2 + x * x / 6 + x * x * x / 24
    return (cmath.exp(x) - 1) / x


def phi2(x):
    """(exp(x) - 1 - x) / x^2, by its series near zero."""
    if abs(x) < 1e-3:
        return 0.5 + x / 6 + x * x / 24 + x * x * x / 120
    return (cmath.exp(x) - 1 - x) / (x * x)
