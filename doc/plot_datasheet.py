#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py : datasheet curves from a sign-off run
# ----------------------------------------------------------------------------
"""Draws the datasheet's curves from the run folders of `signoff run` on
signoff/frost.toml and writes them to doc/plots/.

    python3 doc/plot_datasheet.py RUN LABEL

RUN is the spec folder of that run (build/signoff/frost/spec), LABEL names
the run in every caption, for example 'sign-off run of 664f644'."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402

CORNERS  = ("tt", "slow", "fast")
COLOURS  = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
CLOCK    = 40e-9          # search clock period
CLOCK_T0 = 10e-9          # first rising edge of the bench clock
SIZE     = (6.4, 3.6)
OUT      = ROOT / "doc" / "plots"


def fail(message):
    print(f"plot_datasheet: {message}", file=sys.stderr)
    sys.exit(1)


def save(figure, name, caption):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(OUT / name, dpi=100)
    plt.close(figure)


# ============================================================================
# Curves
# ============================================================================
def response(run, label):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        f, waves = measure.read_wrdata(run / "calibrate" / corner / "ac.dat")
        h = waves["v(outp,outn)"]
        axes.semilogx(f / 1e6, 20 * np.log10(np.abs(h)), color=COLOURS[corner],
                      label=f"{corner}, {measure.cutoff_hz(f, h) / 1e6:.1f} MHz")
    design = measure.design_response(f)
    axes.semilogx(f / 1e6, 20 * np.log10(np.abs(design)), "k--", lw=1, label="design, 200 MHz")
    axes.set(xlim=(10, 2000), ylim=(-70, 5), xlabel="frequency (MHz)", ylabel="gain (dB)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    save(figure, "response.png", f"Held state after calibration, extracted core, calibrate bench, {label}")


def calibration_trace(run, label):
    t, waves = measure.read_wrdata(run / "calibrate" / "tt" / "transient.dat")
    code = sum((waves[f"v(code{bit})"] > 0.6).astype(int) << bit for bit in range(6))
    clock = waves["v(lvco_clk)"] > 0.6
    edges_at = t[1:][np.diff(clock.astype(int)) != 0]
    bins = np.arange(CLOCK_T0, t[-1], CLOCK)
    counts, _ = np.histogram(edges_at, bins)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    top.step(t * 1e6, code, where="post", color="tab:blue")
    top.set(ylabel="code", ylim=(-2, 66))
    top.grid(True, lw=0.3)
    bottom.step(bins[:-1] * 1e6, counts, where="post", color="tab:red")
    bottom.axhline(128 / 8, color="k", ls="--", lw=1)
    bottom.set(xlabel="time (us)", ylabel="master edges per clock")
    bottom.grid(True, lw=0.3)
    save(figure, "calibration.png",
         f"tt, extracted core, calibrate bench, {label}. The search sums 8 clocks; target 16 a clock (dashed)")


def vco_start(run, label):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    for corner in CORNERS:
        for record, style in (("low", "-"), ("high", ":")):
            t, waves = measure.read_wrdata(run / "vco_start" / corner / f"vco_start_{record}.dat")
            xp = measure.one_of(waves, ["v(xtop.xcore.xvco_xp)", "v(xtop.xcore.xvco.xp)"])
            xn = measure.one_of(waves, ["v(xtop.xcore.xvco_xn)", "v(xtop.xcore.xvco.xn)"])
            ends, swing = measure.sliding_peak_to_peak(t, xp - xn, 10e-9, step=2e-9)
            name = f"{corner}, code {0 if record == 'low' else 63}"
            top.plot(ends * 1e9, swing * 1e3, style, color=COLOURS[corner], label=name)
            bottom.plot(t * 1e9, waves["v(xtop.vqm)"], style, color=COLOURS[corner])
    top.axhspan(150, 800, color="0.9")
    top.set(ylabel="amplitude (mVpp)")
    top.legend(fontsize=7, ncol=3)
    top.grid(True, lw=0.3)
    bottom.set(xlabel="time (ns)", ylabel="VQM (V)")
    bottom.grid(True, lw=0.3)
    save(figure, "vco_start.png", f"Master start from 0 V, extracted core, vco_start bench, {label}")


def noise(run, label):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        f, waves = measure.read_wrdata(run / "calibrate" / corner / "noise.dat")
        density = waves["onoise_spectrum"]
        total = measure.integrated_noise_vrms(f, density, 1e6, 200e6)
        axes.loglog(f / 1e6, density * 1e9, color=COLOURS[corner],
                    label=f"{corner}, {total * 1e6:.0f} uVrms in 1 to 200 MHz")
    axes.set(xlim=(1, 400), xlabel="frequency (MHz)", ylabel="output noise (nV/rtHz)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    save(figure, "noise.png", f"Held-state .noise estimate, extracted core, calibrate bench, {label}")


# ============================================================================
# Main
# ============================================================================
def main():
    if len(sys.argv) != 3:
        fail("usage: plot_datasheet.py RUN LABEL")
    run, label = Path(sys.argv[1]), sys.argv[2]
    if not run.is_dir():
        fail(f"{run} is not a folder")
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        response(run, label)
        calibration_trace(run, label)
        vco_start(run, label)
        noise(run, label)
    except (OSError, KeyError, ValueError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
