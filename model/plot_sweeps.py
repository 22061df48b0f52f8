#!/usr/bin/env python3
# =============================================================================
# plot_sweeps.py  Model sweeps and plots from one model bench run
# =============================================================================
"""Usage: plot_sweeps.py RUN_FOLDER PLOT_FOLDER

RUN_FOLDER is the folder of one model bench run (spec/model/CORNER under
signoff's output), whose records the bench left there."""

import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import ladder  # noqa: E402
import measure  # noqa: E402

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    print("plot_sweeps: matplotlib is not installed for this python3, no plots made", file=sys.stderr)
    sys.exit(1)

# the bench shares its name with this folder, so it is loaded by path
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

# ============================================================================
# Settings
# ============================================================================
LEVELS_MV   = np.logspace(1, math.log10(500), 25)   # output per tone, peak
TONES       = (40e6, 50e6)
FIGURE_SIZE = (6.0, 4.0)
DPI         = 100


def fail(message):
    print(f"plot_sweeps: {message}", file=sys.stderr)
    sys.exit(1)


def run_facts(folder):
    """Corner, temperature and supplies of the run, for the model and the
    captions."""
    header = (folder / "header.spice").read_text()
    temperature = re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE)
    supply = re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE)
    if not temperature or not supply:
        raise ValueError(f"{folder}: header without .temp or vdd")
    figures = {}
    for line in (folder / "command.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value)
    for name in ("vq_lossless_v", "cutoff_model_mhz", "cutoff_transistor_mhz", "dynamic_range_db"):
        if name not in figures:
            raise ValueError(f"{folder}: the run printed no {name}")
    return float(temperature.group(1)), float(supply.group(1)), figures


def caption(figure, folder, facts):
    celsius, vdd, figures = facts
    cells = (folder / "cells.spice").read_text()
    core = "extracted" if "frost_core, extracted" in cells else "schematic"
    text = (f"Run: model bench at {folder.name} ({vdd:g} V, {celsius:g} C), frost_gm schematic, "
            f"frost_core {core}, VF {bench.VF:g} V, VQ {figures['vq_lossless_v']:.4f} V "
            "(cell lossless point), segments in. Made by make model-sweeps.")
    figure.text(0.01, 0.01, text, fontsize=6, wrap=True, va="bottom")
    figure.subplots_adjust(left=0.14, bottom=0.2, hspace=0.35)


def save(figure, folder, target, facts, name):
    caption(figure, folder, facts)
    figure.savefig(target / name, dpi=DPI)
    plt.close(figure)


# ============================================================================
# Plots
# ============================================================================
def plot_response(model, folder, target, facts):
    f, ac = measure.read_wrdata(folder / "ladder_ac.dat")
    transistor = ac["v(outp,outn)"]
    modelled = ladder.response(model, f)
    noise_f, noise = measure.read_wrdata(folder / "ladder_noise.dat")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(FIGURE_SIZE[0], 5.5))
    upper.semilogx(f, 20 * np.log10(np.abs(transistor)), label="transistor ladder, .ac")
    upper.semilogx(f, 20 * np.log10(np.abs(modelled)), "--", label="model")
    upper.set_ylim(-60, 5)
    upper.set_ylabel("gain (dB)")
    upper.set_title(f"Response: cutoff {facts[2]['cutoff_transistor_mhz']:.1f} MHz (transistors), "
                    f"{facts[2]['cutoff_model_mhz']:.1f} MHz (model)", fontsize=9)
    upper.grid(True, which="both", alpha=0.3)
    upper.legend(fontsize=7)

    inside = noise_f >= 1e6
    lower.loglog(noise_f[inside], noise["onoise_spectrum"][inside] * 1e9, label="transistor ladder, .noise")
    lower.loglog(noise_f[inside], ladder.output_noise_density(model, noise_f[inside]) * 1e9, "--", label="model")
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylabel("output noise (nV/sqrt(Hz))")
    lower.grid(True, which="both", alpha=0.3)
    lower.legend(fontsize=7)
    save(figure, folder, target, facts, "model_response.png")


def plot_intermodulation(model, folder, target, facts):
    levels = LEVELS_MV / 1e3
    lower_product = [20 * math.log10(ladder.im3(model, TONES[0], TONES[1], a)) for a in levels]
    upper_product = [20 * math.log10(ladder.im3(model, TONES[1], TONES[0], a)) for a in levels]
    harmonic = [20 * math.log10(ladder.hd3(model, TONES[0], a)) for a in levels]

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.semilogx(LEVELS_MV, lower_product, label="IM3 at 30 MHz (2 f1 - f2)")
    axes.semilogx(LEVELS_MV, upper_product, label="IM3 at 60 MHz (2 f2 - f1)")
    axes.semilogx(LEVELS_MV, harmonic, ":", label="HD3 of 40 MHz alone")
    axes.axhline(bench.DR_LEVEL_DBC, color="grey", lw=0.8)
    axes.set_xlabel("output per tone (mV peak, differential)")
    axes.set_ylabel("product over tone (dBc)")
    axes.set_title("Two tones at 40 and 50 MHz, model (cubic terms of the unit cell)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, folder, target, facts, "model_im3.png")


def plot_dynamic_range(model, folder, target, facts):
    levels = LEVELS_MV / 1e3
    noise = ladder.integrated_noise_vrms(model, *bench.NOISE_BAND)
    signal_to_noise = 20 * np.log10(levels / math.sqrt(2) / noise)
    harmonic = np.array([20 * math.log10(ladder.hd3(model, bench.F_TONE, a)) for a in levels])
    amplitude = ladder.amplitude_at_hd3(model, bench.F_TONE, bench.DR_LEVEL_DBC)
    dynamic_range = ladder.dynamic_range_db(model, bench.F_TONE, bench.DR_LEVEL_DBC, *bench.NOISE_BAND)

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.semilogx(LEVELS_MV, signal_to_noise, label=f"signal over {noise * 1e6:.0f} uVrms noise, 1 to 200 MHz")
    axes.semilogx(LEVELS_MV, -harmonic, label="fundamental over HD3, 40 MHz")
    axes.axvline(amplitude * 1e3, color="grey", lw=0.8)
    axes.annotate(f"HD3 -40 dBc at {amplitude * 1e3:.0f} mV peak\ndynamic range {dynamic_range:.1f} dB",
                  (amplitude * 1e3, dynamic_range), xytext=(-150, 10), textcoords="offset points",
                  fontsize=7, arrowprops={"arrowstyle": "->", "lw": 0.6})
    axes.set_xlabel("output (mV peak, differential)")
    axes.set_ylabel("dB")
    axes.set_title("Dynamic range, model", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, folder, target, facts, "model_dynamic_range.png")


def main():
    if len(sys.argv) != 3:
        fail("usage: plot_sweeps.py RUN_FOLDER PLOT_FOLDER")
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.mkdir(parents=True, exist_ok=True)
    try:
        facts = run_facts(folder)
        data = bench.cell_figures(folder, facts[0] + 273.15)
        model = bench.model_at_own_cutoff(data)
        plot_response(model, folder, target, facts)
        plot_intermodulation(model, folder, target, facts)
        plot_dynamic_range(model, folder, target, facts)
    except (OSError, ValueError, KeyError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
