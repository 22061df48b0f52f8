# =============================================================================
# nonideal.py  Integrators with finite DC gain and excess phase
# =============================================================================
"""Equations from "On the influence of non-ideal integrators on filter
transfer functions" (IEEE Transactions on Circuits and Systems, 1989),
Appendix A.

Frequencies are normalised, S = s / w0, with w0 the unity-gain frequency of
the ideal integrator 1/S. The non-ideal integrator is

    H_ni(S) = (1 - T2 S) / (S + 1/T1)

with T1 the DC gain and T2 the excess phase term, so that the phase at S = j
lags the ideal -90 degrees by atan(T2) and leads it by about 1/T1.
"""

import math

import numpy as np


# =============================================================================
# The integrator
# =============================================================================

def integrator(S, dc_gain=math.inf, t2=0.0):
    """H_ni(S) for an integrator with DC gain T1 and excess phase term T2."""
    S = np.asarray(S, dtype=complex)
    return (1 - t2 * S) / (S + 1 / dc_gain)


def t2_from_phase(excess_phase):
    """T2 that gives a lag of excess_phase radians at S = j."""
    if not -math.pi / 2 < excess_phase < math.pi / 2:
        raise ValueError("excess phase must lie within +-90 degrees")
    return math.tan(excess_phase)


def integrator_q(dc_gain=math.inf, t2=0.0, omega=1.0):
    """Quality factor of H_ni at S = j omega, Im(1/H) over Re(1/H).

    An ideal integrator has infinite Q. Excess phase alone gives
    -1 / (omega T2), and a finite DC gain alone omega T1."""
    inverse = 1 / integrator(1j * omega, dc_gain, t2)
    if inverse.real == 0:
        return math.inf
    return float(inverse.imag / inverse.real)


# =============================================================================
# Sections built from non-ideal integrators
# =============================================================================

def first_order(a1, a0, b0, dc_gain=math.inf, t2=0.0):
    """(A8): coefficients of (a1 S + a0) / (S + b0) after 1/S -> H_ni."""
    t1_inverse = 1 / dc_gain
    denominator = 1 - b0 * t2
    return ((a1 - a0 * t2) / denominator,
            (a0 + a1 * t1_inverse) / denominator,
            (b0 + t1_inverse) / denominator)


def biquad(a2, a1, a0, b1, b0, dc_gain=math.inf, t2=0.0):
    """(A1) to (A5): coefficients of (a2 S^2 + a1 S + a0) / (S^2 + b1 S + b0)
    after 1/S -> H_ni in both integrators. Returns (a2', a1', a0', b1', b0')."""
    t1_inverse = 1 / dc_gain
    denominator = 1 - b1 * t2 + b0 * t2 ** 2
    return ((a2 - a1 * t2 + a0 * t2 ** 2) / denominator,
            (2 * a2 * t1_inverse + (1 - t2 * t1_inverse) * a1 - 2 * t2 * a0) / denominator,
            (a2 * t1_inverse ** 2 + a1 * t1_inverse + a0) / denominator,
            (2 * t1_inverse + (1 - t2 * t1_inverse) * b1 - 2 * t2 * b0) / denominator,
            (t1_inverse ** 2 + b1 * t1_inverse + b0) / denominator)


def pole_q(b1, b0):
    """Pole frequency and Q of S^2 + b1 S + b0."""
    if b0 <= 0:
        raise ValueError("the poles are not a complex pair")
    return math.sqrt(b0), math.sqrt(b0) / b1
