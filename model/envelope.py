# =============================================================================
# envelope.py  Amplitude loop of the master VCO
# =============================================================================
"""The master's amplitude loop as an envelope model.

States: u = ln A (A the differential amplitude in Vpp), the pass gates vg,
the regulator's integrating node vi and the Q buffer's output w, all but u
as deviations from rest. VQM is
algebraic, because the Q inverters' supply conductance g settles it within
a nanosecond. With q = VQM - VQM0 and e = rsup - VQM:

    Im(vg) = Im0 (1 - gm_m vg / (2 Im0))^2     mirror, square law, no sink
    q      = (Im - Im0 - c (A^2 - A0^2) + gk (d0 - q)) / g
    e      = (Im - Im0) / g + kq (w - q) - q
    dw/dt  = (q - w) / tau_q
    du/dt  = kg (q - beta (A^2 - A0^2))
    Cg dvg/dt = Ic tanh(G e / Ic) - (vg - vi) / R
    Ci dvi/dt = (vg - vi) / R

gk is the kick switch's conductance (zero outside the kick) and d0 = VF - VQM0
the lossless offset at rest, so during the kick VQM is pulled towards VF. The
replica carries the curvature current of A0, so e is c (A^2 - A0^2) / g outside
the kick while VQ follows VQM. w = VQ - VQM0 is the Q buffer's output: the
common-mode reference and the replica's holders run from VQ, so rsup rises
kq per volt of VQ above VQM, and a proportional gain m with kq m > 1 closes
a positive loop through the buffer's lag. The proportional gain is G R and the integrator G / Ci. With R = 0
the regulator is a plain integrator on Cg + Ci. The envelope is floored at
a_floor, the imbalance that the kick and the circuit's own asymmetry leave.

Linearised about rest with R = 0 and beta = 0 the loop is

    s^2 + kg a s + kg a (gm_m / g) (G / (Cg + Ci)) = 0,   a = 2 A0^2 c / g

so the damping comes from the VCO's own draw. A proportional path multiplies
the first term by 1 + m, m = gm_m G R / g, and its pole sits at 1 / (R Cg).
"""

import math
from dataclasses import dataclass, fields

import numpy as np


# =============================================================================
# Coefficients
# =============================================================================

@dataclass(frozen=True)
class Loop:
    kg:      float   # envelope growth rate per volt of VQM above the lossless point, 1/(s V)
    beta:    float   # rise of the lossless point per A^2, V/Vpp^2
    c:       float   # VQM draw per A^2, A/Vpp^2
    g:       float   # Q inverters' supply conductance, S
    gm_m:    float   # mirror transconductance into VQM, S
    im0:     float   # mirror current into VQM at rest, A
    gm_reg:  float   # regulator transconductance, S
    i_clip:  float   # regulator output current limit, A
    c_gate:  float   # pass-gate capacitance, F
    c_int:   float   # integrating capacitor, F
    r_prop:  float   # proportional resistor, ohm
    a0:      float   # amplitude at rest, Vpp
    d0:      float   # VF - VQM at rest, V
    g_kick:  float   # kick switch conductance, S
    a_floor: float   # smallest amplitude, Vpp
    k_q:     float   # rise of rsup per volt of VQ above VQM
    tau_q:   float   # Q buffer's time constant from VQM to VQ, s

    @classmethod
    def from_dict(cls, values):
        """A loop from a mapping that holds every coefficient, each finite."""
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise ValueError(f"envelope coefficients missing: {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ValueError(f"unknown envelope coefficients: {', '.join(unknown)}")
        checked = {}
        for name in names:
            value = float(values[name])
            if not math.isfinite(value):
                raise ValueError(f"envelope coefficient {name} is not finite")
            checked[name] = value
        for name in ("kg", "g", "im0", "i_clip", "c_gate", "a0", "a_floor"):
            if checked[name] <= 0:
                raise ValueError(f"envelope coefficient {name} must be positive")
        for name in ("c_int", "r_prop", "g_kick", "c", "tau_q"):
            if checked[name] < 0:
                raise ValueError(f"envelope coefficient {name} must not be negative")
        return cls(**checked)

    @property
    def proportional_m(self):
        """m = gm_m G R / g, the factor on the VCO's own damping."""
        return self.gm_m * self.gm_reg * self.r_prop / self.g


# =============================================================================
# Equations
# =============================================================================

def mirror_current(loop, vg):
    x = 1 - loop.gm_m * vg / (2 * loop.im0)
    return loop.im0 * np.maximum(x, 0.0) ** 2


def supplies(loop, u, vg, w=None, kick=False, lossless_shift=0.0):
    """q = VQM - VQM0 and e = rsup - VQM for one state; w = VQ - VQM0."""
    a_squared = math.exp(2 * u)
    im = mirror_current(loop, vg)
    gk = loop.g_kick if kick else 0.0
    q = (im - loop.im0 - loop.c * (a_squared - loop.a0 ** 2) + gk * (loop.d0 + lossless_shift)) / (loop.g + gk)
    w = q if w is None else w
    e = (im - loop.im0) / loop.g + loop.k_q * (w - q) - q
    return q, e


def derivatives(loop, state, kick=False, lossless_shift=0.0, tied_q=False):
    """d/dt of (u, vg, vi, w). lossless_shift moves the lossless point up;
    tied_q holds VQ on VQM, as with no Q buffer lag."""
    u, vg, vi, w = state
    q, e = supplies(loop, u, vg, None if tied_q else w, kick, lossless_shift)
    dw = (q - w) / loop.tau_q if loop.tau_q > 0 else 0.0
    du = loop.kg * (q - lossless_shift - loop.beta * (math.exp(2 * u) - loop.a0 ** 2))
    drive = loop.i_clip * math.tanh(loop.gm_reg * e / loop.i_clip)
    if loop.r_prop > 0:
        into_cap = (vg - vi) / loop.r_prop
        dvg = (drive - into_cap) / loop.c_gate
        dvi = into_cap / loop.c_int if loop.c_int > 0 else 0.0
    else:
        dvg = drive / (loop.c_gate + loop.c_int)
        dvi = dvg
    return np.array([du, dvg, dvi, dw])


# =============================================================================
# Small signal
# =============================================================================

def linearised(loop, step=1e-6):
    """State matrix about rest, by central differences of the equations.

    vi drops out without a proportional resistor (it equals vg), and the
    Q buffer's state without its lag (VQ follows VQM at once)."""
    states = [0, 1]
    if loop.r_prop > 0:
        states.append(2)
    if loop.tau_q > 0:
        states.append(3)
    rest = np.array([math.log(loop.a0), 0.0, 0.0, 0.0])
    matrix = np.zeros((len(states), len(states)))
    for column, k in enumerate(states):
        delta = np.zeros(4)
        delta[k] = step
        if k == 1 and loop.r_prop == 0:
            delta[2] = step
        change = derivatives(loop, rest + delta, tied_q=loop.tau_q == 0) \
            - derivatives(loop, rest - delta, tied_q=loop.tau_q == 0)
        matrix[:, column] = change[states] / (2 * step)
    return matrix


def poles(loop):
    return np.linalg.eigvals(linearised(loop))


def damping_ratio(loop):
    """Least damping ratio -Re(p)/|p| over the poles; negative when unstable."""
    values = poles(loop)
    ratios = [-p.real / abs(p) for p in values if abs(p) > 0]
    if not ratios:
        raise ValueError("the loop has no pole away from the origin")
    return float(min(ratios))


def settling_estimate(loop, fraction=0.1):
    """Time for the slowest pole to decay to fraction, inf when unstable."""
    slowest = max(p.real for p in poles(loop))
    if slowest >= 0:
        return math.inf
    return float(math.log(1 / fraction) / -slowest)


# =============================================================================
# Large signal
# =============================================================================

def simulate(loop, t_stop, kicks=(), a_start=None, lossless_steps=(), dt=0.05e-9):
    """Fixed-step RK4 of the envelope model.

    kicks are (start, stop) intervals with the kick switch closed, and
    lossless_steps (time, volts) moves of the lossless point. Returns t, A
    (Vpp), VQM - VQM0 and the pass gates' deviation."""
    if t_stop <= 0 or dt <= 0:
        raise ValueError("t_stop and dt must be positive")
    steps = int(round(t_stop / dt))
    a_start = loop.a0 if a_start is None else a_start
    state = np.array([math.log(max(a_start, loop.a_floor)), 0.0, 0.0, 0.0])
    u_floor = math.log(loop.a_floor)
    t = np.arange(steps + 1) * dt
    amplitude = np.empty(steps + 1)
    vqm = np.empty(steps + 1)
    gate = np.empty(steps + 1)

    def conditions(time):
        kick = any(start <= time < stop for start, stop in kicks)
        shift = sum(volts for at, volts in lossless_steps if time >= at)
        return kick, shift

    tied = loop.tau_q == 0
    for n in range(steps + 1):
        kick, shift = conditions(t[n])
        q, _ = supplies(loop, state[0], state[1], None if tied else state[3], kick, shift)
        amplitude[n], vqm[n], gate[n] = math.exp(state[0]), q, state[1]
        if n == steps:
            break
        k1 = derivatives(loop, state, kick, shift, tied)
        k2 = derivatives(loop, state + dt / 2 * k1, kick, shift, tied)
        k3 = derivatives(loop, state + dt / 2 * k2, kick, shift, tied)
        k4 = derivatives(loop, state + dt * k3, kick, shift, tied)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        state[0] = max(state[0], u_floor)
    return t, amplitude, vqm, gate


def settle_time(t, amplitude, final, tolerance, t_start):
    """Time after t_start from which the amplitude stays within tolerance
    (a fraction) of final; inf when the record ends outside it."""
    t = np.asarray(t)
    amplitude = np.asarray(amplitude)
    if t.shape != amplitude.shape or t.size == 0:
        raise ValueError("time and amplitude must be equal, non-empty arrays")
    outside = np.flatnonzero((t >= t_start) & (np.abs(amplitude - final) > tolerance * final))
    if outside.size == 0:
        return 0.0
    if outside[-1] == t.size - 1:
        return math.inf
    return float(t[outside[-1] + 1] - t_start)
