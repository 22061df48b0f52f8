#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco_start_post.py : VCO amplitude, start and Q supply settling
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402

T_KICK     = 100e-9
T_KICK_END = 180e-9
WINDOW     = 10e-9      # two VCO periods at the slow end
T_FINAL    = 100e-9     # final values from the last 100 ns
AMP_BAND   = 0.10
VQM_BAND   = 5e-3
AMP_MIN    = 0.150      # the row's window; outside it no start time is given
AMP_MAX    = 0.800
RING_BAND  = 0.02       # of the final amplitude, for the damping ratio


def fail(message):
    print(f"vco_start_post: {message}", file=sys.stderr)
    sys.exit(1)


def report(name, value, scale=1.0, digits=1):
    """Prints one figure, or nan with the reason where it has no value.

    A nan line makes the figure's row fail at this run, where leaving the
    line out would let the other code's value stand for both."""
    if isinstance(value, str):
        print(f"vco_start_post: {name}: {value}", file=sys.stderr)
        print(f"{name} = nan")
    else:
        print(f"{name} = {value * scale:.{digits}f}")


if not os.environ.get("SIGNOFF_DIR"):
    sys.exit(f"{Path(__file__).name}: SIGNOFF_DIR is unset, so there is no run folder to read")
folder = Path(os.environ["SIGNOFF_DIR"])
for case in ("low", "high"):
    try:
        time, waves = measure.read_wrdata(folder / f"vco_start_{case}.dat")
        vqm_raw = waves["v(xtop.vqm)"]
        vf_raw = waves["v(vf)"]
        vq_raw = waves["v(vq)"]
        slave = waves["v(outp)"] - waves["v(outn)"]
        differential = measure.master_node(waves, "xp") - measure.master_node(waves, "xn")
    except (OSError, KeyError, ValueError) as error:
        fail(f"code {case}: {error}")
    if time[-1] < T_KICK_END + 4 * T_FINAL:
        fail(f"code {case}: record ends at {time[-1] * 1e9:.0f} ns")

    # kick and slave supply, read whether or not the master settles
    at_kick = time <= T_KICK
    after_kick = time >= T_KICK_END
    report(f"code_{case}_vqm_before_kick_v", np.max(vqm_raw[at_kick]), digits=3)
    report(f"code_{case}_kick_error_v", np.interp(T_KICK_END, time, vqm_raw - vf_raw), digits=3)
    report("vq_min_v", np.min(vq_raw[after_kick]), digits=3)
    report("vq_max_v", np.max(vq_raw[after_kick]), digits=3)
    report("slave_mvpp", np.ptp(slave[time >= time[-1] - T_FINAL]), scale=1e3)

    # master amplitude and its envelope
    ends, swing = measure.sliding_peak_to_peak(time, differential, WINDOW)
    final = float(np.mean(swing[ends >= ends[-1] - T_FINAL]))
    print(f"code_{case}_end_mvpp = {final * 1e3:.1f}")
    try:
        start = measure.settle_time(ends, swing, final, AMP_BAND * final, T_KICK)
        if start <= 0:
            raise ValueError("settled before the kick, record not from power-up")
    except ValueError as error:
        start = f"code {case}: amplitude {error}"
    report("amplitude_mvpp", start if isinstance(start, str) else final, scale=1e3)
    if not isinstance(start, str) and not AMP_MIN <= final <= AMP_MAX:
        start = f"code {case}: final amplitude {final * 1e3:.0f} mVpp outside the window, no start time"
    report("start_ns", start, scale=1e9)
    try:
        damping = measure.damping_ratio(ends, swing, final, RING_BAND * final, T_KICK_END)
    except ValueError as error:
        damping = f"code {case}: {error}"
    report("damping_ratio", damping, digits=3)

    # master Q supply
    ends_q, vqm = measure.sliding_mean(time, vqm_raw, WINDOW)
    final_q = float(np.mean(vqm[ends_q >= ends_q[-1] - T_FINAL]))
    report(f"code_{case}_vqm_v", final_q, digits=4)
    try:
        q_settle = measure.settle_time(ends_q, vqm, final_q, VQM_BAND, T_KICK)
        if q_settle <= 0:
            raise ValueError("settled before the kick, record not from power-up")
    except ValueError as error:
        q_settle = f"code {case}: VQM {error}"
    report("q_settle_ns", q_settle, scale=1e9)
