#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# calibrate.py : trim search with the logic acting, then held state
# ----------------------------------------------------------------------------
"""Runs the whole FROST circuit through calibration, then the held-state
.ac and .noise at the code found, and prints the calibrate figures."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402

# ============================================================================
# Settings
# ============================================================================
F_PASS      = 40e6
F_STOP      = 500e6
AMP_PASS    = 0.100        # 200 mVpp differential
AMP_STOP    = 0.050
T_RESET     = 20e-9
T_ENABLE    = 60e-9
T_SETTLE    = 100e-9       # after done, before the measurement window
T_WINDOW    = 100e-9       # integer periods of 40 MHz and 500 MHz
T_STOP      = 4.2e-6       # done by 3.95 us leaves the settling time and the window
MAX_STEP    = "25p"
# reltol 1e-3 halves the run against 1e-4; over a 300 ns test the output
# moved by 4 mV of a 200 mVpp tone, with the 25 ps step kept
OPTIONS     = "method=gear reltol=1e-3"
VQM_TOL     = 1e-3
GAIN_TOL_DB = 0.3

SAVED = " ".join(["v(inp) v(inn) v(outp) v(outn) v(done) v(error) v(coarse) v(enable)",
                  "v(xtop.vqm) v(lvco_clk) v(lkick) v(vf)"]
                 + [f"v(code{bit})" for bit in range(6)] + ["i(vdda) i(vddl)"])

LEVELS_ABOVE = ["circuits/frost_ladder.spice", "circuits/frost_top.spice"]
STDCELLS     = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COSIM_DECK   = ROOT / "rtl" / "frost_search_cosim.spice"
COSIM_LIB    = ROOT / "build" / "rtl" / "frost_search_cosim.so"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

CODE_PINS = " ".join(f"code{bit}" for bit in range(6))
LOGIC_PINS = " ".join(f"lcode{bit}" for bit in range(6))


def fail(message):
    print(f"calibrate: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


# ============================================================================
# Decks
# ============================================================================
def spiceinit(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def common(env):
    includes = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    includes += [f".include {ROOT / path}" for path in LEVELS_ABOVE]
    includes.append(f".include {os.path.expandvars(STDCELLS)}")
    return "\n".join(includes) + f"""
.options {OPTIONS}

* supplies and reference
VDDA vdda 0 {{vdd}}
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
    return f"""calibrate transient
{common(env)}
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

* two tones
VSIG sig stp dc 0 sin(0 {AMP_PASS} {F_PASS})
VSTP stp 0   dc 0 sin(0 {AMP_STOP} {F_STOP})
.control
set wr_singlescale
set wr_vecnames
op
echo "transient_bias = $&v(xtop.xcore.xgen.bias)"
save {SAVED}
tran 50p {T_STOP} 0 {MAX_STEP}
wrdata transient.dat {SAVED}
.endc
.end
"""


def held_deck(env, code, coarse, vqm):
    levels = "\n".join(
        f"VC{bit} lcode{bit} 0 {{{'vdd_logic' if (code >> bit) & 1 else '0'}}}" for bit in range(6)
    )
    return f"""calibrate held state
{common(env)}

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
echo "held_vqm = $&v(xtop.vqm)"
echo "held_bias = $&v(xtop.xcore.xgen.bias)"
ac dec 40 0.5meg 2g
wrdata ac.dat v(outp,outn)
noise v(outp,outn) VSIG dec 40 0.5meg 400meg
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
"""


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        fail(f"{name}: ngspice exited {status.returncode}, see {log}")
    return log.read_text()


# ============================================================================
# Figures
# ============================================================================
def echoed(log, name):
    for line in log.splitlines():
        if line.startswith(name + " ="):
            return float(line.split("=")[1])
    fail(f"{name} missing from the ngspice log")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    spiceinit(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    vdd_logic = float(os.environ.get("SIGNOFF_VDD_LOGIC", "1.2"))
    if not COSIM_LIB.exists():
        fail(f"{COSIM_LIB} is missing: run make first")

    # transient with the logic acting
    log = run(folder, "transient", transient_deck(env))
    cpu_transient = child_cpu_seconds()
    time, waves = measure.read_wrdata(folder / "transient.dat")
    half = vdd_logic / 2
    t_enable = measure.first_rise(time, waves["v(enable)"], half)
    t_done = measure.first_rise(time, waves["v(done)"], half, after=t_enable or 0.0)
    if t_enable is None:
        fail("enable never rose")
    if t_done is None:
        print("done = 0")
        fail("done never rose within the run")
    cal_time = t_done - t_enable
    code = sum(1 << bit for bit in range(6) if waves[f"v(code{bit})"][-1] > half)
    error = int(waves["v(error)"][-1] > half)
    coarse = int(waves["v(coarse)"][-1] > half)

    start = t_done + T_SETTLE
    stop = start + T_WINDOW
    if stop > time[-1]:
        fail("no room for the measurement window after done")
    # a little more than the window; the measurements take its last periods
    window = (time >= start - 2e-9) & (time <= stop)
    tw = time[window]
    vin = waves["v(inp)"][window] - waves["v(inn)"][window]
    vout = waves["v(outp)"][window] - waves["v(outn)"][window]
    vqm = float(np.trapezoid(waves["v(xtop.vqm)"][window], tw) / (tw[-1] - tw[0]))
    rejection = measure.rejection_db(tw, vin, vout, F_PASS, F_STOP)
    thd = measure.thd_dbc(tw, vout, F_PASS, periods=int(T_WINDOW * F_PASS))
    gain_tran = 20 * np.log10(measure.tone_amplitude(tw, vout, F_PASS, periods=int(T_WINDOW * F_PASS))
                              / measure.tone_amplitude(tw, vin, F_PASS, periods=int(T_WINDOW * F_PASS)))
    power = measure.average_power_w(
        time, [(vdd, waves["i(vdda)"]), (vdd_logic, waves["i(vddl)"])], start, stop)

    # held state at the found code
    held_log = run(folder, "held", held_deck(env, code, coarse, vqm))
    cpu_held = child_cpu_seconds() - cpu_transient
    frequency, ac = measure.read_wrdata(folder / "ac.dat")
    response = ac["v(outp,outn)"]
    cutoff = measure.cutoff_hz(frequency, response)
    passband = measure.passband_error_db(frequency, response)
    gain_held = measure.gain_at_db(frequency, response, F_PASS)
    noise_f, noise = measure.read_wrdata(folder / "noise.dat")
    noise_rms = measure.integrated_noise_vrms(noise_f, noise["onoise_spectrum"], 1e6, 200e6)

    held_vqm = echoed(held_log, "held_vqm")

    figures = {
        "cal_time_us":       cal_time * 1e6,
        "code":              code,
        "coarse":            coarse,
        "error":             error,
        "cutoff_mhz":        cutoff / 1e6,
        "passband_error_db": passband,
        "thd_dbc":           thd,
        "rejection_db":      rejection,
        "noise_uvrms":       noise_rms * 1e6,
        "power_mw":          power * 1e3,
        "vqm_v":             vqm,
        "gain_40mhz_tran_db": gain_tran,
        "gain_40mhz_held_db": gain_held,
        "dc_bias_transient_v": echoed(log, "transient_bias"),
        "dc_bias_held_v":    echoed(held_log, "held_bias"),
        "cpu_transient_s":   cpu_transient,
        "cpu_held_s":        cpu_held,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if abs(held_vqm - vqm) > VQM_TOL:
        fail(f"held VQM {held_vqm} differs from the transient average {vqm:.6f}")
    if abs(gain_held - gain_tran) > GAIN_TOL_DB:
        fail(f"held 40 MHz gain {gain_held:.3f} dB differs from the transient's {gain_tran:.3f} dB")


if __name__ == "__main__":
    main()
