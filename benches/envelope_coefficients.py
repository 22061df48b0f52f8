#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# envelope_coefficients.py : amplitude-loop coefficients from short runs
# ----------------------------------------------------------------------------
"""Usage: envelope_coefficients.py

Prints the envelope model's coefficients at codes 0 and 63 of one corner and
writes them to envelope_coefficients.json in the run folder."""

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import envelope  # noqa: E402
import measure  # noqa: E402
from spice_run import RunError, child_cpu_seconds, echoed, run, signoff_environment, spiceinit  # noqa: E402

# ============================================================================
# Settings
# ============================================================================
CODES        = {0: 1.86, 63: 2.70}
OFFSETS      = (-0.06, -0.04, -0.02, 0.0, 0.02)   # forced VQM - VF
T_FORCED     = 400e-9
T_LOOP       = 1000e-9
SMALL        = (0.3e-3, 0.3)                     # Vpp band read for growth or decay
T_GROWTH     = 50e-9                             # read for growth after the kick
ERROR_STEP   = 2e-3                              # rsense - vqm steps for the regulator
A_FLOOR      = 1e-4
TRANSIENT    = "method=trap reltol=1e-3 klu"


def preamble(env, title):
    return (f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            f".include {env['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n")


# ============================================================================
# Master alone, Q supply forced
# ============================================================================
def forced_deck(env, vf):
    runs = []
    for index, offset in enumerate(OFFSETS):
        runs.append(f"alter vvq dc = {vf + offset:.4f}\nop\nlet irest = -i(vvq)\necho irest{index} = $&irest\n")
        runs.append(f"tran 50p {T_FORCED * 1e9:.0f}n 0 100p\n"
                    f"wrdata forced{index}.dat v(xv.xp) v(xv.xn) i(vvq)\n")
    return preamble(env, "envelope: master alone, Q supply forced") + f"""
VVF  vf   0 {vf}
VVQ  vqm  0 {vf}
VDDL vddl 0 {{vdd_logic}}
VK   kick 0 pulse(0 {{vdd_logic}} 1n 0.2n 0.2n 2n 1)
RSEG seg  0 1k
XV   vf vqm kick vco_clk seg vddl 0 frost_vco
.options {TRANSIENT}
.control
set wr_singlescale
set wr_vecnames
save v(xv.xp) v(xv.xn) i(vvq)
{"".join(runs)}.endc
.end
"""


def envelope_of(t, v):
    ends, swing = measure.sliding_peak_to_peak(t, v, 10e-9, step=2e-9)
    return ends, swing


def forced_point(path, irest):
    scale, waves = measure.read_wrdata(path)
    t = scale
    v = waves["v(xv.xp)"] - waves["v(xv.xn)"]
    ends, swing = envelope_of(t, v)
    small = (swing > SMALL[0]) & (swing < SMALL[1]) & (ends > 15e-9) & (ends < 15e-9 + T_GROWTH)
    rate = None
    if np.count_nonzero(small) >= 4:
        rate = float(np.polyfit(ends[small], np.log(swing[small]), 1)[0])
    last = t >= t[-1] - 50e-9
    final = float(swing[-1])
    current = float(-np.mean(waves["i(vvq)"][last]))
    return rate, final, current, irest


# ============================================================================
# Current generator alone, gate and error forced
# ============================================================================
def generator_deck(env, vf, vqm, gate):
    vdd_logic = env["SIGNOFF_VDD_LOGIC"]
    return preamble(env, "envelope: current generator, gate and error forced") + f"""
VDDA vdda 0 {{vdd}}
VVF  vf   0 {vf}
VVQM vqm  0 {vqm:.4f}
VVQ  vq   0 {vqm:.4f}
VB   vb   0 1.2
VK   kick 0 0
VGATE rgate 0 {gate:.4f} ac 1
VDRV rdrive 0 {gate:.4f} ac 1
VERR rsense vqm 0
XG   vqm vq vf kick rsup rsense rdrive rgate vb vdda 0 frost_igen
.control
set wr_singlescale
set wr_vecnames
op
let im = i(vvqm)
echo imirror = $&im
let rs = v(rsup)
echo rsup_rest = $&rs
alter vvq dc = {vqm + 0.005:.4f}
op
let rs = v(rsup)
echo rsup_vq_up = $&rs
alter vvq dc = {vqm:.4f}
alter vgate dc = {gate + 0.005:.4f}
op
let im = i(vvqm)
echo imirror_up = $&im
alter vgate dc = {gate:.4f}
alter verr dc = {ERROR_STEP}
op
let ireg = i(vdrv)
echo ireg_up = $&ireg
alter verr dc = {-ERROR_STEP}
op
let ireg = i(vdrv)
echo ireg_down = $&ireg
alter verr dc = 0.3
op
let ireg = i(vdrv)
echo ireg_clip = $&ireg
alter verr dc = 0
ac lin 1 1meg 1meg
let cg = abs(imag(vgate#branch)) / (2 * pi * 1e6)
echo cgate = $&cg
let ci = abs(imag(vdrv#branch)) / (2 * pi * 1e6)
echo cint = $&ci
ac lin 1 300meg 300meg
let rp = real(-1 / vdrv#branch)
echo rprop = $&rp
alter vk dc = {vdd_logic}
alter vvqm dc = {vf - 0.05:.4f}
alter vvq dc = {vf - 0.05:.4f}
op
let ik = i(vvqm)
echo ikick_on = $&ik
alter vk dc = 0
op
let ik = i(vvqm)
echo ikick_off = $&ik
.endc
.end
"""


# ============================================================================
# Core with its neighbours, loop closed
# ============================================================================
def loop_deck(env, vf):
    return preamble(env, "envelope: core closed, rest point") + f"""
VDDA vdda 0 pwl(0 0 20n {{vdd}})
VDDL vddl 0 pwl(0 0 20n {{vdd_logic}})
VF   vfsrc 0 pwl(0 0 20n {vf})
RF   vfsrc vf 5
VB   vbsrc 0 pwl(0 0 20n 1.2)
RB   vbsrc vb 1k
RSEG seg 0 1k
XCORE vf vqm vq kick vco_clk rsup rsup gate gate outn outp outp outn seg vb vdda vddl 0 frost_core
XQB  vqm vq vq vdda 0 frost_qbuf
VKS  kicksrc 0 pwl(0 0 100n 0 100.5n {{vdd_logic}} 180n {{vdd_logic}} 180.5n 0 500n 0 500.5n {{vdd_logic}} 540n {{vdd_logic}} 540.5n 0)
RKS  kicksrc lkick 100
XBK  kick lkick vddl 0 sg13g2_buf_1
XGD  outp outn v2p v2n vf vq 0 frost_gm
.ic v(vqm)=0
.options {TRANSIENT}
.control
set wr_singlescale
set wr_vecnames
save v(xcore.xvco.xp) v(xcore.xvco.xn) v(vqm) v(vq) v(gate)
tran 50p {T_LOOP * 1e9:.0f}n 0 100p
wrdata loop.dat v(xcore.xvco.xp) v(xcore.xvco.xn) v(vqm) v(vq) v(gate)
.endc
.end
"""


def rest_point(path):
    scale, waves = measure.read_wrdata(path)
    t = scale
    v = measure.one_of(waves, ("v(xcore.xvco.xp)", "v(xcore.xvco_xp)")) \
        - measure.one_of(waves, ("v(xcore.xvco.xn)", "v(xcore.xvco_xn)"))
    ends, swing = envelope_of(t, v)
    last = t >= t[-1] - 100e-9
    tail = ends >= ends[-1] - 100e-9
    a0 = float(np.mean(swing[tail]))
    if a0 < 0.1 or np.ptp(swing[tail]) > 0.1 * a0:
        raise RunError(f"the closed loop has not settled: {a0 * 1e3:.1f} mVpp, "
                       f"{np.ptp(swing[tail]) * 1e3:.1f} mVpp of ripple over the last 100 ns")
    tau = buffer_lag(t, waves["v(vqm)"], waves["v(vq)"], t_start=200e-9)
    return a0, float(np.mean(waves["v(vqm)"][last])), float(np.mean(waves["v(gate)"][last])), tau, (ends, swing)


def buffer_lag(t, vqm, vq, t_start, step=0.1e-9):
    """Time constant of the first-order lag that best maps VQM onto VQ,
    VQ's offset taken out."""
    grid = np.arange(t_start, t[-1], step)
    x = np.interp(grid, t, vqm)
    y = np.interp(grid, t, vq)
    best = None
    for tau in np.geomspace(0.1e-9, 100e-9, 121):
        alpha = step / (tau + step)
        lagged = np.empty_like(x)
        lagged[0] = y[0]
        for n in range(1, x.size):
            lagged[n] = lagged[n - 1] + alpha * (x[n] - lagged[n - 1])
        residual = np.std((y - lagged) - np.mean(y - lagged))
        if best is None or residual < best[0]:
            best = (residual, tau)
    if best[1] in (0.1e-9, 100e-9):
        raise RunError("the Q buffer's lag lies at the end of the searched range")
    return float(best[1])


# ============================================================================
# Coefficients of one code
# ============================================================================
def coefficients(env, folder, code, vf):
    log = run(folder, f"loop{code}", loop_deck(env, vf))
    a0, vqm0, gate0, tau_q, record = rest_point(Path(folder) / "loop.dat")

    log = run(folder, f"forced{code}", forced_deck(env, vf))
    points = []
    for index, offset in enumerate(OFFSETS):
        irest = echoed(log, f"irest{index}")
        rate, final, current, _ = forced_point(Path(folder) / f"forced{index}.dat", irest)
        points.append((vf + offset, rate, final, current, irest))
    read = [(v, r) for v, r, *_ in points if r is not None]
    if len(read) < 3:
        raise RunError(f"code {code}: fewer than three forced points give a growth rate")
    volts, rates = zip(*read)
    kg, intercept = np.polyfit(volts, rates, 1)
    lossless0 = -intercept / kg
    settled = [(v, a, i, ir) for v, r, a, i, ir in points if a > 0.1 and v > lossless0]
    if not settled:
        raise RunError(f"code {code}: no forced point settles to an amplitude")
    beta = float(np.mean([(v - lossless0) / a ** 2 for v, a, i, ir in settled]))
    c = float(np.mean([(i - ir) / a ** 2 for v, a, i, ir in settled]))
    irests = [(v, ir) for v, r, a, i, ir in points]
    g = float(np.polyfit(*zip(*irests), 1)[0])

    log = run(folder, f"generator{code}", generator_deck(env, vf, vqm0, gate0))
    im0 = echoed(log, "imirror")
    gm_m = (im0 - echoed(log, "imirror_up")) / 0.005
    gm_reg = (echoed(log, "ireg_up") - echoed(log, "ireg_down")) / (2 * ERROR_STEP)
    i_clip = abs(echoed(log, "ireg_clip"))
    c_gate = echoed(log, "cgate")
    g_kick = (echoed(log, "ikick_on") - echoed(log, "ikick_off")) / 0.05
    return {
        "kg": float(kg), "beta": beta, "c": c, "g": g, "gm_m": float(gm_m), "im0": float(im0),
        "gm_reg": float(gm_reg), "i_clip": float(i_clip), "c_gate": float(c_gate),
        "c_int": echoed(log, "cint"), "r_prop": max(echoed(log, "rprop"), 0.0),
        "a0": a0, "d0": vf - vqm0, "g_kick": float(max(g_kick, 0.0)), "a_floor": A_FLOOR,
        "k_q": (echoed(log, "rsup_vq_up") - echoed(log, "rsup_rest")) / 0.005, "tau_q": tau_q,
    }, record


# ============================================================================
# Model against the transient
# ============================================================================
# The loop deck kicks twice: the start (two cycles from power-up) and one
# trial cycle on the running master. The model starts from rest for the
# trial and from its floor, the regulator at rest, for the start.
KICKS = {"start": (100e-9, 180e-9), "trial": (500e-9, 540e-9)}
SETTLE_BAND = 0.1


def comparison(loop, record):
    ends, swing = record
    figures = {}
    for name, (start, stop) in KICKS.items():
        window = (ends >= start) & (ends < start + 400e-9)
        end = start + 400e-9 if name == "start" else ends[-1]
        inside = ends < end
        figures[f"tran_{name}_peak_mvpp"] = float(np.max(swing[window])) * 1e3
        figures[f"tran_{name}_settle_ns"] = envelope.settle_time(
            ends[inside], swing[inside], loop.a0, SETTLE_BAND, stop) * 1e9
        a_start = loop.a_floor if name == "start" else loop.a0
        t, amplitude, _, _ = envelope.simulate(loop, end - start, kicks=[(0, stop - start)], a_start=a_start)
        figures[f"model_{name}_peak_mvpp"] = float(np.max(amplitude)) * 1e3
        figures[f"model_{name}_settle_ns"] = envelope.settle_time(
            t, amplitude, loop.a0, SETTLE_BAND, stop - start) * 1e9
    return figures


def main():
    env = signoff_environment("SIGNOFF_VDD_LOGIC")
    folder = Path(env["SIGNOFF_DIR"])
    spiceinit(folder, env["PDK_ROOT"])
    table = {}
    for code, vf in CODES.items():
        values, record = coefficients(env, folder, code, vf)
        loop = envelope.Loop.from_dict(values)
        table[f"code{code}"] = values
        for name, value in {**values, **comparison(loop, record)}.items():
            print(f"{name}_code{code} = {value:.6g}")
        print(f"damping_ratio_code{code} = {envelope.damping_ratio(loop):.4f}")
        print(f"settle_ns_code{code} = {envelope.settling_estimate(loop) * 1e9:.1f}")
    (folder / "envelope_coefficients.json").write_text(json.dumps(table, indent=1) + "\n")
    print(f"cpu_s = {child_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError, KeyError) as error:
        print(f"envelope_coefficients: {error}", file=sys.stderr)
        sys.exit(1)
