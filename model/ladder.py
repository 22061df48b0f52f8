# =============================================================================
# ladder.py  Slave ladder from unit-cell figures
# =============================================================================
"""The slave ladder as a differential half circuit of unit cells and node
branches, solved by nodal analysis at each frequency.

Every cell is one non-ideal integrator in the sense of "On the influence of
non-ideal integrators on filter transfer functions", Appendix A: its forward
transadmittance is gm (1 - T2 s / w_ref) and its output conductance
gm / T1, so a cell that drives a node capacitor C integrates as
(1 - T2 S) / (S + 1/T1) with S = s C / gm when w_ref is gm / C.

Half-circuit convention: a node voltage is half the differential voltage,
and a cell current is the current into the positive output, which is the
differential short-circuit current of a floating source across the outputs.
"""

import math
from dataclasses import dataclass

import numpy as np

import measure
import nonideal

BOLTZMANN = 1.380649e-23
DESIGN_FC = 200e6

NODES = ("in", "1", "2", "3")
OUTPUT = "3"

# Cells of the design ladder: (input node, output node, input sign).
# A sign of -1 is a cell whose inputs are crossed, an inverting integrator.
CELLS = (
    ("in", "1", +1),     # input, two cells for 0 dB at DC
    ("in", "1", +1),
    ("1",  "1", -1),     # source termination
    ("2",  "1", -1),     # gyrator for L2
    ("1",  "2", +1),
    ("3",  "2", -1),
    ("2",  "3", +1),
    ("3",  "3", -1),     # load termination
)


# =============================================================================
# Unit cell
# =============================================================================

@dataclass(frozen=True)
class Cell:
    """Unit transconductor figures at one corner and supply.

    gm             forward transadmittance at low frequency, S
    dc_gain        gm over the differential output conductance at DC (T1);
                   negative past the lossless point, inf exactly on it
    excess_phase   lag of the forward transadmittance at reference_hz, rad
    c_in, c_out    input and output capacitance, F
    c_reverse      output to input capacitance, F
    gm3_ratio      cubic over linear coefficient of the output current
                   against the differential input, 1/V^2
    go3_ratio      cubic coefficient of the current drawn by the output
                   against the differential output, over the linear input
                   coefficient, 1/V^2
    cross_ratios   coefficients of vin^2 vout and vin vout^2 in the output
                   current, over the linear input coefficient, 1/V^2
    noise_hz       frequencies of noise_density
    noise_density  short-circuit output noise current, A/sqrt(Hz)
    """
    gm:            float
    dc_gain:       float
    excess_phase:  float
    reference_hz:  float
    c_in:          float = 0.0
    c_out:         float = 0.0
    c_reverse:     float = 0.0
    gm3_ratio:     float = 0.0
    go3_ratio:     float = 0.0
    cross_ratios:  tuple = (0.0, 0.0)
    noise_hz:      tuple = ()
    noise_density: tuple = ()

    @property
    def t2(self):
        return nonideal.t2_from_phase(self.excess_phase)

    def forward(self, s):
        return self.gm * (1 - self.t2 * s / (2 * math.pi * self.reference_hz))

    def output(self, s):
        return self.gm / self.dc_gain + s * self.c_out

    def input(self, s):
        return s * self.c_in

    def reverse(self, s):
        return s * self.c_reverse

    def noise(self, f):
        """Output noise current density at f, interpolated in log-log."""
        if len(self.noise_hz) < 2:
            return np.zeros_like(np.asarray(f, dtype=float))
        return np.exp(np.interp(np.log(f), np.log(self.noise_hz), np.log(self.noise_density)))


# =============================================================================
# Node branches
# =============================================================================

@dataclass(frozen=True)
class Branch:
    """A capacitor with its series resistance, from node to node.

    The resistance is the kit capacitor's own or a segment switch's."""
    first:  str
    second: str       # "0" for ground
    farad:  float
    ohm:    float = 0.0

    def admittance(self, s):
        return 1 / (self.ohm + 1 / (s * self.farad))


@dataclass(frozen=True)
class Ladder:
    """Cells and branches of the half circuit, with the source behind it."""
    cell:       Cell
    branches:   tuple
    source_ohm: float = 50.0
    cells:      tuple = CELLS
    kelvin:     float = 300.15


def ideal_ladder(gm=1e-3, fc=DESIGN_FC, source_ohm=0.0):
    """The design ladder of measure.py built from ideal cells.

    Each element becomes its node capacitor scaled by gm / (2 pi fc): the
    terminations are cells of 1/gm, and L2 is the gyrator's node."""
    scale = gm / (2 * math.pi * fc)
    branches = (
        Branch("1", "0", measure.LADDER_C1 * scale),
        Branch("2", "0", measure.LADDER_L2 * scale),
        Branch("1", "3", measure.LADDER_C2 * scale),
        Branch("3", "0", measure.LADDER_C3 * scale),
    )
    return Ladder(Cell(gm, math.inf, 0.0, fc), branches, source_ohm)


# =============================================================================
# Linear solution
# =============================================================================

def _index(node):
    return NODES.index(node)


def admittance_matrix(ladder, s):
    """Nodal matrix of the half circuit at one complex frequency."""
    cell = ladder.cell
    matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)
    source = 1 / ladder.source_ohm if ladder.source_ohm > 0 else 0.0
    matrix[0, 0] += source

    for first, second, sign in ladder.cells:
        i, k = _index(first), _index(second)
        matrix[k, i] -= sign * cell.forward(s)
        matrix[k, k] += cell.output(s)
        matrix[i, i] += cell.input(s)
        matrix[i, k] += sign * cell.reverse(s)

    for branch in ladder.branches:
        y = branch.admittance(s)
        i = _index(branch.first)
        matrix[i, i] += y
        if branch.second != "0":
            k = _index(branch.second)
            matrix[k, k] += y
            matrix[i, k] -= y
            matrix[k, i] -= y
    return matrix


def _driven_matrix(ladder, s):
    """Nodal matrix with an ideal source's input node forced."""
    matrix = admittance_matrix(ladder, s)
    if ladder.source_ohm <= 0:
        matrix[0, :] = 0
        matrix[0, 0] = 1
    return matrix


def transfer_impedances(ladder, f):
    """Z[f, node]: half-circuit voltage at the output for 1 A into node."""
    f = np.asarray(f, dtype=float)
    result = np.empty((f.size, len(NODES)), dtype=complex)
    for n, freq in enumerate(f):
        matrix = _driven_matrix(ladder, 2j * math.pi * freq)
        # row of the inverse at the output, by the transposed system
        unit = np.zeros(len(NODES))
        unit[_index(OUTPUT)] = 1.0
        result[n] = np.linalg.solve(matrix.T, unit)
    return result


def node_voltages(ladder, f, source_volts=1.0):
    """Half-circuit node voltages for a differential source of source_volts."""
    f = np.asarray(f, dtype=float)
    voltages = np.empty((f.size, len(NODES)), dtype=complex)
    drive = np.zeros(len(NODES), dtype=complex)
    if ladder.source_ohm > 0:
        drive[0] = source_volts / 2 / ladder.source_ohm
    else:
        drive[0] = source_volts / 2
    for n, freq in enumerate(f):
        voltages[n] = np.linalg.solve(_driven_matrix(ladder, 2j * math.pi * freq), drive)
    return voltages


def response(ladder, f):
    """Differential output over the differential source voltage."""
    return node_voltages(ladder, f)[:, _index(OUTPUT)] * 2


def cutoff_hz(ladder, f):
    """-3 dB cutoff, by the same definition as the transistor benches."""
    return measure.cutoff_hz(f, response(ladder, f))


# =============================================================================
# Noise
# =============================================================================

def output_noise_density(ladder, f):
    """Differential output noise in V/sqrt(Hz): every cell's short-circuit
    noise current, the source resistors and the branch resistors.

    A half-circuit noise current is half the difference of the two sides'
    currents, so a resistor's 4kT/R on each side becomes 2kT/R."""
    f = np.asarray(f, dtype=float)
    z = transfer_impedances(ladder, f)
    power = np.zeros(f.size)

    cell_power = ladder.cell.noise(f) ** 2
    for _, second, _ in ladder.cells:
        power += np.abs(z[:, _index(second)]) ** 2 * cell_power

    thermal = 2 * BOLTZMANN * ladder.kelvin
    if ladder.source_ohm > 0:
        power += np.abs(z[:, 0]) ** 2 * thermal / ladder.source_ohm

    s = 2j * np.pi * f
    for branch in ladder.branches:
        if branch.ohm <= 0:
            continue
        # series resistor: its Norton current is v_n times the branch admittance
        current = np.abs(branch.admittance(s)) ** 2 * thermal * branch.ohm
        across = z[:, _index(branch.first)]
        if branch.second != "0":
            across = across - z[:, _index(branch.second)]
        power += np.abs(across) ** 2 * current

    return 2 * np.sqrt(power)


def integrated_noise_vrms(ladder, f_lo=1e6, f_hi=200e6, points_per_decade=40):
    f = np.logspace(math.log10(f_lo), math.log10(f_hi),
                    int(points_per_decade * math.log10(f_hi / f_lo)) + 1)
    return measure.integrated_noise_vrms(f, output_noise_density(ladder, f), f_lo, f_hi)


# =============================================================================
# Weak distortion
# =============================================================================
# Each cell's cubic terms, evaluated on the linear solution, become current
# sources at the distortion frequency in its output node (the harmonic-input
# method). For x = Re(X e^jwt), y = Re(Y e^jwt) the product x^2 y holds
# Re(X^2 Y / 4 e^j3wt). For two tones, each factor of a cubic product can
# carry the conjugate of tone 2 while the other two carry tone 1, and each
# such choice adds a quarter of its phasor product at 2 w1 - w2.

def _cell_cubic_currents(ladder, products):
    """Cubic current phasors at each node. products(x, y) gives the phasors
    of x^3, x^2 y, x y^2 and y^3 at the distortion frequency, for a cell's
    differential input x and output y."""
    cell = ladder.cell
    linear = cell.gm / 2     # per volt of differential input
    weights = (cell.gm3_ratio, *cell.cross_ratios, -cell.go3_ratio)
    currents = np.zeros(len(NODES), dtype=complex)
    for first, second, sign in ladder.cells:
        i, k = _index(first), _index(second)
        terms = products(i, k, sign)
        currents[k] += linear * sum(weight * term for weight, term in zip(weights, terms))
    return currents


def _output_for(ladder, freq, currents):
    z = transfer_impedances(ladder, [freq])[0]
    return 2 * np.dot(z, currents)


def _tone(ladder, freq, output_amplitude):
    """Half-circuit node phasors for a tone giving output_amplitude peak."""
    gain = response(ladder, [freq])[0]
    return node_voltages(ladder, [freq])[0] * output_amplitude / abs(gain)


def hd3(ladder, f0, output_amplitude):
    """Third harmonic over the fundamental at the output, for a tone of
    f0 giving output_amplitude volts peak differential."""
    half = _tone(ladder, f0, output_amplitude)

    def products(i, k, sign):
        x, y = 2 * sign * half[i], 2 * half[k]
        return x ** 3 / 4, x ** 2 * y / 4, x * y ** 2 / 4, y ** 3 / 4

    harmonic = _output_for(ladder, 3 * f0, _cell_cubic_currents(ladder, products))
    return float(abs(harmonic) / output_amplitude)


def im3(ladder, f1, f2, output_amplitude):
    """Product at 2 f1 - f2 over either tone at the output, for two tones
    each giving output_amplitude volts peak differential."""
    first = _tone(ladder, f1, output_amplitude)
    second = _tone(ladder, f2, output_amplitude)

    def products(i, k, sign):
        x1, y1 = 2 * sign * first[i], 2 * first[k]
        x2, y2 = np.conj(2 * sign * second[i]), np.conj(2 * second[k])
        return (3 * x1 ** 2 * x2 / 4,
                (x1 ** 2 * y2 + 2 * x1 * x2 * y1) / 4,
                (y1 ** 2 * x2 + 2 * x1 * y1 * y2) / 4,
                3 * y1 ** 2 * y2 / 4)

    product = _output_for(ladder, 2 * f1 - f2, _cell_cubic_currents(ladder, products))
    return float(abs(product) / output_amplitude)


def amplitude_at_hd3(ladder, f0, level_dbc=-40.0, probe=0.01):
    """Output amplitude at which HD3 reaches level_dbc. HD3 grows as the
    square of the amplitude while the distortion is weak."""
    ratio = hd3(ladder, f0, probe)
    if ratio <= 0:
        raise ValueError("the model holds no cubic term")
    return probe * math.sqrt(10 ** (level_dbc / 20) / ratio)


def dynamic_range_db(ladder, f0=40e6, level_dbc=-40.0, f_lo=1e6, f_hi=200e6):
    """Rms output at level_dbc of HD3 over the noise integrated f_lo..f_hi."""
    signal = amplitude_at_hd3(ladder, f0, level_dbc) / math.sqrt(2)
    return 20 * math.log10(signal / integrated_noise_vrms(ladder, f_lo, f_hi))
