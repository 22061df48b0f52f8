# =============================================================================
# test_master_loop.py  Schedule and failures of the running-master loop bench
# =============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import master_loop  # noqa: E402


def gate_and_tones(expression, time):
    names = {"max": max, "min": min, "sin": math.sin, "time": time}
    return eval(expression, {"__builtins__": {}}, names)


@pytest.mark.parametrize("loop", ["igen", "qbuf"])
def test_windows_follow_each_other_after_their_kicks(loop):
    plan = master_loop.schedule(loop)
    windows = plan["windows"]
    assert windows[0]["code"] == 0 and windows[-1]["code"] == 63
    for before, after in zip(windows, windows[1:]):
        assert after["on"] >= before["stop"]
    first_63 = next(w for w in windows if w["code"] == 63)
    assert windows[0]["on"] - plan["kicks"][0][1] == pytest.approx(master_loop.T_SETTLE)
    assert first_63["on"] - plan["kicks"][1][1] == pytest.approx(master_loop.T_SETTLE_STEP)
    assert plan["stop"] >= windows[-1]["stop"] + master_loop.T_EDGE


@pytest.mark.parametrize("loop", ["igen", "qbuf"])
def test_every_tone_makes_whole_periods(loop):
    window = master_loop.LOOPS[loop]["window"]
    cycles = np.array(master_loop.tone_frequencies(loop)) * window
    assert np.allclose(cycles, np.round(cycles), atol=1e-9)
    assert len(set(np.round(cycles))) == cycles.size


@pytest.mark.parametrize("injection", ["voltage", "current"])
def test_tones_repeat_across_both_edges_and_rest_between_windows(injection):
    # The drift line averages half an edge either side of each end, so the
    # injection must repeat with the window there.
    plan = master_loop.schedule("igen")
    expression = master_loop.tone_expression("igen", plan, injection, 1.0)
    window = master_loop.LOOPS["igen"]["window"]
    half = master_loop.T_EDGE / 2
    for span in plan["windows"]:
        if span["injection"] != injection:
            assert gate_and_tones(expression, (span["start"] + span["stop"]) / 2) == 0
            continue
        for offset in np.linspace(-half, half, 9):
            early = gate_and_tones(expression, span["start"] + offset)
            late = gate_and_tones(expression, span["start"] + offset + window)
            assert late == pytest.approx(early, abs=1e-6)


def test_bench_exits_non_zero_outside_signoff(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    status = subprocess.run([sys.executable, str(ROOT / "benches" / "master_loop.py"), "igen"],
                            env=env, capture_output=True, text=True, cwd=tmp_path)
    assert status.returncode != 0
    assert "master_loop:" in status.stderr
    assert "phase_margin_deg" not in status.stdout


def test_bench_rejects_an_unknown_loop(tmp_path):
    status = subprocess.run([sys.executable, str(ROOT / "benches" / "master_loop.py"), "fbuf"],
                            capture_output=True, text=True, cwd=tmp_path)
    assert status.returncode != 0


def test_figures_fail_on_a_record_without_the_master(tmp_path):
    record = tmp_path / "igen_loop.dat"
    record.write_text("time v(vqm)\n0 1.8\n1e-9 1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt frost_core a b\n.ends\n")
    with pytest.raises((KeyError, ValueError)):
        master_loop.figures("igen", record, netlist)
