# =============================================================================
# measure.py  Measurements on ngspice waveforms and sweeps
# =============================================================================

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

HALF_POWER_DB     = 10 * math.log10(0.5)
POINTS_PER_PERIOD = 64

# Design ladder, normalised to -3 dB at 1 rad/s with 1 ohm terminations
LADDER_C1 = 1.4401
LADDER_L2 = 1.3111
LADDER_C2 = 0.1323
LADDER_C3 = 1.4401
LADDER_RS = 1.0
LADDER_RL = 1.0


# =============================================================================
# ngspice wrdata files
# =============================================================================

def one_of(waves, names):
    """The one wave among names that the record holds.

    A drawn cell is flat once extracted, so a node that the schematic calls
    xcore.xvco.xp is xcore.xvco_xp there; a bench reads whichever it finds.
    Neither or both fail."""
    found = [name for name in names if name in waves]
    if len(found) != 1:
        raise KeyError(f"expected exactly one of {', '.join(names)} in the record, found {len(found)}")
    return waves[found[0]]


def master_node(waves, name):
    """A node of the master VCO placed at the top level, by either name."""
    return one_of(waves, (f"v(xtop.xcore.xvco.{name})", f"v(xtop.xcore.xvco_{name})"))


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns (scale, vectors), vectors mapping each name to a numpy array,
    complex where the vector was written as a real and imaginary pair.
    """
    lines = Path(path).read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise ValueError(f"{path}: first line holds no vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, "
                             f"the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    # Complex vectors
    # ngspice writes a complex vector as two columns under one repeated name.
    # A real vector written twice side by side would read as complex, so a
    # bench must not list one vector twice in a row.
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vector = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vector = data[:, column]
            column += 1
        if name in vectors:
            raise ValueError(f"{path}: vector {name} written twice")
        vectors[name] = vector

    return data[:, 0], vectors


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# =============================================================================
# Transient tones
# =============================================================================

def tone_amplitude(t, v, freq, periods=4):
    """Peak amplitude of the tone at freq over the last periods of the record."""
    _check_periods(periods)
    samples = _uniform_window(t, v, periods / freq, periods * POINTS_PER_PERIOD)
    return _dft_amplitude(samples, periods)


def thd_dbc(t, v, f0, harmonics=5, periods=4):
    """THD in dBc from harmonics 2..harmonics over the last periods of f0."""
    _check_periods(periods)
    if harmonics < 2:
        raise ValueError("harmonics must be 2 or more")
    points = periods * max(POINTS_PER_PERIOD, 4 * harmonics)
    samples = _uniform_window(t, v, periods / f0, points)

    fundamental = _dft_amplitude(samples, periods)
    distortion = sum(_dft_amplitude(samples, k * periods) ** 2
                     for k in range(2, harmonics + 1))
    return 10 * math.log10(distortion / fundamental ** 2)


def rejection_db(t, vin, vout, f_pass, f_stop, periods=1):
    """Gain at f_pass minus gain at f_stop, both tones applied at once.

    The window is periods times the shortest time holding whole periods of
    both tones (50 ns for 40 MHz and 500 MHz), at the end of the record.
    """
    _check_periods(periods)
    common = _common_frequency(f_pass, f_stop)
    window = periods / common
    points = periods * POINTS_PER_PERIOD * round(max(f_pass, f_stop) / common)
    inputs = _uniform_window(t, vin, window, points)
    outputs = _uniform_window(t, vout, window, points)

    gains_db = []
    for freq in (f_pass, f_stop):
        cycles = round(periods * freq / common)
        gain = _dft_amplitude(outputs, cycles) / _dft_amplitude(inputs, cycles)
        gains_db.append(20 * math.log10(gain))
    return gains_db[0] - gains_db[1]


def _check_periods(periods):
    if int(periods) != periods or periods < 1:
        raise ValueError("periods must be a whole number, 1 or more")


def _common_frequency(f_first, f_second):
    whole = [round(f_first), round(f_second)]
    if min(whole) <= 0 or not np.allclose(whole, [f_first, f_second],
                                          rtol=0, atol=1e-6):
        raise ValueError("tone frequencies must be positive whole hertz")
    return math.gcd(*whole)


def _uniform_window(t, v, window, points):
    """Resample v onto points uniform steps over the last window of t."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 4:
        raise ValueError("time and value records differ in length or are short")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    if not window > 0:
        raise ValueError("frequencies must be positive")

    t_start = t[-1] - window
    if t_start < t[0]:
        raise ValueError(f"record of {t[-1] - t[0]:.4g} s is shorter than "
                         f"the {window:.4g} s window")
    grid = t_start + window * np.arange(points) / points
    return CubicSpline(t, v)(grid)


def _dft_amplitude(samples, cycles):
    """Peak amplitude of the tone making whole cycles across the samples."""
    n = np.arange(len(samples))
    phasor = np.exp(-2j * np.pi * cycles * n / len(samples))
    return 2 * abs(np.sum(samples * phasor)) / len(samples)


def settled_thd_dbc(first_dbc, second_dbc, tolerance_db=1.0):
    """THD of two successive windows, the larger of the two.

    Fails when they differ by more than tolerance_db, because the output
    is then still settling."""
    values = (float(first_dbc), float(second_dbc))
    if not all(math.isfinite(value) for value in values):
        raise ValueError("non-finite THD")
    if not tolerance_db > 0:
        raise ValueError("tolerance must be positive")
    if abs(values[0] - values[1]) > tolerance_db:
        raise ValueError(f"THD of successive windows reads {values[0]:.2f} and "
                         f"{values[1]:.2f} dBc, more than {tolerance_db:g} dB apart")
    return max(values)


# =============================================================================
# Spur at a measured frequency
# =============================================================================

# 4-term Blackman-Harris, sidelobes under -92 dB from 4 bins out
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
WHOLE_PERIOD_TOLERANCE = 1e-3


def rising_edges(t, v, level, start, stop):
    """Times at which v rises through level inside start..stop, interpolated."""
    t, v = _record(t, v)
    if not start < stop:
        raise ValueError("the window must start before it stops")
    index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times[(times >= start) & (times <= stop)]


def whole_periods(t, v, level, start, stop, minimum=4):
    """Frequency from the rising edges inside start..stop.

    Returns (frequency, first edge, last edge); the two edges bound whole
    periods, at least minimum of them."""
    edges = rising_edges(t, v, level, start, stop)
    if edges.size < minimum + 1:
        raise ValueError(f"{max(edges.size - 1, 0)} whole periods in the window, "
                         f"at least {minimum} needed")
    return (edges.size - 1) / (edges[-1] - edges[0]), float(edges[0]), float(edges[-1])


def windowed_amplitude(t, v, freq, t_start, t_stop):
    """Peak amplitude at freq over t_start..t_stop, which must hold whole
    periods of freq.

    The samples are weighted by a Blackman-Harris window, so a tone at
    least 5 periods of the window away leaks less than -92 dB of itself."""
    if not (freq > 0 and t_stop > t_start):
        raise ValueError("frequency and window must be positive")
    periods = (t_stop - t_start) * freq
    cycles = round(periods)
    if cycles < 2 or abs(periods - cycles) > WHOLE_PERIOD_TOLERANCE:
        raise ValueError(f"the window holds {periods:.4f} periods, not a whole number of 2 or more")
    t, v = _record(t, v)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError("window lies outside the record")

    points = cycles * POINTS_PER_PERIOD
    grid = t_start + (t_stop - t_start) * np.arange(points) / points
    near = slice(max(np.searchsorted(t, t_start) - 4, 0), np.searchsorted(t, t_stop) + 4)
    samples = CubicSpline(t[near], v[near])(grid)

    phase = 2 * np.pi * np.arange(points) / points
    weights = sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(WINDOW_TERMS))
    phasor = np.exp(-1j * cycles * phase)
    return float(2 * abs(np.sum(weights * samples * phasor)) / np.sum(weights))


def spur_dbc(t, v, freq, t_start, t_stop, reference):
    """Component of v at freq over whole periods, in dB of a reference
    peak amplitude."""
    if not (math.isfinite(reference) and reference > 0):
        raise ValueError("the reference amplitude must be positive")
    return 20 * math.log10(windowed_amplitude(t, v, freq, t_start, t_stop) / reference)


# =============================================================================
# Frequency sweeps
# =============================================================================

def gain_at_db(f, h, freq):
    """Gain in dB at freq, linear in dB against log frequency."""
    f, gain = _sweep_db(f, h)
    if not f[0] <= freq <= f[-1]:
        raise ValueError(f"{freq:.4g} Hz lies outside the sweep")
    return float(np.interp(np.log(freq), np.log(f), gain))


def cutoff_hz(f, h):
    """First -3 dB crossing relative to the gain at the lowest frequency."""
    f, gain = _sweep_db(f, h)
    level = gain[0] + HALF_POWER_DB
    below = np.flatnonzero(gain < level)
    if below.size == 0:
        raise ValueError("the response never falls 3 dB below its start")

    i = below[0]
    log_f = np.interp(level, [gain[i], gain[i - 1]],
                      [np.log(f[i]), np.log(f[i - 1])])
    return float(np.exp(log_f))


def design_response(f, fc=200e6):
    """Complex response of the design ladder at f, 0 dB at DC.

    Nodal equations with the source Vs = 1 behind RS, V1 and V3 the shunt
    capacitor nodes and L2 parallel C2 between them:
        (1/RS + s C1 + Y2) V1 - Y2 V3 = 1/RS
        -Y2 V1 + (1/RL + s C3 + Y2) V3 = 0
    """
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0):
        raise ValueError("frequencies must be positive")
    s = 1j * f / fc

    bridge = 1 / (s * LADDER_L2) + s * LADDER_C2
    node1 = 1 / LADDER_RS + s * LADDER_C1 + bridge
    node3 = 1 / LADDER_RL + s * LADDER_C3 + bridge

    v3 = bridge / LADDER_RS / (node1 * node3 - bridge ** 2)
    return 2 * v3


def passband_error_db(f, h, f_lo=1e6, f_hi=150e6, fc=200e6):
    """Largest absolute deviation in dB from the design response, f_lo..f_hi."""
    f, gain = _sweep_db(f, h)
    if f[0] > f_lo or f[-1] < f_hi:
        raise ValueError("the sweep does not cover the passband")

    deviation = gain - 20 * np.log10(np.abs(design_response(f, fc)))
    inside = (f > f_lo) & (f < f_hi)
    edges = np.interp(np.log([f_lo, f_hi]), np.log(f), deviation)
    return float(np.max(np.abs(np.concatenate((edges, deviation[inside])))))


def _sweep_db(f, h):
    f = np.asarray(f, dtype=float)
    magnitude = np.abs(np.asarray(h))
    if f.shape != magnitude.shape or f.size < 2:
        raise ValueError("frequency and response differ in length or are short")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError("response must be finite and non-zero")
    return f, 20 * np.log10(magnitude)


# =============================================================================
# Noise
# =============================================================================

def integrated_noise_vrms(f, density, f_lo, f_hi):
    """Rms over f_lo..f_hi of a density in V/sqrt(Hz), sqrt(integral density^2 df)."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must increase, one density each")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density must be finite and not negative")
    if not f[0] <= f_lo < f_hi <= f[-1]:
        raise ValueError("the sweep does not cover the band")

    inside = (f > f_lo) & (f < f_hi)
    band = np.concatenate(([f_lo], f[inside], [f_hi]))
    power = np.interp(band, f, density ** 2)
    return float(math.sqrt(np.trapezoid(power, band)))


# =============================================================================
# Supply power
# =============================================================================

def average_power_w(t, currents_and_volts, t_start, t_stop):
    """Mean power delivered by supplies over t_start..t_stop.

    currents_and_volts holds one (voltage, current) pair per supply, each a
    record over t or a constant.
    """
    t = np.asarray(t, dtype=float)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError("window lies outside the record")
    if not currents_and_volts:
        raise ValueError("no supplies given")

    # ngspice reports a voltage source's current flowing into its plus node,
    # so a supply that delivers power reads negative and the sum is negated.
    power = -sum(np.asarray(volts, dtype=float) * np.asarray(amps, dtype=float)
                 for volts, amps in currents_and_volts)
    power = np.broadcast_to(power, t.shape)
    if not np.all(np.isfinite(power)):
        raise ValueError("non-finite supply record")

    inside = (t > t_start) & (t < t_stop)
    window = np.concatenate(([t_start], t[inside], [t_stop]))
    samples = np.interp(window, t, power)
    return float(np.trapezoid(samples, window) / (t_stop - t_start))


# =============================================================================
# Start-up and settling
# =============================================================================

def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size or np.any(np.diff(t) <= 0):
        raise ValueError("time and values do not form a record")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite value in the record")
    return t, v


def _windowed_record(t, v, width):
    t, v = _record(t, v)
    if width <= 0 or t[-1] - t[0] < width:
        raise ValueError("record shorter than one window")
    return t, v


def sliding_peak_to_peak(t, v, width, step=1e-9):
    """Peak-to-peak of v in windows of the given width, ending every step.

    Returns (window end times, peak-to-peak values)."""
    t, v = _windowed_record(t, v, width)
    grid = np.arange(t[0], t[-1], width / POINTS_PER_PERIOD)
    samples = np.interp(grid, t, v)
    per_window = POINTS_PER_PERIOD
    ends = np.arange(t[0] + width, t[-1] + 1e-15, step)
    values = np.empty(ends.size)
    for index, end in enumerate(ends):
        stop = np.searchsorted(grid, end, side="right")
        chunk = samples[max(stop - per_window, 0):stop]
        values[index] = chunk.max() - chunk.min()
    return ends, values


def settle_time(t, y, final, tolerance, t_start):
    """Time from t_start until y stays within tolerance of final.

    Fails when y is still outside the band at the end of the record, and
    when it never leaves the band after t_start, since then nothing settled
    and the figure would read 0."""
    t, y = _record(t, y)
    if not tolerance > 0 or not np.isfinite(final):
        raise ValueError("the band must be finite and wider than zero")
    if not t[0] <= t_start < t[-1]:
        raise ValueError("start lies outside the record")
    outside = (np.abs(y - final) > tolerance) & (t >= t_start)
    if not outside.any():
        raise ValueError("never leaves the band after the start, so no settling is seen")
    last = int(np.flatnonzero(outside)[-1])
    if last == t.size - 1:
        raise ValueError("never settles within the record")
    return float(t[last + 1] - t_start)


def sliding_mean(t, v, width, step=1e-9):
    """Mean of v over windows of the given width, ending every step."""
    t, v = _windowed_record(t, v, width)
    ends = np.arange(t[0] + width, t[-1] + 1e-15, step)
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    return ends, (np.interp(ends, t, integral) - np.interp(ends - width, t, integral)) / width


def damping_ratio(t, y, final, band, t_start):
    """Damping ratio of a second-order settling from its first two lobes.

    The largest excursion from final after t_start and the largest one of
    opposite sign that follows give the log decrement over half a ringing
    period. Fails when the record never leaves the band, when it does not
    swing through final by more than the band (no ringing to read) and
    when the second lobe runs to the end of the record."""
    t, y = _record(t, y)
    if not band > 0 or not np.isfinite(final):
        raise ValueError("the band must be finite and wider than zero")
    if not t[0] <= t_start < t[-1]:
        raise ValueError("start lies outside the record")
    deviation = (y - final)[t >= t_start]
    if np.max(np.abs(deviation)) <= band:
        raise ValueError("never leaves the band after the start, so nothing rings")

    first = int(np.argmax(np.abs(deviation)))
    sign = np.sign(deviation[first])
    rest = deviation[first:] * sign
    across = np.flatnonzero(rest < -band)
    if across.size == 0:
        raise ValueError("no swing through the final value, so no damping ratio is read")
    back = np.flatnonzero(rest[across[0]:] >= 0)
    if back.size == 0:
        raise ValueError("the second lobe runs to the end of the record")
    second = -np.min(rest[across[0]:across[0] + back[0]])

    decrement = math.log(abs(deviation[first]) / second)
    return decrement / math.sqrt(math.pi ** 2 + decrement ** 2)


# =============================================================================
# Logic edges
# =============================================================================

def first_rise(t, v, level, after=0.0):
    """Time at which v first rises through level after the given time.

    Returns None when it never does."""
    t, v = _record(t, v)
    crossing = np.flatnonzero((v[1:] >= level) & (v[:-1] < level) & (t[1:] > after))
    if crossing.size == 0:
        return None
    index = crossing[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


# =============================================================================
# Held state against the transient
# =============================================================================

def held_response_errors(gains_transient_db, gains_held_db, tolerance_db):
    """Frequencies where the held .ac gain misses the transient gain.

    Both arguments map a frequency to a gain in dB. Returns the list of
    (frequency, transient, held) that differ by more than tolerance_db."""
    if set(gains_transient_db) != set(gains_held_db) or not gains_transient_db:
        raise ValueError("transient and held gains must name the same frequencies")
    if not tolerance_db > 0:
        raise ValueError("tolerance must be positive")
    misses = []
    for freq in sorted(gains_transient_db):
        tran, held = float(gains_transient_db[freq]), float(gains_held_db[freq])
        if not (math.isfinite(tran) and math.isfinite(held)):
            raise ValueError(f"non-finite gain at {freq:.4g} Hz")
        if abs(held - tran) > tolerance_db:
            misses.append((freq, tran, held))
    return misses


# =============================================================================
# Loop gain
# =============================================================================

def two_injection_loop_gain(v_input, v_output, i_source):
    """Loop gain from one voltage and one current injection at a break.

    The voltage run gives v_input (the sense pin, on the + side of the break
    source) and v_output (the driven node, on its - side). The current run
    injects 1 A into the driven node and gives i_source, the current that
    ngspice reports through the break source (+ to -). Returns
    T = (Tv Ti - 1) / (Tv + Ti + 2), positive at DC for negative feedback.
    """
    v_input = np.asarray(v_input, dtype=complex)
    v_output = np.asarray(v_output, dtype=complex)
    i_source = np.asarray(i_source, dtype=complex)
    if not v_input.shape == v_output.shape == i_source.shape or v_input.size < 2:
        raise ValueError("injection records differ in length or are short")
    values = np.concatenate((v_input, v_output, i_source))
    if not np.all(np.isfinite(values)) or np.any(v_input == 0) or np.any(i_source == 0):
        raise ValueError("injection records must be finite and non-zero")

    voltage_gain = -v_output / v_input
    current_gain = -(1 + i_source) / i_source
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(f, loop_gain):
    """Phase margin in degrees and crossover in Hz of a loop gain.

    Every crossing of |T| through 1 is read, rising or falling, and the one
    with the least margin is returned. A loop gain that dips to 1 below its
    main crossover is judged there too. The margin is wrapped into
    (-180, 180], so a loop whose feedback has the wrong sign reads negative.
    The crossover must be bracketed: |T| above 1 at the lowest frequency and
    below 1 at the highest."""
    f = np.asarray(f, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if f.shape != loop_gain.shape or f.size < 2 or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and increasing, one gain each")
    if not np.all(np.isfinite(loop_gain)) or np.any(loop_gain == 0):
        raise ValueError("non-finite or zero loop gain")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below 1 at the lowest frequency")
    if magnitude[-1] >= 1:
        raise ValueError("loop gain is still 1 or more at the highest frequency")
    above = magnitude >= 1
    crossings = np.flatnonzero(above[:-1] != above[1:])

    worst = None
    for k in crossings:
        k = int(k)
        x = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
        crossover = math.exp(math.log(f[k]) + x * (math.log(f[k + 1]) - math.log(f[k])))
        phase = np.unwrap(np.angle(loop_gain[k:k + 2]))
        at_crossover = math.degrees(phase[0] + x * (phase[1] - phase[0]))
        margin = (180 + at_crossover + 180) % 360 - 180
        if margin == -180:
            margin = 180.0
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(crossover))
    return worst


def worst_margin(margins):
    """The entry of least margin among (label, margin, crossover) entries."""
    margins = list(margins)
    if not margins:
        raise ValueError("no margins given")
    for label, margin, crossover in margins:
        if not (math.isfinite(margin) and math.isfinite(crossover)):
            raise ValueError(f"{label}: non-finite margin or crossover")
    return min(margins, key=lambda entry: entry[1])


# =============================================================================
# Multi-tone injection on a running circuit
# =============================================================================

def tone_phasors(t, v, t_start, window, freqs, edge=0.0):
    """Peak phasor of each tone over one window of whole periods.

    Each tone is read by a single-bin DFT over t_start to t_start + window,
    on a uniform grid resampled from the solver's steps. A tone that does
    not make a whole number of periods in the window fails. The phasor P
    refers to a cosine starting at t_start, v = Re(P exp(j 2 pi f (t - t_start))).

    A drifting operating point would leak into every bin, so the straight
    line between the window's two ends is taken out first, each end averaged
    over edge seconds centred on it. A signal that repeats with the window
    has equal ends, so the line then removes only its mean."""
    t, v = _record(t, v)
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size == 0 or np.any(freqs <= 0):
        raise ValueError("tone frequencies must be positive")
    if not window > 0 or edge < 0:
        raise ValueError("the window must be positive and the edge not negative")
    cycles = freqs * window
    whole = np.round(cycles)
    if np.any(np.abs(cycles - whole) > 1e-6 * np.maximum(whole, 1)) or np.any(whole < 1):
        raise ValueError("a tone does not make a whole number of periods in the window")
    if np.unique(whole).size != whole.size:
        raise ValueError("two tones fall into one bin")
    t_stop = t_start + window
    if t_start - edge / 2 < t[0] or t_stop + edge / 2 > t[-1]:
        raise ValueError("the window lies outside the record")

    inside = (t >= t_start - window / 8 - edge) & (t <= t_stop + window / 8 + edge)
    spline = CubicSpline(t[inside], v[inside])
    points = POINTS_PER_PERIOD * int(whole.max())
    grid = t_start + window * np.arange(points) / points
    samples = spline(grid)

    def end_value(centre):
        if edge == 0:
            return float(spline(centre))
        return float(spline.integrate(centre - edge / 2, centre + edge / 2) / edge)

    first, last = end_value(t_start), end_value(t_stop)
    samples = samples - (first + (last - first) * (grid - t_start) / window)
    n = np.arange(points)
    return np.array([2 * np.sum(samples * np.exp(-2j * np.pi * k * n / points)) / points
                     for k in whole.astype(int)])


def tone_floor(t, v, t_start, window, freqs, edge=0.0):
    """Residual next to each tone, read from the nearest bins that carry none.

    A transient still settling, or a ring of the loop itself, spreads over
    every bin of the window, so the empty bins just below and above a tone
    show how much of its reading is not its own. Returns the larger of the
    two magnitudes for each tone."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size == 0 or not window > 0:
        raise ValueError("tone frequencies and a positive window are needed")
    bins = np.round(freqs * window).astype(int)
    taken = set(bins.tolist())
    neighbours = []
    for k in bins:
        below = next((j for j in range(k - 1, 0, -1) if j not in taken), None)
        above = next(j for j in range(k + 1, k + len(taken) + 2) if j not in taken)
        neighbours.append([j for j in (below, above) if j is not None])
    empty = sorted({j for pair in neighbours for j in pair})
    phasors = tone_phasors(t, v, t_start, window, np.array(empty) / window, edge)
    level = dict(zip(empty, np.abs(phasors)))
    return np.array([max(level[j] for j in pair) for pair in neighbours])


def loop_gain_spread(loop_gain, phasors, floors):
    """Largest relative move of a loop gain when one record moves by its floor.

    loop_gain maps the list of phasor arrays to the loop gain at each tone.
    Each record in turn is moved by its floor along itself, against itself
    and at right angles, and the largest |dT / T| over all of them is
    returned for each tone. A move that
    leaves the loop gain undefined counts as unbounded."""
    phasors = [np.asarray(p, dtype=complex) for p in phasors]
    floors = [np.asarray(f, dtype=float) for f in floors]
    if len(phasors) != len(floors) or any(p.shape != f.shape for p, f in zip(phasors, floors)):
        raise ValueError("one floor is needed for each phasor")
    if not all(np.all(np.isfinite(f)) and np.all(f >= 0) for f in floors):
        raise ValueError("floors must be finite and not negative")
    base = np.asarray(loop_gain(phasors), dtype=complex)
    spread = np.zeros(base.shape)
    for index, floor in enumerate(floors):
        record = phasors[index]
        unit = np.where(record == 0, 1, record / np.where(record == 0, 1, np.abs(record)))
        for direction in (1, 1j, -1, -1j):
            moved = list(phasors)
            moved[index] = record + direction * unit * floor
            try:
                with np.errstate(divide="ignore", invalid="ignore"):
                    change = np.abs(np.asarray(loop_gain(moved), dtype=complex) / base - 1)
            except ValueError:
                change = np.full(base.shape, np.inf)
            spread = np.maximum(spread, np.where(np.isfinite(change), change, np.inf))
    return spread


def check_injection(measured, amplitudes, tolerance):
    """Fails unless every tone of an injection came out at its set amplitude.

    measured holds the phasors read from the injected source, amplitudes the
    amplitudes set in the deck, one each. A tone missing from the source, or
    read at a frequency where the deck put none, fails here."""
    measured = np.abs(np.asarray(measured, dtype=complex))
    amplitudes = np.asarray(amplitudes, dtype=float)
    if measured.shape != amplitudes.shape or measured.size == 0:
        raise ValueError("one set amplitude is needed for each measured tone")
    if not (np.all(np.isfinite(measured)) and np.all(amplitudes > 0)):
        raise ValueError("injection records must be finite and set amplitudes positive")
    off = np.flatnonzero(np.abs(measured / amplitudes - 1) > tolerance)
    if off.size:
        k = int(off[0])
        raise ValueError(f"tone {k} of the injection reads {measured[k]:.4g} against "
                         f"{amplitudes[k]:.4g} set")


def voltage_loop_gain(v_input, v_output):
    """Loop gain of a break whose sense side is a gate, T = -v_output / v_input."""
    v_input = np.asarray(v_input, dtype=complex)
    v_output = np.asarray(v_output, dtype=complex)
    if v_input.shape != v_output.shape or v_input.size < 2:
        raise ValueError("injection records differ in length or are short")
    if not np.all(np.isfinite(np.concatenate((v_input, v_output)))) or np.any(v_input == 0):
        raise ValueError("injection records must be finite and non-zero")
    return -v_output / v_input


def minimum_swing(t, v, t_start, t_stop, width):
    """Least peak-to-peak of v over the windows of the given width that end
    from t_start + width to t_stop, so a stop anywhere inside shows."""
    ends, swing = sliding_peak_to_peak(t, v, width)
    inside = (ends >= t_start + width) & (ends <= t_stop)
    if not inside.any():
        raise ValueError("no whole window between the start and the stop")
    return float(swing[inside].min())
