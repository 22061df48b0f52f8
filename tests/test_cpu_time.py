# ----------------------------------------------------------------------------
# test_cpu_time.py : CPU seconds of decks and command benches
# ----------------------------------------------------------------------------
import re
import resource
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "cpu_time.py"

# about one CPU second of a 1 ns step over 2 ms
BUSY_DECK = f"""busy
V1 in 0 sin(0 1 1meg)
R1 in out 1k
C1 out 0 1n
.control
tran 1n 2m
set cpu = `python3 {SCRIPT}`
echo "cpu_s = $cpu"
.endc
.end
"""

BURN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}: pass\n"


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_lines(text):
    return [float(value) for value in re.findall(r"(?m)^cpu_s = (\S+)$", text)]


def test_deck_echoes_its_own_cpu_time(tmp_path):
    (tmp_path / "busy.sp").write_text(BUSY_DECK)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    before = children_seconds()
    done = subprocess.run(["ngspice", "-b", "busy.sp"], cwd=tmp_path, capture_output=True, text=True)
    used = children_seconds() - before
    assert done.returncode == 0
    echoed = cpu_lines(done.stdout)
    assert len(echoed) == 1
    # read just before ngspice quits, so a little under what it used in all
    assert used > 0.3
    assert 0.8 * used <= echoed[0] <= used + 0.02


def test_outside_ngspice_the_probe_fails():
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("Error:")


@pytest.mark.parametrize("seconds", [0.3, 0.8])
def test_command_cpu_time(seconds):
    done = subprocess.run([sys.executable, str(SCRIPT), sys.executable, "-c", BURN.format(seconds=seconds)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    echoed = cpu_lines(done.stdout)
    assert len(echoed) == 1
    assert seconds <= echoed[0] <= seconds + 0.3


def test_failed_command_passes_its_status_and_no_figure():
    done = subprocess.run([sys.executable, str(SCRIPT), sys.executable, "-c", "import sys; sys.exit(3)"],
                          capture_output=True, text=True)
    assert done.returncode == 3
    assert cpu_lines(done.stdout) == []
