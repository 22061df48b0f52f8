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

T_KICK   = 50e-9
WINDOW   = 10e-9      # two VCO periods at the slow end
T_FINAL  = 100e-9     # final values from the last 100 ns
AMP_BAND = 0.10
VQM_BAND = 5e-3

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
for case in ("low", "high"):
    time, waves = measure.read_wrdata(folder / f"vco_start_{case}.dat")
    differential = waves["v(xtop.xcore.xvco.xp)"] - waves["v(xtop.xcore.xvco.xn)"]
    ends, swing = measure.sliding_peak_to_peak(time, differential, WINDOW)
    final = float(np.mean(swing[ends >= ends[-1] - T_FINAL]))
    start = measure.settle_time(ends, swing, final, AMP_BAND * final, T_KICK)

    ends_q, vqm = measure.sliding_mean(time, waves["v(xtop.vqm)"], WINDOW)
    final_q = float(np.mean(vqm[ends_q >= ends_q[-1] - T_FINAL]))
    q_settle = measure.settle_time(ends_q, vqm, final_q, VQM_BAND, T_KICK)

    print(f"code_{case}_vqm_v = {final_q:.4f}")
    print(f"amplitude_mvpp = {final * 1e3:.1f}")
    print(f"start_ns = {start * 1e9:.1f}")
    print(f"q_settle_ns = {q_settle * 1e9:.1f}")
