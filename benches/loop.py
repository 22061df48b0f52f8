#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py : F buffer phase margin on the whole circuit
# ----------------------------------------------------------------------------
"""Loop gain of the F buffer, broken at the sense pin of frost_top, at codes
0 and 63. The Q buffer and the regulator close through the master's
envelope and are measured on the running master by master_loop.py.

Usage: loop.py fbuf
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
from spice_run import RunError, echoed, run, signoff_environment, spiceinit  # noqa: E402

# ============================================================================
# Settings
# ============================================================================
# break source of frost_top's hookup, and the node that the loop drives
LOOPS = {
    "fbuf": ("VFSENSE", "fsense", "vf"),
}
CODES        = (0, 63)
T_KICK       = 5e-9
T_STOP       = 250e-9
T_AVERAGE    = 50e-9       # VQM averaged over the last ten VCO periods
SUPPLY_RANGE = (1.8, 2.7)
# VQM's DC is held at the master's running average through 1 mH, which
# leaves VQM and its capacitor free at the F buffer's crossover.
L_HOLD       = "1m"
# the kicked transient only finds VQM's average, as calibrate's transient does
TRANSIENT_OPTIONS = "method=trap reltol=1e-3 klu"

LEVELS_ABOVE = ["circuits/frost_ladder.spice", "circuits/frost_top.spice"]
STDCELLS     = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


# ============================================================================
# Decks
# ============================================================================
def circuit(env, code, hold):
    """The whole circuit at a fixed code, with VQM held only when asked."""
    includes = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    includes += [f".include {ROOT / path}" for path in LEVELS_ABOVE]
    includes += [f".include {os.path.expandvars(STDCELLS)}", f".include {ROOT / 'benches' / 'hookup.sp'}"]
    levels = "\n".join(f"VC{bit} lcode{bit} 0 {'{vdd_logic}' if (code >> bit) & 1 else '0'}"
                       for bit in range(6))
    if hold is None:
        kick = f"VKS kicksrc 0 pulse(0 {{vdd_logic}} {T_KICK} 0.5n 0.5n 80n 1)"
        held = ""
    else:
        kick = "VKS kicksrc 0 0"
        held = f"LHOLD xtop.vqm vqmhold {L_HOLD}\nVHOLD vqmhold 0 {hold:.6f}"
    return "\n".join(includes) + f"""

* supplies and reference
VDDA vdda 0 {{vdd}}
VDDL vddl 0 {{vdd_logic}}
VB   vbsrc 0 1.2
RB   vbsrc vb 1k

* code through the kit buffers, logic outputs at rest
{levels}
VCO lcoarse 0 0
VDN ldone  0 0
VER lerror 0 0
VCK clk    0 0
VRS rst_n  0 0
VEN enable 0 0

* kick for two clocks, 100 ohm and 0.5 ns edges
{kick}
RKS kicksrc lkick 100

* input at rest on the common-mode reference, ADC load
RINP inp vcm 50
RINN inn vcm 50
XADP outp 0 cap_cmim w=12.9u l=12.9u
XADN outn 0 cap_cmim w=12.9u l=12.9u
{held}
"""


def transient_deck(env, code):
    return f"""loop bench, kicked transient at code {code}
{circuit(env, code, None)}
.options {TRANSIENT_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
save v(xtop.vqm) v(vq) v(vf)
tran 50p {T_STOP} 0 100p
wrdata kicked_{code}.dat v(xtop.vqm) v(vq) v(vf)
.endc
.end
"""


def ac_deck(env, code, vqm, loop):
    source, sense, node = LOOPS[loop]
    return f"""loop bench, {loop} loop gain at code {code}
{circuit(env, code, vqm)}
IINJ 0 {node} dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
op
echo "op_vqm = $&v(xtop.vqm)"
echo "op_vq = $&v(vq)"
echo "op_vf = $&v(vf)"
alter {source} acmag = 1
ac dec 40 1k 10g
wrdata voltage_{code}.dat v({sense}) v({node})
alter {source} acmag = 0
alter IINJ acmag = 1
ac dec 40 1k 10g
wrdata current_{code}.dat i({source.lower()})
.endc
.end
"""


# ============================================================================
# Figures
# ============================================================================
def main():
    if len(sys.argv) != 2 or sys.argv[1] not in LOOPS:
        fail("usage: loop.py " + " | ".join(LOOPS))
    loop = sys.argv[1]
    source, sense, node = LOOPS[loop]
    env = signoff_environment()
    folder = Path(env["SIGNOFF_DIR"])
    spiceinit(folder, env["PDK_ROOT"])

    worst = None
    for code in CODES:
        run(folder, f"kicked_{code}", transient_deck(env, code))
        time, waves = measure.read_wrdata(folder / f"kicked_{code}.dat")
        tail = time >= time[-1] - T_AVERAGE
        vqm = float(np.trapezoid(waves["v(xtop.vqm)"][tail], time[tail]) / (time[tail][-1] - time[tail][0]))

        log = run(folder, f"{loop}_{code}", ac_deck(env, code, vqm, loop))
        supplies = {name: echoed(log, f"op_{name}") for name in ("vqm", "vq", "vf")}
        for name in ("vqm", "vq"):
            if not SUPPLY_RANGE[0] <= supplies[name] <= SUPPLY_RANGE[1]:
                fail(f"code {code}: {name} at {supplies[name]:.3f} V lies outside "
                     f"{SUPPLY_RANGE[0]} to {SUPPLY_RANGE[1]} V at the operating point")

        frequency, voltage = measure.read_wrdata(folder / f"voltage_{code}.dat")
        frequency_i, current = measure.read_wrdata(folder / f"current_{code}.dat")
        if not np.array_equal(frequency, frequency_i):
            fail(f"code {code}: the two injections were swept differently")
        gain = measure.two_injection_loop_gain(voltage[f"v({sense})"], voltage[f"v({node})"],
                                               current[f"i({source.lower()})"])
        try:
            margin, crossover = measure.phase_margin(frequency, gain)
        except ValueError as error:
            fail(f"code {code}: {error}")
        dc_gain = 20 * np.log10(abs(gain[0]))
        print(f"code_{code}_phase_margin_deg = {margin:.2f}")
        print(f"code_{code}_vqm_v = {supplies['vqm']:.4f}")
        print(f"code_{code}_vq_v = {supplies['vq']:.4f}")
        print(f"code_{code}_vf_v = {supplies['vf']:.4f}")
        if worst is None or margin < worst[0]:
            worst = (margin, crossover, dc_gain)

    print(f"phase_margin_deg = {worst[0]:.2f}")
    print(f"ugf_mhz = {worst[1] / 1e6:.2f}")
    print(f"dc_gain_db = {worst[2]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        fail(str(error))
