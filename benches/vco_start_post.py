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


def fail(message):
    print(f"vco_start_post: {message}", file=sys.stderr)
    sys.exit(1)


if not os.environ.get("SIGNOFF_DIR"):
    sys.exit(f"{Path(__file__).name}: SIGNOFF_DIR is unset, so there is no run folder to read")
folder = Path(os.environ["SIGNOFF_DIR"])
failed = []
for case in ("low", "high"):
    time, waves = measure.read_wrdata(folder / f"vco_start_{case}.dat")
    if time[-1] < T_KICK_END + 4 * T_FINAL:
        fail(f"code {case}: record ends at {time[-1] * 1e9:.0f} ns")

    # kick and slave supply
    vqm_raw = waves["v(xtop.vqm)"]
    vf_raw = waves["v(vf)"]
    at_kick = time <= T_KICK
    after_kick = time >= T_KICK_END
    print(f"code_{case}_vqm_before_kick_v = {np.max(vqm_raw[at_kick]):.3f}")
    print(f"code_{case}_kick_error_v = "
          f"{np.interp(T_KICK_END, time, vqm_raw - vf_raw):.3f}")
    print(f"vq_min_v = {np.min(waves['v(vq)'][after_kick]):.3f}")
    print(f"vq_max_v = {np.max(waves['v(vq)'][after_kick]):.3f}")
    slave = waves["v(outp)"] - waves["v(outn)"]
    print(f"slave_mvpp = {np.ptp(slave[time >= time[-1] - T_FINAL]) * 1e3:.1f}")

    # master amplitude
    differential = measure.master_node(waves, "xp") - measure.master_node(waves, "xn")
    ends, swing = measure.sliding_peak_to_peak(time, differential, WINDOW)
    final = float(np.mean(swing[ends >= ends[-1] - T_FINAL]))
    print(f"amplitude_mvpp = {final * 1e3:.1f}")

    ends_q, vqm = measure.sliding_mean(time, vqm_raw, WINDOW)
    final_q = float(np.mean(vqm[ends_q >= ends_q[-1] - T_FINAL]))
    print(f"code_{case}_vqm_v = {final_q:.4f}")

    # start and settling, only for a VCO that reached its window
    if not AMP_MIN <= final <= AMP_MAX:
        failed.append(f"code {case}: final amplitude {final * 1e3:.0f} mVpp "
                      "outside the window, no start time")
        continue
    try:
        start = measure.settle_time(ends, swing, final, AMP_BAND * final, T_KICK)
        q_settle = measure.settle_time(ends_q, vqm, final_q, VQM_BAND, T_KICK)
    except ValueError as error:
        failed.append(f"code {case}: {error}")
        continue
    if start <= 0 or q_settle <= 0:
        failed.append(f"code {case}: settled before the kick, record not from power-up")
        continue
    print(f"start_ns = {start * 1e9:.1f}")
    print(f"q_settle_ns = {q_settle * 1e9:.1f}")

if failed:
    fail("; ".join(failed))
