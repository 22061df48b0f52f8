#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_start_post.py : master amplitude of the drawn core
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402

T_KICK   = 180e-9     # kick released
WINDOW   = 10e-9      # two VCO periods at the slow end
T_FINAL  = 100e-9     # final values from the last 100 ns
AMP_BAND = 0.10
V_START  = 0.05       # vqm at t = 0

if not os.environ.get("SIGNOFF_DIR"):
    sys.exit(f"{Path(__file__).name}: SIGNOFF_DIR is unset, so there is no run folder to read")
folder = Path(os.environ["SIGNOFF_DIR"])


def node(waves, name):
    """A VCO node by its schematic name or by its name in the flat extracted core."""
    return measure.one_of(waves, (f"v(xcore.xvco.{name})", f"v(xcore.xvco_{name})"))


for case in ("low", "high"):
    time, waves = measure.read_wrdata(folder / f"core_start_{case}.dat")

    # a failed operating point falls back to one that ignores the .ic
    if abs(waves["v(vqm)"][0]) > V_START:
        sys.exit(f"core_start: vqm starts at {waves['v(vqm)'][0]:.3f} V, not at 0 V ({case} VF)")

    differential = node(waves, "xp") - node(waves, "xn")
    ends, swing = measure.sliding_peak_to_peak(time, differential, WINDOW)
    final = float(np.mean(swing[ends >= ends[-1] - T_FINAL]))
    start = measure.settle_time(ends, swing, final, AMP_BAND * final, T_KICK)

    ends_q, vqm = measure.sliding_mean(time, waves["v(vqm)"], WINDOW)
    final_q = float(np.mean(vqm[ends_q >= ends_q[-1] - T_FINAL]))

    print(f"vf_{case}_vqm_v = {final_q:.4f}")
    print(f"amplitude_mvpp = {final * 1e3:.1f}")
    print(f"settle_ns = {start * 1e9:.1f}")
