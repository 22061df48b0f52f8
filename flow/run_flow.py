#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py : OpenROAD flow and corner slack of the search logic
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "frost_search"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_MINUTES = 15


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def need(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path


def route_violations(reports, logs):
    # The router leaves its report empty when it ends clean, so its count is
    # checked against the final tally in its log.
    report = need(reports / "5_route_drc.rpt").read_text()
    listed = len(re.findall(r"(?m)^\s*violation type:", report))
    tally = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", need(logs / "5_2_route.log").read_text())
    if not tally:
        fail("detailed route log has no violation count")
    if int(tally[-1]) != listed:
        fail(f"route report lists {listed} violations, its log {tally[-1]}")
    return listed


def corner_slack(folder, results, corner, liberty):
    environment = dict(os.environ,
                       SLACK_LIBERTY=str(liberty),
                       SLACK_ODB=str(need(results / "6_final.odb")),
                       SLACK_SPEF=str(need(results / "6_final.spef")),
                       SLACK_SDC=str(need(FLOW / "constraint.sdc")))
    with open(folder / f"slack_{corner}.log", "w") as log:
        return subprocess.Popen(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report_slack.tcl")],
                                env=environment, stdin=subprocess.DEVNULL, stdout=log,
                                stderr=subprocess.STDOUT, cwd=folder)


def main():
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow")

    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / stale, ignore_errors=True)
    for stale in folder.glob("slack_*.log"):
        stale.unlink()

    results = folder / "results" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"

    # flow
    # Yosys's abc hangs when TMPDIR points elsewhere than /tmp.
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        try:
            flow = subprocess.run(
                ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                 f"WORK_HOME={folder}", "NUM_CORES=2"],
                env=environment, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                cwd=folder, timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            fail(f"flow ran over {FLOW_MINUTES} minutes, see {folder / 'flow.log'}")
    if flow.returncode != 0:
        fail(f"flow failed, see {folder / 'flow.log'}")
    print(f"run_flow: flow took {time.monotonic() - start:.0f} s", file=sys.stderr)

    violations = route_violations(reports, logs)

    # slack, one corner at a time
    libraries = Path(flow_home) / "platforms" / PLATFORM / "lib"
    runs = {corner: corner_slack(folder, results, corner, need(libraries / name)) for corner, name in CORNERS.items()}
    slack = {"setup": [], "hold": []}
    codes = {corner: run.wait(timeout=300) for corner, run in runs.items()}
    for corner, code in codes.items():
        if code != 0:
            fail(f"slack report failed at the {corner} corner, see {folder / f'slack_{corner}.log'}")
        text = (folder / f"slack_{corner}.log").read_text()
        for kind in slack:
            found = re.findall(rf"(?m)^slack {kind} (-?\d+\.\d+)$", text)
            if len(found) != 1:
                fail(f"no {kind} slack at the {corner} corner")
            slack[kind].append(float(found[0]))
            print(f"run_flow: {kind} slack {found[0]} ns at the {corner} corner", file=sys.stderr)

    print(f"setup_slack_ns = {min(slack['setup']):.3f}")
    print(f"hold_slack_ns = {min(slack['hold']):.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
