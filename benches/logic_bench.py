#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py : Verilator run of the search testbench
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "frost_search.sv", ROOT / "benches" / "logic_bench_tb.sv"]
TOP = "logic_bench_tb"


def fail(message):
    print(f"logic_bench: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    for tool in ("verilator", "make", "c++"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    folder = Path(os.environ["SIGNOFF_DIR"]) / "obj_dir"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # build
    # Flags from the caller's environment would reach Verilator's make, and
    # -march=native miscompiles with gcc 12 on some hosts, so they are dropped.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS")}
    build = subprocess.run(
        ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "--timescale", "1ns/1ps", "-Wall",
         "--top-module", TOP, "--Mdir", str(folder), "-o", TOP, f"-I{ROOT / 'benches'}", *map(str, SOURCES)],
        env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if build.returncode != 0:
        sys.stderr.write(build.stdout + build.stderr)
        fail("build failed")

    # run
    run = subprocess.run([str(folder / TOP)], stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        fail(f"testbench exited with {run.returncode}")
    if not re.search(r"(?m)^failures = \d+$", run.stdout) or not re.search(r"(?m)^checks = [1-9]\d*$", run.stdout):
        fail("testbench ended without its summary")


if __name__ == "__main__":
    main()
