#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# calibrate.py : trim search with the logic acting, then held state
# ----------------------------------------------------------------------------
"""Runs the whole FROST circuit through calibration, then the held-state
.ac and .noise at the code found, and prints the calibrate figures."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import replica_offset  # noqa: E402
from spice_run import RunError, child_cpu_seconds, echoed, run, signoff_environment, spiceinit  # noqa: E402

# ============================================================================
# Settings
# ============================================================================
F_PASS      = 40e6
F_STOP      = 500e6
F_GUARD     = 180e6        # near the band edge, where an integrator loss shows
AMP_PASS    = 0.100        # 200 mVpp differential
AMP_STOP    = 0.050
AMP_GUARD   = 0.010        # 20 mVpp, small enough not to compress
T_RAMP      = 10e-9
T_RESET     = 20e-9
T_ENABLE    = 60e-9
T_SETTLE    = 200e-9       # after done, before the first window: THD in 100 ns windows
                           # moved by 1 to 3 dB up to 140 ns after done (tt, 27 and 100 C),
                           # and by 1.7 dB 150 ns after done at slow and 100 C
T_WINDOW    = 100e-9       # whole periods of 40, 180 and 500 MHz
T_STOP      = 4.4e-6       # done by 4.0 us, the row's limit, leaves the settling time and two windows
THD_AGREE_DB = 1.0
# The transient runs trapezoidal at reltol 3e-3 with KLU, which .noise can't
# use, so the held deck keeps the configuration's options. Steps sit at the
# 100 ps maximum nearly throughout. With a 150 ps maximum the search at tt
# ended one code above the reference's (code 38 and 201.46 MHz against 37
# and 199.29 MHz, design notes section 2.3), and a 200 ps maximum moved the
# rejection by 2.6 dB.
# FROST_TRANSIENT_OPTIONS and FROST_MAX_STEP give the reference run (gear,
# reltol 1e-4, 50 ps) that the design notes compare against.
TRANSIENT_OPTIONS = os.environ.get("FROST_TRANSIENT_OPTIONS", "method=trap reltol=3e-3 klu")
MAX_STEP    = os.environ.get("FROST_MAX_STEP", "100p")
GAIN_TOL_DB = 0.3

# a DC net of frost_top whose value moves with the mismatch draw, printed
# from both decks; a net inside the core is renamed when the core is extracted
BIAS_NODE = "vcm"

SAVED = " ".join(["v(inp) v(inn) v(outp) v(outn) v(done) v(error) v(coarse) v(enable)",
                  "v(xtop.vqm) v(lvco_clk) v(lkick) v(vf) v(vq)", f"v({BIAS_NODE})"]
                 + [f"v(code{bit})" for bit in range(6)] + ["i(vdda) i(vddl)"])

LEVELS_ABOVE = ["circuits/frost_ladder.spice", "circuits/frost_top.spice"]
STDCELLS     = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COSIM_DECK   = ROOT / "rtl" / "frost_search_cosim.spice"
COSIM_LIB    = ROOT / "build" / "rtl" / "frost_search_cosim.so"

CODE_PINS = " ".join(f"code{bit}" for bit in range(6))
LOGIC_PINS = " ".join(f"lcode{bit}" for bit in range(6))


def fail(message):
    print(f"calibrate: {message}", file=sys.stderr)
    sys.exit(1)


# ============================================================================
# Decks
# ============================================================================
def common(env, supply, options=""):
    includes = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    includes += [f".include {ROOT / path}" for path in LEVELS_ABOVE]
    includes.append(f".include {os.path.expandvars(STDCELLS)}")
    return "\n".join(includes) + f"""
{options}

* supplies and reference
{supply}
VDDL vddl 0 {{vdd_logic}}
VB   vbsrc 0 1.2
RB   vbsrc vb 1k

* differential driver on the common-mode reference, 50 ohm a side
RINP inp drvp 50
RINN inn drvn 50
EDRP drvp vcm sig 0  0.5
EDRN drvn vcm sig 0 -0.5

* ADC load, 250 fF kit MIM a side
XADP outp 0 cap_cmim w=12.9u l=12.9u
XADN outn 0 cap_cmim w=12.9u l=12.9u
"""


def transient_deck(env):
    # VDDA ramps up from 0 V before enable, so the master's Q supply starts
    # from the dead state of a real power-up and not from an operating point.
    ramp = f"VDDA vdda 0 pwl(0 0 {T_RAMP} {{vdd}})"
    return f"""calibrate transient
{common(env, ramp, '.options ' + TRANSIENT_OPTIONS)}
.include {COSIM_DECK}

.include {ROOT / 'benches' / 'hookup.sp'}
XLOG lclk lrst_n lenable lvco_clk {LOGIC_PINS} lcoarse ldone lerror lkick 0 frost_logic vlogic={{vdd_logic}}

* bench logic through 100 ohm with 0.5 ns edges
VCLK clksrc 0 pulse(0 {{vdd_logic}} 10n 0.5n 0.5n 19.5n 40n)
RCLK clksrc clk 100
VRST rstsrc 0 pulse(0 {{vdd_logic}} {T_RESET} 0.5n 0.5n 1 2)
RRST rstsrc rst_n 100
VEN  ensrc 0 pulse(0 {{vdd_logic}} {T_ENABLE} 0.5n 0.5n 1 2)
REN  ensrc enable 100

* two test tones and the small guard tone
VSIG sig stp dc 0 sin(0 {AMP_PASS} {F_PASS})
VSTP stp grd dc 0 sin(0 {AMP_STOP} {F_STOP})
VGRD grd 0   dc 0 sin(0 {AMP_GUARD} {F_GUARD})
.control
set wr_singlescale
set wr_vecnames
save {SAVED}
tran 50p {T_STOP} 0 {MAX_STEP}
wrdata transient.dat {SAVED}
.endc
.end
"""


def held_deck(env, code, coarse, vqm):
    steady = "VDDA vdda 0 {vdd}"
    levels = "\n".join(
        f"VC{bit} lcode{bit} 0 {{{'vdd_logic' if (code >> bit) & 1 else '0'}}}" for bit in range(6)
    )
    return f"""calibrate held state
{common(env, steady)}

.include {ROOT / 'benches' / 'hookup.sp'}

* found code through the same kit buffers, kick and logic outputs at rest
{levels}
VCO lcoarse 0 {{{'vdd_logic' if coarse else '0'}}}
VKK lkick  0 0
VDN ldone  0 {{vdd_logic}}
VER lerror 0 0
VCK clk    0 0
VRS rst_n  0 {{vdd_logic}}
VEN enable 0 {{vdd_logic}}

* master Q supply held at its transient average
VQMH xtop.vqm 0 {vqm:.6f}

VSIG sig 0 dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
op
echo "held_bias = $&v({BIAS_NODE})"
ac dec 40 0.5meg 2g
wrdata ac.dat v(outp,outn)
noise v(outp,outn) VSIG dec 40 0.5meg 400meg
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
"""


# ============================================================================
# Figures
# ============================================================================
def tone_gain_db(t, vin, vout, freq, window):
    periods = round(window * freq)
    return 20 * np.log10(measure.tone_amplitude(t, vout, freq, periods=periods)
                         / measure.tone_amplitude(t, vin, freq, periods=periods))


def offset_argument(arguments):
    """The replica offset in volts from --replica-offset-mv MV, or None."""
    if not arguments:
        return None
    if len(arguments) != 2 or arguments[0] != "--replica-offset-mv":
        fail("usage: calibrate.py [--replica-offset-mv MV]")
    try:
        return float(arguments[1]) * 1e-3
    except ValueError:
        fail(f"--replica-offset-mv takes millivolts, not {arguments[1]!r}")


def main():
    offset = offset_argument(sys.argv[1:])
    env = signoff_environment("SIGNOFF_VDD", "SIGNOFF_VDD_LOGIC")
    folder = Path(env["SIGNOFF_DIR"])
    # The forced offset goes into a copy of the netlist, after signoff has
    # matched the extraction against the schematic.
    if offset is not None:
        forced = folder / "cells_forced.spice"
        forced.write_text(replica_offset.force(Path(env["SIGNOFF_NETLIST"]).read_text(), offset))
        env["SIGNOFF_NETLIST"] = str(forced)
    # ngspice drops trtol to 1 for any XSPICE device, which only shortens the
    # steps here, because the logic's own events already set breakpoints.
    spiceinit(folder, env["PDK_ROOT"], extra=["set xtrtol=7"])
    vdd = float(env["SIGNOFF_VDD"])
    vdd_logic = float(env["SIGNOFF_VDD_LOGIC"])
    if not COSIM_LIB.exists():
        fail(f"{COSIM_LIB} is missing: run make first")
    # d_cosim maps the library's outputs onto the deck's pins without
    # checking their number, so a library older than the logic must not run.
    stale = [path.name for path in (ROOT / "rtl").glob("*.sv") if path.stat().st_mtime > COSIM_LIB.stat().st_mtime]
    if stale:
        fail(f"{COSIM_LIB} is older than {', '.join(stale)}: run make first")

    # transient with the logic acting
    run(folder, "transient", transient_deck(env))
    cpu_transient = child_cpu_seconds()
    time, waves = measure.read_wrdata(folder / "transient.dat")
    half = vdd_logic / 2
    t_enable = measure.first_rise(time, waves["v(enable)"], half)
    if t_enable is None:
        fail("enable never rose")
    t_done = measure.first_rise(time, waves["v(done)"], half, after=t_enable)
    if t_done is None:
        fail("done never rose within the run")
    cal_time = t_done - t_enable
    code = sum(1 << bit for bit in range(6) if waves[f"v(code{bit})"][-1] > half)
    error = int(waves["v(error)"][-1] > half)
    coarse = int(waves["v(coarse)"][-1] > half)

    # two successive windows after done, the later one for the tone figures
    first = t_done + T_SETTLE
    windows = [(first + k * T_WINDOW, first + (k + 1) * T_WINDOW) for k in range(2)]
    start, stop = windows[-1]
    if stop > time[-1]:
        fail("no room for both measurement windows after done")
    vin_all = waves["v(inp)"] - waves["v(inn)"]
    vout_all = waves["v(outp)"] - waves["v(outn)"]

    def span(begin, end):
        # a little more than the window, since the measurements take its last periods
        return (time >= begin - 2e-9) & (time <= end)

    periods = round(T_WINDOW * F_PASS)
    thd_windows = [measure.thd_dbc(time[span(*bounds)], vout_all[span(*bounds)], F_PASS, periods=periods)
                   for bounds in windows]

    window = span(start, stop)
    tw, vin, vout = time[window], vin_all[window], vout_all[window]
    vqm = float(np.trapezoid(waves["v(xtop.vqm)"][window], tw) / (tw[-1] - tw[0]))
    rejection = measure.rejection_db(tw, vin, vout, F_PASS, F_STOP)
    gains_transient = {freq: tone_gain_db(tw, vin, vout, freq, T_WINDOW) for freq in (F_PASS, F_GUARD)}
    after_enable = time >= t_enable
    vq_max = float(np.max(waves["v(vq)"][after_enable]))
    power = measure.average_power_w(
        time, [(vdd, waves["i(vdda)"]), (vdd_logic, waves["i(vddl)"])], start, stop)

    # master spur at the output, over whole master periods of both windows
    f_master, edge_first, edge_last = measure.whole_periods(
        time, waves["v(lvco_clk)"], half, windows[0][0], windows[-1][1])
    both = span(windows[0][0], windows[-1][1])
    fundamental = measure.tone_amplitude(time[both], vout_all[both], F_PASS, periods=2 * periods)
    spur = measure.spur_dbc(time, vout_all, f_master, edge_first, edge_last, fundamental)

    # held state at the found code
    held_log = run(folder, "held", held_deck(env, code, coarse, vqm))
    cpu_held = child_cpu_seconds() - cpu_transient
    frequency, ac = measure.read_wrdata(folder / "ac.dat")
    response = ac["v(outp,outn)"]
    cutoff = measure.cutoff_hz(frequency, response)
    passband = measure.passband_error_db(frequency, response)
    gains_held = {freq: measure.gain_at_db(frequency, response, freq) for freq in (F_PASS, F_GUARD)}
    noise_f, noise = measure.read_wrdata(folder / "noise.dat")
    noise_rms = measure.integrated_noise_vrms(noise_f, noise["onoise_spectrum"], 1e6, 200e6)

    figures = {
        "cal_time_us":        cal_time * 1e6,
        "code":               code,
        "coarse":             coarse,
        "error":              error,
        "cutoff_mhz":         cutoff / 1e6,
        "passband_error_db":  passband,
        "thd_first_dbc":      thd_windows[0],
        "thd_second_dbc":     thd_windows[1],
        "spur_dbc":           spur,
        "master_mhz":         f_master / 1e6,
        "rejection_db":       rejection,
        "noise_uvrms":        noise_rms * 1e6,
        "power_mw":           power * 1e3,
        "vqm_v":              vqm,
        "vq_max_v":           vq_max,
        "gain_40mhz_tran_db":  gains_transient[F_PASS],
        "gain_40mhz_held_db":  gains_held[F_PASS],
        "gain_180mhz_tran_db": gains_transient[F_GUARD],
        "gain_180mhz_held_db": gains_held[F_GUARD],
        "dc_bias_transient_v": float(waves[f"v({BIAS_NODE})"][-1]),
        "dc_bias_held_v":     echoed(held_log, "held_bias"),
        "cpu_transient_s":    cpu_transient,
        "cpu_held_s":         cpu_held,
        "cpu_s":              cpu_transient + cpu_held,
    }
    if offset is not None:
        figures["replica_offset_mv"] = offset * 1e3
    try:
        figures["thd_dbc"] = measure.settled_thd_dbc(*thd_windows, THD_AGREE_DB)
    except ValueError as unsettled:
        print(f"calibrate: {unsettled}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # The held deck forces VQM, so VQM itself proves nothing there. The
    # slave's response is compared instead, at 40 MHz and at the guard tone.
    misses = measure.held_response_errors(gains_transient, gains_held, GAIN_TOL_DB)
    for freq, tran, held in misses:
        print(f"calibrate: held gain at {freq / 1e6:g} MHz is {held:.3f} dB, "
              f"the transient gave {tran:.3f} dB", file=sys.stderr)
    if misses:
        fail("the held state does not reproduce the calibrated filter")
    if error:
        fail("the search ended with error set, so the calibration did not complete")
    if "thd_dbc" not in figures:
        fail("the output is still settling, so no THD is given")


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError, replica_offset.OffsetError) as error:
        fail(str(error))
