# =============================================================================
# test_model.py  Known-answer tests of the filter model and its bench
# =============================================================================

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import ladder  # noqa: E402
import measure  # noqa: E402
import nonideal  # noqa: E402

# the bench shares its name with the model folder, so it is loaded by path
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

FREQUENCIES = np.logspace(6, 9, 301)


# =============================================================================
# Non-ideal integrators
# =============================================================================

def test_integrator_phase_lags_by_the_excess_phase():
    phase = math.radians(2.0)
    h = nonideal.integrator(1j, t2=nonideal.t2_from_phase(phase))
    assert math.degrees(np.angle(h)) == pytest.approx(-92.0, abs=1e-9)


def test_integrator_q_of_excess_phase_alone():
    # 1/H = j / (1 - j T2) at S = j, so Q = -1 / T2 exactly
    phase = math.radians(1.0)
    q = nonideal.integrator_q(t2=math.tan(phase))
    assert q == pytest.approx(-1 / math.tan(phase), rel=1e-12)
    assert q == pytest.approx(-57.29, abs=0.01)


def test_integrator_q_of_dc_gain_alone():
    assert nonideal.integrator_q(dc_gain=100.0) == pytest.approx(100.0, rel=1e-12)


def test_first_order_section_matches_substitution():
    a1, a0, b0, t1, t2 = 0.3, 1.0, 1.0, 80.0, 0.03
    S = 1j * np.array([0.1, 1.0, 3.0])
    x = nonideal.integrator(S, t1, t2)
    substituted = (a1 + a0 * x) / (1 + b0 * x)
    c1, c0, d0 = nonideal.first_order(a1, a0, b0, t1, t2)
    np.testing.assert_allclose((c1 * S + c0) / (S + d0), substituted, rtol=1e-12)


def test_biquad_matches_substitution():
    a2, a1, a0, b1, b0, t1, t2 = 0.2, 0.1, 1.0, 0.5, 1.0, 60.0, 0.02
    S = 1j * np.array([0.2, 1.0, 2.5])
    x = nonideal.integrator(S, t1, t2)
    substituted = (a2 + a1 * x + a0 * x ** 2) / (1 + b1 * x + b0 * x ** 2)
    c2, c1, c0, d1, d0 = nonideal.biquad(a2, a1, a0, b1, b0, t1, t2)
    np.testing.assert_allclose((c2 * S ** 2 + c1 * S + c0) / (S ** 2 + d1 * S + d0),
                               substituted, rtol=1e-12)


def test_biquad_q_error_from_excess_phase():
    # Q = 5 built from lossless integrators with 2 degrees of excess phase
    # each. (A4) and (A5) give Q' = sqrt(1 - T2/Q + T2^2) / (1/Q - 2 T2),
    # 7.66 here. Twice the phase would give 16.55, the opposite sign 3.72.
    q, t2 = 5.0, math.tan(math.radians(2.0))
    _, _, _, b1, b0 = nonideal.biquad(0, 0, 1, 1 / q, 1, t2=t2)
    _, q_new = nonideal.pole_q(b1, b0)
    assert q_new == pytest.approx(math.sqrt(1 - t2 / q + t2 ** 2) / (1 / q - 2 * t2), rel=1e-12)
    assert q_new == pytest.approx(7.661, abs=0.001)


def pole_near(network, s):
    """Root of the nodal determinant near s, by Newton steps."""
    for _ in range(50):
        value = np.linalg.det(ladder.admittance_matrix(network, s))
        step = 1e-6 * abs(s)
        slope = (np.linalg.det(ladder.admittance_matrix(network, s + step)) - value) / step
        s -= value / slope
    return s


def test_ladder_q_error_from_excess_phase():
    # A two-integrator loop of ladder cells: the gyrator couples nodes 1 and
    # 2 of capacitance C, and node 1 loses gm/Q. With y21 = gm (1 - T2 S)
    # the node equations give (1 + T2^2) S^2 + (1/Q - 2 T2) S + 1, so
    # Q' = sqrt(1 + T2^2) / (1/Q - 2 T2): 7.69 for Q = 5 and 2 degrees.
    gm, c, q, phase = 1e-3, 1e-12, 5.0, math.radians(2.0)
    w0 = gm / c
    cell = ladder.Cell(gm, math.inf, phase, w0 / (2 * math.pi))
    cells = (("in", "1", +1), ("2", "1", -1), ("1", "2", +1))
    branches = (ladder.Branch("1", "0", c), ladder.Branch("2", "0", c),
                ladder.Branch("1", "0", 1e3, q / gm),      # loss: a resistor
                ladder.Branch("3", "0", 1.0))               # node 3 unused
    resonator = ladder.Ladder(cell, branches, 50.0, cells)

    pole = pole_near(resonator, 1j * w0)
    t2 = math.tan(phase)
    expected = math.sqrt(1 + t2 ** 2) / (1 / q - 2 * t2)
    assert abs(pole) / (-2 * pole.real) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(7.688, abs=0.001)


# =============================================================================
# Ladder
# =============================================================================

def test_ideal_cells_give_the_design_response():
    h = ladder.response(ladder.ideal_ladder(), FREQUENCIES)
    np.testing.assert_allclose(h, measure.design_response(FREQUENCIES), rtol=1e-9)
    assert ladder.cutoff_hz(ladder.ideal_ladder(), FREQUENCIES) == pytest.approx(200e6, rel=1e-3)


def test_node_capacitance_moves_the_cutoff_in_proportion():
    ideal = ladder.ideal_ladder()
    heavier = ladder.Ladder(ideal.cell, tuple(ladder.Branch(b.first, b.second, 1.05 * b.farad)
                                              for b in ideal.branches), 0.0)
    ratio = ladder.cutoff_hz(heavier, FREQUENCIES) / ladder.cutoff_hz(ideal, FREQUENCIES)
    assert ratio == pytest.approx(1 / 1.05, rel=2e-3)


def test_source_resistor_noise_alone():
    # no cell noise: the output carries the two 50 ohm resistors through
    # the ladder, whose gain from the source is 1 at low frequency
    ideal = ladder.ideal_ladder(source_ohm=50.0)
    density = ladder.output_noise_density(ideal, [1e3])[0]
    assert density == pytest.approx(math.sqrt(4 * ladder.BOLTZMANN * ideal.kelvin * 100.0), rel=1e-6)


# =============================================================================
# Weak distortion
# =============================================================================

def cubic_amplifier(gm3_ratio=0.0, go3_ratio=0.0, cross_ratios=(0.0, 0.0), gain=1.0):
    """One cell from a forced input into a resistor, the given gain at 1 kHz."""
    gm = 1e-3
    cell = ladder.Cell(gm, math.inf, 0.0, 200e6, gm3_ratio=gm3_ratio, go3_ratio=go3_ratio,
                       cross_ratios=cross_ratios)
    branches = (ladder.Branch("1", "0", 1e-12), ladder.Branch("2", "0", 1e-12),
                ladder.Branch("3", "0", 1e3, gain / gm))
    return ladder.Ladder(cell, branches, 0.0, (("in", "3", +1),))


def test_hd3_and_im3_of_a_known_input_cubic():
    # HD3 = a3 A^2 / (4 a1) and IM3 = 3 a3 A^2 / (4 a1), a3/a1 = -0.1 /V^2
    # and A = 0.2 V: 1e-3 and 3e-3
    amplifier = cubic_amplifier(gm3_ratio=-0.1)
    assert abs(ladder.response(amplifier, [1e3])[0]) == pytest.approx(1.0, rel=1e-9)
    assert ladder.hd3(amplifier, 1e3, 0.2) == pytest.approx(1e-3, rel=1e-6)
    assert ladder.im3(amplifier, 1e3, 1.1e3, 0.2) == pytest.approx(3e-3, rel=1e-6)


def test_output_cubic_adds_to_the_input_cubic():
    # the output swings as the input here, so a cubic output conductance
    # of the same size as a cubic transconductance of opposite sign doubles
    # the distortion, and one of the same sign cancels it
    same = cubic_amplifier(gm3_ratio=-0.1, go3_ratio=0.1)
    opposite = cubic_amplifier(gm3_ratio=-0.1, go3_ratio=-0.1)
    assert ladder.hd3(same, 1e3, 0.2) == pytest.approx(2e-3, rel=1e-6)
    assert ladder.hd3(opposite, 1e3, 0.2) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("cross_ratios, hd3_factor", [((0.1, 0.0), 1 / 2), ((0.0, 0.1), 1 / 4)])
def test_cross_terms_of_a_known_cubic(cross_ratios, hd3_factor):
    # gain 1/2, so the output y is half the input x, and A = 2 y. Then
    # 0.1 x^2 y holds 0.1 A^3 / 32 at 3w, HD3 = 0.1 y^2 / 2, and
    # 0.1 x y^2 holds 0.1 A^3 / 64, HD3 = 0.1 y^2 / 4. IM3 is three times
    # HD3 in both, because the tones are in phase at every node.
    amplifier = cubic_amplifier(cross_ratios=cross_ratios, gain=0.5)
    assert abs(ladder.response(amplifier, [1e3])[0]) == pytest.approx(0.5, rel=1e-9)
    output = 0.2
    expected = 0.1 * hd3_factor * output ** 2
    assert ladder.hd3(amplifier, 1e3, output) == pytest.approx(expected, rel=1e-6)
    assert ladder.im3(amplifier, 1e3, 1.1e3, output) == pytest.approx(3 * expected, rel=1e-6)


def test_amplitude_at_hd3_level():
    amplifier = cubic_amplifier(gm3_ratio=-0.1)
    # -40 dBc: 0.1 A^2 / 4 = 0.01, A = 0.632 V
    assert ladder.amplitude_at_hd3(amplifier, 1e3, -40.0) == pytest.approx(math.sqrt(0.4), rel=1e-6)


# =============================================================================
# Bench records
# =============================================================================

def write_record(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def lossless_rows(crossing):
    rows = []
    steps = round((bench.VQ_SPAN[1] - bench.VQ_SPAN[0]) / bench.VQ_STEP) + 1
    for k in range(steps):
        vq = bench.VF + bench.VQ_SPAN[0] + k * bench.VQ_STEP
        conductance = 100e-6 * (crossing - vq) / 0.1
        for vod in (-bench.VOD_PROBE, 0.0, bench.VOD_PROBE):
            rows.append((vod, -conductance * vod))
    return rows


def test_lossless_point_is_read_from_the_sweep(tmp_path):
    record = tmp_path / "lossless.dat"
    write_record(record, ["v-sweep", "i(vod)"], lossless_rows(2.1234))
    assert bench.lossless_vq(record) == pytest.approx(2.1234, abs=1e-9)


def test_lossless_point_missing_from_the_sweep_fails(tmp_path):
    record = tmp_path / "lossless.dat"
    write_record(record, ["v-sweep", "i(vod)"], lossless_rows(3.5))
    with pytest.raises(ValueError, match="crosses zero 0 times"):
        bench.lossless_vq(record)


def test_short_lossless_sweep_fails(tmp_path):
    record = tmp_path / "lossless.dat"
    write_record(record, ["v-sweep", "i(vod)"], lossless_rows(2.1234)[:-3])
    with pytest.raises(ValueError, match="points"):
        bench.lossless_vq(record)


def test_garbled_block_run_fails(tmp_path):
    record = tmp_path / "lossless.dat"
    write_record(record, ["v-sweep", "i(vod)"], lossless_rows(2.1234))
    text = record.read_text().splitlines()
    text[5] = text[5].split()[0] + " nan"
    record.write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        bench.lossless_vq(record)


def cubic_rows(coefficients, points=None):
    grid = np.linspace(-bench.SWEEP_SPAN, bench.SWEEP_SPAN,
                       round(2 * bench.SWEEP_SPAN / bench.SWEEP_STEP) + 1)
    rows = [(y, sum(value * x ** p * y ** q for (p, q), value in coefficients.items()))
            for x in grid for y in grid]
    return rows[:points]


def test_cubic_surface_recovers_known_coefficients(tmp_path):
    known = {(1, 0): 5e-4, (0, 1): -1e-7, (3, 0): -5e-5, (2, 1): -1.2e-5,
             (1, 2): -7e-6, (0, 3): -3.2e-5, (5, 0): 2e-6}
    record = tmp_path / "cubic_sweep.dat"
    write_record(record, ["v-sweep", "i(vod)"], cubic_rows(known))
    ratios = bench.cubic_surface(record)
    for power in ((3, 0), (2, 1), (1, 2), (0, 3)):
        assert ratios[power] == pytest.approx(known[power] / known[(1, 0)], rel=1e-6)


def test_short_cubic_sweep_fails(tmp_path):
    record = tmp_path / "cubic_sweep.dat"
    write_record(record, ["v-sweep", "i(vod)"], cubic_rows({(1, 0): 5e-4}, points=-31))
    with pytest.raises(ValueError, match="points"):
        bench.cubic_surface(record)


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(OSError):
        bench.cell_figures(tmp_path, 300.0)


def test_bench_exits_non_zero_without_its_runs(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "missing.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "missing.spice"), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_TEMP="27", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    status = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], env=env,
                            capture_output=True, text=True)
    assert status.returncode != 0
    assert "model:" in status.stderr
    assert "cutoff_error_pct" not in status.stdout
