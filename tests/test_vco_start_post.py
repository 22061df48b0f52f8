# ----------------------------------------------------------------------------
# test_vco_start_post.py : start-up figures, each on its own
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

POST = Path(__file__).resolve().parent.parent / "benches" / "vco_start_post.py"
NAMES = ["v(xtop.xcore.xvco_xp)", "v(xtop.xcore.xvco_xn)", "v(xtop.vqm)", "v(vq)", "v(vf)", "v(outp)", "v(outn)"]
F_VCO = 200e6


def write_record(path, settled, zeta=0.4, final=0.6, vq_peak=2.71):
    """A start-up after the kick at 100 ns: the envelope rings into final
    with damping zeta, or still grows at the end of the record."""
    t = np.arange(0.0, 700e-9, 25e-12)
    after = np.clip(t - 180e-9, 0.0, None)
    if settled:
        omega = 2 * np.pi * 6e6
        sigma = zeta * omega / np.sqrt(1 - zeta ** 2)
        envelope = final * (1 - np.exp(-sigma * after) * (np.cos(omega * after) + sigma / omega * np.sin(omega * after)))
        vqm = 2.2 - 0.3 * np.exp(-after / 60e-9)
    else:
        envelope = final * after / after[-1]
        vqm = 2.2 - 0.3 * after / after[-1]
    envelope = np.where(t < 100e-9, 0.0, np.where(t < 180e-9, 0.02, envelope))
    wave = envelope / 4 * np.sin(2 * np.pi * F_VCO * t)
    vq = 2.0 + (vq_peak - 2.0) * np.exp(-((t - 250e-9) / 40e-9) ** 2)
    slave = 0.5e-3 * np.sin(2 * np.pi * 190e6 * t)
    columns = [t, 1.0 + wave, 1.0 - wave, vqm, vq, np.full(t.size, 2.1), 1.0 + slave, 1.0 - slave]
    with open(path, "w") as out:
        out.write("time " + " ".join(NAMES) + "\n")
        np.savetxt(out, np.column_stack(columns), fmt="%.9e")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)


def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        found.setdefault(name, []).append(float(value))
    return found


def test_settled_start_gives_every_figure(tmp_path):
    write_record(tmp_path / "vco_start_low.dat", True, final=0.5)
    write_record(tmp_path / "vco_start_high.dat", True, final=0.7, vq_peak=2.75)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["amplitude_mvpp"] == pytest.approx([500, 700], abs=5)
    assert values["vq_max_v"] == pytest.approx([2.71, 2.75], abs=2e-3)
    assert values["slave_mvpp"] == pytest.approx([2.0, 2.0], abs=0.1)
    assert all(np.isfinite(values["start_ns"])) and all(np.isfinite(values["q_settle_ns"]))
    assert values["damping_ratio"] == pytest.approx([0.4, 0.4], abs=0.05)


def test_unsettled_code_fails_only_its_settled_figures(tmp_path):
    write_record(tmp_path / "vco_start_low.dat", False, vq_peak=2.76)
    write_record(tmp_path / "vco_start_high.dat", True, final=0.7)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    # the row sees nan at code low and fails there, not the other code's value alone
    for name in ("amplitude_mvpp", "start_ns", "q_settle_ns", "damping_ratio"):
        assert len(values[name]) == 2 and np.isnan(values[name][0]) and np.isfinite(values[name][1]), name
    assert values["vq_max_v"] == pytest.approx([2.76, 2.71], abs=2e-3)
    assert values["slave_mvpp"] == pytest.approx([2.0, 2.0], abs=0.1)
    assert "code low" in done.stderr


def test_amplitude_outside_the_window_gives_no_start_time(tmp_path):
    write_record(tmp_path / "vco_start_low.dat", True, final=0.9)
    write_record(tmp_path / "vco_start_high.dat", True, final=0.7)
    values = figures(run_post(tmp_path).stdout)
    assert values["amplitude_mvpp"] == pytest.approx([900, 700], abs=5)
    assert np.isnan(values["start_ns"][0]) and np.isfinite(values["start_ns"][1])


def test_missing_or_garbled_record_fails(tmp_path):
    write_record(tmp_path / "vco_start_low.dat", True)
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "vco_start_high.dat").write_text("time v(vq)\n0 1\n1e-9 1\n")
    assert run_post(tmp_path).returncode != 0
