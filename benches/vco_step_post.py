#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco_step_post.py : Q supply and VCO frequency settling after code steps
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402

# steps 63-47, 47-55, 55-47, 47-63, 63-32 with the segments in, and 63-32
# with the segments taken out; the step back up to 63 at 2900 ns is not read
STEPS       = (500e-9, 980e-9, 1460e-9, 1940e-9, 2420e-9, 3380e-9)
TRIAL       = 480e-9
WINDOW_OPEN = 120e-9
FINAL_FROM  = 200e-9    # final values from here to the end of the trial
MEAN_WINDOW = 10e-9
VQM_BAND    = 5e-3
FREQ_BAND   = 5e-3


def fail(message):
    print(f"vco_step_post: {message}", file=sys.stderr)
    sys.exit(1)


def settle_after(t, y, final, band, step):
    """Settling time counted from the step, for a record that starts just after it."""
    if not step <= t[0] < step + 10e-9:
        raise ValueError(f"record starts {(t[0] - step) * 1e9:.1f} ns after the step")
    return (t[0] - step) + measure.settle_time(t, y, final, band, t[0])


def crossings(time, wave):
    """Rising zero crossings of wave, linearly interpolated."""
    index = np.flatnonzero((wave[:-1] < 0) & (wave[1:] >= 0))
    fraction = -wave[index] / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


if not os.environ.get("SIGNOFF_DIR"):
    sys.exit(f"{Path(__file__).name}: SIGNOFF_DIR is unset, so there is no run folder to read")
folder = Path(os.environ["SIGNOFF_DIR"])
time, waves = measure.read_wrdata(folder / "vco_step.dat")
if time[-1] < STEPS[-1] + TRIAL - 1e-9:
    fail(f"record ends at {time[-1] * 1e9:.0f} ns")
differential = measure.master_node(waves, "xp") - measure.master_node(waves, "xn")
edges = crossings(time, differential)
ends_q, vqm = measure.sliding_mean(time, waves["v(xtop.vqm)"], MEAN_WINDOW)

def report(name, value, number):
    """Prints one step's figure, or nan with the reason where it has none.

    A nan line fails the figure's row at this run and leaves the other
    figure's row to stand on its own values."""
    if isinstance(value, str):
        print(f"vco_step_post: step {number}: {name}: {value}", file=sys.stderr)
        print(f"{name} = nan")
    else:
        print(f"{name} = {value * 1e9:.1f}")


def settle_figure(t, y, final, band, step):
    try:
        settle = settle_after(t, y, final, band, step)
    except ValueError as error:
        return str(error)
    # a figure of 0 would mean the kick never moved the node
    return "never left its band" if settle == 0 else settle


for number, step in enumerate(STEPS, start=1):
    stop = step + TRIAL

    # Q supply
    inside = (ends_q >= step) & (ends_q <= stop)
    final_q = float(np.mean(vqm[inside & (ends_q >= step + FINAL_FROM)]))
    report("vqm_settle_ns", settle_figure(ends_q[inside], vqm[inside], final_q, VQM_BAND, step),
           number)

    # frequency, one value a period, dated at the period's end
    mine = edges[(edges >= step) & (edges <= stop)]
    if mine.size < 20:
        report("freq_settle_ns", f"{mine.size} VCO periods in the trial", number)
        continue
    frequency = 1.0 / np.diff(mine)
    dated = mine[1:]
    final_f = float(np.mean(frequency[dated >= step + FINAL_FROM]))
    gaps = np.diff(np.concatenate(([step], mine)))
    if gaps.max() > 3.0 / final_f:
        # a pause in the oscillation counts as unsettled until it ends
        dated = np.concatenate(([mine[np.argmax(gaps)] - 1e-12], dated))
        frequency = np.concatenate(([0.0], frequency))
    report("freq_settle_ns", settle_figure(dated, frequency, final_f, FREQ_BAND * final_f, step),
           number)

    print(f"step{number}_vf_v = {np.interp(stop, time, waves['v(vf)']):.4f}")
    print(f"step{number}_freq_mhz = {final_f * 1e-6:.2f}")
    print(f"step{number}_amplitude_mvpp = "
          f"{np.ptp(differential[(time >= stop - 100e-9) & (time <= stop)]) * 1e3:.0f}")
