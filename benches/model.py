#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py : unit-cell figures, ladder model and transistor ladder
# ----------------------------------------------------------------------------
"""Characterises frost_gm at a fixed VF and its own lossless VQ, maps the
figures through the ladder model, and runs the transistor ladder's .ac and
.noise at the same supplies for comparison."""

import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import ladder  # noqa: E402
import measure  # noqa: E402
from spice_run import RunError, child_cpu_seconds, echoed, run, signoff_environment, spiceinit  # noqa: E402

# ============================================================================
# Settings
# ============================================================================
VF           = 2.2         # mid code
VQ_SPAN      = (-0.5, 0.3) # search for the lossless point, relative to VF
VQ_STEP      = 0.005
VOD_PROBE    = 0.01        # differential output step for the conductance
SWEEP_SPAN   = 0.3         # DC sweep of the differential input and output
SWEEP_STEP   = 0.02
SOURCE_OHM   = 50.0
F_TONE       = 40e6
THD_LEVEL    = 0.1         # 200 mVpp differential, as the THD row
TWO_TONES    = (40e6, 50e6)
DR_LEVEL_DBC = -40.0
NOISE_BAND   = (1e6, 200e6)
AC_SWEEP     = "dec 100 1meg 1g"
CELL_SWEEP   = "dec 20 1meg 1g"

LEVELS_ABOVE = ["circuits/frost_ladder.spice"]

# Drawn capacitors of the slave ladder with the segments in, repeated here
# from the design on purpose: the model keeps the intended sizes, so a slip
# in the circuit shows as a difference in cutoff. Each entry is a name, the
# model's two nodes, the kit capacitor's side in um and the segment switch
# (width in um, fingers) or None. The bridging segment's switch has its
# source on the output node, the others on ground.
DRAWN = (
    ("c1",  "1", "0", 19.37, None),
    ("s1",  "1", "0", 11.88, (36, 4)),
    ("c2",  "2", "0", 20.38, None),
    ("s2",  "2", "0", 11.34, (32, 4)),
    ("c3",  "3", "0", 17.32, None),
    ("s3",  "3", "0", 11.88, (36, 4)),
    ("cb",  "1", "3",  7.78, None),
    ("sb",  "1", "3",  2.83, (3, 1)),
    ("adc", "3", "0", 12.9,  None),
)
# wiring: 10 fF a node and 8 fF a cell output, the load cell's included
WIRING = {"1": 42e-15, "2": 26e-15, "3": 26e-15}
SEGMENT_PLATE = 15e-15


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def own_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


# ============================================================================
# Decks
# ============================================================================
def cell_fixture(env, vq):
    """One frost_gm under test, its inputs on the common mode of a second
    cell that terminates itself, as every ladder node's cells do. The
    outputs meet through a floating source, so their common mode is free
    and the source's current is the differential short-circuit current."""
    return f""".include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

VVF vf  0 {VF}
VVQ vq  0 {vq:.6f}
VSEG seg 0 {{vdd}}

* common mode
XREF rn rp rp rn vf vq 0 frost_gm
EREF cm 0 rp 0 1

* cell under test
VID vid 0 dc 0 ac 0
EIP inp cm vid 0  0.5
EIN inn cm vid 0 -0.5
XDUT inp inn outp outn vf vq 0 frost_gm
VOD outp outn dc 0 ac 0
"""


def lossless_deck(env):
    start, stop = (VF + offset for offset in VQ_SPAN)
    return f"""model bench, lossless point of the unit cell
{cell_fixture(env, VF)}
.control
set wr_singlescale
set wr_vecnames
dc VOD -{VOD_PROBE} {VOD_PROBE} {VOD_PROBE} VVQ {start:.4f} {stop:.4f} {VQ_STEP}
wrdata lossless.dat i(vod)
.endc
.end
"""


def branch_lines():
    """Each drawn capacitor from its own probe source, top plate on the
    common mode and the switches on as with seg high."""
    lines = ["VCT ct cm dc 0 ac 1"]
    for name, _, second, side, switch in DRAWN:
        top, plate = f"t_{name}", f"b_{name}"
        lines.append(f"VP_{name} ct {top} 0")
        if switch is None:
            lines.append(f"XC_{name} {top} 0 cap_cmim w={side}u l={side}u")
            continue
        width, fingers = switch
        source = "cm" if second != "0" else "0"
        lines += [f"XS_{name} {top} {plate} cap_cmim w={side}u l={side}u",
                  f"XM_{name} {plate} seg {source} 0 sg13_hv_nmos w={width}u l=0.45u ng={fingers}",
                  f"XB_{name} {plate} seg vf vf sg13_hv_pmos w=0.45u l=20u"]
        if second == "0":
            lines.append(f"XW_{name} {plate} 0 cparasitic c={SEGMENT_PLATE * 1e15:g}f")
    lines += ["VP_wire ct t_wire 0", "XC_wire t_wire 0 cparasitic c=1p"]
    return "\n".join(lines)


def branch_vectors():
    return " ".join(f"i(vp_{name})" for name, *_ in DRAWN) + " i(vp_wire)"


def cell_deck(env, vq):
    return f"""model bench, unit cell at the lossless point
{cell_fixture(env, vq)}
HNOISE nout 0 VOD 1

* drawn capacitors
{branch_lines()}
.control
set wr_singlescale
set wr_vecnames
op
echo "cell_cm = $&v(rp)"
alter VID acmag = 1
ac {CELL_SWEEP}
wrdata forward.dat i(vod) i(eip) {branch_vectors()}
alter VID acmag = 0
alter VOD acmag = 1
ac {CELL_SWEEP}
wrdata backward.dat i(vod) i(eip)
alter VOD acmag = 0
noise v(nout) VID {CELL_SWEEP}
setplot previous
wrdata noise.dat onoise_spectrum
dc VOD -{SWEEP_SPAN} {SWEEP_SPAN} {SWEEP_STEP} VID -{SWEEP_SPAN} {SWEEP_SPAN} {SWEEP_STEP}
wrdata cubic_sweep.dat i(vod)
.endc
.end
"""


def ladder_deck(env, vq):
    includes = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    includes += [f".include {ROOT / path}" for path in LEVELS_ABOVE]
    return f"""model bench, transistor ladder at the same supplies
{chr(10).join(includes)}

* supplies held by the bench, master at the slave's Q supply
VVF  vf   0 {VF}
VVQ  vq   0 {vq:.6f}
VVQM vqm  0 {vq:.6f}
VDDA vdda 0 {{vdd}}
VDDL vddl 0 {{vdd_logic}}
VB   vbsrc 0 1.2
RB   vbsrc vb 1k
VSEG segsrc 0 {{vdd}}
RSEG segsrc seg 1k
VKK  kick 0 0
VRSENSE rsense rsup 0
XWCK vco_clk 0 cparasitic c=10f

* core for the ladder's load cell, and the slave ladder
XCORE vf vqm vq kick vco_clk rsup rsense gate gate outn outp outp outn seg vb vdda vddl 0 frost_core
XLAD  inp inn outp outn vf vq seg 0 frost_ladder

* common-mode reference as in frost_top
XMV1 vcm vcm vf 0 frost_inv
XMV2 vcm vcm vf 0 frost_inv

* differential driver on the common-mode reference, 50 ohm a side
VSIG sig 0 dc 0 ac 1
RINP inp drvp {SOURCE_OHM:g}
RINN inn drvn {SOURCE_OHM:g}
EDRP drvp vcm sig 0  0.5
EDRN drvn vcm sig 0 -0.5

* ADC load, 250 fF kit MIM a side
XADP outp 0 cap_cmim w=12.9u l=12.9u
XADN outn 0 cap_cmim w=12.9u l=12.9u
.control
set wr_singlescale
set wr_vecnames
op
echo "ladder_cm = $&v(outp)"
ac {AC_SWEEP}
wrdata ladder_ac.dat v(outp,outn)
noise v(outp,outn) VSIG dec 20 0.5meg 400meg
setplot previous
wrdata ladder_noise.dat onoise_spectrum
.endc
.end
"""


# ============================================================================
# Block figures
# ============================================================================
def lossless_vq(path):
    """VQ at which the differential output conductance crosses zero.

    The record holds the current at -VOD_PROBE, 0 and +VOD_PROBE for each
    VQ of the sweep, in that order."""
    _, vectors = measure.read_wrdata(path)
    current = vectors["i(vod)"]
    steps = round((VQ_SPAN[1] - VQ_SPAN[0]) / VQ_STEP) + 1
    if current.size != 3 * steps:
        raise ValueError(f"{path}: {current.size} points, the sweep makes {3 * steps}")
    current = current.reshape(steps, 3)
    vq = VF + VQ_SPAN[0] + VQ_STEP * np.arange(steps)
    # the current through VOD leaves the cell, so the cell's own
    # conductance is its negated slope
    conductance = -(current[:, 2] - current[:, 0]) / (2 * VOD_PROBE)
    falls = np.flatnonzero((conductance[:-1] > 0) & (conductance[1:] <= 0))
    if falls.size != 1:
        raise ValueError(f"{path}: the output conductance crosses zero {falls.size} times, not once")
    k = int(falls[0])
    share = conductance[k] / (conductance[k] - conductance[k + 1])
    return float(vq[k] + share * VQ_STEP)


def cubic_surface(path):
    """Coefficients of the output current against the differential input x
    and output y, over the linear input coefficient: a dict keyed by the
    powers (p, q) of x^p y^q, odd total degree up to 5.

    The cell is symmetric, so the current is odd in (x, y) together. The
    record holds the output sweep inside the input sweep."""
    sweep, vectors = measure.read_wrdata(path)
    current = vectors["i(vod)"]
    grid = np.linspace(-SWEEP_SPAN, SWEEP_SPAN, round(2 * SWEEP_SPAN / SWEEP_STEP) + 1)
    if current.size != grid.size ** 2:
        raise ValueError(f"{path}: {current.size} points, the sweep makes {grid.size ** 2}")
    output = np.tile(grid, grid.size)
    if not np.allclose(sweep, output, atol=1e-9):
        raise ValueError(f"{path}: the inner sweep is not the output's")
    source = np.repeat(grid, grid.size)

    powers = [(p, degree - p) for degree in (1, 3, 5) for p in range(degree, -1, -1)]
    basis = np.array([source ** p * output ** q for p, q in powers]).T
    coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
    linear = coefficients[powers.index((1, 0))]
    if not linear > 0:
        raise ValueError(f"{path}: the sweep shows no transconductance")
    return {power: float(value / linear) for power, value in zip(powers, coefficients)}


def cell_figures(folder, kelvin):
    """Two-port, cubic and noise figures of the unit cell and the measured
    drawn capacitors, from the cell deck's records. Two-port figures are of
    the half circuit, against frequency."""
    folder = Path(folder)
    f, forward = measure.read_wrdata(folder / "forward.dat")
    f_back, backward = measure.read_wrdata(folder / "backward.dat")
    if not np.array_equal(f, f_back):
        raise ValueError("the two cell sweeps differ in frequency")

    # half circuit: the input half voltage is 0.5 for 1 V differential
    two_port = {
        "forward": 2 * forward["i(vod)"],
        "input":   -2 * forward["i(eip)"],
        "output":  -2 * backward["i(vod)"],
        "reverse": -2 * backward["i(eip)"],
    }
    branches = {name: forward[f"i(vp_{name})"] for name, *_ in DRAWN}
    wire = forward["i(vp_wire)"]

    noise_f, noise = measure.read_wrdata(folder / "noise.dat")
    cubic = cubic_surface(folder / "cubic_sweep.dat")

    return {
        "f": f, **two_port, "branches": branches, "wire": wire,
        "noise_hz": noise_f, "noise": noise["onoise_spectrum"],
        "cubic": cubic,
        "kelvin": kelvin,
    }


def at(f, values, freq):
    """Complex value at freq, linear in log frequency."""
    x = np.log(f)
    return complex(np.interp(math.log(freq), x, values.real) + 1j * np.interp(math.log(freq), x, values.imag))


def model_cell(data, reference_hz):
    w = 2 * math.pi * reference_hz
    forward = at(data["f"], data["forward"], reference_hz)
    gm = float(data["forward"][0].real)
    go = float(data["output"][0].real)
    return ladder.Cell(
        gm=gm,
        dc_gain=gm / go if go != 0 else math.inf,
        excess_phase=-math.atan2(forward.imag, forward.real),
        reference_hz=reference_hz,
        c_in=at(data["f"], data["input"], reference_hz).imag / w,
        c_out=at(data["f"], data["output"], reference_hz).imag / w,
        c_reverse=at(data["f"], data["reverse"], reference_hz).imag / w,
        gm3_ratio=data["cubic"][(3, 0)],
        go3_ratio=-data["cubic"][(0, 3)],
        cross_ratios=(data["cubic"][(2, 1)], data["cubic"][(1, 2)]),
        noise_hz=tuple(data["noise_hz"]),
        noise_density=tuple(data["noise"]),
    )


def model_branches(data, reference_hz):
    """Capacitance at the lowest frequency and series resistance at the
    reference, per drawn capacitor, then the wiring at the kit's scale."""
    f = data["f"]
    w_low = 2 * math.pi * f[0]
    branches = []
    for name, first, second, _, _ in DRAWN:
        admittance = data["branches"][name]
        farad = float(admittance[0].imag / w_low)
        ohm = float((1 / at(f, admittance, reference_hz)).real)
        branches.append(ladder.Branch(first, second, farad, max(ohm, 0.0)))
    wire_scale = float(data["wire"][0].imag / w_low) / 1e-12
    for node, farad in WIRING.items():
        branches.append(ladder.Branch(node, "0", farad * wire_scale))
    return tuple(branches)


def build_model(data, reference_hz):
    return ladder.Ladder(model_cell(data, reference_hz), model_branches(data, reference_hz),
                         SOURCE_OHM, kelvin=data["kelvin"])


def model_at_own_cutoff(data):
    """The model with the cell's excess phase read at the model's cutoff."""
    f = np.logspace(6, 9, 301)
    reference = ladder.DESIGN_FC
    for _ in range(3):
        reference = ladder.cutoff_hz(build_model(data, reference), f)
    return build_model(data, reference)


# ============================================================================
# Figures
# ============================================================================
def response_difference_db(f, model, transistor, f_hi):
    """Largest gain difference in dB between the two responses, up to f_hi."""
    inside = f <= f_hi
    if np.count_nonzero(inside) < 2:
        raise ValueError("no passband below the cutoff")
    return float(np.max(np.abs(20 * np.log10(np.abs(model[inside]) / np.abs(transistor[inside])))))


def main():
    env = signoff_environment("SIGNOFF_TEMP")
    folder = Path(env["SIGNOFF_DIR"])
    spiceinit(folder, env["PDK_ROOT"])
    kelvin = float(env["SIGNOFF_TEMP"]) + 273.15

    # lossless point
    run(folder, "lossless", lossless_deck(env))
    vq = lossless_vq(folder / "lossless.dat")

    # unit cell and drawn capacitors there
    cell_log = run(folder, "cell", cell_deck(env, vq))
    data = cell_figures(folder, kelvin)

    model = model_at_own_cutoff(data)

    # transistor ladder
    ladder_log = run(folder, "ladder", ladder_deck(env, vq))
    f_ac, ac = measure.read_wrdata(folder / "ladder_ac.dat")
    transistor = ac["v(outp,outn)"]
    fc_transistor = measure.cutoff_hz(f_ac, transistor)
    fc_model = ladder.cutoff_hz(model, f_ac)
    noise_f, noise = measure.read_wrdata(folder / "ladder_noise.dat")
    noise_transistor = measure.integrated_noise_vrms(noise_f, noise["onoise_spectrum"], *NOISE_BAND)

    cell = model.cell
    noise_model = ladder.integrated_noise_vrms(model, *NOISE_BAND)
    amplitude = ladder.amplitude_at_hd3(model, F_TONE, DR_LEVEL_DBC)
    figures = {
        "cutoff_error_pct":        100 * abs(fc_model - fc_transistor) / fc_transistor,
        "dynamic_range_db":        ladder.dynamic_range_db(model, F_TONE, DR_LEVEL_DBC, *NOISE_BAND),
        "cutoff_model_mhz":        fc_model / 1e6,
        "cutoff_transistor_mhz":   fc_transistor / 1e6,
        "response_difference_db":  response_difference_db(f_ac, ladder.response(model, f_ac), transistor, fc_transistor),
        "noise_model_uvrms":       noise_model * 1e6,
        "noise_transistor_uvrms":  noise_transistor * 1e6,
        "hd3_200mvpp_40mhz_dbc":   20 * math.log10(ladder.hd3(model, F_TONE, THD_LEVEL)),
        "im3_40_50mhz_dbc":        20 * math.log10(ladder.im3(model, *TWO_TONES, THD_LEVEL / 2)),
        "amplitude_at_40dbc_mv":   amplitude * 1e3,
        "vf_v":                    VF,
        "vq_lossless_v":           vq,
        "cell_cm_v":               echoed(cell_log, "cell_cm"),
        "ladder_cm_v":             echoed(ladder_log, "ladder_cm"),
        "cell_gm_ms":              cell.gm * 1e3,
        "cell_go_us":              cell.gm / cell.dc_gain * 1e6,
        "cell_excess_phase_deg":   math.degrees(cell.excess_phase),
        "cell_phase_reference_mhz": cell.reference_hz / 1e6,
        "cell_gm3_over_gm1":       cell.gm3_ratio,
        "cell_go3_over_gm1":       cell.go3_ratio,
        "cell_x2y_over_gm1":       cell.cross_ratios[0],
        "cell_xy2_over_gm1":       cell.cross_ratios[1],
        "cell_noise_pa_100mhz":    float(cell.noise(100e6)) * 1e12,
        "cell_c_in_ff":            cell.c_in * 1e15,
        "cell_c_out_ff":           cell.c_out * 1e15,
        "cell_c_reverse_ff":       cell.c_reverse * 1e15,
        "cpu_spice_s":             child_cpu_seconds(),
        "cpu_python_s":            own_cpu_seconds(),
    }
    if math.isfinite(cell.dc_gain):
        figures["cell_dc_gain_db"] = 20 * math.log10(abs(cell.dc_gain))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError, KeyError, OSError) as error:
        fail(str(error))
