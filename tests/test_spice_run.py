# ----------------------------------------------------------------------------
# test_spice_run.py : ngspice runs and echoed values of the command benches
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice_run  # noqa: E402

DIVIDER = """divider
V1 in 0 3
R1 in out 2k
R2 out 0 1k
.control
op
echo "out_v = $&v(out)"
.endc
.end
"""


def test_echoed_reads_the_named_value():
    log = "noise line\nother = 2.5\nout_v = 1.25\n"
    assert spice_run.echoed(log, "out_v") == 1.25
    assert spice_run.echoed(log, "other") == 2.5


@pytest.mark.parametrize("log", ["", "out = 1\n", "out_v = nan-ish\n", "out_v =\n"])
def test_echoed_fails_on_a_missing_or_garbled_value(log):
    with pytest.raises(spice_run.RunError):
        spice_run.echoed(log, "out_v")


def test_run_returns_the_log_of_a_divider(tmp_path):
    log = spice_run.run(tmp_path, "divider", DIVIDER)
    assert spice_run.echoed(log, "out_v") == pytest.approx(1.0, rel=1e-6)


def test_run_fails_on_a_deck_that_stops(tmp_path):
    with pytest.raises(spice_run.RunError):
        spice_run.run(tmp_path, "broken", DIVIDER.replace("op\n", "op\nquit 1\n"))


def test_spiceinit_loads_one_thread_and_the_kit_models(tmp_path):
    spice_run.spiceinit(tmp_path, "/kit", extra=["set xtrtol=7"])
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines and "set xtrtol=7" in lines
    assert "osdi /kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" in lines
