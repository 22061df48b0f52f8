#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# master_loop.py : Q-supply loop margins on the running master
# ----------------------------------------------------------------------------
"""Usage: master_loop.py igen | qbuf"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
from spice_run import RunError, child_cpu_seconds, run, signoff_environment, spiceinit  # noqa: E402

# ============================================================================
# Settings
# ============================================================================
VF_CODES     = {0: 1.86, 63: 2.70}
T_RAMP       = 20e-9
T_KICK       = 100e-9
KICK_CYCLE   = 40e-9       # one period of the 25 MHz clock
T_VF_EDGE    = 10e-9
T_SETTLE     = 600e-9      # from the end of the start kick to the first tones
T_SETTLE_STEP = 300e-9     # from the end of the code step's kick; trial kicks settle in 28 to 110 ns
T_LEAD       = 150e-9      # tones on and ramping, not read
T_EDGE       = 10e-9       # drift line through the window's ends, averaged this long
SWING_WIDTH  = 10e-9       # two master periods at the slow end
SWING_MIN    = 0.1         # differential Vpp below which the master counts as stopped
SUPPLY_RANGE = (1.8, 2.7)

# Each loop reads its tones over one window of whole periods of all of them.
# The low tones sit on odd bins, so that every tone has empty bins beside it
# to show the residual, and the products of two low tones fall between tones.
# Amplitudes are per tone: volts for the series source, amperes for the shunt.
LOOPS = {
    "igen": {
        "window":  500e-9,
        "tones":   (1, 3, 5, 7, 9, 11, 13, 15, 19, 25),
        "volts":   0.25e-3,
        "amperes": 15e-9,
    },
    "qbuf": {
        "window":  1000e-9,
        "tones":   (1, 3, 5, 7, 9, 11, 13, 15, 19, 25, 33, 47, 65, 95),
        "volts":   0.2e-3,
        "amperes": None,
    },
}
INJECTION_TOL = 0.02       # measured injection against its set amplitude

# A tone whose loop gain moves by more than this when any of its records
# moves by the residual in the empty bins beside it gives no figure. 0.1 is
# 0.8 dB or 5.7 deg.
SPREAD_MAX    = 0.1

# Trapezoidal steps of at most 150 ps at reltol 3e-3 with KLU. At tt the Q
# buffer's loop gain reads within 0.3 dB of the reference, and the regulator's
# records carry ten times its residual (design notes section 2.3).
# FROST_TRANSIENT_OPTIONS and FROST_MAX_STEP give the reference run (gear,
# reltol 1e-4, 50 ps) that the design notes compare against.
TRANSIENT_OPTIONS = os.environ.get("FROST_TRANSIENT_OPTIONS", "method=trap reltol=3e-3 klu")
MAX_STEP          = os.environ.get("FROST_MAX_STEP", "150p")

# The F buffer's closed-loop output is inductive from 10 kHz to 10 MHz, 0.67 uH
# at code 0 and 0.32 uH at code 63, with 0.07 and 0.02 ohm at 1 kHz (.ac of
# frost_top at tt, extracted core, VQM held at the master's running average).
# Above 10 MHz it turns resistive, 17 and 8 ohm at 10 MHz, which this
# stand-in leaves out. Its own decoupling capacitors are placed on vf as in
# frost_dac.
L_VF_CODE_0  = 0.67e-6
L_VF_CODE_63 = 0.32e-6
R_VF         = 0.1

LEVELS_ABOVE = ["circuits/frost_ladder.spice"]
STDCELLS     = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TWO_PI       = 6.283185307179586


def fail(message):
    print(f"master_loop: {message}", file=sys.stderr)
    sys.exit(1)


# ============================================================================
# Schedule
# ============================================================================
def schedule(loop):
    """Start and end of each kick, lead-in and window, per code, in order."""
    settings = LOOPS[loop]
    injections = ["voltage", "current"] if settings["amperes"] else ["voltage"]
    plan = {"kicks": [], "steps": [], "windows": []}
    t = T_KICK
    for index, code in enumerate(VF_CODES):
        cycles = 2 if index == 0 else 1
        if index:
            plan["steps"].append(t)
        plan["kicks"].append((t, t + cycles * KICK_CYCLE))
        t += cycles * KICK_CYCLE + (T_SETTLE_STEP if index else T_SETTLE)
        for injection in injections:
            start = t + T_LEAD
            plan["windows"].append({"code": code, "injection": injection, "on": t,
                                    "start": start, "stop": start + settings["window"]})
            t = start + settings["window"]
    plan["stop"] = t + T_EDGE
    return plan


def tone_frequencies(loop):
    settings = LOOPS[loop]
    return [harmonic / settings["window"] for harmonic in settings["tones"]]


def tone_expression(loop, plan, injection, amplitude):
    """Gated multi-tone for a B source, zero phase at each window's start.

    The drift line averages each end of the window across an edge, so the
    tones must be whole for half an edge on both sides. They ramp up over
    the lead-in less that half edge, and ramp down over the half edge after
    it, inside the next lead-in."""
    terms = []
    for window in plan["windows"]:
        if window["injection"] != injection:
            continue
        start = window["start"]
        sines = " + ".join(f"sin({TWO_PI * freq:.9e}*(time-{start:.9e}))" for freq in tone_frequencies(loop))
        gate = (f"max(0, min(1, (time-{window['on']:.9e})/{T_LEAD - T_EDGE / 2:.9e}))"
                f"*max(0, min(1, ({window['stop'] + T_EDGE:.9e}-time)/{T_EDGE / 2:.9e}))")
        terms.append(f"{gate}*({sines})")
    return f"{amplitude:.6e}*(" + " + ".join(terms) + ")"


# ============================================================================
# Deck
# ============================================================================
def vco_nodes(netlist):
    """The master's two X nodes, by their schematic or extracted names."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt frost_core .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        fail(f"{netlist} holds no frost_core")
    if re.search(r"\bxvco_xp\b", body.group(0)):
        return "xcore.xvco_xp", "xcore.xvco_xn"
    return "xcore.xvco.xp", "xcore.xvco.xn"


def break_lines(loop, plan):
    settings = LOOPS[loop]
    voltage = tone_expression(loop, plan, "voltage", settings["volts"])
    if loop == "igen":
        current = tone_expression(loop, plan, "current", settings["amperes"])
        return f"""* regulator broken at the pass gates: series tones, then shunt tones into rdrive
BVINJ  rgate  rbreak v = {voltage}
VRGATE rbreak rdrive 0
BIINJ  0 rinj i = {current}
VIINJ  rinj rdrive 0
VQSENSE qsense vq 0
"""
    return f"""* Q buffer broken at its sense gate
BVINJ  qsense vq v = {voltage}
VRGATE rgate rdrive 0
"""


def saved_vectors(loop, nodes):
    vectors = [f"v({nodes[0]})", f"v({nodes[1]})", "v(vqm)", "v(vq)"]
    if loop == "igen":
        vectors += ["v(rgate)", "v(rbreak)", "v(rdrive)", "i(vrgate)", "i(viinj)"]
    else:
        vectors += ["v(qsense)"]
    return vectors


def deck(env, loop):
    plan = schedule(loop)
    nodes = vco_nodes(env["SIGNOFF_NETLIST"])
    saved = " ".join(saved_vectors(loop, nodes))
    includes = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    includes += [f".include {ROOT / path}" for path in LEVELS_ABOVE]
    includes.append(f".include {os.path.expandvars(STDCELLS)}")
    vf_low, vf_high = VF_CODES[0], VF_CODES[63]
    step = plan["steps"][0]
    kicks = " ".join(f"{start:.9e} 0 {start + 0.5e-9:.9e} {{vdd_logic}} "
                     f"{stop:.9e} {{vdd_logic}} {stop + 0.5e-9:.9e} 0" for start, stop in plan["kicks"])
    return f"""{loop} loop on the running master, codes 0 and 63
""" + "\n".join(includes) + f"""
.options {TRANSIENT_OPTIONS}

* supplies from 0 V and reference
VDDA vdda 0 pwl(0 0 {T_RAMP} {{vdd}})
VDDL vddl 0 pwl(0 0 {T_RAMP} {{vdd_logic}})
VB   vbsrc 0 pwl(0 0 {T_RAMP} 1.2)
RB   vbsrc vb 1k

* VF at code 0, then code 63, through the F buffer's output impedance. The
* switch shorts the difference of the two inductances at the code step.
VVF   vfsrc 0 pwl(0 0 {T_RAMP} {vf_low} {step:.9e} {vf_low} {step + T_VF_EDGE:.9e} {vf_high})
LVF0  vfsrc vfl {L_VF_CODE_0 - L_VF_CODE_63:.4e}
SVF0  vfsrc vfl vfcode 0 vfshort
VVFC  vfcode 0 pwl(0 0 {step:.9e} 0 {step + 1e-9:.9e} 1)
LVF   vfl vfr {L_VF_CODE_63:.4e}
RVF   vfr vf {R_VF}
XCF1  vf 0 cap_cmim w=40u l=40u
XCF2  vf 0 cap_cmim w=40u l=40u
XCF3  vf 0 cap_cmim w=40u l=40u
XCF4  vf 0 cap_cmim w=40u l=40u
.model vfshort sw vt=0.5 vh=0.1 ron=1m roff=1g

* segments in, as the DAC holds them while coarse is low
RSEG vdda seg 1k

* core, slave cell as the ladder's load termination
XCORE vf vqm vq kick vco_clk rsup rsup rdrive rgate outn outp outp outn seg vb vdda vddl 0 frost_core

* Q buffer, slave ladder and common-mode reference
XQB  vqm vq qsense vdda 0 frost_qbuf
XLAD inp inn outp outn vf vq seg 0 frost_ladder
XMV1 vcm vcm vf 0 frost_inv
XMV2 vcm vcm vf 0 frost_inv
RINP inp vcm 50
RINN inn vcm 50
XADP outp 0 cap_cmim w=12.9u l=12.9u
XADN outn 0 cap_cmim w=12.9u l=12.9u
XWVQM vqm 0 cparasitic c=50f
XWCK  vco_clk 0 cparasitic c=10f

* kick from the logic through a kit buffer, 100 ohm and 0.5 ns edges
VKS kicksrc 0 pwl(0 0 {kicks})
RKS kicksrc lkick 100
XBK kick lkick vddl 0 sg13g2_buf_1

* vco_clk into the logic's input buffer
XBV lvco_clk vco_clk vddl 0 sg13g2_buf_1
CLV lvco_clk 0 2f

{break_lines(loop, plan)}
* the start is solved with every supply at 0 V
.ic v(vqm)=0

.control
set wr_singlescale
set wr_vecnames
save {saved}
tran 50p {plan['stop']:.9e} 0 {MAX_STEP}
wrdata {loop}_loop.dat {saved}
.endc
.end
"""


# ============================================================================
# Figures
# ============================================================================
def phasors(time, record, window, freqs):
    return measure.tone_phasors(time, record, window["start"], window["stop"] - window["start"], freqs, T_EDGE)


def floor(time, record, window, freqs):
    return measure.tone_floor(time, record, window["start"], window["stop"] - window["start"], freqs, T_EDGE)


def loop_gain(loop, time, waves, windows, freqs):
    """Loop gain at each tone from the windows of one code, with its spread
    when each record moves by the residual next to its tones."""
    settings = LOOPS[loop]
    by_injection = {window["injection"]: window for window in windows}
    voltage = by_injection["voltage"]
    if loop == "qbuf":
        records = [(name, voltage) for name in ("v(qsense)", "v(vq)")]
        sense, driven = (phasors(time, waves[name], window, freqs) for name, window in records)
        measure.check_injection(sense - driven, [settings["volts"]] * len(freqs), INJECTION_TOL)

        def combine(values):
            return measure.voltage_loop_gain(*values)
    else:
        current = by_injection["current"]
        records = [("v(rgate)", voltage), ("v(rdrive)", voltage), ("i(vrgate)", current), ("i(viinj)", current)]
        sense, driven, through, injected = (phasors(time, waves[name], window, freqs) for name, window in records)
        broken = phasors(time, waves["v(rbreak)"], voltage, freqs)
        measure.check_injection(sense - broken, [settings["volts"]] * len(freqs), INJECTION_TOL)
        measure.check_injection(injected, [settings["amperes"]] * len(freqs), INJECTION_TOL)

        def combine(values):
            sense, driven, through, injected = values
            return measure.two_injection_loop_gain(sense, driven, through / injected)

    values = [phasors(time, waves[name], window, freqs) for name, window in records]
    floors = [floor(time, waves[name], window, freqs) for name, window in records]
    return combine(values), measure.loop_gain_spread(combine, values, floors)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in LOOPS:
        fail("usage: master_loop.py " + " | ".join(LOOPS))
    loop = sys.argv[1]
    env = signoff_environment()
    folder = Path(env["SIGNOFF_DIR"])
    spiceinit(folder, env["PDK_ROOT"])

    run(folder, f"{loop}_loop", deck(env, loop))
    print(f"cpu_s = {child_cpu_seconds():.1f}")
    figures(loop, folder / f"{loop}_loop.dat", env["SIGNOFF_NETLIST"])


def figures(loop, record, netlist):
    time, waves = measure.read_wrdata(record)
    nodes = vco_nodes(netlist)
    swing = waves[f"v({nodes[0]})"] - waves[f"v({nodes[1]})"]
    plan = schedule(loop)
    freqs = tone_frequencies(loop)

    margins, problems = [], []
    for code in VF_CODES:
        windows = [window for window in plan["windows"] if window["code"] == code]
        start, stop = windows[0]["on"], windows[-1]["stop"]
        least = measure.minimum_swing(time, swing, start, stop, SWING_WIDTH)
        print(f"code_{code}_vco_min_mvpp = {least * 1e3:.1f}")
        if least < SWING_MIN:
            problems.append(f"code {code}: the master stopped between {start * 1e9:.0f} and "
                            f"{stop * 1e9:.0f} ns ({least * 1e3:.1f} mVpp at least)")

        span = (time >= start) & (time <= stop)
        for name in ("vqm", "vq"):
            ends, mean = measure.sliding_mean(time, waves[f"v({name})"], SWING_WIDTH)
            inside = (ends >= start + SWING_WIDTH) & (ends <= stop)
            average = float(np.trapezoid(waves[f"v({name})"][span], time[span]) / (time[span][-1] - time[span][0]))
            print(f"code_{code}_{name}_v = {average:.4f}")
            low, high = float(mean[inside].min()), float(mean[inside].max())
            if low < SUPPLY_RANGE[0] or high > SUPPLY_RANGE[1]:
                problems.append(f"code {code}: {name} spans {low:.3f} to {high:.3f} V in the windows, "
                                f"outside {SUPPLY_RANGE[0]} to {SUPPLY_RANGE[1]} V")

        try:
            gain, spread = loop_gain(loop, time, waves, windows, freqs)
            for freq, value, error in zip(freqs, gain, spread):
                print(f"code {code}: {freq / 1e6:7.3f} MHz  |T| {20 * np.log10(abs(value)):7.2f} dB  "
                      f"phase {np.degrees(np.angle(value)):8.2f} deg  spread {error:6.3f}", file=sys.stderr)
            margin, crossover = measure.phase_margin(freqs, gain)
        except ValueError as error:
            problems.append(f"code {code}: {error}")
            continue
        print(f"code {code}: reads {margin:.2f} deg at {crossover / 1e6:.3f} MHz before the residual check",
              file=sys.stderr)
        loose = [f"{freq / 1e6:.3g}" for freq, error in zip(freqs, spread) if not error <= SPREAD_MAX]
        if loose:
            problems.append(f"code {code}: the residual next to the tones at {', '.join(loose)} MHz moves "
                            f"the loop gain by more than {SPREAD_MAX:.0%}")
            continue
        print(f"code_{code}_phase_margin_deg = {margin:.2f}")
        print(f"code_{code}_ugf_mhz = {crossover / 1e6:.3f}")
        margins.append((code, margin, crossover))

    if problems:
        fail("; ".join(problems))
    _, margin, crossover = measure.worst_margin(margins)
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"ugf_mhz = {crossover / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        fail(str(error))
