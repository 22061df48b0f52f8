# =============================================================================
# test_measure.py  Known-answer tests of the measurement code
# =============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent / "model"))

import measure  # noqa: E402

CASES    = TESTS / "cases"
FIXTURES = TESTS / "fixtures"

# RC low-pass of the fixture decks
R_OHM    = 1e3
C_FARAD  = 10e-12
RC_FC    = 1 / (2 * math.pi * R_OHM * C_FARAD)
KT       = 1.380649e-23 * 300.15


def nonuniform_time(t_stop, step_min, step_max, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step_min, step_max, int(2 * t_stop / step_min))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


def rc_response(f, fc=RC_FC):
    return 1 / (1 + 1j * np.asarray(f) / fc)


def tone(t, amplitude, freq, phase=0.0):
    return amplitude * np.sin(2 * math.pi * freq * t + phase)


# =============================================================================
# read_wrdata
# =============================================================================

def test_read_wrdata_transient():
    t, vectors = measure.read_wrdata(FIXTURES / "rc_tran.dat")
    assert list(vectors) == ["v(in)", "v(out)", "i(v1)"]
    assert t.shape == (208,) and t[1] == pytest.approx(1e-11)
    assert not np.iscomplexobj(vectors["v(out)"])
    np.testing.assert_allclose(vectors["v(in)"], np.sin(2 * math.pi * 1e7 * t),
                               atol=1e-9)


def test_read_wrdata_ac_is_complex():
    f, vectors = measure.read_wrdata(FIXTURES / "rc_ac.dat")
    assert list(vectors) == ["v(out)", "v(in)"]
    assert f[0] == pytest.approx(1e6) and f[-1] == pytest.approx(1e9)
    assert np.iscomplexobj(vectors["v(out)"])
    np.testing.assert_allclose(vectors["v(out)"], rc_response(f), rtol=1e-6)
    np.testing.assert_allclose(vectors["v(in)"], 1 + 0j)


def test_read_wrdata_noise_spectrum():
    f, vectors = measure.read_wrdata(FIXTURES / "rc_noise.dat")
    expected = math.sqrt(4 * KT * R_OHM) * np.abs(rc_response(f))
    assert not np.iscomplexobj(vectors["onoise_spectrum"])
    np.testing.assert_allclose(vectors["onoise_spectrum"], expected, rtol=1e-4)


def test_read_wrdata_noise_totals_have_no_scale():
    # With no scale in the plot ngspice writes the first vector as the scale
    scale, vectors = measure.read_wrdata(FIXTURES / "rc_noise_total.dat")
    assert list(vectors) == ["onoise_total", "inoise_total"]
    assert scale[0] == vectors["onoise_total"][0] == pytest.approx(1.9834826233e-5)


@pytest.mark.parametrize("name", [
    "missing.dat",
    "wrdata_empty.dat",
    "wrdata_header_only.dat",
    "wrdata_no_names.dat",
    "wrdata_short_row.dat",
    "wrdata_extra_field.dat",
    "wrdata_text_field.dat",
    "wrdata_nan.dat",
])
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises((OSError, ValueError)):
        measure.read_wrdata(CASES / name)


# =============================================================================
# Transient tones
# =============================================================================

F0 = 40e6


def distorted(t, levels_dbc, start_junk=True):
    """40 MHz tone of 0.1 V with harmonics at the given dBc and an offset."""
    v = 0.3 + tone(t, 0.1, F0)
    for harmonic, level in levels_dbc.items():
        v = v + tone(t, 0.1 * 10 ** (level / 20), harmonic * F0, 0.3 * harmonic)
    if start_junk:
        v = v + np.where(t < 150e-9, tone(t, 1.0, 7e6), 0.0)
    return v


def test_tone_amplitude_known_answer():
    t = nonuniform_time(300e-9, 20e-12, 80e-12)
    v = distorted(t, {3: -20})
    assert measure.tone_amplitude(t, v, F0) == pytest.approx(0.1, rel=1e-4)
    assert measure.tone_amplitude(t, v, 3 * F0, periods=12) == pytest.approx(0.01, rel=1e-3)


def test_tone_amplitude_ngspice_rc():
    t, vectors = measure.read_wrdata(FIXTURES / "rc_tran.dat")
    source = measure.tone_amplitude(t, vectors["v(in)"], 10e6, periods=1)
    output = measure.tone_amplitude(t, vectors["v(out)"], 10e6, periods=1)
    assert source == pytest.approx(1, rel=1e-3)
    assert output == pytest.approx(abs(rc_response(10e6)), rel=5e-3)


def test_tone_amplitude_rejects_bad_records():
    t = nonuniform_time(300e-9, 20e-12, 80e-12)
    v = distorted(t, {})
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, F0, periods=20)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, F0, periods=2.5)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v[:-1], F0)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t[::-1], v[::-1], F0)


def test_thd_third_harmonic_at_minus_40():
    t = nonuniform_time(300e-9, 20e-12, 80e-12)
    assert measure.thd_dbc(t, distorted(t, {3: -40}), F0) == pytest.approx(-40.0, abs=0.1)


def test_thd_sums_harmonic_powers_up_to_the_last():
    t = nonuniform_time(300e-9, 20e-12, 80e-12)
    v = distorted(t, {2: -50, 3: -46, 6: -30})
    expected_5 = 10 * math.log10(10 ** -5 + 10 ** -4.6)
    expected_6 = 10 * math.log10(10 ** -5 + 10 ** -4.6 + 10 ** -3)
    assert measure.thd_dbc(t, v, F0) == pytest.approx(expected_5, abs=0.1)
    assert measure.thd_dbc(t, v, F0, harmonics=6) == pytest.approx(expected_6, abs=0.1)


def test_thd_rejects_bad_records():
    t = nonuniform_time(300e-9, 20e-12, 80e-12)
    v = distorted(t, {3: -40})
    with pytest.raises(ValueError):
        measure.thd_dbc(t[t < 80e-9], v[t < 80e-9], F0)
    with pytest.raises(ValueError):
        measure.thd_dbc(t, v, F0, harmonics=1)
    with pytest.raises(ValueError):
        measure.thd_dbc(t, v[:-2], F0)


@pytest.mark.parametrize("first, second", [(-53.4, -53.0), (-53.0, -53.4)])
def test_settled_thd_takes_the_worse_window(first, second):
    assert measure.settled_thd_dbc(first, second) == pytest.approx(-53.0)


@pytest.mark.parametrize("first, second", [(-46.4, -53.4), (-53.4, -46.4), (-50.0, -48.0), (-48.0, -50.0),
                                           (-50.0, -48.9)])
def test_settled_thd_fails_while_settling(first, second):
    with pytest.raises(ValueError):
        measure.settled_thd_dbc(first, second)


def test_settled_thd_rejects_garbled_figures():
    with pytest.raises(ValueError):
        measure.settled_thd_dbc(float("nan"), -50.0)
    with pytest.raises(ValueError):
        measure.settled_thd_dbc(-50.0, -50.0, tolerance_db=0)


# =============================================================================
# Spur at a measured frequency
# =============================================================================

F_SPUR = 199.7e6


def clock(t, freq, high=1.2, delay=0.3e-9):
    """Square wave with 50 ps edges, as the slicer gives it."""
    phase = ((t - delay) * freq) % 1.0
    edge = 50e-12 * freq
    return high * np.clip(np.minimum(phase, 0.5 - phase) / edge + 0.5, 0.0, 1.0)


def test_whole_periods_of_a_clock():
    t = nonuniform_time(400e-9, 5e-12, 15e-12)
    freq, first, last = measure.whole_periods(t, clock(t, F_SPUR), 0.6, 100e-9, 300e-9)
    assert freq == pytest.approx(F_SPUR, rel=1e-5)
    assert (last - first) * F_SPUR == pytest.approx(round((last - first) * F_SPUR), abs=1e-3)
    assert 100e-9 <= first < 100e-9 + 1 / F_SPUR
    assert 300e-9 - 1 / F_SPUR < last <= 300e-9


def test_whole_periods_fails_without_enough_edges():
    t = nonuniform_time(400e-9, 5e-12, 15e-12)
    with pytest.raises(ValueError):
        measure.whole_periods(t, clock(t, F_SPUR), 0.6, 100e-9, 115e-9)
    with pytest.raises(ValueError):
        measure.whole_periods(t, np.full(t.size, 1.2), 0.6, 100e-9, 300e-9)
    with pytest.raises(ValueError):
        measure.whole_periods(t, clock(t, F_SPUR), 0.6, 300e-9, 100e-9)
    with pytest.raises(ValueError):
        measure.whole_periods(t, clock(t, F_SPUR)[:-1], 0.6, 100e-9, 300e-9)


def output_with_spur(t, spur_dbc, tones=True):
    """A 40 MHz output tone of 0.1 V with a spur at F_SPUR, the other test
    tones and an offset."""
    v = 0.004 + tone(t, 0.1 * 10 ** (spur_dbc / 20), F_SPUR, 0.7)
    if tones:
        v = v + tone(t, 0.1, F0, 0.2) + tone(t, 0.3e-3, 500e6, 1.1) + tone(t, 0.5e-3, 3 * F0, 2.0)
    return v


def spur_window(periods=20, start=150e-9):
    return start, start + periods / F_SPUR


@pytest.mark.parametrize("level", [-46.0, -60.0, -72.0])
def test_spur_known_answer_alone(level):
    t = nonuniform_time(400e-9, 20e-12, 60e-12)
    reading = measure.spur_dbc(t, output_with_spur(t, level, tones=False), F_SPUR, *spur_window(), 0.1)
    assert reading == pytest.approx(level, abs=0.01)


@pytest.mark.parametrize("level", [-46.0, -60.0])
def test_spur_beside_the_test_tones(level):
    # The 40 MHz tone stands 60 dB over a -60 dBc spur and 16 periods of the
    # window away, and must move the reading by less than 0.01 dB.
    t = nonuniform_time(400e-9, 20e-12, 60e-12)
    reading = measure.spur_dbc(t, output_with_spur(t, level), F_SPUR, *spur_window(), 0.1)
    assert reading == pytest.approx(level, abs=0.01)


def test_spur_reference_and_factor_of_two():
    t = nonuniform_time(400e-9, 20e-12, 60e-12)
    v = output_with_spur(t, -60.0)
    assert measure.spur_dbc(t, v, F_SPUR, *spur_window(), 0.05) == pytest.approx(-60.0 + 6.0206, abs=0.01)
    assert measure.spur_dbc(t, 2 * v, F_SPUR, *spur_window(), 0.1) == pytest.approx(-60.0 + 6.0206, abs=0.01)


def test_spur_fails_off_whole_periods():
    t = nonuniform_time(400e-9, 20e-12, 60e-12)
    v = output_with_spur(t, -60.0)
    start, _ = spur_window()
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, F_SPUR, start, start + 20.5 / F_SPUR, 0.1)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, F_SPUR * 1.01, *spur_window(), 0.1)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, F_SPUR, start, start + 1 / F_SPUR, 0.1)


def test_spur_fails_on_a_bad_record_or_reference():
    t = nonuniform_time(400e-9, 20e-12, 60e-12)
    v = output_with_spur(t, -60.0)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, F_SPUR, *spur_window(start=320e-9), 0.1)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v[:-1], F_SPUR, *spur_window(), 0.1)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, np.where(t > 200e-9, np.nan, v), F_SPUR, *spur_window(), 0.1)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, F_SPUR, *spur_window(), 0.0)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, F_SPUR, *spur_window(), float("nan"))


def test_spur_of_a_measured_clock():
    t = nonuniform_time(400e-9, 5e-12, 15e-12)
    freq, first, last = measure.whole_periods(t, clock(t, F_SPUR), 0.6, 150e-9, 380e-9)
    reading = measure.spur_dbc(t, output_with_spur(t, -60.0), freq, first, last, 0.1)
    assert reading == pytest.approx(-60.0, abs=0.01)


# =============================================================================
# Rejection
# =============================================================================

F_PASS = 40e6
F_STOP = 500e6


def two_tone_record(t_stop=200e-9):
    t = nonuniform_time(t_stop, 10e-12, 30e-12)
    vin = tone(t, 0.1, F_PASS) + tone(t, 0.1, F_STOP)
    vout = tone(t, 0.09, F_PASS, -0.4) + tone(t, 0.001, F_STOP, 2.0)
    vout = vout + np.where(t < t_stop - 110e-9, 0.05, 0.0)
    return t, vin, vout


def test_rejection_known_answer_and_sign():
    t, vin, vout = two_tone_record()
    expected = 20 * math.log10(0.9 / 0.01)
    assert measure.rejection_db(t, vin, vout, F_PASS, F_STOP) == pytest.approx(expected, abs=0.01)
    assert measure.rejection_db(t, vin, vout, F_STOP, F_PASS) == pytest.approx(-expected, abs=0.01)
    longer = measure.rejection_db(t, vin, vout, F_PASS, F_STOP, periods=2)
    assert longer == pytest.approx(expected, abs=0.01)


def test_rejection_fails_without_a_common_window():
    t, vin, vout = two_tone_record(t_stop=45e-9)
    with pytest.raises(ValueError):
        measure.rejection_db(t, vin, vout, F_PASS, F_STOP)

    t, vin, vout = two_tone_record()
    with pytest.raises(ValueError):
        measure.rejection_db(t, vin, vout, F_PASS, 500.5e6)
    with pytest.raises(ValueError):
        measure.rejection_db(t, vin, vout, F_PASS, 500e6 + 0.25)


# =============================================================================
# Sweeps
# =============================================================================

def test_cutoff_of_first_order_rc():
    f = np.logspace(5, 9, 81)
    assert measure.cutoff_hz(f, rc_response(f)) == pytest.approx(RC_FC, rel=1e-3)
    assert measure.cutoff_hz(f, 2 * rc_response(f)) == pytest.approx(RC_FC, rel=1e-3)


def test_cutoff_of_ngspice_rc():
    f, vectors = measure.read_wrdata(FIXTURES / "rc_ac.dat")
    h = vectors["v(out)"] / vectors["v(in)"]
    assert measure.cutoff_hz(f, h) == pytest.approx(RC_FC, rel=5e-3)


def test_cutoff_takes_the_first_crossing():
    f = np.logspace(6, 9, 301)
    gain_db = np.where((f > 10e6) & (f < 30e6), -6.0, 0.0) - np.where(f > 100e6, 20.0, 0.0)
    assert 9.5e6 < measure.cutoff_hz(f, 10 ** (gain_db / 20)) < 10.5e6


def test_cutoff_fails_without_crossing():
    f = np.logspace(6, 9, 31)
    with pytest.raises(ValueError):
        measure.cutoff_hz(f, np.ones_like(f))
    with pytest.raises(ValueError):
        measure.cutoff_hz(f[::-1], rc_response(f[::-1]))
    with pytest.raises(ValueError):
        measure.cutoff_hz(f, rc_response(f)[:-1])


def test_gain_at_rc_cutoff():
    f = np.logspace(5, 9, 401)
    assert measure.gain_at_db(f, rc_response(f), RC_FC) == pytest.approx(-3.0103, abs=0.005)
    expected = -10 * math.log10(1 + (1e5 / RC_FC) ** 2)
    assert measure.gain_at_db(f, rc_response(f), 1e5) == pytest.approx(expected, abs=1e-6)
    with pytest.raises(ValueError):
        measure.gain_at_db(f, rc_response(f), 2e9)


# =============================================================================
# Design response and passband error
# =============================================================================

FC = 200e6


def test_design_response_cutoff_and_dc():
    f = np.logspace(6, 9, 3001)
    h = measure.design_response(f, FC)
    assert measure.cutoff_hz(f, h) == pytest.approx(FC, rel=5e-3)
    assert 20 * math.log10(abs(measure.design_response(1e3, FC))) == pytest.approx(0.0, abs=1e-3)


def test_design_response_zero_ripple_and_stopband():
    f = np.linspace(0.01 * FC, 5 * FC, 50000)
    gain_db = 20 * np.log10(np.abs(measure.design_response(f, FC)))

    assert f[np.argmin(gain_db)] / FC == pytest.approx(2.40, abs=0.01)

    passband = f < 0.75 * FC
    assert gain_db[passband].max() - gain_db[passband].min() == pytest.approx(0.2, abs=0.01)

    stopband = f >= 2.10 * FC
    assert -gain_db[stopband].max() == pytest.approx(35.0, abs=0.2)


def design_with_deviations(f, deviations_db):
    gain_db = np.zeros_like(f)
    for freq, deviation in deviations_db.items():
        gain_db[np.argmin(np.abs(f - freq))] = deviation
    return measure.design_response(f, FC) * 10 ** (gain_db / 20)


@pytest.mark.parametrize("deviations_db", [
    {10e6: +0.3, 100e6: -0.5},
    {10e6: -0.3, 100e6: +0.5},
    {10e6: +0.5, 100e6: -0.3},
    {10e6: -0.5, 100e6: +0.3},
])
def test_passband_error_picks_the_worst(deviations_db):
    f = np.logspace(5, 9, 401)
    h = design_with_deviations(f, deviations_db)
    assert measure.passband_error_db(f, h) == pytest.approx(0.5, abs=1e-6)


def test_passband_error_ignores_out_of_band():
    f = np.logspace(5, 9, 401)
    h = design_with_deviations(f, {0.5e6: 2.0, 10e6: 0.1, 180e6: -3.0})
    assert measure.passband_error_db(f, h) == pytest.approx(0.1, abs=1e-6)
    assert measure.passband_error_db(f, measure.design_response(f, FC)) < 1e-9


@pytest.mark.parametrize("deviations_db", [
    {1e6: -0.7, 1.2e6: 0.2},
    {150e6: 0.7, 140e6: -0.2},
])
def test_passband_error_includes_the_band_edges(deviations_db):
    f = np.unique(np.concatenate((np.logspace(5, 9, 401), [150e6])))
    h = design_with_deviations(f, deviations_db)
    assert measure.passband_error_db(f, h) == pytest.approx(0.7, abs=1e-6)


def test_passband_error_needs_the_whole_band():
    f = np.logspace(6.5, 9, 201)
    with pytest.raises(ValueError):
        measure.passband_error_db(f, measure.design_response(f, FC))
    f = np.logspace(5, 8, 201)
    with pytest.raises(ValueError):
        measure.passband_error_db(f, measure.design_response(f, FC))


# =============================================================================
# Noise
# =============================================================================

def test_white_noise_integrates_to_known_rms():
    f = np.linspace(0.5e6, 200e6, 100)
    density = np.full_like(f, 10e-9)
    assert measure.integrated_noise_vrms(f, density, 1e6, 101e6) == pytest.approx(100e-6, rel=1e-9)


def test_noise_outside_the_band_is_ignored():
    f = np.linspace(0.5e6, 200.5e6, 101)
    density = np.where(f < 150e6, 10e-9, 1e-6)
    assert measure.integrated_noise_vrms(f, density, 1e6, 101e6) == pytest.approx(100e-6, rel=1e-9)


def test_noise_band_edges_are_interpolated():
    # density^2 rising linearly with f has an exact trapezoid integral
    f = np.logspace(5.5, 8.5, 37)
    density = np.sqrt(1e-24 * f)
    expected = math.sqrt(1e-24 * (200e6 ** 2 - 1e6 ** 2) / 2)
    assert measure.integrated_noise_vrms(f, density, 1e6, 200e6) == pytest.approx(expected, rel=1e-9)


def test_rc_noise_against_analytic_and_ngspice():
    f = np.logspace(6, 9, 301)
    density = math.sqrt(4 * KT * R_OHM) * np.abs(rc_response(f))
    arc = math.atan(1e9 / RC_FC) - math.atan(1e6 / RC_FC)
    analytic = math.sqrt(4 * KT * R_OHM * RC_FC * arc)
    assert measure.integrated_noise_vrms(f, density, 1e6, 1e9) == pytest.approx(analytic, rel=2e-3)

    f, vectors = measure.read_wrdata(FIXTURES / "rc_noise.dat")
    _, totals = measure.read_wrdata(FIXTURES / "rc_noise_total.dat")
    measured = measure.integrated_noise_vrms(f, vectors["onoise_spectrum"], 1e6, 1e9)
    assert measured == pytest.approx(totals["onoise_total"][0], rel=1e-2)


def test_noise_fails_outside_the_sweep():
    f = np.logspace(6, 9, 31)
    density = np.full_like(f, 10e-9)
    with pytest.raises(ValueError):
        measure.integrated_noise_vrms(f, density, 0.5e6, 200e6)
    with pytest.raises(ValueError):
        measure.integrated_noise_vrms(f, density, 1e6, 2e9)
    with pytest.raises(ValueError):
        measure.integrated_noise_vrms(f, density, 200e6, 1e6)
    with pytest.raises(ValueError):
        measure.integrated_noise_vrms(f, -density, 1e6, 200e6)


# =============================================================================
# Supply power
# =============================================================================

def test_average_power_is_time_weighted():
    # Dense steps early and sparse late, so a plain sample mean would be wrong
    t = np.concatenate((np.linspace(0, 1e-6, 1001), np.linspace(2e-6, 10e-6, 9)))
    vdda = np.full_like(t, 3.0)
    idda = -(2e-3 + 1e-3 * t / 1e-6)
    expected = 3.0 * 6.5e-3 + 1.2 * 1e-3
    supplies = [(vdda, idda), (1.2, np.full_like(t, -1e-3))]
    assert measure.average_power_w(t, supplies, 0.5e-6, 8.5e-6) == pytest.approx(expected, rel=1e-9)


def test_average_power_sign_of_an_absorbing_source():
    t = np.linspace(0, 1e-6, 11)
    absorbing = [(3.0, np.full_like(t, 2e-3))]
    assert measure.average_power_w(t, absorbing, 0, 1e-6) == pytest.approx(-6e-3)


def test_average_power_ngspice_rc():
    t, vectors = measure.read_wrdata(FIXTURES / "rc_tran.dat")
    reactance = 1 / (2 * math.pi * 10e6 * C_FARAD)
    expected = 0.5 * R_OHM / (R_OHM ** 2 + reactance ** 2)
    supplies = [(vectors["v(in)"], vectors["i(v1)"])]
    assert measure.average_power_w(t, supplies, 100e-9, 200e-9) == pytest.approx(expected, rel=1e-2)


def test_average_power_rejects_bad_windows():
    t = np.linspace(0, 1e-6, 11)
    supplies = [(3.0, np.full_like(t, -1e-3))]
    with pytest.raises(ValueError):
        measure.average_power_w(t, supplies, 0.5e-6, 2e-6)
    with pytest.raises(ValueError):
        measure.average_power_w(t, supplies, 0.6e-6, 0.5e-6)
    with pytest.raises(ValueError):
        measure.average_power_w(t, [], 0, 1e-6)
    with pytest.raises(ValueError):
        measure.average_power_w(t, [(3.0, np.full(5, -1e-3))], 0, 1e-6)


# =============================================================================
# first_rise, sliding windows and settling
# =============================================================================

def test_first_rise_interpolates_the_rising_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    assert measure.first_rise(t, v, 0.6) == pytest.approx(1.5)
    assert measure.first_rise(t, v, 0.3) == pytest.approx(1.25)


def test_first_rise_ignores_falling_edges_and_respects_after():
    t = np.arange(8.0)
    v = np.array([1.2, 0.0, 0.0, 1.2, 1.2, 0.0, 1.2, 1.2])
    assert measure.first_rise(t, v, 0.6) == pytest.approx(2.5)
    assert measure.first_rise(t, v, 0.6, after=4.0) == pytest.approx(5.5)
    assert measure.first_rise(t, v, 0.6, after=7.0) is None


def test_first_rise_rejects_a_garbled_record():
    with pytest.raises(ValueError):
        measure.first_rise([0.0, 0.0, 1.0], [0.0, 1.0, 1.0], 0.5)
    with pytest.raises(ValueError):
        measure.first_rise([0.0, 1.0], [0.0], 0.5)


def test_sliding_peak_to_peak_of_a_sine():
    t = np.linspace(0.0, 100e-9, 20001)
    v = 0.3 * np.sin(2 * np.pi * 200e6 * t)
    ends, swing = measure.sliding_peak_to_peak(t, v, 10e-9)
    assert np.all(np.abs(swing - 0.6) < 0.002)


def test_sliding_mean_of_a_ramp():
    t = np.linspace(0.0, 100e-9, 1001)
    ends, mean = measure.sliding_mean(t, 2.0 + 1e7 * t, 10e-9)
    assert mean[0] == pytest.approx(2.0 + 1e7 * 5e-9)
    assert mean[-1] == pytest.approx(2.0 + 1e7 * 95e-9, rel=1e-3)


def test_settle_time_known_exponential():
    t = np.linspace(0.0, 1e-6, 100001)
    y = 2.2 + 0.1 * np.exp(-t / 40e-9)
    settled = measure.settle_time(t, y, 2.2, 5e-3, 0.0)
    assert settled == pytest.approx(40e-9 * np.log(20), rel=1e-3)


def test_settle_time_from_below_and_above():
    t = np.linspace(0.0, 1e-6, 10001)
    above = measure.settle_time(t, 2.2 + 0.1 * np.exp(-t / 40e-9), 2.2, 5e-3, 0.0)
    below = measure.settle_time(t, 2.2 - 0.1 * np.exp(-t / 80e-9), 2.2, 5e-3, 0.0)
    assert below == pytest.approx(2 * above, rel=1e-2)


def test_settle_time_fails_when_never_settled():
    t = np.linspace(0.0, 1e-6, 1001)
    with pytest.raises(ValueError):
        measure.settle_time(t, 2.2 + 0.1 * np.exp(-t / 1e-6), 2.2, 5e-3, 0.0)


def test_settle_time_fails_for_a_dead_vco():
    # A master that never starts leaves its swing at zero: the band around a
    # zero final value is never left, and the figure must not read 0.
    t = np.linspace(0.0, 650e-9, 6501)
    ends, swing = measure.sliding_peak_to_peak(t, np.zeros(t.size), 10e-9)
    with pytest.raises(ValueError):
        measure.settle_time(ends, swing, 0.0, 1e-3, 50e-9)
    with pytest.raises(ValueError):
        measure.settle_time(ends, swing, float(np.mean(swing)), 0.0, 50e-9)


def test_settle_time_of_a_start_up_envelope_scales_with_tau():
    # amplitude 1 - exp(-t/tau) enters a 10 % band after tau ln 10
    t = np.linspace(0.0, 2e-6, 200001)
    fast = measure.settle_time(t, 0.6 * (1 - np.exp(-t / 40e-9)), 0.6, 0.06, 0.0)
    slow = measure.settle_time(t, 0.6 * (1 - np.exp(-t / 80e-9)), 0.6, 0.06, 0.0)
    assert fast == pytest.approx(40e-9 * np.log(10), rel=1e-3)
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def second_order_envelope(t, final, start, zeta, f_ring=4e6, t0=100e-9):
    """Envelope that leaves start at t0 with zero slope and rings into final."""
    sigma = zeta * 2 * np.pi * f_ring / math.sqrt(1 - zeta ** 2)
    omega = 2 * np.pi * f_ring
    after = np.clip(t - t0, 0.0, None)
    decay = np.exp(-sigma * after) * (np.cos(omega * after) + sigma / omega * np.sin(omega * after))
    return final + (start - final) * decay


@pytest.mark.parametrize("zeta", [0.2, 0.45, 0.7])
@pytest.mark.parametrize("start", [1.6, 0.0])
def test_damping_ratio_of_a_second_order_envelope(zeta, start):
    # from above (a kick to the rail) and from below (a start from rest)
    t = np.linspace(0.0, 1.5e-6, 15001)
    y = second_order_envelope(t, 0.55, start, zeta)
    assert measure.damping_ratio(t, y, 0.55, 2e-3, 50e-9) == pytest.approx(zeta, abs=0.01)


def test_damping_ratio_orders_two_envelopes():
    t = np.linspace(0.0, 1.5e-6, 15001)
    light = measure.damping_ratio(t, second_order_envelope(t, 0.55, 1.6, 0.25), 0.55, 2e-3, 50e-9)
    heavy = measure.damping_ratio(t, second_order_envelope(t, 0.55, 1.6, 0.6), 0.55, 2e-3, 50e-9)
    assert light < heavy
    assert heavy / light == pytest.approx(2.4, rel=0.05)


def test_damping_ratio_of_a_growing_envelope_is_negative_or_fails():
    t = np.linspace(0.0, 1.5e-6, 15001)
    after = np.clip(t - 100e-9, 0.0, None)
    growing = 0.55 + 0.05 * np.exp(after / 400e-9) * np.cos(2 * np.pi * 4e6 * after)
    try:
        reading = measure.damping_ratio(t, growing, 0.55, 2e-3, 50e-9)
    except ValueError:
        return
    assert reading < 0


def test_damping_ratio_fails_without_ringing():
    t = np.linspace(0.0, 1.5e-6, 15001)
    overdamped = 0.55 + 1.05 * np.exp(-np.clip(t - 100e-9, 0, None) / 80e-9)
    with pytest.raises(ValueError):
        measure.damping_ratio(t, overdamped, 0.55, 2e-3, 50e-9)
    dead = np.zeros(t.size)
    with pytest.raises(ValueError):
        measure.damping_ratio(t, dead, 0.0, 2e-3, 50e-9)
    with pytest.raises(ValueError):
        measure.damping_ratio(t, dead, float(np.mean(dead)), 0.0, 50e-9)


def test_damping_ratio_fails_on_a_cut_or_garbled_record():
    t = np.linspace(0.0, 1.5e-6, 15001)
    y = second_order_envelope(t, 0.55, 1.6, 0.3)
    cut = t < 200e-9
    with pytest.raises(ValueError):
        measure.damping_ratio(t[cut], y[cut], 0.55, 2e-3, 50e-9)
    with pytest.raises(ValueError):
        measure.damping_ratio(t, y[:-1], 0.55, 2e-3, 50e-9)
    with pytest.raises(ValueError):
        measure.damping_ratio(t[::-1], y[::-1], 0.55, 2e-3, 50e-9)
    with pytest.raises(ValueError):
        measure.damping_ratio(t, np.where(t > 5e-7, np.nan, y), 0.55, 2e-3, 50e-9)
    with pytest.raises(ValueError):
        measure.damping_ratio(t, y, 0.55, 2e-3, 2e-6)


def test_sliding_window_is_stamped_at_its_end():
    # a tone switched on at 100 ns reaches both peaks by 103.75 ns, so the
    # first full window ends then; a window stamped at its start reads 10 ns early
    t = np.linspace(0.0, 300e-9, 30001)
    v = np.where(t >= 100e-9, 0.3 * np.sin(2 * np.pi * 200e6 * (t - 100e-9)), 0.0)
    ends, swing = measure.sliding_peak_to_peak(t, v, 10e-9)
    full = ends[np.flatnonzero(swing > 0.59)[0]]
    assert 103.7e-9 <= full <= 105e-9


def test_settle_time_rejects_a_reversed_or_garbled_record():
    t = np.linspace(0.0, 1e-6, 1001)
    y = 2.2 + 0.1 * np.exp(-t / 40e-9)
    with pytest.raises(ValueError):
        measure.settle_time(t[::-1], y[::-1], 2.2, 5e-3, 0.0)
    with pytest.raises(ValueError):
        measure.settle_time(t, np.where(t > 5e-7, np.nan, y), 2.2, 5e-3, 0.0)
    with pytest.raises(ValueError):
        measure.settle_time(t, y[:-1], 2.2, 5e-3, 0.0)
    with pytest.raises(ValueError):
        measure.settle_time(t, y, 2.2, 5e-3, 2e-6)


def test_sliding_windows_reject_a_short_or_garbled_record():
    t = np.linspace(0.0, 5e-9, 11)
    with pytest.raises(ValueError):
        measure.sliding_peak_to_peak(t, np.zeros(11), 10e-9)
    with pytest.raises(ValueError):
        measure.sliding_mean(t, np.zeros(10), 1e-9)


# =============================================================================
# Held state and loop gain
# =============================================================================

@pytest.mark.parametrize("shift_db", [0.5, -0.5])
def test_held_response_shift_is_caught_at_either_tone(shift_db):
    transient = {40e6: -0.12, 180e6: -2.70}
    for freq in transient:
        held = dict(transient)
        held[freq] += shift_db
        assert measure.held_response_errors(transient, held, 0.3) == \
            [(freq, transient[freq], held[freq])]
    assert measure.held_response_errors(transient, dict(transient), 0.3) == []
    near = {freq: gain + 0.29 * np.sign(shift_db) for freq, gain in transient.items()}
    assert measure.held_response_errors(transient, near, 0.3) == []


def test_held_response_rejects_missing_or_garbled_gains():
    with pytest.raises(ValueError):
        measure.held_response_errors({40e6: 0.0, 180e6: -2.7}, {40e6: 0.0}, 0.3)
    with pytest.raises(ValueError):
        measure.held_response_errors({40e6: 0.0}, {40e6: float("nan")}, 0.3)
    with pytest.raises(ValueError):
        measure.held_response_errors({}, {}, 0.3)


def loaded_loop(f, gain=1000.0, pole=1e4, r_out=50.0, r_load=2e3, c_load=1e-12):
    """Injection records of an amplifier -A behind r_out, loaded at the break.

    Returns (v_input, v_output, i_source, true loop gain)."""
    s = 2j * np.pi * np.asarray(f)
    amplifier = gain / (1 + s / (2 * np.pi * pole))
    z_load = 1 / (1 / r_load + s * c_load)
    v_output = (-amplifier - r_out / z_load) / (1 + amplifier + r_out / z_load)
    v_shared = 1 / (1 / z_load + (1 + amplifier) / r_out)
    return v_output + 1, v_output, -v_shared / z_load, amplifier * z_load / (z_load + r_out)


def test_two_injection_recovers_a_loaded_loop():
    f = np.logspace(3, 10, 200)
    v_input, v_output, i_source, truth = loaded_loop(f)
    loop = measure.two_injection_loop_gain(v_input, v_output, i_source)
    assert np.allclose(loop, truth, rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    # T = 1000 / ((1 + jf/10 kHz)(1 + jf/10 MHz)) crosses at 7.86 MHz with 51.9 deg
    f = np.logspace(3, 10, 701)
    s = 2j * np.pi * f
    loop = 1000 / (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e7))
    margin, crossover = measure.phase_margin(f, loop)
    assert margin == pytest.approx(51.9, abs=0.3)
    assert crossover == pytest.approx(7.86e6, rel=0.01)
    assert measure.phase_margin(f, loop * 1e-1)[0] > margin + 20


def test_phase_margin_of_a_swapped_sign_reads_unstable():
    f = np.logspace(3, 10, 701)
    v_input, v_output, i_source, _ = loaded_loop(f)
    good, _ = measure.phase_margin(f, measure.two_injection_loop_gain(v_input, v_output, i_source))
    swapped, _ = measure.phase_margin(f, measure.two_injection_loop_gain(-v_input, v_output, i_source))
    assert good > 45
    assert swapped < 0


def test_phase_margin_fails_without_a_crossover_or_on_garbled_input():
    f = np.logspace(3, 10, 71)
    with pytest.raises(ValueError):
        measure.phase_margin(f, np.full(f.size, 10.0 + 0j))
    with pytest.raises(ValueError):
        measure.phase_margin(f, np.full(f.size, 0.5 + 0j))
    with pytest.raises(ValueError):
        measure.phase_margin(f[::-1], np.full(f.size, 10.0 + 0j))
    loop = 1000 / (1 + 2j * np.pi * f / (2 * np.pi * 1e4))
    loop[10] = np.nan
    with pytest.raises(ValueError):
        measure.phase_margin(f, loop)
    with pytest.raises(ValueError):
        measure.two_injection_loop_gain(np.zeros(5), np.ones(5), np.ones(5))


# ------------------------------------------------------------------ one_of
def test_one_of_takes_the_schematic_or_the_extracted_name():
    schematic = {"v(xcore.xvco.xp)": np.array([1.0, 2.0])}
    extracted = {"v(xcore.xvco_xp)": np.array([3.0, 4.0])}
    names = ("v(xcore.xvco.xp)", "v(xcore.xvco_xp)")
    assert measure.one_of(schematic, names)[1] == 2.0
    assert measure.one_of(extracted, names)[0] == 3.0


def test_one_of_fails_on_neither_or_both():
    names = ("v(xcore.xvco.xp)", "v(xcore.xvco_xp)")
    with pytest.raises(KeyError):
        measure.one_of({"v(xcore.xvco.xn)": np.zeros(2)}, names)
    with pytest.raises(KeyError):
        measure.one_of({name: np.zeros(2) for name in names}, names)


# =============================================================================
# Multi-tone injection on a running circuit
# =============================================================================
# loop_tran.cir: T = 10 / (1 + jf / 1 MHz) broken between x and y, voltage
# tones read from 100 ns and current tones from 600 ns, both 400 ns long
LOOP_TONES   = np.array([5, 7.5, 10, 12.5, 15, 20]) * 1e6
LOOP_WINDOW  = 400e-9
LOOP_EDGE    = 10e-9
LOOP_VOLTAGE = (100e-9, 10e-3)
LOOP_CURRENT = (600e-9, 10e-6)


def first_order_loop(f, gain=10.0, pole=1e6):
    return gain / (1 + 1j * np.asarray(f) / pole)


@pytest.fixture(scope="module")
def loop_record(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_tran")
    (folder / "loop_tran.cir").write_text((CASES / "loop_tran.cir").read_text())
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    status = subprocess.run(["ngspice", "-b", "loop_tran.cir"], cwd=folder, capture_output=True, text=True)
    assert status.returncode == 0, status.stdout + status.stderr
    return measure.read_wrdata(folder / "loop_tran.dat")


def loop_phasors(record, name, start, freqs=LOOP_TONES, window=LOOP_WINDOW):
    t, waves = record
    return measure.tone_phasors(t, waves[name], start, window, freqs, LOOP_EDGE)


def loop_injections(record):
    start = LOOP_VOLTAGE[0]
    x, xb, y = (loop_phasors(record, name, start) for name in ("v(x)", "v(xb)", "v(y)"))
    through, injected = (loop_phasors(record, name, LOOP_CURRENT[0]) for name in ("i(vb)", "i(vi)"))
    return x, xb, y, through, injected


def test_tone_phasors_known_phase_on_a_nonuniform_record():
    t = nonuniform_time(1.2e-6, 50e-12, 150e-12)
    v = 0.3 + 2e5 * t + tone(t - 100e-9, 1e-3, 5e6) + tone(t - 100e-9, 2e-3, 12.5e6, math.pi / 2)
    phasors = measure.tone_phasors(t, v, 100e-9, 400e-9, [5e6, 12.5e6], 10e-9)
    assert phasors == pytest.approx([-1e-3j, 2e-3], abs=2e-6)


def test_two_injection_reads_the_known_loop_from_a_transient(loop_record):
    x, xb, y, through, injected = loop_injections(loop_record)
    measure.check_injection(x - xb, [LOOP_VOLTAGE[1]] * LOOP_TONES.size, 0.02)
    measure.check_injection(injected, [LOOP_CURRENT[1]] * LOOP_TONES.size, 0.02)
    loop = measure.two_injection_loop_gain(x, y, through / injected)
    assert np.allclose(loop, first_order_loop(LOOP_TONES), rtol=0.01)
    margin, crossover = measure.phase_margin(LOOP_TONES, loop)
    assert margin == pytest.approx(95.74, abs=0.5)
    assert crossover == pytest.approx(9.95e6, rel=0.02)


def test_voltage_injection_alone_reads_the_unloaded_side(loop_record):
    # y also feeds RL through the series source, so the voltage ratio alone
    # reads 10.5 mS into RO and CO
    x, _, y, _, _ = loop_injections(loop_record)
    loop = measure.voltage_loop_gain(x, y)
    assert np.allclose(loop, first_order_loop(LOOP_TONES, 21.0, 0.5e6), rtol=0.01)


def test_swapped_sign_reads_unstable(loop_record):
    x, _, y, through, injected = loop_injections(loop_record)
    good, _ = measure.phase_margin(LOOP_TONES, measure.voltage_loop_gain(x, y))
    swapped, _ = measure.phase_margin(LOOP_TONES, measure.voltage_loop_gain(x, -y))
    assert good > 90
    assert swapped < 0
    loop = measure.two_injection_loop_gain(-x, y, through / injected)
    assert measure.phase_margin(LOOP_TONES, loop)[0] < 0


def test_window_of_broken_periods_fails(loop_record):
    t, waves = loop_record
    with pytest.raises(ValueError):
        measure.tone_phasors(t, waves["v(x)"], 100e-9, 410e-9, LOOP_TONES, LOOP_EDGE)
    with pytest.raises(ValueError):
        measure.tone_phasors(t, waves["v(x)"], 100e-9, 400e-9, [5e6, 5.001e6], LOOP_EDGE)
    with pytest.raises(ValueError):
        measure.tone_phasors(t, waves["v(x)"], 700e-9, 400e-9, LOOP_TONES, LOOP_EDGE)


def test_missing_tone_fails(loop_record):
    # 17.5 MHz makes 7 whole periods but the deck injects nothing there
    freqs = np.append(LOOP_TONES, 17.5e6)
    x, xb = (loop_phasors(loop_record, name, LOOP_VOLTAGE[0], freqs) for name in ("v(x)", "v(xb)"))
    with pytest.raises(ValueError):
        measure.check_injection(x - xb, [LOOP_VOLTAGE[1]] * freqs.size, 0.02)
    with pytest.raises(ValueError):
        measure.check_injection(x - xb, [2 * LOOP_VOLTAGE[1]] * freqs.size, 0.02)


def test_garbled_injection_records_fail(loop_record):
    t, waves = loop_record
    garbled = waves["v(x)"].copy()
    garbled[len(garbled) // 3] = np.nan
    with pytest.raises(ValueError):
        measure.tone_phasors(t, garbled, 100e-9, 400e-9, LOOP_TONES, LOOP_EDGE)
    with pytest.raises(ValueError):
        measure.tone_phasors(t[::-1], waves["v(x)"], 100e-9, 400e-9, LOOP_TONES, LOOP_EDGE)
    with pytest.raises(ValueError):
        measure.voltage_loop_gain(np.zeros(LOOP_TONES.size), np.ones(LOOP_TONES.size))
    with pytest.raises(ValueError):
        measure.check_injection(np.ones(3), [1.0, 1.0], 0.02)


@pytest.mark.parametrize("phases", [(-120, -160), (-160, -120)])
def test_phase_margin_takes_the_worst_of_several_crossings(phases):
    # |T| falls through 1, rises again and falls once more
    f = np.array([1, 2, 3, 4, 5, 6]) * 1e6
    magnitude = np.array([10, 2, 0.5, 2, 0.5, 0.1])
    first, last = phases
    phase = np.radians([-90, first, first, last, last, -170])
    margin, crossover = measure.phase_margin(f, magnitude * np.exp(1j * phase))
    assert margin == pytest.approx(20, abs=1e-9)
    assert crossover == pytest.approx(2.5e6 if first == -160 else 4.5e6, rel=0.05)


def test_phase_margin_needs_the_crossover_bracketed():
    f = np.array([1, 2, 3]) * 1e6
    with pytest.raises(ValueError):
        measure.phase_margin(f, np.array([10, 2, 1.2]) + 0j)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_in_either_order(order):
    margins = [("code 0", 61.0, 4e6), ("code 63", 38.5, 7e6)][::order]
    assert measure.worst_margin(margins) == ("code 63", 38.5, 7e6)
    with pytest.raises(ValueError):
        measure.worst_margin([])
    with pytest.raises(ValueError):
        measure.worst_margin(margins + [("code 31", float("nan"), 5e6)])


def test_minimum_swing_sees_a_stop_inside_the_span():
    t = np.linspace(0, 1e-6, 20001)
    v = 0.3 * np.sin(2 * np.pi * 200e6 * t)
    v[(t > 500e-9) & (t < 560e-9)] = 0.0
    assert measure.minimum_swing(t, v, 0, 400e-9, 10e-9) == pytest.approx(0.6, rel=0.01)
    assert measure.minimum_swing(t, v, 0, 1e-6, 10e-9) < 0.01
    with pytest.raises(ValueError):
        measure.minimum_swing(t, v, 0.995e-6, 1e-6, 10e-9)


def test_tone_floor_reads_the_empty_bins_beside_each_tone():
    # tones at bins 2 and 4 of a 1 us window, 0.1 mV at bin 3 and 0.3 mV at bin 5
    t = nonuniform_time(1.2e-6, 50e-12, 150e-12)
    v = tone(t, 1e-3, 2e6) + tone(t, 1e-3, 4e6) + tone(t, 0.1e-3, 3e6) + tone(t, 0.3e-3, 5e6)
    floors = measure.tone_floor(t, v, 0.1e-6, 1e-6, [2e6, 4e6], 5e-9)
    assert floors == pytest.approx([0.1e-3, 0.3e-3], rel=0.02)


def test_tone_floor_of_the_loop_record_is_far_below_its_tones(loop_record):
    x = loop_phasors(loop_record, "v(x)", LOOP_VOLTAGE[0])
    t, waves = loop_record
    floors = measure.tone_floor(t, waves["v(x)"], LOOP_VOLTAGE[0], LOOP_WINDOW, LOOP_TONES, LOOP_EDGE)
    assert np.all(floors < 0.01 * np.abs(x))


def test_loop_gain_spread_of_a_ratio():
    # T = -d / s with s = 1 mV, d = -2 mV: a floor of 0.1 mV on s moves T by 1/9 at most
    sense, driven = np.array([1e-3 + 0j]), np.array([-2e-3 + 0j])
    spread = measure.loop_gain_spread(lambda values: measure.voltage_loop_gain(*values) * np.ones(1),
                                      [np.repeat(sense, 2), np.repeat(driven, 2)],
                                      [np.array([1e-4, 0.0]), np.array([0.0, 2e-4])])
    assert spread == pytest.approx([1 / 9, 0.1], rel=1e-6)


def test_loop_gain_spread_is_unbounded_when_a_floor_swamps_its_record(loop_record):
    x, _, y, _, _ = loop_injections(loop_record)
    spread = measure.loop_gain_spread(lambda values: measure.voltage_loop_gain(*values),
                                      [x, y], [np.abs(x), np.zeros(x.size)])
    assert np.all(spread > 1e3)
    with pytest.raises(ValueError):
        measure.loop_gain_spread(lambda values: measure.voltage_loop_gain(*values), [x, y], [np.abs(x)])
    with pytest.raises(ValueError):
        measure.loop_gain_spread(lambda values: measure.voltage_loop_gain(*values),
                                 [x, y], [np.full(x.size, np.nan), np.zeros(x.size)])
