# =============================================================================
# test_envelope.py  Known-answer tests of the amplitude-loop model
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import envelope  # noqa: E402

# kg a = 1e8 1/s and (gm_m / g) G / C = 1e8 1/s, so wn = 1e8 and zeta = 0.5
BASE = dict(kg=2e9, beta=0.0, c=1e-4, g=1e-3, gm_m=1e-3, im0=1e-3,
            gm_reg=1e-4, i_clip=1e-3, c_gate=0.5e-12, c_int=0.5e-12, r_prop=0.0,
            a0=0.5, d0=0.03, g_kick=3e-3, a_floor=1e-4, k_q=1.0, tau_q=0.0)


def loop(**changes):
    values = dict(BASE)
    values.update(changes)
    return envelope.Loop.from_dict(values)


# =============================================================================
# Small signal
# =============================================================================

def test_plain_integrator_has_the_closed_form_damping():
    assert envelope.damping_ratio(loop()) == pytest.approx(0.5, abs=1e-3)
    magnitudes = np.abs(envelope.poles(loop()))
    assert magnitudes == pytest.approx([1e8, 1e8], rel=1e-3)


def test_damping_follows_the_integrator_gain_both_ways():
    # four times the integrator halves wn and doubles zeta, and back
    slow = envelope.damping_ratio(loop(c_int=3.5e-12))
    fast = envelope.damping_ratio(loop(c_int=0.0, c_gate=0.5e-12))
    assert slow == pytest.approx(1.0, abs=2e-3)
    assert fast == pytest.approx(0.5 / math.sqrt(2), abs=2e-3)
    assert slow > envelope.damping_ratio(loop()) > fast


def test_proportional_path_multiplies_the_damping_term():
    # m = gm_m G R / g = 1 with the path's pole far above the loop
    with_path = loop(r_prop=1e4, c_gate=1e-16, c_int=1e-12)
    assert with_path.proportional_m == pytest.approx(1.0)
    # s^2 + 2e8 s + 1e16: zeta = 1, a double pole at -1e8
    values = envelope.poles(with_path)
    slow_pair = sorted(values, key=lambda p: abs(p))[:2]
    assert [abs(p) for p in slow_pair] == pytest.approx([1e8, 1e8], rel=0.02)
    assert envelope.damping_ratio(with_path) > 0.98


def test_proportional_pole_on_the_crossover_loses_damping():
    # m = 4 puts the fast loop's crossover near 4e8 1/s; 1 / (R Cg) = 2.5e8 there
    far = envelope.damping_ratio(loop(r_prop=4e4, c_gate=1e-16, c_int=1e-12))
    near = envelope.damping_ratio(loop(r_prop=4e4, c_gate=1e-13, c_int=1e-12))
    assert far > 0.99
    assert near < 0.6


def test_swapped_mirror_sign_reads_unstable():
    assert envelope.damping_ratio(loop(gm_m=-1e-3)) < 0
    assert envelope.settling_estimate(loop(gm_m=-1e-3)) == math.inf


def test_swapped_regulator_sign_reads_unstable():
    assert envelope.damping_ratio(loop(gm_reg=-1e-4)) < 0


def test_settling_estimate_of_the_known_loop():
    # poles at -5e7 +- j 8.66e7: 10% after ln(10) / 5e7
    assert envelope.settling_estimate(loop()) == pytest.approx(math.log(10) / 5e7, rel=1e-3)


# =============================================================================
# Coefficients
# =============================================================================

def test_missing_coefficient_fails():
    values = dict(BASE)
    del values["g"]
    with pytest.raises(ValueError, match="missing: g"):
        envelope.Loop.from_dict(values)


@pytest.mark.parametrize("name, value", [("kg", float("nan")), ("g", 0.0), ("c_int", -1e-12), ("c", "garbled")])
def test_garbled_coefficient_fails(name, value):
    values = dict(BASE)
    values[name] = value
    with pytest.raises(ValueError):
        envelope.Loop.from_dict(values)


def test_unknown_coefficient_fails():
    with pytest.raises(ValueError, match="unknown"):
        envelope.Loop.from_dict(dict(BASE, alpha=1.0))


# =============================================================================
# Large signal
# =============================================================================

def test_start_from_the_floor_settles_at_rest():
    model = loop(c_int=3.5e-12)
    t, amplitude, vqm, gate = envelope.simulate(model, 1.5e-6, kicks=[(0, 80e-9)], a_start=1e-3)
    assert amplitude[-1] == pytest.approx(model.a0, rel=1e-3)
    assert abs(vqm[-1]) < 1e-4
    assert amplitude[np.searchsorted(t, 80e-9)] > 10 * 1e-3
    assert envelope.settle_time(t, amplitude, model.a0, 0.1, 80e-9) < 1.4e-6


def test_kick_holds_vqm_towards_vf():
    model = loop()
    t, amplitude, vqm, gate = envelope.simulate(model, 20e-9, kicks=[(0, 20e-9)], a_start=1e-3)
    # at the floor there is no draw, so VQM sits between rest and VF
    assert 0 < vqm[1] < model.d0


def test_settle_time_reads_the_record_end_as_unsettled():
    t = np.linspace(0, 1e-6, 101)
    ringing = 0.5 * (1 + 0.5 * np.cos(2 * np.pi * 5e6 * t))
    assert envelope.settle_time(t, ringing, 0.5, 0.1, 0.0) == math.inf
    decaying = 0.5 * (1 + 0.5 * np.exp(-t / 50e-9))
    settled = envelope.settle_time(t, decaying, 0.5, 0.1, 0.0)
    assert settled == pytest.approx(50e-9 * math.log(5), abs=10e-9)


def test_settle_time_rejects_unequal_arrays():
    with pytest.raises(ValueError):
        envelope.settle_time(np.arange(3), np.arange(4), 1.0, 0.1, 0.0)


def test_q_buffer_lag_against_the_proportional_path():
    # VQ lags VQM and rsup follows VQ, so a proportional gain m with
    # k_q m > 1 closes a positive loop through the Q buffer
    lagging = dict(r_prop=2e4, c_gate=1e-16, c_int=1e-12, tau_q=5e-9)
    assert envelope.damping_ratio(loop(k_q=1.0, **lagging)) < 0
    assert envelope.damping_ratio(loop(k_q=0.4, **lagging)) > 0.9
    assert envelope.damping_ratio(loop(k_q=0.0, **lagging)) > 0.9
