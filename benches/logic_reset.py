#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_reset.py : Icarus reset test of the search logic
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "frost_search.sv", ROOT / "benches" / "logic_reset_tb.sv"]


def fail(message):
    print(f"logic_reset: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic_reset.vvp"
    image.unlink(missing_ok=True)

    # build
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "logic_reset_tb", "-o", str(image),
                            f"-I{ROOT / 'benches'}", *map(str, SOURCES)],
                           stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if build.returncode != 0 or not image.exists():
        sys.stderr.write(build.stdout + build.stderr)
        fail("build failed")

    # run
    run = subprocess.run(["vvp", "-n", str(image)], stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        fail(f"vvp exited with {run.returncode}")
    if not re.search(r"(?m)^unknown_outputs = \d+$", run.stdout):
        fail("testbench ended without its summary")


if __name__ == "__main__":
    main()
